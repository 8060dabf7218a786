wetcoil current in power-down, en low and the reference off
.include circuits/wetcoil.sp
.param gaincode=0 trimcode=0

* supply through the package
vsupply supply 0 {vdd}
lsupply supply supply_l 1n
rsupply supply_l vdd 0.5

* reference mirror, switched off, on a supply of its own, so that the current into the pin is metered apart
vrefsupply refsupply 0 {vdd}
xrefdiode refgate refgate refsupply refsupply sg13_lv_pmos w=20u l=2u ng=2
xrefout refout refgate refsupply refsupply sg13_lv_pmos w=20u l=2u ng=2
irefsink refgate 0 dc 0
vrefmeter refout iref dc 0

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

* codes at both ends, en low
vgain gain_drive 0 {gaincode*vdd}
rgain0 gain_drive gain0 100
rgain1 gain_drive gain1 100
rgain2 gain_drive gain2 100
rgain3 gain_drive gain3 100
vtrim trim_drive 0 {trimcode*vdd}
rtrim0 trim_drive trim0 100
rtrim1 trim_drive trim1 100
rtrim2 trim_drive trim2 100
rtrim3 trim_drive trim3 100
ven en_drive 0 dc 0
ren en_drive en 100

.control
set num_threads=1
save all
op
let pin = 1e6 * i(vrefmeter)
let supply_ua = -1e6 * i(vsupply)
let off = supply_ua + pin
let iref_mv = 1000 * v(iref)
let det_mv = 1000 * v(det)
let detref_mv = 1000 * v(detref)
let x_mv = 1000 * v(xdut.xp)
echo "off_ua = $&off"
echo "supply_ua = $&supply_ua"
echo "iref_pin_ua = $&pin"
echo "iref_pin_mv = $&iref_mv"
echo "det_mv = $&det_mv"
echo "detref_mv = $&detref_mv"
echo "x_mv = $&x_mv"

* highest gate line
let lines_mv = 1000 * v(xdut.on0)
if 1000 * v(xdut.on1) > lines_mv
  let lines_mv = 1000 * v(xdut.on1)
end
if 1000 * v(xdut.on2) > lines_mv
  let lines_mv = 1000 * v(xdut.on2)
end
if 1000 * v(xdut.on3) > lines_mv
  let lines_mv = 1000 * v(xdut.on3)
end
if 1000 * v(xdut.dump0) > lines_mv
  let lines_mv = 1000 * v(xdut.dump0)
end
if 1000 * v(xdut.dump1) > lines_mv
  let lines_mv = 1000 * v(xdut.dump1)
end
if 1000 * v(xdut.dump2) > lines_mv
  let lines_mv = 1000 * v(xdut.dump2)
end
if 1000 * v(xdut.dump3) > lines_mv
  let lines_mv = 1000 * v(xdut.dump3)
end
echo "lines_mv = $&lines_mv"

* the reference left on, its current into the clamp on iref
alter irefsink dc = 100u
op
let left_on = -1e6 * i(vsupply)
let left_on_pin = 1e6 * i(vrefmeter)
let left_on_mv = 1000 * v(iref)
echo "reference_on_supply_ua = $&left_on"
echo "reference_on_pin_ua = $&left_on_pin"
echo "reference_on_pin_mv = $&left_on_mv"
.endc
.end
