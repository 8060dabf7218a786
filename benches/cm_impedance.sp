wetcoil common-mode impedance at the outputs, 4 to 6 GHz, trim codes 0 and 15
.include circuits/wetcoil.sp
.param trimbit=0

* supply and reference
vsup sup 0 {vdd}
lsup sup vddl 1n
rsup vddl vdd 0.5
iref0 vdd iref 100u
riref vdd iref 1meg

* source, quiet
vsrcp srcp 0 0
vsrcn srcn 0 0
rsrcp srcp inp 50
rsrcn srcn inn 50

* gain code 15
vgain gainsrc 0 {vdd}
rg0 gainsrc gain0 100
rg1 gainsrc gain1 100
rg2 gainsrc gain2 100
rg3 gainsrc gain3 100
ren gainsrc en 100

* trim code 0 or 15
vtrim trimsrc 0 {trimbit*vdd}
rt0 trimsrc trim0 100
rt1 trimsrc trim1 100
rt2 trimsrc trim2 100
rt3 trimsrc trim3 100

* class-e load and tester load
cload outp outn 0.3p
rload outp outn 2k
cdet det 0 2p
rdet det 0 100k
cref detref 0 2p
rref detref 0 100k

* equal test currents into both outputs, so v(outp) is the impedance a side
itestp 0 outp dc 0 ac 1
itestn 0 outn dc 0 ac 1

xdut vdd 0 inp inn outp outn iref gain0 gain1 gain2 gain3 trim0 trim1 trim2 trim3 en det detref wetcoil
+ lspread=0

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
