.subckt wetcoil_detector outp outn det detref vdetb sleep vdd gnd

* follower gate bias near 0.8 vdd
* the followers are ac coupled and biased below vdd because a gate on the output would see 1.82 v to
* bulk at 1.32 v with 0.5 v peak a side
xbiasswitch biastop sleep vdd vdd sg13_lv_pmos w=1u l=0.13u $ cuts the divider in power-down
xrb1 biastop bias gnd rppd w=0.5u l=39u b=0
xrb2 bias bot1 gnd rppd w=0.5u l=39u b=0
xrb3 bot1 bot2 gnd rppd w=0.5u l=39u b=0
xrb4 bot2 bot3 gnd rppd w=0.5u l=39u b=0
xrb5 bot3 gnd gnd rppd w=0.5u l=39u b=0
xcbias bias gnd cap_cmim w=20u l=20u

* input coupling
* coupling and shunt caps halve the swing at the follower gates, so a gate biased at 0.8 vdd stays
* within 1.65 v of bulk with the output current limited at about 1 v a side. 50 fF over 19 fF and the
* gate load the tank with about 26 fF a side, which the trim range has no room for more of.
xccp outp gatep cap_cmim w=5.8u l=5.8u
xccn outn gaten cap_cmim w=5.8u l=5.8u
xcsp gatep gnd cap_cmim w=3.6u l=3.6u
xcsn gaten gnd cap_cmim w=3.6u l=3.6u

* about 10 kohm to the bias, so the gate level that the followers pump on each peak settles in about 1.3 ns
xrgp bias gatep gnd rppd w=0.5u l=19.5u b=0
xrgn bias gaten gnd rppd w=0.5u l=19.5u b=0

* full-wave peak follower
xfp vdd gatep det gnd sg13_lv_nmos w=20u l=0.13u ng=8
xfn vdd gaten det gnd sg13_lv_nmos w=20u l=0.13u ng=8
xsink1 det vdetb gnd gnd sg13_lv_nmos w=4u l=1u ng=2
xsink2 det vdetb gnd gnd sg13_lv_nmos w=4u l=1u ng=2
xhold det gnd cap_cmim w=8u l=8u
xclamp det sleep gnd gnd sg13_lv_nmos w=1u l=0.13u

* replica at zero amplitude
xrfp vdd bias detref gnd sg13_lv_nmos w=20u l=0.13u ng=8
xrfn vdd bias detref gnd sg13_lv_nmos w=20u l=0.13u ng=8
xrsink1 detref vdetb gnd gnd sg13_lv_nmos w=4u l=1u ng=2
xrsink2 detref vdetb gnd gnd sg13_lv_nmos w=4u l=1u ng=2
xrhold detref gnd cap_cmim w=8u l=8u
xrclamp detref sleep gnd gnd sg13_lv_nmos w=1u l=0.13u
.ends
