# stability_coupled_cm, attempt 1: wider output stages

Row stability_coupled_cm (least common-mode mu with 10 fF from each output to its own input gate, every gain code, at least 1 at slow_cold and fast).

The gate lines have no decoupling of their own, so at RF each is held only by the on-resistance of its output stage. Before this change the stages were 2 µm (PMOS) and 1.5 µm (NMOS) a unit, and the stability_coupled bench gave a common-mode mu of 1.0066 at slow_cold, at code 15 and 2.82 GHz, and 1.1358 at fast, at 0.1 GHz (`signoff sim`, drivers, bias and decap as schematics, six cells extracted). The same bench read 1.1048 at code 14 and 1.136 at every other code at slow_cold. With 15 fF in place of 10 fF a copy of the bench deck, reduced to codes 14 and 15, gave 0.911 at slow_cold.

A copy of the deck that swept the output stages alone at slow_cold showed that the on lines, held to vcas by the PMOS at code 15, set the margin. PMOS 1.5 times as wide raised the RF minimum to 1.166 and twice as wide to 1.244, while NMOS 5 times as wide alone gave 1.105.

The output stages were widened to 6 µm (PMOS) and 7.5 µm (NMOS) a unit, 96 µm and 120 µm on the MSB lines, about 30 Ω each. The NOR gates that drive them were doubled to 1.5 µm (PMOS) and 0.5 µm (NMOS) a unit, and the logic inverters were left at one size for every bit.

| Run | Corner | mu_min | mu_cc_min | Least cc at RF |
|---|---|---|---|---|
| stability_coupled | slow_cold | 1.0301 (code 0, 10 GHz) | 1.1361 (code 15, 0.1 GHz) | 1.339 (3.16 GHz) |
| stability_coupled | fast | 1.0298 (code 0, 10 GHz) | 1.1359 (code 15, 0.1 GHz) | 1.419 (3.16 GHz) |

The first two columns come from `signoff sim` on the schematic of the drivers with six cells extracted, and the last from the reduced copy of the same deck at code 15, between 1.5 and 6 GHz.

The code_step bench at slow_cold (same netlist) gave a settle error of 0.004 dB and a dip of 0.66 dB on the 7 to 8 carry, against 0.35 dB before, with vcas -60 mV, vlow +53 mV and x -34 mV (-37, +38 and +51 mV before). A copy of the carry run that records the lines showed why the dip grew. The bit-3 on line crossed 10% of its swing 0.77 ns after the pin, while the bit-0 dump line had crossed it at 0.44 ns, because one fixed inverter drove the doubled NOR gates of bit 3. For about 0.3 ns the low bits were already shared with their dump units while the MSB units were still off.

Verdict: both corners meet the row and the code-step rows hold at slow_cold, but the skew between bits doubled the dip. Superseded by attempt 3.
