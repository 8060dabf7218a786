proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pin {name number layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    select area label
    port make $number
    select clear
}

# substrate tie along a centre line, contact 0.2 um wide
proc tie {x1 y1 x2 y2} {
    rect psd [expr {$x1 - 0.17}] [expr {$y1 - 0.17}] [expr {$x2 + 0.17}] [expr {$y2 + 0.17}]
    rect m1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect psc [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
}

# unit cell, the same for every unit and dummy
set unit [magic::gencell_makecell sg13g2::sg13_lv_nmos w 4 l 0.5 nf 2 diffcov 50 \
    conn_gates 1 topc 0 botc 1 viagate 0 viasrc 0 viadrn +10 doports 0]

load wetcoil_steer
box values 0 0 0 0

# row from west to east between the dummies
# the sides run p n n p, so the mirror about the centre keeps each side and every group of bits 1 to 3
# is its own image, while the bit-0 out and dump units of a side are each other's image at the centre
set row {
    outp3 outn3 dumpn3 dumpp3 outp2 outn2 dumpn2 dumpp2 outp3 outn3
    dumpn3 dumpp3 outp1 outn1 dumpn1 dumpp1 outp3 outn3 dumpn3 dumpp3
    outp2 outn2 dumpn2 dumpp2 outp3 outn3 dumpn3 dumpp3 outp0 dumpn0
    outn0 dumpp0 dumpp3 dumpn3 outn3 outp3 dumpp2 dumpn2 outn2 outp2
    dumpp3 dumpn3 outn3 outp3 dumpp1 dumpn1 outn1 outp1 dumpp3 dumpn3
    outn3 outp3 dumpp2 dumpn2 outn2 outp2 dumpp3 dumpn3 outn3 outp3
}

set pitch 2.8
set last [expr {[llength $row] + 1}]
set west -3.0
set east [expr {$last * $pitch + 3.0}]
set centre [expr {$last * $pitch / 2.0}]

# bus rows, bottom and top edges
# x lies next to the row to keep its stubs short, and vdd screens the two outputs from each other
# The output and x rows are cut at the centre. Side p takes the near row west of the centre and the far
# row east of it, side n the reverse, so the two sides' buses and stubs are mirror images about the centre.
dict set bus near_out {4.0 6.0}
dict set bus vdd {7.5 10.5}
dict set bus far_out {12.0 14.0}
dict set bus near_x {-6.5 -4.5}
dict set bus far_x {-9.5 -7.5}
set index 0
foreach line {on0 on1 on2 on3 dump0 dump1 dump2 dump3} {
    set top [expr {-11.0 - 1.6 * $index}]
    dict set bus $line [list [expr {$top - 0.8}] $top]
    incr index
}
set north 15.0
set south -24.0

# the bus row of a net at x
proc row_of {net x} {
    global centre
    set west [expr {$x < $centre}]
    switch $net {
        outp {return [expr {$west ? "near_out" : "far_out"}]}
        outn {return [expr {$west ? "far_out" : "near_out"}]}
        xp {return [expr {$west ? "near_x" : "far_x"}]}
        xn {return [expr {$west ? "far_x" : "near_x"}]}
        default {return $net}
    }
}

# the generator draws the contact strips at x = 0 and +-0.88 from y = -0.87 to 1.06, via1 on the outer
# strips from y = -1.73 to -1.345 and the gate bar in metal1 from y = -2.205 to -2.045
# the middle strip is the drain, for the smaller output junction, and half contact coverage with no
# metal2 on the drain halves the drain to source coupling inside the unit
proc stub {x y1 net} {
    global bus
    lassign [dict get $bus [row_of $net $x]] bottom top
    if {$y1 > $top} {
        rect m2 [expr {$x - 0.1}] [expr {$bottom + 0.1}] [expr {$x + 0.1}] $y1
    } else {
        rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] [expr {$top - 0.1}]
    }
    rect via2 [expr {$x - 0.1}] [expr {$bottom + 0.15}] [expr {$x + 0.1}] [expr {$top - 0.15}]
}

for {set slot 0} {$slot <= $last} {incr slot} {
    set x [expr {$slot * $pitch}]
    box values [format %.3fum $x] 0um [format %.3fum $x] 0um
    getcell $unit child 0 0

    # outer strips down to their via1
    foreach offset {-0.88 0.88} {
        rect m1 [expr {$x + $offset - 0.13}] -1.4 [expr {$x + $offset + 0.13}] -0.8
    }

    if {$slot == 0 || $slot == $last} {
        # dummy, every terminal on the ring
        foreach offset {-0.88 0 0.88} {
            rect m1 [expr {$x + $offset - 0.13}] 1.0 [expr {$x + $offset + 0.13}] 3.1
        }
        # metal2 on the idle vias for the minimum area
        foreach offset {-0.88 0.88} {
            rect m2 [expr {$x + $offset - 0.1}] -1.775 [expr {$x + $offset + 0.1}] -1.0
        }
        rect m1 [expr {$x - 0.15}] -3.3 [expr {$x + 0.15}] -2.1
        continue
    }

    set name [lindex $row [expr {$slot - 1}]]
    if {![regexp {^(out|dump)([pn])([0-3])$} $name - kind side bit]} {
        error "unknown unit $name in place $slot"
    }
    if {$kind == "out"} {
        set drain out$side
        set gate on$bit
    } else {
        set drain vdd
        set gate dump$bit
    }

    rect m1 [expr {$x - 0.13}] 1.0 [expr {$x + 0.13}] 2.6
    rect via1 [expr {$x - 0.1}] 2.35 [expr {$x + 0.1}] 2.55
    stub $x 2.3 $drain
    stub [expr {$x - 0.88}] -1.5 x$side
    stub [expr {$x + 0.88}] -1.5 x$side

    # gate via below the bar
    rect m1 [expr {$x - 0.15}] -2.65 [expr {$x + 0.15}] -2.1
    rect via1 [expr {$x - 0.1}] -2.6 [expr {$x + 0.1}] -2.4
    stub $x -2.35 $gate
}

# substrate ring
set left -2.0
set right [expr {$last * $pitch + 2.0}]
tie $left -3.4 $right -3.4
tie $left 3.0 $right 3.0
tie $left -3.4 $left 3.0
tie $right -3.4 $right 3.0

# buses, each across the whole cell, the output and x rows in two halves
set cut 0.2
dict for {row edges} $bus {
    lassign $edges bottom top
    if {$row in {near_out far_out near_x far_x}} {
        rect m3 $west $bottom [expr {$centre - $cut}] $top
        rect m3 [expr {$centre + $cut}] $bottom $east $top
    } else {
        rect m3 $west $bottom $east $top
    }
}

# crossovers at the centre: metal4 from the net's near half to a metal5 bridge, metal4 from there to its
# far half; side p turns 1.2 um from the centre and side n 3 um, so the metal4 of the two never meets
proc crossover {from to near far across} {
    global bus
    lassign $across bottom top
    set across_y [expr {($bottom + $top) / 2.0}]
    foreach {x row} [list $from $near $to $far] {
        lassign [dict get $bus $row] row_bottom row_top
        set y [expr {($row_bottom + $row_top) / 2.0}]
        rect m4 [expr {$x - 0.5}] [expr {min($y, $across_y) - 0.5}] [expr {$x + 0.5}] [expr {max($y, $across_y) + 0.5}]
        rect via3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
        rect via4 [expr {$x - 0.35}] [expr {$across_y - 0.35}] [expr {$x + 0.35}] [expr {$across_y + 0.35}]
    }
    rect m5 [expr {min($from, $to) - 0.5}] $bottom [expr {max($from, $to) + 0.5}] $top
}
crossover [expr {$centre - 1.2}] [expr {$centre + 1.2}] near_out far_out {8.0 9.0}
crossover [expr {$centre + 3.0}] [expr {$centre - 3.0}] near_out far_out {10.0 11.0}
crossover [expr {$centre - 1.2}] [expr {$centre + 1.2}] near_x far_x {-7.4 -6.6}
crossover [expr {$centre + 3.0}] [expr {$centre - 3.0}] near_x far_x {-9.0 -8.2}

# ports, numbered in the order of the schematic
set number 1
foreach net {outp outn vdd xp xn on0 on1 on2 on3 dump0 dump1 dump2 dump3 gnd} {
    dict set port $net $number
    incr number
}

# outputs leave to the north and x to the south by metal4 straps, p west and n east of the centre
# the gate lines and vdd are reached at the ends of their buses
foreach {net offset edge} {outp -6.0 north outn 6.0 north xp -6.0 south xn 6.0 south} {
    lassign [dict get $bus [row_of $net [expr {$centre + $offset}]]] bottom top
    set x1 [expr {$centre + $offset - 1.5}]
    set x2 [expr {$centre + $offset + 1.5}]
    rect via3 [expr {$x1 + 0.1}] [expr {$bottom + 0.2}] [expr {$x2 - 0.1}] [expr {$top - 0.2}]
    if {$edge == "north"} {
        rect m4 $x1 [expr {$bottom + 0.1}] $x2 $north
        pin $net [dict get $port $net] m4 $x1 [expr {$north - 1.0}] $x2 $north
    } else {
        rect m4 $x1 $south $x2 [expr {$top - 0.1}]
        pin $net [dict get $port $net] m4 $x1 $south $x2 [expr {$south + 1.0}]
    }
}

foreach net {vdd on0 on1 on2 on3 dump0 dump1 dump2 dump3} {
    lassign [dict get $bus $net] bottom top
    pin $net [dict get $port $net] m3 $west $bottom [expr {$west + 2.0}] $top
}
pin gnd [dict get $port gnd] m1 [expr {$left - 0.15}] -3.55 [expr {$left + 0.85}] -3.25

select top cell
gds write wetcoil_steer
quit -noprompt
