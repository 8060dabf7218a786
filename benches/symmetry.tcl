source [file join [file dirname [info script]] common.tcl]
source [file join $::wetcoil_root tcl symmetry.tcl]

# extracted capacitance of outp and outn to gnd in each drawn cell on the tank, named as arguments
::bench::main {
    if {[llength $::argv] == 0} {
        error "no cell named"
    }
    set path [::ngspice::setting {} netlist SIGNOFF_NETLIST]
    set channel [open $path]
    set netlist [read $channel]
    close $channel

    set worst 0.0
    foreach cell $::argv {
        set totals [::symmetry::to_net $netlist $cell {outp outn} gnd]
        set outp [dict get $totals outp]
        set outn [dict get $totals outn]
        set mismatch [::symmetry::mismatch_pct $outp $outn]
        ::ngspice::figure ${cell}_outp_ff [expr {$outp * 1e15}]
        ::ngspice::figure ${cell}_outn_ff [expr {$outn * 1e15}]
        ::ngspice::figure ${cell}_mismatch_pct $mismatch
        set worst [expr {max($worst, $mismatch)}]
    }
    ::ngspice::figure mismatch_pct $worst
}
