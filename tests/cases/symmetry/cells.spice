* two extracted cells written for the symmetry tests
.subckt wetcoil_steer outp outn vdd gnd
Cw0 outp gnd 10f
Cw1 gnd outp 2e-15
Cw2 outn gnd 13.2e-15
Cw3 outp outn 4e-15
Cw4 outp vdd 5e-15
.ends wetcoil_steer

.subckt wetcoil_detector outp outn det gnd
Cw0 outn gnd 12e-15
Cw1 gnd outp 0.0096p
.ends wetcoil_detector

.subckt wetcoil_trim outp outn gnd
Cw0 outn gnd 12e-15
Cw1 outp outn 3e-15
.ends wetcoil_trim

.subckt wetcoil_garbled outp outn gnd
Cw0 outp gnd twelve
Cw1 outn gnd 12e-15
.ends wetcoil_garbled
