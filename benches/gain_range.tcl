source [file join [file dirname [info script]] common.tcl]

::bench::main {
    set context [::ngspice::context {}]
    # the tank at the trim code of largest AC gain at code 15: these rows quote no gain after trim
    set trim [::trim::ac_pick $context]
    ::ngspice::figure trim_code $trim
    ::bench::gain_codes $context $trim
}
