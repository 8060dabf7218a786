# writes wetcoil.sym and wetcoil_tb.sch beside this script: tclsh xschem/draw.tcl
set folder [file dirname [file normalize [info script]]]
set header "v {xschem version=3.4.7 file_version=1.2}\nG {}"
set note "written by tclsh xschem/draw.tcl; edit the script, not this file"

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# symbol pins in the order of the subcircuit's ports, with their places
set left {inp -120 inn -100 iref -60 gain0 -20 gain1 0 gain2 20 gain3 40 trim0 80 trim1 100 trim2 120 trim3 140 en 180}
set right {outp -120 outn -100 det 60 detref 80}
set ports {vdd gnd inp inn outp outn iref gain0 gain1 gain2 gain3 trim0 trim1 trim2 trim3 en det detref}
set places [dict create vdd {0 -180 inout} gnd {0 220 inout}]
foreach {name y} $left {
    dict set places $name [list -160 $y in]
}
foreach {name y} $right {
    dict set places $name [list 160 $y out]
}

# symbol
set lines [list $header "K {type=primitive" \
    {format="@spiceprefix@name @pinlist wetcoil lspread=@lspread"} \
    {template="name=x1 spiceprefix=X lspread=0"} "generator=\"$note\"" "}" "V {}" "S {}" "E {}"]
lappend lines "L 4 -120 -150 120 -150 {}" "L 4 120 -150 120 200 {}" "L 4 120 200 -120 200 {}" "L 4 -120 200 -120 -150 {}"
lappend lines "L 4 0 -180 0 -150 {}" "L 4 0 200 0 220 {}"
foreach {name y} $left {
    lappend lines "L 4 -160 $y -120 $y {}"
}
foreach {name y} $right {
    lappend lines "L 4 120 $y 160 $y {}"
}
foreach name $ports {
    lassign [dict get $places $name] x y direction
    lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$name dir=$direction}"
}
lappend lines "T {@name} 125 -175 0 0 0.2 0.2 {}" "T {wetcoil} -45 -20 0 0 0.35 0.35 {}" \
    "T {lspread=@lspread} -45 15 0 0 0.15 0.15 {}" "T {vdd} 5 -145 0 0 0.15 0.15 {}" "T {gnd} 5 180 0 0 0.15 0.15 {}"
foreach {name y} $left {
    lappend lines "T {$name} -115 [expr {$y - 7}] 0 0 0.15 0.15 {}"
}
foreach {name y} $right {
    lappend lines "T {$name} 115 [expr {$y - 7}] 0 1 0.15 0.15 {}"
}
write [file join $folder wetcoil.sym] [join $lines \n]\n

# testbench: every terminal carries a net label, so no wire is drawn
set items {}
proc place {symbol x y properties pins} {
    upvar items items
    lappend items "C {$symbol} $x $y 0 0 {$properties}"
    foreach {dx dy net} $pins {
        lappend items "C {devices/lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 0 {name=l[llength $items] lab=$net}"
    }
}
proc two {top bottom} {
    list 0 -30 $top 0 30 $bottom
}
proc mos {drain gate source bulk} {
    list 20 30 $drain -20 0 $gate 20 -30 $source 20 0 $bulk
}

# supply through the package, source and class-E load
place devices/vsource.sym 0 0 "name=vsupply value=1.2" [two supply 0]
place devices/ind.sym 100 0 "name=lsupply value=1n" [two supply supply_l]
place devices/res.sym 200 0 "name=rsupply value=0.5 m=1" [two supply_l vdd]
place devices/vsource.sym 300 0 {name=vinp value="dc 0 ac 0.5 sin(0 5m 2.44g)"} [two sourcep 0]
place devices/vsource.sym 400 0 {name=vinn value="dc 0 ac 0.5 180 sin(0 -5m 2.44g)"} [two sourcen 0]
place devices/res.sym 500 0 "name=rsourcep value=50 m=1" [two sourcep inp]
place devices/res.sym 600 0 "name=rsourcen value=50 m=1" [two sourcen inn]
place devices/res.sym 700 0 "name=rload value=2k m=1" [two outp outn]
place devices/capa.sym 800 0 "name=cload value=0.3p m=1" [two outp outn]

# reference mirror, codes (gain 15, trim 7) and en
set pmos "l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X"
place sg13g2_pr/sg13_lv_pmos.sym 0 200 "name=refdiode $pmos" [mos refgate refgate supply supply]
place sg13g2_pr/sg13_lv_pmos.sym 150 200 "name=refout $pmos" [mos iref refgate supply supply]
place devices/isource.sym 300 200 {name=irefsink value="dc 100u"} [two refgate 0]
place devices/vsource.sym 400 200 "name=vhigh value=1.2" [two high 0]
set x 500
foreach {pin level} {gain0 high gain1 high gain2 high gain3 high trim0 high trim1 high trim2 high trim3 0 en high} {
    place devices/res.sym $x 200 "name=r$pin value=100 m=1" [two $level $pin]
    incr x 100
}

# tester load
set x 0
foreach pin {det detref} {
    place devices/capa.sym $x 400 "name=c$pin value=2p m=1" [two $pin 0]
    place devices/res.sym [expr {$x + 100}] 400 "name=r$pin value=100k m=1" [two $pin 0]
    incr x 200
}

set pins {}
foreach name $ports {
    lassign [dict get $places $name] dx dy
    lappend pins $dx $dy [expr {$name eq "gnd" ? 0 : $name}]
}
place wetcoil.sym 700 700 "name=xdut spiceprefix=X lspread=0" $pins

# models, the macro's netlists and the analysis
set models "name=models only_toplevel=true\nformat=\"tcleval( @value )\"\nvalue=\"\n"
foreach {file section} {cornerMOSlv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ} {
    append models ".lib \$::MODELS_NGSPICE/$file $section\n"
}
foreach cell {"" _input _core _steer _steer_drive _trim_switch _trim _bias _detector _decap} {
    append models ".include \[file normalize \[xschem get current_dirname\]/../circuits/wetcoil$cell.sp\]\n"
}
append models "\""
lappend items "C {devices/code_shown.sym} 1100 400 0 0 {$models}"
set control "name=control only_toplevel=true\nvalue=\"\n.control\nset num_threads=1\nac lin 1 2.44g 2.44g\n"
append control "let gain = db(mag(v(outp) - v(outn)) / mag(v(inp) - v(inn)))\necho \\\\\"gain_db = \$&gain\\\\\"\n.endc\n\""
lappend items "C {devices/code_shown.sym} 1100 700 0 0 {$control}"
lappend items "T {$note} 0 -120 0 0 0.3 0.3 {}"
write [file join $folder wetcoil_tb.sch] "$header\nK {}\nV {}\nS {}\nE {}\n[join $items \n]\n"
