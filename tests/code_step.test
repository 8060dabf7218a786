namespace eval ::code_step::test {
    variable period [expr {1.0 / 2.44e9}]
    variable step [expr {100 * $period}]
    # dips centred on a period's mid time, about 5, 10 and 30 ns after the step
    variable first [expr {12.5 * $period}]
    variable early [expr {24.5 * $period}]
    variable late [expr {73.5 * $period}]

    # per-period gains at the mid time of each period, from a function of the time after the step
    proc gains {before after_of {periods 300}} {
        variable period
        variable step
        set result {}
        for {set k 0} {$k < $periods} {incr k} {
            set t [expr {($k + 0.5) * $period}]
            if {$t < $step} {
                lappend result [list $t $before]
            } else {
                lappend result [list $t [$after_of [expr {$t - $step}]]]
            }
        }
        return $result
    }

    # 10 dB to 12 dB in a straight line over 60 ns, so 0.333 dB short at 50 ns
    proc rise {t} { expr {10.0 + 2.0 * min(1.0, $t / 60e-9)} }
    # the same in 30 ns
    proc quick {t} { expr {10.0 + 2.0 * min(1.0, $t / 30e-9)} }
    proc bump {t centre width} { expr {exp(-1.0 * (($t - $centre) / $width) ** 2)} }
    # 12 dB to 10 dB through two dips below 10 dB, the deeper one first
    proc dips_early {t} {
        variable early
        variable late
        expr {10.0 - 1.5 * [bump $t $early 2e-9] - 0.7 * [bump $t $late 2e-9]}
    }
    proc dips_late {t} {
        variable early
        variable late
        expr {10.0 - 0.7 * [bump $t $early 2e-9] - 1.5 * [bump $t $late 2e-9]}
    }
    # 10 dB to 12 dB with an overshoot above 12 dB, which is no dip
    proc overshoot {t} { expr {12.0 + 1.0 * [bump $t 10e-9 2e-9]} }
    # still rising 0.1 dB in the last 5 ns
    proc creep {t} { expr {10.0 + 0.02e9 * $t} }
    # a 3 dB gap to 13 dB closing with a time constant of 300 ns, 2.54 dB short at 50 ns
    proc tail {t} { expr {13.0 - 3.0 * exp(-$t / 300e-9)} }
    # up from 10 dB in 5 ns, then held at 13 dB
    proc stuck {t} { expr {10.0 + 3.0 * min(1.0, $t / 5e-9)} }
    # 0.4 dB short at 50 ns, then 0.2 dB over at the end
    proc late {t} { expr {$t < 55e-9 ? 11.6 : 12.2} }
    # 0.2 dB over at 50 ns, then 0.4 dB short at the end
    proc drop {t} { expr {$t < 55e-9 ? 12.2 : 11.6} }
    # 12 dB back down to 10.6 dB, which is where the ac reference of the code puts it
    proc back {t} { expr {10.6 + 1.4 * max(0.0, 1.0 - $t / 10e-9)} }
    proc still {t} { expr {0.4} }

    # a tone whose amplitude steps from 1 to 0.5 at 20 periods, on a level of 0.3, with the
    # step sample written twice as a simulator writes a breakpoint
    proc tone {} {
        variable period
        set times {}
        set values {}
        for {set k 0} {$k <= 40 * 64} {incr k} {
            set t [expr {$k * $period / 64.0}]
            set phase [expr {2.0 * acos(-1) * 2.44e9 * $t + 0.4}]
            if {$k == 20 * 64} {
                lappend times $t
                lappend values [expr {0.3 + sin($phase)}]
            }
            set amplitude [expr {$k < 20 * 64 ? 1.0 : 0.5}]
            lappend times $t
            lappend values [expr {0.3 + $amplitude * sin($phase)}]
        }
        return [list $times $values]
    }
}

test code_step-amplitude-1 {a tone that halves reads 1 and then 0.5, period by period} -body {
    lassign [::code_step::test::tone] times values
    set amplitudes [::code_step::amplitudes $times $values 0 [lindex $times end] 2.44e9]
    list [llength $amplitudes] \
        [format %.4f [lindex $amplitudes 0 1]] [format %.4f [lindex $amplitudes 19 1]] \
        [format %.4f [lindex $amplitudes 20 1]] [format %.4f [lindex $amplitudes 39 1]]
} -result {40 1.0000 1.0000 0.5000 0.5000}

test code_step-amplitude-2 {the level of the same tone reads 0.3 in every period} -body {
    lassign [::code_step::test::tone] times values
    set means [::code_step::means $times $values 0 [lindex $times end] 2.44e9]
    lsort -unique [lmap point $means {format %.4f [lindex $point 1]}]
} -result 0.3000

test code_step-amplitude-3 {a garbled sample fails} -body {
    ::code_step::amplitudes {0 1e-10 2e-10 3e-10 4e-10 5e-10} {0 1 x 0 1 0} 0 4.1e-10 2.44e9
} -returnCodes error -match glob -result {*not a number*}

test code_step-amplitude-4 {a window past the record fails} -body {
    lassign [::code_step::test::tone] times values
    ::code_step::amplitudes $times $values 0 [expr {2 * [lindex $times end]}] 2.44e9
} -returnCodes error -match glob -result {*outside the record*}

test code_step-settle-1 {a ramp 0.333 dB short 50 ns after the step is read as such} -body {
    set result [::code_step::measure [::code_step::test::gains 10.0 ::code_step::test::rise] \
        $::code_step::test::step 50e-9 10.0 12.0]
    list [format %.3f [dict get $result settle_error_db]] [format %.3f [dict get $result initial_db]] \
        [format %.2f [dict get $result final_db]] [format %.3f [dict get $result dip_db]]
} -result {0.333 10.000 12.00 0.000}

test code_step-settle-2 {the same step read 25 ns after it shows the larger shortfall} -body {
    set result [::code_step::measure [::code_step::test::gains 10.0 ::code_step::test::rise] \
        $::code_step::test::step 25e-9 10.0 12.0]
    format %.2f [dict get $result settle_error_db]
} -result 1.17

test code_step-settle-3 {a 3 dB gap closing in 300 ns reads its shortfall at 50 ns, over the limit} -body {
    set result [::code_step::measure [::code_step::test::gains 10.0 ::code_step::test::tail] \
        $::code_step::test::step 50e-9 10.0 13.0]
    set error [dict get $result settle_error_db]
    list [format %.2f $error] [format %.2f [dict get $result reading_error_db]] [expr {$error > 0.5}]
} -result {2.54 -2.54 1}

test code_step-settle-4 {a step held 5 dB short of its ac gain reads 5 dB, over the limit} -body {
    set result [::code_step::measure [::code_step::test::gains 10.0 ::code_step::test::stuck] \
        $::code_step::test::step 50e-9 10.0 18.0]
    set error [dict get $result settle_error_db]
    list [format %.3f $error] [format %.3f [dict get $result reading_error_db]] \
        [format %.3f [dict get $result final_error_db]] [expr {$error > 0.5}]
} -result {5.000 -5.000 -5.000 1}

test code_step-settle-5 {a clean step onto its ac gain reads no error and no dip} -body {
    set result [::code_step::measure [::code_step::test::gains 10.0 ::code_step::test::quick] \
        $::code_step::test::step 50e-9 10.0 12.0]
    list [format %.3f [dict get $result settle_error_db]] [format %.3f [dict get $result dip_db]]
} -result {0.000 0.000}

test code_step-settle-6 {short at 50 ns and over at the end, the larger distance counts} -body {
    set result [::code_step::measure [::code_step::test::gains 10.0 ::code_step::test::late] \
        $::code_step::test::step 50e-9 10.0 12.0]
    list [format %.3f [dict get $result reading_error_db]] [format %.3f [dict get $result final_error_db]] \
        [format %.3f [dict get $result settle_error_db]]
} -result {-0.400 0.200 0.400}

test code_step-settle-7 {over at 50 ns and short at the end, the larger distance counts} -body {
    set result [::code_step::measure [::code_step::test::gains 10.0 ::code_step::test::drop] \
        $::code_step::test::step 50e-9 10.0 12.0]
    list [format %.3f [dict get $result reading_error_db]] [format %.3f [dict get $result final_error_db]] \
        [format %.3f [dict get $result settle_error_db]]
} -result {0.200 -0.400 0.400}

test code_step-trip-1 {a round trip that ends 0.6 dB above its start counts 0.6 dB} -body {
    set result [::code_step::measure [::code_step::test::gains 12.0 ::code_step::test::back] \
        $::code_step::test::step 50e-9 12.0 10.6 10.0]
    list [format %.3f [expr {abs([dict get $result final_error_db])}]] [format %.3f [dict get $result return_error_db]] \
        [format %.3f [dict get $result settle_error_db]]
} -result {0.000 0.600 0.600}

test code_step-trip-2 {a round trip that ends 0.6 dB below its start counts 0.6 dB} -body {
    set result [::code_step::measure [::code_step::test::gains 12.0 ::code_step::test::back] \
        $::code_step::test::step 50e-9 12.0 10.6 11.2]
    list [format %.3f [dict get $result return_error_db]] [format %.3f [dict get $result settle_error_db]]
} -result {-0.600 0.600}

test code_step-trip-3 {a round trip back to its start counts nothing more} -body {
    set result [::code_step::measure [::code_step::test::gains 12.0 ::code_step::test::back] \
        $::code_step::test::step 50e-9 12.0 10.6 10.6]
    list [format %.3f [expr {abs([dict get $result return_error_db])}]] [format %.3f [dict get $result settle_error_db]]
} -result {0.000 0.000}

test code_step-trip-4 {a step that is no round trip gives no return error} -body {
    dict exists [::code_step::measure [::code_step::test::gains 12.0 ::code_step::test::back] \
        $::code_step::test::step 50e-9 12.0 10.6] return_error_db
} -result 0

test code_step-dip-1 {the deeper dip is found when it comes first} -body {
    set result [::code_step::measure [::code_step::test::gains 12.0 ::code_step::test::dips_early] \
        $::code_step::test::step 50e-9 12.0 10.0]
    list [format %.2f [dict get $result dip_db]] [expr {round([dict get $result dip_time] * 1e9)}]
} -result {1.50 10}

test code_step-dip-2 {the deeper dip is found when it comes last} -body {
    set result [::code_step::measure [::code_step::test::gains 12.0 ::code_step::test::dips_late] \
        $::code_step::test::step 50e-9 12.0 10.0]
    list [format %.2f [dict get $result dip_db]] [expr {round([dict get $result dip_time] * 1e9)}]
} -result {1.50 30}

test code_step-dip-3 {the dip of a rising step counts below the lower gain, the one before it} -body {
    proc ::code_step::test::sag {t} { expr {12.0 - 2.8 * [bump $t $::code_step::test::first 2e-9]} }
    set result [::code_step::measure [::code_step::test::gains 10.0 ::code_step::test::sag] \
        $::code_step::test::step 50e-9 10.0 12.0]
    format %.2f [dict get $result dip_db]
} -result 0.80

test code_step-dip-4 {an overshoot above the final gain is no dip} -body {
    set result [::code_step::measure [::code_step::test::gains 10.0 ::code_step::test::overshoot] \
        $::code_step::test::step 50e-9 10.0 12.0]
    dict get $result dip_db
} -result 0.0

test code_step-dip-5 {a dip before the step does not count} -body {
    set gains {}
    foreach point [::code_step::test::gains 12.0 ::code_step::test::dips_early] {
        lassign $point t value
        if {abs($t - 20e-9) < 1e-9} {
            set value 5.0
        }
        lappend gains [list $t $value]
    }
    format %.2f [dict get [::code_step::measure $gains $::code_step::test::step 50e-9 12.0 10.0] dip_db]
} -result 1.50

test code_step-dip-6 {the dip counts below the lower ac gain, not the settled gain} -body {
    set result [::code_step::measure [::code_step::test::gains 12.0 ::code_step::test::dips_early] \
        $::code_step::test::step 50e-9 12.0 10.5]
    format %.2f [dict get $result dip_db]
} -result 2.00

test code_step-end-1 {an end still rising fails} -body {
    ::code_step::measure [::code_step::test::gains 10.0 ::code_step::test::creep] $::code_step::test::step 50e-9 10.0 12.0
} -returnCodes error -match glob -result {*end of the record is not settled*}

test code_step-end-2 {a record that stops before the check fails} -body {
    ::code_step::measure [::code_step::test::gains 10.0 ::code_step::test::quick 200] $::code_step::test::step 50e-9 10.0 12.0
} -returnCodes error -match glob -result {*ends before*}

test code_step-end-3 {end windows that reach back before the check fail} -body {
    ::code_step::measure [::code_step::test::gains 10.0 ::code_step::test::quick 240] $::code_step::test::step 50e-9 10.0 12.0
} -returnCodes error -match glob -result {*before the settling check*}

test code_step-end-4 {a start that has not settled before the step fails} -body {
    set gains {}
    foreach point [::code_step::test::gains 10.0 ::code_step::test::rise] {
        lassign $point t value
        if {$t < $::code_step::test::step} {
            set value [expr {10.0 + 1e9 * $t * 0.05}]
        }
        lappend gains [list $t $value]
    }
    ::code_step::measure $gains $::code_step::test::step 50e-9 10.0 12.0
} -returnCodes error -match glob -result {*before the step is not settled*}

test code_step-input-1 {an empty record fails} -body {
    ::code_step::measure {} 1e-9 50e-9 10.0 12.0
} -returnCodes error -match glob -result {*empty*}

test code_step-input-2 {a garbled gain fails} -body {
    set gains [lreplace [::code_step::test::gains 10.0 ::code_step::test::rise] 150 150 {6.1e-8 11.9x}]
    ::code_step::measure $gains $::code_step::test::step 50e-9 10.0 12.0
} -returnCodes error -match glob -result {*not a number*}

test code_step-input-3 {a period without its gain fails} -body {
    set gains [lreplace [::code_step::test::gains 10.0 ::code_step::test::rise] 150 150 6.1e-8]
    ::code_step::measure $gains $::code_step::test::step 50e-9 10.0 12.0
} -returnCodes error -match glob -result {*not a time and a value*}

test code_step-input-4 {times that do not rise fail} -body {
    set gains [::code_step::test::gains 10.0 ::code_step::test::rise]
    set gains [lreplace $gains 150 151 [lindex $gains 151] [lindex $gains 150]]
    ::code_step::measure $gains $::code_step::test::step 50e-9 10.0 12.0
} -returnCodes error -match glob -result {*does not rise*}

test code_step-input-5 {a garbled step time fails} -body {
    ::code_step::measure [::code_step::test::gains 10.0 ::code_step::test::rise] 4.1e-8x 50e-9 10.0 12.0
} -returnCodes error -match glob -result {*not a number*}

test code_step-input-6 {a missing ac gain fails} -body {
    ::code_step::measure [::code_step::test::gains 10.0 ::code_step::test::rise] $::code_step::test::step 50e-9 10.0 {}
} -returnCodes error -match glob -result {*ac gain of the code after the step is not a number*}

test code_step-input-7 {a garbled ac gain fails} -body {
    ::code_step::measure [::code_step::test::gains 10.0 ::code_step::test::rise] $::code_step::test::step 50e-9 10.0x 12.0
} -returnCodes error -match glob -result {*ac gain of the code before the step is not a number*}

test code_step-input-8 {a garbled start of a round trip fails} -body {
    ::code_step::measure [::code_step::test::gains 12.0 ::code_step::test::back] $::code_step::test::step 50e-9 12.0 10.6 nan
} -returnCodes error -match glob -result {*gain before the round trip is not*}

test code_step-input-9 {an ac gain that is not finite fails} -body {
    ::code_step::measure [::code_step::test::gains 10.0 ::code_step::test::rise] $::code_step::test::step 50e-9 10.0 Inf
} -returnCodes error -match glob -result {*ac gain of the code after the step is not finite*}

test code_step-excursion-1 {a rail that sags 0.2 V and recovers reads -0.2 V} -body {
    set means [::code_step::test::gains 1.0 ::code_step::test::sag_rail]
    format %.3f [::code_step::excursion $means $::code_step::test::step]
} -setup {
    proc ::code_step::test::sag_rail {t} { expr {1.0 - 0.2 * [bump $t 5e-9 3e-9]} }
} -result -0.200

test code_step-excursion-2 {a rail that rises 0.1 V reads +0.1 V} -body {
    set means [::code_step::test::gains 0.5 ::code_step::test::lift_rail]
    format %.3f [::code_step::excursion $means $::code_step::test::step]
} -setup {
    proc ::code_step::test::lift_rail {t} { expr {0.5 + 0.1 * [bump $t 5e-9 3e-9]} }
} -result 0.100

test code_step-swing-1 {x up 50 mV and then down 25 mV reads both apart} -body {
    lmap value [::code_step::swing [::code_step::test::gains 0.4 ::code_step::test::lift_first] $::code_step::test::step] {
        format %.3f $value
    }
} -setup {
    proc ::code_step::test::lift_first {t} { expr {0.4 + 0.05 * [bump $t 5e-9 2e-9] - 0.025 * [bump $t 20e-9 2e-9]} }
} -result {0.025 0.050}

test code_step-swing-2 {x down 50 mV and then up 25 mV reads both apart} -body {
    lmap value [::code_step::swing [::code_step::test::gains 0.4 ::code_step::test::sag_first] $::code_step::test::step] {
        format %.3f $value
    }
} -setup {
    proc ::code_step::test::sag_first {t} { expr {0.4 - 0.05 * [bump $t 5e-9 2e-9] + 0.025 * [bump $t 20e-9 2e-9]} }
} -result {0.050 0.025}

test code_step-swing-3 {a still x reads no sag and no overshoot} -body {
    lmap value [::code_step::swing [::code_step::test::gains 0.4 ::code_step::test::still] $::code_step::test::step] {
        format %.3f $value
    }
} -result {0.000 0.000}

test code_step-swing-4 {a record without its level before the step fails} -body {
    ::code_step::swing [lrange [::code_step::test::gains 0.4 ::code_step::test::still] 95 end] $::code_step::test::step
} -returnCodes error -match glob -result {*periods before the step*}

test code_step-worst-1 {the worst of four steps is found in one order} -body {
    ::code_step::worst {7_to_8 0.2 8_to_7 0.45 1_to_15 0.1 15_to_1 0.3}
} -result {0.45 8_to_7}

test code_step-worst-2 {and in the other} -body {
    ::code_step::worst {7_to_8 0.3 8_to_7 0.1 1_to_15 0.45 15_to_1 0.2}
} -result {0.45 1_to_15}

test code_step-worst-3 {a garbled figure fails} -body {
    ::code_step::worst {7_to_8 0.3 8_to_7 x}
} -returnCodes error -match glob -result {*not a number*}

test code_step-worst-4 {no figures fail} -body {
    ::code_step::worst {}
} -returnCodes error -match glob -result {*no values*}
