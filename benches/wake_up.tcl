source [file join [file dirname [info script]] common.tcl]
source [file join $::wetcoil_root tcl code_step.tcl]
source [file join $::wetcoil_root tcl wake.tcl]

set frequency 2.44e9
set period [expr {1.0 / $frequency}]

# From power-down at its operating point, en and the reference rise together at 20 ns with 1 ns edges,
# and a 20 mV tone at 2.44 GHz runs throughout. Each period's gain is held against the AC gain of
# code 15 at the same trim code.
::bench::main {
    set context [::ngspice::context {}]
    set step [expr {[llength $argv] ? [lindex $argv 0] : "10p"}]
    set vdd [dict get $context vdd]
    set trim [::trim::ac_pick $context]
    ::ngspice::figure trim_code $trim
    set settled [::bench::gain_at [::bench::ac_amplitudes $context $trim {15} 2.44g] 15 2.44g]
    ::ngspice::figure ac_gain_db $settled

    set wake 20e-9
    set rise [expr {$wake + 1e-9}]
    set delay 500e-9
    set stop [expr {$wake + $delay + 4 * $period}]
    set lines [list [::ngspice::preamble $context "wetcoil wake-up"]]
    lappend lines [::ngspice::harness -gain 15 -trim $trim -vdd $vdd \
        -source {"dc 0 sin(0 0.01 2.44g)" "dc 0 sin(0 -0.01 2.44g)"} \
        -en "pwl(0 0 $wake 0 $rise $vdd)" -iref "pwl(0 0 $wake 0 $rise 100u)"]
    set table [::bench::transient $context wake $lines [format %.10g $stop] "v(inp) v(inn) v(outp) v(outn)" $step]

    set time [::ngspice::column $table time]
    set signals [::bench::differential $table]
    set outputs [::code_step::amplitudes $time [dict get $signals output] 0 $stop $frequency]
    set inputs [::code_step::amplitudes $time [dict get $signals input] 0 $stop $frequency]
    set gains [lmap output $outputs input $inputs {
        list [lindex $output 0] [::measure::gain_db [lindex $output 1] [lindex $input 1]]
    }]
    foreach ns {100 200 300} {
        set early [::wake::measure $gains $wake [expr {$ns * 1e-9}] $settled 0.5]
        ::ngspice::figure error_${ns}ns_db [dict get $early error_db]
    }
    set result [::wake::measure $gains $wake $delay $settled 0.5]
    ::ngspice::figure gain_500ns_db [dict get $result reading_db]
    ::ngspice::figure error_500ns_db [dict get $result error_db]
    ::ngspice::figure wake_error_db [expr {abs([dict get $result error_db])}]
    if {[dict get $result wake_time] ne ""} {
        ::ngspice::figure wake_ns [expr {1e9 * [dict get $result wake_time]}]
    } else {
        puts "the gain does not stay within 0.5 dB of the AC gain before the record ends"
    }
}
