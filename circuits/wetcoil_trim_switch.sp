.subckt wetcoil_trim_switch ap0 an0 ap1 an1 ap2 an2 ap3 an3 sw0 sw1 sw2 sw3 gnd

* bit 0
* unit width sets the msb on-resistance for a cell q above 40
xm0a ap0 sw0 an0 gnd sg13_lv_nmos w=9u l=0.13u ng=3

* bit 1
xm1a ap1 sw1 an1 gnd sg13_lv_nmos w=9u l=0.13u ng=3
xm1b ap1 sw1 an1 gnd sg13_lv_nmos w=9u l=0.13u ng=3

* bit 2
xm2a ap2 sw2 an2 gnd sg13_lv_nmos w=9u l=0.13u ng=3
xm2b ap2 sw2 an2 gnd sg13_lv_nmos w=9u l=0.13u ng=3
xm2c ap2 sw2 an2 gnd sg13_lv_nmos w=9u l=0.13u ng=3
xm2d ap2 sw2 an2 gnd sg13_lv_nmos w=9u l=0.13u ng=3

* bit 3
xm3a ap3 sw3 an3 gnd sg13_lv_nmos w=9u l=0.13u ng=3
xm3b ap3 sw3 an3 gnd sg13_lv_nmos w=9u l=0.13u ng=3
xm3c ap3 sw3 an3 gnd sg13_lv_nmos w=9u l=0.13u ng=3
xm3d ap3 sw3 an3 gnd sg13_lv_nmos w=9u l=0.13u ng=3
xm3e ap3 sw3 an3 gnd sg13_lv_nmos w=9u l=0.13u ng=3
xm3f ap3 sw3 an3 gnd sg13_lv_nmos w=9u l=0.13u ng=3
xm3g ap3 sw3 an3 gnd sg13_lv_nmos w=9u l=0.13u ng=3
xm3h ap3 sw3 an3 gnd sg13_lv_nmos w=9u l=0.13u ng=3
.ends
