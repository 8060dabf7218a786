# Two rows of transistors face one channel of metal2 tracks, the reference and its replicas below it and
# their cascodes, the pmos and the clamps above it. The vbn MIMs stand over the rows, the vmid divider
# and its MIM beside them. Coordinates in um, the ring's lower left corner at the origin.

# the EXTBlock workaround of the rppd resistors
source [file join [file dirname [file normalize [info script]]] extblock.tcl]

# pSD of each generator rppd: 0.18 um round the poly
gds_marker extblock_divider.gds rppd_extblock_divider 111 0 -0.43 -14.985 0.43 14.985
gds_marker extblock_castop.gds rppd_extblock_castop 111 0 -1.18 -3.11 1.18 3.11
gds_marker extblock_vbn.gds rppd_extblock_vbn 111 0 -0.68 -1.61 0.68 1.61
gds readonly true
gds read extblock_divider.gds
gds read extblock_castop.gds
gds read extblock_vbn.gds
gds readonly false

load wetcoil_bias
select top cell
units microns
snap internal
drc off

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

# generator transistor, box corner at (x, y)
proc mos {type name x y w l nf bar} {
    set top [expr {$bar eq "top"}]
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$type $name w $w l $l nf $nf m 1 guard 0 topc $top botc [expr {!$top}] \
        full_metal 1 conn_gates 1 gate_ring 0 viasrc 0 viadrn 0 viagate 0
}

# centre of diffusion column k
proc column {type x l k} {
    set edge [expr {$type eq "sg13_lv_pmos" ? 0.46 : 0.15}]
    return [expr {$x + $edge + $k * ($l + 0.38)}]
}

# an rppd centred on (x, y), with its EXTBlock marker
proc resistor {name x y w l marker} {
    set x1 [expr {$x - $w / 2}]
    set y1 [expr {$y - $l / 2 - 0.43}]
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x1] [format %.3fum $y1]
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $marker child 0 0
}

# via stack, each metal a pad round the cuts
set metals {metal1 metal2 metal3 metal4 metal5 metal6}
set cuts {via1 via2 via3 via4 via5}
proc stack {lower upper x y {half 0.1}} {
    global metals cuts
    set first [lsearch $metals $lower]
    set last [lsearch $metals $upper]
    for {set i $first} {$i <= $last} {incr i} {
        set pad [expr {[lindex $metals $i] eq "metal6" ? $half + 0.42 : max($half + 0.1, 0.2)}]
        rect [lindex $metals $i] [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    for {set i $first} {$i < $last} {incr i} {
        set cut [expr {[lindex $cuts $i] eq "via5" ? 0.4 : $half}]
        rect [lindex $cuts $i] [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
}

# channel tracks, drawn at the end over the x of their connections
set lower_tracks {vbn iref xref vlow pdet vdetb vcas}
set upper_tracks {iref xref vlow pdet vdetb vcas castop midtop sleep en stop lag gnd}
set reach {}

proc track_y {half net} {
    global ${half}_tracks track_base
    return [expr {[dict get $track_base $half] + 0.8 * [lsearch [set ${half}_tracks] $net]}]
}

proc note {half net x} {
    global reach
    dict lappend reach "$half $net" $x
}

# metal2 at (x, y) up to metal3 and down to its track
proc head {half net x y} {
    set track [track_y $half $net]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.13}] [expr {min($y, $track) - 0.15}] [expr {$x + 0.13}] [expr {max($y, $track) + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
    note $half $net $x
}

# diffusion column to its track
proc riser {half net x y} {
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    head $half $net $x $y
}

# gate bar edge at height y to its track
proc gate {half net x y} {
    set track [track_y $half $net]
    rect metal1 [expr {$x - 0.15}] [expr {min($y, $track - 0.15)}] [expr {$x + 0.15}] [expr {max($y, $track + 0.15)}]
    rect via1 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
    note $half $net $x
}

# ring and channel
set ring_w 0.8
set ring_x 96.0
set ring_y 95.6
set lower_top 6.55
dict set track_base lower [expr {$lower_top + 1.0}]
dict set track_base upper [expr {[track_y lower vcas] + 1.2}]
set upper_bottom [expr {[track_y upper gnd] + 1.0}]
set rail [list [expr {$upper_bottom + 5.0}] [expr {$upper_bottom + 5.8}]]
set strip [list [expr {[lindex $rail 1] + 0.9}] [expr {[lindex $rail 1] + 1.7}]]

# lower row, gate bars on top
# name type x w l nf, column nets, gate net (gnd runs to the ring, - is a dummy)
set lower_row {
    LDUMMY1   sg13_lv_nmos 2.0   4 0.13 1 {- -}        -
    REF       sg13_lv_nmos 3.81  4 0.13 1 {gnd xref}   iref
    LOW       sg13_lv_nmos 5.62  2 0.13 2 {gnd vlow gnd} vbn
    LDUMMY2   sg13_lv_nmos 7.94  2 0.13 1 {- -}        -
    DETSINK   sg13_lv_nmos 10.15 2 0.13 1 {gnd pdet}   vbn
    DETREF    sg13_lv_nmos 12.16 2 1    2 {gnd vdetb gnd} vdetb
    CASDIODE  sg13_lv_nmos 16.42 4 8    1 {gnd vcas}   vcas
}
foreach {name type x w l nf nets gate_net} $lower_row {
    set y [expr {$lower_top - $w - 0.55}]
    mos $type $name $x $y $w $l $nf top
    set bar [expr {$lower_top - 0.23}]
    foreach net $nets k [lsearch -all $nets *] {
        set cx [column $type $x $l $k]
        if {$net eq "-"} {
            # dummy shorted onto the ring
            rect metal1 [expr {$cx - 0.13}] $ring_w [expr {$cx + 0.13}] [expr {$lower_top - 0.07}]
        } elseif {$net eq "gnd"} {
            rect metal1 [expr {$cx - 0.13}] $ring_w [expr {$cx + 0.13}] [expr {$y + 0.5}]
        } else {
            riser lower $net $cx [expr {$lower_top - 0.74}]
        }
    }
    if {$gate_net ne "-"} {
        gate lower $gate_net [expr {([column $type $x $l 0] + [column $type $x $l $nf]) / 2}] $bar
    }
}

# vbn resistor, iref at the foot
set rvbn_x 27.0
set rvbn_y [expr {$lower_top - 1.43}]
resistor RVBN $rvbn_x $rvbn_y 1.0 2.0 rppd_extblock_vbn
head lower iref [expr {$rvbn_x + 0.25}] [expr {$rvbn_y - 1.24}]
head lower vbn [expr {$rvbn_x - 0.25}] [expr {$rvbn_y + 1.24}]

# upper row, gate bars below
set upper_row {
    REFCAS    sg13_lv_nmos 3.625 3   0.5  1 {xref iref}    vcas
    LOWCAS    sg13_lv_nmos 5.25  1.5 0.5  2 {vdd vlow vdd}  vcas
    UDUMMY2   sg13_lv_nmos 7.755 1.5 0.5  1 {- -}          -
    DETDIODE  sg13_lv_pmos 10.0  4   1    1 {vdd pdet}     pdet
    DETMIRROR sg13_lv_pmos 12.7  4   1    1 {vdd vdetb}    pdet
    PSLEEP    sg13_lv_pmos 17.23 2   0.13 1 {vdd sleep}    lag
    MIDSWITCH sg13_lv_pmos 19.06 1   0.13 1 {vdd midtop}   sleep
    CASSWITCH sg13_lv_pmos 20.89 4   0.13 4 {vdd castop vdd castop vdd} sleep
    CASCLAMP  sg13_lv_nmos 30.2  2   0.13 1 {gnd vcas}     sleep
    LOWCLAMP  sg13_lv_nmos 34.4  2   0.13 1 {gnd vlow}     sleep
    IREFCLAMP sg13_lv_nmos 37.0  4   0.13 1 {gnd iref}     stop
    DETCLAMP  sg13_lv_nmos 39.6  1   0.13 1 {gnd vdetb}    sleep
    NSLEEP    sg13_lv_nmos 42.2  1   0.13 1 {gnd sleep}    lag
    NSTOP     sg13_lv_nmos 44.2  1   0.13 1 {gnd stop}     en
    PSTOP     sg13_lv_pmos 46.5  2   0.13 1 {vdd stop}     en
    PFAST     sg13_lv_pmos 48.33 2   0.13 1 {vdd lag}      stop
}
foreach {name type x w l nf nets gate_net} $upper_row {
    mos $type $name $x $upper_bottom $w $l $nf bottom
    set top [expr {$upper_bottom + $w + 0.3}]
    foreach net $nets k [lsearch -all $nets *] {
        set cx [column $type $x $l $k]
        if {$net eq "vdd"} {
            rect metal1 [expr {$cx - 0.13}] [expr {$top - 0.2}] [expr {$cx + 0.13}] [lindex $rail 0]
        } elseif {$net eq "gnd"} {
            rect metal1 [expr {$cx - 0.13}] [expr {$top - 0.2}] [expr {$cx + 0.13}] [lindex $strip 0]
        } elseif {$net eq "-"} {
            rect metal1 [expr {$cx - 0.13}] [expr {$top - 0.5}] [expr {$cx + 0.13}] $top
        } else {
            riser upper $net $cx [expr {$upper_bottom + 0.74}]
        }
    }
    set cx [expr {([column $type $x $l 0] + [column $type $x $l $nf]) / 2}]
    gate upper [expr {$gate_net eq "-" ? "gnd" : $gate_net}] $cx [expr {$upper_bottom + 0.23}]
}

# upper dummies on gnd
set x [column sg13_lv_nmos 7.755 0.5 0]
rect metal1 [expr {$x - 0.13}] [expr {$upper_bottom + 1.5}] [expr {$x + 1.01}] [expr {$upper_bottom + 1.8}]
riser upper gnd $x [expr {$upper_bottom + 0.74}]
mos sg13_lv_nmos UDUMMY1 1.815 $upper_bottom 3 0.5 1 bottom
rect metal1 $ring_w [expr {$upper_bottom + 3.0}] [expr {[column sg13_lv_nmos 1.815 0.5 1] + 0.13}] [expr {$upper_bottom + 3.3}]
rect metal1 $ring_w [expr {$upper_bottom + 0.07}] [column sg13_lv_nmos 1.815 0.5 0] [expr {$upper_bottom + 0.23}]

# vcas feed resistor, castop at the foot
set rcas_x 26.23
set rcas_y [expr {$upper_bottom + 2.93}]
resistor RCASTOP $rcas_x $rcas_y 2.0 5.0 rppd_extblock_castop
head upper castop [expr {$rcas_x - 0.5}] [expr {$rcas_y - 2.74}]
head upper vcas [expr {$rcas_x + 0.5}] [expr {$rcas_y + 2.74}]

# pmos n-well, ntap under the vdd rail
set well [list 10.0 [expr {$upper_bottom + 0.06}] 23.85 [expr {[lindex $rail 1] + 0.3}]]
rect nwell {*}$well
rect nsd 10.3 [lindex $rail 0] 23.55 [lindex $rail 1]
rect nsc 10.42 [expr {[lindex $rail 0] + 0.12}] 23.43 [expr {[lindex $rail 1] - 0.12}]
rect metal1 [expr {[column sg13_lv_nmos 5.25 0.5 0] - 0.13}] [lindex $rail 0] 23.55 [lindex $rail 1]

# n-well of the stop inverter and the fast charge, its rail joined to the first one on metal5
set well [list 46.5 [expr {$upper_bottom + 0.06}] 49.76 [expr {[lindex $rail 1] + 0.3}]]
rect nwell {*}$well
rect nsd 46.8 [lindex $rail 0] 49.46 [lindex $rail 1]
rect nsc 46.92 [expr {[lindex $rail 0] + 0.12}] 49.34 [expr {[lindex $rail 1] - 0.12}]
rect metal1 46.8 [lindex $rail 0] 49.46 [lindex $rail 1]
set y [expr {([lindex $rail 0] + [lindex $rail 1]) / 2}]
stack metal1 metal5 22.8 $y
stack metal1 metal5 48.0 $y
rect metal5 22.6 [expr {$y - 0.3}] 48.2 [expr {$y + 0.3}]

# jumpers between the halves
foreach {net x} {iref 29.3 xref 31.9 vlow 36.1 pdet 38.7 vdetb 41.3 vcas 43.9} {
    set low [track_y lower $net]
    set high [track_y upper $net]
    stack metal2 metal4 $x $low
    stack metal2 metal4 $x $high
    rect metal4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    note lower $net $x
    note upper $net $x
}

# vbn MIMs, bottom plates to the west ring
set mim_x 2.0
set mim_y [expr {[lindex $strip 1] + 1.45}]
set mim_plate 29.5
foreach name {CVBNA CVBNB} index {0 1} {
    set y [expr {$mim_y + $index * ($mim_plate + 1.5)}]
    box values [format %.3fum $mim_x] [format %.3fum $y] [format %.3fum $mim_x] [format %.3fum $y]
    magic::gencell sg13g2::cap_cmim $name w 28.3 l 28.3 guard 0
}
set gap_y [expr {$mim_y + $mim_plate}]
rect metal5 [expr {$mim_x + 10.0}] [expr {$gap_y - 0.5}] [expr {$mim_x + 12.0}] [expr {$gap_y + 2.0}]
rect metal6 [expr {$mim_x + 13.0}] [expr {$gap_y - 1.5}] [expr {$mim_x + 16.5}] [expr {$gap_y + 3.0}]
foreach y [list [expr {$mim_y + 10.0}] [expr {$gap_y + 11.5}]] {
    rect metal5 0.2 $y [expr {$mim_x + 1.0}] [expr {$y + 2.0}]
    stack metal1 metal5 0.4 [expr {$y + 1.0}]
}

# vbn up to the top plates
set vbn_x 28.3
set vbn_y [track_y lower vbn]
stack metal2 metal4 $vbn_x $vbn_y
stack metal4 metal6 $vbn_x $vbn_y 0.4
rect metal6 [expr {$vbn_x - 0.9}] [expr {$vbn_y - 0.82}] [expr {$vbn_x + 0.9}] [expr {$mim_y + 3.0}]
note lower vbn $vbn_x

# vmid divider
# xrmidtop and xrmidbottom are four straight segments each, which LVS merges in series, because Magic
# extracts the generator's serpentine as resistors of the wrong size.
set segment_l 28.75
set segment_x 33.5
set segment_foot [expr {$mim_y + 0.8}]
set segment_head [expr {$segment_foot + $segment_l + 0.48}]
set segment_y [expr {($segment_foot + $segment_head) / 2}]

# segments on a 2 um pitch from x, joined head, foot, head and so on, and the first foot dropped on
# metal4 to the track of net
proc meander {names x net} {
    global segment_y segment_l segment_foot segment_head
    set last [expr {[llength $names] - 1}]
    foreach name $names i [lsearch -all $names *] {
        set xi [expr {$x + 2.0 * $i}]
        resistor $name $xi $segment_y 0.5 $segment_l rppd_extblock_divider
        if {$i < $last} {
            set y [expr {$i % 2 ? $segment_foot : $segment_head}]
            rect metal2 [expr {$xi - 0.18}] [expr {$y - 0.3}] [expr {$xi + 2.18}] [expr {$y + 0.3}]
        }
    }
    stack metal2 metal4 $x $segment_foot
    rect metal4 [expr {$x - 0.2}] [track_y upper $net] [expr {$x + 0.2}] $segment_foot
    stack metal2 metal4 $x [track_y upper $net]
    note upper $net $x
}
meander {RMIDTOP1 RMIDTOP2 RMIDTOP3 RMIDTOP4 RMIDBOTTOM1 RMIDBOTTOM2 RMIDBOTTOM3 RMIDBOTTOM4} $segment_x midtop

# gnd end onto the ptap strip
set x [expr {$segment_x + 14.0}]
rect metal2 [expr {$x - 0.2}] [expr {$segment_foot - 0.3}] [expr {$x + 0.2}] [expr {$segment_foot + 0.3}]
rect metal1 [expr {$x - 0.23}] [lindex $strip 0] [expr {$x + 0.23}] [expr {$segment_foot + 0.1}]

# vmid MIM
set vmid_x [expr {$segment_x + 7.0}]
set cvmid_y [expr {$segment_head + 1.9}]
box values [format %.3fum [expr {$vmid_x - 5.6}]] [format %.3fum $cvmid_y] [format %.3fum [expr {$vmid_x - 5.6}]] [format %.3fum $cvmid_y]
magic::gencell sg13g2::cap_cmim CVMID w 10 l 10 guard 0
stack metal2 metal6 $vmid_x $segment_foot 0.4
rect metal6 [expr {$vmid_x - 0.9}] [expr {$segment_foot - 0.82}] [expr {$vmid_x + 0.9}] [expr {$cvmid_y + 3.0}]
set x [expr {$vmid_x + 5.6}]
rect metal5 $x [expr {$cvmid_y + 4.6}] [expr {$ring_x - 0.2}] [expr {$cvmid_y + 6.6}]
stack metal1 metal5 [expr {$ring_x - 0.4}] [expr {$cvmid_y + 5.6}]

# lag resistor, five straight segments from en at the first foot to lag at the last head
set lag_x 51.5
meander {RLAG1 RLAG2 RLAG3 RLAG4 RLAG5} $lag_x en

# lag MIM east of the resistor, top plate on the last head and down to the lag track
set lag_mim_x 63.5
set lag_mim_y $mim_y
box values [format %.3fum $lag_mim_x] [format %.3fum $lag_mim_y] [format %.3fum $lag_mim_x] [format %.3fum $lag_mim_y]
magic::gencell sg13g2::cap_cmim CLAG w 30 l 30 guard 0
set x [expr {$lag_x + 8.0}]
stack metal2 metal6 $x $segment_head 0.4
rect metal6 [expr {$x - 0.9}] [expr {$segment_head - 0.82}] [expr {$lag_mim_x + 8.0}] [expr {$segment_head + 0.82}]
set x [expr {$lag_mim_x - 1.5}]
stack metal2 metal4 $x [track_y upper lag]
rect metal4 [expr {$x - 0.2}] [track_y upper lag] [expr {$x + 0.2}] [expr {$lag_mim_y + 5.0}]
stack metal4 metal6 $x [expr {$lag_mim_y + 5.0}] 0.4
rect metal6 [expr {$x - 0.9}] [expr {$lag_mim_y + 4.18}] [expr {$lag_mim_x + 8.0}] [expr {$lag_mim_y + 5.82}]
note upper lag $x
rect metal5 [expr {$lag_mim_x + 31.0}] [expr {$lag_mim_y + 10.0}] [expr {$ring_x - 0.2}] [expr {$lag_mim_y + 12.0}]
stack metal1 metal5 [expr {$ring_x - 0.4}] [expr {$lag_mim_y + 11.0}]

# tracks, the ports' out to the east edge
set port_end [expr {$ring_x - $ring_w - 0.8}]
foreach key {{upper iref} {upper en} {upper sleep} {lower vbn} {upper vcas} {upper vlow} {upper vdetb}} {
    note {*}$key $port_end
}
note upper gnd [expr {$ring_w / 2}]
dict for {key xs} $reach {
    lassign $key half net
    set y [track_y $half $net]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.2}]
}
stack metal1 metal2 [expr {$ring_w / 2}] [track_y upper gnd]

# ptap ring and strip
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}
ring_side 0 0 $ring_x $ring_w
ring_side 0 [expr {$ring_y - $ring_w}] $ring_x $ring_y
ring_side 0 0 $ring_w $ring_y
ring_side [expr {$ring_x - $ring_w}] 0 $ring_x $ring_y
ring_side $ring_w [lindex $strip 0] [expr {$ring_x - $ring_w}] [lindex $strip 1]

# ports, in the schematic's order
set index 0
foreach {name half} {iref upper en upper sleep upper vbn lower vcas upper vlow upper} {
    set y [track_y $half $name]
    port_label $name metal2 [expr {$port_end - 0.6}] [expr {$y - 0.2}] [expr {$port_end + 0.3}] [expr {$y + 0.2}] [incr index]
}
port_label vmid metal2 [expr {$vmid_x - 0.5}] [expr {$segment_foot - 0.3}] [expr {$vmid_x + 0.5}] [expr {$segment_foot + 0.3}] [incr index]
set y [track_y upper vdetb]
port_label vdetb metal2 [expr {$port_end - 0.6}] [expr {$y - 0.2}] [expr {$port_end + 0.3}] [expr {$y + 0.2}] [incr index]
port_label vdd metal1 22.0 [lindex $rail 0] 23.5 [lindex $rail 1] [incr index]
port_label gnd metal1 0 0 1.0 $ring_w [incr index]

select top cell
puts "wetcoil_bias box: [box values]"
gds write wetcoil_bias.gds
quit -noprompt
