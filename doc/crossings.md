# Crossings of the specification's ranges

The locked corners hold the process, supply, temperature and passives together at typical, slow (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, -20 C), with res, cap and hbt at wcs for ss and bcs for ff. The specification's ranges also allow the crossings below. Each block's shortest bench is run once at each of them, outside CI, and again for a cell that changes.

| Crossing | Process | Supply | Temperature | res and cap |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_passives_fast | ss | 1.08 V | 85 C | bcs |
| ff_passives_slow | ff | 1.32 V | -20 C | wcs |

ss at 1.08 V and 85 C, ss at 1.08 V and -20 C and ff at 1.32 V and -20 C are the locked corners slow, slow_cold and fast, which every CI run covers, so their figures are those of the sign-off run in the README.

## Runs with three cells drawn

These runs were taken when only wetcoil_core, wetcoil_steer and wetcoil_trim_switch were drawn, on the macro with those three cells extracted and every other cell as its schematic. They are kept as the record of that tree. The cells that changed since then were run again (see Runs with six cells drawn), and the benches of this section that are not repeated there (steer, cm_impedance, supply and gain_range) have not been run at the crossings since.

### Commands

ff_hot_low ran through the sign-off command with the conditions set by hand, for example `signoff sim signoff/wetcoil.toml steer --corner fast --at vdd=1.08 --at temp=85 --samples 0`, for the benches steer, cm_impedance, detector, supply, trim and gain_range. The passive crossings cannot be set with `--at`, so their decks ran in ngspice by hand with a corner header of the same form as the sign-off command's (the kit's mos_ss or mos_ff section with res_bcs and cap_bcs, or res_wcs and cap_wcs), the same extracted netlists, and the detector bench's settling script run on the record. The trim search ran as `tclsh wetcoil.tcl trim` with the same header.

### Results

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

## Runs with six cells drawn

After wetcoil_trim, wetcoil_detector and wetcoil_input were drawn and the gain-code drivers and the bias cell were changed, the shortest bench of each changed cell was run once at each crossing, on the circuits and layouts that commit a51b55c holds. The macro's benches (code_step and trim) simulate the six drawn cells (wetcoil_input, wetcoil_core, wetcoil_steer, wetcoil_trim_switch, wetcoil_trim and wetcoil_detector) from their extraction, with wetcoil_bias, wetcoil_steer_drive and wetcoil_decap as schematics and the generated spiral model. The sign-off command labels these runs "on the schematic" for that reason. The cell benches run on their own configurations, each with its cell extracted. bank_cm loads the extracted wetcoil_trim with the schematic of wetcoil_trim_switch, detector adds the schematic of wetcoil_decap, and input_coupling loads the extracted wetcoil_input with the schematics of the core, the array, the drivers and the bias cell.

### Commands

Each configuration was copied to a scratch folder under build under a name of its own (cross_step and cross_trim from signoff/wetcoil.toml, cross_bank, cross_detector and cross_input from the cell configurations), so that every run keeps its own folder. In the commands below CROSS_STEP and so on stand for those copies. ff_hot_low ran through the sign-off command:

```
signoff sim CROSS_STEP code_step --corner fast --at vdd=1.08 --at temp=85 --samples 0 -j 1
signoff sim CROSS_TRIM trim --corner fast --at vdd=1.08 --at temp=85 --at lspread=-6,6 --samples 0 -j 2
signoff sim CROSS_BANK bank_cm --corner fast --at vdd=1.08 --at temp=85 --samples 0 -j 1
signoff sim CROSS_DETECTOR detector --corner fast --at vdd=1.08 --at temp=85 --samples 0 -j 1
signoff sim CROSS_INPUT input_coupling --corner fast --at vdd=1.08 --at temp=85 --samples 0 -j 1
```

The passive crossings ran by hand in a scratch folder for each crossing and bench. The header of ss_passives_fast is the header.spice that the sign-off command writes for the slow corner of signoff/wetcoil.toml, and that of ff_passives_slow is the one it writes for the fast corner, each with only its res_ and cap_ sections swapped. A command bench ran with the cells.spice and the .spiceinit of its ff_hot_low run folder:

```
SIGNOFF_HEADER=header.spice SIGNOFF_NETLIST=cells.spice SIGNOFF_DIR=. SIGNOFF_VDD=1.08 tclsh benches/code_step.tcl
SIGNOFF_HEADER=header.spice SIGNOFF_NETLIST=cells.spice SIGNOFF_DIR=. SIGNOFF_VDD=1.08 SIGNOFF_LSPREAD=-6 tclsh wetcoil.tcl trim
```

with the paths made absolute, SIGNOFF_VDD=1.32 at ff_passives_slow, and SIGNOFF_LSPREAD=6 for the second trim search. A plain deck is the run.sp of its ff_hot_low run folder with the header lines replaced by the crossing's, run as `ngspice -b run.sp` next to that folder's cells.spice and .spiceinit. The detector's settling was then read from the record with `tclsh benches/detector_settle.tcl` and SIGNOFF_DIR set to the deck's folder.

### Results

| Bench | Figure | Limit | ff_hot_low | ss_passives_fast | ff_passives_slow |
|---|---|---|---|---|---|
| code_step | gain error 50 ns after a code change, worst of four steps | at most 0.5 dB | 0.0031 dB | 0.0030 dB | 0.0008 dB |
| code_step | dip below the lower code's gain, worst of four steps | at most 1 dB | 0.158 dB | 0.356 dB | 0.071 dB |
| bank_cm | worst common-mode impedance a side, codes 0 and 15 | at most 200 Ω | 187.2 Ω | 195.6 Ω | 180.9 Ω |
| trim | interpolated peak, inductance -6% | between 1 and 14 | 12.76 | 12.98 | 8.29 |
| trim | interpolated peak, inductance +6% | between 1 and 14 | 4.73 | 4.91 | 2.33 |
| trim | pick loss, inductance -6% and +6% | at most 0.05 dB | 0 and 0 dB | 0 and 0 dB | 0 and 0 dB |
| detector | settling of the five-period average | at most 10 ns | 8.22 ns | 8.38 ns | 7.80 ns |
| input_coupling | gate over pin amplitude at 2.44 GHz | at least 0.95 | 0.958 | 0.959 | 0.964 |

Every bench ran to its end at every crossing and no row is missed. The trim search picked codes 13 and 5 at ff_hot_low, 13 and 5 at ss_passives_fast, and 8 and 2 at ff_passives_slow, each the code of largest AC gain. The code_step bench tuned the tank to trim code 9, 9 and 5. The worst dip is the 7 to 8 carry at every crossing, and the bank's common-mode impedance comes within 4.4 Ω of its limit at ss_passives_fast, at trim code 0. The operating point of input_coupling at ss_passives_fast needed gmin stepping (ngspice warned of a singular matrix at an inner node of the vmid divider) and then converged.

Each macro run took 4 to 5 minutes on one ngspice thread (code_step 283 s, 240 s and 257 s at the three crossings in the order of the table, each trim search 251 to 272 s), and each cell bench 1 to 14 s. The trim search at nominal inductance was not run at the crossings this time.

## Runs with nine cells drawn

After wetcoil_bias, wetcoil_steer_drive and wetcoil_decap were drawn and the power-down was added to the bias cell, the drivers, the detector and the input cell, the shortest bench of each changed cell was run once at each crossing, on the circuits and layouts of commit 2a6bd62. Every cell of the macro is now simulated from its extraction. The cell benches (bias, line_drive, detector, input_coupling) run with en high, each on its own analog configuration. The power-down of all four cells is held by the macro's power_down bench, an operating point with en low and the reference off at gain and trim code 15, which is the shortest bench with en low.

### Commands

Each configuration was copied to build/ under a name of its own (cross_bias from signoff/wetcoil_bias.toml, cross_line_drive, cross_detector, cross_input_coupling and cross_power_down likewise), so that every run kept its own folder. ff_hot_low ran through the sign-off command, for example:

```
signoff sim build/cross_bias.toml bias --corner fast --at vdd=1.08 --at temp=85 --samples 0
signoff sim build/cross_power_down.toml power_down --corner fast --at vdd=1.08 --at temp=85 --at gaincode=1 --at trimcode=1 --samples 0
```

The passive crossings started from the run folders of the same commands at the slow and fast corners. Each run.sp was copied with its cells.spice, the res_ and cap_ library sections were swapped (wcs to bcs in the slow run for ss_passives_fast, bcs to wcs in the fast run for ff_passives_slow), and the deck ran as `ngspice -b run.sp` with SPICE_USERINIT_DIR set to the run folder's spice/ folder. The detector's settling was read from each record with `tclsh benches/detector_settle.tcl` and SIGNOFF_DIR set to the deck's folder.

### Results

| Bench | Figure | Limit | ff_hot_low | ss_passives_fast | ff_passives_slow |
|---|---|---|---|---|---|
| bias (en high) | bias cell's own current from vdd | at most 0.4 mA (project row) | 0.235 mA | 0.209 mA | 0.312 mA |
| line_drive (en high) | settling of the MSB lines to 2% | at most 5 ns (project row) | 1.66 ns | 2.25 ns | 1.78 ns |
| detector (en high) | settling of the five-period average | at most 10 ns | 8.26 ns | 8.43 ns | 7.59 ns |
| input_coupling (en high) | gate over pin amplitude at 2.44 GHz | at least 0.95 | 0.957 | 0.959 | 0.964 |
| power_down (en low) | current from vdd and iref, reference off | at most 1 µA at typical, 10 µA at fast and 85 C | 0.865 µA | 0.026 µA | 0.098 µA |
| power_down (en low) | highest gate line, and x | held at gnd | 0.009 mV, x 115 mV | 0.001 mV, x 148 mV | 0.004 mV, x 91 mV |
| power_down (en low) | iref pin with the reference left on | | 17.9 mV | 19.5 mV | 12.4 mV |

Every bench ran to its end at every crossing and no row is missed. The off current is largest at ff_hot_low, where the low supply still leaves the fast devices' leakage at 85 C, and stays under the 1 µA of the typical row there as well. The runs took 1 to 50 s each.

After the power-down was sequenced in the bias cell (commit 97cd4c2: stop clamps iref at once and sleep follows en through an RC), the bias bench (en high) and the power_down bench (en low) were run again at the three crossings in the same way, with configuration copies named crossb_bias and crossb_power_down. The bias cell's own current read 0.235 mA at ff_hot_low, 0.209 mA at ss_passives_fast and 0.312 mA at ff_passives_slow, as before, and the off current 0.873 µA, 0.026 µA and 0.098 µA. Every run ended normally and no row is missed. The other cells did not change.
