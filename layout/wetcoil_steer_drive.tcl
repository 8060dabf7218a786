# Bit slices 0 to 3 from the west, then the output stages and the line clamps. Every pmos stands in one
# row above a channel of metal3 tracks and every nmos in a row below it, gate bars towards the channel.
# pmos columns reach the tracks on metal2 and nmos columns on metal4, so the two never meet.
# Coordinates in um, the nmos diffusion tops at y = 0 and slice 0 at x = 0.

# the EXTBlock workaround of the rppd resistors: pSD of w=0.5 l=18.5, 0.18 um round the poly
source [file join [file dirname [file normalize [info script]]] extblock.tcl]
gds_marker extblock.gds rppd_extblock 111 0 -0.43 -9.86 0.43 9.86
gds readonly true
gds read extblock.gds
gds readonly false

load wetcoil_steer_drive
select top cell
units microns
snap internal
drc off

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# a cut of 0.2 um centred on (x, y)
proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vias over one area from one metal up to another, each metal grown round the cuts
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

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

proc place {type name x y args} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$type $name {*}$args
}

# channel tracks from the nmos row up, the lines at the width and pitch of the array's gate lines
# A line's row also carries its drive net, west of its output stage.
set rows {}
set y 1.2
foreach name {sleep gain3 gain2 gain1 gain0 dumpstack onstack lateinverse late ramp direct inverse} {
    dict set rows $name [list [expr {$y - 0.2}] [expr {$y + 0.2}]]
    set y [expr {$y + 0.8}]
}
set y [expr {$y + 0.2}]
foreach name {dump3 dump2 dump1 dump0 on3 on2 on1 on0} {
    dict set rows $name [list [expr {$y - 0.4}] [expr {$y + 0.4}]]
    set y [expr {$y + 1.6}]
}
set top_row [lindex [dict get $rows on0] 1]

proc row_of {net} {
    if {[regexp {^(inverse|direct|ramp|late|lateinverse|onstack|dumpstack)[0-3]$} $net -> row]} {
        return $row
    }
    if {[regexp {^(on|dump)drive([0-3])$} $net -> kind bit]} {
        return $kind$bit
    }
    return $net
}

proc row_centre {net} {
    global rows
    lassign [dict get $rows [row_of $net]] y1 y2
    return [expr {($y1 + $y2) / 2}]
}

# where each net lands on its row
set reach {}
proc land {net x} {
    global reach
    dict lappend reach $net $x
}

# rows and rails
set pitch 0.51
set gap 1.2                     ;# last column of one device to the first of the next
set yp [expr {$top_row + 1.0}]  ;# pmos diffusion bottoms
set vcas_rail [list [expr {$yp + 4.5}] [expr {$yp + 7.5}]]
set vdd_strip [list [expr {$yp + 8.1}] [expr {$yp + 8.9}]]
set vlow_rail {-8.5 -5.5}
set gnd_strip {-9.9 -9.1}
set rail_top [dict create vdd [lindex $vdd_strip 0] vcas [lindex $vcas_rail 0]]
set rail_bottom [dict create gnd [lindex $gnd_strip 1] vlow [lindex $vlow_rail 1]]

# pmos column: metal2 down from a via near its channel end
proc pmos_column {x net} {
    global yp
    set row [row_centre $net]
    cut via1 $x [expr {$yp + 0.3}]
    rect metal2 [expr {$x - 0.1}] [expr {$row - 0.15}] [expr {$x + 0.1}] [expr {$yp + 0.45}]
    cut via2 $x $row
    land $net $x
}

# nmos column: a stack to metal4, then up
proc nmos_column {x net} {
    set row [row_centre $net]
    foreach layer {via1 via2 via3} {cut $layer $x -0.3}
    rect metal2 [expr {$x - 0.1}] -0.7 [expr {$x + 0.1}] 0.1
    rect metal3 [expr {$x - 0.1}] -0.7 [expr {$x + 0.1}] 0.1
    rect metal4 [expr {$x - 0.1}] -0.45 [expr {$x + 0.1}] [expr {$row + 0.15}]
    cut via3 $x $row
    land $net $x
}

# A kit device with column 0 at x0, sources on the even columns and drains on the odd ones; returns
# the x of its last column. The gate bar runs on to a via 0.6 um west of column 0, because the
# generator's gate contacts sit too close to the columns for one.
proc mos {type name x0 w nf gate source drain} {
    global yp pitch rail_top rail_bottom
    set common {l 0.13 m 1 guard 0 full_metal 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0}
    set xg [expr {$x0 - 0.6}]
    set row [row_centre $gate]
    if {$type eq "p"} {
        place sg13_lv_pmos $name [expr {$x0 - 0.46}] [expr {$yp - 0.37}] w $w nf $nf topc 0 botc 1 {*}$common
        set yg [expr {$yp - 0.22}]
        rect metal1 $xg [expr {$yp - 0.3}] [expr {$x0 + 0.1}] [expr {$yp - 0.14}]
        rect metal1 [expr {$xg - 0.15}] [expr {$yg - 0.15}] [expr {$xg + 0.15}] [expr {$yg + 0.15}]
        cut via1 $xg $yg
        rect metal2 [expr {$xg - 0.1}] [expr {$row - 0.15}] [expr {$xg + 0.1}] [expr {$yg + 0.15}]
        cut via2 $xg $row
    } else {
        place sg13_lv_nmos $name [expr {$x0 - 0.15}] [expr {-$w - 0.18}] w $w nf $nf topc 1 botc 0 {*}$common
        set yg 0.22
        rect metal1 $xg 0.14 [expr {$x0 + 0.1}] 0.3
        rect metal1 [expr {$xg - 0.15}] [expr {$yg - 0.15}] [expr {$xg + 0.15}] [expr {$yg + 0.15}]
        foreach layer {via1 via2 via3} {cut $layer $xg $yg}
        rect metal2 [expr {$xg - 0.2}] [expr {$yg - 0.2}] [expr {$xg + 0.2}] [expr {$yg + 0.2}]
        rect metal3 [expr {$xg - 0.2}] [expr {$yg - 0.2}] [expr {$xg + 0.2}] [expr {$yg + 0.2}]
        rect metal4 [expr {$xg - 0.1}] [expr {$yg - 0.15}] [expr {$xg + 0.1}] [expr {$row + 0.15}]
        cut via3 $xg $row
    }
    land $gate $xg

    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$x0 + $j * $pitch}]
        set net [expr {$j % 2 ? $drain : $source}]
        if {$type eq "p" && [dict exists $rail_top $net]} {
            rect metal1 [expr {$x - 0.13}] [expr {$yp + $w - 0.1}] [expr {$x + 0.13}] [expr {[dict get $rail_top $net] + 0.1}]
        } elseif {$type eq "n" && [dict exists $rail_bottom $net]} {
            rect metal1 [expr {$x - 0.13}] [expr {[dict get $rail_bottom $net] - 0.1}] [expr {$x + 0.13}] [expr {-$w + 0.1}]
        } elseif {$type eq "p"} {
            pmos_column $x $net
        } else {
            nmos_column $x $net
        }
    }
    return [expr {$x0 + $nf * $pitch}]
}

# devices {name w nf gate source drain} in a row from x0
proc devices {type x0 list} {
    global gap
    foreach device $list {
        set last [mos $type [lindex $device 0] $x0 {*}[lrange $device 1 end]]
        set x0 [expr {$last + $gap}]
    }
    return $last
}

# delay MIMs, in a band over the pmos row
set band [list [expr {$yp + 9.8}] [expr {$yp + 19.0}]]
set band_centre [expr {([lindex $band 0] + [lindex $band 1]) / 2}]
set small_mim 8.0

# bit slices
set rppd_y 9.79                 ;# resistor centre, its ramp end at y = 0.3 below the channel
set x 0.0
for {set bit 0} {$bit < 4} {incr bit} {
    set s [expr {1 << $bit}]

    # delay resistor upright in the channel, inverse at its head
    set xr [expr {$x + 1.0}]
    place rppd RDELAY$bit [expr {$xr - 0.25}] [expr {$rppd_y - 9.68}] w 0.5 l 18.5 bar 0 guard 0
    box values ${xr}um ${rppd_y}um ${xr}um ${rppd_y}um
    getcell rppd_extblock child 0 0
    # The generator's metal2 pads on the resistor's ends are below the least metal2 area, so each
    # runs on into its stub.
    set head [expr {$rppd_y + 9.49}]
    rect metal2 [expr {$xr - 0.6}] [expr {$head - 0.185}] [expr {$xr + 0.18}] [expr {$head + 0.185}]
    set row [row_centre inverse$bit]
    rect metal2 [expr {$xr - 0.6}] [expr {$row - 0.15}] [expr {$xr - 0.4}] [expr {$head + 0.185}]
    cut via2 [expr {$xr - 0.5}] $row
    land inverse$bit [expr {$xr - 0.5}]

    # ramp: from the foot up on metal4, past the pmos row, which has none, to the MIM
    set foot [expr {$rppd_y - 9.49}]
    set xm [expr {$xr + 0.5}]
    foreach layer {via2 via3} {cut $layer $xm $foot}
    rect metal2 [expr {$xr - 0.18}] [expr {$foot - 0.2}] [expr {$xm + 0.2}] [expr {$foot + 0.2}]
    rect metal3 [expr {$xm - 0.2}] [expr {$foot - 0.2}] [expr {$xm + 0.2}] [expr {$foot + 0.2}]
    rect metal4 [expr {$xm - 0.1}] [expr {$foot - 0.15}] [expr {$xm + 0.1}] $band_centre
    cut via3 $xm [row_centre ramp$bit]
    land ramp$bit $xm
    stack metal4 metal6 [expr {$xm - 0.5}] [expr {$band_centre - 0.5}] [expr {$xm + 0.5}] [expr {$band_centre + 0.5}]
    set plate_x [expr {$xm + 1.1}]
    place cap_cmim CDELAY$bit $plate_x [lindex $band 0] w $small_mim l $small_mim guard 0
    rect metal6 [expr {$xm - 0.92}] [expr {$band_centre - 0.92}] [expr {$plate_x + 1.5}] [expr {$band_centre + 0.92}]

    # finger width and fingers of the schematic's devices
    set inverter_p [list [expr {$s < 4 ? 2 * $s : 4}] [expr {$s < 4 ? 1 : $s / 2}]]
    set inverter_n [list [expr {$s < 8 ? $s : 4}] [expr {$s < 8 ? 1 : 2}]]
    set nor_p [list 3 $s]
    set nor_n $inverter_n

    set x0 [expr {$x + 2.9}]
    set last_p [devices p $x0 [list \
        [list PINVERSE$bit {*}$inverter_p gain$bit vdd inverse$bit] \
        [list PDIRECT$bit {*}$inverter_p inverse$bit vdd direct$bit] \
        [list PLATE$bit 2 1 ramp$bit vdd late$bit] \
        [list PLATEINVERSE$bit 2 1 late$bit vdd lateinverse$bit] \
        [list PONNORA$bit {*}$nor_p direct$bit vdd onstack$bit] \
        [list PONNORB$bit {*}$nor_p late$bit onstack$bit ondrive$bit] \
        [list PDUMPNORA$bit {*}$nor_p inverse$bit vdd dumpstack$bit] \
        [list PDUMPNORB$bit {*}$nor_p lateinverse$bit dumpstack$bit dumpdrive$bit]]]
    set last_n [devices n $x0 [list \
        [list NINVERSE$bit {*}$inverter_n gain$bit gnd inverse$bit] \
        [list NDIRECT$bit {*}$inverter_n inverse$bit gnd direct$bit] \
        [list NLATE$bit 1 1 ramp$bit gnd late$bit] \
        [list NLATEINVERSE$bit 1 1 late$bit gnd lateinverse$bit] \
        [list NONNORA$bit {*}$nor_n direct$bit gnd ondrive$bit] \
        [list NONNORB$bit {*}$nor_n late$bit gnd ondrive$bit] \
        [list NDUMPNORA$bit {*}$nor_n inverse$bit gnd dumpdrive$bit] \
        [list NDUMPNORB$bit {*}$nor_n lateinverse$bit gnd dumpdrive$bit]]]
    set x [expr {max($last_p, $last_n) + 0.9}]
}

# output stages, each pmos over its nmos on the same columns
set stage_x1 [expr {$x + 1.1}]
set x0 $stage_x1
for {set bit 0} {$bit < 4} {incr bit} {
    set nf [expr {3 << $bit}]
    foreach kind {on dump} {
        set name [string toupper $kind]$bit
        mos p P$name $x0 4 $nf ${kind}drive$bit vcas $kind$bit
        set last [mos n N$name $x0 5 $nf ${kind}drive$bit vlow $kind$bit]
        set x0 [expr {$last + $gap}]
    }
}
set stage_x2 $last

# line clamps
set x0 [expr {$stage_x2 + 2.0}]
foreach line {on0 on1 on2 on3 dump0 dump1 dump2 dump3} {
    set last [mos n CLAMP[string toupper $line] $x0 1 1 sleep gnd $line]
    set x0 [expr {$last + $gap}]
}

# rail MIMs: four units next to the rail and three beyond
set plate 31.2
set plate_pitch 33.2
set block_x2 [expr {$last + 1.5}]
set block_x1 [expr {$block_x2 - 4 * $plate_pitch + 2.0}]
set ring_w 0.8
set ring_x1 -2.3
set ring_x2 [expr {$block_x2 + 1.2 + $ring_w}]
set vcas_block [expr {[lindex $band 1] + 1.0}]
set vlow_block [expr {[lindex $gnd_strip 0] - 1.2}]
set ring_y2 [expr {$vcas_block + $plate_pitch + $plate + 1.2 + $ring_w}]
set ring_y1 [expr {$vlow_block - $plate_pitch - $plate - 1.2 - $ring_w}]

# rails: metal1 to metal5 and vias over the whole rail, topmetal1 on to the MIMs
foreach net {vcas vlow} {
    if {$net eq "vcas"} {
        lassign $vcas_rail y1 y2
        set far [expr {$vcas_block + 4.0}]
    } else {
        lassign $vlow_rail y1 y2
        set far [expr {$vlow_block - 4.0}]
    }
    set x1 [expr {$stage_x1 - 0.4}]
    set x2 [expr {$stage_x2 + 0.4}]
    foreach layer {metal1 metal2 metal3 metal4 metal5} {rect $layer $x1 $y1 $x2 $y2}
    foreach layer {via1 via2 via3 via4} {
        rect $layer [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
    rect via5 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal6 $x1 [expr {min($y1, $far)}] $x2 [expr {max($y2, $far)}]
}

# rail MIMs, top plates joined on topmetal1 and bottom plates on metal5
foreach net {vcas vlow} sign {1 -1} {
    set units 0
    foreach row {0 1} {
        if {$sign > 0} {
            set y1 [expr {$vcas_block + $row * $plate_pitch}]
        } else {
            set y1 [expr {$vlow_block - $plate - $row * $plate_pitch}]
        }
        set first [expr {$row == 0 ? 0 : 1}]
        for {set column $first} {$column < 4} {incr column} {
            set x1 [expr {$block_x1 + $column * $plate_pitch}]
            place cap_cmim C$net[lindex {a b c d e f g} $units] $x1 $y1 w 30 l 30 guard 0
            incr units
            if {$column > $first} {
                rect metal6 [expr {$x1 - 3.0}] [expr {$y1 + 12.6}] [expr {$x1 + 3.0}] [expr {$y1 + 18.6}]
            }
            if {$row == 1} {
                set xc [expr {$x1 + $plate / 2}]
                set yc [expr {$y1 - $sign * $plate_pitch / 2 + $plate / 2}]
                rect metal6 [expr {$xc - 3.0}] [expr {$yc - 3.0}] [expr {$xc + 3.0}] [expr {$yc + 3.0}]
            }
        }
        rect metal5 [expr {$block_x1 + $first * $plate_pitch}] $y1 $block_x2 [expr {$y1 + $plate}]
    }
    if {$sign > 0} {
        rect metal5 $block_x1 [expr {$vcas_block + $plate - 0.1}] $block_x2 [expr {$vcas_block + $plate_pitch + 0.1}]
        set outer [expr {$vcas_block + $plate_pitch + $plate}]
        rect metal5 [expr {$block_x1 + $plate_pitch}] [expr {$outer - 0.1}] $block_x2 [expr {$ring_y2 - 0.1}]
        stack metal1 metal5 [expr {$block_x1 + $plate_pitch}] [expr {$ring_y2 - 0.6}] [expr {$block_x2 - 0.2}] [expr {$ring_y2 - 0.2}]
    } else {
        rect metal5 $block_x1 [expr {$vlow_block - $plate_pitch - 0.1}] $block_x2 [expr {$vlow_block - $plate + 0.1}]
        set outer [expr {$vlow_block - $plate_pitch - $plate}]
        rect metal5 [expr {$block_x1 + $plate_pitch}] [expr {$ring_y1 + 0.1}] $block_x2 [expr {$outer + 0.1}]
        stack metal1 metal5 [expr {$block_x1 + $plate_pitch}] [expr {$ring_y1 + 0.2}] [expr {$block_x2 - 0.2}] [expr {$ring_y1 + 0.6}]
    }
}

# the delay MIMs' bottom plates join the vcas MIMs' on metal5
rect metal5 0 [expr {[lindex $band 1] - 0.1}] $block_x2 [expr {$vcas_block + 0.1}]

# channel tracks, the port nets out to the cell's edge
foreach net {gain0 gain1 gain2 gain3 sleep} {land $net [expr {$ring_x1 + 0.25}]}
foreach net {on0 on1 on2 on3 dump0 dump1 dump2 dump3} {land $net [expr {$ring_x2 - 0.25}]}
set tracks {}
dict for {net xs} $reach {
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.25}]
    set x2 [expr {[lindex $xs end] + 0.25}]
    lassign [dict get $rows [row_of $net]] y1 y2
    rect metal3 $x1 $y1 $x2 $y2
    dict lappend tracks [row_of $net] [list $x1 $x2 $net]
}
# two nets on one row must leave a gap
dict for {row spans} $tracks {
    set spans [lsort -real -index 0 $spans]
    for {set i 1} {$i < [llength $spans]} {incr i} {
        lassign [lindex $spans [expr {$i - 1}]] - end before
        lassign [lindex $spans $i] start - after
        if {$start - $end < 0.3} {
            error "row $row: $before and $after are [expr {$start - $end}] um apart"
        }
    }
}

# nwell over the pmos row, tied to vdd by the ntap strip
set well_x2 [expr {$ring_x2 - $ring_w - 1.5}]
rect nwell 0 [expr {$yp - 0.6}] $well_x2 [expr {[lindex $vdd_strip 1] + 0.5}]
lassign $vdd_strip y1 y2
rect nsd 0.3 $y1 [expr {$well_x2 - 0.3}] $y2
rect metal1 0.3 $y1 [expr {$well_x2 - 0.3}] $y2
rect nsc 0.42 [expr {$y1 + 0.12}] [expr {$well_x2 - 0.42}] [expr {$y2 - 0.12}]

# ptap ring and the strip under the nmos row, on gnd
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}
ring_side $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring_w}]
ring_side $ring_x1 [expr {$ring_y2 - $ring_w}] $ring_x2 $ring_y2
ring_side $ring_x1 $ring_y1 [expr {$ring_x1 + $ring_w}] $ring_y2
ring_side [expr {$ring_x2 - $ring_w}] $ring_y1 $ring_x2 $ring_y2
ring_side $ring_x1 [lindex $gnd_strip 0] $ring_x2 [lindex $gnd_strip 1]

# ports, in the schematic's order
set index 1
foreach net {gain0 gain1 gain2 gain3} {
    lassign [dict get $rows $net] y1 y2
    port_label $net metal3 $ring_x1 $y1 [expr {$ring_x1 + 1.0}] $y2 $index
    incr index
}
foreach net {on0 on1 on2 on3 dump0 dump1 dump2 dump3} {
    lassign [dict get $rows $net] y1 y2
    port_label $net metal3 [expr {$ring_x2 - 1.0}] $y1 $ring_x2 $y2 $index
    incr index
}
lassign $vcas_rail y1 y2
port_label vcas metal6 [expr {$stage_x2 - 1.6}] $y1 [expr {$stage_x2 + 0.4}] $y2 $index
lassign $vlow_rail y1 y2
port_label vlow metal6 [expr {$stage_x2 - 1.6}] $y1 [expr {$stage_x2 + 0.4}] $y2 [incr index]
lassign [dict get $rows sleep] y1 y2
port_label sleep metal3 $ring_x1 $y1 [expr {$ring_x1 + 1.0}] $y2 [incr index]
lassign $vdd_strip y1 y2
port_label vdd metal1 0.3 $y1 1.3 $y2 [incr index]
port_label gnd metal1 $ring_x1 $ring_y1 [expr {$ring_x1 + 1.0}] [expr {$ring_y1 + $ring_w}] [incr index]

select top cell
puts "wetcoil_steer_drive box: [box values]"
gds write wetcoil_steer_drive.gds
quit -noprompt
