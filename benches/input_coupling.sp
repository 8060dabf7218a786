wetcoil_input gate amplitude over pin amplitude at 2.44 GHz
* The 50 ohm source a side drives the pins, and the coupling capacitors carry the signal to the gates of
* the pair, which is biased as in benches/core_gm.sp: the reference current through wetcoil_bias gives
* vbn, and the cell's resistors carry it to the gates. The pair's drains feed the steering array at code
* 15, so the gates see the Miller load of the macro. The other cells are the project's schematics.

.include ../circuits/wetcoil_core.sp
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
xsteer outp outn vdd xp xn on0 on1 on2 on3 dump0 dump1 dump2 dump3 0 wetcoil_steer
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
save inp inn gatep gaten
op
ac lin 1 2.44g 2.44g
let ratio = mag(v(gatep) - v(gaten)) / mag(v(inp) - v(inn))
let ratiop = mag(v(gatep)) / mag(v(inp))
let ration = mag(v(gaten)) / mag(v(inn))
echo "ratio = $&ratio"
echo "ratio_p = $&ratiop"
echo "ratio_n = $&ration"
.endc
.end
