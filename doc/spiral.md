# Spiral tool and tank spiral

## Model

`tclsh wetcoil.tcl spiral` writes a pi-model of one square spiral on TopMetal2 as the subcircuit `wetcoil_spiral a b sub lspread=0`. The series inductance follows section II-B of the closed-form square spiral pi-model paper (A closed-form, frequency-dependent pi-model of square spiral inductors). Turn lengths are taken on the outer edge, and the averages lavg, d+ and d- use closed forms derived from the sums (4), (7) and (9), because the printed forms (5), (8) and (10) do not follow from them. Self inductance of each side and the partial mutual inductance of parallel filaments are summed as in (11). Fractional turns are interpolated linearly between the whole turns on either side, and the conductor length is interpolated the same way.

The series resistance uses the fitted effective thickness and effective frequency of section II-A, with width and thickness exchanged where the line is taller than wide. The resistivity is the TopMetal2 sheet resistance times its thickness at 27 C and rises with the first-order coefficient of the SG13G2 Process Specification (section 2.13), in the skin depth as well as in the DC value. The proximity term and the substrate eddy-current element of the paper are not modelled, so the quality factor is optimistic.

The series branch is `ls0` and `rs0` (the DC resistance) followed by `ls1` in parallel with `rs1`. The parallel section is fitted so that the branch gives exactly the series inductance and the skin-effect resistance at `-f` and the skin-effect resistance at twice `-f`. It shorts at low frequency, leaving the DC resistance. Where the effective thickness reaches the metal thickness at `-f`, the branch is one inductor and the DC resistor. Every inductance is written as `{VALUE*(1+lspread/100)}`.

Each port has an oxide capacitance of half the line area over 11.23 um of oxide (the dielectrics below TopMetal2 in the kit's extraction stack) to a node that reaches `sub` through the substrate resistance and capacitance. The substrate is 50 ohm cm, taken to a depth of half the outer diameter. `cs` between the ports stands for the TopMetal1 underpass, one line width square per crossing over 2.8 um of oxide.

## Options

| Option | Meaning | Range | Default |
|---|---|---|---|
| -n | turns, fractional allowed | 1 to 20 | required |
| -w | line width in metres (10u or 10um) | 0.1 um to 100 um, with a warning below 2 um (TM2.a) | required |
| -d | outer diameter in metres | 10 um to 1 mm | required |
| -s | line space in metres | 0.1 um to 100 um, with a warning below 2 um (TM2.b) | 2u (TM2.b) |
| -t | metal thickness in metres | 0.1 um to 100 um | 3u (TTM2) |
| -f | frequency of the skin-effect fit in hertz (2.44g or 2.44GHz) | 100 MHz to 20 GHz | 2.44g |
| -temp | temperature in degrees C | -55 to 150 | 27 |
| -lscale | factor on every inductance, resistances kept | 0.5 to 2 | 1 |

Values take the SPICE suffixes t, g, meg, k, m, u, n, p and f, and a length or frequency without a suffix is in metres or hertz. The ranges are there to catch a missing suffix (`-f 2.44` reads as 2.44 Hz and `-w 15` as 15 m), and the message quotes the value as typed. The tool also fails with a message on an unknown option, an option given twice, a missing value, a number it cannot read and an inner diameter d - 2nw - 2(n-1)s that is not positive.

## Tank spiral

The tank uses 3.5 turns of 10 um TopMetal2 at 2 um space and 201.5 um outer diameter. The Makefile rule writes the model with

```
tclsh wetcoil.tcl spiral -n 3.5 -w 10u -d 201.5u -s 2u -t 3u -f 2.44g > circuits/wetcoil_spiral.sp
```

The tool gives a series inductance of 3.492 nH, 2.628 ohm at DC and 2.926 ohm at 2.44 GHz and 27 C. The 2 um space relies on the inductor marker, inside which TM2.bR is not checked.

The geometry was chosen where the tool agrees with two closed forms of Mohan, Hershenson, Boyd and Lee ("Simple accurate expressions for planar spiral inductances", IEEE Journal of Solid-State Circuits, 1999) with their square-spiral coefficients, because the trim covers only 6% either side of the tool's value. For this spiral the tool gives 3.492 nH, the modified Wheeler expression 3.461 nH and the current-sheet expression 3.435 nH, so the tool lies 0.9% and 1.7% above them. For the earlier 2.5-turn spiral of 24 um at 355 um the same forms give 3.37 and 3.36 nH against the tool's 3.60 nH, about 7% below it. The tool's tests hold the tank to both forms within 3%.

The bench `spiral` drives port a with b and sub grounded and reads L = Im Z / omega and Q = Im Z / Re Z at 2.44 GHz.

A model written at 27 C carries a linear temperature coefficient (tc1) on `rs0` and `rs1`, so the corner benches see the spiral at their temperature. The coefficient of `rs0` is that of the metal, from the tool's DC resistance at 27 C and 77 C. The parallel section keeps its 27 C corner, and `rs1` follows the skin-effect excess (the resistance at `-f` less the DC value) over the same 50 degrees. The excess rises more slowly than the DC value because the skin depth grows with the resistivity, and for the tank spiral it falls (tc1 of -0.00766), which leaves `rs1` at 4.0 ohm at 85 C. A model written at another temperature carries none, because the simulator scales resistors from 27 C.

| Run | l_nh | q |
|---|---|---|
| spiral bench, CI run of commit d7d7dbd | 3.535 | 16.10 |

The spiral bench runs once, at 27 C, on the generated circuits/wetcoil_spiral.sp, a schematic model with no extracted layout. The corner benches see the spiral at their own temperature through its coefficients.
