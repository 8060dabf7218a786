# Signal chain notes

## Design

The pair (M1 and M2) is four 40 µm by 0.13 µm devices a side with two-finger dummies at each end of the row. Each side drains into fifteen out and fifteen dump cascode units of 8 µm by 0.5 µm. The bias cell takes vbn from a wide-swing reference (one fortieth of M1 and of the on units) so that its M1 replica runs at the voltage of x. vcas is the gate of a long diode (4 µm by 8 µm) fed from vdd through about 0.7 kΩ of rppd. The diode carries 45 to 125 µA and holds vcas 30 to 80 mV below vdd, so x follows the supply (0.35 V at slow, 0.63 V at fast) and keeps at least 0.14 V above the saturation voltage of M1 at slow and slow_cold. vlow is a 100 µA replica of M1 and its cascode with the drain at vdd. vmid comes from an rppd divider. vdetb is the gate of a 4 µm by 1 µm (ng=2) diode at about 40 µA, the same device as the detector's sinks.

The eight gate lines (on0 to on3, dump0 to dump3) are shared by the two sides, so they are a virtual ground for the differential signal only. Each is held in common mode by its driver through a decoupled rail (see Gain-code drivers).

| Cell | Key devices |
|---|---|
| wetcoil_input | six cap_cmim of 30 µm by 30 µm a side (8.1 pF), top plate on the gate, rppd 2.1 kΩ a side |
| wetcoil_core | 4 x 40 µm / 0.13 µm a side, dummies 8 µm / 0.13 µm |
| wetcoil_steer | 60 units of 8 µm / 0.5 µm, ng=2 |
| wetcoil_steer_drive | output pull-up 2 µm and pull-down 1.5 µm / 0.13 µm for each unit on the line, overlap delay 10 kΩ and 0.1 pF, 9.45 pF on vcas and on vlow, none on the lines |
| wetcoil_bias | reference 4 µm / 0.13 µm under 3 µm / 0.5 µm, vbn filter 0.5 kΩ and 2.4 pF, vcas diode 4 µm / 8 µm under 0.7 kΩ, vlow replica 1/40 of M1 and of the on units, vmid divider 2 x 60 kΩ |

## Gain-code drivers

Gain code bit k switches 2^k units a side between out and dump through its own pair of lines, on k and dump k, so 2^(k+1) unit gates hang on each line. The wetcoil_steer_drive cell drives each pair from the pin and from a copy of the pin delayed by 10 kΩ of rppd into 0.1 pF of MIM and squared by two inverters. A NOR gate of the pin and the delayed copy drives each line's output stage, so a line rises as soon as the pin asks for it and falls only when the delayed copy agrees. The unit that turns on therefore conducts before its partner turns off, and x always has a path for its current. The output stages run between vcas and vlow, while their gates swing from gnd to vdd, beyond both rails, so each output device is fully on or fully off and no level shifter is needed.

| Stage | Size a unit on the line | At bit 3 | Reason |
|---|---|---|---|
| pin inverter and buffer | PMOS 1 µm, NMOS 0.5 µm | 16 µm, 8 µm | the NOR gates of every bit see the same fanout, so the rising lines of all bits move together |
| delayed copy and its inverse | PMOS 2 µm, NMOS 1 µm, every bit | 2 µm, 1 µm | a light load on the RC, and they only time the falling lines |
| delay | rppd 0.5 µm by 18.5 µm, cap_cmim 8 µm by 8 µm, every bit | | about 1.4 ns of overlap at slow_cold and 0.8 ns at fast |
| NOR gates | series PMOS 1.5 µm, NMOS 0.5 µm | 24 µm, 8 µm | the NMOS sets the rise of the line |
| output pull-up to vcas | PMOS 6 µm | 96 µm | about 30 Ω on the MSB line, which holds the on lines in common mode at RF |
| output pull-down to vlow | NMOS 7.5 µm | 120 µm | about 30 Ω with only vdd less vlow on its gate |

Every device is 0.13 µm long. The lines carry no decoupling of their own, because any capacitor from a line to a node that does not follow it is recharged from the rails at every code change. At RF each line is held in common mode only by the on-resistance of its output stage, and with 10 fF from each output to its own input gate a resistance of 89 Ω on the MSB line closed a common-mode loop near 2.8 GHz (see the failures below). The rising lines draw their charge from vcas and the falling lines return it to vlow. Each rail carries seven 30 µm MIM squares (9.45 pF, the largest square of the kit's generator) next to the drivers. The vcas branch of the bias cell runs at 45 to 125 µA through 0.7 kΩ over a 4 µm by 8 µm diode and returns vcas with a time constant of 5 to 7.5 ns, and the vlow replica runs at 100 µA and returns vlow in 10 to 12 ns.

With the bench's 100 ps pin edges at slow_cold the bit-3 on line rises from 10% to 90% of its swing between 0.31 and 0.44 ns after the pin, and the bit-3 dump line falls between 2.34 and 2.62 ns (a copy of the code_step bench's 7 to 8 run that records the lines, the drivers, the bias cell and the decap as schematics with six cells extracted).

The code_step bench picks the trim code of largest AC gain at 2.44 GHz at code 15, then steps the gain pins with 100 ps edges under a 20 mV peak differential input at 2.44 GHz and reads the gain period by period. Each step is held against the AC gain at 2.44 GHz of its destination code at the same trim code, 50 ns after the code change and at the end of its 70 ns record, and the round trips 7 to 8 to 7 and 1 to 15 to 1 must return to their starting gain. The dip is the deepest period below the lower of the two codes' AC gains, and the sag of x is its largest fall below its level before the step. A line that does not move within the record, or a tail that closes slowly, therefore reads as an error. These figures come from `signoff sim signoff/wetcoil.toml code_step --corner CORNER` on commit d296232 with the drivers above and the x sag figure, the drivers, the bias cell and the decap as schematics with six cells extracted. The rail columns are the largest change of the per-period mean from its value before the step, over the four steps.

| Corner | Settle error | Dip | vcas | vlow | x sag |
|---|---|---|---|---|---|
| slow_cold | 0.025 dB | 0.10 dB | -61 mV | +51 mV | 35 mV |
| fast | 0.010 dB | 0.07 dB | -77 mV | +61 mV | 42 mV |

The wider output stages move the rails about 60% further on a carry than the former ones did (vcas -37 mV at slow_cold and -45 mV at fast before), because their junction and channel charge is switched with the lines. x falls at most 42 mV, against M1's 0.147 V of room above saturation at slow and 0.17 V at slow_cold, and the row code_step_x_sag holds it within 100 mV. The bench runs trap at a fixed 10 ps step. The same bench at 5 ps (slow_cold, the former drivers) read every settled gain within 0.014 dB of the 10 ps run, every settle error within 0.0001 dB and every dip within 0.001 dB.

The stability_coupled bench gives these figures with 10 fF from each output to its own gate (`signoff sim`, same netlist). The common-mode minimum is now the low-frequency floor that every code shares, and the least common-mode mu at code 15 between 1.5 and 6 GHz is read from the same runs' S-parameters.

| Corner | mu_min | mu_cc_min | Least cc, 1.5 to 6 GHz, code 15 |
|---|---|---|---|
| slow_cold | 1.0301 (code 0, 10 GHz) | 1.1361 (0.1 GHz) | 1.337 (3.16 GHz) |
| fast | 1.0298 (code 0, 10 GHz) | 1.1359 (0.1 GHz) | 1.417 (3.16 GHz) |

With 15 fF of coupling a copy of the slow_cold deck reduced to codes 14 and 15 gives 1.252 between 1.5 and 6 GHz. The supply bench at slow gives M1 0.147 V and the bias replica 0.118 V above their saturation voltages at code 15, with 8.16 mA (`signoff sim`, same netlist). The settling does not rest on the pull-downs' strength. With 0.5 µm by 0.5 µm pull-downs the line of bit 3 falls in about 17 ns at slow_cold, and the code-step rows still hold (see the planted faults in signoff/pending).

## Results

Headroom at code 15 after power-up, from the supply bench (`signoff sim signoff/wetcoil.toml supply --corner CORNER`, schematic before the cells were drawn):

| Corner | x | M1 above its saturation voltage | bias replica above its saturation voltage | supply current |
|---|---|---|---|---|
| slow | 0.352 V | 0.144 V | 0.117 V | 8.26 mA |
| slow_cold | 0.354 V | 0.171 V | 0.151 V | 8.28 mA |

An operating point of the same circuit gave x at 0.51 V to 0.63 V at fast, which keeps the out units within 1.5 V drain to source at 1.0 V peak differential out.

The steering array's step error alone (steer bench, tank stand-in retuned to 0.36 pF for the array's extracted output capacitance) is 0.274 dB at slow against the budget of 0.25 dB in the CI run of commit a51b55c, with the array extracted and its outputs mirrored (0.269 dB before the mirroring). It is out of reach after the three attempts recorded in doc/attempts and stays listed in signoff/pending.

## Open items

- The array's step error alone misses its budget (see the attempts below).
- Past compression the out units exceed the stress limits at fast and -20 C (see the attempts below).

## Failures

### Bias latch with vcas at gnd

The first bias cell made vcas with a resistor from vdd and a sink gated by vbn. The steer bench at typical found vcas at 0.07 V, vbn at 7.7 V and no pair current, because a low vcas turns off the reference cascode, iref then raises vbn, and the sink pulls vcas lower still. vcas now comes from an rppd divider, which has no path back to vbn. Shown by the steer bench, typical, schematic.

### Step error from the x node

With 12 µm by 0.5 µm units the step error was 0.66 dB at typical, with code 1 high and code 15 low. Code 0 gives -83 dB, so off units do not leak. The voltage at x rises 2.1 dB from code 1 to code 15, because an on out unit sees fifteen times the tank through its output conductance and takes less current from x, so more of the signal is lost in the capacitance at x. The loss grows with unit area and output conductance. A sweep on the steer bench at typical gave 0.33 dB for 6 µm by 0.5 µm, 0.34 dB for 8 µm by 0.5 µm, 0.42 dB for 6 µm by 0.4 µm, 0.62 dB for 8 µm by 0.3 µm, 0.98 dB for 12 µm by 0.8 µm and 1.76 dB for 16 µm by 1 µm. The units are now 8 µm by 0.5 µm and the error still misses the budget. Shown by the steer bench, typical, schematic.

### Headroom against swing

With 8 µm by 0.5 µm units and vcas at 0.85 vdd, x was 0.055 V above Vdsat of M1 at slow_cold while the cascode kept 23 mV at the slow trough. Both cannot be met with a fixed fraction of vdd, because x falls with temperature less than the trough room does. vcas was raised to 0.88 vdd to share the shortfall. Shown by an operating-point copy of the steer bench, slow and slow_cold, schematic.

### Headroom with vcas from a divider

With vcas at 0.88 vdd from an rppd divider, x was 0.268 V at slow with M1 57 mV above its saturation voltage (the bias replica 36 mV), because the divider follows the supply and not the cascode's gate voltage. A long diode fed from vdd through about 2.7 kΩ now sets vcas 30 to 70 mV below vdd. A resistor feeds it because no current source has the headroom there. vcas so follows the supply more closely than the divider did, which suits the stress at fast, where x rises to 0.63 V. The bias reference no longer replicates x at typical and fast, where its cascode enters triode, and the pair then draws about 8% more than 4 mA a side at fast. The diode size was swept with an operating-point copy of the macro: 1 µm by 4 µm under 5.2 kΩ left M1 83 mV above at slow, 1 µm by 8 µm under 2.7 kΩ gives 0.143 V. Compression at slow rose from 1.12 V to 1.25 V, because the cascodes no longer enter triode at the trough. Shown by the supply and compression benches, slow and slow_cold, schematic.

### Common-mode instability of the gate lines

After the vcas change the stability bench, which now also converts its 4-port data to the common mode, gave a common-mode mu of -0.99 at 0.89 GHz, code 3, at slow_cold. The gate lines on0 to on3 and dump0 to dump3 are shared by both sides, so they float in common mode behind their drivers (a 0.5 µm by 0.5 µm pull-down for an off line), and a cascode whose gate floats makes x inductive and, through the pair's Cgd, gives the input a negative common-mode resistance. 2 pF of MIM on each line brought the least common-mode mu to 1.14 at 0.1 GHz. Shown by the stability bench, slow_cold, schematic.

### Stress past compression, three attempts

Past compression the output swings about 1.1 V a side above vdd, and an off out unit (gate at vlow, a replica of x) sees the whole of it from gate to drain. Each attempt was run with the stress bench at fast, -20 C, schematic, and the compression and steer benches at slow.

| Attempt | Gate to any terminal | Drain to source | Cost |
|---|---|---|---|
| first cut, vcas from a divider | 2.06 V | 1.90 V | |
| 1: vcas from the long diode (kept) | 1.81 V | 1.65 V | none; compression at slow 1.25 V |
| 2: vlow raised by a 12 µm replica cascode | 1.60 V | 1.49 V | array step error 4.36 dB at slow, 1.52 dB at typical, compression at slow 1.13 V |
| 3: vlow raised by a 3 µm replica cascode | 1.68 V | 1.62 V | array step error 0.33 dB at slow |
| 4: two anti-parallel stacks of three diode-connected PMOS across the outputs | 1.59 V | 1.44 V | the search at slow with +6% peaks at code 0, outside the bank, with 80 µm or 40 µm devices |

Raising vlow puts the off units' gates above their sources. At 85 C they then conduct enough to upset the code law, so attempts 2 and 3 were dropped. Raising vlow cannot mend the drain row in any case, because drain to source on the out units is the output less x. The clamp of attempt 4 (each device 80 µm by 0.13 µm, its well on its own source) held both rows at the overdrive of code 14 with 0.04 V less compression at slow, in a trial deck of the review with the cells extracted. Its capacitance moved the trim peak at slow with +6% below code 0, with 40 µm devices as well, and the kit's model does not even count the wells, so it was dropped. The overdrive rows stay in signoff/pending with the figures of attempt 1, now 1.77 V and 1.62 V with the cells extracted (stress bench, fast, -20 C). At 1.0 V peak differential out every device holds (1.34 V gate, 1.32 V drain to source).

With the gate-line drivers of the section above, the overdrive figures rose from 1.79 V and 1.64 V to 1.84 V and 1.69 V, on the same device (the n-side out unit of bit 0, off at code 14), while the figures at 1.0 V peak differential out stayed at 1.34 V and 1.32 V. At the past-compression drive the output peak is 33 mV higher and the off line, no longer decoupled, ripples by 35 mV. Pull-downs of twice the width changed the gate figure by 2 mV. Shown by the stress bench, fast, -20 C, schematic with the three drawn cells extracted, the former and the new drivers in the same tree.

### Step error of the array alone, third attempt

After the vcas change the array's step error alone was 0.228 dB at typical, 0.246 dB at slow and 0.300 dB at fast (steer bench, schematic). The higher x at fast leaves the cascodes less drain voltage and more output conductance. A sweep of unit sizes gave, as the worst of typical, slow and fast: 0.300 dB for 8 µm by 0.5 µm, 0.295 dB for 8 µm by 0.6 µm, 0.350 dB for 8 µm by 0.7 µm, 0.460 dB for 10 µm by 0.7 µm and 0.260 dB for 6 µm by 0.6 µm. The smallest of these misses the budget too and costs 1.1 dB of gain at slow, so the units stay at 8 µm by 0.5 µm and the row stays in signoff/pending. Shown by the steer bench with a scratch copy of the array, schematic.

### Gain-code steps through decoupled lines

The first drivers put 2 pF of MIM on every gate line, for the common-mode hold above, and pulled each line down through a 0.5 µm by 0.5 µm NMOS so that the unit turning on would lead its partner. The design review's code steps (typical, trim 6, 20 mV input, schematic) found that the weak device had become a slew limit of about 100 ns. 7 to 8 dipped to 7.2 dB and read 8.65 dB 120 ns later against 11.7 dB, and 1 to 15 reached only 11.2 dB after 120 ns with x down to 0.25 V. Stronger drivers alone would have moved about 9.4 pF of lines across 0.8 V onto rails of 1.35 pF, pulling vcas and x down by about 0.37 V, with vcas recovering through 2.7 kΩ and vlow through a 50 µA sink. The decoupling now sits on the rails, the lines carry only the unit gates, the overlap comes from an RC delay, and the vcas and vlow branches run at four and two times their former current. Shown by the code_step bench, slow_cold and fast, schematic with the three drawn cells extracted (see Gain-code drivers).

### Common-mode hold of the lines at 2.2 GHz

With the first cut of the new drivers (output pull-up 1 µm a unit on the line) the stability bench gave a least common-mode mu of 1.007 at 2.24 GHz, code 15, at slow_cold, against 1.136 at 0.1 GHz for the former drivers in the same tree. A line that is on is held only by its pull-up, whose resistance no longer has 2 pF beside it at RF. Pull-ups of 2 µm a unit restore 1.136, where 3 µm a unit gives nothing more. The faster rise that came with them, with the NOR pull-downs scaled alike, deepened the dip of a 7 to 8 carry at slow_cold from 0.28 dB to 0.54 dB, so the NOR pull-downs stay at 0.25 µm a unit (0.35 dB). Shown by the stability bench with its trim code fixed at 6 (the AC pick), slow_cold, and by the code_step bench, slow_cold, schematic with the three drawn cells extracted.

### Common-mode loop with output-to-gate coupling

With 10 fF from each output to its own input gate the stability_coupled bench, once it computed the common mode as well, gave a least common-mode mu of 1.0066 at 2.82 GHz, code 15, at slow_cold (0.902 with 15 fF). The on lines reached vcas only through pull-ups of 2 µm a unit, 89 Ω on the MSB line. A capacitor from each line to its rail would have brought back the rail excursions of the gain steps. Pull-ups of 6 µm and pull-downs of 7.5 µm a unit, about 30 Ω on the MSB line, remove the loop (1.337 at 3.16 GHz, the floor 1.136 at 0.1 GHz). Doubled NOR gates behind a fixed pin inverter first put the bit-3 line 0.3 ns behind bit 0 and doubled the dip of a 7 to 8 carry to 0.66 dB, and narrower pull-downs did not help, so the pin inverter and buffer now scale with the units too. The three attempts are recorded in doc/attempts (stability_coupled_cm-1 to -3), and the third stands. stability_coupled bench at slow_cold and fast, and code_step bench, the drivers as schematics with six cells extracted.

### Start-up with the larger coupling caps

When the input coupling grew from 3.3 pF to 8.1 pF a side, the reference had to charge 2.2 times the capacitance through the 2 kΩ filter resistor from the reference node to vbn and the gate resistors. After a 20 ns supply ramp at slow_cold the supply current was 0.3 mA at 100 ns and 8.09 mA at 480 ns, against 8.39 mA settled, so the start-up bench read a spread of 3.07% against its 2%. vbn and the gates crept up with a time constant of about 60 ns after a slew of about 110 ns. The filter resistor is now 500 Ω and its capacitor 2.4 pF, which keeps the filter's corner near 130 MHz, and the same run reads 8.37 mA at 500 ns. Halving the gate resistors as well gained little more and was not taken. Start-up bench and a copy of its 20 ns deck with the bias nodes recorded, slow_cold, six cells extracted.
