namespace eval ::symmetry {}

# a capacitor value as Magic writes it, in farads, with the SPICE suffixes f and p allowed
proc ::symmetry::farads {text what} {
    set scale 1.0
    set number $text
    if {[regexp -nocase {^(.*[0-9.])(f|p)$} $text -> number suffix]} {
        set scale [expr {[string tolower $suffix] eq "f" ? 1e-15 : 1e-12}]
    }
    ::measure::number $number $what
    return [expr {$number * $scale}]
}

# capacitance in farads between each of the nets and the reference net, from the capacitors of one
# subcircuit of a netlist; either orientation of a capacitor counts
proc ::symmetry::to_net {text cell nets reference} {
    set inside 0
    set found 0
    set totals [dict create]
    foreach net $nets {
        dict set totals $net 0.0
    }
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt" && [lindex $fields 1] eq $cell} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} continue
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {![string match -nocase c* $keyword]} continue
        if {[llength $fields] < 4} {
            error "capacitor on line $number of $cell has no value: $line"
        }
        lassign $fields name a b value
        set value [farads $value "capacitor $name on line $number"]
        foreach net $nets {
            if {($a eq $net && $b eq $reference) || ($b eq $net && $a eq $reference)} {
                dict set totals $net [expr {[dict get $totals $net] + $value}]
            }
        }
    }
    if {!$found} {
        error "the netlist holds no subcircuit $cell"
    }
    dict for {net total} $totals {
        if {$total <= 0} {
            error "$cell has no extracted capacitance from $net to $reference"
        }
    }
    return $totals
}

# difference of two capacitances in percent of the smaller
proc ::symmetry::mismatch_pct {first second} {
    ::measure::number $first "first capacitance"
    ::measure::number $second "second capacitance"
    set smaller [expr {min($first, $second)}]
    if {$smaller <= 0} {
        error "capacitances must be positive, not $first and $second"
    }
    return [expr {100.0 * abs($first - $second) / $smaller}]
}
