source [file join [file dirname [info script]] common.tcl]

# AC gain at 2.44 GHz, supply current and input 1 dB compression, code 15, at four reference
# currents, with the tank at the trim code of largest AC gain at 100 uA
::bench::main {
    set context [::ngspice::context {}]
    set trim [::trim::ac_pick $context]
    ::ngspice::figure trim_code $trim

    # The shared AC and compression runs build their harness at 100 uA, so the harness takes the
    # reference current of each step from here.
    rename ::ngspice::harness ::ngspice::harness_at_default
    proc ::ngspice::harness {args} {
        ::ngspice::harness_at_default -iref "dc $::reference" {*}$args
    }

    set vdd [dict get $context vdd]
    set amplitudes {0.02 0.12 0.18 0.24 0.32 0.42 0.55}
    foreach microamps {50 75 100 120} {
        set ::reference ${microamps}u

        set amplitude [::bench::ac_amplitudes $context $trim 15 2.44g ac_${microamps}u]
        ::ngspice::figure gain_${microamps}u_db [::bench::gain_at $amplitude 15 2.44g]

        # idle current from a short transient at the operating point
        set lines [list [::ngspice::preamble $context "wetcoil idle current at $microamps uA"]]
        lappend lines [::ngspice::harness -gain 15 -trim $trim -vdd $vdd]
        set table [::bench::transient $context idle_${microamps}u $lines 100n i(vsupply) 1n]
        set current [::measure::window_average [::ngspice::column $table time] [::ngspice::column $table i(vsupply)] 50e-9 100e-9]
        ::ngspice::figure idd_${microamps}u_ma [expr {-1000 * $current}]

        set sweep [::bench::compression_sweep $context $trim 15 $amplitudes]
        lassign [::measure::p1db_point [dict get $sweep inputs] [dict get $sweep outputs]] input output
        ::ngspice::figure p1db_input_${microamps}u_vpk $input
    }
}
