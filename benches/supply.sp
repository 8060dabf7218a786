wetcoil supply current and headroom after power-up, code 15, no input, then the current of every gain code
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
+ v(supply) v(iref) v(det) v(detref)
tran 50p 400n 0 50p
meas tran idd_early avg i(vsupply) from=350n to=400n
meas tran vdd_end avg v(vdd) from=350n to=400n
let idd_early_ma = -1000 * idd_early
echo "idd_early_ma = $&idd_early_ma"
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

* pin levels with no input
meas tran iref_end avg v(iref) from=350n to=400n
meas tran det_end avg v(det) from=350n to=400n
meas tran detref_end avg v(detref) from=350n to=400n
echo "iref_v = $&iref_end"
echo "det_v = $&det_end"
echo "detref_v = $&detref_end"

* A second power-up holds code 0 for 800 ns, then steps the gain code up by one every 100 ns, and
* the current is averaged over the last 20 ns of each code. The current still rises by 0.7% after
* 400 ns and has settled by 750 ns, so the supply current of code 15 is taken from this run. It
* reads no RF, so it needs no 50 ps step.
let level = v(supply)[length(v(supply)) - 1]
alter @vgain0[pwl] = [ 0 0 800n 0 801n $&level 900n $&level 901n 0 1000n 0 1001n $&level 1100n $&level 1101n 0 1200n 0 1201n $&level 1300n $&level 1301n 0 1400n 0 1401n $&level 1500n $&level 1501n 0 1600n 0 1601n $&level 1700n $&level 1701n 0 1800n 0 1801n $&level 1900n $&level 1901n 0 2000n 0 2001n $&level 2100n $&level 2101n 0 2200n 0 2201n $&level ]
alter @vgain1[pwl] = [ 0 0 900n 0 901n $&level 1100n $&level 1101n 0 1300n 0 1301n $&level 1500n $&level 1501n 0 1700n 0 1701n $&level 1900n $&level 1901n 0 2100n 0 2101n $&level ]
alter @vgain2[pwl] = [ 0 0 1100n 0 1101n $&level 1500n $&level 1501n 0 1900n 0 1901n $&level ]
alter @vgain3[pwl] = [ 0 0 1500n 0 1501n $&level ]
tran 0.2n 2300n 0 1n
let code = 0
let largest = 0
while code < 16
  let stop = 800n + 100n * code
  let start = stop - 20n
  meas tran idd_code avg i(vsupply) from=$&start to=$&stop
  let current = -1000 * idd_code
  set number = "$&code"
  echo "idd_code{$number}_ma = $&current"
  if current > largest
    let largest = current
  end
  let code = code + 1
end
echo "idd_max_ma = $&largest"
echo "idd_ma = $&current"
.endc
.end
