source [file join [file dirname [info script]] common.tcl]

# Stability of both modes at every gain code with 10 fF from each output to its own input gate, for
# layout coupling between cells that no extraction carries. The tank is tuned to the trim code of
# largest AC gain at code 15, since this bench quotes no gain after trim.
::bench::main {
    set context [::ngspice::context {}]
    set trim [::trim::ac_pick $context]
    ::ngspice::figure trim_code $trim
    ::bench::stability $context $trim [::bench::coupled_top $context 10f]
}
