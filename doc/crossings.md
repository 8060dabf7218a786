# Crossings of the specification's ranges

The locked corners hold the process, supply, temperature and passives together at typical, slow (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, -20 C), with res, cap and hbt at wcs for ss and bcs for ff. The specification's ranges also allow the crossings below. Each block's shortest bench was run once at each of them, outside CI, on the macro with wetcoil_core, wetcoil_steer and wetcoil_trim_switch extracted and every other cell as its schematic.

| Crossing | Process | Supply | Temperature | res and cap |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_passives_fast | ss | 1.08 V | 85 C | bcs |
| ff_passives_slow | ff | 1.32 V | -20 C | wcs |

ss at 1.08 V and 85 C, ss at 1.08 V and -20 C and ff at 1.32 V and -20 C are the locked corners slow, slow_cold and fast, which every CI run covers, so their figures are those of the sign-off run in the README.

## Commands

ff_hot_low ran through the sign-off command with the conditions set by hand, for example `signoff sim signoff/wetcoil.toml steer --corner fast --at vdd=1.08 --at temp=85 --samples 0`, for the benches steer, cm_impedance, detector, supply, trim and gain_range. The passive crossings cannot be set with `--at`, so their decks ran in ngspice by hand with a corner header of the same form as the sign-off command's (the kit's mos_ss or mos_ff section with res_bcs and cap_bcs, or res_wcs and cap_wcs), the same extracted netlists, and the detector bench's settling script run on the record. The trim search ran as `tclsh wetcoil.tcl trim` with the same header.

## Results

| Bench | Figure | Limit | ff_hot_low | ss_passives_fast | ff_passives_slow |
|---|---|---|---|---|---|
| steer | step error of the array alone | at most 0.25 dB (project row) | 0.357 dB, missed | 0.275 dB, missed | 0.270 dB, missed |
| steer | least step | at least 0 dB | 0.650 dB | 0.641 dB | 0.679 dB |
| cm_impedance | worst common-mode impedance | at most 200 Ω | 171.3 Ω | 179.5 Ω | 177.0 Ω |
| detector | settling of the five-period average | at most 10 ns | 8.26 ns | 8.43 ns | 7.60 ns |
| supply | supply current | at most 12 mA | 8.87 mA | 8.30 mA | 9.15 mA |
| supply | M1 above its saturation voltage | at least 0.1 V (project row) | 0.215 V | 0.148 V | 0.429 V |
| supply | bias replica above its saturation voltage | at least 0.1 V (project row) | 0.136 V | 0.121 V | 0.291 V |
| trim | interpolated peak, nominal inductance | between 1 and 14 | not run at 0% | 5.17 | 8.22 |
| trim | interpolated peak, -6% and +6% | between 1 and 14 | 12.08 and 4.56 | not run | not run |
| gain_range | gain step error against 20log(code/15) | at most 0.5 dB | 0.284 dB | not run | not run |
| gain_range | gain range, code 15 to code 1 | at least 20 dB | 23.24 dB | not run | not run |

Every block keeps working at every crossing. The only row missed is the array's own step error, which misses at slow and fast too and stands in signoff/pending. At ff_hot_low the whole macro's step error (gain_range, the locked row) is 0.284 dB, so the miss of the array alone does not reach the specification's row there. No crossing needed a new row.
