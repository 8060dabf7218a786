source [file join [file dirname [info script]] common.tcl]

::bench::main {
    set context [::ngspice::context {}]
    set params [::model::fit [::model::simulate $context]]
    ::model::report $params

    # transistors after their own search
    set trim [::trim::search $context]
    set transistors [::bench::gain_at [::bench::ac_amplitudes $context $trim 15 2.44g] 15 2.44g]

    # model after its own search, in a folder of its own
    set dir [file join [dict get $context dir] model]
    file mkdir $dir
    set model [::model::context [dict replace $context dir $dir] $params]
    set model_trim [::trim::search $model model_]
    set gain [::bench::gain_at [::bench::ac_amplitudes $model $model_trim 15 2.44g] 15 2.44g]

    ::ngspice::figure transistor_gain_db $transistors
    ::ngspice::figure model_gain_db $gain
    ::ngspice::figure gain_error_db [expr {abs($gain - $transistors)}]

    # bank range in inductance, from the resonance at trim codes 15 and 0
    ::ngspice::figure trim_low_pct [::model::spread_for_code $params 15]
    ::ngspice::figure trim_high_pct [::model::spread_for_code $params 0]
    ::ngspice::figure fixed_capacitance_pf [expr {1e12 * [::model::fixed_capacitance $params]}]
}
