.subckt wetcoil_input inp inn gatep gaten vbn sleep gnd

* coupling
* Six 30 um units a side, because the kit's MIM generator stops at 30 um. The top plate goes to the
* gate so that the bottom plate's capacitance to the substrate loads the driven pin, not the gate.
xcpa gatep inp cap_cmim w=30u l=30u $ 8.1 pF against about 0.30 pF and 0.77 mS of gate passes 0.96 at 2.44 GHz
xcpb gatep inp cap_cmim w=30u l=30u
xcpc gatep inp cap_cmim w=30u l=30u
xcpd gatep inp cap_cmim w=30u l=30u
xcpe gatep inp cap_cmim w=30u l=30u
xcpf gatep inp cap_cmim w=30u l=30u
xcna gaten inn cap_cmim w=30u l=30u
xcnb gaten inn cap_cmim w=30u l=30u
xcnc gaten inn cap_cmim w=30u l=30u
xcnd gaten inn cap_cmim w=30u l=30u
xcne gaten inn cap_cmim w=30u l=30u
xcnf gaten inn cap_cmim w=30u l=30u

* gate bias
xrp vbn gatep gnd rppd w=1u l=8u b=0 $ 2.1 kohm against 8.5 pF keeps the 18 ns of the former 5 kohm and 3.7 pF, and its shunt at 2.44 GHz is negligible
xrn vbn gaten gnd rppd w=1u l=8u b=0

* power-down
* The gates are clamped directly, because through the bias resistors the pair would keep its current
* for about 40 ns while the rails fall, and the tank, still ringing at full swing, would take the
* cascodes past 1.5 V drain to source.
xclampp gatep sleep gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 $ about 100 ohm against the 8.5 pF coupling, the pair off within 2 ns
xclampn gaten sleep gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2
.ends wetcoil_input
