# Tank and detector notes

## Design

The trim bank has four differential cells of 1, 2, 4 and 8 units. A unit is a cap_cmim of 3.95 µm by 3.95 µm (23 fF) on each side and an NMOS switch of 7.5 µm by 0.13 µm between them. A closed cell adds about 20 fF a side per unit, which moves the resonance by 0.7 to 1.0% a code. The common-mode damper is a pair of 0.16 pF cap_cmim to a centre node with about 115 Ω of rppd to gnd.

The detector is a pair of 20 µm by 0.13 µm followers, AC coupled through 150 fF and biased at 0.8 vdd by an rppd divider, with two 4 µm by 1 µm sinks on det. The replica on detref is identical with its gates on the divider. vdetb is meant for a mirror diode of 4 µm by 1 µm (ng=2) carrying 40 µA, which gives 80 µA on each of det and detref.

| Cell | Key sizes |
|---|---|
| wetcoil_trim_switch | 15 units, w=7.5u l=0.13u ng=3 each |
| wetcoil_trim | 30 MIM units of 23 fF, bias rppd 20k, 10k, 5k and 2.5k, damper 2 x 0.16 pF and 115 Ω |
| wetcoil_detector | followers w=20u l=0.13u, sinks 2 x w=4u l=1u, 0.1 pF hold cap per pin |
| wetcoil_decap | 10.8 pF direct and 21.6 pF through a short wide rppd |

## Results

Figures are from the schematic. The whole-macro runs used the other leaf cells as they stood in circuits/ at the time of the run and the placeholder spiral (3.75 nH, 3.8 Ω).

Resonance codes come from a differential AC sweep of the whole macro at every trim code, taking the code whose resonance lies nearest 2.44 GHz. The slow corner carries MIM at 1.1 of nominal and the fast corner at 0.9.

| Corner | L -6% | L 0 | L +6% |
|---|---|---|---|
| typical | 10 | 6 | 3 |
| slow | 8 | 5 | 2 |
| fast | 12 | 8 | 4 |

Codes 2 to 12 are used, so two codes are spare at the low end and three at the high end. The largest step is 1.0% (code 0 to 1).

| Quantity | typical | slow | fast |
|---|---|---|---|
| MSB cell Q closed at 2.44 GHz | 63 | 41 | |
| worst common-mode impedance, 4 to 6 GHz, codes 0 and 15 (cm_impedance) | 170 Ω | 174 Ω | 170 Ω |
| det minus detref at 0.5 V peak differential (detector) | 101.7 mV | 102.6 mV | 100.2 mV |
| settling of the five-period average after 2:1 down | 7.6 ns | 8.1 ns | 7.2 ns |
| settling of the five-period average after 2:1 up | 6.6 ns | 6.9 ns | 6.3 ns |

The detector bench drives the detector alone from a tank stand-in, so its figures do not include the loading of the real tank by the steering array. At slow_cold the settling is 7.8 ns down and 6.5 ns up.

## Design failures met

- Interpolated output. With `.options interp` and a maximum step larger than the print step (tran 10p 90n 0 20p), ngspice wrote a tank output that grew to tens of volts and left a 28 ns gap in the data, while the same deck without interp was correct. The maximum step is now equal to the print step. Seen on the detector bench at typical, schematic.
- Detector too slow. With 10 µm followers, one 50 µA sink a pin and a 0.3 pF hold cap, the five-period average settled in 13.1 ns after the step down and 10.1 ns after the step up, because the tail is set by the 2.3 pF pin load over the sink current. Two sinks a pin (80 µA), 20 µm followers and a 0.1 pF hold cap brought it to 7.6 and 6.6 ns. Detector bench, typical, schematic.
- Damper against trim range. A 0.24 pF damper held the common mode to 215 Ω with stand-ins for the steering cells, but it adds to the differential capacitance and left no spare code at slow with L +6%. With the real cells, a 0.19 pF damper gave 160 Ω but code 0 was still the nearest code at slow with L +6%. The damper is now 0.16 pF, which gives 170 Ω and codes 2 to 12. Coverage sweep and cm_impedance, typical and slow, schematic.
- Bank range. 37.5 fF units gave steps of 1.4% and open-cell capacitance of 93 fF a side, which pushed code 0 below 2.44 GHz at L +6%. Units of 23 fF with the switch scaled alike keep the MSB Q at 63. Coverage sweep, typical, schematic with stand-ins.

## Open points

The fixed capacitance a side is above the 0.8 pF of the budget once the damper is counted, and the damper size is bound by the low end of the trim range. A larger spiral capacitance from the spiral tool will move every code down and must be checked again. The detector current is a design value (two 40 µA mirrors a pin and about 12 µA in the divider) and was not measured.
