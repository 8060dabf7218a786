# stability_coupled_cm, attempt 3: wider output stages with the fast inverters scaled

Row stability_coupled_cm, as in attempt 1. This attempt stands.

The output stages and NOR gates are those of attempt 1 (6 µm PMOS and 7.5 µm NMOS a unit, NOR gates 1.5 µm and 0.5 µm a unit). The pin inverter and its buffer, which drive the NOR inputs that start every rising line, now scale with the units as well (1 µm PMOS and 0.5 µm NMOS a unit, 16 µm and 8 µm at bit 3), so each bit's NOR gates see the same fanout. The two inverters after the delay keep one size for every bit, because they load the RC and only time the falling lines.

| Run | Corner | mu_min | mu_cc_min | Least cc at RF |
|---|---|---|---|---|
| stability_coupled | slow_cold | 1.0301 (code 0, 10 GHz) | 1.1361 (code 15, 0.1 GHz) | 1.337 (3.16 GHz) |
| stability_coupled | fast | 1.0298 (code 0, 10 GHz) | 1.1359 (code 15, 0.1 GHz) | 1.417 (3.16 GHz) |

The last column is read from the same runs' code 15 S-parameters between 1.5 and 6 GHz. The least common-mode mu is now the low-frequency floor that every code shares, and the resonance at 2.8 to 3.2 GHz no longer sets it.

| Run | Corner | Settle error | Dip | vcas | vlow | x |
|---|---|---|---|---|---|---|
| code_step | slow_cold | 0.004 dB (8 to 7) | 0.12 dB (8 to 7) | -61 mV | +51 mV | +38 mV |
| code_step | fast | 0.001 dB (8 to 7) | 0.07 dB (8 to 7) | -77 mV | +61 mV | -42 mV |

The rail columns are the largest excursion of any of the four steps. The 7 to 8 carry now dips 0.02 dB at slow_cold (0.35 dB before the change, 0.66 dB in attempt 1). The supply bench at slow gives M1 0.147 V and the bias replica 0.118 V above their saturation voltages, with 8.16 mA. Every run is `signoff sim` on the schematic of the drivers, the bias cell and the decap with six cells extracted.

Verdict: stability_coupled_cm, stability_coupled, code_step_settle, code_step_dip and both headroom rows are met at their corners. The rails move about 60% further on a carry than before, because the wider stages add junction and channel charge, which the rail capacitors take.
