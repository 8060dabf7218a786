source [file join [file dirname [info script]] common.tcl]
source [file join $::wetcoil_root tcl code_step.tcl]

set frequency 2.44e9
set period [expr {1.0 / $frequency}]

# pwl sources of the four gain pins for a list of {time code}, 100 ps edges
proc gain_sources {changes vdd} {
    set sources {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {([lindex $changes 0 1] >> $bit) & 1}]
        set points [list 0 [expr {$level ? $vdd : 0}]]
        foreach change [lrange $changes 1 end] {
            lassign $change t code
            set next [expr {($code >> $bit) & 1}]
            if {$next != $level} {
                lappend points [format %.10g $t] [expr {$level ? $vdd : 0}]
                lappend points [format %.10g [expr {$t + 100e-12}]] [expr {$next ? $vdd : 0}]
                set level $next
            }
        }
        lappend sources "pwl([join $points { }])"
    }
    return $sources
}

# one transient through a list of {time code}, 20 mV peak differential at 2.44 GHz throughout
proc step_run {context trim name changes stop step} {
    set vdd [dict get $context vdd]
    set lines [list [::ngspice::preamble $context "wetcoil code step, $name"]]
    lappend lines [::ngspice::harness -gain [gain_sources $changes $vdd] -trim $trim \
        -source {"dc 0 sin(0 0.01 2.44g)" "dc 0 sin(0 -0.01 2.44g)"} -vdd $vdd]
    set vectors "v(inp) v(inn) v(outp) v(outn) v(xdut.vcas) v(xdut.vlow) v(xdut.xp) v(xdut.xn)"
    return [::bench::transient $context $name $lines $stop $vectors $step]
}

::bench::main {
    set context [::ngspice::context {}]
    set step [expr {[llength $argv] ? [lindex $argv 0] : "10p"}]
    set trim [::trim::ac_pick $context]
    ::ngspice::figure trim_code $trim

    # Each run starts settled at its first code and steps twice, on period boundaries. The
    # first step comes after the tank and the detector have rung up from the operating point.
    set lead [expr {100 * $period}]
    set dwell [expr {172 * $period}]
    set runs {carry {7 8 7} range {1 15 1}}

    # ac gain of every code stepped through, at the same trim code
    set stepped [lsort -integer -unique [concat {*}[dict values $runs]]]
    set amplitudes [::bench::ac_amplitudes $context $trim $stepped 2.44g]
    set references [dict create]
    foreach code $stepped {
        dict set references $code [::bench::gain_at $amplitudes $code 2.44g]
        ::ngspice::figure ac_gain${code}_db [dict get $references $code]
    }

    set errors [dict create]
    set dips [dict create]
    set sags [dict create]
    foreach {name codes} $runs {
        set changes [list [list 0 [lindex $codes 0]]]
        set times {}
        for {set k 1} {$k < [llength $codes]} {incr k} {
            set t [expr {$lead + ($k - 1) * $dwell}]
            lappend changes [list $t [lindex $codes $k]]
            lappend times $t
        }
        set stop [expr {$lead + ([llength $codes] - 1) * $dwell}]
        set table [step_run $context $trim $name $changes [format %.10g [expr {$stop + 20e-12}]] $step]
        set time [::ngspice::column $table time]
        set signals [::bench::differential $table]
        set outputs [::code_step::amplitudes $time [dict get $signals output] 0 $stop $frequency]
        set inputs [::code_step::amplitudes $time [dict get $signals input] 0 $stop $frequency]
        set rails {}
        foreach node {vcas vlow xp xn} {
            dict set rails $node [::code_step::means $time [::ngspice::column $table v(xdut.$node)] 0 $stop $frequency]
        }

        # each step judged on the periods from the end of the one before to the start of the next
        set start {}
        for {set k 1} {$k < [llength $codes]} {incr k} {
            set from [lindex $codes [expr {$k - 1}]]
            set to [lindex $codes $k]
            set t [lindex $times [expr {$k - 1}]]
            set first [expr {$t - $dwell + 1e-12}]
            set last [expr {$t + $dwell - 1e-12}]
            set gains {}
            foreach output $outputs input $inputs {
                set mid [lindex $output 0]
                if {$mid > $first && $mid < $last} {
                    lappend gains [list $mid [::measure::gain_db [lindex $output 1] [lindex $input 1]]]
                }
            }
            set trip {}
            if {$k == [llength $codes] - 1 && $to == [lindex $codes 0]} {
                set trip $start
            }
            set result [::code_step::measure $gains $t 50e-9 \
                [dict get $references $from] [dict get $references $to] $trip]
            if {$k == 1} {
                set start [dict get $result initial_db]
            }
            set label ${from}_to_$to
            ::ngspice::figure gain_${label}_before_db [dict get $result initial_db]
            ::ngspice::figure gain_${label}_50ns_db [dict get $result reading_db]
            ::ngspice::figure gain_${label}_final_db [dict get $result final_db]
            ::ngspice::figure error_${label}_50ns_db [dict get $result reading_error_db]
            ::ngspice::figure error_${label}_final_db [dict get $result final_error_db]
            if {[dict exists $result return_error_db]} {
                ::ngspice::figure return_error_${name}_db [dict get $result return_error_db]
            }
            ::ngspice::figure settle_error_${label}_db [dict get $result settle_error_db]
            ::ngspice::figure dip_${label}_db [dict get $result dip_db]
            ::ngspice::figure least_${label}_ns [expr {1e9 * [dict get $result dip_time]}]
            dict set errors $label [dict get $result settle_error_db]
            dict set dips $label [dict get $result dip_db]

            # rails as their largest change, x as its sag and its overshoot
            foreach node {vcas vlow xp xn} {
                set means {}
                foreach point [dict get $rails $node] {
                    if {[lindex $point 0] > $first && [lindex $point 0] < $last} {
                        lappend means $point
                    }
                }
                if {$node in {vcas vlow}} {
                    ::ngspice::figure ${node}_${label}_mv [expr {1000 * [::code_step::excursion $means $t]}]
                } else {
                    lassign [::code_step::swing $means $t] sag rise
                    dict set sags ${node}_$label $sag
                    ::ngspice::figure ${node}_sag_${label}_mv [expr {1000 * $sag}]
                    ::ngspice::figure ${node}_overshoot_${label}_mv [expr {1000 * $rise}]
                }
            }
        }
    }
    ::ngspice::figure settle_error_db [lindex [::code_step::worst $errors] 0]
    ::ngspice::figure dip_db [lindex [::code_step::worst $dips] 0]
    ::ngspice::figure x_sag_mv [expr {1000 * [lindex [::code_step::worst $sags] 0]}]
}
