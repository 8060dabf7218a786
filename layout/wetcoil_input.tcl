# two 3 x 2 arrays of MIM units, p west and n east of the axis, with the bias resistors between them
# Every shape of side n is the shape of side p mirrored about x = 0.
# Coordinates in um, the cell's axis at x = 0 and the gap between the MIM rows at y = 0.

# the EXTBlock workaround of the rppd resistors
source [file join [file dirname [file normalize [info script]]] extblock.tcl]

set resistor_length 8.0
set marker_y [expr {$resistor_length / 2 + 0.61}]
gds_marker extblock.gds rppd_extblock 111 0 -0.68 -$marker_y 0.68 $marker_y
gds readonly true
gds read extblock.gds
gds readonly false

load wetcoil_input
select top cell
units microns
snap internal
drc off

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a rectangle of one side, given for side p (west) and mirrored for side n
proc side_rect {sign layer x1 y1 x2 y2} {
    if {$sign < 0} {
        rect $layer $x1 $y1 $x2 $y2
    } else {
        rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
    }
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# generator geometry (from its drawing); a generator places the lower left corner of its box at the cursor
set mim 30.0            ;# MIM side, the schematic's w and l
set plate 31.2          ;# metal5 bottom plate, 0.6 um round the MIM
set top 29.6            ;# topmetal1 top plate
set pad_y [expr {$resistor_length / 2 + 0.24}]   ;# resistor contact pads, centre from the resistor's centre
set pad_half 0.43

# placement
set inner 10.0          ;# axis to the inner edge of the bottom plates, room for the gate's via stair
set gap 2.0             ;# bottom plate to bottom plate
set unitpitch [expr {$plate + $gap}]
set columns {}
foreach column {0 1 2} {
    lappend columns [expr {$inner + $plate / 2 + $column * $unitpitch}]
}
set rows [list [expr {-$unitpitch / 2}] [expr {$unitpitch / 2}]]
set outer [expr {$inner + 3 * $plate + 2 * $gap}]
set resistor_x 3.0
set resistor_y $pad_y   ;# its lower pad on y = 0, between the MIM rows

# ptap ring, 1.2 um clear of the plates
set ring_w 0.8
set ring_x [expr {$outer + 1.2}]
set ring_y1 [expr {-$unitpitch / 2 - $plate / 2 - 1.2 - $ring_w}]
set ring_y2 [expr {$unitpitch / 2 + $plate / 2 + 1.2 + $ring_w}]

# devices
foreach sign {-1 1} side {p n} {
    set index 0
    foreach x $columns {
        foreach y $rows {
            set x1 [expr {$sign * $x - $plate / 2}]
            set y1 [expr {$y - $plate / 2}]
            box values ${x1}um ${y1}um ${x1}um ${y1}um
            magic::gencell sg13g2::cap_cmim C$side[lindex {a b c d e f} $index] w $mim l $mim guard 0
            incr index
        }
    }
    set x1 [expr {$sign * $resistor_x - 0.5}]
    set y1 [expr {$resistor_y - $resistor_length / 2 - $pad_half}]
    box values ${x1}um ${y1}um ${x1}um ${y1}um
    magic::gencell sg13g2::rppd R$side w 1 l $resistor_length bar 0 guard 0
    box values [expr {$sign * $resistor_x}]um ${resistor_y}um [expr {$sign * $resistor_x}]um ${resistor_y}um
    getcell rppd_extblock child 0 0
}

foreach sign {-1 1} {
    # bottom plates joined across every gap on metal5, top plates on topmetal1
    set x1 [expr {-$outer}]
    set x2 [expr {-$inner}]
    set reach [expr {($plate - $top) / 2}]
    side_rect $sign metal5 $x1 [expr {-$gap / 2}] $x2 [expr {$gap / 2}]
    side_rect $sign metal6 [expr {$x1 + $reach}] -3.0 [expr {$x2 - $reach}] 3.0
    foreach column [lrange $columns 0 end-1] {
        set xmid [expr {-$column - $unitpitch / 2}]
        side_rect $sign metal5 [expr {$xmid - $gap / 2}] [lindex $rows 0] [expr {$xmid + $gap / 2}] [lindex $rows 1]
        side_rect $sign metal6 [expr {$xmid - 3.0}] [lindex $rows 0] [expr {$xmid + 3.0}] [lindex $rows 1]
    }

    # gate: the resistor's lower pad on metal2 out to a stair of vias up to topmetal1
    # The stair lands on its own metal5 island between the axis and the plates, because the metal5
    # strips between the units are the bottom plate, now on the pin.
    set x [expr {-$resistor_x - 1.0}]
    side_rect $sign metal2 [expr {$x - 1.0}] -0.3 [expr {-$resistor_x + $pad_half}] 0.3
    foreach {cut lower upper} {via2 metal2 metal3 via3 metal3 metal4 via4 metal4 metal5 via5 metal5 metal6} {
        side_rect $sign $lower [expr {$x - 1.0}] -0.5 $x 0.5
        side_rect $sign $upper [expr {$x - 1.0}] -0.5 $x 0.5
        side_rect $sign $cut [expr {$x - 0.9}] -0.4 [expr {$x - 0.1}] 0.4
        if {$upper ne "metal6"} {
            side_rect $sign $upper [expr {$x - 2.2}] -0.5 $x 0.5
            set x [expr {$x - 1.2}]
        }
    }
    side_rect $sign metal6 [expr {$x2 - $reach - 1.0}] -1.0 [expr {$x + 0.4}] 1.0
}

# power-down clamps under the resistors, drains up to the gate's metal2, sources and a ptap strip to
# the ring on metal1, gate bars joined across the axis as sleep
set clamp_x 3.0
set clamp_y -4.0
foreach sign {-1 1} {
    set x [expr {$sign * $clamp_x}]
    box values [expr {$x - 0.66}]um [expr {$clamp_y - 2.275}]um [expr {$x - 0.66}]um [expr {$clamp_y - 2.275}]um
    magic::gencell sg13g2::sg13_lv_nmos CLAMP[expr {$sign < 0 ? "P" : "N"}] w 4 l 0.13 nf 2 m 1 guard 0 topc 1 botc 0 \
        full_metal 1 conn_gates 1 gate_ring 0 viasrc 0 viadrn 0 viagate 0
}
foreach sign {-1 1} {
    # drain, the middle column
    side_rect $sign via1 [expr {-$clamp_x - 0.1}] [expr {$clamp_y - 1.5}] [expr {-$clamp_x + 0.1}] [expr {$clamp_y + 1.3}]
    side_rect $sign metal2 [expr {-$clamp_x - 0.3}] [expr {$clamp_y - 1.6}] [expr {-$clamp_x + 0.3}] 0.3
    # sources, the outer columns, onto a bar, the strip and the ring
    foreach column {-0.51 0.51} {
        set cx [expr {-$clamp_x + $column}]
        side_rect $sign metal1 [expr {$cx - 0.13}] [expr {$clamp_y - 2.6}] [expr {$cx + 0.13}] [expr {$clamp_y - 2.0}]
    }
    side_rect $sign metal1 [expr {-$clamp_x - 0.64}] [expr {$clamp_y - 2.9}] [expr {-$clamp_x + 0.64}] [expr {$clamp_y - 2.4}]
    side_rect $sign psd [expr {-$clamp_x - 1.0}] [expr {$clamp_y - 3.9}] [expr {-$clamp_x + 1.0}] [expr {$clamp_y - 3.1}]
    side_rect $sign metal1 [expr {-$clamp_x - 1.0}] [expr {$clamp_y - 3.9}] [expr {-$clamp_x + 1.0}] [expr {$clamp_y - 3.1}]
    side_rect $sign psc [expr {-$clamp_x - 0.88}] [expr {$clamp_y - 3.78}] [expr {-$clamp_x + 0.88}] [expr {$clamp_y - 3.22}]
    side_rect $sign metal1 [expr {-$clamp_x - 0.2}] $ring_y1 [expr {-$clamp_x + 0.2}] [expr {$clamp_y - 2.4}]
}
# sleep: the gate bars joined on metal1, down the axis on metal2 to the south edge
set bar [list [expr {$clamp_y + 2.045}] [expr {$clamp_y + 2.205}]]
rect metal1 [expr {-$clamp_x - 0.51}] [lindex $bar 0] [expr {$clamp_x + 0.51}] [lindex $bar 1]
rect metal1 -0.3 [expr {[lindex $bar 0] - 0.2}] 0.3 [expr {[lindex $bar 1] + 0.3}]
rect via1 -0.1 [expr {[lindex $bar 0] - 0.1}] 0.1 [expr {[lindex $bar 1] + 0.2}]
rect metal2 -0.3 $ring_y1 0.3 [expr {[lindex $bar 1] + 0.3}]

# vbn: the upper pads joined across the axis, and up the axis to the north edge
set vbn_y [expr {$resistor_y + $pad_y}]
rect metal2 [expr {-$resistor_x - $pad_half}] [expr {$vbn_y - 0.3}] [expr {$resistor_x + $pad_half}] [expr {$vbn_y + 0.3}]
rect metal2 -0.3 [expr {$vbn_y - 0.3}] 0.3 $ring_y2

# ptap ring on gnd: p+ diffusion, contacts and metal1
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}
ring_side [expr {-$ring_x - $ring_w}] $ring_y1 [expr {$ring_x + $ring_w}] [expr {$ring_y1 + $ring_w}]
ring_side [expr {-$ring_x - $ring_w}] [expr {$ring_y2 - $ring_w}] [expr {$ring_x + $ring_w}] $ring_y2
ring_side [expr {-$ring_x - $ring_w}] $ring_y1 [expr {-$ring_x}] $ring_y2
ring_side $ring_x $ring_y1 [expr {$ring_x + $ring_w}] $ring_y2

# ports, in the schematic's order
# inputs on the bottom plates at the outer edges, gates on the top plates at the south edge
set west [expr {-$outer}]
set south [expr {[lindex $rows 0] - $top / 2}]
set gate_x [lindex $columns 0]
port_label inp metal5 $west -1.0 [expr {$west + 0.5}] 1.0 1
port_label inn metal5 [expr {-$west - 0.5}] -1.0 [expr {-$west}] 1.0 2
port_label gatep metal6 [expr {-$gate_x - 1.0}] $south [expr {-$gate_x + 1.0}] [expr {$south + 0.3}] 3
port_label gaten metal6 [expr {$gate_x - 1.0}] $south [expr {$gate_x + 1.0}] [expr {$south + 0.3}] 4
port_label vbn metal2 -0.3 [expr {$ring_y2 - 1.0}] 0.3 $ring_y2 5
port_label sleep metal2 -0.3 $ring_y1 0.3 [expr {$ring_y1 + 1.0}] 6
port_label gnd metal1 -1.5 $ring_y1 -0.5 [expr {$ring_y1 + $ring_w}] 7

select top cell
puts "wetcoil_input box: [box values]"
gds write wetcoil_input.gds
quit -noprompt
