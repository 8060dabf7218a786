wetcoil_steer_drive settling of the MSB gate lines after a step of gain3
* The lines carry the unit gates of a copy of the steering array, whose outputs sit at vdd and whose x
* nodes the pair holds, its gates on vbn. The bias cell makes vcas, vlow and sleep from the reference.
* These cells are the project's schematics, because the configuration lists only the drivers.
.include ../circuits/wetcoil_steer.sp
.include ../circuits/wetcoil_core.sp
.include ../circuits/wetcoil_bias.sp

* supply and reference current
vsupply vdd 0 {vdd}
iiref vdd iref dc 100u
riref vdd iref 1meg

* code 0, then 8 from 20 ns to 60 ns, 100 ps edges
vgain0 gain0 0 dc 0
vgain1 gain1 0 dc 0
vgain2 gain2 0 dc 0
vgain3 gain3 0 dc 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)

* probes for the impedance of the MSB lines, idle in the transient
ion3 0 on3 dc 0 ac 0
idump3 0 dump3 dc 0 ac 0

xdrive gain0 gain1 gain2 gain3 on0 on1 on2 on3 dump0 dump1 dump2 dump3 vcas vlow sleep vdd 0 wetcoil_steer_drive
xbias iref vdd sleep vbn vcas vlow vmid vdetb vdd 0 wetcoil_bias
xsteer vdd vdd vdd xp xn on0 on1 on2 on3 dump0 dump1 dump2 dump3 0 wetcoil_steer
xcore xp xn vbn vbn 0 wetcoil_core

.control
set num_threads=1
save on3 dump3 vcas vlow
tran 10p 100n

* A line has settled once it stays within 2% of the line swing of the rail it is driven to. The rails
* themselves sag with the charge of a step and recover through the bias cell, which is not the drivers'.
meas tran swingcas find v(vcas) at=19n
meas tran swinglow find v(vlow) at=19n
let tolerance = 0.02 * (swingcas - swinglow)
let onhigh = abs(v(on3) - v(vcas))
let onlow = abs(v(on3) - v(vlow))
let dumphigh = abs(v(dump3) - v(vcas))
let dumplow = abs(v(dump3) - v(vlow))
meas tran onrise when onhigh=tolerance fall=last from=20n to=59n
meas tran dumpfall when dumplow=tolerance fall=last from=20n to=59n
meas tran onfall when onlow=tolerance fall=last from=60n to=99n
meas tran dumprise when dumphigh=tolerance fall=last from=60n to=99n
meas tran onriseend find onhigh at=59n
meas tran dumpfallend find dumplow at=59n
meas tran onfallend find onlow at=99n
meas tran dumpriseend find dumphigh at=99n

* a line still outside the band at the end of its window reads the whole window
let worstend = max(max(onriseend, dumpfallend), max(onfallend, dumpriseend))
let onrisens = 1e9 * (onrise - 20.05n)
let dumpfallns = 1e9 * (dumpfall - 20.05n)
let onfallns = 1e9 * (onfall - 60.05n)
let dumprisens = 1e9 * (dumprise - 60.05n)
let settlens = max(max(onrisens, dumpfallns), max(onfallns, dumprisens))
if worstend > tolerance
  let settlens = 39
end
let tolerancemv = 1000 * tolerance
echo "tolerance_mv = $&tolerancemv"
echo "on_rise_ns = $&onrisens"
echo "dump_fall_ns = $&dumpfallns"
echo "on_fall_ns = $&onfallns"
echo "dump_rise_ns = $&dumprisens"
echo "settle_ns = $&settlens"

* impedance of the MSB lines at 2.44 GHz at code 0, on3 through its nmos stage and dump3 through its
* pmos stage (the lines are alike, so code 8 reads the same)
op
alter ion3 acmag = 1
ac lin 1 2.44g 2.44g
let z = mag(v(on3))
set nmos = "$&z"
alter ion3 acmag = 0
alter idump3 acmag = 1
ac lin 1 2.44g 2.44g
let z = mag(v(dump3))
echo "nmos_stage_ohm = $nmos"
echo "pmos_stage_ohm = $&z"
.endc
.end
