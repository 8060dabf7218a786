namespace eval ::wake::test {
    variable period [expr {1.0 / 2.44e9}]
    variable wake 20e-9

    # per-period gains at the mid time of each period: -40 dB before the wake, then a function of
    # the time after it
    proc gains {after_of stop} {
        variable period
        variable wake
        set result {}
        for {set k 0} {($k + 0.5) * $period < $stop} {incr k} {
            set t [expr {($k + 0.5) * $period}]
            if {$t < $wake} {
                lappend result [list $t -40.0]
            } else {
                lappend result [list $t [$after_of [expr {$t - $wake}]]]
            }
        }
        return $result
    }

    # 6 dB short at the wake, closing with 100 ns: 0.0404 dB short at 500 ns, within 0.5 dB from
    # 100 ns ln 12 = 248.5 ns
    proc closing {t} { expr {12.0 - 6.0 * exp(-$t / 100e-9)} }
    # the same with 300 ns: 1.13 dB short at 500 ns
    proc slow {t} { expr {12.0 - 6.0 * exp(-$t / 300e-9)} }
    # settled by 100 ns, then 1 dB high from 300 to 320 ns
    proc bump {t} { expr {$t < 100e-9 ? 6.0 : ($t > 300e-9 && $t < 320e-9 ? 13.0 : 12.0)} }
}

test wake-1 {a gain closing with 100 ns reads 0.040 dB short at 500 ns and settles at 248 ns} -body {
    set gains [::wake::test::gains ::wake::test::closing 540e-9]
    set result [::wake::measure $gains 20e-9 500e-9 12.0 0.5]
    list [format %.3f [dict get $result error_db]] [expr {abs([dict get $result wake_time] - 248.5e-9) < 0.5e-9}]
} -result {-0.040 1}

test wake-2 {a gain closing with 300 ns misses 0.5 dB at 500 ns and never settles in the record} -body {
    set gains [::wake::test::gains ::wake::test::slow 540e-9]
    set result [::wake::measure $gains 20e-9 500e-9 12.0 0.5]
    list [format %.2f [dict get $result error_db]] [dict get $result wake_time]
} -result {-1.13 {}}

test wake-3 {an excursion after the first settling moves the wake-up time past it, and a gain above reads positive} -body {
    set gains [::wake::test::gains ::wake::test::bump 540e-9]
    set early [::wake::measure $gains 20e-9 290e-9 12.0 0.5]
    set result [::wake::measure $gains 20e-9 310e-9 12.0 0.5]
    list [format %.2f [dict get $early error_db]] [format %.2f [dict get $result error_db]] \
        [expr {abs([dict get $result wake_time] - 320e-9) < 0.5e-9}]
} -result {0.00 1.00 1}

test wake-4 {a record that ends outside the tolerance gives no wake-up time} -body {
    set gains [::wake::test::gains ::wake::test::closing 540e-9]
    dict get [::wake::measure $gains 20e-9 100e-9 14.0 0.5] wake_time
} -result {}

test wake-5 {a record that ends before the check fails} -body {
    ::wake::measure [::wake::test::gains ::wake::test::closing 400e-9] 20e-9 500e-9 12.0 0.5
} -returnCodes error -match glob -result {the record ends before*}

test wake-6 {a garbled gain fails} -body {
    set gains [::wake::test::gains ::wake::test::closing 540e-9]
    lset gains 100 1 fast
    ::wake::measure $gains 20e-9 500e-9 12.0 0.5
} -returnCodes error -match glob -result {*}

test wake-7 {a missing tolerance fails} -body {
    ::wake::measure [::wake::test::gains ::wake::test::closing 540e-9] 20e-9 500e-9 12.0 {}
} -returnCodes error -match glob -result {*tolerance*}
