source [file join [file dirname [info script]] common.tcl]

::bench::main {
    set context [::ngspice::context {}]
    set trim [::trim::search $context]
    set amplitudes [::bench::ac_amplitudes $context $trim 15 2.44g]
    ::ngspice::figure gain_db [::bench::gain_at $amplitudes 15 2.44g]
}
