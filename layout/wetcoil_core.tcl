# row of a dummy, a b b a a b b a (m1 a, m2 b) and a dummy; drains above, gates below, gnd strap between
# The odd diffusion columns of each unit are its drain, so the drain carries the least junction.
# Coordinates in um, the first unit's centre at the origin.

load wetcoil_core
select top cell
units microns
snap internal
drc off

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a via area with its two metals grown around it, enough for the end-of-line enclosures
proc via {cut lower upper x1 y1 x2 y2 {grow 0.06}} {
    rect $lower [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect $upper [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect $cut $x1 $y1 $x2 $y2
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# an nmos from the kit's generator, its bounding box centred on (x, y)
proc nmos {name x y w nf halfwidth halfheight args} {
    box values [expr {$x - $halfwidth}]um [expr {$y - $halfheight}]um [expr {$x - $halfwidth}]um [expr {$y - $halfheight}]um
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l 0.13 nf $nf m 1 guard 0 topc 0 botc 1 \
        full_metal 1 conn_gates 1 gate_ring 0 viasrc 0 viadrn 0 viagate 0 {*}$args
}

# generator geometry of a 4 um finger with the gate contacts at the bottom (from its drawing)
set pitch 0.51          ;# finger pitch
set colhalf 0.13        ;# half width of a diffusion column's metal1
set coltop 2.025        ;# metal1 column top
set colbottom -1.835    ;# metal1 column bottom
set bartop -2.045       ;# gate bar (metal1) top
set barbottom -2.205    ;# gate bar bottom
set halfheight 2.275    ;# half height of the generator's box

# row
set unitpitch 6.4
set unithalf 2.7        ;# ten fingers: half width of the box
set dummyhalf 0.66      ;# two fingers
set gap 1.0             ;# diffusion gap between neighbours
set order {a b b a a b b a}
set units {}
for {set i 0} {$i < 8} {incr i} {
    lappend units [list [lindex $order $i] [expr {$i * $unitpitch}]]
}
set dummyleft [expr {-$unithalf - $gap - $dummyhalf}]
set dummyright [expr {7 * $unitpitch + $unithalf + $gap + $dummyhalf}]

# nets of the two halves
array set drainnet {a xp b xn}
array set gatenet {a gatep b gaten}

# buses (metal2)
set xp_bus {3.0 5.0}
set xn_bus {5.6 7.6}
set gatep_bus {-3.5 -3.0}
set gaten_bus {-4.3 -3.8}
set bus_x1 -1.2
set bus_x2 [expr {7 * $unitpitch + 1.2}]

# straps (metal2) over the upper and lower halves of the row
set drain_y {0.25 2.025}
set gnd_y {-1.835 -0.15}

# ring: inner edge and width
set ring_w 0.8
set ring_x1 [expr {$dummyleft - $dummyhalf - 1.2 - $ring_w}]
set ring_x2 [expr {$dummyright + $dummyhalf + 1.2 + $ring_w}]
set ring_y1 [expr {[lindex $gaten_bus 0] - 0.9 - $ring_w}]
set ring_y2 [expr {[lindex $xn_bus 1] + 0.9 + $ring_w}]

# devices
set n 0
foreach unit $units {
    lassign $unit side x
    nmos [string toupper $side]$n $x 0 4.0 10 $unithalf $halfheight
    incr n
}
nmos DUMMY1 $dummyleft 0 4.0 2 $dummyhalf $halfheight
nmos DUMMY2 $dummyright 0 4.0 2 $dummyhalf $halfheight

# drains, sources and gates of the units
foreach unit $units {
    lassign $unit side x
    set left [expr {$x - 5 * $pitch}]
    # drain strap and its vias on the odd columns
    rect metal2 [expr {$left + $pitch - 0.2}] [lindex $drain_y 0] [expr {$left + 9 * $pitch + 0.2}] [lindex $drain_y 1]
    for {set k 1} {$k < 10} {incr k 2} {
        set cx [expr {$left + $k * $pitch}]
        rect via1 [expr {$cx - 0.1}] 0.35 [expr {$cx + 0.1}] 1.93
    }
    # sources on the gnd strap, even columns
    for {set k 0} {$k <= 10} {incr k 2} {
        set cx [expr {$left + $k * $pitch}]
        rect via1 [expr {$cx - 0.1}] -1.74 [expr {$cx + 0.1}] -0.25
    }
    # riser from the drain strap to its bus
    if {$side eq "a"} {set bus $xp_bus} else {set bus $xn_bus}
    via via2 metal2 metal3 [expr {$x - 0.44}] [expr {[lindex $drain_y 0] + 0.1}] [expr {$x + 0.44}] [expr {[lindex $drain_y 1] - 0.1}]
    rect metal3 [expr {$x - 0.5}] [lindex $drain_y 0] [expr {$x + 0.5}] [lindex $bus 1]
    via via2 metal2 metal3 [expr {$x - 0.44}] [expr {[lindex $bus 0] + 0.1}] [expr {$x + 0.44}] [expr {[lindex $bus 1] - 0.1}]
    # gate stub down from the bar to its bus
    if {$side eq "a"} {set bus $gatep_bus} else {set bus $gaten_bus}
    rect metal1 [expr {$x - 0.25}] [lindex $bus 0] [expr {$x + 0.25}] $bartop
    via via1 metal1 metal2 [expr {$x - 0.15}] [expr {[lindex $bus 0] + 0.1}] [expr {$x + 0.15}] [expr {[lindex $bus 1] - 0.1}] 0.05
}

# dummies: every column on the gnd strap, the gate bar out to the ring
foreach x [list $dummyleft $dummyright] {
    for {set k -1} {$k <= 1} {incr k} {
        set cx [expr {$x + $k * $pitch}]
        rect via1 [expr {$cx - 0.1}] -1.74 [expr {$cx + 0.1}] -0.25
    }
}
rect metal1 [expr {$ring_x1 + $ring_w / 2}] $barbottom [expr {$dummyleft + 0.3}] $bartop
rect metal1 [expr {$dummyright - 0.3}] $barbottom [expr {$ring_x2 - $ring_w / 2}] $bartop

# gnd strap across the row, onto the ring's metal1 at both ends
rect metal2 [expr {$ring_x1 + 0.05}] [lindex $gnd_y 0] [expr {$ring_x2 - 0.05}] [lindex $gnd_y 1]
foreach x1 [list [expr {$ring_x1 + 0.2}] [expr {$ring_x2 - $ring_w + 0.2}]] {
    rect via1 $x1 [expr {[lindex $gnd_y 0] + 0.1}] [expr {$x1 + $ring_w - 0.4}] [expr {[lindex $gnd_y 1] - 0.1}]
}

# buses
foreach bus [list $xp_bus $xn_bus $gatep_bus $gaten_bus] {
    rect metal2 $bus_x1 [lindex $bus 0] $bus_x2 [lindex $bus 1]
}

# ptap ring on gnd: p+ diffusion, contacts and metal1
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}
ring_side $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring_w}]
ring_side $ring_x1 [expr {$ring_y2 - $ring_w}] $ring_x2 $ring_y2
ring_side $ring_x1 $ring_y1 [expr {$ring_x1 + $ring_w}] $ring_y2
ring_side [expr {$ring_x2 - $ring_w}] $ring_y1 $ring_x2 $ring_y2

# ports, in the schematic's order
set mid [expr {3.5 * $unitpitch}]
port_label xp metal2 $mid [lindex $xp_bus 0] [expr {$mid + 1}] [lindex $xp_bus 1] 1
port_label xn metal2 $mid [lindex $xn_bus 0] [expr {$mid + 1}] [lindex $xn_bus 1] 2
port_label gatep metal2 $mid [lindex $gatep_bus 0] [expr {$mid + 1}] [lindex $gatep_bus 1] 3
port_label gaten metal2 $mid [lindex $gaten_bus 0] [expr {$mid + 1}] [lindex $gaten_bus 1] 4
port_label gnd metal1 $mid $ring_y1 [expr {$mid + 1}] [expr {$ring_y1 + $ring_w}] 5

select top cell
puts "wetcoil_core box: [box values]"
gds write wetcoil_core.gds
quit -noprompt
