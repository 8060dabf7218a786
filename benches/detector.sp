wetcoil detector, 2:1 amplitude steps at 2.44 GHz
* the detector alone, driven by a current into a parallel rlc of 3.75 nH and 400 ohm a side, so the
* envelope rises and falls with a tank time constant longer than that of the loaded tank (about 230 ohm)

* supply
vsup sup 0 {vdd}
lsup sup vdd 1n
rsup vdd vdda 0.5
xdecap vdda 0 wetcoil_decap

* detector bias, mirror diode for the sink size of the detector
ibias vdda vdetb 40u
rbias vdda vdetb 1meg
xdiode vdetb vdetb 0 0 sg13_lv_nmos w=4u l=1u ng=2
cdetb vdetb 0 1p

* envelope, 0.5 v peak differential, 0.25 v from 30 ns, 0.5 v from 60 ns
venv env 0 pwl(0 1 30n 1 30.1n 0.5 60n 0.5 60.1n 1)

* tank stand-in, one a side
lp vdda outp 3.75n
cp outp 0 1.11p
rp outp vdda 400
ln vdda outn 3.75n
cn outn 0 1.11p
rn outn vdda 400
bdrivep vdda outp i = 0.625m*v(env)*sin(2*pi*2.44g*time)
bdriven outn vdda i = 0.625m*v(env)*sin(2*pi*2.44g*time)

* tester load
cdet det 0 2p
rdet det 0 100k
cref detref 0 2p
rref detref 0 100k

xdet outp outn det detref vdetb 0 vdda 0 wetcoil_detector

* trap, because gear at 10 ps reads the tank stand-in 0.24 dB low
.options interp method=trap
.control
set num_threads=1
save det detref
tran 10p 90n 0 10p
set wr_singlescale
set wr_vecnames
wrdata detector.txt v(det) v(detref)

* det_mv is the five-period average at the end
let diff = v(det)-v(detref)
meas tran dend avg diff from=87.951n to=90n
let detmv = 1000*dend
echo "det_mv = $&detmv"
.endc
.end
