source [file join [file dirname [info script]] common.tcl]

::bench::main {
    set context [::ngspice::context {}]
    set trim [::trim::search $context]
    set vdd [dict get $context vdd]
    set period [expr {1 / 2.44e9}]
    set dwell [expr {12 * $period}]
    set amplitudes {0.01 0.02 0.04 0.06 0.08 0.1 0.12 0.14 0.16 0.18 0.2 0.24 0.28 0.32 0.4}

    # amplitude steps of twelve periods, each reached within one period
    set points [list 0 [lindex $amplitudes 0]]
    set t 0
    foreach amplitude [lrange $amplitudes 1 end] {
        set t [expr {$t + $dwell}]
        lappend points [format %.6g $t] [lindex $points end]
        lappend points [format %.6g [expr {$t + $period}]] $amplitude
    }
    set stop [expr {[llength $amplitudes] * $dwell}]

    set lines [list [::ngspice::preamble $context "wetcoil compression"]]
    lappend lines [::ngspice::harness -gain 15 -trim $trim -source none -vdd $vdd]
    lappend lines [::bench::enveloped_source $points]
    set table [::bench::transient $context compression $lines [format %.6g $stop] "v(inp) v(inn) v(outp) v(outn)"]

    set times [::ngspice::column $table time]
    set input {}
    set output {}
    set common {}
    set lowest {}
    foreach a [::ngspice::column $table v(inp)] b [::ngspice::column $table v(inn)] \
            c [::ngspice::column $table v(outp)] d [::ngspice::column $table v(outn)] {
        lappend input [expr {$a - $b}]
        lappend output [expr {$c - $d}]
        lappend common [expr {0.5 * ($c + $d)}]
        lappend lowest [expr {min($c, $d)}]
    }
    set inputs {}
    set outputs {}
    set steps {}
    for {set k 0} {$k < [llength $amplitudes]} {incr k} {
        set end [expr {($k + 1) * $dwell}]
        set start [expr {$end - 5 * $period}]
        lappend inputs [::measure::harmonic $times $input $start $end 2.44e9]
        lappend outputs [::measure::harmonic $times $output $start $end 2.44e9]
        lappend steps [list $start $end]
    }
    ::ngspice::figure p1db_vpk [::measure::p1db $inputs $outputs]

    # trough and second-harmonic common mode at the steps nearest 0.7 and 1.0 V out
    foreach target {0.7 1.0} label {07 10} {
        set nearest 0
        for {set k 1} {$k < [llength $outputs]} {incr k} {
            if {abs([lindex $outputs $k] - $target) < abs([lindex $outputs $nearest] - $target)} {
                set nearest $k
            }
        }
        lassign [lindex $steps $nearest] start end
        ::ngspice::figure output${label}_vpk [lindex $outputs $nearest]
        ::ngspice::figure trough${label}_v [::measure::minimum $times $lowest $start $end]
        ::ngspice::figure cm2f0_${label}_mv [expr {1000 * [::measure::harmonic $times $common $start $end 2.44e9 2]}]
    }
}
