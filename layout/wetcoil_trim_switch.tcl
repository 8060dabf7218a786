# Each bit cell maps onto itself with ap and an exchanged under a half turn about its centre line, so ap
# and an see the same junction, wiring and gate coupling. A true mirror cannot swap them, because each
# net holds a diffusion column on both sides of the line.
# Coordinates in um: bit cell K has its centre line at x = K * pitch and its lowest gate bar at y = 0.

load wetcoil_trim_switch
select top cell
units microns
snap internal
drc off

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# the schematic's unit, sg13_lv_nmos w=9u l=0.13u ng=3: three fingers of this width (LVS holds the two equal)
set unit_w 9.0
set finger [expr {$unit_w / 3}]

# generator geometry of three fingers with gate bars top and bottom and vias on them (from its drawing)
set unitpitch [expr {$finger + 0.44}]   ;# unit to unit, the gate bars shared
set halfwidth 0.915     ;# half width of the generator's box
set boxbelow 0.15       ;# the box reaches this far below the lowest gate bar
set colhalf 0.13        ;# half width of a diffusion column's metal1
set colreach [expr {$finger / 2 - 0.07}] ;# metal1 column half length about the unit's centre
set columns {-0.765 -0.255 0.255 0.765}

set pitch 6.0           ;# bit cell to bit cell, with a ptap strip between
set bus_in 1.1          ;# inner edge of the ap and an buses from the centre line
set bus_out 2.0         ;# outer edge
set strap [list 0.15 [expr {$colreach - 0.13}]]    ;# the ap strap's span above a unit's centre (the an strap's, mirrored below)
set via_span [list 0.25 [expr {$colreach - 0.23}]]
set gate_half 0.3       ;# half width of the gate line

set top 0
for {set bit 0} {$bit < 4} {incr bit} {
    set units [expr {1 << $bit}]
    set xc [expr {$bit * $pitch}]
    set height [expr {$units * $unitpitch}]
    if {$height > $top} {set top $height}

    # the units, from the generator
    box values [expr {$xc - $halfwidth}]um -${boxbelow}um [expr {$xc - $halfwidth}]um -${boxbelow}um
    magic::gencell sg13g2::sg13_lv_nmos SW$bit w $finger l 0.13 nf 3 m $units guard 0 topc 1 botc 1 poverlap 1 \
        full_metal 1 conn_gates 1 gate_ring 0 viasrc 0 viadrn 0 viagate 100

    # buses
    rect metal2 [expr {$xc - $bus_out}] -$boxbelow [expr {$xc - $bus_in}] [expr {$height + $boxbelow}]
    rect metal2 [expr {$xc + $bus_in}] -$boxbelow [expr {$xc + $bus_out}] [expr {$height + $boxbelow}]

    for {set j 0} {$j < $units} {incr j} {
        set yc [expr {($j + 0.5) * $unitpitch}]
        lassign $strap s1 s2
        lassign $via_span v1 v2
        # ap: columns 0 and 2, upper half, to the left bus
        rect metal2 [expr {$xc - $bus_in - 0.1}] [expr {$yc + $s1}] [expr {$xc + [lindex $columns 2] + $colhalf}] [expr {$yc + $s2}]
        foreach k {0 2} {
            set cx [expr {$xc + [lindex $columns $k]}]
            rect via1 [expr {$cx - 0.1}] [expr {$yc + $v1}] [expr {$cx + 0.1}] [expr {$yc + $v2}]
        }
        # an: columns 1 and 3, lower half, to the right bus
        rect metal2 [expr {$xc + [lindex $columns 1] - $colhalf}] [expr {$yc - $s2}] [expr {$xc + $bus_in + 0.1}] [expr {$yc - $s1}]
        foreach k {1 3} {
            set cx [expr {$xc + [lindex $columns $k]}]
            rect via1 [expr {$cx - 0.1}] [expr {$yc - $v2}] [expr {$cx + 0.1}] [expr {$yc - $v1}]
        }
    }

    # gate line up the centre line, on every gate bar
    rect metal3 [expr {$xc - $gate_half}] -0.15 [expr {$xc + $gate_half}] [expr {$height + 0.15}]
    for {set j 0} {$j <= $units} {incr j} {
        set yb [expr {$j * $unitpitch}]
        rect via2 [expr {$xc - 0.1}] [expr {$yb - 0.1}] [expr {$xc + 0.1}] [expr {$yb + 0.1}]
    }
}

# ptap ring and strips on gnd: p+ diffusion, contacts and metal1
set ring_w 0.8
set ring_gap [expr {($pitch - 2 * $bus_out - $ring_w) / 2}]  ;# bus to ring or strip, the same on every side
set ring_x1 [expr {-$bus_out - $ring_gap - $ring_w}]
set ring_x2 [expr {3 * $pitch + $bus_out + $ring_gap + $ring_w}]
set ring_y1 [expr {-$boxbelow - 1.2 - $ring_w}]
set ring_y2 [expr {$top + $boxbelow + 1.2 + $ring_w}]
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}
ring_side $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring_w}]
ring_side $ring_x1 [expr {$ring_y2 - $ring_w}] $ring_x2 $ring_y2
ring_side $ring_x1 $ring_y1 [expr {$ring_x1 + $ring_w}] $ring_y2
ring_side [expr {$ring_x2 - $ring_w}] $ring_y1 $ring_x2 $ring_y2
# strips between the bit cells, so that each bus has gnd at the same distance beside it
for {set bit 0} {$bit < 3} {incr bit} {
    set xs [expr {($bit + 0.5) * $pitch}]
    ring_side [expr {$xs - $ring_w / 2}] $ring_y1 [expr {$xs + $ring_w / 2}] $ring_y2
}

# ports, in the schematic's order
set index 1
for {set bit 0} {$bit < 4} {incr bit} {
    set xc [expr {$bit * $pitch}]
    port_label ap$bit metal2 [expr {$xc - $bus_out}] 0 [expr {$xc - $bus_in}] 0.5 $index
    port_label an$bit metal2 [expr {$xc + $bus_in}] 0 [expr {$xc + $bus_out}] 0.5 [expr {$index + 1}]
    incr index 2
}
for {set bit 0} {$bit < 4} {incr bit} {
    set xc [expr {$bit * $pitch}]
    port_label sw$bit metal3 [expr {$xc - $gate_half}] 0.3 [expr {$xc + $gate_half}] 0.8 $index
    incr index
}
port_label gnd metal1 0 $ring_y1 1 [expr {$ring_y1 + $ring_w}] $index

select top cell
puts "wetcoil_trim_switch box: [box values]"
gds write wetcoil_trim_switch.gds
quit -noprompt
