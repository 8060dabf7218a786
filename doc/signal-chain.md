# Signal chain notes

## Design

The pair (M1 and M2) is four 40 µm by 0.13 µm devices a side with two-finger dummies at each end of the row. Each side drains into fifteen out and fifteen dump cascode units of 8 µm by 0.5 µm. The bias cell takes vbn from a wide-swing reference (one fortieth of M1 and of the on units) so that its M1 replica runs at the voltage of x. vcas is the gate of a long diode (1 µm by 8 µm) fed from vdd through about 2.7 kΩ of rppd. The diode carries 10 to 30 µA and holds vcas 30 to 70 mV below vdd, so x follows the supply (0.35 V at slow, 0.63 V at fast) and keeps at least 0.14 V above the saturation voltage of M1 at slow and slow_cold. vlow is a 50 µA replica of M1 and its cascode with the drain at vdd. vmid comes from an rppd divider. vdetb is the gate of a 4 µm by 1 µm (ng=2) diode at about 40 µA, the same device as the detector's sinks.

Each of the eight gate lines (on0 to on3, dump0 to dump3) carries 2 pF of MIM to gnd. The lines are shared by the two sides, so they are a virtual ground for the differential signal only, and without the capacitance they float in common mode behind their drivers.

| Cell | Key devices |
|---|---|
| wetcoil_input | cap_cmim 47 µm by 47 µm (3.3 pF), rppd 5 kΩ a side |
| wetcoil_core | 4 x 40 µm / 0.13 µm a side, dummies 8 µm / 0.13 µm |
| wetcoil_steer | 60 units of 8 µm / 0.5 µm, ng=2 |
| wetcoil_steer_drive | pull-up 2 µm and 4 µm / 0.13 µm, pull-down 0.5 µm / 0.5 µm, 1.35 pF on vcas and vlow, 2 pF on each gate line |
| wetcoil_bias | reference 4 µm / 0.13 µm under 3 µm / 0.5 µm, vcas diode 1 µm / 8 µm under 2.7 kΩ, vmid divider 2 x 60 kΩ |

## Results

Headroom at code 15 after power-up, from the supply bench (`signoff sim signoff/wetcoil.toml supply --corner CORNER`, schematic before the cells were drawn):

| Corner | x | M1 above its saturation voltage | bias replica above its saturation voltage | supply current |
|---|---|---|---|---|
| slow | 0.352 V | 0.144 V | 0.117 V | 8.26 mA |
| slow_cold | 0.354 V | 0.171 V | 0.151 V | 8.28 mA |

An operating point of the same circuit gave x at 0.51 V to 0.63 V at fast, which keeps the out units within 1.5 V drain to source at 1.0 V peak differential out.

The steering array's step error alone (steer bench, the three drawn cells extracted, tank stand-in retuned to 0.36 pF for the array's extracted output capacitance) is 0.269 dB at slow against the budget of 0.25 dB, and is listed in signoff/pending.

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

### Step error of the array alone, third attempt

After the vcas change the array's step error alone was 0.228 dB at typical, 0.246 dB at slow and 0.300 dB at fast (steer bench, schematic). The higher x at fast leaves the cascodes less drain voltage and more output conductance. A sweep of unit sizes gave, as the worst of typical, slow and fast: 0.300 dB for 8 µm by 0.5 µm, 0.295 dB for 8 µm by 0.6 µm, 0.350 dB for 8 µm by 0.7 µm, 0.460 dB for 10 µm by 0.7 µm and 0.260 dB for 6 µm by 0.6 µm. The smallest of these misses the budget too and costs 1.1 dB of gain at slow, so the units stay at 8 µm by 0.5 µm and the row stays in signoff/pending. Shown by the steer bench with a scratch copy of the array, schematic.
