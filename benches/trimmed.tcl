source [file join [file dirname [info script]] common.tcl]

# One trim search, then every figure that the specification quotes after trim, at the picked code:
# the AC gain of every gain code, what the pick gives up against the best AC code, the four-port
# stability of every gain code, the whole macro from power-up with its burst, and the model fitted
# at this corner after its own search against the transistors. A failure anywhere fails every row
# that reads this bench at this corner.
::bench::main {
    set context [::ngspice::context {}]
    set trim [::trim::search $context]

    # AC gain at every gain code, and the pick against the trim code of largest AC gain
    set transistors [dict get [::bench::gain_codes $context $trim] 15]
    ::ngspice::figure gain_db $transistors
    ::trim::pick_loss $context $trim

    # gain against frequency at four codes, a record for the datasheet
    set sweep [::bench::ac_sweep $context $trim {1 3 7 15} 1.5e9 3.5e9 41]
    set rows {}
    foreach code {1 3 7 15} {
        foreach frequency [dict keys [dict get $sweep $code]] {
            lappend rows [list [format %.0f $frequency] $code [format %.6g [::bench::gain_at $sweep $code $frequency]]]
        }
    }
    ::bench::write_csv [file join [dict get $context dir] gain_frequency.csv] {frequency_hz code gain_db} $rows

    # both modes, every gain code
    ::bench::stability $context $trim

    # supply ramped from zero, then a 20 mV burst once the input bias has settled
    set vdd [dict get $context vdd]
    set result [::bench::power_up $context $trim function "pwl(0 0 20n $vdd)" "pwl(0 0 20n 100u)" \
        {230e-9 250e-9} {250e-9 265e-9}]
    ::ngspice::figure idle_output_mv [dict get $result idle_mv]
    ::ngspice::figure function_idd_ma [dict get $result idd_ma]
    ::ngspice::figure function_gain_db [dict get $result gain_db]

    # the model, fitted to block simulations at this corner, after its own search
    set params [::model::fit [::model::simulate $context]]
    ::model::report $params
    set dir [file join [dict get $context dir] model]
    file mkdir $dir
    set model [::model::context [dict replace $context dir $dir] $params]
    set model_trim [::trim::search $model model_]
    set model_gain [::bench::gain_at [::bench::ac_amplitudes $model $model_trim 15 2.44g] 15 2.44g]
    ::ngspice::figure model_gain_db $model_gain
    ::ngspice::figure model_error_db [expr {abs($model_gain - $transistors)}]

    # the inductance spread that the codes the search can pick, 1 to 14, bring back to 2.44 GHz
    ::ngspice::figure trim_low_pct [::model::spread_for_code $params 14]
    ::ngspice::figure trim_high_pct [::model::spread_for_code $params 1]
    ::ngspice::figure fixed_capacitance_pf [expr {1e12 * [::model::fixed_capacitance $params]}]
}
