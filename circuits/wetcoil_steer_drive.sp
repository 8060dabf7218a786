.subckt wetcoil_steer_drive gain0 gain1 gain2 gain3 on0 on1 on2 on3 dump0 dump1 dump2 dump3 vcas vlow sleep vdd gnd

* A line rises as soon as its pin asks for it and falls only once a copy of the pin, delayed by an
* RC, agrees. The unit that turns on so starts before its partner turns off, and x always has a path
* for its current. The output stages run between vcas and vlow from gates that swing from gnd to
* vdd, beyond both rails, so no level shifter is needed. Every stage but the delay and its two
* inverters scales with the units on its line, so the four bits switch together.

* bit 0
xpinverse0 inverse0 gain0 vdd vdd sg13_lv_pmos w=2u l=0.13u $ 1 um a unit, so the nor gates of every bit see the same fanout
xninverse0 inverse0 gain0 gnd gnd sg13_lv_nmos w=1u l=0.13u $ 0.5 um a unit
xpdirect0 direct0 inverse0 vdd vdd sg13_lv_pmos w=2u l=0.13u $ as the pin inverter, a fixed size put bit 3 0.3 ns behind bit 0
xndirect0 direct0 inverse0 gnd gnd sg13_lv_nmos w=1u l=0.13u
xrdelay0 inverse0 ramp0 gnd rppd w=0.5u l=18.5u b=0 $ 10 kohm and 0.1 pF, 0.8 to 1.4 ns of overlap
xcdelay0 ramp0 gnd cap_cmim w=8u l=8u
xplate0 late0 ramp0 vdd vdd sg13_lv_pmos w=2u l=0.13u $ one size for all bits, light on the ramp
xnlate0 late0 ramp0 gnd gnd sg13_lv_nmos w=1u l=0.13u
xplateinverse0 lateinverse0 late0 vdd vdd sg13_lv_pmos w=2u l=0.13u $ only times the fall, after the overlap
xnlateinverse0 lateinverse0 late0 gnd gnd sg13_lv_nmos w=1u l=0.13u
xponnor0a onstack0 direct0 vdd vdd sg13_lv_pmos w=3u l=0.13u $ 1.5 um a unit, a series pair into the wide output stage
xponnor0b ondrive0 late0 onstack0 vdd sg13_lv_pmos w=3u l=0.13u
xnonnor0a ondrive0 direct0 gnd gnd sg13_lv_nmos w=1u l=0.13u $ 0.5 um a unit sets the rise of the line, a faster one deepens the dip of a carry
xnonnor0b ondrive0 late0 gnd gnd sg13_lv_nmos w=1u l=0.13u
xpdumpnor0a dumpstack0 inverse0 vdd vdd sg13_lv_pmos w=3u l=0.13u
xpdumpnor0b dumpdrive0 lateinverse0 dumpstack0 vdd sg13_lv_pmos w=3u l=0.13u
xndumpnor0a dumpdrive0 inverse0 gnd gnd sg13_lv_nmos w=1u l=0.13u
xndumpnor0b dumpdrive0 lateinverse0 gnd gnd sg13_lv_nmos w=1u l=0.13u
xpon0 on0 ondrive0 vcas vdd sg13_lv_pmos w=12u l=0.13u ng=3 $ 6 um a unit, about 30 ohm at bit 3, holds the on lines in common mode at rf
xnon0 on0 ondrive0 vlow gnd sg13_lv_nmos w=15u l=0.13u ng=3 $ 7.5 um a unit, about 30 ohm at bit 3 with only vdd less vlow on its gate
xpdump0 dump0 dumpdrive0 vcas vdd sg13_lv_pmos w=12u l=0.13u ng=3
xndump0 dump0 dumpdrive0 vlow gnd sg13_lv_nmos w=15u l=0.13u ng=3

* bit 1
xpinverse1 inverse1 gain1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xninverse1 inverse1 gain1 gnd gnd sg13_lv_nmos w=2u l=0.13u
xpdirect1 direct1 inverse1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xndirect1 direct1 inverse1 gnd gnd sg13_lv_nmos w=2u l=0.13u
xrdelay1 inverse1 ramp1 gnd rppd w=0.5u l=18.5u b=0
xcdelay1 ramp1 gnd cap_cmim w=8u l=8u
xplate1 late1 ramp1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnlate1 late1 ramp1 gnd gnd sg13_lv_nmos w=1u l=0.13u
xplateinverse1 lateinverse1 late1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnlateinverse1 lateinverse1 late1 gnd gnd sg13_lv_nmos w=1u l=0.13u
xponnor1a onstack1 direct1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xponnor1b ondrive1 late1 onstack1 vdd sg13_lv_pmos w=6u l=0.13u ng=2
xnonnor1a ondrive1 direct1 gnd gnd sg13_lv_nmos w=2u l=0.13u
xnonnor1b ondrive1 late1 gnd gnd sg13_lv_nmos w=2u l=0.13u
xpdumpnor1a dumpstack1 inverse1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xpdumpnor1b dumpdrive1 lateinverse1 dumpstack1 vdd sg13_lv_pmos w=6u l=0.13u ng=2
xndumpnor1a dumpdrive1 inverse1 gnd gnd sg13_lv_nmos w=2u l=0.13u
xndumpnor1b dumpdrive1 lateinverse1 gnd gnd sg13_lv_nmos w=2u l=0.13u
xpon1 on1 ondrive1 vcas vdd sg13_lv_pmos w=24u l=0.13u ng=6
xnon1 on1 ondrive1 vlow gnd sg13_lv_nmos w=30u l=0.13u ng=6
xpdump1 dump1 dumpdrive1 vcas vdd sg13_lv_pmos w=24u l=0.13u ng=6
xndump1 dump1 dumpdrive1 vlow gnd sg13_lv_nmos w=30u l=0.13u ng=6

* bit 2
xpinverse2 inverse2 gain2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xninverse2 inverse2 gain2 gnd gnd sg13_lv_nmos w=4u l=0.13u
xpdirect2 direct2 inverse2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xndirect2 direct2 inverse2 gnd gnd sg13_lv_nmos w=4u l=0.13u
xrdelay2 inverse2 ramp2 gnd rppd w=0.5u l=18.5u b=0
xcdelay2 ramp2 gnd cap_cmim w=8u l=8u
xplate2 late2 ramp2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnlate2 late2 ramp2 gnd gnd sg13_lv_nmos w=1u l=0.13u
xplateinverse2 lateinverse2 late2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnlateinverse2 lateinverse2 late2 gnd gnd sg13_lv_nmos w=1u l=0.13u
xponnor2a onstack2 direct2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xponnor2b ondrive2 late2 onstack2 vdd sg13_lv_pmos w=12u l=0.13u ng=4
xnonnor2a ondrive2 direct2 gnd gnd sg13_lv_nmos w=4u l=0.13u
xnonnor2b ondrive2 late2 gnd gnd sg13_lv_nmos w=4u l=0.13u
xpdumpnor2a dumpstack2 inverse2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xpdumpnor2b dumpdrive2 lateinverse2 dumpstack2 vdd sg13_lv_pmos w=12u l=0.13u ng=4
xndumpnor2a dumpdrive2 inverse2 gnd gnd sg13_lv_nmos w=4u l=0.13u
xndumpnor2b dumpdrive2 lateinverse2 gnd gnd sg13_lv_nmos w=4u l=0.13u
xpon2 on2 ondrive2 vcas vdd sg13_lv_pmos w=48u l=0.13u ng=12
xnon2 on2 ondrive2 vlow gnd sg13_lv_nmos w=60u l=0.13u ng=12
xpdump2 dump2 dumpdrive2 vcas vdd sg13_lv_pmos w=48u l=0.13u ng=12
xndump2 dump2 dumpdrive2 vlow gnd sg13_lv_nmos w=60u l=0.13u ng=12

* bit 3
xpinverse3 inverse3 gain3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xninverse3 inverse3 gain3 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2
xpdirect3 direct3 inverse3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xndirect3 direct3 inverse3 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2
xrdelay3 inverse3 ramp3 gnd rppd w=0.5u l=18.5u b=0
xcdelay3 ramp3 gnd cap_cmim w=8u l=8u
xplate3 late3 ramp3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnlate3 late3 ramp3 gnd gnd sg13_lv_nmos w=1u l=0.13u
xplateinverse3 lateinverse3 late3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnlateinverse3 lateinverse3 late3 gnd gnd sg13_lv_nmos w=1u l=0.13u
xponnor3a onstack3 direct3 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
xponnor3b ondrive3 late3 onstack3 vdd sg13_lv_pmos w=24u l=0.13u ng=8
xnonnor3a ondrive3 direct3 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2
xnonnor3b ondrive3 late3 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2
xpdumpnor3a dumpstack3 inverse3 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8
xpdumpnor3b dumpdrive3 lateinverse3 dumpstack3 vdd sg13_lv_pmos w=24u l=0.13u ng=8
xndumpnor3a dumpdrive3 inverse3 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2
xndumpnor3b dumpdrive3 lateinverse3 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2
xpon3 on3 ondrive3 vcas vdd sg13_lv_pmos w=96u l=0.13u ng=24
xnon3 on3 ondrive3 vlow gnd sg13_lv_nmos w=120u l=0.13u ng=24
xpdump3 dump3 dumpdrive3 vcas vdd sg13_lv_pmos w=96u l=0.13u ng=24
xndump3 dump3 dumpdrive3 vlow gnd sg13_lv_nmos w=120u l=0.13u ng=24

* power-down
* The rails fall to gnd in power-down, where no output stage can hold a line, so each line has its own clamp.
xclampon0 on0 sleep gnd gnd sg13_lv_nmos w=1u l=0.13u
xclampon1 on1 sleep gnd gnd sg13_lv_nmos w=1u l=0.13u
xclampon2 on2 sleep gnd gnd sg13_lv_nmos w=1u l=0.13u
xclampon3 on3 sleep gnd gnd sg13_lv_nmos w=1u l=0.13u
xclampdump0 dump0 sleep gnd gnd sg13_lv_nmos w=1u l=0.13u
xclampdump1 dump1 sleep gnd gnd sg13_lv_nmos w=1u l=0.13u
xclampdump2 dump2 sleep gnd gnd sg13_lv_nmos w=1u l=0.13u
xclampdump3 dump3 sleep gnd gnd sg13_lv_nmos w=1u l=0.13u

* rail decoupling
* The lines carry no decoupling of their own. Any capacitor from a line to a node that does not
* follow it is recharged from the rails at every code change, so the output stages alone hold the
* lines in common mode. 9.5 pF a rail keeps the droop of a carry, where all eight lines move and the
* wide stages add their own junction charge, near 60 mV at slow_cold and 80 mV at fast.
xcvcasa vcas gnd cap_cmim w=30u l=30u $ seven of the generator's largest square a rail
xcvcasb vcas gnd cap_cmim w=30u l=30u
xcvcasc vcas gnd cap_cmim w=30u l=30u
xcvcasd vcas gnd cap_cmim w=30u l=30u
xcvcase vcas gnd cap_cmim w=30u l=30u
xcvcasf vcas gnd cap_cmim w=30u l=30u
xcvcasg vcas gnd cap_cmim w=30u l=30u
xcvlowa vlow gnd cap_cmim w=30u l=30u
xcvlowb vlow gnd cap_cmim w=30u l=30u
xcvlowc vlow gnd cap_cmim w=30u l=30u
xcvlowd vlow gnd cap_cmim w=30u l=30u
xcvlowe vlow gnd cap_cmim w=30u l=30u
xcvlowf vlow gnd cap_cmim w=30u l=30u
xcvlowg vlow gnd cap_cmim w=30u l=30u
.ends wetcoil_steer_drive
