source [file join $::root tcl symmetry.tcl]

namespace eval ::symmetry::test {
    set channel [open [file join $::root tests cases symmetry cells.spice]]
    variable netlist [read $channel]
    close $channel

    proc femtofarads {totals} {
        dict map {net value} $totals {format %.2f [expr {$value * 1e15}]}
    }
}

test symmetry-1 {capacitors to gnd in either orientation add up, and others are left out} -body {
    ::symmetry::test::femtofarads [::symmetry::to_net $::symmetry::test::netlist wetcoil_steer {outp outn} gnd]
} -result {outp 12.00 outn 13.20}

test symmetry-2 {only the named subcircuit is read, and a p suffix is taken} -body {
    ::symmetry::test::femtofarads [::symmetry::to_net $::symmetry::test::netlist wetcoil_detector {outp outn} gnd]
} -result {outp 9.60 outn 12.00}

test symmetry-3 {a mismatch is the difference in percent of the smaller, in both orders} -body {
    list [format %.2f [::symmetry::mismatch_pct 12e-15 13.2e-15]] [format %.2f [::symmetry::mismatch_pct 13.2e-15 12e-15]] \
        [format %.2f [::symmetry::mismatch_pct 9.6e-15 12e-15]]
} -result {10.00 10.00 25.00}

test symmetry-4 {a net with no capacitance to gnd fails} -body {
    ::symmetry::to_net $::symmetry::test::netlist wetcoil_trim {outp outn} gnd
} -returnCodes error -result {wetcoil_trim has no extracted capacitance from outp to gnd}

test symmetry-5 {a missing subcircuit fails} -body {
    ::symmetry::to_net $::symmetry::test::netlist wetcoil_input {outp outn} gnd
} -returnCodes error -result {the netlist holds no subcircuit wetcoil_input}

test symmetry-6 {a garbled value fails} -body {
    ::symmetry::to_net $::symmetry::test::netlist wetcoil_garbled {outp outn} gnd
} -returnCodes error -match glob -result {*not a number*}

test symmetry-7 {a zero capacitance fails the mismatch} -body {
    ::symmetry::mismatch_pct 0 12e-15
} -returnCodes error -match glob -result {*positive*}
