.include wetcoil_spiral.sp

.subckt wetcoil vdd gnd inp inn outp outn iref gain0 gain1 gain2 gain3 trim0 trim1 trim2 trim3 en det detref
+ lspread=0

* input and gain core
xinput inp inn gatep gaten vbn sleep gnd wetcoil_input
xcore xp xn gatep gaten gnd wetcoil_core

* steering
xsteer outp outn vdd xp xn on0 on1 on2 on3 dump0 dump1 dump2 dump3 gnd wetcoil_steer
xdrive gain0 gain1 gain2 gain3 on0 on1 on2 on3 dump0 dump1 dump2 dump3 vcas vlow sleep vdd gnd
+ wetcoil_steer_drive

* bias
xbias iref en sleep vbn vcas vlow vmid vdetb vdd gnd wetcoil_bias

* tank
xlp vdd outp gnd wetcoil_spiral lspread={lspread}
xln vdd outn gnd wetcoil_spiral lspread={lspread}
xtrim outp outn trim0 trim1 trim2 trim3 ap0 an0 ap1 an1 ap2 an2 ap3 an3 sw0 sw1 sw2 sw3 vmid vdd gnd
+ wetcoil_trim
xswitch ap0 an0 ap1 an1 ap2 an2 ap3 an3 sw0 sw1 sw2 sw3 gnd wetcoil_trim_switch

* detector and supply
xdet outp outn det detref vdetb sleep vdd gnd wetcoil_detector
xdecap vdd gnd wetcoil_decap

* estimated wire loads of the undrawn routing between cells
* The pair and the array carry their own x and gate wiring in their extraction.
cwop outp gnd 25f
cwon outn gnd 25f
.ends
