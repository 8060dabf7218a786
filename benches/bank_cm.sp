wetcoil_trim common-mode impedance at the outputs, 4 to 6 GHz, trim codes 0 and 15
* The bank, its switches and a lumped tank alone. Each output returns to vdd through 3.53 nH with
* 3.36 ohm in series, the spiral's Q of 16.1 at 2.44 GHz. vdd is held directly, as the macro's decap
* holds it at these frequencies.
.include ../circuits/wetcoil_trim_switch.sp
.param trimbit=0

* supply
vsupply vdd 0 {vdd}
vmidsource vmid 0 {vdd/2}

* tank stand-in, a side
ltankp vdd tankp 3.53n
rtankp tankp outp 3.36
ltankn vdd tankn 3.53n
rtankn tankn outn 3.36

* class-e load
cload outp outn 0.3p
rload outp outn 2k

* trim code 0 or 15
vtrim trimsource 0 {trimbit*vdd}
rtrim0 trimsource trim0 100
rtrim1 trimsource trim1 100
rtrim2 trimsource trim2 100
rtrim3 trimsource trim3 100

* equal test currents into both outputs, so v(outp) is the impedance a side
itestp 0 outp dc 0 ac 1
itestn 0 outn dc 0 ac 1

xbank outp outn trim0 trim1 trim2 trim3 ap0 an0 ap1 an1 ap2 an2 ap3 an3 sw0 sw1 sw2 sw3 vmid vdd 0
+ wetcoil_trim
xswitch ap0 an0 ap1 an1 ap2 an2 ap3 an3 sw0 sw1 sw2 sw3 0 wetcoil_trim_switch

.control
set num_threads=1
save outp outn

alterparam trimbit=0
reset
ac lin 201 4g 6g
let zpeak = vecmax(abs(v(outp)))
let znpeak = vecmax(abs(v(outn)))
let zcode0 = zpeak
if znpeak > zpeak
  let zcode0 = znpeak
end

alterparam trimbit=1
reset
ac lin 201 4g 6g
let zpeak = vecmax(abs(v(outp)))
let znpeak = vecmax(abs(v(outn)))
let zcode15 = zpeak
if znpeak > zpeak
  let zcode15 = znpeak
end

let zworst = ac1.zcode0
if zcode15 > zworst
  let zworst = zcode15
end
echo "zcm_code0_ohm = $&ac1.zcode0"
echo "zcm_code15_ohm = $&zcode15"
echo "zcm_max_ohm = $&zworst"
.endc
.end
