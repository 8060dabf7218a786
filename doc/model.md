# Verilog-A model

model/wetcoil.va holds the macro as a behavioural model, `wetcoil_model`, compiled by OpenVAF into build/model/wetcoil.osdi and loaded by every simulation of signoff/wetcoil.toml through `[spice] osdi`. It has the macro's ports but iref, and `tcl/model.tcl` wraps it in a subcircuit `wetcoil` with the macro's own port list, so the benches and the trim search run on it unchanged. It uses only continuous-time constructs (`ddt`, `tanh`, `abs`).

## Equations

Each output is a half circuit to vdd in the differential mode, and every parameter below is a side. The gain and trim pins each give a bit through a smooth step of 20 mV about vdd/2, and the codes are the weighted sums of the bits.

| Part | Equation | Parameters |
|---|---|---|
| pair | i = isat tanh(gm v(inp, inn) / isat) | gm, isat |
| steering | code/15 of i into outp, the same out of outn | |
| array load | g = garray + garray_on code + garray_mid code (15 - code) / 15, and c likewise | garray, garray_on, garray_mid, carray, carray_on, carray_mid |
| spiral | ls (1 + lspread/100) di/dt + rs i = v(vdd, out) | ls, rs, lspread (an instance parameter) |
| fixed tank | gfixed, cfixed to vdd | gfixed, cfixed |
| bank | gbank + sum of gbitK over the closed bits, and c likewise | gbank, cbank, gbit0 to gbit3, cbit0 to cbit3 |
| detector | det - detref = kdet A + vdet, with A the peak of v(outp, outn) from a rectified mean that settles with tdet | kdet, vdet, tdet |
| input | gin and cin across inp and inn | gin, cin |

The array term in code (15 - code) / 15 is there because an on unit loads the outputs through the cascode node that it shares with the dump units. A law linear in the code left the conductance at code 15 at half its simulated value and put the model 0.28 dB above the transistors at typical, so the fit carries all three terms.

## Parameters from block simulations

The benches `trimmed` and `tank_model` fit the model at the corner they run at, from decks that `tcl/model.tcl` writes through the corner's header and the configured cells (the drawn cells from their extraction). Every parameter comes from a simulation at 2.44 GHz in the same run, and no result is kept between runs.

| Block deck | Simulated | Gives |
|---|---|---|
| pair and array | input network, pair, array, drivers and bias, outputs held at vdd: ac short-circuit current and input current at every gain code, output admittance at every gain code, and a stepped-amplitude transient at code 15 | gm, gin, cin, the array law by least squares over the sixteen codes, and isat from the 1 dB point of the short-circuit current |
| bank | bank, switches and bias, outputs held at vdd, at every trim code | gbank, cbank, and gbitK, cbitK from codes 1, 2, 4 and 8 |
| spiral | the generated spiral with its far end and substrate at ac ground | ls and rs of the series branch |
| macro | the whole macro in its bench at gain code 0 and trim code 0, a current driven into the outputs | gfixed and cfixed: the admittance less the bench load, the spiral, the array at code 0 and the bank at code 0 |
| detector | detector and bias fed at 0.2 V and 0.6 V peak differential | kdet and vdet |

The 1 dB input of the tanh is 0.7127 isat/gm, found by quadrature of its fundamental; the third-order closed form 2 sqrt(1 - 10^(-1/20)) gives 0.660.

## Agreement with the transistors

The figures below come from the trimmed bench in the CI run of commit 4fb070f. The transistor gain simulates the six drawn cells from their extraction and the other cells as schematics, and the model is fitted to block simulations of the same netlists at the same corner. Each gain is at code 15 and 2.44 GHz after its own trim search, both searches with trap at a fixed 10 ps and a pre-warped source.

| Corner | Transistor trim code | Transistor gain (dB) | Model trim code | Model gain (dB) | Difference (dB) |
|---|---|---|---|---|---|
| typical | 7 | 17.734 | 6 | 17.664 | 0.069 |
| slow | 5 | 16.024 | 5 | 15.968 | 0.056 |
| slow_cold | 5 | 18.676 | 5 | 18.599 | 0.077 |
| fast | 9 | 18.877 | 9 | 18.790 | 0.087 |

The model's detector is a rectified mean of the output and not the follower peak detector of the macro, and at typical the two searches pick neighbouring codes. Near the resonance the gain changes by under 0.01 dB from one code to the next (17.728 dB at code 6 and 17.734 dB at code 7 on the transistors at typical, same run).

In the same run the model's search at -6, 0 and +6% left the resonance at most 0.72% from 2.44 GHz (slow, -6%) and the gain at most 0.255 dB from its value at nominal inductance (slow, -6%). At typical with the inductance 6% high the transistors give 0.84% and the model 0.41%.

The trimmed bench also prints the inductance spread at which the tank resonates at 2.44 GHz with the bank at code 14 (trim_low_pct) and at code 1 (trim_high_pct), the ends of the codes that the search can pick, and the capacitance a side at gain code 15 and trim code 0 with the class-E load (fixed_capacitance_pf).

| Corner | Code 14 (%) | Code 1 (%) | Capacitance a side (pF) |
|---|---|---|---|
| typical | -12.9 | +10.4 | 1.077 |
| slow | -16.0 | +8.6 | 1.094 |
| slow_cold | -16.2 | +8.4 | 1.094 |
| fast | -9.4 | +12.4 | 1.059 |

Every corner covers -9.4% to +8.4%, which is the trim range of the datasheet. The narrowest ends are fast at -9.4% and slow_cold at +8.4%. On the transistors the search at fast and -6% peaks at code 13.18 and at slow and +6% at code 2.25 (rows trim_peak_fast and trim_peak_slow, same run).

## Trim search and sweep on the model

`tank_model` is benches/tank_trim.tcl with the argument `model`. It runs the production search of tcl/trim.tcl on the model at the bench's inductance spread, reads the resonance from the model's gain over 2.04 to 2.84 GHz at the picked code, and searches again at nominal inductance for the gain change. `make sweep` runs the same search from -10% to +10% and the gain of the sixteen codes from 0.1 to 10 GHz at every corner, and writes doc/sweep.md.

## Planted fault

tests/faults/trim_msb_bias_tenth.patch types the bit-3 bias resistors of the bank 0.5 µm long in place of 4.9 µm, in the schematic and in the layout script, and its entry rebuilds the drawn bank. An open MSB cell then loads the tank through its terminals, the fitted loss of the MSB becomes large, and the model's search is drawn to the codes with the MSB closed (code 8 at nominal inductance and at +6%). At typical with the inductance 6% high that leaves 3.93% of resonance error (tank_model on a patched copy, `signoff sim signoff/wetcoil.toml tank_model --corner typical --at lspread=6`, six cells extracted, pre-warped search). The fault is aimed at tank_resonance_model_high, the project's row of that one run, so that its check simulates one model fit and two model searches rather than the twelve runs of tank_resonance_model. The first version of this fault typed the resistors 49 µm long, which no longer fits the drawn bank, so its DRC and LVS failed and the fault would have been a crash, not a catch.
