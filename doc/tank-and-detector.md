# Tank and detector notes

## Design

The trim bank has four differential cells of 1, 2, 4 and 8 units. A unit is a cap_cmim of 3.95 µm by 3.95 µm (23 fF) on each side and an NMOS switch of 7.5 µm by 0.13 µm between them. A closed cell adds about 20 fF a side per unit, which moves the resonance by 0.7 to 1.0% a code. The common-mode damper is a pair of 0.16 pF cap_cmim to a centre node with about 115 Ω of rppd to gnd.

A rppd of about 1.2 kΩ across the outputs loads the tank to about 230 Ω a side, which scales down the steering array's step error (see the whole macro notes).

The detector is a pair of 20 µm by 0.13 µm followers with two 4 µm by 1 µm sinks on det. Each gate is coupled to its output through 63 fF with 24 fF to gnd, which halves the swing at the gate, and is biased at 0.8 vdd through about 10 kΩ of rppd. The replica on detref is identical with its gates on the bias. vdetb is the gate of a 4 µm by 1 µm (ng=2) diode carrying 40 µA in the bias cell, which gives 80 µA on each of det and detref.

| Cell | Key sizes |
|---|---|
| wetcoil_trim_switch | 15 units, w=7.5u l=0.13u ng=3 each |
| wetcoil_trim | 30 MIM units of 23 fF, bias rppd 20k, 10k, 5k and 2.5k, damper 2 x 0.16 pF and 115 Ω, tank load 1.2 kΩ |
| wetcoil_detector | followers w=20u l=0.13u, sinks 2 x w=4u l=1u, 0.1 pF hold cap per pin, gate coupling 63 fF with 24 fF to gnd |
| wetcoil_decap | 10.8 pF direct and 21.6 pF through a short wide rppd |

## Results

Figures are from the schematic, through `signoff sim signoff/wetcoil.toml BENCH --corner CORNER`, with the generated spiral model (3.711 nH at the port).

The trim search picks these codes (trim bench through `make trim`, and tank_trim at typical). The slow corner carries MIM at 1.1 of nominal and the fast corner at 0.9.

| Corner | L -6% | L 0 | L +6% |
|---|---|---|---|
| typical | 11 | 7 | 4 |
| slow | | 5 | 2 |
| slow_cold | | | 3 |
| fast | 14 | 10 | |

Codes 2 to 14 are used at these points, so two codes are spare at the low end and one at the high end. The step is 0.7 to 1.0% of frequency a code.

| Quantity | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| MSB cell Q closed at 2.44 GHz | 63 | 41 | | |
| worst common-mode impedance, 4 to 6 GHz, codes 0 and 15 (cm_impedance) | 168 Ω | 173 Ω | 168 Ω | 167 Ω |
| det minus detref at 0.5 V peak differential (detector) | 54.3 mV | 55.4 mV | 60.0 mV | 52.4 mV |
| settling of the five-period average, worse of 2:1 down and up (detector) | 8.0 ns | 8.4 ns | 8.0 ns | 7.7 ns |

The MSB Q figures are from a scratch sweep with the placeholder spiral and were not rerun. The detector bench drives the detector alone from a tank stand-in of 400 Ω a side, slower than the loaded tank, so its settling is pessimistic.

## Design failures met

- Detector gate stress. With the gates coupled through 150 fF, a follower saw 2.13 V gate to bulk at fast and -20 C when the output was driven 3 dB past compression. A 63 fF coupling cap with 24 fF to gnd halves the gate swing and keeps the tank load of the detector near 32 fF a side. With the gate resistors at 39 kΩ the gate level pumped by the followers then settled slowly and the detector took 12 to 13 ns, so the resistors are now about 10 kΩ. The follower now sees 1.34 V at most. Stress and detector benches, schematic.

- Interpolated output. With `.options interp` and a maximum step larger than the print step (tran 10p 90n 0 20p), ngspice wrote a tank output that grew to tens of volts and left a 28 ns gap in the data, while the same deck without interp was correct. The maximum step is now equal to the print step. Seen on the detector bench at typical, schematic.
- Detector too slow. With 10 µm followers, one 50 µA sink a pin and a 0.3 pF hold cap, the five-period average settled in 13.1 ns after the step down and 10.1 ns after the step up, because the tail is set by the 2.3 pF pin load over the sink current. Two sinks a pin (80 µA), 20 µm followers and a 0.1 pF hold cap brought it to 7.6 and 6.6 ns. Detector bench, typical, schematic.
- Damper against trim range. A 0.24 pF damper held the common mode to 215 Ω with stand-ins for the steering cells, but it adds to the differential capacitance and left no spare code at slow with L +6%. With the real cells, a 0.19 pF damper gave 160 Ω but code 0 was still the nearest code at slow with L +6%. The damper is now 0.16 pF, which gives 170 Ω and codes 2 to 12. Coverage sweep and cm_impedance, typical and slow, schematic.
- Bank range. 37.5 fF units gave steps of 1.4% and open-cell capacitance of 93 fF a side, which pushed code 0 below 2.44 GHz at L +6%. Units of 23 fF with the switch scaled alike keep the MSB Q at 63. Coverage sweep, typical, schematic with stand-ins.

## Open points

The fixed capacitance a side is above the 0.8 pF of the budget once the damper is counted, and the damper size is bound by the low end of the trim range. Extraction will add capacitance and move every pick down, which the two spare codes at the low end must absorb. The detector current is a design value (two 40 µA mirrors a pin and about 12 µA in the divider) and was not measured on its own.
