wetcoil_core transconductance a side at its operating point, gain code 15
* The pair is biased as in the macro: the reference current through wetcoil_bias gives vbn, and
* wetcoil_input's resistors carry it to the gates, which the 50 ohm source a side drives through the
* coupling capacitors. Each drain feeds the steering array, whose cascodes set the x voltage, through
* a 0 V probe that reads the drain current. The array's outputs see the tank stand-in and the class-E
* gate load of benches/steer.sp. The other cells are the project's schematics, read from circuits/.

.include ../circuits/wetcoil_input.sp
.include ../circuits/wetcoil_bias.sp
.include ../circuits/wetcoil_steer.sp
.include ../circuits/wetcoil_steer_drive.sp

* supply through the package
vsupply vddsource 0 {vdd}
lsupply vddsource vddfeed 1n
rsupply vddfeed vdd 0.5

* differential source, 50 ohm a side
vinp inpsource 0 dc 0 ac 0.5
vinn innsource 0 dc 0 ac 0.5 180
rinp inpsource inp 50
rinn innsource inn 50

* reference current
iiref vddsource iref dc 100u
riref vddsource iref 1meg

* gain code 15
vgain gainsource 0 {vdd}
rgain0 gainsource gain0 100
rgain1 gainsource gain1 100
rgain2 gainsource gain2 100
rgain3 gainsource gain3 100

* the block and its neighbours
xinput inp inn gatep gaten vbn sleep 0 wetcoil_input
xcore xp xn gatep gaten 0 wetcoil_core
vprobep xp xsteerp dc 0
vproben xn xsteern dc 0
xsteer outp outn vdd xsteerp xsteern on0 on1 on2 on3 dump0 dump1 dump2 dump3 0 wetcoil_steer
xdrive gain0 gain1 gain2 gain3 on0 on1 on2 on3 dump0 dump1 dump2 dump3 vcas vlow sleep vdd 0 wetcoil_steer_drive
xbias iref vdd sleep vbn vcas vlow vmid vdetb vdd 0 wetcoil_bias

* tank stand-in and class-E gate load, as in benches/steer.sp
ltankp vdd outp 3.75n
ltankn vdd outn 3.75n
rtankp vdd outp 300
rtankn vdd outn 300
ctankp outp 0 0.4p
ctankn outn 0 0.4p
rload outp outn 2k
cload outp outn 0.3p

.control
set num_threads=1
save xp xn gatep gaten vprobep#branch vproben#branch
op
let idp = -1000 * i(vprobep)
let idn = -1000 * i(vproben)
let vxp = v(xp)
let vxn = v(xn)
let vgp = v(gatep)
echo "id_ma = $&idp"
echo "idn_ma = $&idn"
echo "vx_v = $&vxp"
echo "vxn_v = $&vxn"
echo "vgate_v = $&vgp"
* 100 MHz: well above the coupling corner, far below any pole of the pair
ac lin 1 100meg 100meg
let gmp = 1000 * mag(i(vprobep)) / mag(v(gatep))
let gmn = 1000 * mag(i(vproben)) / mag(v(gaten))
echo "gm_ms = $&gmp"
echo "gmn_ms = $&gmn"
.endc
.end
