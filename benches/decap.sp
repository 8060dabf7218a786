wetcoil_decap impedance at vdd with the package feed, 0.1 to 5 GHz
* The supply reaches vdd through the package's 1 nH and 0.5 ohm, and a 1 A ac current into vdd reads
* the impedance there. The bank and the feed resonate near 1 GHz.
vsupply feed 0 {vdd}
lfeed feed pin 1n
rfeed pin vdd 0.5
iprobe 0 vdd dc 0 ac 1
xdecap vdd 0 wetcoil_decap

.control
set num_threads=1
save vdd
ac dec 400 100meg 5g
let impedance = mag(v(vdd))
meas ac zpeak max impedance
meas ac fpeak max_at impedance
let peakghz = fpeak / 1e9
echo "peak_ohm = $&zpeak"
echo "peak_ghz = $&peakghz"
.endc
.end
