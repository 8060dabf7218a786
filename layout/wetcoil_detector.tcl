# followers and replica in one row (dummy fp rfp rfn fn dummy), the sinks in a row below it (dummy sink1
# rsink1 rsink2 sink2 dummy), coupling and shunt MIMs outside the rows, the bias string and its MIM above,
# the hold MIMs below, the divider switch under the string's foot and the clamps between the strip and the
# hold MIMs. Every shape of the outp and outn paths on side n is that of side p mirrored about x = 0.
# Coordinates in um, the follower row's centre at the origin.

# the EXTBlock workaround of the rppd resistors
source [file join [file dirname [file normalize [info script]]] extblock.tcl]

# pSD of the generator's rppd, 0.5 um wide: 0.18 um round the poly
gds_marker extblock_string.gds rppd_extblock_string 111 0 -0.43 -20.11 0.43 20.11
gds_marker extblock_gate.gds rppd_extblock_gate 111 0 -0.43 -10.36 0.43 10.36
gds readonly true
gds read extblock_string.gds
gds read extblock_gate.gds
gds readonly false

load wetcoil_detector
select top cell
units microns
snap internal
drc off

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a rectangle of side p (west), and its mirror image on side n
proc both_sides {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# vias from one metal up to another over one area, each metal grown round the cuts
set metals {metal1 metal2 metal3 metal4 metal5 metal6}
set cuts {via1 via2 via3 via4 via5}
proc stack {lower upper x1 y1 x2 y2} {
    global metals cuts
    set first [lsearch $metals $lower]
    set last [lsearch $metals $upper]
    for {set i $first} {$i <= $last} {incr i} {
        set grow [expr {[lindex $metals $i] eq "metal6" ? 0.42 : 0.1}]
        rect [lindex $metals $i] [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    for {set i $first} {$i < $last} {incr i} {
        rect [lindex $cuts $i] $x1 $y1 $x2 $y2
    }
}

proc both_stacks {lower upper x1 y1 x2 y2} {
    stack $lower $upper $x1 $y1 $x2 $y2
    stack $lower $upper [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# a generator device centred on (x, y); a generator puts the lower left corner of its box at the cursor
proc place {device name x y halfwidth halfheight args} {
    set x1 [expr {$x - $halfwidth}]
    set y1 [expr {$y - $halfheight}]
    box values ${x1}um ${y1}um ${x1}um ${y1}um
    magic::gencell sg13g2::$device $name {*}$args
}

proc nmos {name x y w l nf halfwidth halfheight bar {device sg13_lv_nmos}} {
    set top [expr {$bar eq "top"}]
    place $device $name $x $y $halfwidth $halfheight w $w l $l nf $nf m 1 guard 0 topc $top \
        botc [expr {!$top}] full_metal 1 conn_gates 1 gate_ring 0 viasrc 0 viadrn 0 viagate 0
}

proc mim {name x y side} {
    set half [expr {$side / 2 + 0.6}]
    place cap_cmim $name $x $y $half $half w $side l $side guard 0
}

proc rppd {name x y length marker} {
    place rppd $name $x $y 0.25 [expr {$length / 2 + 0.43}] w 0.5 l $length bar 0 guard 0
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $marker child 0 0
}

# follower row: 2.5 um fingers, gate bar on top (from the generator's drawing)
set pitch 0.51
set follower_pitch 5.38
set follower_half 2.19
set follower_dummy_half 0.66
set follower_bar {1.295 1.455}
set followers [list fp -1.5 rfp -0.5 rfn 0.5 fn 1.5]
set follower_dummy [expr {1.5 * $follower_pitch + $follower_half + 1.0 + $follower_dummy_half}]

# sink row: 1 um gates, two fingers, gate bar below
set sink_y -4.9
set sink_pitch 4.06
set sink_half 1.53
set sink_column 1.38
set sink_top [expr {$sink_y + 1.025}]
set sink_bottom [expr {$sink_y - 0.835}]
set sink_bar [list [expr {$sink_y - 1.205}] [expr {$sink_y - 1.045}]]
set sinks [list sink1 -1.5 rsink1 -0.5 rsink2 0.5 sink2 1.5]
set sink_dummy [expr {1.5 * $sink_pitch + 2 * $sink_half + 1.0}]

# buses (metal2)
set track {2.4 3.0}
set det_bus {-2.4 -1.8}
set detref_bus {-3.3 -2.7}
set vdetb_bus {-7.3 -6.8}
set vdd_strap {-1.275 -0.25}
set source_strap {0.05 1.085}

# coupling paths of side p, mirrored for side n
set coupling_x -19.0
set coupling_y 2.7
set junction_x -13.0
set shunt_x -12.5
set shunt_y 9.5
set gate_resistor_x -6.0

# bias string and its MIM above the rows, hold MIMs below
set string_bottom 7.5
set string_top 46.98
set string_x {-4 -2 0 2 4}
set bias_x -3.0
set bias_mim_y 60.1
set hold_x 6.0
set hold_y -15.8
set hold_riser 4.06

# divider switch under the foot of rb1, its drain column on x = -4, and its ntap; sleep runs from its
# gate east to the axis and down on metal4 to the clamps, which sit between the strip and the hold MIMs
set switch_y 4.2
set ntap {-2.0 4.5 -1.2 5.6}
set vdd_riser -1.6
set sleep_line {3.45 4.05}
set clamp_y -10.17
set clamp_line {-10.9 -10.4}

# ptap ring and strip
set ring_w 0.8
set ring_x 24.0
set ring_y1 -22.4
set ring_y2 72.7
set strip {-8.2 -7.6}

# devices
foreach {name place} $followers {
    nmos [string toupper $name] [expr {$place * $follower_pitch}] 0 2.5 0.13 8 $follower_half 1.525 top
}
nmos FDUMMY1 -$follower_dummy 0 2.5 0.13 2 $follower_dummy_half 1.525 top
nmos FDUMMY2 $follower_dummy 0 2.5 0.13 2 $follower_dummy_half 1.525 top
foreach {name place} $sinks {
    nmos [string toupper $name] [expr {$place * $sink_pitch}] $sink_y 2.0 1.0 2 $sink_half 1.275 bottom
}
nmos SDUMMY1 -$sink_dummy $sink_y 2.0 1.0 2 $sink_half 1.275 bottom
nmos SDUMMY2 $sink_dummy $sink_y 2.0 1.0 2 $sink_half 1.275 bottom
nmos BIASSWITCH -3.745 [expr {$switch_y + 0.775}] 1.0 0.13 1 0.715 0.775 bottom sg13_lv_pmos
nmos CLAMP -3.805 [expr {$clamp_y + 0.775}] 1.0 0.13 1 0.405 0.775 bottom
nmos RCLAMP 3.805 [expr {$clamp_y + 0.775}] 1.0 0.13 1 0.405 0.775 bottom

mim CCP $coupling_x $coupling_y 5.8
mim CCN [expr {-$coupling_x}] $coupling_y 5.8
mim CSP $shunt_x $shunt_y 3.6
mim CSN [expr {-$shunt_x}] $shunt_y 3.6
mim CBIAS 0 $bias_mim_y 20.0
mim HOLD -$hold_x $hold_y 8.0
mim RHOLD $hold_x $hold_y 8.0

set gate_resistor_y [expr {[lindex $track 0] + 0.3 + 9.99}]
rppd RGP $gate_resistor_x $gate_resistor_y 19.5 rppd_extblock_gate
rppd RGN [expr {-$gate_resistor_x}] $gate_resistor_y 19.5 rppd_extblock_gate
set string_y [expr {($string_bottom + $string_top) / 2}]
foreach x $string_x index {1 2 3 4 5} {
    rppd RB$index $x $string_y 39.0 rppd_extblock_string
}

# followers: sources (odd columns) on the upper strap, drains (even columns) on the vdd strap
foreach {name place} $followers {
    set x [expr {$place * $follower_pitch}]
    set left [expr {$x - 4 * $pitch}]
    rect metal2 [expr {$left + $pitch - 0.2}] [lindex $source_strap 0] [expr {$left + 7 * $pitch + 0.2}] [lindex $source_strap 1]
    for {set k 0} {$k <= 8} {incr k} {
        set cx [expr {$left + $k * $pitch}]
        if {$k % 2} {
            rect via1 [expr {$cx - 0.1}] 0.15 [expr {$cx + 0.1}] 0.985
        } else {
            rect via1 [expr {$cx - 0.1}] -1.175 [expr {$cx + 0.1}] -0.35
        }
    }
    # riser on metal3 from the source strap down to det or detref
    if {[string match r* $name]} {set bus $detref_bus} else {set bus $det_bus}
    rect via2 [expr {$x - 0.35}] 0.15 [expr {$x + 0.35}] 0.985
    rect metal3 [expr {$x - 0.45}] [lindex $bus 0] [expr {$x + 0.45}] [lindex $source_strap 1]
    rect via2 [expr {$x - 0.35}] [expr {[lindex $bus 0] + 0.1}] [expr {$x + 0.35}] [expr {[lindex $bus 1] - 0.1}]
    # gate stub up to the track
    rect metal1 [expr {$x - 0.25}] [lindex $follower_bar 1] [expr {$x + 0.25}] [lindex $track 1]
    rect via1 [expr {$x - 0.15}] [expr {[lindex $track 0] + 0.1}] [expr {$x + 0.15}] [expr {[lindex $track 1] - 0.1}]
}
set row_end [expr {1.5 * $follower_pitch + $follower_half}]
rect metal2 -$row_end [lindex $vdd_strap 0] $row_end [lindex $vdd_strap 1]

# follower dummies: columns up onto the gate bar, the bar out to the ring
foreach sign {-1 1} {
    set x [expr {$sign * $follower_dummy}]
    foreach k {-1 0 1} {
        set cx [expr {$x + $k * $pitch}]
        rect metal1 [expr {$cx - 0.13}] 0.9 [expr {$cx + 0.13}] [lindex $follower_bar 1]
    }
}
both_sides metal1 -$ring_x [lindex $follower_bar 0] [expr {-$follower_dummy + 0.3}] [lindex $follower_bar 1]

# sinks: drain (middle column) up to det or detref, sources on the gnd strap, gate down to vdetb
foreach {name place} $sinks {
    set x [expr {$place * $sink_pitch}]
    if {[string match r* $name]} {set bus $detref_bus} else {set bus $det_bus}
    rect metal1 [expr {$x - 0.15}] $sink_top [expr {$x + 0.15}] [lindex $bus 1]
    rect via1 [expr {$x - 0.1}] [expr {[lindex $bus 0] + 0.1}] [expr {$x + 0.1}] [expr {[lindex $bus 1] - 0.1}]
    foreach k {-1 1} {
        set cx [expr {$x + $k * $sink_column}]
        rect via1 [expr {$cx - 0.1}] [expr {$sink_bottom + 0.1}] [expr {$cx + 0.1}] [expr {$sink_y - 0.05}]
    }
    rect metal1 [expr {$x - 0.25}] [lindex $vdetb_bus 0] [expr {$x + 0.25}] [lindex $sink_bar 0]
    rect via1 [expr {$x - 0.15}] [expr {[lindex $vdetb_bus 0] + 0.1}] [expr {$x + 0.15}] [expr {[lindex $vdetb_bus 1] - 0.1}]
}
foreach sign {-1 1} {
    set x [expr {$sign * $sink_dummy}]
    foreach k {-1 0 1} {
        set cx [expr {$x + $k * $sink_column}]
        rect metal1 [expr {$cx - 0.13}] [lindex $sink_bar 0] [expr {$cx + 0.13}] $sink_bottom
        rect via1 [expr {$cx - 0.1}] [expr {$sink_bottom + 0.1}] [expr {$cx + 0.1}] [expr {$sink_y - 0.05}]
    }
}
# gnd strap across the sink row onto the ring at both ends
rect metal2 [expr {-$ring_x - $ring_w + 0.05}] $sink_bottom [expr {$ring_x + $ring_w - 0.05}] [expr {$sink_y + 0.05}]
both_sides via1 [expr {-$ring_x - $ring_w + 0.2}] [expr {$sink_bottom + 0.1}] [expr {-$ring_x - 0.2}] [expr {$sink_y - 0.05}]

# buses
set follower_x [expr {1.5 * $follower_pitch + 0.5}]
rect metal2 -$follower_x [lindex $det_bus 0] $follower_x [lindex $det_bus 1]
rect metal2 [expr {-$hold_riser - 0.5}] [lindex $detref_bus 0] [expr {$hold_riser + 0.5}] [lindex $detref_bus 1]
set sink_x [expr {1.5 * $sink_pitch + 0.5}]
rect metal2 -$sink_x [lindex $vdetb_bus 0] $sink_x [lindex $vdetb_bus 1]
set bias_track [expr {0.5 * $follower_pitch + 0.7}]
rect metal2 -$bias_track [lindex $track 0] $bias_track [lindex $track 1]
both_sides metal2 [expr {$junction_x - 0.6}] [lindex $track 0] [expr {$gate_resistor_x + 0.4}] [lindex $track 1]

# coupling path: the coupling MIM's bottom plate out to a junction, up to the shunt MIM's top plate
set junction [list [expr {$junction_x - 0.5}] [expr {$coupling_y - 0.5}] [expr {$junction_x + 0.5}] [expr {$coupling_y + 0.5}]]
both_sides metal5 [expr {$coupling_x + 3.5}] [expr {$coupling_y - 1.0}] [expr {$junction_x + 1.0}] [expr {$coupling_y + 1.0}]
both_stacks metal2 metal6 {*}$junction
both_sides metal6 [expr {$junction_x - 0.92}] [expr {$coupling_y - 0.92}] [expr {$junction_x + 0.92}] [expr {$shunt_y - 1.5}]
# shunt MIM's bottom plate out to the ring
both_sides metal5 [expr {-$ring_x - $ring_w}] [expr {$shunt_y - 0.5}] [expr {$shunt_x - 2.4}] [expr {$shunt_y + 0.5}]
both_stacks metal1 metal5 [expr {-$ring_x - 0.65}] [expr {$shunt_y - 0.3}] [expr {-$ring_x - 0.15}] [expr {$shunt_y + 0.3}]

# bias string: links on metal2, vdd at the foot of rb1, gnd at the head of rb5
foreach {a b y} [list 1 2 $string_top 2 3 $string_bottom 3 4 $string_top 4 5 $string_bottom] {
    set xa [lindex $string_x [expr {$a - 1}]]
    set xb [lindex $string_x [expr {$b - 1}]]
    rect metal2 [expr {$xa - 0.18}] [expr {$y - 0.3}] [expr {$xb + 0.18}] [expr {$y + 0.3}]
}

# divider switch: drain (west column) up to the foot of rb1, source (east column) and ntap on vdd, which
# rises on metal3 from the strap
set switch_column [expr {$switch_y + 0.44}]
rect via1 -4.1 [expr {$switch_y + 1.0}] -3.9 [expr {$switch_y + 1.2}]
rect metal2 -4.2 [expr {$switch_y + 0.9}] -3.8 $string_bottom
rect metal1 -3.62 [expr {$switch_column + 0.16}] [lindex $ntap 0] [expr {$switch_column + 0.66}]
rect nwell -4.46 [expr {$switch_y + 0.06}] -0.96 [expr {$switch_y + 1.68}]
rect nsd {*}$ntap
rect metal1 {*}$ntap
rect nsc [expr {[lindex $ntap 0] + 0.12}] [expr {[lindex $ntap 1] + 0.12}] [expr {[lindex $ntap 2] - 0.12}] [expr {[lindex $ntap 3] - 0.12}]
stack metal1 metal3 [expr {$vdd_riser - 0.1}] 4.95 [expr {$vdd_riser + 0.1}] 5.15
rect metal3 [expr {$vdd_riser - 0.3}] [lindex $vdd_strap 0] [expr {$vdd_riser + 0.3}] 5.25
rect via2 [expr {$vdd_riser - 0.2}] [expr {[lindex $vdd_strap 0] + 0.15}] [expr {$vdd_riser + 0.2}] [expr {[lindex $vdd_strap 1] - 0.15}]

# sleep: the switch gate down to a metal2 line, east to the axis, down on metal4 to the clamps' line
rect metal1 -4.0 [expr {[lindex $sleep_line 0] + 0.05}] -3.49 [expr {$switch_y + 0.23}]
rect via1 -3.845 [expr {[lindex $sleep_line 0] + 0.2}] -3.645 [expr {[lindex $sleep_line 1] - 0.2}]
rect metal2 -4.0 [lindex $sleep_line 0] 0.3 [lindex $sleep_line 1]
stack metal2 metal4 -0.2 [expr {[lindex $sleep_line 0] + 0.1}] 0.2 [expr {[lindex $sleep_line 1] - 0.1}]
stack metal2 metal4 -0.2 [expr {[lindex $clamp_line 0] + 0.1}] 0.2 [expr {[lindex $clamp_line 1] - 0.1}]
rect metal4 -0.25 [lindex $clamp_line 0] 0.25 [lindex $sleep_line 1]
rect metal2 -4.06 [lindex $clamp_line 0] 4.06 [lindex $clamp_line 1]

# clamps: drains (outer columns) onto the hold risers, sources up to the strip, gates down to sleep
foreach sign {-1 1} {
    set drain [expr {$sign * $hold_riser}]
    set source [expr {$sign * 3.55}]
    set gate [expr {$sign * 3.805}]
    rect via1 [expr {$drain - 0.1}] [expr {$clamp_y + 0.7}] [expr {$drain + 0.1}] [expr {$clamp_y + 0.9}]
    rect metal2 [expr {$drain - 0.2}] [expr {$clamp_y + 0.6}] [expr {$drain + 0.2}] [expr {$clamp_y + 1.0}]
    rect via2 [expr {$drain - 0.1}] [expr {$clamp_y + 0.7}] [expr {$drain + 0.1}] [expr {$clamp_y + 0.9}]
    rect metal1 [expr {$source - 0.13}] [expr {$clamp_y + 0.44}] [expr {$source + 0.13}] [lindex $strip 1]
    rect metal1 [expr {$gate - 0.255}] [expr {[lindex $clamp_line 0] + 0.05}] [expr {$gate + 0.255}] [expr {$clamp_y + 0.23}]
    rect via1 [expr {$gate - 0.1}] [expr {[lindex $clamp_line 0] + 0.15}] [expr {$gate + 0.1}] [expr {[lindex $clamp_line 1] - 0.15}]
}

# bias: metal4 from the track up the string to the bias MIM, across to both gate resistors
stack metal2 metal4 [expr {$bias_x - 0.2}] [expr {[lindex $track 0] + 0.1}] [expr {$bias_x + 0.2}] [expr {[lindex $track 1] - 0.1}]
stack metal2 metal4 [expr {$bias_x - 0.2}] [expr {$string_top - 0.2}] [expr {$bias_x + 0.2}] [expr {$string_top + 0.2}]
rect metal4 [expr {$bias_x - 0.3}] [lindex $track 0] [expr {$bias_x + 0.3}] [expr {$string_top + 1.6}]
set gate_resistor_top [expr {$gate_resistor_y + 9.99}]
both_stacks metal2 metal4 [expr {$gate_resistor_x - 0.2}] [expr {$gate_resistor_top - 0.2}] [expr {$gate_resistor_x + 0.2}] [expr {$gate_resistor_top + 0.2}]
rect metal4 [expr {$gate_resistor_x - 0.3}] [expr {$gate_resistor_top - 0.3}] [expr {-$gate_resistor_x + 0.3}] [expr {$gate_resistor_top + 0.3}]
set plate_bottom [expr {$bias_mim_y - 10.6}]
stack metal4 metal6 [expr {$bias_x - 0.5}] [expr {$string_top + 0.5}] [expr {$bias_x + 0.5}] [expr {$string_top + 1.5}]
rect metal6 [expr {$bias_x - 1.0}] [expr {$string_top + 0.5}] [expr {$bias_x + 1.0}] [expr {$plate_bottom + 1.0}]

# gnd: the head of rb5 onto the bias MIM's bottom plate, the plate up to the ring
set gnd_x [lindex $string_x 4]
stack metal2 metal5 [expr {$gnd_x - 0.2}] [expr {$string_top - 0.2}] [expr {$gnd_x + 0.2}] [expr {$string_top + 0.2}]
rect metal5 [expr {$gnd_x - 1.0}] [expr {$string_top - 0.3}] [expr {$gnd_x + 1.0}] $plate_bottom
rect metal5 -1.0 [expr {$bias_mim_y + 10.6}] 1.0 $ring_y2
stack metal1 metal5 -0.5 [expr {$ring_y2 - 0.65}] 0.5 [expr {$ring_y2 - 0.15}]

# hold MIMs: det and detref down to the top plates, the bottom plates down to the ring
set hold_top [expr {$hold_y + 4.6}]
both_sides metal3 [expr {-$hold_riser - 0.3}] [expr {$hold_top + 1.2}] [expr {-$hold_riser + 0.3}] [lindex $det_bus 1]
set hold_riser_bus [list -$hold_riser $det_bus $hold_riser $detref_bus]
foreach {x bus} $hold_riser_bus {
    rect via2 [expr {$x - 0.2}] [expr {[lindex $bus 0] + 0.15}] [expr {$x + 0.2}] [expr {[lindex $bus 1] - 0.15}]
    stack metal3 metal6 [expr {$x - 0.5}] [expr {$hold_top + 1.3}] [expr {$x + 0.5}] [expr {$hold_top + 2.3}]
    rect metal6 [expr {$x - 1.0}] [expr {$hold_top - 1.2}] [expr {$x + 1.0}] [expr {$hold_top + 2.4}]
}
both_sides metal5 [expr {-$hold_x - 1.0}] $ring_y1 [expr {-$hold_x + 1.0}] [expr {$hold_y - 4.6}]
both_stacks metal1 metal5 [expr {-$hold_x - 0.5}] [expr {$ring_y1 + 0.15}] [expr {-$hold_x + 0.5}] [expr {$ring_y1 + 0.65}]

# ptap ring and strip on gnd: p+ diffusion, contacts and metal1
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}
set outer [expr {$ring_x + $ring_w}]
ring_side -$outer $ring_y1 $outer [expr {$ring_y1 + $ring_w}]
ring_side -$outer [expr {$ring_y2 - $ring_w}] $outer $ring_y2
ring_side -$outer $ring_y1 -$ring_x $ring_y2
ring_side $ring_x $ring_y1 $outer $ring_y2
ring_side -$ring_x [lindex $strip 0] $ring_x [lindex $strip 1]

# ports, in the schematic's order
set plate_x [expr {$coupling_x - 2.7}]
port_label outp metal6 $plate_x [expr {$coupling_y - 0.5}] [expr {$plate_x + 1.0}] [expr {$coupling_y + 0.5}] 1
port_label outn metal6 [expr {-$plate_x - 1.0}] [expr {$coupling_y - 0.5}] [expr {-$plate_x}] [expr {$coupling_y + 0.5}] 2
port_label det metal2 -1.0 [lindex $det_bus 0] 1.0 [lindex $det_bus 1] 3
port_label detref metal2 -1.0 [lindex $detref_bus 0] 1.0 [lindex $detref_bus 1] 4
port_label vdetb metal2 -1.0 [lindex $vdetb_bus 0] 1.0 [lindex $vdetb_bus 1] 5
port_label sleep metal4 -0.25 [lindex $clamp_line 0] 0.25 [lindex $clamp_line 1] 6
port_label vdd metal2 -1.0 [lindex $vdd_strap 0] 1.0 [lindex $vdd_strap 1] 7
port_label gnd metal1 -$outer $ring_y1 [expr {-$outer + 1.0}] [expr {$ring_y1 + $ring_w}] 8

select top cell
puts "wetcoil_detector box: [box values]"
gds write wetcoil_detector.gds
quit -noprompt
