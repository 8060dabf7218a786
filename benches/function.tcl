source [file join [file dirname [info script]] common.tcl]

::bench::main {
    set context [::ngspice::context {}]
    set trim [::trim::search $context]
    set vdd [dict get $context vdd]
    set period [expr {1 / 2.44e9}]

    # supply ramped from zero, then a 20 mV burst once the input bias has settled
    set lines [list [::ngspice::preamble $context "wetcoil function from power-up"]]
    set harness [::ngspice::harness -gain 15 -trim $trim -source none -vdd "pwl(0 0 20n $vdd)" -high "pwl(0 0 20n $vdd)" -iref "pwl(0 0 20n 100u)"]
    lappend lines $harness
    lappend lines [::bench::enveloped_source {0 0 250n 0 250.1n 0.02 265n 0.02}]
    set stop 265n
    set table [::bench::transient $context function $lines $stop "v(inp) v(inn) v(outp) v(outn) v(vdd)" 20p]

    set signals [::bench::differential $table]
    set times [dict get $signals times]
    set input [dict get $signals input]
    set output [dict get $signals output]
    set end 265e-9
    set start [expr {$end - 5 * $period}]
    set gain [::measure::gain_db [::measure::harmonic $times $output $start $end 2.44e9] \
        [::measure::harmonic $times $input $start $end 2.44e9]]
    ::ngspice::figure idle_output_mv [expr {1000 * [::measure::harmonic $times $output 240e-9 [expr {240e-9 + 5 * $period}] 2.44e9]}]
    ::ngspice::figure gain_db $gain
}
