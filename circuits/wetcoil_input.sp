.subckt wetcoil_input inp inn gatep gaten vbn gnd

* coupling
xcp inp gatep cap_cmim w=47u l=47u $ 3.3 pF against about 0.17 pF of gate keeps the loss near 0.95
xcn inn gaten cap_cmim w=47u l=47u

* gate bias
xrp vbn gatep gnd rppd w=1u l=19u b=0 $ 5 kohm, far above the 50 ohm source and quick to charge the coupling cap at power-up
xrn vbn gaten gnd rppd w=1u l=19u b=0
.ends wetcoil_input
