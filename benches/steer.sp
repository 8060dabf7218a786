steering array step error at 2.44 GHz, every gain code
* The blocks around the array come from their schematics here, because the array's own configuration
* lists only the array. The macro's configuration replaces them with its own cells.
.include ../circuits/wetcoil_input.sp
.include ../circuits/wetcoil_core.sp
.include ../circuits/wetcoil_steer_drive.sp
.include ../circuits/wetcoil_bias.sp

.param ctank=0.36p

* supply
vsupply vddsource 0 {vdd}
lsupply vddsource vddfeed 1n
rsupply vddfeed vdd 0.5

* differential source, 50 ohm a side
vinp inpsource 0 dc 0 ac 0.5
vinn innsource 0 dc 0 ac 0.5 180
rinp inpsource inp 50
rinn innsource inn 50

* reference current
iiref vddsource iref dc 100u
riref vddsource iref 1meg

* gain code pins, static during the analysis
vgain0 gain0source 0 dc 0
vgain1 gain1source 0 dc 0
vgain2 gain2source 0 dc 0
vgain3 gain3source 0 dc 0
rgain0 gain0source gain0 100
rgain1 gain1source gain1 100
rgain2 gain2source gain2 100
rgain3 gain3source gain3 100

* signal chain
xinput inp inn gatep gaten vbn sleep 0 wetcoil_input
xcore xp xn gatep gaten 0 wetcoil_core
xsteer outp outn vdd xp xn on0 on1 on2 on3 dump0 dump1 dump2 dump3 0 wetcoil_steer
xdrive gain0 gain1 gain2 gain3 on0 on1 on2 on3 dump0 dump1 dump2 dump3 vcas vlow sleep vdd 0 wetcoil_steer_drive
xbias iref vdd sleep vbn vcas vlow vmid vdetb vdd 0 wetcoil_bias

* wire loads of the routing between blocks, as in the top level
cwop outp 0 25f
cwon outn 0 25f

* Lumped tank stand-in with ideal elements. 300 ohm with the 1 kohm a side of the class-E load makes
* 230 ohm a side, the loaded tank of the macro, and ctank brings 3.75 nH with the load and the drawn
* array close to 2.44 GHz.
ltankp vdd outp 3.75n
ltankn vdd outn 3.75n
rtankp vdd outp 300
rtankn vdd outn 300
ctankp outp 0 {ctank}
ctankn outn 0 {ctank}

* class-E gate load
rload outp outn 2k
cload outp outn 0.3p

.control
set num_threads=1
save outp outn inp inn vddsource
op
let supplyvector = v(vddsource)
set supply = "$&supplyvector"

* full scale first, as the reference for every other code
foreach code 15 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8)
  let level0 = bit0*$supply
  let level1 = bit1*$supply
  let level2 = bit2*$supply
  let level3 = bit3*$supply
  alter vgain0 dc = $&level0
  alter vgain1 dc = $&level1
  alter vgain2 dc = $&level2
  alter vgain3 dc = $&level3
  ac lin 1 2.44g 2.44g
  let gain = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  if $?full = 0
    set full = "$&gain"
    set worst = 0
    set least = 100
  else
    if $code > 1
      let increment = gain - $previous
      let lower = $least + (increment lt $least)*(increment - $least)
      set least = "$&lower"
    end
    if $code < 15
      let error = abs(gain - $full - 20*log10($code/15))
      let higher = $worst + (error gt $worst)*(error - $worst)
      set worst = "$&higher"
    end
    set previous = "$&gain"
  end
  echo "code $code gain $&gain"
end

echo "step_error_db = $worst"
echo "min_step_db = $least"
echo "gain15_db = $full"
.endc
.end
