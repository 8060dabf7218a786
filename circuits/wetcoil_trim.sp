.subckt wetcoil_trim outp outn trim0 trim1 trim2 trim3 ap0 an0 ap1 an1 ap2 an2 ap3 an3 sw0 sw1 sw2 sw3
+ vmid vdd gnd

* bit 0
* open0 is high while the cell is open and then lifts the switch terminals to vdd
* The inverters are weighted with the bias resistors, because open carries the terminal current of
* its cell, and a weak one left the msb terminals 20 mV off gnd at the end of the dwell after the 7 to 8 carry.
xinvp0 open0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn0 open0 trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* an open gate sits at vmid, not gnd, to keep gate-drain stress under 1.65 v at full swing
* 4 um drivers move the msb's switch gates within the first ns of the 7 to 8 carry; with 1 um and 2 um
* the dip in amplitude took 12 ns to recover at slow_cold
xdrvp0 sw0 open0 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdrvn0 sw0 open0 vmid gnd sg13_lv_nmos w=4u l=0.13u
* terminal bias about 20k for the lsb and halved per bit, so that the loss of open cells falls as the code rises
xrp0 ap0 open0 gnd rppd w=0.5u l=39u b=0
xrn0 an0 open0 gnd rppd w=0.5u l=39u b=0
* unit 28 fF, about 0.75 % of frequency a step
xcp0a outp ap0 cap_cmim w=4.35u l=4.35u
xcn0a outn an0 cap_cmim w=4.35u l=4.35u

* bit 1
xinvp1 open1 trim1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xinvn1 open1 trim1 gnd gnd sg13_lv_nmos w=1u l=0.13u
xdrvp1 sw1 open1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdrvn1 sw1 open1 vmid gnd sg13_lv_nmos w=4u l=0.13u
xrp1 ap1 open1 gnd rppd w=0.5u l=19.5u b=0
xrn1 an1 open1 gnd rppd w=0.5u l=19.5u b=0
xcp1a outp ap1 cap_cmim w=4.35u l=4.35u
xcp1b outp ap1 cap_cmim w=4.35u l=4.35u
xcn1a outn an1 cap_cmim w=4.35u l=4.35u
xcn1b outn an1 cap_cmim w=4.35u l=4.35u

* bit 2
xinvp2 open2 trim2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xinvn2 open2 trim2 gnd gnd sg13_lv_nmos w=2u l=0.13u
xdrvp2 sw2 open2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdrvn2 sw2 open2 vmid gnd sg13_lv_nmos w=4u l=0.13u
xrp2 ap2 open2 gnd rppd w=0.5u l=9.8u b=0
xrn2 an2 open2 gnd rppd w=0.5u l=9.8u b=0
xcp2a outp ap2 cap_cmim w=4.35u l=4.35u
xcp2b outp ap2 cap_cmim w=4.35u l=4.35u
xcp2c outp ap2 cap_cmim w=4.35u l=4.35u
xcp2d outp ap2 cap_cmim w=4.35u l=4.35u
xcn2a outn an2 cap_cmim w=4.35u l=4.35u
xcn2b outn an2 cap_cmim w=4.35u l=4.35u
xcn2c outn an2 cap_cmim w=4.35u l=4.35u
xcn2d outn an2 cap_cmim w=4.35u l=4.35u

* bit 3
xinvp3 open3 trim3 vdd vdd sg13_lv_pmos w=8u l=0.13u
xinvn3 open3 trim3 gnd gnd sg13_lv_nmos w=4u l=0.13u
xdrvp3 sw3 open3 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdrvn3 sw3 open3 vmid gnd sg13_lv_nmos w=4u l=0.13u
xrp3 ap3 open3 gnd rppd w=0.5u l=4.9u b=0
xrn3 an3 open3 gnd rppd w=0.5u l=4.9u b=0
xcp3a outp ap3 cap_cmim w=4.35u l=4.35u
xcp3b outp ap3 cap_cmim w=4.35u l=4.35u
xcp3c outp ap3 cap_cmim w=4.35u l=4.35u
xcp3d outp ap3 cap_cmim w=4.35u l=4.35u
xcp3e outp ap3 cap_cmim w=4.35u l=4.35u
xcp3f outp ap3 cap_cmim w=4.35u l=4.35u
xcp3g outp ap3 cap_cmim w=4.35u l=4.35u
xcp3h outp ap3 cap_cmim w=4.35u l=4.35u
xcn3a outn an3 cap_cmim w=4.35u l=4.35u
xcn3b outn an3 cap_cmim w=4.35u l=4.35u
xcn3c outn an3 cap_cmim w=4.35u l=4.35u
xcn3d outn an3 cap_cmim w=4.35u l=4.35u
xcn3e outn an3 cap_cmim w=4.35u l=4.35u
xcn3f outn an3 cap_cmim w=4.35u l=4.35u
xcn3g outn an3 cap_cmim w=4.35u l=4.35u
xcn3h outn an3 cap_cmim w=4.35u l=4.35u

* tank loading
* About 1.2 kohm across the outputs takes the tank to about 0.6 of its unloaded resistance, which
* scales the steering array's output-conductance error by the same factor. It is split about a
* centre held at vdd, so the common mode at 2f0 sees 600 ohm a side as well.
xrtankp outp tankmid gnd rppd w=4u l=9u b=0
xrtankn outn tankmid gnd rppd w=4u l=9u b=0
xctankmid tankmid vdd cap_cmim w=26u l=26u $ 1 pF, 30 ohm at 5 GHz

* common-mode damper
* the centre is a virtual ground for the differential signal, which sees the full 0.12 pF a side
* and none of the resistor
xcdp outp centre cap_cmim w=9u l=9u
xcdn outn centre cap_cmim w=9u l=9u
xrd centre gnd gnd rppd w=4u l=1.5u b=0
.ends
