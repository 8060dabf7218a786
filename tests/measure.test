namespace eval ::measure::test {
    variable period [expr {1.0 / 2.44e9}]

    # a level with a zero-mean sawtooth droop, as a detector hold node shows
    proc record {level_of start stop {jump 20e-9} {ripple 0.04}} {
        variable period
        set times {}
        set values {}
        set step [expr {$period / 16.0}]
        set count [expr {int(floor(($stop - $start) / $step))}]
        for {set k 0} {$k <= $count} {incr k} {
            set t [expr {$start + $k * $step}]
            set droop [expr {$ripple * (0.5 - ($k % 16) / 16.0)}]
            if {$t > $jump && [lindex $times end] < $jump} {
                lappend times $jump $jump
                lappend values [expr {[$level_of [expr {$jump - 1e-15}]] + $droop}]
                lappend values [expr {[$level_of $jump] + $droop}]
            }
            lappend times $t
            lappend values [expr {[$level_of $t] + $droop}]
        }
        lappend times $stop
        lappend values [lindex $values end]
        return [list $times $values]
    }

    proc step_down {t} { expr {$t < 20e-9 ? 1.0 : 0.5} }
    proc step_up {t} { expr {$t < 20e-9 ? 0.5 : 1.0} }
    proc drift {t} { expr {$t < 20e-9 ? 1.0 : 0.5 + 0.05e9 * ($t - 20e-9)} }
    proc decay {t} { expr {$t < 20e-9 ? 1.0 : 0.5 + 0.5 * exp(-($t - 20e-9) / 2e-9)} }
}

test measure-average-1 {a constant averages to itself} -body {
    format %.6f [::measure::window_average {0 1 2 3} {3 3 3 3} 0.5 2.5]
} -result 3.000000

test measure-average-2 {a ramp averages to its midpoint, with interpolated ends} -body {
    format %.6f [::measure::window_average {0 1 2 3} {0 2 4 6} 0.5 2.0]
} -result 2.500000

test measure-average-3 {a sine over whole periods averages to zero} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 400} {incr k} {
        lappend times [expr {$k * 1e-11}]
        lappend values [expr {sin(2 * acos(-1) * $k / 100.0)}]
    }
    expr {abs([::measure::window_average $times $values 0 2e-9]) < 1e-9}
} -result 1

test measure-average-4 {a window outside the record fails} -body {
    ::measure::window_average {0 1 2} {1 1 1} 1 3
} -returnCodes error -match glob -result {*outside the record*}

test measure-average-5 {a garbled sample fails} -body {
    ::measure::window_average {0 1 2} {1 x 1} 0 2
} -returnCodes error -match glob -result {*not a number*}

test measure-average-6 {an empty record fails} -body {
    ::measure::window_average {} {} 0 1
} -returnCodes error -match glob -result {*empty*}

test measure-average-7 {records of unequal length fail} -body {
    ::measure::window_average {0 1 2} {1 1} 0 1
} -returnCodes error -match glob -result {*differ in length*}

test measure-peak-1 {the peak at 7 is found} -body {
    ::measure::peak_index {1 2 3 4 5 6 7 9.0 8.9 5 4 3 2 1 0.5 0.2}
} -result 7

test measure-peak-2 {the peak at 8 is found, unequal values the other way round} -body {
    ::measure::peak_index {1 2 3 4 5 6 7 8.9 9.0 5 4 3 2 1 0.5 0.2}
} -result 8

test measure-peak-3 {a tie goes to the lower index} -body {
    ::measure::peak_index {1 2 3 9 9 2}
} -result 3

test measure-peak-4 {a non-finite reading fails} -body {
    ::measure::peak_index {1 2 NaN 3}
} -returnCodes error -match glob -result {*not*}

test measure-peak-5 {an empty list fails} -body {
    ::measure::peak_index {}
} -returnCodes error -match glob -result {*empty*}

test measure-pick-loss-1 {a pick two codes below the best gives up the difference} -body {
    format %.3f [::measure::pick_loss {16.0 16.5 16.9 17.10 17.28 17.20 16.8} 2]
} -result 0.380

test measure-pick-loss-2 {the best code first, picked last} -body {
    format %.3f [::measure::pick_loss {17.3 17.1 16.6 16.2} 3]
} -result 1.100

test measure-pick-loss-3 {the best code last, picked first} -body {
    format %.3f [::measure::pick_loss {16.2 16.6 17.1 17.3} 0]
} -result 1.100

test measure-pick-loss-4 {a pick at the best code loses nothing} -body {
    format %.3f [::measure::pick_loss {16.2 17.3 17.1} 1]
} -result 0.000

test measure-pick-loss-5 {a garbled gain fails} -body {
    ::measure::pick_loss {16.0 x 16.4} 1
} -returnCodes error -match glob -result {*not a number*}

test measure-pick-loss-6 {an empty gain list fails} -body {
    ::measure::pick_loss {} 0
} -returnCodes error -match glob -result {*empty*}

test measure-pick-loss-7 {a pick outside the listed codes fails} -body {
    ::measure::pick_loss {16.0 16.2 16.4} 3
} -returnCodes error -match glob -result {*not a code*}

test measure-pick-loss-8 {a missing pick fails} -body {
    ::measure::pick_loss {16.0 16.2 16.4} {}
} -returnCodes error -match glob -result {*not a code*}

test measure-db-1 {twice the amplitude is 6.02 dB} -body {
    format %.3f [::measure::gain_db 2.0 1.0]
} -result 6.021

test measure-db-2 {half the amplitude is -6.02 dB} -body {
    format %.3f [::measure::gain_db 0.5 1.0]
} -result -6.021

test measure-db-3 {a zero input fails} -body {
    ::measure::gain_db 1.0 0
} -returnCodes error -match glob -result {*positive*}

test measure-db-4 {a zero ratio fails} -body {
    ::measure::db 0
} -returnCodes error -match glob -result {*decibels*}

namespace eval ::measure::test {
    proc ideal_gains {full_db} {
        set gains {}
        for {set code 1} {$code <= 15} {incr code} {
            dict set gains $code [expr {$full_db + 20 * log10($code / 15.0)}]
        }
        return $gains
    }
}

test measure-step-1 {ideal codes have no step error} -body {
    lassign [::measure::step_error [::measure::test::ideal_gains 17.0]] worst code
    expr {$worst < 1e-9}
} -result 1

test measure-step-2 {the worst code is found, larger error at 7} -body {
    set gains [::measure::test::ideal_gains 17.0]
    dict set gains 7 [expr {[dict get $gains 7] - 0.3}]
    dict set gains 3 [expr {[dict get $gains 3] + 0.2}]
    lassign [::measure::step_error $gains] worst code
    list [format %.3f $worst] $code
} -result {0.300 7}

test measure-step-3 {the worst code is found, larger error at 3} -body {
    set gains [::measure::test::ideal_gains 17.0]
    dict set gains 7 [expr {[dict get $gains 7] - 0.2}]
    dict set gains 3 [expr {[dict get $gains 3] + 0.3}]
    lassign [::measure::step_error $gains] worst code
    list [format %.3f $worst] $code
} -result {0.300 3}

test measure-step-4 {a missing code fails} -body {
    set gains [::measure::test::ideal_gains 17.0]
    dict unset gains 9
    ::measure::step_error $gains
} -returnCodes error -match glob -result {*code 9*}

test measure-step-5 {the least step and a fall are found} -body {
    set gains [::measure::test::ideal_gains 17.0]
    dict set gains 12 [expr {[dict get $gains 11] - 0.1}]
    lassign [::measure::min_step $gains] least code
    list [format %.3f $least] $code [::measure::monotonic $gains]
} -result {-0.100 11 0}

test measure-step-6 {ideal codes are monotonic, least step between 14 and 15} -body {
    set gains [::measure::test::ideal_gains 17.0]
    lassign [::measure::min_step $gains] least code
    list [format %.3f $least] $code [::measure::monotonic $gains]
} -result {0.599 14 1}

namespace eval ::measure::test {
    # linear gain of 10 up to a hard clip at 1 V
    proc clipped {inputs} {
        set outputs {}
        foreach input $inputs {
            lappend outputs [expr {min(10.0 * $input, 1.0)}]
        }
        return $outputs
    }
}

test measure-p1db-1 {a hard clip at 1 V compresses 1 dB at 1 V out} -body {
    set inputs {0.01 0.02 0.05 0.08 0.1 0.11 0.12 0.15 0.2}
    format %.3f [::measure::p1db $inputs [::measure::test::clipped $inputs]]
} -result 1.000

test measure-p1db-2 {the clip at 2 V is told apart} -body {
    set inputs {0.02 0.05 0.1 0.2 0.22 0.24 0.3}
    set outputs {}
    foreach output [::measure::test::clipped $inputs] input $inputs {
        lappend outputs [expr {min(10.0 * $input, 2.0)}]
    }
    format %.3f [::measure::p1db $inputs $outputs]
} -result 2.000

test measure-p1db-3 {a sweep that never compresses fails} -body {
    ::measure::p1db {0.01 0.02 0.03} {0.1 0.2 0.3}
} -returnCodes error -match glob -result {*never fell*}

test measure-p1db-4 {a garbled amplitude fails} -body {
    ::measure::p1db {0.01 0.02 0.03} {0.1 oops 0.3}
} -returnCodes error -match glob -result {*not a number*}

test measure-p1db-5 {falling input amplitudes fail} -body {
    ::measure::p1db {0.03 0.02 0.01} {0.3 0.2 0.1}
} -returnCodes error -match glob -result {*must rise*}

test measure-mu-1 {a two-port with a known mu} -body {
    format %.4f [::measure::mu {{0.5 0} {0.1 0} {2 0} {0 0}}]
} -result 2.5000

test measure-mu-2 {input and output swapped give another mu} -body {
    format %.4f [::measure::mu {{0 0} {0.1 0} {2 0} {0.5 0}}]
} -result 1.4286

test measure-mu-3 {an active reflection gives mu below one} -body {
    expr {[::measure::mu {{1.2 0} {0.1 0} {2 0} {0 0}}] < 1}
} -result 1

test measure-mu-4 {a missing parameter fails} -body {
    ::measure::mu {{0.5 0} {0.1 0} {2 0}}
} -returnCodes error -match glob -result {*two-port*}

test measure-peak-1 {a parabola sampled off its vertex gives the vertex back} -body {
    set values {}
    foreach k {0 1 2 3 4 5} {
        lappend values [expr {10.0 - ($k - 3.3) ** 2}]
    }
    format %.4f [::measure::peak_position $values]
} -result 3.3000

test measure-peak-2 {the same parabola reversed gives the mirrored vertex} -body {
    set values {}
    foreach k {5 4 3 2 1 0} {
        lappend values [expr {10.0 - ($k - 3.3) ** 2}]
    }
    format %.4f [::measure::peak_position $values]
} -result 1.7000

test measure-peak-3 {a peak at the end of the list fails} -body {
    ::measure::peak_position {1 2 3 4}
} -returnCodes error -match glob -result {*end of the list*}

test measure-peak-4 {a garbled value fails} -body {
    ::measure::peak_position {1 2 x 2}
} -returnCodes error -match glob -result {*not a number*}

test measure-mixed-1 {a balanced four-port gives back its differential two-port} -body {
    set a {0.5 0.1}
    set b {0.1 0}
    set c {2 -1}
    set d {0.2 0.3}
    set s {}
    foreach {x y} [list $a $b $c $d] {
        set px [::measure::cscale $x 0.5]
        set nx [::measure::cscale $x -0.5]
        set py [::measure::cscale $y 0.5]
        set ny [::measure::cscale $y -0.5]
        lappend s [list $px $nx $py $ny] [list $nx $px $ny $py]
    }
    set sdd [::measure::mixed_mode $s]
    set result {}
    foreach value $sdd {
        lappend result [format {%.3f %.3f} {*}$value]
    }
    set result
} -result {{0.500 0.100} {0.100 0.000} {2.000 -1.000} {0.200 0.300}}

test measure-mixed-2 {a common-mode signal does not reach the differential gain} -body {
    set one {1 0}
    set zero {0 0}
    set s [list [list $zero $zero $zero $zero] [list $zero $zero $zero $zero] \
        [list $one $one $zero $zero] [list $one $one $zero $zero]]
    lindex [::measure::mixed_mode $s] 2
} -result {0.0 0.0}

test measure-mixed-3 {a short row fails} -body {
    ::measure::mixed_mode {{{0 0} {0 0} {0 0}} {} {} {}}
} -returnCodes error -match glob -result {*four columns*}

test measure-mixed-4 {a four-port driven alike on both pins gives back its common-mode two-port} -body {
    set a {0.3 -0.2}
    set b {0.05 0}
    set c {1.5 0.5}
    set d {-0.4 0.1}
    set s {}
    foreach {x y} [list $a $b $c $d] {
        set hx [::measure::cscale $x 0.5]
        set hy [::measure::cscale $y 0.5]
        lappend s [list $hx $hx $hy $hy] [list $hx $hx $hy $hy]
    }
    set result {}
    foreach value [::measure::mixed_mode $s cc] {
        lappend result [format {%.3f %.3f} {*}$value]
    }
    lappend result [format {%.3f %.3f} {*}[lindex [::measure::mixed_mode $s dd] 2]]
} -result {{0.300 -0.200} {0.050 0.000} {1.500 0.500} {-0.400 0.100} {0.000 0.000}}

test measure-mixed-5 {the common-mode conversion keeps the sign of a differential signal out of it} -body {
    set a {0.5 0.1}
    set s {}
    set px [::measure::cscale $a 0.5]
    set nx [::measure::cscale $a -0.5]
    set zero {0 0}
    lappend s [list $px $nx $zero $zero] [list $nx $px $zero $zero] \
        [list $zero $zero $zero $zero] [list $zero $zero $zero $zero]
    list [lindex [::measure::mixed_mode $s cc] 0] [format {%.3f %.3f} {*}[lindex [::measure::mixed_mode $s dd] 0]]
} -result {{0.0 0.0} {0.500 0.100}}

test measure-mixed-6 {an unknown mode fails} -body {
    ::measure::mixed_mode {} dc
} -returnCodes error -match glob -result {mode must be dd or cc*}

test measure-settle-1 {a 2:1 step down settles after 0.98 of the window} -body {
    lassign [::measure::test::record ::measure::test::step_down 0 60e-9] times values
    format %.3f [expr {[::measure::settling $times $values 20e-9 60e-9] * 1e9}]
} -result 2.008

test measure-settle-2 {a 2:1 step up settles after 0.96 of the window} -body {
    lassign [::measure::test::record ::measure::test::step_up 0 60e-9] times values
    format %.3f [expr {[::measure::settling $times $values 20e-9 60e-9] * 1e9}]
} -result 1.967

test measure-settle-3 {an exponential decay of 2 ns settles at its computed time} -body {
    lassign [::measure::test::record ::measure::test::decay 0 60e-9] times values
    set measured [::measure::settling $times $values 20e-9 60e-9]

    # the five-period mean of 0.5 + 0.5 exp(-t/tau) meets 1.02 x 0.5 by bisection
    set window [expr {5.0 / 2.44e9}]
    set tau 2e-9
    set lo $window
    set hi 40e-9
    for {set k 0} {$k < 100} {incr k} {
        set t [expr {($lo + $hi) / 2}]
        set mean [expr {0.5 + 0.5 * $tau / $window * (exp(-($t - $window) / $tau) - exp(-$t / $tau))}]
        if {$mean > 0.51} { set lo $t } else { set hi $t }
    }
    expr {abs($measured - $lo) < 20e-12 ? "match" : "measured $measured, computed $lo"}
} -result match

test measure-settle-4 {a record that never settles fails} -body {
    lassign [::measure::test::record ::measure::test::drift 0 60e-9] times values
    ::measure::settling $times $values 20e-9 60e-9
} -returnCodes error -match glob -result {*never settled*}

test measure-settle-5 {a missing record fails} -body {
    ::measure::settling {} {} 20e-9 60e-9
} -returnCodes error -match glob -result {*empty*}

namespace eval ::measure::test {
    proc tone {amplitude second {offset 0.6}} {
        set times {}
        set values {}
        set omega [expr {2 * acos(-1) * 2.44e9}]
        for {set k 0} {$k <= 2000} {incr k} {
            set t [expr {$k * 1e-12}]
            lappend times $t
            lappend values [expr {$offset + $amplitude * sin($omega * $t + 0.3) + $second * cos(2 * $omega * $t)}]
        }
        return [list $times $values]
    }
}

test measure-harmonic-1 {the fundamental of a tone with an offset and a second harmonic} -body {
    lassign [::measure::test::tone 0.3 0.05] times values
    format %.4f [::measure::harmonic $times $values 0 [expr {4 / 2.44e9}] 2.44e9]
} -result 0.3000

test measure-harmonic-2 {the second harmonic of the same tone} -body {
    lassign [::measure::test::tone 0.3 0.05] times values
    format %.4f [::measure::harmonic $times $values 0 [expr {4 / 2.44e9}] 2.44e9 2]
} -result 0.0500

test measure-harmonic-3 {a window of a fractional period fails} -body {
    lassign [::measure::test::tone 0.3 0.05] times values
    ::measure::harmonic $times $values 0 [expr {2.5 / 2.44e9}] 2.44e9
} -returnCodes error -match glob -result {*whole number of periods*}

test measure-minimum-1 {the trough of a tone} -body {
    lassign [::measure::test::tone 0.3 0] times values
    format %.3f [::measure::minimum $times $values 0 1e-9]
} -result 0.300

test measure-minimum-2 {an empty window fails} -body {
    ::measure::minimum {0 1 2} {1 2 3} 5 6
} -returnCodes error -match glob -result {no sample*}

test measure-p1db-6 {the input of the 1 dB point of a hard clip at 1 V} -body {
    set inputs {0.01 0.02 0.05 0.08 0.1 0.11 0.12 0.15 0.2}
    lmap value [::measure::p1db_point $inputs [::measure::test::clipped $inputs]] {format %.4f $value}
} -result {0.1122 1.0000}

test measure-reach-1 {the input that reaches 0.5 V on a gain of 10} -body {
    format %.4f [::measure::input_for_output {0.01 0.04 0.08} {0.1 0.4 0.8} 0.5]
} -result 0.0500

test measure-reach-2 {a target above the sweep fails} -body {
    ::measure::input_for_output {0.01 0.04 0.08} {0.1 0.4 0.8} 1.0
} -returnCodes error -match glob -result {no step brackets*}

test measure-reach-3 {a garbled amplitude fails} -body {
    ::measure::input_for_output {0.01 x 0.08} {0.1 0.4 0.8} 0.5
} -returnCodes error -match glob -result {*not a number*}
