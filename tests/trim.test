namespace eval ::trim::test {
    # detector readings of a tank with quality q whose resonance lies at code centre
    proc sweep {centre {q 5.2} {drift 0.00016} {step 0.015}} {
        set readings {}
        for {set code 0} {$code < 16} {incr code} {
            set detune [expr {($code - $centre) * $step}]
            set value [expr {0.2 / sqrt(1 + (2 * $q * $detune) ** 2)}]
            lappend readings [list $value [expr {$value * (1 + $drift / 2)}] [expr {$value * (1 - $drift / 2)}]]
        }
        return $readings
    }

    proc flat_readings {values} {
        set readings {}
        foreach value $values {
            lappend readings [list $value $value $value]
        }
        return $readings
    }
}

test trim-pick-1 {resonance nearer code 7 picks 7} -body {
    ::trim::evaluate [::trim::test::sweep 7.3]
} -result 7

test trim-pick-2 {resonance nearer code 8 picks 8} -body {
    ::trim::evaluate [::trim::test::sweep 7.7]
} -result 8

test trim-pick-3 {an exact tie goes to the lower code} -body {
    ::trim::evaluate [::trim::test::sweep 7.5]
} -result 7

test trim-pick-4 {resonance midway between codes with a detector drifting 0.016 percent is settled} -body {
    ::trim::evaluate [::trim::test::sweep 7.48 5.2 0.00016]
} -result 7

test trim-pick-5 {the same midway case from the other side} -body {
    ::trim::evaluate [::trim::test::sweep 7.52 5.2 0.00016]
} -result 8

test trim-fail-1 {a flat sweep fails} -body {
    ::trim::evaluate [::trim::test::flat_readings [lrepeat 16 0.1]]
} -returnCodes error -match glob -result {flat sweep*}

test trim-fail-2 {a rising sweep picks 15 and fails} -body {
    ::trim::evaluate [::trim::test::sweep 20]
} -returnCodes error -match glob -result {*code 15*outside*}

test trim-fail-3 {a falling sweep picks 0 and fails} -body {
    ::trim::evaluate [::trim::test::sweep -5]
} -returnCodes error -match glob -result {*code 0*outside*}

test trim-fail-4 {a non-finite reading fails} -body {
    set readings [::trim::test::sweep 7.3]
    lset readings 4 0 NaN
    ::trim::evaluate $readings
} -returnCodes error -match glob -result {*code 4*not a finite*}

test trim-fail-5 {a missing reading fails} -body {
    ::trim::evaluate [lrange [::trim::test::sweep 7.3] 0 14]
} -returnCodes error -match glob -result {expected 16 readings*}

test trim-fail-6 {a sweep whose every step still moves fails at its first step} -body {
    ::trim::evaluate [::trim::test::sweep 7.3 5.2 0.02]
} -returnCodes error -match glob -result {code 0 not settled*}

test trim-fail-9 {an unsettled step that reads low beside the peak fails, naming it} -body {
    set readings [::trim::test::sweep 7.3]
    lassign [lindex $readings 8] value
    lset readings 8 [list [expr {0.97 * $value}] [expr {0.96 * $value}] [expr {0.98 * $value}]]
    ::trim::evaluate $readings
} -returnCodes error -match glob -result {code 8 not settled*}

test trim-fail-10 {an unsettled step far from the peak fails as well} -body {
    set readings [::trim::test::sweep 7.3]
    lassign [lindex $readings 2] value
    lset readings 2 [list $value [expr {0.99 * $value}] [expr {1.01 * $value}]]
    ::trim::evaluate $readings
} -returnCodes error -match glob -result {code 2 not settled*}

test trim-pick-6 {a step drifting just under the settling share still picks the peak} -body {
    set readings [::trim::test::sweep 7.7]
    lassign [lindex $readings 3] value
    set drift [expr {0.0049 * 0.2}]
    lset readings 3 [list $value [expr {$value + $drift / 2}] [expr {$value - $drift / 2}]]
    ::trim::evaluate $readings
} -result 8

test trim-fail-7 {swapped detector outputs fail} -body {
    set readings {}
    foreach reading [::trim::test::sweep 7.3] {
        lappend readings [lmap value $reading {expr {-$value}}]
    }
    ::trim::evaluate $readings
} -returnCodes error -match glob -result {*swapped*}

test trim-fail-8 {a garbled reading fails} -body {
    set readings [::trim::test::sweep 7.3]
    lset readings 9 2 0.1x
    ::trim::evaluate $readings
} -returnCodes error -match glob -result {*code 9*}

test trim-read-1 {readings take the last five periods of each dwell} -body {
    set times {}
    set det {}
    set detref {}
    for {set k 0} {$k <= 192 * 50} {incr k} {
        set t [expr {$k * 20e-12}]
        set code [expr {min(int($t / 12e-9), 15)}]
        lappend times $t
        lappend det [expr {0.5 + 0.01 * $code}]
        lappend detref 0.5
    }
    set result {}
    foreach reading [::trim::readings $times $det $detref] {
        lappend result [format %.3f [lindex $reading 0]]
    }
    set result
} -result {0.000 0.010 0.020 0.030 0.040 0.050 0.060 0.070 0.080 0.090 0.100 0.110 0.120 0.130 0.140 0.150}

test trim-read-2 {a record cut short fails} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 100 * 50} {incr k} {
        lappend times [expr {$k * 20e-12}]
        lappend values 0.5
    }
    ::trim::readings $times $values $values
} -returnCodes error -match glob -result {reading of code 8 is missing*}

test trim-source-1 {bit 0 rises at 12 ns with a 100 ps edge and falls at 24 ns} -body {
    lrange [string map {pwl( "" ) ""} [lindex [::trim::sources 1.2] 0]] 0 9
} -result {0 0 1.2e-08 0 1.21e-08 1.2 2.4e-08 1.2 2.41e-08 0}

test trim-source-2 {bit 3 rises once, at code 8} -body {
    lindex [::trim::sources 1.2] 3
} -result {pwl(0 0 9.6e-08 0 9.61e-08 1.2)}

test trim-warp-1 {the warped tone lands on the tank at the wanted frequency under trap's map} -body {
    set warped [::trim::warped 2.44e9 10e-12]
    set pi [expr {acos(-1)}]
    list [format %.6f [expr {$warped / 1e9}]] [format %.9f [expr {tan($pi * $warped * 10e-12) / ($pi * 10e-12) / 1e9}]]
} -result {2.435238 2.440000000}

test trim-warp-2 {the warp shrinks as the square of the step, and a zero step leaves the tone alone} -body {
    set ten [expr {2.44e9 - [::trim::warped 2.44e9 10e-12]}]
    set five [expr {2.44e9 - [::trim::warped 2.44e9 5e-12]}]
    list [format %.1f [expr {$ten / $five}]] [::trim::warped 2.44e9 0]
} -result {4.0 2440000000.0}

test trim-warp-3 {a negative or garbled frequency or step, or a step that cannot resolve the tone, fails} -body {
    lmap arguments {{-2.44e9 10e-12} {2.44e9 -1e-12} {2.44x 10e-12} {2.44e9 {}} {2.44e9 205e-12}} {
        catch {::trim::warped {*}$arguments}
    }
} -result {1 1 1 1 1}
