wetcoil_bias current from vdd after power-up, en high and 100 uA into iref
* The cell's own supply current is read through a 0 V source in its vdd pin. vcas and vlow feed the
* gate-line drivers at code 15, vmid the trim bank's drivers at trim 8 and vdetb the detector's sinks,
* each from the project's schematic under circuits/, with the outputs held at vdd as the spirals hold
* them. The reference mirror draws its own current from the supply, outside the meter.

.include ../circuits/wetcoil_steer_drive.sp
.include ../circuits/wetcoil_trim.sp
.include ../circuits/wetcoil_trim_switch.sp
.include ../circuits/wetcoil_detector.sp

* supply through the package
vsupply supply 0 pwl(0 0 20n {vdd})
lsupply supply supply_l 1n
rsupply supply_l vdd 0.5
vbiasmeter vdd vddbias dc 0

* reference current from a pmos mirror on the supply, ramped with it
xrefdiode refgate refgate supply supply sg13_lv_pmos w=20u l=2u ng=2
xrefout iref refgate supply supply sg13_lv_pmos w=20u l=2u ng=2
irefsink refgate 0 pwl(0 0 20n 100u)

* en high
ven en_drive 0 pwl(0 0 20n {vdd})
ren en_drive en 100

* the block and the loads on its outputs
xbias iref en sleep vbn vcas vlow vmid vdetb vddbias 0 wetcoil_bias
xdrive gain0 gain1 gain2 gain3 on0 on1 on2 on3 dump0 dump1 dump2 dump3 vcas vlow sleep vdd 0 wetcoil_steer_drive
xtrim vdd vdd trim0 trim1 trim2 trim3 ap0 an0 ap1 an1 ap2 an2 ap3 an3 sw0 sw1 sw2 sw3 vmid vdd 0 wetcoil_trim
xswitch ap0 an0 ap1 an1 ap2 an2 ap3 an3 sw0 sw1 sw2 sw3 0 wetcoil_trim_switch
xdet vdd vdd det detref vdetb sleep vdd 0 wetcoil_detector
cdet det 0 2p
rdet det 0 100k
cdetref detref 0 2p
rdetref detref 0 100k

* gain 15 and trim 8, pins rising with the supply
vgain gain_drive 0 pwl(0 0 20n {vdd})
rgain0 gain_drive gain0 100
rgain1 gain_drive gain1 100
rgain2 gain_drive gain2 100
rgain3 gain_drive gain3 100
vtrimlow trim_low 0 dc 0
vtrimhigh trim_high 0 pwl(0 0 20n {vdd})
rtrim0 trim_low trim0 100
rtrim1 trim_low trim1 100
rtrim2 trim_low trim2 100
rtrim3 trim_high trim3 100

.control
set num_threads=1
save vbiasmeter#branch v(iref) v(vbn) v(vcas) v(vlow) v(vmid) v(vdetb) v(sleep)
tran 0.1n 400n 0 0.1n
meas tran ibias avg vbiasmeter#branch from=350n to=400n
let idd_ma = 1000 * ibias
echo "idd_ma = $&idd_ma"
meas tran vbn_v avg v(vbn) from=350n to=400n
meas tran vcas_v avg v(vcas) from=350n to=400n
meas tran vlow_v avg v(vlow) from=350n to=400n
meas tran vmid_v avg v(vmid) from=350n to=400n
meas tran vdetb_v avg v(vdetb) from=350n to=400n
meas tran sleep_v avg v(sleep) from=350n to=400n
.endc
.end
