.subckt wetcoil_steer outp outn vdd xp xn on0 on1 on2 on3 dump0 dump1 dump2 dump3 gnd

* out units, p side
xoutp0a outp on0 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2 $ long unit keeps the code-dependent output conductance small, short enough to keep x unloaded
xoutp1a outp on1 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutp1b outp on1 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutp2a outp on2 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutp2b outp on2 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutp2c outp on2 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutp2d outp on2 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutp3a outp on3 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutp3b outp on3 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutp3c outp on3 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutp3d outp on3 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutp3e outp on3 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutp3f outp on3 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutp3g outp on3 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutp3h outp on3 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2

* dump units, p side
xdumpp0a vdd dump0 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2 $ same as the out unit, so x sees one impedance at every code
xdumpp1a vdd dump1 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpp1b vdd dump1 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpp2a vdd dump2 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpp2b vdd dump2 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpp2c vdd dump2 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpp2d vdd dump2 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpp3a vdd dump3 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpp3b vdd dump3 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpp3c vdd dump3 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpp3d vdd dump3 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpp3e vdd dump3 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpp3f vdd dump3 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpp3g vdd dump3 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpp3h vdd dump3 xp gnd sg13_lv_nmos w=8u l=0.5u ng=2

* out units, n side
xoutn0a outn on0 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutn1a outn on1 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutn1b outn on1 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutn2a outn on2 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutn2b outn on2 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutn2c outn on2 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutn2d outn on2 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutn3a outn on3 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutn3b outn on3 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutn3c outn on3 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutn3d outn on3 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutn3e outn on3 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutn3f outn on3 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutn3g outn on3 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xoutn3h outn on3 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2

* dump units, n side
xdumpn0a vdd dump0 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpn1a vdd dump1 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpn1b vdd dump1 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpn2a vdd dump2 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpn2b vdd dump2 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpn2c vdd dump2 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpn2d vdd dump2 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpn3a vdd dump3 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpn3b vdd dump3 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpn3c vdd dump3 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpn3d vdd dump3 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpn3e vdd dump3 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpn3f vdd dump3 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpn3g vdd dump3 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
xdumpn3h vdd dump3 xn gnd sg13_lv_nmos w=8u l=0.5u ng=2
.ends wetcoil_steer
