source [file join [file dirname [info script]] common.tcl]
source [file join $::wetcoil_root tcl stress.tcl]

# alter lines that drop en and the reference at 6 ns and raise them again at wake, with 100 ps edges
proc power_down_lines {vdd wake} {
    set rise [expr {$wake + 0.1e-9}]
    set en [list 0 $vdd 6n $vdd 6.1n 0 $wake 0 $rise $vdd]
    set reference [list 0 100u 6n 100u 6.1n 0 $wake 0 $rise 100u]
    return [list "alter ven pwl = \[ [join $en { }] \]" "alter irefsink pwl = \[ [join $reference { }] \]"]
}

# codes 1 and 14 at trim code 7, driven to 1.0 V peak differential out at code 14, 3 dB past its
# compression and at three levels between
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

    # three levels between the two, evenly in dB, for the largest drive at which the limits hold
    set ratio [expr {[dict get $drives past] / [dict get $drives swing]}]
    set cases {swing}
    for {set k 1} {$k <= 3} {incr k} {
        dict set drives step$k [expr {[dict get $drives swing] * $ratio ** ($k / 4.0)}]
        lappend cases step$k
    }
    lappend cases past

    set lines [list [::ngspice::preamble $context "wetcoil device stress"]]
    lappend lines [::ngspice::harness -gain 1 -trim $trim -source none -vdd $vdd]
    lappend lines [::bench::enveloped_source {0 0 1n 1}]
    lappend lines ".option method=trap"
    lappend lines {*}[::ngspice::control]
    lappend lines "save [join $saved { }]"
    foreach case $cases {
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
    set gates {}
    set drains {}
    foreach case $cases {
        set gate 0
        set drain 0
        foreach code {1 14} {
            set table [::ngspice::read_table [file join [dict get $context dir] stress_${case}_$code.txt]]
            lassign [::stress::worst $devices $table] code_gate gate_device code_drain drain_device
            puts "$case, code $code: gate [format %.3f $code_gate] V on $gate_device, drain to source [format %.3f $code_drain] V on $drain_device"
            set gate [expr {max($gate, $code_gate)}]
            set drain [expr {max($drain, $code_drain)}]
        }
        lappend gates $gate
        lappend drains $drain
        if {$case eq "swing"} {
            ::ngspice::figure swing_gate_v $gate
            ::ngspice::figure swing_drain_source_v $drain
        } elseif {$case eq "past"} {
            ::ngspice::figure gate_v $gate
            ::ngspice::figure drain_source_v $drain
        }
    }

    # the rating, as the differential peak at the input pins
    set levels [lmap case $cases {dict get $drives $case}]
    lassign [::stress::largest_held $levels $gates $drains 1.65 1.5] held next
    ::ngspice::figure held_drive_vpk $held
    ::ngspice::figure held_input_vpk [expr {$held / $source_per_pin}]
    if {$next ne ""} {
        ::ngspice::figure missed_input_vpk [expr {$next / $source_per_pin}]
    }

    # Power-down at the rating: en and the reference fall at 6 ns, as the tank rings at full swing, and
    # rise at 156 ns, after the rails and lines have been clamped, with the tone still on. Only code 14
    # runs, because at code 1 the same drive gives a fourteenth of the swing.
    set lines [list [::ngspice::preamble $context "wetcoil device stress, power-down at the rating"]]
    lappend lines [::ngspice::harness -gain 1 -trim $trim -source none -vdd $vdd \
        -en "pwl(0 $vdd 1 $vdd)" -iref "pwl(0 100u 1 100u)"]
    lappend lines [::bench::enveloped_source [list 0 0 1n [format %.4g $held]]]
    lappend lines ".option method=trap"
    lappend lines {*}[::ngspice::control]
    lappend lines "save [join $saved { }]"
    lappend lines {*}[power_down_lines $vdd 156e-9]
    lappend lines {*}[::bench::code_lines gain 14 $vdd]
    lappend lines "tran 10p 230n 0 10p"
    lappend lines "wrdata stress_power_down_14.txt [join $saved { }]"
    lappend lines ".endc"
    ::ngspice::run $context stress_power_down [join $lines \n]
    set table [::ngspice::read_table [file join [dict get $context dir] stress_power_down_14.txt]]
    lassign [::stress::worst $devices $table] gate gate_device drain drain_device
    puts "power-down at the rating, code 14: gate [format %.3f $gate] V on $gate_device, drain to source [format %.3f $drain] V on $drain_device"
    ::ngspice::figure power_down_gate_v $gate
    ::ngspice::figure power_down_drain_source_v $drain
}
