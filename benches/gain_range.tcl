source [file join [file dirname [info script]] common.tcl]

::bench::main {
    set context [::ngspice::context {}]
    set trim [::trim::search $context]
    set codes {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    set amplitudes [::bench::ac_amplitudes $context $trim $codes 2.44g]
    set gains [dict create]
    foreach code $codes {
        dict set gains $code [::bench::gain_at $amplitudes $code 2.44g]
        ::ngspice::figure gain${code}_db [dict get $gains $code]
    }
    lassign [::measure::step_error $gains] worst worst_code
    lassign [::measure::min_step $gains] least least_code
    ::ngspice::figure range_db [expr {[dict get $gains 15] - [dict get $gains 1]}]
    ::ngspice::figure step_error_db $worst
    ::ngspice::figure step_error_code $worst_code
    ::ngspice::figure min_step_db $least
    ::ngspice::figure min_step_code $least_code

    # gain against frequency at four codes, a record for the datasheet
    set sweep [::bench::ac_sweep $context $trim {1 3 7 15} 1.5e9 3.5e9 41]
    set rows {}
    foreach code {1 3 7 15} {
        foreach frequency [dict keys [dict get $sweep $code]] {
            lappend rows [list [format %.0f $frequency] $code [format %.6g [::bench::gain_at $sweep $code $frequency]]]
        }
    }
    ::bench::write_csv [file join [dict get $context dir] gain_frequency.csv] {frequency_hz code gain_db} $rows
}
