# An array of four columns by six rows of MIM units, top plates on vdd. The bottom plates of the two
# lower rows are gnd and those of the four upper rows the damped node, which reaches gnd through the
# rppd above the array.
# Coordinates in um, the lower left corner of the array at the origin.

# the EXTBlock workaround of the rppd resistors: pSD of w=20 l=0.5, 0.18 um round the poly
source [file join [file dirname [file normalize [info script]]] extblock.tcl]
gds_marker extblock.gds rppd_extblock 111 0 -10.18 -0.86 10.18 0.86
gds readonly true
gds read extblock.gds
gds readonly false

load wetcoil_decap
select top cell
units microns
snap internal
drc off

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# vias over one area from one metal up to another, each metal grown round the cuts
set metals {metal1 metal2 metal3 metal4 metal5}
set cuts {via1 via2 via3 via4}
proc stack {lower upper x1 y1 x2 y2} {
    global metals cuts
    set first [lsearch $metals $lower]
    set last [lsearch $metals $upper]
    for {set i $first} {$i <= $last} {incr i} {
        rect [lindex $metals $i] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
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

# generator geometry: the MIM's metal5 plate is 0.6 um beyond its 30 um MIM, its topmetal1 0.2 um
# inside; the rppd's ends are metal1 and metal2 strips 0.49 um either side of its centre
set plate 31.2
set pitch 33.2
set columns 4
set rows 6
set direct_rows 2
set width [expr {$columns * $pitch - 2.0}]
set height [expr {$rows * $pitch - 2.0}]

# units: xc1 to xc8 direct, xc9 to xc24 on the damped node
set index 1
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        magic::gencell sg13g2::cap_cmim C$index w 30 l 30 guard 0
        incr index

        # top plates joined to the east and north neighbours on topmetal1
        set xc [expr {$x + $plate / 2}]
        set yc [expr {$y + $plate / 2}]
        if {$column < $columns - 1} {
            rect metal6 [expr {$x + $plate - 3.0}] [expr {$yc - 3.0}] [expr {$x + $pitch + 3.0}] [expr {$yc + 3.0}]
        }
        if {$row < $rows - 1} {
            rect metal6 [expr {$xc - 3.0}] [expr {$y + $plate - 3.0}] [expr {$xc + 3.0}] [expr {$y + $pitch + 3.0}]
        }
    }
}

# bottom plates: one metal5 sheet a bank, 2 um apart
set split [expr {$direct_rows * $pitch - 2.0}]
rect metal5 0 0 $width $split
rect metal5 0 [expr {$split + 2.0}] $width $height

# damping resistor above the array, its lower end on the damped bank's sheet, its upper end on the ring
set ring_w 0.8
set resistor_y [expr {$height + 2.0}]
set xc [expr {$width / 2}]
box values [format %.3fum [expr {$xc - 10.0}]] [format %.3fum [expr {$resistor_y - 0.68}]] \
    [format %.3fum [expr {$xc - 10.0}]] [format %.3fum [expr {$resistor_y - 0.68}]]
magic::gencell sg13g2::rppd RDAMP w 20 l 0.5 bar 0 guard 0
box values [format %.3fum $xc] [format %.3fum $resistor_y] [format %.3fum $xc] [format %.3fum $resistor_y]
getcell rppd_extblock child 0 0
set low [expr {$resistor_y - 0.49}]
stack metal2 metal5 [expr {$xc - 9.7}] [expr {$low - 0.1}] [expr {$xc + 9.7}] [expr {$low + 0.1}]
rect metal5 [expr {$xc - 9.8}] [expr {$height - 0.1}] [expr {$xc + 9.8}] [expr {$low + 0.2}]
set ring_y2 [expr {$resistor_y + 0.86 + 1.5 + $ring_w}]
rect metal1 [expr {$xc - 9.98}] [expr {$resistor_y + 0.345}] [expr {$xc + 9.98}] [expr {$ring_y2 - 0.1}]

# ptap ring on gnd, the direct bank's sheet down onto it
set ring_x1 [expr {-1.2 - $ring_w}]
set ring_x2 [expr {$width + 1.2 + $ring_w}]
set ring_y1 [expr {-1.2 - $ring_w}]
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}
ring_side $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + $ring_w}]
ring_side $ring_x1 [expr {$ring_y2 - $ring_w}] $ring_x2 $ring_y2
ring_side $ring_x1 $ring_y1 [expr {$ring_x1 + $ring_w}] $ring_y2
ring_side [expr {$ring_x2 - $ring_w}] $ring_y1 $ring_x2 $ring_y2
rect metal5 0 [expr {$ring_y1 + 0.1}] $width 0.1
stack metal1 metal5 0.2 [expr {$ring_y1 + 0.2}] [expr {$width - 0.2}] [expr {$ring_y1 + 0.6}]

# ports, in the schematic's order
set yc [expr {$split + 2.0 + $plate / 2}]
port_label vdd metal6 0.8 [expr {$yc - 1.0}] 2.8 [expr {$yc + 1.0}] 1
port_label gnd metal1 $ring_x1 $ring_y1 [expr {$ring_x1 + 1.0}] [expr {$ring_y1 + $ring_w}] 2

select top cell
puts "wetcoil_decap box: [box values]"
gds write wetcoil_decap.gds
quit -noprompt
