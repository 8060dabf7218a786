wetcoil spiral inductance and quality factor at 2.44 GHz
.include circuits/wetcoil_spiral.sp

* one-port drive at a, b at ac ground
iin 0 a dc 0 ac 1
xspiral a 0 0 wetcoil_spiral

.control
set num_threads=1
save v(a)
ac lin 1 2.44g 2.44g
let omega = 2*pi*2.44e9
let l_nh = imag(v(a))/omega*1e9
let q = imag(v(a))/real(v(a))
echo "l_nh = $&l_nh"
echo "q = $&q"
.endc
.end
