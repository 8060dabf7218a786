source [file join [file dirname [info script]] common.tcl]

::bench::main {
    set context [::ngspice::context {}]
    set trim [::trim::search $context]
    set amplitudes {0.01 0.02 0.04 0.06 0.08 0.1 0.12 0.14 0.16 0.18 0.2 0.24 0.28 0.32 0.4}
    set sweep [::bench::compression_sweep $context $trim 15 $amplitudes]
    set outputs [dict get $sweep outputs]
    lassign [::measure::p1db_point [dict get $sweep inputs] $outputs] input output
    ::ngspice::figure p1db_input_vpk $input
    ::ngspice::figure p1db_vpk $output
    set rows [lmap input [dict get $sweep inputs] output $outputs {
        list [format %.6g $input] [format %.6g $output]
    }]
    ::bench::write_csv [file join [dict get $context dir] compression_curve.csv] {input_vpk output_vpk} $rows

    # trough and second-harmonic common mode at the steps nearest 0.7 and 1.0 V out
    set times [dict get $sweep times]
    foreach target {0.7 1.0} label {07 10} {
        set nearest 0
        for {set k 1} {$k < [llength $outputs]} {incr k} {
            if {abs([lindex $outputs $k] - $target) < abs([lindex $outputs $nearest] - $target)} {
                set nearest $k
            }
        }
        lassign [lindex [dict get $sweep windows] $nearest] start end
        ::ngspice::figure output${label}_vpk [lindex $outputs $nearest]
        ::ngspice::figure trough${label}_v [::measure::minimum $times [dict get $sweep lowest] $start $end]
        ::ngspice::figure cm2f0_${label}_mv [expr {1000 * [::measure::harmonic $times [dict get $sweep common] $start $end 2.44e9 2]}]
    }
}
