wetcoil_trim_switch quality factor of the closed msb cell at 2.44 GHz
* The msb cell of the trim bank, closed: its eight MIM units a side from outp and outn to ap3 and an3,
* the eight switch units of wetcoil_trim_switch between ap3 and an3, and the bit's driver and terminal bias,
* copied from bit 3 of circuits/wetcoil_trim.sp. trim3 high pulls open3 to gnd, which drives sw3 to vdd and
* biases ap3 and an3 to gnd through the bit's rppd resistors. The other bits of the switch cell are open
* (gates at gnd) with their terminals on gnd. A differential 50 ohm source a side drives outp and outn, which
* sit at vdd as through the tank (1 Gohm here), and the bench reads the cell's impedance between them.

* supply through the package
vsupply vddsource 0 {vdd}
lsupply vddsource vddfeed 1n
rsupply vddfeed vdd 0.5
vmidsource vmid 0 {vdd/2}

* differential source, 50 ohm a side
vinp inpsource 0 dc 0 ac 0.5
vinn innsource 0 dc 0 ac 0.5 180
rinp inpsource inpfeed 50
rinn innsource innfeed 50
ccoup inpfeed outp 1u
ccoun innfeed outn 1u
rbiasp vdd outp 1g
rbiasn vdd outn 1g

* trim code 8: bit 3 on
vtrim trimsource 0 {vdd}
rtrim3 trimsource trim3 100

* the msb cell of wetcoil_trim, bit 3
xinvp3 open3 trim3 vdd vdd sg13_lv_pmos w=8u l=0.13u
xinvn3 open3 trim3 0 0 sg13_lv_nmos w=4u l=0.13u
xdrvp3 sw3 open3 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdrvn3 sw3 open3 vmid 0 sg13_lv_nmos w=4u l=0.13u
xrp3 ap3 open3 0 rppd w=0.5u l=4.9u b=0
xrn3 an3 open3 0 rppd w=0.5u l=4.9u b=0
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

* the switches: bit 3 closed, the others open
xswitch 0 0 0 0 0 0 ap3 an3 0 0 0 sw3 0 wetcoil_trim_switch

.control
set num_threads=1
save outp outn inpsource inpfeed ap3 an3 sw3
op
let vsw = v(sw3)
let vap = v(ap3)
echo "vsw_v = $&vsw"
echo "vap_v = $&vap"
ac lin 1 2.44g 2.44g
let current = (v(inpsource) - v(inpfeed)) / 50
let z = (v(outp) - v(outn)) / current
let q = abs(imag(z)) / real(z)
let rs = real(z)
let cs = -1e15 / (2 * pi * 2.44e9 * imag(z))
echo "q = $&q"
echo "rs_ohm = $&rs"
echo "cs_ff = $&cs"
.endc
.end
