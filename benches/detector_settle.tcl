source [file join [file dirname [info script]] common.tcl]

# the deck steps the amplitude 2:1 down at 30 ns and back up at 60 ns, and stops at 90 ns
::bench::main {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set table [::ngspice::read_table [file join $::env(SIGNOFF_DIR) detector.txt]]
    set times [::ngspice::column $table time]
    set reading {}
    foreach det [::ngspice::column $table v(det)] detref [::ngspice::column $table v(detref)] {
        lappend reading [expr {$det - $detref}]
    }
    set down [::measure::settling $times $reading 30e-9 60e-9]
    set up [::measure::settling $times $reading 60e-9 90e-9]
    ::ngspice::figure settle_down_ns [expr {$down * 1e9}]
    ::ngspice::figure settle_up_ns [expr {$up * 1e9}]
    ::ngspice::figure settle_ns [expr {max($down, $up) * 1e9}]
}
