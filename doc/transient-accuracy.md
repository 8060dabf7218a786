# Transient accuracy

Every bench that reads an RF amplitude from a transient runs with trap integration. Gear, which the configuration sets for every other analysis because it gets the PSP devices through their operating points, damps a resonator numerically. At 20 points an RF period (20 ps at 2.44 GHz) it read this tank up to 1.9 dB low at the high trim codes, and it moved the trim search's pick two codes below the code of largest AC gain. Trap has no numerical damping. Its only error is a small warp of the frequency, which vanishes as the square of the step. At a fixed step h a resonance at f appears at tan(πfh)/(πh), so the trim search drives its source at atan(πfh)/(πh), 2.435238 GHz at 10 ps, and the tone lands on the tank where 2.44 GHz would at a zero step.

A setting is taken when the bench's readings agree within 0.05 dB with the same run at half the step, and with AC where AC applies. Each bench takes the cheapest such setting.

| Bench | Setting | Reading at the setting | Converged reading | Run time |
|---|---|---|---|---|
| trim search (trimmed, trim, tank_trim, compression) | trap, fixed 10 ps, source pre-warped | see Pre-warped search below | plain trap at 2.5 ps and the zero-step extrapolation | 169 to 218 s (2.5 ps: 571 to 684 s) |
| the model's search (trimmed, tank_model, make sweep) | trap, fixed 10 ps, source pre-warped | see Pre-warped search below | the same | 1 to 2 s (2.5 ps: 3 to 5 s) |
| the power-up runs of trimmed and startup | trap, trtol 0.2, step at most 200 ps | 17.192 dB | trap at 5 ps fixed 17.200 dB, at 2.5 ps 17.200 dB | 20 s (5 ps: 211 s) |
| compression, and the stress bench's compression sweep | trap, fixed 10 ps | 1 dB point 1.2312 V, small-signal gain 15.599 dB | trap at 2.5 ps: 1.2320 V, 15.603 dB | 45 s (2.5 ps: 156 s) |
| detector | trap, fixed 10 ps | det minus detref 51.54 mV, settling 8.069 ns | trap at 5 ps: 51.55 mV, 8.068 ns | 5 s |
| code_step, two 182 ns runs of four steps | trap, fixed 10 ps | settled gains, settle errors and dips of the four steps | trap at 5 ps: settled gains within 0.014 dB, settle errors within 0.0001 dB, dips within 0.001 dB; every final gain within 0.019 dB of the AC gain of its code (slow_cold and fast, the bench's own AC reference) | about 8 minutes a corner with its AC points |
| wake_up, one 522 ns run from power-down | trap, fixed 10 ps | slow_cold: gain 500 ns after the wake 18.638 dB, 0.018 dB under the AC gain of code 15, within 0.5 dB from 294.1 ns | trap at 5 ps: 18.641 dB, 0.016 dB under, from 293.7 ns | about 6 minutes (5 ps: about 12) |
| stress, the 12 ns runs at each level | trap, fixed 10 ps | past compression 1.8473 V gate, 1.7020 V drain to source; at 1.0 V out 1.3323 V and 1.3182 V | trap at 5 ps: 1.8479 V, 1.7018 V; 1.3327 V, 1.3183 V | 147 s (5 ps: 233 s), the sweep included |
| stress, the power-down runs | trap, fixed 10 ps | fast, -20 C, the earlier 120 ns runs at 1.0 V out with every clamp on one net: 1.3729 V gate, 1.3627 V drain to source | trap at 5 ps: 1.3730 V, 1.3627 V | about 6 minutes for the whole bench (5 ps: about 8) |

The settings that were replaced, against the same references:

| Bench | Old setting | Reading | Half the step |
|---|---|---|---|
| trim search | trap, fixed 5 ps, plain source | 16 readings within 0.024 dB of trap at 2.5 ps, pick 8 (an older tree) | 180 s against 111 to 218 s for the pre-warped 10 ps search |
| trim search | gear, 20 ps | readings 1.90 dB low to 0.39 dB high; pick 6, peak 6.42, 0.145 dB of AC gain given up | gear at 10 ps: 0.61 dB low to 0.31 dB high, pick 7, 0.049 dB given up |
| function | gear, 20 ps | 16.765 dB | gear at 10 ps: 17.114 dB |
| compression | gear, 10 ps | 1.2315 V, small-signal gain 15.504 dB | gear at 5 ps: 1.2308 V, 15.590 dB |
| detector | gear, 10 ps | 50.17 mV, 8.010 ns | gear at 5 ps: 51.40 mV, 8.064 ns |

Other candidates that were measured and not taken: trap at a fixed 10 ps in the search with a plain source (readings within 0.035 dB near the pick but 0.12 dB off at codes 0 and 15), trap with the step left to the truncation error in the search (trtol 0.2, 152 s, code 15 0.053 dB low), and trap with the default trtol in the power-up benches (17.033 dB, 0.17 dB low). The compression figure itself, a ratio of two gains, moved only 0.006 dB with gear. Trap at 2.5 ps stops with 'timestep too small' at 9 ps in the detector deck, so 5 ps is that bench's reference.

## Pre-warped search

The search was checked at the three conditions where its pick matters most, each on the transistors and on the model fitted at the same corner. The pre-warped run at 10 ps is held against plain runs at 5 and 2.5 ps and against their extrapolation to a zero step, r(2.5) + (r(2.5) - r(5))/3, which follows from trap's error falling as the square of the step. Each figure is the largest difference in dB over the sixteen readings, with its code.

| Condition | Netlist | Pre-warped 10 ps: pick, peak | against plain 5 ps | against plain 2.5 ps | against zero step | Picks of 5 ps, 2.5 ps, zero step |
|---|---|---|---|---|---|---|
| typical, nominal | transistors | 7, 6.529 | 0.0340 dB, code 15 | 0.0081 dB, code 14 | 0.0018 dB, code 2 | 6, 7, 7 |
| fast, -6% | transistors | 13, 13.156 | 0.0304 dB, code 0 | 0.0066 dB, code 0 | 0.0023 dB, code 4 | 13, 13, 13 |
| slow, +6% | transistors | 2, 2.240 | 0.0381 dB, code 14 | 0.0092 dB, code 14 | 0.0011 dB, code 13 | 2, 2, 2 |
| typical, nominal | model | 6, 6.368 | 0.0324 dB, code 15 | 0.0099 dB, code 12 | 0.0048 dB, code 12 | 6, 6, 6 |
| fast, -6% | model | 13, 12.653 | 0.0325 dB, code 3 | 0.0085 dB, code 3 | 0.0046 dB, code 1 | 13, 13, 13 |
| slow, +6% | model | 2, 2.194 | 0.0627 dB, code 13 | 0.0180 dB, code 15 | 0.0059 dB, code 7 | 2, 2, 2 |

Every pick agrees but one. At typical on the transistors the plain 5 ps run picks code 6, which it reads 0.0018 dB above code 7, a tie. The 2.5 ps run, the zero-step extrapolation and AC (code 7 at 17.734 dB against 17.728 dB for code 6, trimmed bench at typical) all pick code 7, as the pre-warped run does.

One comparison misses the 0.05 dB criterion. On the model at slow with the inductance 6% high, codes 13 to 15, whose readings are below half of the peak, differ from the plain 5 ps run by up to 0.063 dB. The error is the plain run's own: it reads code 13 0.064 dB below the zero-step extrapolation, and the pre-warped run reads it within 0.002 dB of it and within 0.018 dB of the 2.5 ps run. These codes are far from the pick, which all four runs agree on.

The run times are wall-clock seconds of one ngspice thread each on the shared 8-core machine, with up to eight runs at once.

## AC code against the search's pick

The benches that quote no gain after trim tune the tank to the trim code of largest AC gain at gain code 15. At typical and nominal inductance that code and the search's pick are the same, code 7, and the two benches give the same figures to the digits printed: gain range 23.245 dB, step error 0.27681 dB at code 1 and least step 0.65866 dB at code 14 from gain_range at the AC code, against 23.245, 0.276815 and 0.658657 dB from the trimmed bench at the search's pick, a difference under 0.00001 dB (`signoff sim signoff/wetcoil.toml gain_range --corner typical` and `... trimmed --corner typical`, six cells extracted, the drivers, bias and decap as schematics). The rows trim_pick_loss hold the AC gain of the pick within 0.05 dB of the best code at typical, fast -6% and slow +6%.

## Runs

The search rows above come from `tclsh tcl/search_steps.tcl transistors|model RUN VDD LSPREAD OUT`, which runs the trim search of tcl/trim.tcl at each setting on the corner header and netlist that `signoff sim` left in a run folder (trimmed at typical, gain_range at fast and slow, six cells extracted, the drivers, bias and decap as schematics), and from `tclsh tcl/search_steps.tcl compare LOG` on its output. The older rows below were made as follows. The figures above come from decks that `signoff sim signoff/wetcoil.toml BENCH --corner CORNER --samples 0` wrote on the schematic with wetcoil_core, wetcoil_steer and wetcoil_trim_switch extracted (commit 7f107a2 and the working tree), rerun in ngspice with only the method and the step changed, and read with the project's own measurement code. The search ran at typical and nominal inductance, the function bench at typical with trim code 8, the compression sweep at slow with trim code 7, and the detector deck at typical. The model's search ran at typical and nominal inductance on the model fitted with six cells extracted. The code-step bench ran at slow_cold with six cells extracted. The stress bench ran at fast and -20 C with six cells extracted, as a copy of the bench with only the step of its 12 ns runs changed. The wake_up rows ran as `signoff sim signoff/wetcoil.toml wake_up --corner slow_cold --samples 0` on commit 397387c and its working tree (wetcoil_input, wetcoil_detector and the four cells drawn before them extracted, wetcoil_bias, wetcoil_steer_drive and wetcoil_decap as schematics), and again with a copy of the configuration whose command passes the step, `tclsh benches/wake_up.tcl 5p`. The power-down case of stress ran at fast and -20 C on commit 2a6bd62 with every cell extracted, and again as a copy of the bench with only the step of its 120 ns runs changed. The sequenced power-down and its 230 ns run at the input rating, which replaced that case, have not been run at half the step. Run times are wall-clock seconds on a loaded 8-core machine, one ngspice thread each.
