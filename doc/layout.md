# Drawn cells

Each drawn cell is a Magic Tcl script under layout/ that places the kit's device generator (`magic::gencell sg13g2::sg13_lv_nmos`) and draws the wiring, ties and port labels around it. `make build/gds/CELL.gds` runs it and `signoff run signoff/CELL.toml` signs it off on its own: the kit's KLayout DRC deck with the extra rules (LU.b and the wide-metal spacing among them), LVS by Magic and netgen, and the cell's one row simulated on its capacitance-only extraction at the four locked corners.

## wetcoil_core

Script layout/wetcoil_core.tcl, configuration signoff/wetcoil_core.toml, bench benches/core_gm.sp.

Placement. The cell is one row: a dummy, then eight 40 µm units, then a second dummy. Each unit is one generator device of ten 4 µm fingers, L = 0.13 µm. Each dummy has two 4 µm fingers, and every one of its terminals is on gnd. Units sit on a 6.4 µm pitch with 1 µm of diffusion gap between them, and the dummies are 1 µm from the end units.

Matching. The four units of m1 (a: drain xp, gate gatep) and the four of m2 (b: drain xn, gate gaten) run a b b a a b b a. Both halves have their centroid at the middle of the row, and each half has one end unit and one unit beside the centre. In each unit the six even diffusion columns, both ends among them, are sources on gnd, and the five odd columns are the drain.

Wiring. The drains go up and the gates go down:
- Drains: a metal2 strap over the upper half of each unit takes the drain columns. From the middle of each strap a 1 µm metal3 riser climbs to its bus. The xp bus (nearer) and the xn bus are metal2, each 2 µm wide and 0.6 µm apart.
- Sources: one metal2 strap over the lower half of the whole row takes every source column and every dummy column. It lands on the ring's metal1 at both ends.
- Gates: below the row, a 0.5 µm metal1 stub runs down from each unit's gate bar to its bus. The gatep bus (nearer) and the gaten bus are metal2, each 0.5 µm wide.

The gnd strap lies between the drain wiring and the gate wiring. Each dummy's gate bar runs out to the ring on metal1.

Ties. A ptap ring (p+ diffusion, contacts and metal1, 0.8 µm wide) on gnd surrounds the cell, at least 1.2 µm from any device. No N+ area is more than 6.4 µm from the ring (LU.b allows 20 µm).

| Port | Layer | Where |
|---|---|---|
| xp | metal2 | the upper bus nearer the row, 2 µm wide, across the row |
| xn | metal2 | the upper bus farther from the row, 2 µm wide |
| gatep | metal2 | the lower bus nearer the row, 0.5 µm wide |
| gaten | metal2 | the lower bus farther from the row, 0.5 µm wide |
| gnd | metal1 | the ptap ring, also the substrate |

Area and capacitance. The signoff run of 2026-12-25 07:03 UTC (`signoff run signoff/wetcoil_core.toml`, SIGNOFF PASS in 8 s, on commit afce63d plus the working tree) gave these figures:
- Area: 904.7 µm² (wetcoil_core.area_um2). The box is 58.8 µm by 15.3 µm.
- Wiring capacitance: 103.9 fF in all (wetcoil_core.wiring_fF).

Wiring capacitance on each port net, from build/extracted/wetcoil_core.spice:

| Net | Total | To gnd | To the other nets |
|---|---|---|---|
| xp | 39.7 fF | 31.2 fF | 6.0 fF xn, 2.4 fF gatep, 0.07 fF gaten |
| xn | 41.0 fF | 32.6 fF | 6.0 fF xp, 2.3 fF gaten, 0.02 fF gatep |
| gatep | 20.8 fF | 10.7 fF | 7.7 fF gaten, 2.4 fF xp |
| gaten | 21.0 fF | 10.9 fF | 7.7 fF gatep, 2.3 fF xn |

Each gate line sees at most 2.4 fF from an output net (the budget is 5 fF).

Most of the drain capacitance is inside the units. Halving the width of the drain buses saved about 1 fF a side. Narrowing the drain straps to the top 1 µm of each unit saved about 1.7 fF more. Both were tried and dropped, because a 1 µm bus would carry all 4 mA at its end.

The row met at every corner: transconductance a side from 32.5 mS (slow, x at 0.34 V) to 40.7 mS (fast, x at 0.63 V), with 4.07 to 4.35 mA a side, against a minimum of 27 mS. Typical gave 36.8 mS at 4.17 mA with x at 0.49 V. The schematic gives the same figures to within 0.01 mS.

## wetcoil_trim_switch

Script layout/wetcoil_trim_switch.tcl, configuration signoff/wetcoil_trim_switch.toml, bench benches/switch_q.sp.

Placement. Four bit cells stand side by side on a 6 µm pitch, bit 0 on the left. Bit K is one generator device of three 3 µm fingers (one schematic unit of 9 µm), repeated 2^K times upwards with the generator's m. Neighbouring units share their gate contact bars, which the generator carries on metal1 and metal2 (viagate). The bit cells are 3.4, 6.9, 13.8 and 27.5 µm tall, and their lowest gate bars are aligned.

Symmetry. A unit's four diffusion columns are ap, an, ap, an from the left, so ap and an each hold one end column and one inner column. Each bit cell has its ap bus (metal2, 0.9 µm) on the left and its an bus on the right, at 1.1 µm either side of its centre line. The wiring of each unit is as follows:
- The ap strap (metal2) takes columns 0 and 2 over the upper half of the unit to the left bus.
- The an strap takes columns 1 and 3 over the lower half to the right bus.
- The gate line swK (metal3, 0.6 µm) runs up the centre line. It lands on every shared gate bar through a via2 over the generator's via1.

A mirror across the centre line cannot hold with ap and an exchanged, because each net has a column on both sides of that line and would have to cross it where its image crosses. The cell is drawn instead to be unchanged by a half turn about its centre, with ap and an exchanged. That gives ap and an the same junction, wiring and coupling to the gate line. The extraction shows it: the two nets of each bit agree within 0.02 fF in total.

Ties. A ptap ring (0.8 µm) on gnd surrounds the cell, and a ptap strip of the same width stands between each pair of neighbouring bit cells. Each bus so has gnd metal1 0.6 µm from its outer side.

| Port | Layer | Where |
|---|---|---|
| ap0 to ap3 | metal2 | the left bus of bit cell K, full height |
| an0 to an3 | metal2 | the right bus of bit cell K, full height |
| sw0 to sw3 | metal3 | the centre line of bit cell K, full height |
| gnd | metal1 | the ptap ring and strips, also the substrate |

Area and capacitance. The signoff run of 2026-12-25 07:26 UTC (`signoff run signoff/wetcoil_trim_switch.toml`, 6 s, on commit afce63d plus the working tree, with the 9 µm switch units and the 4.35 µm MIM units of wetcoil_trim) gave these figures. DRC and LVS passed and the row was met at every corner.
- Area: 792.5 µm² (wetcoil_trim_switch.area_um2). The box is 24.9 µm by 31.9 µm.
- Wiring capacitance: 63.2 fF in all (wetcoil_trim_switch.wiring_fF).

Wiring capacitance on each port net, from build/extracted/wetcoil_trim_switch.spice of the same run:

| Net | Total | Across the switch (ap to an) | To its gate line, each | To gnd |
|---|---|---|---|---|
| ap0, an0 | 2.81 fF, 2.82 fF | 1.66 fF | 0.68 fF | 0.47 fF, 0.40 fF |
| ap1, an1 | 5.47 fF, 5.48 fF | 3.32 fF | 1.32 fF | 0.75 fF, 0.68 fF |
| ap2, an2 | 10.78 fF, 10.79 fF | 6.63 fF | 2.59 fF | 1.39 fF, 1.25 fF |
| ap3, an3 | 21.40 fF, 21.38 fF | 13.26 fF | 5.14 fF | 2.68 fF, 2.98 fF |
| sw0 to sw3 | 2.22, 3.88, 7.22, 14.13 fF | | | 0.83, 1.14, 1.83, 3.70 fF |

The small differences to gnd between ap and an of one bit are made up by their coupling to the neighbouring bit's bus.

The row (msb cell closed, Q at 2.44 GHz, at least 40) gave 41.3 at slow, 48.3 at slow_cold, 62.9 at typical and 84.2 at fast on the extraction. It depends on the MIM unit of circuits/wetcoil_trim.sp, which benches/switch_q.sp copies for bit 3, so the two must change together.

### Design failure: Q of the MSB cell

The first cut of the switch had units of 7.5 µm and gave Q 41.0 at slow with the 3.95 µm MIM units. The trim range later needed 4.25 µm units, 16% more capacitance at the same on-resistance, and Q fell to 35.5 at slow. The switch units are now 9 µm (`set unit_w 9.0` in the script, w=9u in the schematic), which gave 43.2 at slow with 4.25 µm units and 41.3 with the 4.35 µm units that the bank carries now. Shown by `signoff run signoff/wetcoil_trim_switch.toml`, extracted.

## wetcoil_steer

Script layout/wetcoil_steer.tcl, configuration signoff/wetcoil_steer.toml, bench benches/steer.sp, planted fault tests/faults/steer_layout_gate_on_wrong_line.patch.

Placement. The sixty units stand in one row on a 2.8 µm pitch, with one dummy at each end. Every unit and both dummies are instances of one generator cell (two 4 µm fingers, L = 0.5 µm, gate contacted below the row only), all in the same orientation. The middle diffusion column of a unit is its drain and the two outer columns are its source, so an output sees 1.52 µm² of drain junction per unit against 2.72 µm² of source junction on x.

Matching. The sides run p n n p along the row, so the mirror about the centre of the row maps each side onto itself. Every group of bits 1 to 3 (out or dump, p or n) is its own mirror image and has its centroid at the centre. The bit-0 units take the four centre places, where the out and dump units of each side are each other's image. Each side's bit 0, out and dump together, is so centred, and its out unit alone lies 1.5 pitches (p) or 0.5 pitch (n) from the centre. The four blocks of bit 3 spread over the whole row, with bits 2 and 1 between them. Places are counted from the west, dummies aside:

| Places | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 to 10 | outp3 | outn3 | dumpn3 | dumpp3 | outp2 | outn2 | dumpn2 | dumpp2 | outp3 | outn3 |
| 11 to 20 | dumpn3 | dumpp3 | outp1 | outn1 | dumpn1 | dumpp1 | outp3 | outn3 | dumpn3 | dumpp3 |
| 21 to 30 | outp2 | outn2 | dumpn2 | dumpp2 | outp3 | outn3 | dumpn3 | dumpp3 | outp0 | dumpn0 |
| 31 to 40 | outn0 | dumpp0 | dumpp3 | dumpn3 | outn3 | outp3 | dumpp2 | dumpn2 | outn2 | outp2 |
| 41 to 50 | dumpp3 | dumpn3 | outn3 | outp3 | dumpp1 | dumpn1 | outn1 | outp1 | dumpp3 | dumpn3 |
| 51 to 60 | outn3 | outp3 | dumpp2 | dumpn2 | outn2 | outp2 | dumpp3 | dumpn3 | outn3 | outp3 |

An outK unit has its gate on onK and its drain on its side's output, a dumpK unit its gate on dumpK and its drain on vdd, and every unit of side p (n) has its source on xp (xn).

Wiring. The drains go up, and the sources and gates go down, so the outputs are on the north side and everything of the input side is on the south side:
- Drains: the drain column's metal1 runs up past the diffusion to a via1, and a 0.2 µm metal2 stub rises to its bus. The north buses are metal3 rows: the near output row (2 µm) nearest the row of units, then vdd (3 µm), then the far output row (2 µm), 1.5 µm apart. vdd screens the two output rows from each other.
- Sources: each outer column has its via1 at its lower end only, and a 0.2 µm metal2 stub runs down to the near or far x row (metal3, 2 µm, 1 µm apart), the two rows nearest the units.
- Mirror: the output rows and the x rows are cut 0.4 µm wide at the centre of the cell. West of the cut the near rows carry outp and xp and the far rows outn and xn, and east of it the reverse, so every bus and stub of side p is the mirror image of one of side n about the centre. Each side thus has its near half-row under the units of one half of the row and its far half-row under the other, and its units send 8 of 15 output stubs to the near half.
- Crossovers: at the centre each net joins its near half to its far half by a metal4 riser from the near half, a 1 µm metal5 bridge across the cut and a metal4 riser onto the far half. Side p turns 1.2 µm from the centre and side n 3 µm from it, with the bridges at different heights, so the metal4 of the two sides never meets. The x rows cross over in the same way.
- Gates: a via1 below the generator's gate bar, and a 0.2 µm metal2 stub down past the x rows to the gate line. The gate lines are metal3, 0.8 µm wide and 0.8 µm apart, in the order on0 to on3, dump0 to dump3 from the row. on0 lies next to the far x row, which is xn over the west half and xp over the east half.
- Exits: outp and outn leave by 3 µm metal4 straps at the north edge, 6 µm west and east of the centre, each on its own near half. xp and xn leave the same way at the south edge. The gate lines and vdd run across the whole cell and are reached at its west or east end.

The generator's contacts cover the middle half of each column, and the drain column carries no metal2. This halves the side-by-side run of drain and source metal inside each unit. The shorter columns have half the contacts, whose resistance the capacitance-only extraction does not hold.

Ties. A ptap ring (p+ diffusion, contacts and 0.3 µm metal1) on gnd surrounds the row, 0.74 µm above, 1.3 µm below and 0.8 µm beside the diffusion. The dummies have every terminal on the ring in metal1, and the buses lie outside it. rules/layout_rules.py measures the farthest N+ at 3.0 µm from the ring (LU.b allows 20 µm) and finds no violation of the wide-metal spacing among 17 wide lines on metal3, 12 on metal4 and 4 on metal5 (`make rules` on the mirrored rows).

| Port | Layer | Where |
|---|---|---|
| outp | metal4 | north edge, 6 µm west of the centre, 3 µm wide, from the near output row |
| outn | metal4 | north edge, 6 µm east of the centre, 3 µm wide, from the near output row |
| vdd | metal3 | the middle north bus, 3 µm wide, across the cell |
| xp | metal4 | south edge, 6 µm west of the centre, 3 µm wide, from the near x row |
| xn | metal4 | south edge, 6 µm east of the centre, 3 µm wide, from the near x row |
| on0 to on3, dump0 to dump3 | metal3 | the eight south buses, 0.8 µm wide, across the cell |
| gnd | metal1 | the ptap ring, also the substrate |

Area and capacitance. `signoff run signoff/wetcoil_steer.toml` with the mirrored rows (SIGNOFF PASS in 10.2 s, the planted fault caught, on commit 7f107a2 plus the working tree) gave these figures:
- Area: 6895.2 µm² (wetcoil_steer.area_um2). The box is 176.8 µm by 39.0 µm.
- Wiring capacitance: 455.1 fF in all (wetcoil_steer.wiring_fF).

Wiring capacitance of the port nets, from build/signoff/wetcoil_steer/netlists/wetcoil_steer.spice:

| Net | Total | To gnd | To vdd | To the other nets |
|---|---|---|---|---|
| outp | 44.1 fF | 18.5 fF | 12.5 fF | 6.4 fF outn, 3.7 fF xp, 0.18 fF xn, 2.8 fF to the gate lines |
| outn | 44.1 fF | 18.5 fF | 12.6 fF | 6.4 fF outp, 3.7 fF xn, 0.19 fF xp, 2.7 fF to the gate lines |
| xp | 97.8 fF | 20.3 fF | 3.7 fF | 28.5 fF xn, 3.7 fF outp, 41.4 fF to the gate lines |
| xn | 97.4 fF | 19.8 fF | 3.7 fF | 28.5 fF xp, 3.7 fF outn, 41.5 fF to the gate lines |

outp and outn agree to gnd within 0.2%, and xp and xn in total within 0.5%. xp and xn couple where the stubs of one side cross under the other's near half-row and where the stubs of neighbouring p and n units run side by side.

Coupling from each output to the input side, from the same netlist:

| From | xp | xn | on0 | on1 | on2 | on3 | dump0 | dump1 | dump2 | dump3 |
|---|---|---|---|---|---|---|---|---|---|---|
| outp | 3.72 fF | 0.18 fF | 0.17 fF | 0.33 fF | 0.66 fF | 1.32 fF | 0.03 fF | 0.03 fF | 0.07 fF | 0.14 fF |
| outn | 0.19 fF | 3.71 fF | 0.16 fF | 0.33 fF | 0.66 fF | 1.32 fF | 0.02 fF | 0.03 fF | 0.07 fF | 0.14 fF |

on0 couples 3.81 fF to xp and 3.87 fF to xn.

The coupling to onK is in proportion to the 2^K out units on that line, so it is a coupling of each unit's drain column to its own gate.

Row. The configuration holds one row, steer_array_monotonic: the least gain step from one code to the next (steer.min_step_db), at least 0 dB at every corner on the extraction. benches/steer.sp includes the schematics of the input network, core, drivers and bias, because the array's own configuration lists only the array, and the macro's configuration replaces them with its own cells. These figures came from a copy of that deck in the first layout runs, with the tank stand-in at 0.4 pF, and `signoff sim signoff/wetcoil_steer.toml steer --schematic` gave the schematic columns:

| Corner | Least step, extracted | Least step, schematic | Step error, extracted | Step error, schematic | Gain at code 15, extracted | Gain at code 15, schematic |
|---|---|---|---|---|---|---|
| typical | 0.653 dB | 0.669 dB | 0.280 dB | 0.228 dB | 16.98 dB | 17.16 dB |
| slow | 0.634 dB | 0.649 dB | 0.337 dB | 0.246 dB | 15.79 dB | 16.02 dB |
| slow_cold | 0.657 dB | 0.671 dB | 0.246 dB | 0.242 dB | 17.43 dB | 17.60 dB |
| fast | 0.670 dB | 0.686 dB | 0.238 dB | 0.300 dB | 17.89 dB | 18.05 dB |

The step error is no row of this configuration. It rose at typical and slow because the bench's lumped tank was fixed at 0.4 pF and the array's extracted output capacitance tuned it below 2.44 GHz. ngspice on copies of the typical and slow run decks with ctank at 0.36 pF gave 0.212 and 0.244 dB on the extraction, and the bench now carries 0.36 pF. Mismatch is not simulated in this configuration.

The planted fault moves the out unit of bit 3 in place 17 onto on2. The run caught it by LVS (bit 2 of side p has 40 µm of out units in the layout against 32 µm in the schematic, bit 3 56 µm against 64 µm).

The mirrored rows gave the least step, the step error and the gain at code 15 below on the extraction, against the same run of the script before the change (whole buses, outp near and outn far), both with the tank stand-in at 0.36 pF:

| Corner | Least step | Step error | Gain at code 15 | Step error before | Gain at code 15 before |
|---|---|---|---|---|---|
| typical | 0.664 dB | 0.205 dB | 17.05 dB | 0.214 dB | 17.05 dB |
| slow | 0.644 dB | 0.257 dB | 15.86 dB | 0.241 dB | 15.87 dB |
| slow_cold | 0.667 dB | 0.222 dB | 17.50 dB | 0.230 dB | 17.50 dB |
| fast | 0.682 dB | 0.279 dB | 17.96 dB | 0.288 dB | 17.97 dB |

The "before" columns come from `signoff run signoff/wetcoil_steer.toml --only drc,lvs,pex,spec` on a scratch copy with the earlier script. The outputs carry 3.3 fF more each on average (44.1 fF against 38.2 and 43.3 fF), and the outputs 2 fF more to each other, which tunes the bench's fixed lumped tank lower, so the step error rose at slow and fell at the other corners.

Design notes:
- The extraction of the first script had 21.9 fF from outn to gnd against 14.8 fF from outp, because the outn bus ran farther from the row and its stubs climbed past the outp and vdd buses, and 6.4 fF from on0 to xn against 1.4 fF to xp, because the xn bus lay next to on0. A first try split each output into two 1 µm lines in the order outp, outn, vdd, outn, outp from the row (and xp, xn, xn, xp with a gnd line before the gate lines). `signoff extract signoff/wetcoil_steer.toml wetcoil_steer` on it gave 25.1 fF from outp to gnd against 16.7 fF from outn, because outp then held both outer lines and outn both lines beside vdd, and 15.0 fF from outp to outn. The rows cut at the centre replaced it.
- The first cut had metal2 on every column and full contact coverage. Its extraction (`signoff run signoff/wetcoil_steer.toml --only drc,lvs,pex` on that script) gave 14.4 fF from each output to its x, nearly all from drain and source metal running side by side inside the units. The drain lost its metal2 and the sources kept theirs only at the lower end, which gave 6.3 fF in a run on a scratch configuration, and half contact coverage gave 3.6 fF.
- Until then the gate lines lay between the row and the x buses, so every source stub ran past all eight gate lines beside the stubs of the other side. x carried 195 to 197 fF with 53 fF from xp to xn in the first cut, and 161 to 163 fF with 46 fF after the change above. With the x buses next to the row, x carries 86 to 104 fF.
- With the source via1 moved to the lower end of the column, the source stubs first started below it. LVS found the sources open, and DRC found metal2 spaces (M2.b) and areas (M2.d) at each via, in a run on a scratch configuration. The stubs now start over the via, and the dummies' idle vias carry a metal2 patch for the minimum area.
- `signoff sim signoff/wetcoil_steer.toml steer` with benches/steer.sp stopped on "unknown subckt ... wetcoil_input", because an analog configuration supplies only its listed cells. benches/steer.sp now includes the others from circuits/.

## wetcoil_input

Script layout/wetcoil_input.tcl, configuration signoff/wetcoil_input.toml, bench benches/input_coupling.sp.

Placement. Each coupling capacitor is six MIM units of 30 µm by 30 µm in an array of three columns and two rows, side p west and side n east of the cell's axis, with 20 µm between the two arrays and 2 µm between the bottom plates of one array. The kit's MIM generator stops at 30 µm a side, so the schematic carries six units a side (xcpa to xcpf, xcna to xcnf), 8.13 pF in the kit's model. The top plate of every unit is on the gate and the bottom plate on the pin, so the bottom plate's capacitance to the substrate loads the 50 Ω source and not the gate. The two rppd gate-bias resistors (1 µm by 8 µm, bar 0, no guard ring) stand upright between the arrays, 3 µm either side of the axis.

Gate bias. The resistors were scaled down with the capacitance so that the time constant of the gate bias does not grow. At typical, 2.13 kΩ against 8.48 pF at the gate gives 18.0 ns, where the former 4.95 kΩ against 3.67 pF gave 18.2 ns. The resistances are the kit's rppd model at typical, from an operating point in a scratch deck, and the capacitance is the MIM units, the extracted wiring of the gate and the 0.30 pF that the pair's gates present at 2.44 GHz. Halving the resistors in a scratch copy of the schematic left the row unchanged to five digits, so their own loss at 2.44 GHz is negligible.

Matching. Every shape of side n is the shape of side p mirrored about the axis, the generator cells included, so inp and inn, and gatep and gaten, see the same wiring.

Wiring:
- Bottom plates (inp, inn): the six Metal5 plates of a side are joined by Metal5 strips that fill every gap of the array.
- Top plates (gatep, gaten): the six TopMetal1 plates of a side are joined across every gap by 6 µm TopMetal1 straps, which lie over the Metal5 strips.
- Gate bias: the lower contact of each resistor lies on y = 0, in the gap between the MIM rows, and a 0.6 µm Metal2 line runs from it to a stair of Via2, Via3, Via4 and TopVia1 between the resistor and the array. The stair lands on a Metal5 island of its own, 1.4 µm clear of the bottom plates, and a 2 µm TopMetal1 line joins it to the strap between the rows. The upper contacts are joined across the axis by Metal2, and vbn runs up the axis on Metal2 to the north edge.

Magic writes no EXTBlock (111/0) over an rppd, and the first LVS run of the cell found no resistor (rppd: 0 in the layout, 2 in the schematic). The script writes a GDS holding one EXTBlock rectangle (the rppd's pSD outline, 0.18 µm round the poly, its length taken from the resistor's), reads it with `gds readonly true` and places it on each resistor, and Magic copies the read-only cell into its output as read.

Ties. A ptap ring (p+ diffusion, contacts and metal1, 0.8 µm wide) on gnd surrounds the cell, 1.2 µm from the plates. The cell holds no N+, and the rppd bodies take gnd through the substrate. `make rules` finds no violation of the wide-metal spacing in the cell.

| Port | Layer | Where |
|---|---|---|
| inp | Metal5 | west edge of the p array, on the strip between the rows |
| inn | Metal5 | east edge of the n array, on the strip between the rows |
| gatep | TopMetal1 | south edge of the inner lower p top plate |
| gaten | TopMetal1 | south edge of the inner lower n top plate |
| vbn | Metal2 | north edge, on the axis |
| gnd | metal1 | the ptap ring, also the substrate |

Area and capacitance. `signoff run signoff/wetcoil_input.toml` (SIGNOFF PASS in 5.9 s, on commit 7f107a2 plus the working tree) passed DRC and LVS and met its row. It gave these figures:
- Area: 15010.5 µm² (wetcoil_input.area_um2), against 6578.2 µm² for the first cut. The box is 219.2 µm by 68.4 µm.
- Wiring capacitance: 202.2 fF in all (wetcoil_input.wiring_fF).

Wiring capacitance of the port nets, from build/signoff/wetcoil_input/netlists/wetcoil_input.spice:

| Net | To gnd | To the other nets |
|---|---|---|
| inp, inn | 54.9 fF each | 29.8 fF to its own gate, in parallel with the MIM units |
| gatep, gaten | 13.4 fF each | 0.01 fF to each other, 0.01 fF to vbn |
| vbn | 2.99 fF | |

Most of the pin's capacitance to gnd is the Metal5 bottom plate over the substrate. The gate's 13.4 fF is the fringe of the top plates, the straps and the via stair. The netlist also holds the body of each resistor as a floating net (1.4 fF to gnd), which Magic ties to ground through 1e15 ohm.

Row. input_coupling.ratio, the differential gate amplitude over the pin amplitude at 2.44 GHz, with 50 ohm a side from the source and the pair biased as in benches/core_gm.sp, must be at least 0.95, the budget for input coupling loss in wetcoil architecture (Budgets, losses before the tank). The extracted column comes from the run above, and the schematic column from `signoff sim signoff/wetcoil_input.toml input_coupling --schematic` at each corner on the same tree.

| Corner | Extracted | Schematic |
|---|---|---|
| typical | 0.963 | 0.964 |
| slow | 0.967 | 0.968 |
| slow_cold | 0.966 | 0.967 |
| fast | 0.958 | 0.959 |

An estimate from the slope of the ratio against gate capacitance (the ratio squared over the coupling capacitance) puts the cost of each 10 fF added on a gate outside the cell at about 0.001, so the routing to the pair's gates can take some 60 fF before the fast corner reaches the limit.

### Design failure: input coupling loss

The first cut of the cell (four 23.47 µm units a side, 3.32 pF, top plate on the pin, 5 kΩ resistors of 1 µm by 19 µm) passed DRC and LVS and missed the row in a `signoff run signoff/wetcoil_input.toml` on commit 7f107a2 plus the working tree: 0.910 at typical, 0.919 at slow, 0.917 at slow_cold and 0.898 at fast on the extraction (0.916, 0.925, 0.923 and 0.905 on the schematic). The capacitor had been sized against about 0.17 pF of gate, but the pair's gates load each coupling capacitor with 304 fF and 0.77 mS at 2.44 GHz at typical on the schematic, worked out from the gate and pin voltages in a scratch copy of the bench. The Metal5 bottom plate added 26 fF on each gate. A scratch copy with eight units a side (6.64 pF) gave 0.950 at fast on the schematic, with no room for extraction. The fix is the cell above: 2.45 times the capacitance, the top plate on the gate, and the resistors scaled down so that the time constant of the gate bias holds. Note that vbn now charges about 2.2 times the capacitance through the reference at wake-up, which the wake-up bench has to show within its 500 ns.

## wetcoil_detector

Script layout/wetcoil_detector.tcl, configuration signoff/wetcoil_detector.toml, bench benches/detector.sp with benches/detector_settle.tcl.

Placement. The followers and their replica stand in one row: a dummy, xfp, xrfp, xrfn, xfn and a second dummy. Each is one generator device of eight 2.5 µm fingers, L = 0.13 µm, gate contacted above the row, on a 5.38 µm pitch with 1 µm of diffusion gap. The sinks stand in a second row 4.9 µm below, as a dummy, xsink1, xrsink1, xrsink2, xsink2 and a second dummy, each of two 2 µm fingers, L = 1 µm, gate contacted below the row, on a 4.06 µm pitch. Every dummy has two fingers of its row's finger width and length, and every terminal on gnd.

The power-down devices are single generator devices of one 1 µm finger, L = 0.13 µm, gate contacted below. The divider switch xbiasswitch stands under the foot of the string, west of the axis, in an n-well of its own with an ntap strip 0.8 µm wide beside it. The clamps xclamp (det, west) and xrclamp (detref, east) stand between the ptap strip and the hold MIMs, 3.8 µm either side of the axis, each the mirror image of the other.

Matching. Both rows run a b b a, with a the det devices and b the detref devices, so det and detref have their centroids on the axis in each row. The coupling (5.8 µm) and shunt (3.6 µm) MIMs of side p stand west of the rows and those of side n east, each shape of side n the mirror image of side p. The bias string (five rppd of 0.5 µm by 39 µm) stands upright above the rows, centred on the axis, with the gate resistors xrgp and xrgn (0.5 µm by 19.5 µm) 6 µm either side of it. The bias MIM (20 µm) sits above the string on the axis and the two hold MIMs (8 µm) below the sink row, det west and detref east.

Wiring:
- Followers: the four odd diffusion columns of each unit are its source, on a Metal2 strap over the upper half of the unit, and a 0.9 µm Metal3 riser from the middle of that strap runs down to the det bus (xfp, xfn) or the detref bus (xrfp, xrfn). The even columns, both ends among them, are the drain, on one Metal2 vdd strap over the lower half of the row.
- Sinks: the middle column is the drain and rises on metal1 to the det or detref bus. The outer columns are the sources, on a Metal2 gnd strap that lands on the ring at both ends. A metal1 stub runs down from each gate bar to the vdetb bus.
- Buses: det and detref are Metal2 lines between the rows, 0.6 µm wide and 0.3 µm apart, and vdetb is a Metal2 line below the sink row.
- Gates: a metal1 stub rises from each follower's gate bar to one Metal2 track 2.4 µm above the row. The track is cut into gatep (west), bias (middle) and gaten (east).
- Coupling path, each side: the output enters on the coupling MIM's TopMetal1 plate. Its Metal5 bottom plate runs east (west on side n) to a junction, where a via stack joins the gatep track on Metal2 and the shunt MIM's TopMetal1 plate. The shunt MIM's bottom plate runs out to the ring on Metal5 and down a via stack onto it.
- Bias string: Metal2 links join the resistor ends in a meander from biastop (foot of the first resistor) to gnd (head of the fifth, onto the bias MIM's bottom plate). A Metal4 line on x = -3 µm runs from the bias track past the string to the bias MIM's top plate, and a Metal4 line across the tops of the gate resistors joins them to it.
- Hold MIMs: a Metal3 riser from the det bus (detref bus) to a via stack onto the top plate, and each bottom plate down to the ring on Metal5.
- Divider switch: the drain column rises on Metal2 to the foot of the first resistor (biastop). The source column joins the ntap in metal1, and a Metal3 riser on x = -1.6 µm brings vdd up from the strap to the ntap.
- Clamps: each outer column is the drain, with a via stack up to the Metal3 riser of its hold MIM right above it. The inner column is the source and runs up to the ptap strip in metal1.
- sleep: a metal1 stub drops from the switch's gate to a Metal2 line that runs east to the axis. A Metal4 line runs down the axis from there, past every bus, to a Metal2 line under the clamps that joins both of their gate stubs.

The rppd EXTBlock is added as in wetcoil_input.

The first run of the script failed DRC once (M2.b), because the det and detref buses were 0.2 µm apart. They are now 0.3 µm apart.

Ties. A ptap ring (p+ diffusion, contacts and metal1, 0.8 µm wide) on gnd surrounds the cell, and a ptap strip crosses it just below the vdetb bus. The follower dummies' gate bars run out to the ring on metal1. The switch's n-well holds its own ntap on vdd. rules/layout_rules.py measures the farthest N+ at 8.76 µm from a tie (LU.b allows 20 µm) and finds no violation of the wide-metal spacing (`python3 rules/layout_rules.py build/gds/wetcoil_detector.gds` with the power-down devices).

| Port | Layer | Where |
|---|---|---|
| outp | TopMetal1 | west edge of the p coupling MIM's top plate |
| outn | TopMetal1 | east edge of the n coupling MIM's top plate |
| det | Metal2 | the bus nearer the follower row, on the axis |
| detref | Metal2 | the bus nearer the sink row, on the axis |
| vdetb | Metal2 | the bus below the sink row, on the axis |
| sleep | Metal4 | the foot of the line on the axis, over the clamps' gate line |
| vdd | Metal2 | the strap over the follower row, on the axis |
| gnd | metal1 | the ptap ring, also the substrate |

Area and capacitance. `signoff run signoff/wetcoil_detector.toml` with the power-down devices (SIGNOFF PASS in 12.3 s, on commit 30dea2b plus the working tree) gave these figures:
- Area: 4725.6 µm² (wetcoil_detector.area_um2), against 4507.1 µm² before the power-down devices. The box is 49.6 µm by 95.1 µm. The string and everything above it moved up 1.5 µm to make room for the switch, and the hold MIMs and the south side of the ring moved down 2.9 µm for the clamps.
- Wiring capacitance: 99.6 fF in all (wetcoil_detector.wiring_fF), against 94.9 fF before.

Wiring capacitance of the port and gate nets, from build/signoff/wetcoil_detector/netlists/wetcoil_detector.spice of the same run:

| Net | Total | To gnd | To the other nets |
|---|---|---|---|
| outp, outn | 1.31 fF each | 0.66 fF each | 0.65 fF to its own gate |
| gatep, gaten | 6.29 fF, 6.28 fF | 4.57 fF each | 0.56 fF det, 0.41 fF vdd |
| det | 17.9 fF | 4.50 fF | 9.07 fF vdd, 2.39 fF detref, 0.59 fF vdetb, 0.19 fF sleep |
| detref | 16.4 fF | 4.05 fF | 8.00 fF vdd, 2.39 fF det, 1.06 fF bias, 0.64 fF vdetb, 0.27 fF sleep |
| vdetb | 7.84 fF | 6.35 fF | 0.64 fF detref, 0.59 fF det, 0.19 fF sleep |
| sleep | 3.88 fF | 2.18 fF | 0.52 fF bias, 0.43 fF vdd, 0.27 fF detref, 0.19 fF det |
| biastop | 0.60 fF | 0.29 fF | 0.17 fF vdd, 0.05 fF sleep |

The cell adds 0.66 fF from each output to gnd, equal on both sides, and the power-down devices changed neither output nor gate by more than 0.01 fF. sleep reaches the gates by 0.003 fF or less.

Row. The configuration runs benches/detector.sp, the macro's own deck, with the detector from its extraction. The deck instantiates the supply decap by name, and an analog configuration supplies only its listed cells, so the configuration loads circuits/wetcoil_decap.sp through [spice] include. The deck ties sleep to gnd. detector.settle_ns, the settling of det minus detref to 2% after 2:1 amplitude steps down and up, must be at most 10 ns. The run above gave 8.00 ns at typical, 8.38 ns at slow, 8.02 ns at slow_cold and 7.67 ns at fast on the extraction (7.89, 8.26, 7.90 and 7.57 ns without the power-down devices).

In the macro's configuration, `signoff sim signoff/wetcoil.toml symmetry --corner typical --samples 0` on the same tree gave 0.657 fF from outp and from outn to gnd in this cell (0% apart), and output_symmetry was met at 0.215% (wetcoil_steer).

## wetcoil_trim

Script layout/wetcoil_trim.tcl, configuration signoff/wetcoil_trim.toml, bench benches/bank_cm.sp.

Placement. The outp half of the cell lies west of its vertical axis and the outn half is its mirror image to the east, so no wire of either output crosses the axis. Each half holds its own array of the fifteen MIM units of its side (4.35 µm, on a 6.0 µm pitch), three columns by five rows. The eight bias resistors stand upright between the arrays, each pair at the same distance from the axis, with bits 1 and 2 inside and bits 0 and 3 outside. The 26 µm tank capacitor lies on the axis over the bias resistors. Above each array are its 9 µm damper capacitor and its 4 µm by 9 µm load resistor, and the damper resistor is on the axis above the bias resistors. The inverters and drivers form a block across the axis at the top, one 6 µm slice a bit, with the nmos of each slice below its pmos.

Matching. Every bit has its units of each side placed point-symmetrically about the centre of that side's array, so each bit's centroid is the array's centre. Rows are counted from the south and columns from the outer edge:

| Row | Column 1 | Column 2 | Column 3 |
|---|---|---|---|
| 5 | bit 3 | bit 2 | bit 3 |
| 4 | bit 3 | bit 1 | bit 3 |
| 3 | bit 2 | bit 0 | bit 2 |
| 2 | bit 3 | bit 1 | bit 3 |
| 1 | bit 3 | bit 2 | bit 3 |

No dummy units are drawn. An edge effect of even 1% of a unit on every edge unit would shift a code step by less than a tenth of a step (0.75% of frequency), far inside the 3% resonance error of the trim rows, while a ring of dummies on gnd would add fringe capacitance to the outputs and more than double the array's area. Bit 0 is the one unit with four neighbours, so a later iteration that needs closer steps should add the ring.

Wiring:
- Top plates: one TopMetal1 sheet covers each array and continues north to the damper's top plate and the upper end of the load resistor. outp and outn are labelled on it at the west and east edges.
- Bottom plates: each unit drops by two via4 onto a 0.6 µm metal4 track of its bit, which runs under its column (offsets -1.6, 0 and +1.6 µm from the column's centre, mirrored in the east half) down to the channel at the south. The channel has one metal3 track a bit (y = 1.5, 2.7, 3.9 and 5.1 µm), with apK and anK sharing a track. Each port drops from its track to the south edge on metal2.
- Bias resistors: the lower end (apK or anK) reaches its channel track by a via stack and a metal4 drop. The upper ends of a pair are joined by a metal2 line across the axis (openK), from which a metal3 riser climbs to the block.
- Block: the gates of each inverter (trimK) and each driver (openK) are joined in metal1 between the rows and turned west to vias of their own, because the generator's gate contact is only 0.255 µm from its drain column. trimK rises on metal3 to the north edge, swK falls on metal3 to the channel and on metal2 to its port, and the driver nmos sources share a metal2 vmid rail under the nmos row.
- tankmid: the lower ends of the load resistors climb to TopMetal1, which joins the tank capacitor's top plate.
- centre: the damper's bottom plates are joined by a metal4 line under the tank capacitor, with a metal4 branch on the axis to the damper resistor, whose lower end is joined in metal1 to its own guard ring.
- vdd: two metal4 lines at 12.9 µm from the axis join the tank capacitor's bottom plate to the ntap strip above the pmos row.

Magic writes rppd without EXTBlock, so the script gives every resistor its EXTBlock as a mask hint of the top cell (MASKHINTS_EXTBLOCK, in µm), the resistor's poly grown by 0.18 µm, as the kit's cifout rule means it.

Ties. A ptap ring (0.8 µm) on gnd surrounds the cell, and a ptap strip under the nmos row runs across the cell into both sides of the ring. Every resistor has the generator's own guard ring. The pmos row and an ntap strip on vdd share one nwell. rules/layout_rules.py measures the farthest N+ at 5.5 µm from a tie (LU.b allows 20 µm) and finds no wide-metal spacing violation.

| Port | Layer | Where |
|---|---|---|
| outp | TopMetal1 | west edge, on the damper's top plate |
| outn | TopMetal1 | east edge, the mirror image of outp |
| trim0 to trim3 | metal3 | north edge, 0.5 µm wide, 2.9 µm west of the slice centres (-9, -3, 3, 9 µm) |
| ap0 to ap3, an0 to an3 | metal2 | south edge, 0.9 µm wide, 1.1 to 2.0 µm west (ap) and east (an) of 6K - 9 µm |
| sw0 to sw3 | metal2 | south edge, 0.6 µm wide, centred on 6K - 9 µm |
| vmid | metal3 | north edge, 11 µm east of the axis |
| vdd | metal4 | north edge, 12.9 µm east of the axis (a second line is at the mirror place) |
| gnd | metal1 | the ptap ring, also the substrate |

The south ports sit at the x of the bus ports of wetcoil_trim_switch when its bit 0 is centred 9 µm west of this cell's axis, so that cell can be placed below this one with straight connections.

Script variables. The capacitors are set at the top of the script: `unit_side` (4.35), `bit_units` ({1 2 4 8}), `damper_side` (9.0) and `tank_side` (26.0), all in µm. The arrays, the damper, the load resistors, the tank capacitor's vdd vias and the height of the block follow from them, and the script stops if the unit grid does not hold `bit_units`. Builds with units of 4.0 and 4.8 µm, a 10 µm damper with a 28 µm tank, and an 8 µm damper with a 24 µm tank passed DRC (`signoff run signoff/wetcoil_trim.toml --only drc` on each build). The same values must change in circuits/wetcoil_trim.sp, and a new unit count needs a new grid.

Area and capacitance. The signoff run of 2026-12-25 12:58 UTC (`signoff run signoff/wetcoil_trim.toml`, SIGNOFF PASS in 7 s, on commit 7f107a2 plus the working tree) gave these figures. DRC and LVS passed and the row was met at every corner.
- Area: 5260.3 µm² (wetcoil_trim.area_um2). The box is 69.1 µm by 76.0 µm. The corners north of the arrays, beside the block, are empty.
- Wiring capacitance: 258.4 fF in all (wetcoil_trim.wiring_fF).

Wiring capacitance of the port nets, from build/signoff/wetcoil_trim/netlists/wetcoil_trim.spice of the same run:

| Net | Total | To gnd | To the other nets |
|---|---|---|---|
| outp | 18.13 fF | 5.09 fF | 4.73 fF ap3, 2.77 fF ap2, 1.51 fF ap1, 0.74 fF ap0, 1.35 fF centre, 1.32 fF tankmid |
| outn | 18.12 fF | 5.10 fF | the same with an0 to an3 |
| ap0, an0 | 10.98 fF, 13.48 fF | 1.72 fF, 2.31 fF | 4.33 fF ap1, 3.58 fF ap2 (an: 5.12 fF, 3.69 fF) |
| ap1, an1 | 16.57 fF, 17.68 fF | 1.87 fF, 1.83 fF | 5.09 fF ap2, 2.91 fF ap3 (an: 5.16 fF, 2.91 fF) |
| ap2, an2 | 29.27 fF, 28.56 fF | 4.08 fF, 4.01 fF | 12.25 fF ap3 (an: 11.56 fF) |
| ap3, an3 | 30.64 fF, 28.25 fF | 7.75 fF, 7.20 fF | 12.25 fF ap2 (an: 11.56 fF) |
| sw0 to sw3 | 7.47, 7.28, 7.35, 7.88 fF | 3.18, 2.23, 2.07, 2.80 fF | mostly vdd and openK |

outp and outn agree to 0.2% to gnd. apK and anK differ because the south ports are not symmetric about the axis (ap0 ends 18 µm nearer its array than an0, and the reverse for bit 3). The coupling between the bottom-plate nets of neighbouring bits (12 fF from bit 2 to bit 3) comes from the metal4 tracks under the other bits' plates and from the plates' facing edges. It adds capacitance to an open bit only while the neighbouring bit is closed, which makes the step at the 7 to 8 carry a fraction of a unit larger.

Row. The configuration holds one row, bank_cm_impedance: the common-mode impedance a side at the outputs from 4 to 6 GHz at trim codes 0 and 15 (bank_cm.zcm_max_ohm), at most 200 Ω. The bench puts the cell and the schematic of wetcoil_trim_switch on a lumped tank (3.53 nH with 3.36 Ω a side, the spiral's Q of 16.1 at 2.44 GHz, to a vdd held directly) with the class-E load of 0.3 pF in parallel with 2 kΩ, and drives both outputs with equal currents. `signoff sim signoff/wetcoil_trim.toml bank_cm --corner CORNER --schematic` gave the schematic column:

| Corner | Code 0, extracted | Code 15, extracted | Worst, extracted | Worst, schematic |
|---|---|---|---|---|
| typical | 185.1 Ω | 184.1 Ω | 185.1 Ω | 164.1 Ω |
| slow | 187.5 Ω | 187.7 Ω | 187.7 Ω | 165.6 Ω |
| slow_cold | 187.0 Ω | 184.3 Ω | 187.0 Ω | 164.6 Ω |
| fast | 183.2 Ω | 181.8 Ω | 183.2 Ω | 164.2 Ω |

On the cell alone the common-mode resonance lies above the band, so the row reads its flank at 6 GHz. ngspice on a copy of the typical run deck, swept from 1 to 10 GHz, put the peak at 7.36 GHz (198 Ω, code 0) and 6.87 GHz (190 Ω, code 15) on the extraction, against 8.08 GHz (179 Ω) and 7.36 GHz (172 Ω) on the schematic. In the macro the steering array, the detector and the wiring pull the resonance into the band, and the macro's cm_impedance row stays the check of the damper there. The row on the cell still catches layout capacitance that pulls the resonance down towards 6 GHz.

Design notes:
- The first extraction failed LVS with no rppd in the layout, because the GDS had no EXTBlock. The mask hint above mends it.
- The first DRC found metal2, metal3 and metal4 below the least area (M2.d, M3.d, M4.d, 0.144 µm²) on the via stacks at the resistors' ends and on the trim and vdd vias. Every stack now carries 0.4 µm pads.

## wetcoil_bias

Script layout/wetcoil_bias.tcl, configuration signoff/wetcoil_bias.toml, bench benches/bias.sp.

Placement. The transistors stand in two rows on either side of one wiring channel at the bottom of the cell. The lower row holds the devices whose sources are on gnd: a dummy, xref, xlow, a second dummy, then xdetsink, xdetref, xcasdiode and the vbn resistor xrvbn. Its gates are contacted on top, toward the channel, and its devices are aligned at the top. The upper row holds the cascodes xrefcas and xlowcas between two dummies, the pmos (xdetdiode, xdetmirror, xpsleep, xmidswitch, xcasswitch), the vcas resistor xrcastop and the nmos clamps (xcasclamp, xlowclamp, xirefclamp, xdetclamp) with xnsleep, and at its east end xnstop with xpstop and xpfast in an n-well of their own. Its gates are contacted below, toward the channel, and its devices are aligned at the bottom. Every transistor is one generator device with the schematic's fingers. The two vbn MIMs (28.3 µm) stand one above the other over the rows. The vmid divider stands east of them as eight rppd segments of 0.5 µm by 28.75 µm on a 2 µm pitch, with the vmid MIM (10 µm) above it. East of the divider the lag resistor xrlag stands as five more segments of the same size (143.75 µm in all), and the lag MIM xclag (30 µm) beside it.

Matching. xref and xlow stand side by side in one orientation between two dummies of their length (0.13 µm), each dummy as wide as its neighbour's fingers (4 µm and 2 µm). Their cascodes stand across the channel right above them in the same order and orientation, each centred on its own mirror device, between two dummies of 0.5 µm length (3 µm and 1.5 µm). xdetdiode and xdetmirror stand side by side at the west end of the pmos. Every dummy has all of its terminals on gnd.

Divider. xrmidtop and xrmidbottom are each drawn as four of the eight segments, joined in a meander by Metal2 links that alternate between the heads and the feet. LVS merges series resistors, so each group of four is compared with its schematic resistor of 115 µm. The generator's own serpentine (its snake option) was tried first in a scratch layout, and Magic extracted it as two resistors of the wrong size, which LVS could not match, so straight segments are used. The meander starts at midtop on the westmost foot, passes vmid at the middle foot link and ends at gnd on the eastmost foot, so all three nets are reached at the foot.

Wiring:
- Channel: eighteen Metal2 tracks, 0.4 µm wide on a 0.8 µm pitch. The lower seven (vbn, iref, xref, vlow, pdet, vdetb and vcas from the bottom) serve the lower row, and the upper thirteen (iref, xref, vlow, pdet, vdetb, vcas, castop, midtop, sleep, en, stop, lag and gnd) serve the upper row. Each track runs from its first connection to its last.
- Transistors: each diffusion column that leaves on a channel net has a Via1 and Via2 on a Metal2 pad near its channel end, and a Metal3 riser to its track. A gate reaches its track by a metal1 stub from the centre of its contact bar. Source columns on gnd run in metal1 onto the ring (lower row) or the ptap strip (upper clamps), and the pmos sources and the two vdd columns of xlowcas run up to a metal1 vdd rail over the upper row.
- Jumpers: the six nets that have a track in each half (iref, xref, vlow, pdet, vdetb and vcas) join their two tracks by a Metal4 line in a gap of the upper row among the clamps.
- Resistors: each head of xrvbn and xrcastop has a Metal3 riser to its track, the one from the far head passing over the body.
- vbn: a via stack from the lowest track to TopMetal1, east of xrvbn, and a TopMetal1 strap up onto the top plate of the lower MIM. A TopMetal1 bridge joins the two top plates, and a Metal5 bridge the two bottom plates, which reach the west ring on Metal5.
- vmid and midtop: a stack from the middle foot link to TopMetal1, and a TopMetal1 strap over the segments onto the vmid MIM's top plate, whose bottom plate reaches the east ring on Metal5. The westmost foot drops on Metal4 to the midtop track.
- en and lag: the first foot of the lag resistor drops on Metal4 to the en track. The last head rises to TopMetal1 and a strap runs onto the lag MIM's top plate, which a Metal4 line west of the MIM joins to the lag track. The MIM's bottom plate reaches the east ring on Metal5.
- vdd of the second n-well: its metal1 rail is joined to the first rail by a Metal5 line over the clamps.

The rppd EXTBlock is added as in wetcoil_input, with one marker for each resistor size.

Ties. A ptap ring (p+ diffusion, contacts and metal1, 0.8 µm wide) on gnd surrounds the cell, and a ptap strip crosses it above the upper row, under the MIMs and the divider. The pmos share one n-well with an ntap under the vdd rail, apart from xpstop and xpfast, whose n-well east of the clamps has its own ntap. The west dummy of the cascodes has its columns and gate on the ring in metal1, and the east one reaches the gnd track. rules/layout_rules.py measures the farthest N+ at 6.33 µm from a tie (LU.b allows 20 µm) and finds no violation of the wide-metal spacing (`python3 rules/layout_rules.py build/gds/wetcoil_bias.gds`).

| Port | Layer | Where |
|---|---|---|
| iref | Metal2 | east end of the upper iref track, y = 13.55 µm |
| en | Metal2 | east end of the en track, y = 20.75 µm |
| sleep | Metal2 | east end of the sleep track, y = 19.95 µm |
| vbn | Metal2 | east end of the lowest track, y = 7.55 µm |
| vcas | Metal2 | east end of the upper vcas track, y = 17.55 µm |
| vlow | Metal2 | east end of the upper vlow track, y = 15.15 µm |
| vmid | Metal2 | the middle foot link of the divider, x = 40.5 µm |
| vdetb | Metal2 | east end of the upper vdetb track, y = 16.75 µm |
| vdd | metal1 | the rail over the pmos |
| gnd | metal1 | the ptap ring, also the substrate |

Coordinates are from the lower left corner of the ring, and the east ends lie at x = 94.4 µm.

Area and capacitance. With the lag resistor, the lag MIM and the stop inverter, `signoff run signoff/wetcoil_bias.toml` (SIGNOFF PASS, on commit b2b3666 plus the working tree) gave 9189.1 µm² (wetcoil_bias.area_um2, a box of 96.1 µm by 95.7 µm) and 215.5 fF of wiring capacitance in all (wetcoil_bias.wiring_fF). The first drawing, before the power-down was sequenced, gave these figures in `signoff run signoff/wetcoil_bias.toml` (SIGNOFF PASS in 12.3 s, on commit 8f475c7 plus the working tree):
- Area: 4708.6 µm² (wetcoil_bias.area_um2). The box is 50.1 µm by 94.1 µm, of which the plates of the three MIMs take 1866 µm².
- Wiring capacitance: 151.4 fF in all (wetcoil_bias.wiring_fF).

Wiring capacitance of the port nets of that first drawing, from build/signoff/wetcoil_bias/netlists/wetcoil_bias.spice of the same run:

| Net | Total | To gnd | To the other nets |
|---|---|---|---|
| iref | 18.2 fF | 3.79 fF | 7.05 fF xref, 3.27 fF vbn, 1.72 fF vcas, 1.22 fF vlow |
| en | 6.99 fF | 1.89 fF | 3.99 fF sleep |
| sleep | 11.5 fF | 3.10 fF | 3.99 fF en, 1.81 fF midtop, 1.13 fF vdd |
| vbn | 21.4 fF | 15.8 fF | 3.27 fF iref |
| vcas | 23.1 fF | 10.5 fF | 6.58 fF vdetb, 1.72 fF iref, 0.85 fF castop |
| vlow | 18.6 fF | 3.17 fF | 6.35 fF pdet, 6.06 fF xref, 1.22 fF iref |
| vmid | 6.01 fF | 5.14 fF | 0.29 fF vbn |
| vdetb | 18.5 fF | 3.52 fF | 6.58 fF vcas, 6.45 fF pdet |
| vdd | 8.80 fF | 1.78 fF | 2.37 fF castop, 1.88 fF pdet, 1.13 fF sleep |

Most of the coupling lies between neighbouring tracks, and every net that it joins is held by a capacitor or a diode (vcas and vlow by the drivers' rail MIMs, vbn by its own 2.4 pF). A kick on vcas or vlow at a code change reaches vdetb and pdet, which set the detector's sinks, so det and detref see it alike.

Row. The configuration holds one row, bias_current: the cell's own current from vdd (bias.idd_ma) with en high and 100 µA into iref, at most 0.4 mA. That limit is the cell's share of the 1.2 mA that wetcoil architecture (Budgets) allows bias, drivers, rails, bank bias and detector current together, beside the 0.1 mA reference and the detector's four sinks. benches/bias.sp reads the current through a 0 V source in the cell's vdd pin after a 20 ns supply ramp, feeds iref from a pmos mirror on the supply and en through 100 Ω, and loads vcas and vlow with the gate-line drivers at code 15, vmid with the trim bank at trim 8 and vdetb with the detector, all three from their schematics. The run above gave the extracted column, and `signoff sim signoff/wetcoil_bias.toml bias --corner CORNER --schematic` on the same tree the schematic column:

| Corner | Extracted | Schematic | vcas | vlow | vmid | vdetb |
|---|---|---|---|---|---|---|
| typical | 0.254 mA | 0.254 mA | 1.139 V | 0.491 V | 0.590 V | 0.495 V |
| slow | 0.207 mA | 0.207 mA | 1.039 V | 0.354 V | 0.529 V | 0.525 V |
| slow_cold | 0.230 mA | 0.230 mA | 1.020 V | 0.347 V | 0.530 V | 0.534 V |
| fast | 0.317 mA | 0.317 mA | 1.234 V | 0.623 V | 0.652 V | 0.461 V |

The node voltages are those of the extraction, and the schematic's agree with them within 1 mV.

In the macro. With wetcoil_bias extracted as well, the supply bench of signoff/wetcoil.toml voids its run, because benches/supply.sp reads the saturation voltage of the replica by the device name xdut.xbias.xref, which the extraction renumbers. ngspice on copies of the run decks of `signoff sim signoff/wetcoil.toml supply --corner CORNER --samples 0`, with the probe moved to a copy of xref at the replica's gate and drain voltages (as the deck already does for m1), gave the extracted figures below. The schematic column comes from the same command with the schematic bias.

| Corner | Supply current | Headroom of m1 | Headroom of the replica | Schematic bias |
|---|---|---|---|---|
| typical | 8.756 mA | 0.287 V | 0.231 V | 8.756 mA, 0.287 V, 0.231 V |
| slow | 8.157 mA | 0.141 V | 0.112 V | 8.158 mA, 0.141 V, 0.112 V |
| slow_cold | 8.185 mA | 0.163 V | 0.141 V | 8.185 mA, 0.163 V, 0.141 V |

Design notes:
- The first DRC found Metal2 below the least area (M2.d) on the foot of the last divider segment, which connects to gnd in metal1 only. The foot now carries a Metal2 pad.

## wetcoil_steer_drive

Script layout/wetcoil_steer_drive.tcl, configuration signoff/wetcoil_steer_drive.toml, bench benches/line_drive.sp.

Placement. Every pmos of the cell stands in one row and every nmos in a row below it, with a channel of metal3 tracks between the two rows and the gate bars of both rows towards the channel. From the west the rows hold the four bit slices (bit 0 first), the eight output stages and the eight line clamps. A slice begins with a 2.9 µm lane for its delay resistor, then holds pinverse, pdirect, plate, plateinverse, ponnor a, ponnor b, pdumpnor a and pdumpnor b in the pmos row and their nmos counterparts in the same order below. Each device is one generator cell whose fingers are the schematic's ng, and neighbours stand 1.2 µm apart from column to column. The slices are 16 to 34 µm wide, 92 µm together. Each output stage has its pmos (4 µm fingers) directly over its nmos (5 µm fingers) on the same columns, with 3, 6, 12 and 24 fingers for bits 0 to 3, in the order on0, dump0, on1 and so on to dump3 over 54 µm. Each clamp is one finger of 1 µm.

The fourteen rail MIMs (30 µm) stand in two blocks at the east end, vcas north of the pmos row and vlow south of the nmos row. Each block has four units in the row next to its rail and three beyond them, so the output stages lie under the eastern half of the nearer row. The 8 µm delay MIM of each slice stands over the slice in a band between the ntap strip and the vcas block.

Matching. No devices must match. The on and dump paths of a bit are the same devices in the same order, and the slices differ only in device width.

Wiring:
- Tracks: from the nmos row up, sleep, gain3 to gain0, dumpstack, onstack, lateinverse, late, ramp, direct and inverse are 0.4 µm wide at a 0.8 µm pitch. Above them the eight lines, dump3 up to on0, are 0.8 µm wide at a 1.6 µm pitch, as the gate lines of wetcoil_steer. Every slice uses the seven rows from dumpstack to inverse within its own width. gain0 to gain3 and sleep run in from the west edge. The row of a line carries its drive net (ondriveK or dumpdriveK) from the slice to the gates of its output stage, and then the line itself from the stage's drains past its clamp to the east edge. The script stops if two nets on one row come within 0.3 µm.
- Columns: a pmos column that is not on a rail drops a 0.2 µm metal2 stub from a via1 near its channel end to its row. An nmos column climbs by via1, via2 and via3 to a 0.2 µm metal4 stub that rises to its row. The pmos stubs and the nmos stubs therefore never meet, whatever rows they serve.
- Gates: the generator's gate contacts sit too close to the columns for a via, so each gate bar runs on in metal1 to a via 0.6 µm west of the first column, and a stub of the same kind continues to the gate's row.
- Sources: a column on a rail runs on in metal1 to it, vdd (the ntap strip) and gnd (the ptap strip) for the slices and clamps, vcas and vlow for the output stages.
- Rails: vcas is 3 µm wide over the 54 µm of pmos stages. It is metal1 to metal5 with vias over its whole area and TopVia1 to a TopMetal1 sheet of the same width, which runs 12.5 µm north to the vcas block and 4 µm on over the top plates of its nearer row. vlow is its mirror image under the nmos stages. The charge of a carry moves between the stage sources and their MIMs through about 15 µm of TopMetal1.
- Delay: the rppd (0.5 µm by 18.5 µm, bar 0, no guard ring) stands upright in its lane inside the channel. Its head (inverse) drops to the inverse row on metal2. Its foot (ramp) climbs on metal4 past the pmos row, which carries no metal4, to a TopVia1 stack beside the delay MIM and joins the MIM's top plate on TopMetal1. The generator's metal2 pads on the resistor's ends run on into the stub and the stack. The rppd gets its EXTBlock as in wetcoil_input.
- MIMs: the top plates of a block are joined by 6 µm TopMetal1 straps. The bottom plates of a block are one metal5 sheet, taken to the ring by a via stack along the block's outer side. The delay MIMs' bottom plates join the vcas block's sheet through a metal5 strip.

Ties. A ptap ring (0.8 µm) on gnd surrounds the cell, and a ptap strip under the nmos row runs across the cell into both sides of the ring. One nwell covers the whole pmos row, with an ntap strip on vdd north of the vcas rail. rules/layout_rules.py measures the farthest N+ at 9.1 µm from a tie (LU.b allows 20 µm) and finds no violation of the wide-metal spacing.

The line ports meet the gate lines of wetcoil_steer when that cell is placed east of this one with on0 at the same height. Heights below are taken from the nmos diffusion tops.

| Port | Layer | Where |
|---|---|---|
| gain0 to gain3 | metal3 | west edge, 0.4 µm rows, gain0 at 4.2 to 4.6 µm down to gain3 at 1.8 to 2.2 µm |
| on0 to on3, dump0 to dump3 | metal3 | east edge, 0.8 µm rows at a 1.6 µm pitch, on0 at 21.8 to 22.6 µm down to dump3 at 10.6 to 11.4 µm |
| vcas | TopMetal1 | the sheet over the vcas rail, at the east end of the pmos stages |
| vlow | TopMetal1 | the sheet under the vlow rail, at the east end of the nmos stages |
| sleep | metal3 | west edge, the lowest row, 1.0 to 1.4 µm |
| vdd | metal1 | the ntap strip, west end |
| gnd | metal1 | the ptap ring, also the substrate |

Area and capacitance. `signoff run -j 1 signoff/wetcoil_steer_drive.toml` (SIGNOFF PASS in 201 s, on commit 09c8023) passed DRC and LVS and met its row. It gave these figures:
- Area: 31393.8 µm² (wetcoil_steer_drive.area_um2). The box is 167.3 µm by 187.5 µm, of which the two MIM blocks take 130.8 µm by 64.4 µm each.
- Wiring capacitance: 853.1 fF in all (wetcoil_steer_drive.wiring_fF).

Wiring capacitance of the lines and the delay nodes, from build/signoff/wetcoil_steer_drive/netlists/wetcoil_steer_drive.spice of the same run:

| Net | Total | To vcas, to vlow | To gnd | To the other lines |
|---|---|---|---|---|
| on0 | 22.1 fF | 2.9 fF, 2.5 fF | 2.3 fF | 4.3 fF on1, 1.0 fF dump3 |
| on1 | 26.3 fF | 3.7 fF, 4.5 fF | 2.0 fF | 4.3 fF on0, 3.9 fF on2 |
| on2 | 35.4 fF | 7.2 fF, 9.1 fF | 2.5 fF | 3.9 fF on1, 3.5 fF on3 |
| on3 | 54.4 fF | 14.4 fF, 18.2 fF | 3.6 fF | 3.5 fF on2, 3.5 fF dump0 |
| dump0 | 23.5 fF | 2.0 fF, 2.5 fF | 2.2 fF | 3.8 fF dump1, 3.5 fF on3 |
| dump1 | 25.5 fF | 3.6 fF, 4.6 fF | 2.3 fF | 3.8 fF dump0, 3.4 fF dump2 |
| dump2 | 34.2 fF | 7.2 fF, 9.1 fF | 3.0 fF | 3.4 fF dump1, 2.6 fF dump3 |
| dump3 | 50.9 fF | 14.4 fF, 18.2 fF | 5.8 fF | 2.6 fF dump2, 1.0 fF on0 |
| ramp0 to ramp3 | 11.1 to 11.5 fF | | 4.2 to 5.0 fF | 1.6 to 2.9 fF to directK, 1.3 to 1.5 fF to lateK |

Most of a line's capacitance to the rails sits in its output stages, where each drain column runs beside source columns on vcas or vlow. On the MSB line 18.2 fF across the 0.65 V between the rails at typical moves 12 fC at each edge, against the 0.2 pC of junction charge that the budget puts on the rails in each carry (wetcoil architecture, Operation). The rails carry 145.9 fF (vcas) and 153.2 fF (vlow) of wiring, 66.1 fF and 76.6 fF of it to gnd.

Row. line_settling, the settling of the MSB on and dump lines after gain3 steps up and down (line_drive.settle_ns), must be at most 5 ns. The drivers must move a gate line in a few nanoseconds both ways (wetcoil architecture, Operation), and 5 ns is a tenth of the 50 ns in which a code change must settle, which leaves the rest to the rails' own recovery. benches/line_drive.sp loads the lines with the unit gates of a copy of the steering array's schematic, its outputs at vdd and its x nodes held by the pair's schematic with its gates on vbn. vcas, vlow and sleep come from the bias cell's schematic with en at vdd. gain3 rises at 20 ns and falls at 60 ns with 100 ps edges, the other pins low. A line has settled once it stays within 2% of the line swing (vcas less vlow before the step, 12.3 to 13.9 mV) of the rail that it is driven to, counted from the edge at the pin, which puts the deliberate RC delay into the settling of the falling line. The rising line settles in 0.18 to 0.41 ns at every corner. The bench also prints the impedance of each MSB line at 2.44 GHz with its unit gates at code 0, on3 through its nmos stage and dump3 through its pmos stage. The schematic columns come from `signoff sim signoff/wetcoil_steer_drive.toml line_drive --corner CORNER --schematic` on the same commit.

| Corner | Settling, extracted | Settling, schematic | nmos stage, extracted | pmos stage, extracted |
|---|---|---|---|---|
| typical | 1.92 ns | 1.72 ns | 22.9 Ω | 22.6 Ω |
| slow | 2.65 ns | 2.31 ns | 22.8 Ω | 30.5 Ω |
| slow_cold | 2.84 ns | 2.49 ns | 25.0 Ω | 29.3 Ω |
| fast | 1.44 ns | 1.30 ns | 21.3 Ω | 16.7 Ω |

The extraction adds 0.14 to 0.35 ns, most of it in the delay, whose ramp node carries 11 fF of wiring beside its 0.1 pF MIM.

In the macro. `signoff sim build/scratch/wetcoil.toml code_step --corner slow_cold --samples 0` on commit 09c8023, with this cell and wetcoil_decap extracted, met the three code-step rows: 0.031 dB of settle error (at most 0.5 dB), a dip of 0.136 dB (at most 1 dB) and 38.6 mV of x sag (at most 100 mV). vcas fell by 62.2 mV and vlow rose by 56.2 mV in the 7 to 8 carry. The scratch configuration was a copy of signoff/wetcoil.toml without the [[cell]] key of wetcoil_detector, so the detector ran from its schematic, because its layout did not yet have the port sleep.

Design note. The first DRC run of the cell (`signoff run signoff/wetcoil_steer_drive.toml --only drc,lvs` on the first script, LVS passed) found metal2 below the least area (M2.d, 0.144 µm²) on the generator's 0.36 µm by 0.37 µm pads at both ends of each delay resistor, and a metal2 space of 0.12 µm (M2.b) between the pad at the foot and the via stack beside it. Each pad now runs on in metal2 into its stub or stack.

## wetcoil_decap

Script layout/wetcoil_decap.tcl, configuration signoff/wetcoil_decap.toml, bench benches/decap.sp.

Placement. The 24 MIM units of 30 µm stand in four columns and six rows on a 33.2 µm pitch. The two southern rows are the direct bank (xc1 to xc8) and the four northern rows the damped bank (xc9 to xc24). The damping resistor (rppd, 20 µm wide and 0.5 µm long, bar 0, no guard ring) lies on the cell's axis 2 µm north of the array, with its current running north to south.

Wiring:
- Top plates (vdd): every unit is joined to its east and north neighbours by 6 µm TopMetal1 straps.
- Bottom plates: the plates of each bank are one metal5 sheet, and the two sheets are 2 µm apart. The direct bank's sheet reaches the ring by a via stack along the whole south side. The damped bank's sheet runs north onto the resistor's south end, which a via stack from metal2 to metal5 takes up over its full 19.4 µm, and the north end joins the ring on metal1 over the same width.
- The rppd gets its EXTBlock as in wetcoil_input, from a marker of its own size.

Ties. A ptap ring (0.8 µm) on gnd surrounds the cell, 1.2 µm from the plates. The cell holds no N+.

| Port | Layer | Where |
|---|---|---|
| vdd | TopMetal1 | the top plate of the western unit of the third row, at the west edge |
| gnd | metal1 | the ptap ring, also the substrate |

Area and capacitance. `signoff run -j 1 signoff/wetcoil_decap.toml` (SIGNOFF PASS in 17 s, on commit 02f1636) passed DRC and LVS and met its row. It gave these figures:
- Area: 27568.1 µm² (wetcoil_decap.area_um2). The box is 134.8 µm by 204.4 µm.
- Wiring capacitance: 313.0 fF in all (wetcoil_decap.wiring_fF), of which 147.3 fF lie from the damped node to gnd (its metal5 sheet over the substrate), 89.9 fF from the damped node to vdd and 73.8 fF from vdd to gnd, from build/signoff/wetcoil_decap/netlists/wetcoil_decap.spice. The 147 fF that bypass the resistor are 0.7% of the damped bank.

Row. decap_damping, the peak impedance at vdd from 0.1 to 5 GHz with the package feed of 1 nH and 0.5 Ω (decap.peak_ohm), the cell alone, must be at most 15 Ω. The bank and the feed resonate near 1.2 GHz. The bench also runs the same feed on ideal elements, 8 and 16 units of 1.373 pF (the MIM generator's area and perimeter capacitance) with a stepped series resistance. There the split of the bank peaks at 11.8 Ω at best, with 8 Ω in series with the damped bank, and reaches 15.1 Ω with 4 Ω or 15 Ω. The bound thus allows the resistor about a factor of two either way, and a damper shorted (60.9 Ω) or open (182.2 Ω) fails. The schematic column comes from `signoff sim signoff/wetcoil_decap.toml decap --corner CORNER --schematic` on the same commit.

| Corner | Peak, extracted | Peak, schematic | At, extracted |
|---|---|---|---|
| typical | 12.34 Ω | 12.24 Ω | 1.18 GHz |
| slow | 12.14 Ω | 12.05 Ω | 1.18 GHz |
| slow_cold | 12.26 Ω | 12.16 Ω | 1.19 GHz |
| fast | 12.77 Ω | 12.68 Ω | 1.18 GHz |
