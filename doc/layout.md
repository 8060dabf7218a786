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
- Drains: the drain column's metal1 runs up past the diffusion to a via1, and a 0.2 µm metal2 stub rises to its bus. The north buses are metal3: outp (2 µm) nearest the row, then vdd (3 µm), then outn (2 µm), 1.5 µm apart. vdd screens the two outputs from each other.
- Sources: each outer column has its via1 at its lower end only, and a 0.2 µm metal2 stub runs down to xp or xn (metal3, 2 µm, 1 µm apart), the two buses nearest the row.
- Gates: a via1 below the generator's gate bar, and a 0.2 µm metal2 stub down past the x buses to the gate line. The gate lines are metal3, 0.8 µm wide and 0.8 µm apart, in the order on0 to on3, dump0 to dump3 from the row.
- Exits: outp and outn leave by 3 µm metal4 straps at the north edge, 6 µm west and east of the centre. xp and xn leave the same way at the south edge. The gate lines and vdd run across the whole cell and are reached at its west or east end.

The generator's contacts cover the middle half of each column, and the drain column carries no metal2. This halves the side-by-side run of drain and source metal inside each unit. The shorter columns have half the contacts, whose resistance the capacitance-only extraction does not hold.

Ties. A ptap ring (p+ diffusion, contacts and 0.3 µm metal1) on gnd surrounds the row, 0.74 µm above, 1.3 µm below and 0.8 µm beside the diffusion. The dummies have every terminal on the ring in metal1, and the buses lie outside it. rules/layout_rules.py measures the farthest N+ at 3.0 µm from the ring (LU.b allows 20 µm) and finds no violation of the wide-metal spacing among 13 wide lines on metal3 and 4 on metal4.

| Port | Layer | Where |
|---|---|---|
| outp | metal4 | north edge, 6 µm west of the centre, 3 µm wide, from the outp bus |
| outn | metal4 | north edge, 6 µm east of the centre, 3 µm wide, from the outn bus |
| vdd | metal3 | the middle north bus, 3 µm wide, across the cell |
| xp | metal4 | south edge, 6 µm west of the centre, 3 µm wide, from the xp bus |
| xn | metal4 | south edge, 6 µm east of the centre, 3 µm wide, from the xn bus |
| on0 to on3, dump0 to dump3 | metal3 | the eight south buses, 0.8 µm wide, across the cell |
| gnd | metal1 | the ptap ring, also the substrate |

Area and capacitance. The signoff run of 2026-12-25 07:11 UTC (`signoff run signoff/wetcoil_steer.toml`, SIGNOFF PASS in 8.5 s, on commit afce63d plus the working tree) gave these figures:
- Area: 6895.2 µm² (wetcoil_steer.area_um2). The box is 176.8 µm by 39.0 µm.
- Wiring capacitance: 447.2 fF in all (wetcoil_steer.wiring_fF).

Wiring capacitance of the port nets, from build/signoff/wetcoil_steer/netlists/wetcoil_steer.spice:

| Net | Total | To gnd | To vdd | To the other nets |
|---|---|---|---|---|
| outp | 38.2 fF | 14.8 fF | 11.8 fF | 4.3 fF outn, 3.9 fF xp, 0.27 fF xn, 3.2 fF to the gate lines |
| outn | 43.3 fF | 21.9 fF | 11.1 fF | 4.3 fF outp, 3.6 fF xn, 0.08 fF xp, 2.3 fF to the gate lines |
| xp | 85.8 fF | 20.0 fF | 3.7 fF | 26.1 fF xn, 3.9 fF outp, 32.0 fF to the gate lines |
| xn | 103.8 fF | 19.5 fF | 3.6 fF | 26.1 fF xp, 3.6 fF outn, 50.7 fF to the gate lines |

outn has more than outp because its stubs climb past the outp and vdd buses. xp and xn couple where the xn stubs cross under the xp bus and where the stubs of neighbouring p and n units run side by side.

Coupling from each output to the input side, from the same netlist:

| From | xp | xn | on0 | on1 | on2 | on3 | dump0 | dump1 | dump2 | dump3 |
|---|---|---|---|---|---|---|---|---|---|---|
| outp | 3.86 fF | 0.27 fF | 0.18 fF | 0.36 fF | 0.72 fF | 1.44 fF | 0.03 fF | 0.06 fF | 0.13 fF | 0.26 fF |
| outn | 0.08 fF | 3.57 fF | 0.15 fF | 0.30 fF | 0.60 fF | 1.20 fF | 0.00 fF | 0.00 fF | 0.01 fF | 0.02 fF |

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

Design notes:
- The first cut had metal2 on every column and full contact coverage. Its extraction (`signoff run signoff/wetcoil_steer.toml --only drc,lvs,pex` on that script) gave 14.4 fF from each output to its x, nearly all from drain and source metal running side by side inside the units. The drain lost its metal2 and the sources kept theirs only at the lower end, which gave 6.3 fF in a run on a scratch configuration, and half contact coverage gave 3.6 fF.
- Until then the gate lines lay between the row and the x buses, so every source stub ran past all eight gate lines beside the stubs of the other side. x carried 195 to 197 fF with 53 fF from xp to xn in the first cut, and 161 to 163 fF with 46 fF after the change above. With the x buses next to the row, x carries 86 to 104 fF.
- With the source via1 moved to the lower end of the column, the source stubs first started below it. LVS found the sources open, and DRC found metal2 spaces (M2.b) and areas (M2.d) at each via, in a run on a scratch configuration. The stubs now start over the via, and the dummies' idle vias carry a metal2 patch for the minimum area.
- `signoff sim signoff/wetcoil_steer.toml steer` with benches/steer.sp stopped on "unknown subckt ... wetcoil_input", because an analog configuration supplies only its listed cells. benches/steer.sp now includes the others from circuits/.
