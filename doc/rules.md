# Layout rule script

rules/layout_rules.py measures two groups of rules of the SG13G2 Layout Rules on the GDS of the drawn cells: the latch-up rule LU.b and the spacing rules for wide metal lines. It is the project's own measurement and stands beside the kit's DRC, which the sign-off runs. `make rules` runs it with `$PYTHON_EXE` (the Python with the klayout module) on the GDS of every drawn cell in build/gds (the LAYOUTS of the Makefile), building each from its layout script first, and `make test` runs it after the Tcl tests.

## Rules

| Rule | Shapes | Condition | Limit |
|---|---|---|---|
| LU.b | N+ Activ outside NWell | distance of every point to the nearest contacted substrate tie | at most 20 um |
| M1.e | Metal1 | space beside a line wider than 0.3 um over a parallel run above 1 um | at least 0.22 um |
| M1.f | Metal1 | space beside a line wider than 10 um over a parallel run above 10 um | at least 0.6 um |
| M2.e to M5.e | Metal2 to Metal5 | space beside a line wider than 0.39 um over a parallel run above 1 um | at least 0.24 um |
| M2.f to M5.f | Metal2 to Metal5 | space beside a line wider than 10 um over a parallel run above 10 um | at least 0.6 um |
| TM2.bR | TopMetal2 outside IND | space beside a line wider than 5 um over a parallel run above 50 um | at least 5 um |

The layer numbers are read at every run from the kit's KLayout layer properties ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp), by the names Activ, pSD, nSD.block, NWell, PWell.block, Cont, IND, Metal1 to Metal5 and TopMetal2 (drawing purpose where no purpose is named).

N+ is Activ without pSD or nSD:block, outside NWell and PWell:block. A substrate tie is Activ under pSD outside NWell and PWell:block that touches a Cont. The distance is Euclidean. The script grows the ties by a radius (the ties themselves, a band along each edge and a 512-sided disc inside the circle at each corner) and takes the farthest N+ point as the least radius that covers all N+, found by bisection to 1 nm.

A wide line is the part of a merged layer that survives an opening (shrink, then grow) by half the width, which keeps exactly the parts wider than the width. Its space is measured from the wide parts to every shape of the same layer, between edges that face each other and whose projection on each other is above the run. Shielding is off, and a pair of wide lines side by side is counted once. On TopMetal2 the wide parts under the inductor marker IND are left out, as TM2.bR is not checked there.

## Figures

The script prints each figure as `CELL.NAME = VALUE`, with CELL the GDS top cell, then one `violation:` line for each violation and a summary line.

| Figure | Meaning |
|---|---|
| CELL.lub_nplus_um2 | area of N+ outside NWell |
| CELL.lub_ties | contacted substrate ties (merged) |
| CELL.lub_max_um | distance of the farthest N+ point from a tie (0 without N+, inf without a tie) |
| CELL.lub_violations | N+ pieces more than 20 um from every tie |
| CELL.RULE_wide_lines | wide parts on the rule's layer, with RULE as m1_e, m2_f or tm2_br |
| CELL.RULE_least_space_um | least space beside a wide part over the rule's run, printed where one lies within twice the rule's space |
| CELL.RULE_violations | spaces below the rule's limit |
| CELL.wide_space_violations | sum over the wide-metal rules |

| Exit status | Meaning |
|---|---|
| 0 | every file read, no violation |
| 1 | a violation |
| 2 | a file, the layer map or the klayout module that cannot be read, a GDS without exactly one top cell, or one with nothing on the layers of the map |

## Tests

tests/rules.test draws small cells with known answers (tests/cases/rules_shapes.py), among them N+ at 14, 24, 19.80 and 21.21 um from a tie (the last two on the diagonal), lines just at and past each width, run and space limit on every layer, and the farthest and the least values in both orders. It builds a copy of layout/wetcoil_trim_switch.tcl with Magic three times: clean, which must pass, and with each of the planted bugs tests/cases/rules_lub_far_nplus.patch (an n+ diffusion 25 um east of the cell) and tests/cases/rules_m2_wide_space.patch (two 0.5 um metal2 lines 0.23 um apart), which must fail on LU.b and M2.e. A missing or garbled GDS, a missing layer map and a GDS with nothing on the kit's layers must fail.

## Results

| Cell | lub_max_um | lub_violations | wide_space_violations | least space beside a wide line |
|---|---|---|---|---|
| wetcoil_input | no N+ | 0 | 0 | none within twice the limit |
| wetcoil_core | 6.85 | 0 | 0 | 0.3 um (M2.e) |
| wetcoil_steer | 3.03 | 0 | 0 | 0.4 um (M3.e) |
| wetcoil_trim_switch | 2.60 | 0 | 0 | none within twice the limit |
| wetcoil_trim | 5.50 | 0 | 0 | 0.45 um (M5.e) |
| wetcoil_detector | 8.75 | 0 | 0 | 0.3 um (M2.e) |

From `make rules` on the six GDS files that `make layout` built from the layout scripts as committed with the bank, the detector and the input drawn.

## Design notes

- Slow tie reach. The first script grew the ties by a Minkowski sum with a 256-sided polygon. On the trim switch cell, whose tie ring is one polygon with holes, each sum took 0.55 s and the bisection 12 s. The reach is now built from the ties, one band an edge and one disc a corner, which gives the same area (checked against the Minkowski sum on that cell) in 0.03 s. Shown by timing the script on the trim switch cell built from its layout script.
- Layer read from the wrong number. A mutated copy of the script that took Metal3's rule on Metal2 still passed the Metal2 to Metal5 test, because every layer had the same pair. Each layer now has its pair at its own space (0.20 to 0.23 um), and the test checks each layer's least space. Shown by running the mutated copy on the test cells.
- Shielded separation. KLayout's separation check with shielding on found no space between a wide line and its neighbour, because the wide part lies on the metal it came from. Shielding is off. Shown by a 0.5 um line with a neighbour 0.23 um away on one layer, which gave no pair until shielding was off.
