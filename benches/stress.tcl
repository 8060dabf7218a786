source [file join [file dirname [info script]] common.tcl]
source [file join $::wetcoil_root tcl stress.tcl]

# codes 1 and 14 at trim code 7, driven to 1.0 V peak differential out at code 14 and 3 dB past its compression
::bench::main {
    set context [::ngspice::context {}]
    set vdd [dict get $context vdd]
    set trim 7
    set amplitudes {0.02 0.05 0.08 0.1 0.12 0.14 0.16 0.18 0.2 0.24 0.28 0.32 0.4}
    set sweep [::bench::compression_sweep $context $trim 14 $amplitudes]
    set inputs [dict get $sweep inputs]
    set outputs [dict get $sweep outputs]
    set source_per_pin [expr {[lindex $amplitudes 0] / [lindex $inputs 0]}]
    lassign [::measure::p1db_point $inputs $outputs] input output
    set drives [dict create \
        swing [expr {$source_per_pin * [::measure::input_for_output $inputs $outputs 1.0]}] \
        past [expr {$source_per_pin * sqrt(2) * $input}]]
    ::ngspice::figure p1db_input_vpk $input
    ::ngspice::figure swing_drive_vpk [dict get $drives swing]
    ::ngspice::figure past_drive_vpk [dict get $drives past]

    set text ""
    foreach path [list [dict get $context netlist] [file join $::wetcoil_root circuits wetcoil.sp]] {
        set channel [open $path]
        append text [read $channel] \n
        close $channel
    }
    set cells [::stress::subcircuits $text]
    set devices [::stress::flatten $cells wetcoil xdut $::ngspice::dut_nets]
    set saved [lmap net [::stress::nets $devices] {string cat v( $net )}]

    set lines [list [::ngspice::preamble $context "wetcoil device stress"]]
    lappend lines [::ngspice::harness -gain 1 -trim $trim -source none -vdd $vdd]
    lappend lines [::bench::enveloped_source {0 0 1n 1}]
    lappend lines {*}[::ngspice::control]
    lappend lines "save [join $saved { }]"
    foreach case {swing past} {
        foreach code {1 14} {
            lappend lines "alter venvelope pwl = \[ 0 0 1n [format %.4g [dict get $drives $case]] \]"
            lappend lines {*}[::bench::code_lines gain $code $vdd]
            lappend lines "tran 10p 12n 0 10p"
            lappend lines "wrdata stress_${case}_$code.txt [join $saved { }]"
            lappend lines "destroy all"
        }
    }
    lappend lines ".endc"
    ::ngspice::run $context stress [join $lines \n]

    ::ngspice::figure devices [llength $devices]
    foreach case {swing past} prefix {swing_ {}} {
        set gate 0
        set drain 0
        foreach code {1 14} {
            set table [::ngspice::read_table [file join [dict get $context dir] stress_${case}_$code.txt]]
            lassign [::stress::worst $devices $table] code_gate gate_device code_drain drain_device
            puts "$case, code $code: gate [format %.3f $code_gate] V on $gate_device, drain to source [format %.3f $code_drain] V on $drain_device"
            set gate [expr {max($gate, $code_gate)}]
            set drain [expr {max($drain, $code_drain)}]
        }
        ::ngspice::figure ${prefix}gate_v $gate
        ::ngspice::figure ${prefix}drain_source_v $drain
    }
}
