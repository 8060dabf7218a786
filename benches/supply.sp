wetcoil supply current after power-up, code 15, no input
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
xdut vdd 0 inp inn outp outn iref gain0 gain1 gain2 gain3 trim0 trim1 trim2 trim3 det detref wetcoil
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

.control
set num_threads=1
save i(vsupply) v(vdd)
tran 50p 400n 0 50p
meas tran idd avg i(vsupply) from=350n to=400n
meas tran vdd_end avg v(vdd) from=350n to=400n
let idd_ma = -1000 * idd
echo "idd_ma = $&idd_ma"
echo "vdd_v = $&vdd_end"
.endc
.end
