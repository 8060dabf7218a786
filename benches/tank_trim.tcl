source [file join [file dirname [info script]] common.tcl]

# resonance as the peak of the gain, refined by a parabola in dB through the three best points
proc resonance {amplitudes frequencies} {
    set gains {}
    foreach frequency $frequencies {
        lappend gains [::bench::gain_at $amplitudes 15 $frequency]
    }
    if {[catch {::measure::peak_position $gains} position]} {
        error "the gain peaks at the edge of the sweep: $position"
    }
    set spacing [expr {[lindex $frequencies 1] - [lindex $frequencies 0]}]
    return [expr {[lindex $frequencies 0] + $position * $spacing}]
}

::bench::main {
    set context [::ngspice::context {}]

    # with the argument model, every search and sweep runs on the model fitted at this corner
    if {$::argv eq "model"} {
        set params [::model::fit [::model::simulate $context]]
        ::model::report $params
        set dir [file join [dict get $context dir] model]
        file mkdir $dir
        set context [::model::context [dict replace $context dir $dir] $params]
    } elseif {[llength $::argv]} {
        error "unknown argument '$::argv', only model"
    }

    set frequencies {}
    for {set k 0} {$k <= 40} {incr k} {
        lappend frequencies [expr {2.04e9 + $k * 20e6}]
    }
    lappend frequencies 2.44g

    set trim [::trim::search $context]
    set amplitudes [::bench::ac_amplitudes $context $trim 15 $frequencies]
    set peak [resonance $amplitudes [lrange $frequencies 0 end-1]]
    set gain [::bench::gain_at $amplitudes 15 2.44g]
    ::ngspice::figure resonance_ghz [expr {$peak / 1e9}]
    ::ngspice::figure f_error_pct [expr {100.0 * abs($peak - 2.44e9) / 2.44e9}]
    ::ngspice::figure gain_db $gain

    # the same search and gain at nominal inductance
    if {[dict get $context lspread] == 0} {
        set nominal $gain
    } else {
        set reference [dict replace $context lspread 0]
        set dir [file join [dict get $context dir] nominal]
        file mkdir $dir
        dict set reference dir $dir
        set nominal_trim [::trim::search $reference nominal_]
        set nominal [::bench::gain_at [::bench::ac_amplitudes $reference $nominal_trim 15 2.44g] 15 2.44g]
    }
    ::ngspice::figure nominal_gain_db $nominal
    ::ngspice::figure gain_delta_db [expr {abs($gain - $nominal)}]
}
