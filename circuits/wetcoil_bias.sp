.subckt wetcoil_bias iref vbn vcas vlow vmid vdetb vdd gnd

* pair bias
* The reference takes vbn from the cascode drain, so its m1 replica runs at the voltage of x.
xrefcas iref vcas xref gnd sg13_lv_nmos w=3u l=0.5u $ 1/40 of the fifteen on units
xref xref iref gnd gnd sg13_lv_nmos w=4u l=0.13u $ 1/40 of m1, 100 uA for 4 mA
xcvbn vbn gnd cap_cmim w=20u l=20u $ 0.6 pF
xrvbn iref vbn gnd rppd w=1u l=8u b=0 $ 2 kohm with the cap keeps gate noise and rf off the reference

* vlow, replica of x
xlowcas vdd vcas vlow gnd sg13_lv_nmos w=1.5u l=0.5u $ 1/80 of the on units
xlow vlow vbn gnd gnd sg13_lv_nmos w=2u l=0.13u $ 1/80 of m1, 50 uA

* vcas
* vcas sits 30 to 70 mV below vdd, where a long diode under a resistor from vdd holds it, so x
* follows the supply and keeps 0.14 V above the pair's saturation voltage at slow. A resistor feeds
* the diode because no current source has the headroom there.
xrcastop vdd vcas gnd rppd w=0.5u l=5u b=0 $ about 2.7 kohm, 10 to 30 uA
xcasdiode vcas vcas gnd gnd sg13_lv_nmos w=1u l=8u $ threshold sets the drop below vdd over process and temperature

* detector sink bias
xdetsink pdet vbn gnd gnd sg13_lv_nmos w=2u l=0.13u $ 1/80 of m1, about 40 uA
xdetdiode pdet pdet vdd vdd sg13_lv_pmos w=4u l=1u
xdetmirror vdetb pdet vdd vdd sg13_lv_pmos w=4u l=1u
xdetref vdetb vdetb gnd gnd sg13_lv_nmos w=4u l=1u ng=2 $ the detector sinks are the same device, 40 uA each

* vmid
xrmidtop vdd vmid gnd rppd w=0.5u l=115u b=0 $ 60 kohm each, 10 uA
xrmidbottom vmid gnd gnd rppd w=0.5u l=115u b=0
xcvmid vmid gnd cap_cmim w=10u l=10u
.ends wetcoil_bias
