.subckt wetcoil_bias iref en sleep vbn vcas vlow vmid vdetb vdd gnd

* power-down
* stop follows en at once and clamps iref, so vbn falls and the pair's gates follow through their
* resistors. sleep, which cuts the other branches and clamps the rails and lines, follows en through an
* RC of 100 ns, because rails that fall while the pair still draws current take x to gnd under a tank
* at full swing. At wake-up the falling stop turns xpfast on, which charges the RC at once, so sleep
* falls within a few ns.
xpstop stop en vdd vdd sg13_lv_pmos w=2u l=0.13u
xnstop stop en gnd gnd sg13_lv_nmos w=1u l=0.13u
xirefclamp iref stop gnd gnd sg13_lv_nmos w=4u l=0.13u $ holds the pin near gnd, about 15 mV if the reference is left on
xrlag en lag gnd rppd w=0.5u l=143.75u b=0 $ 75 kohm and 1.35 pF, sleep about 90 ns after en falls
xclag lag gnd cap_cmim w=30u l=30u
xpfast lag stop vdd vdd sg13_lv_pmos w=2u l=0.13u
xpsleep sleep lag vdd vdd sg13_lv_pmos w=2u l=0.13u
xnsleep sleep lag gnd gnd sg13_lv_nmos w=1u l=0.13u

* pair bias
* The reference takes vbn from the cascode drain, so its m1 replica runs at the voltage of x.
xrefcas iref vcas xref gnd sg13_lv_nmos w=3u l=0.5u $ 1/40 of the fifteen on units
xref xref iref gnd gnd sg13_lv_nmos w=4u l=0.13u $ 1/40 of m1, 100 uA for 4 mA
xcvbna vbn gnd cap_cmim w=28.3u l=28.3u $ 2.4 pF with the next one
xcvbnb vbn gnd cap_cmim w=28.3u l=28.3u
* 500 ohm, because the reference charges the pair's 8 pF coupling caps through it at power-up; with
* 2 kohm the supply current at slow_cold was still 3% short 480 ns after a 20 ns ramp. The 2.4 pF keeps
* the corner of the filter that holds gate noise and rf off the reference near 130 MHz.
xrvbn iref vbn gnd rppd w=1u l=2u b=0

* vlow, replica of x
* The falling gate lines dump their charge here and only the sink takes it away, so the replica
* runs at twice the density of a plain bias branch.
xlowcas vdd vcas vlow gnd sg13_lv_nmos w=3u l=0.5u ng=2 $ 1/40 of the on units, fingers as the 1/80 replica so vlow sits where it did
xlow vlow vbn gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 $ 1/40 of m1, 100 uA, returns vlow after a carry with a time constant of 10 to 12 ns

* vcas
* vcas sits 30 to 80 mV below vdd, where a long diode under a resistor from vdd holds it, so x
* follows the supply and keeps 0.14 V above the pair's saturation voltage at slow. A resistor feeds
* the diode because no current source has the headroom there. The rising gate lines draw their
* charge from vcas, and the branch runs at four times the current that the level alone needs, so that
* vcas recovers from a carry with a time constant of 5 to 8 ns.
xcasswitch castop sleep vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ about 30 ohm, a few mV off vcas
xrcastop castop vcas gnd rppd w=2u l=5u b=0 $ about 0.7 kohm, 45 to 125 uA
xcasclamp vcas sleep gnd gnd sg13_lv_nmos w=2u l=0.13u
xlowclamp vlow sleep gnd gnd sg13_lv_nmos w=2u l=0.13u
xcasdiode vcas vcas gnd gnd sg13_lv_nmos w=4u l=8u $ threshold sets the drop below vdd over process and temperature

* detector sink bias
xdetsink pdet vbn gnd gnd sg13_lv_nmos w=2u l=0.13u $ 1/80 of m1, about 40 uA
xdetdiode pdet pdet vdd vdd sg13_lv_pmos w=4u l=1u
xdetmirror vdetb pdet vdd vdd sg13_lv_pmos w=4u l=1u
xdetref vdetb vdetb gnd gnd sg13_lv_nmos w=4u l=1u ng=2 $ the detector sinks are the same device, 40 uA each
xdetclamp vdetb sleep gnd gnd sg13_lv_nmos w=1u l=0.13u

* vmid
xmidswitch midtop sleep vdd vdd sg13_lv_pmos w=1u l=0.13u
xrmidtop midtop vmid gnd rppd w=0.5u l=115u b=0 $ 60 kohm each, 10 uA
xrmidbottom vmid gnd gnd rppd w=0.5u l=115u b=0
xcvmid vmid gnd cap_cmim w=10u l=10u
.ends wetcoil_bias
