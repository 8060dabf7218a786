.subckt wetcoil_steer_drive gain0 gain1 gain2 gain3 on0 on1 on2 on3 dump0 dump1 dump2 dump3 vcas vlow vdd gnd

* The dump driver follows the pin and the out driver follows dump. Both have a strong pull-up and a weak
* pull-down, so a unit turns on faster than its partner turns off and x keeps a path for its current.

* bit 0
xpdump0 dump0 gain0 vcas vdd sg13_lv_pmos w=2u l=0.13u $ fast turn-on
xndump0 dump0 gain0 vlow gnd sg13_lv_nmos w=0.5u l=0.5u $ slow turn-off
xpon0 on0 dump0 vcas vdd sg13_lv_pmos w=4u l=0.13u $ fast turn-on, low impedance on the cascode gates
xnon0 on0 dump0 vlow gnd sg13_lv_nmos w=0.5u l=0.5u $ slow turn-off

* bit 1
xpdump1 dump1 gain1 vcas vdd sg13_lv_pmos w=2u l=0.13u
xndump1 dump1 gain1 vlow gnd sg13_lv_nmos w=0.5u l=0.5u
xpon1 on1 dump1 vcas vdd sg13_lv_pmos w=4u l=0.13u
xnon1 on1 dump1 vlow gnd sg13_lv_nmos w=0.5u l=0.5u

* bit 2
xpdump2 dump2 gain2 vcas vdd sg13_lv_pmos w=2u l=0.13u
xndump2 dump2 gain2 vlow gnd sg13_lv_nmos w=0.5u l=0.5u
xpon2 on2 dump2 vcas vdd sg13_lv_pmos w=4u l=0.13u
xnon2 on2 dump2 vlow gnd sg13_lv_nmos w=0.5u l=0.5u

* bit 3
xpdump3 dump3 gain3 vcas vdd sg13_lv_pmos w=2u l=0.13u
xndump3 dump3 gain3 vlow gnd sg13_lv_nmos w=0.5u l=0.5u
xpon3 on3 dump3 vcas vdd sg13_lv_pmos w=4u l=0.13u
xnon3 on3 dump3 vlow gnd sg13_lv_nmos w=0.5u l=0.5u

* gate line decoupling
* Each line is shared by the two sides and so is a virtual ground for the differential signal only.
* Left to its driver it floats in common mode, and the cascodes then give the input a negative
* common-mode resistance near 0.9 GHz. 2 pF a line holds the common-mode stability factor above 1.
xcon0 on0 gnd cap_cmim w=36.5u l=36.5u
xcon1 on1 gnd cap_cmim w=36.5u l=36.5u
xcon2 on2 gnd cap_cmim w=36.5u l=36.5u
xcon3 on3 gnd cap_cmim w=36.5u l=36.5u
xcdump0 dump0 gnd cap_cmim w=36.5u l=36.5u
xcdump1 dump1 gnd cap_cmim w=36.5u l=36.5u
xcdump2 dump2 gnd cap_cmim w=36.5u l=36.5u
xcdump3 dump3 gnd cap_cmim w=36.5u l=36.5u

* rail decoupling
xcvcas vcas gnd cap_cmim w=30u l=30u $ 1.35 pF holds the cascode gates against the switching charge
xcvlow vlow gnd cap_cmim w=30u l=30u
.ends wetcoil_steer_drive
