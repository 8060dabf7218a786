.subckt wetcoil_decap vdd gnd

* direct bank, 8 x 1.35 pF
xc1 vdd gnd cap_cmim w=30u l=30u
xc2 vdd gnd cap_cmim w=30u l=30u
xc3 vdd gnd cap_cmim w=30u l=30u
xc4 vdd gnd cap_cmim w=30u l=30u
xc5 vdd gnd cap_cmim w=30u l=30u
xc6 vdd gnd cap_cmim w=30u l=30u
xc7 vdd gnd cap_cmim w=30u l=30u
xc8 vdd gnd cap_cmim w=30u l=30u

* damped bank, 16 x 1.35 pF
* the series rppd damps the resonance of the bank with the 1 nH supply feed
xc9 vdd damp cap_cmim w=30u l=30u
xc10 vdd damp cap_cmim w=30u l=30u
xc11 vdd damp cap_cmim w=30u l=30u
xc12 vdd damp cap_cmim w=30u l=30u
xc13 vdd damp cap_cmim w=30u l=30u
xc14 vdd damp cap_cmim w=30u l=30u
xc15 vdd damp cap_cmim w=30u l=30u
xc16 vdd damp cap_cmim w=30u l=30u
xc17 vdd damp cap_cmim w=30u l=30u
xc18 vdd damp cap_cmim w=30u l=30u
xc19 vdd damp cap_cmim w=30u l=30u
xc20 vdd damp cap_cmim w=30u l=30u
xc21 vdd damp cap_cmim w=30u l=30u
xc22 vdd damp cap_cmim w=30u l=30u
xc23 vdd damp cap_cmim w=30u l=30u
xc24 vdd damp cap_cmim w=30u l=30u
xrdamp damp gnd gnd rppd w=20u l=0.5u b=0
.ends
