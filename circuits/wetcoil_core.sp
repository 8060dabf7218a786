.subckt wetcoil_core xp xn gatep gaten gnd

* m1, drain xp
xm1a xp gatep gnd gnd sg13_lv_nmos w=40u l=0.13u ng=10 $ 4 x 40u gives 35 mS at 4 mA with vdsat near 0.19 V
xm1b xp gatep gnd gnd sg13_lv_nmos w=40u l=0.13u ng=10
xm1c xp gatep gnd gnd sg13_lv_nmos w=40u l=0.13u ng=10
xm1d xp gatep gnd gnd sg13_lv_nmos w=40u l=0.13u ng=10

* m2, drain xn
xm2a xn gaten gnd gnd sg13_lv_nmos w=40u l=0.13u ng=10 $ same as m1
xm2b xn gaten gnd gnd sg13_lv_nmos w=40u l=0.13u ng=10
xm2c xn gaten gnd gnd sg13_lv_nmos w=40u l=0.13u ng=10
xm2d xn gaten gnd gnd sg13_lv_nmos w=40u l=0.13u ng=10

* end dummies
xdummy1 gnd gnd gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 $ two fingers at each end of the row
xdummy2 gnd gnd gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2
.ends wetcoil_core
