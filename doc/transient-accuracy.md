# Transient accuracy

Every bench that reads an RF amplitude from a transient runs with trap integration. Gear, which the configuration sets for every other analysis because it gets the PSP devices through their operating points, damps a resonator numerically. At 20 points an RF period (20 ps at 2.44 GHz) it read this tank up to 1.9 dB low at the high trim codes, and it moved the trim search's pick two codes below the code of largest AC gain. Trap has no numerical damping. Its only error is a small warp of the frequency, which vanishes as the square of the step.

A setting is taken when the bench's readings agree within 0.05 dB with the same run at half the step, and with AC where AC applies. Each bench takes the cheapest such setting.

| Bench | Setting | Reading at the setting | Converged reading | Run time |
|---|---|---|---|---|
| the model's search (tank_model) | trap, fixed 5 ps | 16 readings within 0.024 dB of trap at 2.5 ps; pick 6, peak 6.30 | trap at 2.5 ps: pick 6, peak 6.39 | 2 s (2.5 ps: 3 s) |
| trim search | trap, fixed 5 ps | 16 readings within 0.024 dB of trap at 2.5 ps; pick 8, peak 8.40 | trap at 2.5 ps: pick 8, peak 8.45; AC best code 8 (17.278 dB, code 9 17.277 dB) | 180 s (2.5 ps: 337 s) |
| function, start-up | trap, trtol 0.2, step at most 200 ps | 17.192 dB | trap at 5 ps fixed 17.200 dB, at 2.5 ps 17.200 dB | 20 s (5 ps: 211 s) |
| compression, and the stress bench's compression sweep | trap, fixed 10 ps | 1 dB point 1.2312 V, small-signal gain 15.599 dB | trap at 2.5 ps: 1.2320 V, 15.603 dB | 45 s (2.5 ps: 156 s) |
| detector | trap, fixed 10 ps | det minus detref 51.54 mV, settling 8.069 ns | trap at 5 ps: 51.55 mV, 8.068 ns | 5 s |
| code_step, two 182 ns runs of four steps | trap, fixed 10 ps | settled gains, settle errors and dips of the four steps | trap at 5 ps: settled gains within 0.014 dB, settle errors within 0.0001 dB, dips within 0.001 dB | about 8 minutes a corner with its 16 AC points |
| stress, the 12 ns runs at each level | trap, fixed 10 ps | past compression 1.8473 V gate, 1.7020 V drain to source; at 1.0 V out 1.3323 V and 1.3182 V | trap at 5 ps: 1.8479 V, 1.7018 V; 1.3327 V, 1.3183 V | 147 s (5 ps: 233 s), the sweep included |

The settings that were replaced, against the same references:

| Bench | Old setting | Reading | Half the step |
|---|---|---|---|
| trim search | gear, 20 ps | readings 1.90 dB low to 0.39 dB high; pick 6, peak 6.42, 0.145 dB of AC gain given up | gear at 10 ps: 0.61 dB low to 0.31 dB high, pick 7, 0.049 dB given up |
| function | gear, 20 ps | 16.765 dB | gear at 10 ps: 17.114 dB |
| compression | gear, 10 ps | 1.2315 V, small-signal gain 15.504 dB | gear at 5 ps: 1.2308 V, 15.590 dB |
| detector | gear, 10 ps | 50.17 mV, 8.010 ns | gear at 5 ps: 51.40 mV, 8.064 ns |

Other candidates that were measured and not taken: trap at a fixed 10 ps in the search (readings within 0.035 dB near the pick but 0.12 dB off at codes 0 and 15), trap with the step left to the truncation error in the search (trtol 0.2, 152 s, code 15 0.053 dB low), and trap with the default trtol in the power-up benches (17.033 dB, 0.17 dB low). The compression figure itself, a ratio of two gains, moved only 0.006 dB with gear. Trap at 2.5 ps stops with 'timestep too small' at 9 ps in the detector deck, so 5 ps is that bench's reference.

## Runs

The figures above come from decks that `signoff sim signoff/wetcoil.toml BENCH --corner CORNER --samples 0` wrote on the schematic with wetcoil_core, wetcoil_steer and wetcoil_trim_switch extracted (commit 7f107a2 and the working tree), rerun in ngspice with only the method and the step changed, and read with the project's own measurement code. The search ran at typical and nominal inductance, the function bench at typical with trim code 8, the compression sweep at slow with trim code 7, and the detector deck at typical. The model's search ran at typical and nominal inductance on the model fitted with six cells extracted. The code-step bench ran at slow_cold with six cells extracted. The stress bench ran at fast and -20 C with six cells extracted, as a copy of the bench with only the step of its 12 ns runs changed. Run times are wall-clock seconds on a loaded 8-core machine, one ngspice thread each.
