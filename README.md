# wetcoil

wetcoil is a 2.44 GHz differential transmit driver for the telemetry radio of a wearable patch, a hard macro on IHP SG13G2. It takes a signal from a 100 Ω differential source, gives at least 12 dB of voltage gain with a 4-bit gain step, and drives the gate of a class-E stage (0.3 pF in parallel with 2 kΩ differential). A pair of TopMetal2 spirals with a 4-bit switched MIM bank forms the tank, which the production tester trims with the help of an on-chip peak detector.

```
              vdd ──┬─── decap ─────────┬────────────────────┬──────────────
                    │               spiral p             spiral n      (tank, lumped model)
                    │                   │                    │
                    │       outp ───────┼── trim bank, ──────┼─────── outn ──► class-E gate
                    │                   │   cm damper,       │           │
                    │                   │   tank load        │           └──► peak detector ─► det, detref
                    │             ┌─────┴─────┐        ┌─────┴─────┐
                    └───────────► │ steer p   │        │ steer n   │  15 cascode units a side,
          gain[3:0] ─► drivers, vcas and vlow ─────────┴───────────┘  out or dump to vdd
                              └─────┬─────┘        └─────┬─────┘
                                    x p                  x n
  inp ─┤├─┬─► M1                    │                    │              M2 ◄─┬─┤├─ inn
         rppd ◄─ vbn ◄─ cascode bias mirror ◄─ iref ─────────────────────── rppd
```

A pseudo-differential common-source pair turns the input into current, and each side's current is split among fifteen equal cascode units that pass it either to the tank or to vdd. The same fifteen units a side are on at every code, so the impedance at the pair's drains, the supply current and the operating point do not change with the gain code. This constant-impedance current steering is the technique that sets the design apart.

## Results

`make datasheet` writes the table below from the spec/table.md and spec/values.csv of a `signoff run signoff/wetcoil.toml` and names the run, and doc/datasheet.md, with its plots and ratings, comes from the same run. The table now in place comes from the CI run of commit e4214f3 (`.ci/run` in a fresh clone with an empty HOME, 42 minutes 55 seconds on eight cores, of which the macro's rows took 1530 s and its planted faults 894 s). All nine leaf cells are drawn, and every transistor row simulates their extraction (capacitance only), with estimated wire loads for the routing between cells, which are not yet placed in one floorplan, and the generated spiral model. Every transient that reads an RF amplitude runs with trap integration at a step checked against smaller steps, and the trim search drives a pre-warped source at a fixed 10 ps (doc/transient-accuracy.md).

The rows of the specification after trim (gain, gain_stretch, gain_range, gain_step, gain_monotonic, stability, function, function_typical and model_agreement), with the project's stability_cm and trim_pick_loss_typical, come from one bench, trimmed, which runs the trim search once at each corner and every analysis at its pick. A failure of trimmed at a corner therefore fails all of those rows at that corner. The mismatch samples run the lighter gain_range bench, which tunes the tank to the trim code of largest AC gain. The rows of tank_model and the model's half of model_agreement come from the Verilog-A model (doc/model.md), fitted in the same run to block simulations of those netlists at each corner. The nine analog configurations, one for each drawn cell, ended SIGNOFF PASS in the same run, with zero DRC errors and an LVS match. The macro's configuration ended SIGNOFF OPEN: four of its five planted faults were caught, and the fifth, weak pull-downs in the gate-line drivers, is a listed miss because no row can see it. Rows still open are listed in signoff/pending with their reasons and attempts.

<!-- results: written by make datasheet from the run named below -->
The table below comes from the run folder build/signoff/wetcoil at commit e4214f3, which ended SIGNOFF OPEN.

| Row | Limit | Typical | Worst, where | Bench | Status |
|---|---|---|---|---|---|
| Voltage gain at 2.44 GHz, maximum code, picked trim code | at least 12 dB | 17.7 dB | 16 dB, slow | trimmed | met with the nine cells extracted |
| Voltage gain at 2.44 GHz, stretch | at least 15 dB | 17.7 dB | 16 dB, slow | trimmed | met with the nine cells extracted (stretch row) |
| Gain range, code 15 to code 1 | at least 20 dB | 23.2 dB | 23.2 dB, slow | trimmed | met with the nine cells extracted |
| Worst gain error of codes 1 to 15 against 20log(code/15) | at most 0.5 dB | 0.274 dB | 0.309 dB, slow | trimmed | met with the nine cells extracted |
| Least gain step from one code to the next | at least 0 dB | 0.658 dB | 0.637 dB, slow | trimmed | met with the nine cells extracted |
| Gain range under mismatch | at least 20 dB | 10 samples: 23.1 to 23.3 dB | 23.1 dB, typical sample 8 | gain_range | met with the nine cells extracted |
| Gain step error under mismatch | at most 0.5 dB | 10 samples: 0.254 to 0.382 dB | 0.382 dB, typical sample 8 | gain_range | met with the nine cells extracted |
| Least gain step under mismatch | at least 0 dB | 10 samples: 0.653 to 0.665 dB | 0.653 dB, typical sample 4 | gain_range | met with the nine cells extracted |
| Output 1 dB compression, peak differential | at least 0.7 V | not run at typical | 1.23 V, slow | compression | met with the nine cells extracted |
| Output 1 dB compression, stretch | at least 1.0 V | not run at typical | 1.23 V, slow | compression | met with the nine cells extracted (stretch row) |
| Resonance error after trim, transistors | at most 3 % | 0.029 % (lspread=-6), 0.373 % (lspread=0), 0.821 % (lspread=6) | 0.821 %, typical lspread=6 | tank_trim | met with the nine cells extracted |
| Gain change after trim against nominal inductance, transistors | at most 0.5 dB | 0.117 dB (lspread=-6), 0 dB (lspread=0), 0.0903 dB (lspread=6) | 0.117 dB, typical lspread=-6 | tank_trim | met with the nine cells extracted |
| Resonance error after trim, model | at most 3 % | 0.164 % (lspread=-6), 0.367 % (lspread=0), 0.56 % (lspread=6) | 0.729 %, slow lspread=-6 | tank_model | met on the model |
| Gain change after trim against nominal inductance, model | at most 0.5 dB | 0.143 dB (lspread=-6), 0 dB (lspread=0), 0.102 dB (lspread=6) | 0.255 dB, slow lspread=-6 | tank_model | met on the model |
| Least stability factor mu, 0.1 to 10 GHz, every gain code | at least 1 | 1.03 | 1.03, fast | trimmed | met with the nine cells extracted |
| Supply current, maximum code | at most 12 mA | 8.82 mA | 8.82 mA, typical | supply | met with the nine cells extracted |
| Peak detector settling after an amplitude step | at most 10 ns | 8 ns | 8.38 ns, slow | detector | met with the nine cells extracted |
| Whole macro from power-up, transient gain at 2.44 GHz, typical | at least 12 dB | 17.2 dB | 17.2 dB, typical | trimmed | met with the nine cells extracted |
| Whole macro from power-up, transient gain at 2.44 GHz | at least 12 dB | 17.2 dB | 15 dB, slow | trimmed | met with the nine cells extracted |
| Model gain against transistors at 2.44 GHz | at most 0.5 dB | 0.069 dB | 0.0858 dB, fast | trimmed | met on the model against the nine cells extracted |
| Inductance of the chosen spiral at 2.44 GHz | 3.5 to 6 nH | 3.53 nH | 3.53 nH, typical | spiral | met on the spiral model |
| Quality factor of the chosen spiral at 2.44 GHz, stated | stated | 16.1 | 16.1, typical | spiral | stated on the spiral model (stretch row) |
| Gain step error of the steering array alone against 20log(code/15) | at most 0.25 dB | 0.205 dB | 0.273 dB, slow | steer | missed with the nine cells extracted, pending |
| Least gain step of the steering array alone | at least 0 dB | 0.661 dB | 0.641 dB, slow | steer | met with the nine cells extracted |
| Common-mode impedance a side, 4 to 6 GHz, trim codes 0 and 15 | at most 200 ohm | 186 ohm | 195 ohm, slow_cold | cm_impedance | met with the nine cells extracted |
| Gain step error under mismatch at the fast corner | at most 0.5 dB | not run at typical | 0.357 dB, fast sample 8 | gain_range | met with the nine cells extracted |
| Largest difference of the extracted capacitance of outp and outn to gnd in a drawn cell on the tank, in percent of the smaller | at most 10 % | 0.215 % | 0.215 %, typical | symmetry | met with the nine cells extracted |
| Least common-mode stability factor mu, 0.1 to 10 GHz, every gain code, picked trim code | at least 1 | 1.16 | 1.14, fast | trimmed | met with the nine cells extracted |
| Least stability factor mu with 10 fF from each output to its input gate, every gain code | at least 1 | not run at typical | 1.03, slow_cold | stability_coupled | met with the nine cells extracted |
| Least common-mode stability factor mu with 10 fF from each output to its input gate, every gain code | at least 1 | not run at typical | 1.14, fast | stability_coupled | met with the nine cells extracted |
| Drain voltage of M1 above its saturation voltage, code 15 | at least 0.1 V | not run at typical | 0.141 V, slow | supply | met with the nine cells extracted |
| Drain voltage of the bias cell's M1 replica above its saturation voltage | at least 0.1 V | not run at typical | 0.112 V, slow | supply | met with the nine cells extracted |
| Interpolated trim peak, fast corner, inductance -6% | code 1 to 14 | not run at typical | 13.2, fast lspread=-6 | trim | met with the nine cells extracted |
| Interpolated trim peak, slow corner, inductance +6% | code 1 to 14 | not run at typical | 2.26, slow lspread=6 | trim | met with the nine cells extracted |
| AC gain at 2.44 GHz of the best trim code less that of the search's pick, typical, nominal inductance | at most 0.05 dB | 0 dB | 0 dB, typical | trimmed | met with the nine cells extracted |
| AC gain at 2.44 GHz of the best trim code less that of the search's pick, fast, inductance -6% | at most 0.05 dB | not run at typical | 0 dB, fast lspread=-6 | trim | met with the nine cells extracted |
| AC gain at 2.44 GHz of the best trim code less that of the search's pick, slow, inductance +6% | at most 0.05 dB | not run at typical | 0 dB, slow lspread=6 | trim | met with the nine cells extracted |
| Least transient gain at 2.44 GHz after a 20 ns or 2 us supply ramp or a reference 500 ns late | at least 12 dB | not run at typical | 18.6 dB, slow_cold | startup | met with the nine cells extracted |
| Spread of the settled supply current over the three start-ups | at most 2 % | not run at typical | 0.333 %, slow_cold | startup | met with the nine cells extracted |
| Gain error against the AC gain of the new code at the same trim code, 50 ns after a gain code change and at the end of its record, with the return of a round trip to its starting gain, steps 7 to 8, 8 to 7, 1 to 15 and 15 to 1 | at most 0.5 dB | not run at typical | 0.0294 dB, slow_cold | code_step | met with the nine cells extracted |
| Largest dip below the lower of the two codes' AC gains during a gain code change, same steps | at most 1 dB | not run at typical | 0.137 dB, slow_cold | code_step | met with the nine cells extracted |
| Largest fall of x below its level before a gain code change, either side, same steps; the rails must take the line charge without letting x take M1 out of saturation, which has 0.15 V of room at the low supply | at most 100 mV | not run at typical | 44.2 mV, fast | code_step | met with the nine cells extracted |
| Largest gate to drain, source or bulk voltage of any LV device, codes 1 and 14, past compression | at most 1.65 V | not run at typical | 1.81 V, fast temp=-20 | stress | missed with the nine cells extracted, pending |
| Largest drain to source voltage of any LV device, codes 1 and 14, past compression | at most 1.5 V | not run at typical | 1.65 V, fast temp=-20 | stress | missed with the nine cells extracted, pending |
| Largest gate to drain, source or bulk voltage of any LV device, codes 1 and 14, 1.0 V peak differential out | at most 1.65 V | not run at typical | 1.34 V, fast temp=-20 | stress | met with the nine cells extracted |
| Largest drain to source voltage of any LV device, codes 1 and 14, 1.0 V peak differential out | at most 1.5 V | not run at typical | 1.32 V, fast temp=85 | stress | met with the nine cells extracted |
| Resonance error after trim, model, typical, inductance +6% | at most 3 % | 0.56 % (lspread=6) | 0.56 %, typical lspread=6 | tank_model | met on the model |
| Current from vdd and iref together with en low and the reference off, gain and trim codes 0 and 15 | at most 1 uA | 0.0266 uA (gaincode=0 trimcode=0), 0.0307 uA (gaincode=0 trimcode=1), 0.0261 uA (gaincode=1 trimcode=0), 0.0302 uA (gaincode=1 trimcode=1) | 0.0307 uA, typical gaincode=0 trimcode=1 | power_down | met with the nine cells extracted |
| Current from vdd and iref together with en low and the reference off, gain and trim codes 0 and 15 | at most 10 uA | not run at typical | 1.1 uA, fast gaincode=0 temp=85 trimcode=1 | power_down | met with the nine cells extracted |
| Gain at 2.44 GHz 500 ns after en and the reference rise together, against the AC gain of code 15 at the same trim code | at most 0.5 dB | not run at typical | 0.0182 dB, slow_cold | wake_up | met with the nine cells extracted |
| Largest gate to drain, source or bulk voltage of any LV device, code 14, the input at the datasheet's rating (the largest drive at which the steady stress rows hold), through power-down entry, 150 ns of power-down and wake-up | at most 1.65 V | not run at typical | 1.63 V, fast temp=85 | stress | met with the nine cells extracted |
| Largest drain to source voltage of any LV device, code 14, the input at the datasheet's rating (the largest drive at which the steady stress rows hold), through power-down entry, 150 ns of power-down and wake-up | at most 1.5 V | not run at typical | 1.5 V, fast temp=-20 | stress | met with the nine cells extracted |
| Largest supply current of gain codes 0 to 15, no input | at most 12 mA | 8.83 mA | 9.32 mA, fast | supply | met with the nine cells extracted |
| Real part of the differential input impedance at 2.44 GHz, code 15 | at least 0 ohm | 62.3 ohm | 62.3 ohm, typical | input_match | met with the nine cells extracted |
| Supply current at 120 uA of reference current, code 15, no input | at most 12 mA | 10.4 mA | 10.4 mA, typical | iref_sweep | met with the nine cells extracted |
<!-- end of results -->

The bench of each row is a [[bench]] of signoff/wetcoil.toml, and doc/benches.md lists every bench with the rows it feeds, its corners and its run time in CI. The crossings of the supply, temperature, process and passives that the corners leave out were run once outside CI (doc/crossings.md).

## Set-up

`.ci/run`, from the project's root, sets up a fresh machine and tests the project. It installs the Debian packages tcl, tcllib, make, patch and gnuplot-nox with apt-get where they are missing (which needs root), the Debian package xschem where no xschem is on the path, and the klayout module with pip where `$PYTHON_EXE` (python3 by default) has none. `$PYTHON_EXE` must be Python 3.11 or later, because the datasheet generator reads the sign-off configuration with its tomllib. ngspice 45, OpenVAF, Magic 8.3 and signoff are not installed by it and must be on the path, and `$PDK_ROOT` must hold the IHP SG13G2 kit (ihp-sg13g2). It then builds the generated files and layouts with `make all`, checks that the spiral model built from source matches the committed circuits/wetcoil_spiral.sp, and runs `make test` and `make datasheet`. In the CI run of commit e4214f3 it took 42 minutes 55 seconds on eight cores, more than the 30 minutes it aims at (doc/design_review.rst, Bench times, gives each bench's time in the CI run of 97cd4c2).

The main job is `signoff run signoff/wetcoil.toml`, which simulates every row of the specification on the extracted netlists and then the planted faults. It needs the same tools, `$PDK_ROOT` and a `make all` first, and took about 57 minutes of that CI run (2129 s for the rows and 1269 s for the faults). Every ngspice run uses one thread, so the time scales with the number of cores. `make test` runs the Tcl tests, `make rules`, `make xschem` and `signoff run` on each of the ten configurations in signoff/.

| Command | What it does |
|---|---|
| `make bench` | runs every bench of signoff/wetcoil.toml at the typical corner through `signoff sim` (`CORNER=slow` and so on for another corner, `BENCHES="steer stress"` for some of them), goes on past a missed row or a failed bench, and ends with a summary line and a non-zero status if any bench missed a row or failed. signoff empties a bench's run folder on every run, so each finished run is copied to build/runs/BENCH/CORNER (`RUNS=` for another folder), and a run at another corner stays in place |
| `make trim CORNER=fast LSPREAD=-6` | the trim search of the trim bench at one corner and inductance spread. It prints every figure of the bench from its run (the sixteen readings, the pick and its interpolated peak, the AC gain of every code, the best AC code and the pick loss), passes on signoff's verdicts for the rows specified at that corner and spread only, and names the other rows as not judged there. The run is copied to build/runs/trim/CORNER_lspreadX (fast_lspread-6 here). An LSPREAD outside the spread that trim codes 1 to 14 cover at that corner (-12.8 to +10.3 % at typical, -15.9 to +8.6 % at slow, -16.1 to +8.3 % at slow_cold, -9.3 to +12.3 % at fast, from the trimmed bench's model) stops before any simulation and states the range |
| `make check` | runs the Tcl tests, which end with a line 'N passed, N failed'. They take under a minute, and the few that run `signoff sim` use small divider decks or a stand-in, so no trim search runs |
| `make layout` | builds the GDS of the drawn cells with Magic in build/gds/ |
| `make rules` | measures rule LU.b and the wide-metal spacing rules on the drawn cells with the project's own KLayout script (needs `$PYTHON_EXE` with the klayout module), and fails on a violation or a GDS it cannot read |
| `make xschem` | netlists xschem/wetcoil_tb.sch with xschem in batch mode (no X display) into build/xschem, runs it in ngspice at typical on the schematics, and fails if either fails or the run prints no gain_db |
| `make test` | runs the Tcl tests, then `make rules`, then `make xschem`, then `signoff run` on each configuration in signoff/ |

## Use

| Command | What it does |
|---|---|
| `tclsh wetcoil.tcl spiral -n 4.5 -w 15u -d 250.5u -s 2u -t 2u -f 2.44g > tank.sp` | writes the pi-model of a square TopMetal2 spiral (this example geometry is not the tank's, which the Makefile writes to circuits/wetcoil_spiral.sp from `-n 3.5 -w 10u -d 201.5u -s 2u -t 3u -f 2.44g`) |
| `make sweep` | fits the Verilog-A model at each corner, runs the trim search on it from -10% to +10% of inductance and the sixteen gain codes from 0.1 to 10 GHz, and writes doc/sweep.md, misses included |
| `make datasheet RUN=build/signoff/wetcoil` | writes doc/datasheet.md with its plots and cell pictures, doc/benches.md and the Results table above from a run folder of `signoff run signoff/wetcoil.toml` (the default), and stops with a message on a missing or garbled record, a row with no figure and no pending entry, or a missing trim range. Without a run folder it names the sign-off run that makes one and its time |

The spiral tool takes these options. Values take the SPICE suffixes t, g, meg, k, m, u, n, p and f, and unit letters after them as SPICE allows (15um, 2.44GHz). A line width or space below the TopMetal2 minimum of 2 µm is warned about on standard error, and the model is still written. A value outside its range, a repeated option, an unknown option or a missing value stops the tool with a message that quotes the value as typed.

| Option | Meaning | Default | Range |
|---|---|---|---|
| -n | turns, fractional allowed | required | 1 to 20 |
| -w | line width | required | 0.1 µm to 100 µm |
| -d | outer diameter | required | 10 µm to 1 mm |
| -s | line space | 2u | 0.1 µm to 100 µm |
| -t | metal thickness | 3u | 0.1 µm to 100 µm |
| -f | frequency of the skin-effect fit | 2.44g | 100 MHz to 20 GHz |
| -temp | temperature in degrees C | 27 | -55 to 150 |
| -lscale | factor on every inductance, resistances kept | 1 | 0.5 to 2 |

The gain code (gain[3:0], 15 is full gain, 0 mutes) and the trim code (trim[3:0], each step adds bank capacitance) are static CMOS pins. The tester reads det minus detref, averaged over five RF periods, and keeps the trim code of the largest reading.

| Port | Direction | Level | Use |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | one domain |
| gnd | ground | 0 V | also the substrate |
| inp, inn | input | AC coupled | from a 100 Ω differential source |
| outp, outn | output | DC at vdd | to the class-E gate |
| iref | input | 100 µA into the pin | reference current |
| gain[3:0] | input | CMOS at vdd | 15 is full gain, 0 mutes |
| trim[3:0] | input | CMOS at vdd | each step adds bank capacitance |
| en | input | CMOS at vdd | high to run, low for power-down |
| det, detref | output | DC | det minus detref is the output amplitude reading |

With en low the macro draws only leakage: every bias branch is cut, iref, the pair's gates, the gate lines, det and detref are held at gnd, and the outputs rest at vdd through the spirals. The SoC switches the reference current off with en. A reference left on flows into the clamp on iref, not from vdd. Raising en and the reference together restores the gain within 500 ns (doc/power-down.md).

## Datasheet

`make datasheet RUN=build/signoff/wetcoil` writes doc/datasheet.md, its plots and cell pictures, doc/benches.md and the Results table above from one run folder of `signoff run signoff/wetcoil.toml`. The rows, their status and their pending reasons come from the run's spec/table.md, spec/values.csv and report.json, and the other figures from the logs of its benches. The areas of the drawn cells come from the runs of the nine analog configurations beside the run folder (build/signoff/wetcoil_CELL). Every figure names its bench, its corner and whether it comes from the model or from transistors with the nine cells extracted. `GDS=` names the layouts that the run simulated and `COMMIT=` its commit, for a run made elsewhere than in this tree.

A figure that the run's benches do not print yet (a bench added after the run, such as power_down, wake_up, input_match or iref_sweep) is written as not yet measured, and so is a row that the run's table does not hold. A row that the run holds without a figure and without a pending reason, a garbled record, a missing analog run or a layout whose hash differs from the run's stops the generator with a message.

## xschem symbol

xschem/wetcoil.sym is a symbol of the macro for xschem with the kit's libraries. Its pins follow the subcircuit's ports (vdd, gnd, inp, inn, outp, outn, iref, gain0 to gain3, trim0 to trim3, en, det, detref), so the bits of gain[3:0] and trim[3:0] are separate pins, and its netlist line instantiates the subcircuit wetcoil with lspread=0. To place the macro in a schematic, add the folder xschem/ to XSCHEM_LIBRARY_PATH after sourcing the kit's xschemrc (as xschem/xschemrc does), place wetcoil.sym, and include circuits/wetcoil.sp and the nine leaf cells under circuits/ in a code block beside the kit's model libraries. The leaf cells are schematics, so such a simulation has no extracted parasitics.

xschem/wetcoil_tb.sch is a small testbench: a 100 Ω differential source at 2.44 GHz, the class-E load of 0.3 pF in parallel with 2 kΩ, the supply through 1 nH and 0.5 Ω, 100 µA of reference from a PMOS mirror, the codes (gain 15, trim 7) and en from a source through 100 Ω, and 2 pF with 100 kΩ on det and detref. It loads the typical models of the kit through $MODELS_NGSPICE and prints the AC gain at 2.44 GHz. ngspice needs the kit's .spiceinit in its working folder for the PSP models, as `make xschem` arranges. Both files are written by `tclsh xschem/draw.tcl`, which is edited instead of them.

## Tools

| Tool | Use |
|---|---|
| signoff | the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that every failure is on the pending list). |
| ngspice 45 | every simulation, through signoff |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd) |
| tclsh 8.6 with tcltest | the spiral tool, the trim search, the measurements and the tests |
| GNU make | builds the generated spiral model, the compiled Verilog-A model and the layouts, and runs the benches and tests |
| OpenVAF | compiles model/wetcoil.va to build/model/wetcoil.osdi, which every simulation loads |
| Magic 8.3 with the kit's magicrc | runs the layout scripts, which place the kit's device generators |
| Python with the klayout module (`$PYTHON_EXE`) | the project's own measurement of rule LU.b and the wide-metal spacing rules, and the cell pictures of the datasheet |
| gnuplot | the plots of the datasheet (package gnuplot-nox) |
| xschem | the macro's symbol and its testbench (xschem/), netlisted in batch mode by `make xschem` |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a leaf cell, the top level wetcoil.sp, and wetcoil_spiral.sp, which the spiral tool generates |
| model/ | the Verilog-A model of the macro (doc/model.md) |
| layout/ | one Magic Tcl script a drawn cell (wetcoil_input, wetcoil_core, wetcoil_steer, wetcoil_trim_switch, wetcoil_trim, wetcoil_detector, wetcoil_bias, wetcoil_steer_drive, wetcoil_decap) |
| rules/ | the project's own KLayout script for rule LU.b and the wide-metal spacing rules |
| benches/ | ngspice decks and Tcl command benches, one a row of the specification or of the design review |
| tcl/ | the spiral tool, the trim search, the bench runner of make bench, the measurements, and the datasheet generator with its KLayout script for the cell pictures |
| tests/ | the Tcl tests, tests/cases (planted rule violations for the rule script's tests, and a small run folder for the datasheet generator's tests), tests/misses (a failing test that stays in, none now) and tests/faults (planted faults, applied by signoff to a copy) |
| xschem/ | the macro's symbol and a small testbench for xschem, and the script that writes both |
| signoff/ | the macro's sign-off configuration, one analog configuration a drawn cell, the locked limits and corners, and the pending list |
| doc/ | the design review table, the design notes of each block, the layout and rule script notes, the crossings runs, and the datasheet and bench index that make datasheet writes |
