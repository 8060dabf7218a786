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

Figures from `signoff run signoff/wetcoil.toml` (spec/table.md of that run), all on the schematic: no block is drawn yet, so no figure comes from an extracted layout or from the model.

RESULTS-TABLE

## Set-up

| Command | What it does |
|---|---|
| `make bench` | runs every bench at the typical corner through `signoff sim` (`CORNER=slow` and so on for another corner) |
| `make test` | runs the Tcl tests, which end with a line 'N passed, N failed', then `signoff run` on each configuration in signoff/ |

## Use

| Command | What it does |
|---|---|
| `tclsh wetcoil.tcl spiral -n 4.5 -w 15u -d 250.5u -s 1.5u -t 2u -f 2.44g > tank.sp` | writes the pi-model of a square TopMetal2 spiral |
| `make bench CORNER=slow` | every bench at one corner |
| `make trim CORNER=fast LSPREAD=+6` | the trim search at one corner and inductance spread, printing all sixteen readings and the picked code |
| `make datasheet` | not built yet, and stops with a message (listed in signoff/pending) |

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
| det, detref | output | DC | det minus detref is the output amplitude reading |

## Tools

| Tool | Use |
|---|---|
| signoff | the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off (SIGNOFF OPEN means that every failure is on the pending list). |
| ngspice 45 | every simulation, through signoff |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd) |
| tclsh 8.6 with tcltest | the spiral tool, the trim search, the measurements and the tests |
| GNU make | builds the generated spiral model and runs the benches and tests |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a leaf cell, the top level wetcoil.sp, and wetcoil_spiral.sp, which the spiral tool generates |
| benches/ | ngspice decks and Tcl command benches, one a row of the specification or of the design review |
| tcl/ | the spiral tool, the trim search and the measurements |
| tests/ | the Tcl tests; tests/misses lists a failing test that stays in |
| signoff/ | the sign-off configuration, the locked limits and corners, and the pending list |
| doc/ | the design review table and the design notes of each block |
