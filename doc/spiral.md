# Spiral tool and tank spiral

## Model

`tclsh wetcoil.tcl spiral` writes a pi-model of one square spiral on TopMetal2 as the subcircuit `wetcoil_spiral a b sub lspread=0`. The series inductance follows section II-B of the closed-form square spiral pi-model paper (A closed-form, frequency-dependent pi-model of square spiral inductors). Turn lengths are taken on the outer edge, and the averages lavg, d+ and d- use closed forms derived from the sums (4), (7) and (9), because the printed forms (5), (8) and (10) do not follow from them. Self inductance of each side and the partial mutual inductance of parallel filaments are summed as in (11). Fractional turns are interpolated linearly between the whole turns on either side, and the conductor length is interpolated the same way.

The series resistance uses the fitted effective thickness and effective frequency of section II-A, with width and thickness exchanged where the line is taller than wide. The resistivity is the TopMetal2 sheet resistance times its thickness at 27 C and rises with the first-order coefficient of the SG13G2 Process Specification (section 2.13), in the skin depth as well as in the DC value. The proximity term and the substrate eddy-current element of the paper are not modelled, so the quality factor is optimistic.

The series branch is `ls0` and `rs0` (the DC resistance) followed by `ls1` in parallel with `rs1`. The parallel section is fitted so that the branch gives exactly the series inductance and the skin-effect resistance at `-f` and the skin-effect resistance at twice `-f`. It shorts at low frequency, leaving the DC resistance. Where the effective thickness reaches the metal thickness at `-f`, the branch is one inductor and the DC resistor. Every inductance is written as `{VALUE*(1+lspread/100)}`.

Each port has an oxide capacitance of half the line area over 11.23 um of oxide (the dielectrics below TopMetal2 in the kit's extraction stack) to a node that reaches `sub` through the substrate resistance and capacitance. The substrate is 50 ohm cm, taken to a depth of half the outer diameter. `cs` between the ports stands for the TopMetal1 underpass, one line width square per crossing over 2.8 um of oxide.

## Options

| Option | Meaning | Default |
|---|---|---|
| -n | turns, at least one, fractional allowed | required |
| -w | line width | required |
| -d | outer diameter | required |
| -s | line space | 2u (TM2.b) |
| -t | metal thickness | 3u (TTM2) |
| -f | frequency of the skin-effect fit | 2.44g |
| -temp | temperature in degrees C | 27 |
| -lscale | factor on every inductance, resistances kept | 1 |

Values take the SPICE suffixes t, g, meg, k, m, u, n, p and f. The tool fails with a message on an unknown option, a missing value, a number it cannot read, a non-positive value (except `-temp`) and an inner diameter d - 2nw - 2(n-1)s that is not positive.

## Tank spiral

The tank uses 2.5 turns of 24 um TopMetal2 at 2 um space and 355 um outer diameter, so the ports sit on opposite sides. The Makefile rule writes the model with

```
tclsh wetcoil.tcl spiral -n 2.5 -w 24u -d 355u -s 2u -t 3u -f 2.44g > circuits/wetcoil_spiral.sp
```

The tool gives a series inductance of 3.599 nH, 1.436 ohm at DC and 2.044 ohm at 2.44 GHz and 27 C. The 2 um space relies on the inductor marker, inside which TM2.bR is not checked.

The bench `spiral` drives port a with b and sub grounded and reads L = Im Z / omega and Q = Im Z / Re Z at 2.44 GHz. The 85 C row is the same deck on a model written with `-temp 85`.

A model written at 27 C carries a linear temperature coefficient (tc1) on `rs0` and `rs1`, taken from the tool's own resistances at 27 C and 77 C, so the corner benches see the spiral at their temperature. The coefficient of `rs1` is lower than that of the metal because the skin depth grows with the resistivity. A model written at another temperature carries none, because the simulator scales resistors from 27 C.

| Run | Corner | Model | l_nh | q |
|---|---|---|---|---|
| spiral | typical (27 C) | circuits/wetcoil_spiral.sp | 3.711 | 18.2 |
| spiral | slow (85 C) | circuits/wetcoil_spiral.sp | 3.713 | 16.5 |
| spiral | fast (-20 C) | circuits/wetcoil_spiral.sp | 3.709 | 19.9 |

These figures come from `signoff sim signoff/wetcoil.toml spiral --corner CORNER` on the schematic model. At 85 C the spiral's parallel loss (about 0.93 kΩ a side) is about 25% of the conductance of the loaded tank (about 230 Ω a side), inside the budget of 40%.

## Limitations

- The temperature coefficients are linear over 50 C and touch only the resistors. The substrate network and the fit of `ls1` are kept at 27 C.
- The substrate depth is an estimate, and the substrate loss carries about a third of the spiral loss at 2.44 GHz.
- Resistance above twice `-f` stays near the value at twice `-f` and falls short of the skin-effect value by about a sixth at 10 GHz (2.99 against 3.55 ohm).

## Design notes

- Ladder corner at the skin-effect onset. The first ladder put the corner of `ls1` and `rs1` at the frequency where the effective thickness reaches the metal thickness. The excess resistance then appeared as inductance at low frequency, 3.95 nH at 100 MHz against 3.76 nH at 2.44 GHz, and the resistance stopped rising above 2.44 GHz. The section is now fitted at `-f` and twice `-f`, which gives 3.80 nH at 100 MHz. Shown by a frequency sweep of the one-port deck at typical on the generated circuits/wetcoil_spiral.sp.
- Tank conductance share. The first spiral (365 um outer diameter) took 41% of a 400 ohm tank's conductance at 85 C against the 40% aimed for, because of its substrate loss. The tank is now loaded to about 230 ohm a side (see the whole macro notes), which brings the share to about 25%. Shown by the spiral bench at slow.
- Trim range. With 365 um outer diameter (3.886 nH at the port) the search picked code 0 at slow with inductance +6%, outside the bank's range. 355 um (3.711 nH) moves every pick up by about two codes: code 2 at slow with +6%, 3 at slow_cold with +6% and 14 at fast with -6%. Shown by `make trim` at those corners, schematic.
