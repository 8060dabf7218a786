# Tank and detector notes

## Design

The trim bank has four differential cells of 1, 2, 4 and 8 units. A unit is a cap_cmim of 4.35 µm by 4.35 µm (28 fF) on each side and an NMOS switch of 9 µm by 0.13 µm between them. A closed cell adds about 20 fF a side per unit, which moves the resonance by about 0.75% a code. The bank's inverters are weighted with its bias resistors, because each carries the terminal current of its cell. Each cell's switch gates are driven by a 4 µm PMOS to vdd and a 4 µm NMOS to vmid.

The tank is loaded by about 1.2 kΩ of rppd across the outputs, split into two halves about a centre that 1 pF holds at vdd. The differential signal sees the whole 1.2 kΩ, which loads the tank to about 230 Ω a side and scales down the steering array's step error (see the whole macro notes). The common mode sees 600 Ω a side. The common-mode damper is a pair of 0.12 pF cap_cmim to a centre node with about 115 Ω of rppd to gnd.

The detector is a pair of 20 µm by 0.13 µm followers with two 4 µm by 1 µm sinks on det. Each gate is coupled to its output through 50 fF with 19 fF to gnd, which halves the swing at the gate, and is biased at 0.8 vdd through about 10 kΩ of rppd. The replica on detref is identical with its gates on the bias. vdetb is the gate of a 4 µm by 1 µm (ng=2) diode carrying 40 µA in the bias cell, which gives 80 µA on each of det and detref.

| Cell | Key sizes |
|---|---|
| wetcoil_trim_switch | 15 units, w=9u l=0.13u ng=3 each |
| wetcoil_trim | 30 MIM units of 28 fF, bias rppd 20k, 10k, 5k and 2.5k, inverters weighted 1, 2, 4, 8, damper 2 x 0.12 pF and 115 Ω, tank load 2 x 600 Ω about a centre at vdd |
| wetcoil_detector | followers w=20u l=0.13u, sinks 2 x w=4u l=1u, 0.1 pF hold cap per pin, gate coupling 50 fF with 19 fF to gnd |
| wetcoil_decap | 10.8 pF direct and 21.6 pF through a short wide rppd |

## Results

Figures are from `signoff sim signoff/wetcoil.toml BENCH --corner CORNER --samples 0` with wetcoil_input, wetcoil_core, wetcoil_steer, wetcoil_trim_switch, wetcoil_trim and wetcoil_detector extracted and the generated spiral model (3.53 nH at the port), with the search at its converged setting (trap at 5 ps). The slow corner carries MIM at 1.1 of nominal and the fast corner at 0.9. These runs were made before the switch-gate drivers of the bank went from 1 µm and 2 µm to 4 µm, which speeds the carries and does not move the resonance.

The search's sixteen readings (mV) at the two ends of the range and at typical, with the AC gain of the picked and of the best code:

| Condition | Readings of codes 0 to 15 (mV) | Pick (peak) | Best AC code |
|---|---|---|---|
| fast, -6% | 15.41 16.56 17.80 18.82 20.34 21.39 22.57 23.36 24.50 25.39 26.09 26.54 26.82 26.94 26.87 26.64 | 13 (13.13) | 13 |
| typical, 0% | 18.82 20.01 21.13 21.92 22.86 23.30 23.58 23.58 23.33 22.88 22.22 21.48 20.61 19.66 18.64 17.77 | 7 (6.51) | 7 |
| slow, +6% | 17.80 18.24 18.43 18.36 17.97 17.46 16.73 16.07 15.00 14.04 13.09 12.24 11.40 10.60 9.83 9.23 | 2 (2.23) | 2 |

The bank so keeps codes 14 and 15 spare above fast with -6% and codes 0 and 1 below slow with +6%, and the search gives up no AC gain at any of the three. The drawn bank, detector and input add about the capacitance by which the converged search moved the picks up against the old, damped one, so the bank's sizes did not change.

`make trim CORNER=fast LSPREAD=+6` runs the same trim bench of signoff/wetcoil.toml, so it simulates the drawn cells from their extraction. Run on commit a51b55c with the 4 µm switch-gate drivers, it took 4 minutes 13 seconds and read 26.04 27.15 28.10 28.66 29.23 29.34 29.24 28.95 28.31 27.53 26.61 25.66 24.62 23.51 22.36 21.39 mV, picking code 5 (peak 5.02), which is also the code of largest AC gain (18.892 dB). Before, the command simulated every cell as its schematic and picked 8 at this condition, against 5 on the sign-off netlist.

| Quantity | typical | slow | slow_cold | fast |
|---|---|---|---|---|
| MSB cell Q closed at 2.44 GHz (switch_q, wetcoil_trim_switch extracted) | 62.9 | 41.3 | 48.3 | 84.2 |
| common-mode impedance a side of the bank alone, 4 to 6 GHz, codes 0 and 15 (bank_cm, wetcoil_trim extracted) | 184.5 Ω | 188.1 Ω | 188.5 Ω | 183.7 Ω |
| detector settling (detector, wetcoil_detector extracted) | 7.96 ns | 8.33 ns | 7.98 ns | 7.64 ns |

The figures of this table come from the analog configurations of the CI run of commit a51b55c.

## Design failures met

- Slow carry at slow_cold. With the search converged (trap at 5 ps) and the bank drawn, code 8 at slow_cold read 33.35 mV at the end of its dwell and was still rising, with half-windows 0.183 mV apart against the 0.179 mV allowed, so every search at slow_cold failed. The amplitude fell to 24.4 mV 4 ns after the 7 to 8 carry and recovered over the rest of the dwell. Gear's damping had hidden part of this. The MSB's eight switch gates, about 0.25 pF, were moved by a 1 µm PMOS and a 2 µm NMOS. With 4 µm drivers the dip is over 1 ns earlier and code 8 moves 0.06 mV in its last nanosecond. A four times larger vmid capacitor changed nothing. Search deck of the start-up bench at slow_cold, six cells extracted, rerun with the drivers widened in its netlist.
- Slow recovery after the 7 to 8 carry. At slow with -6%, code 8 read 21.82 mV between 21.69 mV (7) and 22.32 mV (9), with half-windows 0.21 mV apart against the 0.11 mV allowed. A probe of the search transient showed ap3 at 0.26 V 5 ns into the dwell and 22 mV at its end. The bit-3 inverter's 0.5 µm pull-down sinks the terminal current of the MSB cell through its 2.5 kΩ bias resistors and was current limited. The inverters are now weighted with the resistors (bit 3 8 µm and 4 µm), and code 8 settles within 0.02 mV. Search probe, slow, -6%, schematic.
- Bank range after the spiral change. The narrower spiral of 205 µm has a third of the oxide capacitance of the old one, and with 23 fF units the search picked code 15 at fast with -6%, outside the bank. Larger units widen the range in frequency. Trim bench, fast, -6%, schematic.
- Common mode after the spiral change. With the same damper the common-mode impedance rose from 170 Ω to 221 Ω at slow and 229 Ω at fast, because the new spiral's smaller oxide capacitance no longer damps the common mode through the substrate. A larger damper would have taken the low end of the trim range. The tank load is now split about a centre held at vdd, which adds 600 Ω a side for the common mode and nothing for the differential signal. The damper could then shrink from 0.16 pF to 0.12 pF, with 188 Ω at slow_cold. cm_impedance, every corner, extracted cells.
- Trim range after extraction. With the three cells extracted the nominal pick at typical fell by about four codes, and slow with +6% peaked below code 0. The tank was re-centred by the split load and smaller damper above, by a detector coupling of 50 fF instead of 63 fF, by a spiral of 201.5 µm outer (3.53 nH at the port, against the specification's least 3.5 nH), and by units of 4.35 µm, whose larger step keeps the span of the range to about 11 codes. Trim bench, slow and fast, extracted cells.

- Detector gate stress. With the gates coupled through 150 fF, a follower saw 2.13 V gate to bulk at fast and -20 C when the output was driven 3 dB past compression. A 63 fF coupling cap with 24 fF to gnd halves the gate swing and keeps the tank load of the detector near 32 fF a side. With the gate resistors at 39 kΩ the gate level pumped by the followers then settled slowly and the detector took 12 to 13 ns, so the resistors are now about 10 kΩ. The follower now sees 1.34 V at most. Stress and detector benches, schematic.

- Interpolated output. With `.options interp` and a maximum step larger than the print step (tran 10p 90n 0 20p), ngspice wrote a tank output that grew to tens of volts and left a 28 ns gap in the data, while the same deck without interp was correct. The maximum step is now equal to the print step. Seen on the detector bench at typical, schematic.
- Detector too slow. With 10 µm followers, one 50 µA sink a pin and a 0.3 pF hold cap, the five-period average settled in 13.1 ns after the step down and 10.1 ns after the step up, because the tail is set by the 2.3 pF pin load over the sink current. Two sinks a pin (80 µA), 20 µm followers and a 0.1 pF hold cap brought it to 7.6 and 6.6 ns. Detector bench, typical, schematic.
- Damper against trim range. A 0.24 pF damper held the common mode to 215 Ω with stand-ins for the steering cells, but it adds to the differential capacitance and left no spare code at slow with L +6%. With the real cells, a 0.19 pF damper gave 160 Ω but code 0 was still the nearest code at slow with L +6%. The damper is now 0.16 pF, which gives 170 Ω and codes 2 to 12. Coverage sweep and cm_impedance, typical and slow, schematic.
- Bank range. 37.5 fF units gave steps of 1.4% and open-cell capacitance of 93 fF a side, which pushed code 0 below 2.44 GHz at L +6%. Units of 23 fF with the switch scaled alike keep the MSB Q at 63. Coverage sweep, typical, schematic with stand-ins.

## Open points

The fixed capacitance a side is 1.06 to 1.09 pF with the drawn cells (model bench in the CI run of commit a51b55c), on which the bank is centred, and the damper size is bound by the low end of the trim range. The bank, the detector and the input are drawn, but the top-level routing between the cells is not, and its estimate (25 fF on each output) still decides the last code of margin at the low end. The bank's MIM arrays carry no dummy ring, because an edge error of 1% on every edge unit moves a code step by under a tenth of a step. The detector current is a design value (two 40 µA mirrors a pin and about 12 µA in the divider) and was not measured on its own.
