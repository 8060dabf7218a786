wetcoil_decap impedance at vdd with the package feed, 0.1 to 5 GHz
* The supply reaches vdd through the package's 1 nH and 0.5 ohm, and a 1 A ac current into vdd reads
* the impedance there. The bank and the feed resonate near 1 GHz.
vsupply feed 0 {vdd}
lfeed feed pin 1n
rfeed pin vdd 0.5
iprobe 0 vdd dc 0 ac 1
xdecap vdd 0 wetcoil_decap

* The same feed on ideal elements, 8 and 16 units of 1.373 pF (the MIM generator's area and perimeter
* capacitance) with a series resistance stepped from a short to an open, for the bound of the row.
lideal 0 idealpin 1n
rideal idealpin ideal 0.5
iideal 0 ideal dc 0 ac 1
cdirect ideal 0 10.98p
cdamped ideal damped 21.97p
rdamped damped 0 8

.control
set num_threads=1
save vdd ideal
foreach resistance 1e-3 4 8 15 1e9
  alter rdamped = $resistance
  ac dec 400 100meg 5g
  let ideal = mag(v(ideal))
  meas ac idealpeak max ideal
  set peak$resistance = "$&idealpeak"
end
let impedance = mag(v(vdd))
meas ac zpeak max impedance
meas ac fpeak max_at impedance
let peakghz = fpeak / 1e9
echo "peak_ohm = $&zpeak"
echo "peak_ghz = $&peakghz"
echo "ideal_short_ohm = $peak1e-3"
echo "ideal_4_ohm = $peak4"
echo "ideal_8_ohm = $peak8"
echo "ideal_15_ohm = $peak15"
echo "ideal_open_ohm = $peak1e9"
.endc
.end
