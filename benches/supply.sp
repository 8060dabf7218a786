wetcoil supply current and headroom after power-up, code 15, no input
.include ../circuits/wetcoil.sp

* supply through the package
vsupply supply 0 pwl(0 0 20n {vdd})
lsupply supply supply_l 1n
rsupply supply_l vdd 0.5
* reference current from a pmos mirror on the supply, ramped with it
xrefdiode refgate refgate supply supply sg13_lv_pmos w=20u l=2u ng=2
xrefout iref refgate supply supply sg13_lv_pmos w=20u l=2u ng=2
irefsink refgate 0 pwl(0 0 20n 100u)

* quiet inputs, class-E load and tester pins
rsourcep inp 0 50
rsourcen inn 0 50
xdut vdd 0 inp inn outp outn iref gain0 gain1 gain2 gain3 trim0 trim1 trim2 trim3 en det detref wetcoil
+ lspread=0
rload outp outn 2k
cload outp outn 0.3p
cdet det 0 2p
rdet det 0 100k
cdetref detref 0 2p
rdetref detref 0 100k

* gain 15 and trim 8, pins rising with the supply
vgain0 gain_drive0 0 pwl(0 0 20n {vdd})
vgain1 gain_drive1 0 pwl(0 0 20n {vdd})
vgain2 gain_drive2 0 pwl(0 0 20n {vdd})
vgain3 gain_drive3 0 pwl(0 0 20n {vdd})
rgain0 gain_drive0 gain0 100
rgain1 gain_drive1 gain1 100
rgain2 gain_drive2 gain2 100
rgain3 gain_drive3 gain3 100
vtrim0 trim_drive0 0 dc 0
vtrim1 trim_drive1 0 dc 0
vtrim2 trim_drive2 0 dc 0
vtrim3 trim_drive3 0 pwl(0 0 20n {vdd})
rtrim0 trim_drive0 trim0 100
rtrim1 trim_drive1 trim1 100
rtrim2 trim_drive2 trim2 100
rtrim3 trim_drive3 trim3 100
ven en_drive 0 pwl(0 0 20n {vdd})
ren en_drive en 100

* Copies of one m1 device and of the reference device at their own gate and drain voltages give their
* saturation voltages, because drawn devices lose their names in extraction.
ecopygate copygate 0 xdut.gatep 0 1
ecopydrain copydrain 0 xdut.xp 0 1
xcopy copydrain copygate 0 0 sg13_lv_nmos w=40u l=0.13u ng=10
ecopyrefgate copyrefgate 0 iref 0 1
ecopyrefdrain copyrefdrain 0 xdut.xbias.xref 0 1
xcopyref copyrefdrain copyrefgate 0 0 sg13_lv_nmos w=4u l=0.13u

.control
set num_threads=1
save i(vsupply) v(vdd) v(xdut.xp) v(xdut.xbias.xref) @n.xcopy.nsg13_lv_nmos[vdss] @n.xcopyref.nsg13_lv_nmos[vdss]
tran 50p 400n 0 50p
meas tran idd avg i(vsupply) from=350n to=400n
meas tran vdd_end avg v(vdd) from=350n to=400n
let idd_ma = -1000 * idd
echo "idd_ma = $&idd_ma"
echo "vdd_v = $&vdd_end"

* headroom of m1 and of its replica in the bias cell
meas tran x_end avg v(xdut.xp) from=350n to=400n
meas tran m1_vdsat avg @n.xcopy.nsg13_lv_nmos[vdss] from=350n to=400n
meas tran replica_x avg v(xdut.xbias.xref) from=350n to=400n
meas tran replica_vdsat avg @n.xcopyref.nsg13_lv_nmos[vdss] from=350n to=400n
let m1_margin = x_end - m1_vdsat
let replica_margin = replica_x - replica_vdsat
echo "x_v = $&x_end"
echo "m1_headroom_v = $&m1_margin"
echo "replica_headroom_v = $&replica_margin"
.endc
.end
