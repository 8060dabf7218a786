# The outp half lies west of the cell's axis (x = 0) and the outn half is its mirror image to the east.
# Each half holds its own MIM array, so no wire of either output crosses the axis. The bit inverters and
# drivers sit on the axis, and the ap, an and sw ports are on the south edge at the places of the
# wetcoil_trim_switch buses, so that cell can be placed below with the same x.
# Coordinates in um, the ports' lower edge at y = 0.

load wetcoil_trim
select top cell
units microns
snap internal
drc off

# capacitors of circuits/wetcoil_trim.sp
set unit_side 4.35          ;# bank unit, w = l
set bit_units {1 2 4 8}     ;# units a side of bits 0 to 3
set damper_side 9.0         ;# outp (outn) to centre
set tank_side 26.0          ;# tankmid to vdd

# resistors and transistors of circuits/wetcoil_trim.sp
set bias_length {39 19.5 9.8 4.9}
set load_w 4.0
set load_l 9.0
set damper_w 4.0
set damper_l 1.5
set inv_n_w {0.5 1 2 4}
set inv_p_w {1 2 4 8}
set drv_n_w 4
set drv_p_w 4

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# a rectangle and its mirror image about the axis
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# a via cut area centred on (x, y) with its two metals grown around it
proc via {cut lower upper x y {half 0.1} {grow 0.06}} {
    set outer [expr {$half + $grow}]
    rect $lower [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    rect $upper [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a stack of vias from metal2 up to metal4 or to TopMetal1, centred on (x, y)
proc stack {x y top} {
    via via2 metal2 metal3 $x $y
    via via3 metal3 metal4 $x $y
    # pads large enough for the least metal area
    foreach layer {metal2 metal3 metal4} {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    if {$top eq "metal6"} {
        via via4 metal4 metal5 $x $y
        rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        rect metal6 [expr {$x - 0.75}] [expr {$y - 0.75}] [expr {$x + 0.75}] [expr {$y + 0.75}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

# a kit device with its box's lower left corner at (x, y)
proc device {type name x y args} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$type $name {*}$args
}

# Magic leaves EXTBlock out of an rppd's GDS, so each resistor gets it as a mask hint of the top cell:
# its poly, heads included, grown by 0.18 um as the kit's cifout rule means it (values in um).
set extblock {}
proc resistor {name x y w l} {
    global extblock
    device rppd $name $x $y w $w l $l bar 0
    lappend extblock [expr {$x + 0.38}] [expr {$y + 0.38}] [expr {$x + $w + 0.74}] [expr {$y + $l + 1.6}]
}

# generator geometry, from its drawing
set mim_margin 0.6          ;# metal5 bottom plate beyond the MIM
set tm1_inset 0.8           ;# TopMetal1 top plate inside the metal5 plate
set res_halfwidth 0.81      ;# rppd w=0.5: half width of its box, the body on the centre line
set res_pad 0.75            ;# rppd: centre of the lower terminal's metal2 above the box
set res_pad_top 1.23        ;# rppd: centre of the upper terminal's metal2 above l

# floor plan
set unit_plate [expr {$unit_side + 2 * $mim_margin}]
set unit_pitch [expr {$unit_plate + 0.45}]
set tank_plate [expr {$tank_side + 2 * $mim_margin}]
set array_inner [expr {max(15.0, $tank_plate / 2 + 1.4)}]    ;# the arrays' inner edge from the axis
set array_bottom 8.0
set level_y {1.5 2.7 3.9 5.1}     ;# channel tracks of bits 0 to 3, metal3
set level_half 0.25
set track_half 0.3          ;# metal4 tracks under the array
set track_offset {0 -1.6 1.6 -1.6}    ;# bits 0 to 3 from the column's centre, west half
set bias_x {10.4 4.2 6.6 12.8}  ;# bias resistor pair of bits 0 to 3, distance from the axis
set tank_bottom 20.0
set sw_via_y 6.0

# common-centroid order of the units of one half, rows from south, columns from the outer edge
set grid {
    {3 2 3}
    {3 1 3}
    {2 0 2}
    {3 1 3}
    {3 2 3}
}
set counts {0 0 0 0}
foreach row $grid {
    foreach bit $row {
        lset counts $bit [expr {[lindex $counts $bit] + 1}]
    }
}
if {$counts ne $bit_units} {
    error "the grid holds $counts units of bits 0 to 3, bit_units asks for $bit_units"
}
set rows [llength $grid]
set columns [llength [lindex $grid 0]]
set array_outer [expr {$array_inner + ($columns - 1) * $unit_pitch + $unit_plate}]
set array_top [expr {$array_bottom + ($rows - 1) * $unit_pitch + $unit_plate}]

# the switch cell's bus places, bit K centred at 6K - 9
proc bit_centre {bit} {
    return [expr {6.0 * $bit - 9.0}]
}

# MIM arrays
# Every unit's bottom plate drops by via4 onto a metal4 track of its bit under its column.
set reach {}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set bit [lindex $grid $row $column]
        set left [expr {-$array_outer + $column * $unit_pitch}]
        set bottom [expr {$array_bottom + $row * $unit_pitch}]
        set cx [expr {$left + $unit_plate / 2}]
        set cy [expr {$bottom + $unit_plate / 2}]
        foreach side {p n} {
            if {$side eq "p"} {
                set x $left
            } else {
                set x [expr {-$left - $unit_plate}]
            }
            device cap_cmim C${side}${bit}_${row}_${column} $x $bottom w $unit_side l $unit_side
        }
        set tx [expr {$cx + [lindex $track_offset $bit]}]
        foreach dy {-0.35 0.35} {
            via via4 metal4 metal5 $tx [expr {$cy + $dy}]
            via via4 metal4 metal5 [expr {-$tx}] [expr {$cy + $dy}]
        }
        set key "$column $bit"
        if {![dict exists $reach $key] || [dict get $reach $key] < $cy} {
            dict set reach $key $cy
        }
    }
}

# tracks down to the channel, and each bit's westmost track
set westmost {}
dict for {key top} $reach {
    lassign $key column bit
    set tx [expr {-$array_outer + $column * $unit_pitch + $unit_plate / 2 + [lindex $track_offset $bit]}]
    set ly [lindex $level_y $bit]
    both metal4 [expr {$tx - $track_half}] [expr {$ly - $level_half}] [expr {$tx + $track_half}] [expr {$top + 0.6}]
    via via3 metal3 metal4 $tx $ly
    via via3 metal3 metal4 [expr {-$tx}] $ly
    if {![dict exists $westmost $bit] || [dict get $westmost $bit] > $tx} {
        dict set westmost $bit $tx
    }
}

# top plates joined into one TopMetal1 sheet a half
both metal6 [expr {-$array_outer + $tm1_inset}] [expr {$array_bottom + $tm1_inset}] \
    [expr {-$array_inner - $tm1_inset}] [expr {$array_top - $tm1_inset}]

# bias resistors, the ap (an) end at the bottom and open at the top
for {set bit 0} {$bit < 4} {incr bit} {
    set length [lindex $bias_length $bit]
    set x [lindex $bias_x $bit]
    foreach side {p n} sign {-1 1} {
        resistor R${side}$bit [expr {$sign * $x - $res_halfwidth}] $array_bottom 0.5 $length
    }
    # lower end down to the channel by metal4
    set ly [lindex $level_y $bit]
    set py [expr {$array_bottom + $res_pad}]
    foreach sign {-1 1} {
        stack [expr {$sign * $x}] $py metal4
        rect metal4 [expr {$sign * $x - $track_half}] [expr {$ly - $level_half}] [expr {$sign * $x + $track_half}] $py
        via via3 metal3 metal4 [expr {$sign * $x}] $ly
    }
}

# channel tracks and the port drops
for {set bit 0} {$bit < 4} {incr bit} {
    set centre [bit_centre $bit]
    set ly [lindex $level_y $bit]
    set x1 [expr {[dict get $westmost $bit] - $track_half}]
    set ap_x [expr {$centre - 1.55}]
    set an_x [expr {$centre + 1.55}]
    set bias [lindex $bias_x $bit]
    set ap_end [expr {max($ap_x + 0.45, -$bias + $track_half)}]
    set an_end [expr {min($an_x - 0.45, $bias - $track_half)}]
    rect metal3 $x1 [expr {$ly - $level_half}] $ap_end [expr {$ly + $level_half}]
    rect metal3 $an_end [expr {$ly - $level_half}] [expr {-$x1}] [expr {$ly + $level_half}]
    foreach x [list $ap_x $an_x] {
        rect metal2 [expr {$x - 0.45}] 0 [expr {$x + 0.45}] [expr {$ly + 0.3}]
        via via2 metal2 metal3 $x $ly
    }
    rect metal2 [expr {$centre - 0.3}] 0 [expr {$centre + 0.3}] [expr {$sw_via_y + 0.3}]
    via via2 metal2 metal3 $centre $sw_via_y
}

# tank capacitor on the axis, over the bias resistors
device cap_cmim CT [expr {-$tank_plate / 2}] $tank_bottom w $tank_side l $tank_side
set tank_top [expr {$tank_bottom + $tank_plate}]

# damper capacitors and tank load resistors above the arrays
set damper_plate [expr {$damper_side + 2 * $mim_margin}]
set damper_bottom [expr {$array_top + 1.45}]
foreach side {p n} sign {-1 1} {
    if {$sign < 0} {
        set x [expr {-$array_outer}]
    } else {
        set x [expr {$array_outer - $damper_plate}]
    }
    device cap_cmim CD$side $x $damper_bottom w $damper_side l $damper_side
}
set load_x [expr {$array_inner + 3.4}]   ;# centre of the load resistor's body from the axis
set load_box [expr {$load_w + 1.12}]
foreach side {p n} sign {-1 1} {
    resistor RT$side [expr {$sign * $load_x - $load_box / 2}] $damper_bottom $load_w $load_l
}
set load_low [expr {$damper_bottom + $res_pad}]
set load_high [expr {$damper_bottom + $load_l + $res_pad_top}]

# tankmid: the load resistors' lower ends up to TopMetal1 and across to the tank's top plate
foreach sign {-1 1} {
    stack [expr {$sign * $load_x}] $load_low metal6
}
both metal6 [expr {-$load_x - 1.4}] [expr {$array_top + 0.95}] [expr {-$tank_plate / 2 + 1.6}] \
    [expr {$array_top + 0.95 + 3.2}]

# outp: the upper end and the damper's top plate joined to the array's sheet
foreach sign {-1 1} {
    stack [expr {$sign * $load_x}] $load_high metal6
}
set damper_tm_x2 [expr {-$array_outer + $damper_plate - $tm1_inset}]
both metal6 [expr {-$array_outer + $tm1_inset}] [expr {$array_top - $tm1_inset - 0.1}] $damper_tm_x2 \
    [expr {$damper_bottom + $tm1_inset + 0.1}]
both metal6 [expr {-$array_outer + $tm1_inset}] [expr {$load_high - 2.2}] [expr {-$load_x + 1.4}] \
    [expr {$load_high + 0.9}]

# centre: the damper's bottom plates to the damper resistor on the axis by metal4
set centre_y [expr {$damper_bottom + 3.0}]
set damper_res_y [expr {$array_bottom + [lindex $bias_length 0] + 2.2}]
set damper_box [expr {$damper_w + 1.12}]
resistor RD [expr {-$damper_box / 2}] $damper_res_y $damper_w $damper_l
set damper_res_top [expr {$damper_res_y + $damper_l + $res_pad_top}]
set via_x [expr {$array_outer - $damper_plate + 0.6}]
via via4 metal4 metal5 [expr {-$via_x}] $centre_y
via via4 metal4 metal5 $via_x $centre_y
rect metal4 [expr {-$via_x - 0.3}] [expr {$centre_y - 0.3}] [expr {$via_x + 0.3}] [expr {$centre_y + 0.3}]
rect metal4 -0.3 [expr {$centre_y - 0.3}] 0.3 [expr {$damper_res_top + 0.3}]
stack 0 $damper_res_top metal4
# lower end to the resistor's own guard ring, on gnd
rect metal1 -0.4 [expr {$damper_res_y - 0.08}] 0.4 [expr {$damper_res_y + 0.7}]

# the block of inverters and drivers clears the damper resistor and the load resistors
set block_y [expr {max($damper_res_y + 10.8, $damper_bottom + max($load_l + 2.16, $damper_plate) + 7.2)}]

# bit inverters and drivers, one slice a bit, the nmos below and the pmos above their gate contacts
# The generator puts a transistor's gate contact 0.255 um from its drain column, too close for a
# via on either, so each gate line turns west in the gap between the rows to a via of its own.
set gap 1.6
set ptap_y1 [expr {$block_y - 6.6}]
set vmid_y [expr {$block_y - 5.05}]
set ntap_y1 [expr {$block_y + $gap + 9.2}]
set block_x1 -13.6
set block_x2 13.6
for {set bit 0} {$bit < 4} {incr bit} {
    set xs [bit_centre $bit]
    set wn [lindex $inv_n_w $bit]
    set wp [lindex $inv_p_w $bit]
    set common {l 0.13 nf 1 m 1 guard 0 full_metal 1 viasrc 0 viadrn 0 viagate 0}
    device sg13_lv_nmos INVN$bit [expr {$xs - 2.8}] [expr {$block_y - $wn - 0.48}] w $wn topc 1 botc 0 {*}$common
    device sg13_lv_nmos DRVN$bit [expr {$xs - 0.66}] [expr {$block_y - $drv_n_w - 0.48}] w $drv_n_w topc 1 botc 0 {*}$common
    device sg13_lv_pmos INVP$bit [expr {$xs - 3.11}] [expr {$block_y + $gap}] w $wp topc 0 botc 1 {*}$common
    device sg13_lv_pmos DRVP$bit [expr {$xs - 0.97}] [expr {$block_y + $gap}] w $drv_p_w topc 0 botc 1 {*}$common

    set gate_y1 [expr {$block_y - 0.16}]
    set gate_y2 [expr {$block_y + $gap + 0.23}]
    set mid [expr {$block_y + 0.8}]

    # trim: inverter gates, west to a via stack and up by metal3
    set gx [expr {$xs - 2.395}]
    rect metal1 [expr {$gx - 0.13}] $gate_y1 [expr {$gx + 0.13}] $gate_y2
    rect metal1 [expr {$xs - 3.05}] [expr {$mid - 0.15}] $gx [expr {$mid + 0.15}]
    via via1 metal1 metal2 [expr {$xs - 2.9}] $mid
    via via2 metal2 metal3 [expr {$xs - 2.9}] $mid
    rect metal2 [expr {$xs - 3.1}] [expr {$mid - 0.2}] [expr {$xs - 2.7}] [expr {$mid + 0.2}]
    rect metal3 [expr {$xs - 3.15}] [expr {$mid - 0.25}] [expr {$xs - 2.65}] [expr {$ntap_y1 + 2.4}]

    # open: inverter drains to the driver gates, and down to the bias resistors by metal3
    set dx [expr {$xs - 2.14}]
    via via1 metal1 metal2 $dx [expr {$block_y - 0.55}]
    via via1 metal1 metal2 $dx [expr {$block_y + $gap + 0.65}]
    rect metal2 [expr {$dx - 0.13}] [expr {$block_y - 0.7}] [expr {$dx + 0.13}] [expr {$block_y + $gap + 0.8}]
    rect metal2 [expr {$dx - 0.13}] [expr {$mid - 0.2}] [expr {$xs - 1.05}] [expr {$mid + 0.2}]
    set gx [expr {$xs - 0.255}]
    rect metal1 [expr {$gx - 0.13}] $gate_y1 [expr {$gx + 0.13}] $gate_y2
    rect metal1 [expr {$xs - 1.4}] [expr {$mid - 0.15}] $gx [expr {$mid + 0.15}]
    via via1 metal1 metal2 [expr {$xs - 1.2}] $mid
    set ox [expr {$xs - 1.7}]
    via via2 metal2 metal3 $ox $mid
    set length [lindex $bias_length $bit]
    set arch_y [expr {$array_bottom + $length + $res_pad_top}]
    set bias [lindex $bias_x $bit]
    rect metal3 [expr {$ox - 0.25}] [expr {$arch_y - 0.25}] [expr {$ox + 0.25}] [expr {$mid + 0.25}]
    via via2 metal2 metal3 $ox $arch_y
    set arch_x1 [expr {min(-$bias - 0.18, $ox - 0.3)}]
    set arch_x2 [expr {max($bias + 0.18, $ox + 0.3)}]
    rect metal2 $arch_x1 [expr {$arch_y - 0.185}] $arch_x2 [expr {$arch_y + 0.185}]

    # sw: driver drains, down to its port by metal3
    via via1 metal1 metal2 $xs [expr {$block_y - 0.55}]
    via via1 metal1 metal2 $xs [expr {$block_y + $gap + 0.65}]
    rect metal2 [expr {$xs - 0.13}] [expr {$block_y - 0.7}] [expr {$xs + 0.13}] [expr {$block_y + $gap + 0.8}]
    via via2 metal2 metal3 $xs $mid
    rect metal3 [expr {$xs - 0.25}] [expr {$sw_via_y - 0.25}] [expr {$xs + 0.25}] [expr {$mid + 0.25}]

    # sources: inverter nmos to the ptap strip, driver nmos to vmid, pmos to the ntap strip
    set sx [expr {$xs - 2.65}]
    rect metal1 [expr {$sx - 0.13}] [expr {$ptap_y1 + 0.4}] [expr {$sx + 0.13}] [expr {$block_y - $wn - 0.2}]
    set sx [expr {$xs - 0.51}]
    rect metal1 [expr {$sx - 0.13}] [expr {$vmid_y - 0.2}] [expr {$sx + 0.13}] [expr {$block_y - $drv_n_w - 0.2}]
    via via1 metal1 metal2 $sx $vmid_y
    foreach sx [list [expr {$xs - 2.65}] [expr {$xs - 0.51}]] w [list $wp $drv_p_w] {
        rect metal1 [expr {$sx - 0.13}] [expr {$block_y + $gap + $w + 0.2}] [expr {$sx + 0.13}] [expr {$ntap_y1 + 0.4}]
    }
}

# vmid rail and its riser
rect metal2 $block_x1 [expr {$vmid_y - 0.25}] 11.5 [expr {$vmid_y + 0.25}]
via via2 metal2 metal3 11.0 $vmid_y
rect metal3 10.75 [expr {$vmid_y - 0.25}] 11.25 [expr {$ntap_y1 + 2.4}]

# ntap strip in an nwell over the pmos row
rect nwell $block_x1 [expr {$block_y + 1.3}] $block_x2 [expr {$ntap_y1 + 1.2}]
rect nsd [expr {$block_x1 + 0.3}] $ntap_y1 [expr {$block_x2 - 0.3}] [expr {$ntap_y1 + 0.8}]
rect metal1 [expr {$block_x1 + 0.3}] $ntap_y1 [expr {$block_x2 - 0.3}] [expr {$ntap_y1 + 0.8}]
rect nsc [expr {$block_x1 + 0.42}] [expr {$ntap_y1 + 0.12}] [expr {$block_x2 - 0.42}] [expr {$ntap_y1 + 0.68}]

# vdd: the tank's bottom plate up to the ntap strip by metal4, on both sides
set vdd_x 12.9
foreach sign {-1 1} {
    set x [expr {$sign * $vdd_x}]
    set plate_x [expr {$sign * min($vdd_x, $tank_plate / 2 - 0.5)}]
    via via4 metal4 metal5 $plate_x [expr {$tank_top - 0.4}]
    rect metal4 [expr {min($x, $plate_x) - 0.3}] [expr {$tank_top - 0.7}] [expr {max($x, $plate_x) + 0.3}] [expr {$tank_top - 0.1}]
    rect metal4 [expr {$x - 0.3}] [expr {$tank_top - 0.7}] [expr {$x + 0.3}] [expr {$ntap_y1 + 2.4}]
    via via1 metal1 metal2 $x [expr {$ntap_y1 + 0.4}]
    stack $x [expr {$ntap_y1 + 0.4}] metal4
}

# ptap ring on gnd round the cell, and a strip under the nmos row joined to it at both ends
set ring_w 0.8
set ring_x1 [expr {-$array_outer - 1.2 - $ring_w}]
set ring_x2 [expr {$array_outer + 1.2 + $ring_w}]
set ring_y1 [expr {-1.2 - $ring_w}]
set ring_y2 [expr {$ntap_y1 + 2.4 + $ring_w}]
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}
ring_side $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring_w}]
ring_side $ring_x1 [expr {$ring_y2 - $ring_w}] $ring_x2 $ring_y2
ring_side $ring_x1 $ring_y1 [expr {$ring_x1 + $ring_w}] $ring_y2
ring_side [expr {$ring_x2 - $ring_w}] $ring_y1 $ring_x2 $ring_y2
ring_side $ring_x1 $ptap_y1 $ring_x2 [expr {$ptap_y1 + $ring_w}]
# the damper resistor's guard ring up to the strip
rect metal1 -0.4 [expr {$damper_res_y + $damper_l + 1.9}] 0.4 [expr {$ptap_y1 + 0.4}]

# ports, in the schematic's order
set index 1
port_label outp metal6 [expr {-$array_outer + $tm1_inset}] [expr {$damper_bottom + 3}] \
    [expr {-$array_outer + $tm1_inset + 1.64}] [expr {$damper_bottom + 6}] $index
port_label outn metal6 [expr {$array_outer - $tm1_inset - 1.64}] [expr {$damper_bottom + 3}] \
    [expr {$array_outer - $tm1_inset}] [expr {$damper_bottom + 6}] [incr index]
set north [expr {$ntap_y1 + 2.4}]
for {set bit 0} {$bit < 4} {incr bit} {
    set xs [bit_centre $bit]
    port_label trim$bit metal3 [expr {$xs - 3.15}] [expr {$north - 0.5}] [expr {$xs - 2.65}] $north [incr index]
}
for {set bit 0} {$bit < 4} {incr bit} {
    set centre [bit_centre $bit]
    port_label ap$bit metal2 [expr {$centre - 2.0}] 0 [expr {$centre - 1.1}] 0.5 [incr index]
    port_label an$bit metal2 [expr {$centre + 1.1}] 0 [expr {$centre + 2.0}] 0.5 [incr index]
}
for {set bit 0} {$bit < 4} {incr bit} {
    set centre [bit_centre $bit]
    port_label sw$bit metal2 [expr {$centre - 0.3}] 0 [expr {$centre + 0.3}] 0.5 [incr index]
}
port_label vmid metal3 10.75 [expr {$north - 0.5}] 11.25 $north [incr index]
port_label vdd metal4 [expr {$vdd_x - 0.3}] [expr {$north - 0.5}] [expr {$vdd_x + 0.3}] $north [incr index]
port_label gnd metal1 0 $ring_y1 1 [expr {$ring_y1 + $ring_w}] [incr index]

select top cell
property MASKHINTS_EXTBLOCK [join $extblock]
puts "wetcoil_trim box: [box values]"
gds write wetcoil_trim.gds
quit -noprompt
