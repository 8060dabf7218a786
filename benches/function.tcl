source [file join [file dirname [info script]] common.tcl]

# supply ramped from zero, then a 20 mV burst once the input bias has settled
::bench::main {
    set context [::ngspice::context {}]
    set trim [::trim::search $context]
    set vdd [dict get $context vdd]
    set ramp "pwl(0 0 20n $vdd)"
    set result [::bench::power_up $context $trim function $ramp "pwl(0 0 20n 100u)" {230e-9 250e-9} {250e-9 265e-9}]
    ::ngspice::figure idle_output_mv [dict get $result idle_mv]
    ::ngspice::figure idd_ma [dict get $result idd_ma]
    ::ngspice::figure gain_db [dict get $result gain_db]
}
