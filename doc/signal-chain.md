# Signal chain notes

## Design

The pair (M1 and M2) is four 40 µm by 0.13 µm devices a side with two-finger dummies at each end of the row. Each side drains into fifteen out and fifteen dump cascode units of 8 µm by 0.5 µm. The bias cell takes vbn from a wide-swing reference (one fortieth of M1 and of the on units) so that its M1 replica runs at the voltage of x. vlow is a 50 µA replica of M1 and its cascode with the drain at vdd. vcas and vmid come from rppd dividers. vdetb is the gate of a 4 µm by 1 µm (ng=2) diode at about 40 µA, the same device as the detector's sinks.

| Cell | Key devices |
|---|---|
| wetcoil_input | cap_cmim 47 µm by 47 µm (3.3 pF), rppd 5 kΩ a side |
| wetcoil_core | 4 x 40 µm / 0.13 µm a side, dummies 8 µm / 0.13 µm |
| wetcoil_steer | 60 units of 8 µm / 0.5 µm, ng=2 |
| wetcoil_steer_drive | pull-up 2 µm and 4 µm / 0.13 µm, pull-down 0.5 µm / 0.5 µm, 1.35 pF on vcas and vlow |
| wetcoil_bias | reference 4 µm / 0.13 µm under 3 µm / 0.5 µm, vcas divider 11.6 kΩ over 88 kΩ, vmid divider 2 x 60 kΩ |

## Results

Schematic figures from the steer bench with the unloaded tank stand-in of 400 Ω a side, before the tank load resistor and the change of the gate bias resistors (code 15 operating point from a scratch copy of the same circuit). With the loaded tank of about 230 Ω a side the steer bench gives 0.205 dB at typical, 0.252 dB at slow, 0.217 dB at slow_cold and 0.273 dB at fast.

| Corner | Id a side | gm a side | x | vcas | vlow | step error | least step | gain at 15 |
|---|---|---|---|---|---|---|---|---|
| typical | 4.12 mA | 39.7 mS | 0.412 V | 1.054 V | 0.417 V | 0.37 dB | 0.71 dB | 21.6 dB |
| slow | 4.10 mA | 36.0 mS | 0.259 V | 0.948 V | 0.266 V | 0.35 dB | 0.67 dB | 20.1 dB |
| slow_cold | 4.07 mA | 41.0 mS | 0.276 V | 0.948 V | 0.279 V | 0.39 dB | 0.71 dB | 21.9 dB |
| fast | 4.25 mA | 42.7 mS | 0.555 V | 1.159 V | 0.559 V | 0.49 dB | 0.74 dB | 22.4 dB |

The bias cell draws 0.13 mA from vdd at typical (iref excluded) and the drivers draw no static current. After a 1 µs supply ramp, vbn and vcas are within 1 mV of their final values 0.2 µs after the ramp ends, at typical and at slow_cold.

## Open items

- The step error of the array alone is 0.21 to 0.27 dB against a budget of 0.25 dB with the loaded tank, missed at slow and fast.
- At slow_cold, x exceeds Vdsat of M1 (0.188 V) by 0.088 V, short of 0.1 V.
- At slow, the on cascode is estimated 9 mV short of saturation at 0.5 V peak a side (operating-point estimate, not a transient).
- Device stress is covered by the stress bench of the whole macro. Past compression the out units exceed the limits (see the whole macro notes).

## Failures

### Bias latch with vcas at gnd

The first bias cell made vcas with a resistor from vdd and a sink gated by vbn. The steer bench at typical found vcas at 0.07 V, vbn at 7.7 V and no pair current, because a low vcas turns off the reference cascode, iref then raises vbn, and the sink pulls vcas lower still. vcas now comes from an rppd divider, which has no path back to vbn. Shown by the steer bench, typical, schematic.

### Step error from the x node

With 12 µm by 0.5 µm units the step error was 0.66 dB at typical, with code 1 high and code 15 low. Code 0 gives -83 dB, so off units do not leak. The voltage at x rises 2.1 dB from code 1 to code 15, because an on out unit sees fifteen times the tank through its output conductance and takes less current from x, so more of the signal is lost in the capacitance at x. The loss grows with unit area and output conductance. A sweep on the steer bench at typical gave 0.33 dB for 6 µm by 0.5 µm, 0.34 dB for 8 µm by 0.5 µm, 0.42 dB for 6 µm by 0.4 µm, 0.62 dB for 8 µm by 0.3 µm, 0.98 dB for 12 µm by 0.8 µm and 1.76 dB for 16 µm by 1 µm. The units are now 8 µm by 0.5 µm and the error still misses the budget. Shown by the steer bench, typical, schematic.

### Headroom against swing

With 8 µm by 0.5 µm units and vcas at 0.85 vdd, x was 0.055 V above Vdsat of M1 at slow_cold while the cascode kept 23 mV at the slow trough. Both cannot be met with a fixed fraction of vdd, because x falls with temperature less than the trough room does. vcas was raised to 0.88 vdd to share the shortfall. Shown by an operating-point copy of the steer bench, slow and slow_cold, schematic.
