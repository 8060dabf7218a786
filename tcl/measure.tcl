namespace eval ::measure {
    variable period_2g44 [expr {1.0 / 2.44e9}]
}

proc ::measure::number {value what} {
    if {![string is double -strict $value]} {
        error "$what is not a number: '$value'"
    }
    if {$value != $value || abs($value) == Inf} {
        error "$what is not finite: $value"
    }
    return $value
}

proc ::measure::numbers {values what} {
    if {[llength $values] == 0} {
        error "$what is empty"
    }
    foreach value $values {
        number $value $what
    }
    return $values
}

# trapezoidal mean of a sampled signal over t0..t1, with the ends interpolated
proc ::measure::window_average {times values t0 t1} {
    numbers $times "time"
    numbers $values "signal"
    if {[llength $times] != [llength $values]} {
        error "time and signal differ in length"
    }
    if {$t1 <= $t0} {
        error "empty window $t0 to $t1"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t0 < $first || $t1 > $last} {
        error "window $t0 to $t1 lies outside the record $first to $last"
    }
    set area 0.0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set ta [lindex $times [expr {$i - 1}]]
        set tb [lindex $times $i]
        if {$tb < $ta} {
            error "time runs backwards at sample $i"
        }
        if {$tb <= $t0 || $ta >= $t1 || $tb == $ta} continue
        set va [lindex $values [expr {$i - 1}]]
        set vb [lindex $values $i]
        set lo [expr {max($ta, $t0)}]
        set hi [expr {min($tb, $t1)}]
        set slope [expr {($vb - $va) / ($tb - $ta)}]
        set vlo [expr {$va + $slope * ($lo - $ta)}]
        set vhi [expr {$va + $slope * ($hi - $ta)}]
        set area [expr {$area + 0.5 * ($vlo + $vhi) * ($hi - $lo)}]
    }
    return [expr {$area / ($t1 - $t0)}]
}

# index of the largest value, the lower index on a tie
proc ::measure::peak_index {values} {
    numbers $values "reading list"
    set best 0
    set count [llength $values]
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $values $i] > [lindex $values $best]} {
            set best $i
        }
    }
    return $best
}

# fractional index of the largest value, from a parabola through it and its two neighbours
proc ::measure::peak_position {values} {
    set best [peak_index $values]
    if {$best == 0 || $best == [llength $values] - 1} {
        error "the largest value lies at the end of the list, index $best"
    }
    lassign [lrange $values [expr {$best - 1}] [expr {$best + 1}]] left centre right
    set curvature [expr {$left - 2.0 * $centre + $right}]
    if {$curvature == 0} {
        return [expr {double($best)}]
    }
    return [expr {$best + 0.5 * ($left - $right) / $curvature}]
}

# gain given up by a picked code against the best one, from gains in dB listed by code
proc ::measure::pick_loss {gains pick} {
    numbers $gains "gain list"
    if {![string is integer -strict $pick] || $pick < 0 || $pick >= [llength $gains]} {
        error "picked code '$pick' is not a code of the [llength $gains] listed"
    }
    set best [peak_index $gains]
    return [expr {[lindex $gains $best] - [lindex $gains $pick]}]
}

proc ::measure::db {ratio} {
    number $ratio "ratio"
    if {$ratio <= 0} {
        error "no decibels of a ratio of $ratio"
    }
    return [expr {20.0 * log10($ratio)}]
}

proc ::measure::gain_db {output input} {
    number $output "output amplitude"
    number $input "input amplitude"
    if {$input <= 0} {
        error "input amplitude must be positive, not $input"
    }
    return [db [expr {abs($output) / $input}]]
}

# gains is a dict of code to gain in dB, codes 1 to full
proc ::measure::step_error {gains {full 15}} {
    if {![dict exists $gains $full]} {
        error "no gain at code $full"
    }
    set reference [number [dict get $gains $full] "gain of code $full"]
    set worst -1.0
    set worst_code 0
    for {set code 1} {$code < $full} {incr code} {
        if {![dict exists $gains $code]} {
            error "no gain at code $code"
        }
        set gain [number [dict get $gains $code] "gain of code $code"]
        set ideal [expr {$reference + 20.0 * log10(double($code) / $full)}]
        set error [expr {abs($gain - $ideal)}]
        if {$error > $worst} {
            set worst $error
            set worst_code $code
        }
    }
    return [list $worst $worst_code]
}

# least rise from one code to the next, negative where the gain falls
proc ::measure::min_step {gains {first 1} {last 15}} {
    set least Inf
    set least_code 0
    for {set code $first} {$code < $last} {incr code} {
        foreach c [list $code [expr {$code + 1}]] {
            if {![dict exists $gains $c]} {
                error "no gain at code $c"
            }
            number [dict get $gains $c] "gain of code $c"
        }
        set step [expr {[dict get $gains [expr {$code + 1}]] - [dict get $gains $code]}]
        if {$step < $least} {
            set least $step
            set least_code $code
        }
    }
    if {$least == Inf} {
        error "fewer than two codes"
    }
    return [list $least $least_code]
}

proc ::measure::monotonic {gains {first 1} {last 15}} {
    return [expr {[lindex [min_step $gains $first $last] 0] > 0}]
}

# output amplitude where the gain has fallen 1 dB below its small-signal value
proc ::measure::p1db {inputs outputs} {
    return [lindex [p1db_point $inputs $outputs] 1]
}

# input and output amplitudes where the gain has fallen 1 dB
proc ::measure::p1db_point {inputs outputs} {
    numbers $inputs "input amplitudes"
    numbers $outputs "output amplitudes"
    set count [llength $inputs]
    if {$count != [llength $outputs]} {
        error "input and output amplitude lists differ in length"
    }
    if {$count < 3} {
        error "a compression sweep needs at least three steps"
    }
    set gains {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i > 0 && [lindex $inputs $i] <= [lindex $inputs [expr {$i - 1}]]} {
            error "input amplitudes must rise"
        }
        lappend gains [gain_db [lindex $outputs $i] [lindex $inputs $i]]
    }
    set small [lindex $gains 0]
    for {set i 1} {$i < $count} {incr i} {
        set drop [expr {$small - [lindex $gains $i]}]
        if {$drop >= 1.0} {
            set j [expr {$i - 1}]
            set previous [expr {$small - [lindex $gains $j]}]
            set share [expr {(1.0 - $previous) / ($drop - $previous)}]
            set xa [expr {log10([lindex $inputs $j])}]
            set xb [expr {log10([lindex $inputs $i])}]
            set input [expr {10 ** ($xa + $share * ($xb - $xa))}]
            set gain [expr {[lindex $gains $j] + $share * ([lindex $gains $i] - [lindex $gains $j])}]
            return [list $input [expr {$input * 10 ** ($gain / 20.0)}]]
        }
    }
    error "the gain never fell by 1 dB, the sweep stops too low"
}

# complex numbers as {re im}
proc ::measure::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc ::measure::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}
proc ::measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc ::measure::cscale {a k} {
    list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]
}
proc ::measure::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}
proc ::measure::conj {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}

proc ::measure::complex {value what} {
    if {[llength $value] != 2} {
        error "$what is not a complex pair: '$value'"
    }
    number [lindex $value 0] $what
    number [lindex $value 1] $what
    return $value
}

# differential (dd) or common-mode (cc) two-port of a four-port, ports 1 and 2 the input pair, 3 and 4 the output pair
proc ::measure::mixed_mode {s {mode dd}} {
    if {$mode ni {dd cc}} {
        error "mode must be dd or cc, not '$mode'"
    }
    if {[llength $s] != 4} {
        error "a four-port needs four rows of S-parameters"
    }
    foreach row $s {
        if {[llength $row] != 4} {
            error "a four-port needs four columns of S-parameters"
        }
        foreach value $row {
            complex $value "S-parameter"
        }
    }
    set sign [expr {$mode eq "dd" ? -1.0 : 1.0}]
    set result {}
    foreach {i j} {0 0 0 2 2 0 2 2} {
        set a [lindex $s $i $j]
        set b [cscale [lindex $s $i [expr {$j + 1}]] $sign]
        set c [cscale [lindex $s [expr {$i + 1}] $j] $sign]
        set d [lindex $s [expr {$i + 1}] [expr {$j + 1}]]
        lappend result [cscale [cadd [cadd [cadd $a $b] $c] $d] 0.5]
    }
    return $result
}

# Edwards-Sinsky stability factor of a two-port {s11 s12 s21 s22}
proc ::measure::mu {sparams} {
    if {[llength $sparams] != 4} {
        error "a two-port needs s11 s12 s21 s22"
    }
    foreach value $sparams {
        complex $value "S-parameter"
    }
    lassign $sparams s11 s12 s21 s22
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set numerator [expr {1.0 - [cabs $s11] ** 2}]
    set denominator [expr {[cabs [csub $s22 [cmul $delta [conj $s11]]]] + [cabs [cmul $s12 $s21]]}]
    if {$denominator == 0} {
        error "mu is undefined for this two-port"
    }
    return [expr {$numerator / $denominator}]
}

# running trapezoidal integral of a record, from its first sample
proc ::measure::cumulative {times values} {
    set integral [list 0.0]
    set total 0.0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set j [expr {$i - 1}]
        set total [expr {$total + 0.5 * ([lindex $values $j] + [lindex $values $i]) * ([lindex $times $i] - [lindex $times $j])}]
        lappend integral $total
    }
    return $integral
}

# the running integral at time t, interpolated within its sample interval
proc ::measure::integral_at {times values integral t} {
    set i [lsearch -sorted -real -bisect $times $t]
    if {$i < 0 || ($i == [llength $times] - 1 && $t > [lindex $times end])} {
        error "time $t lies outside the record"
    }
    if {$i == [llength $times] - 1} {
        return [lindex $integral end]
    }
    set ta [lindex $times $i]
    set tb [lindex $times [expr {$i + 1}]]
    set va [lindex $values $i]
    if {$tb == $ta} {
        return [lindex $integral $i]
    }
    set slope [expr {([lindex $values [expr {$i + 1}]] - $va) / ($tb - $ta)}]
    set dt [expr {$t - $ta}]
    return [expr {[lindex $integral $i] + $va * $dt + 0.5 * $slope * $dt * $dt}]
}

# time from the step until every later five-period average stays within tolerance of the final one
proc ::measure::settling {times values step end {tolerance 0.02} {period {}} {periods 5}} {
    variable period_2g44
    if {$period eq ""} {
        set period $period_2g44
    }
    number $step "step time"
    number $end "end time"
    set window [expr {$periods * $period}]
    if {$end - $step < 2 * $window} {
        error "the record after the step is shorter than two windows"
    }
    set final [window_average $times $values [expr {$end - $window}] $end]
    if {$final == 0} {
        error "final value is zero, settling is undefined"
    }
    set band [expr {abs($tolerance * $final)}]
    set increment [expr {$period / 8.0}]
    set count [expr {int(floor(($end - $window - $step) / $increment))}]
    if {$step - $window < [lindex $times 0]} {
        error "no record before the step for a whole window"
    }
    set integral [cumulative $times $values]
    set deviations {}
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$step + $k * $increment}]
        set average [expr {([integral_at $times $values $integral $t] \
            - [integral_at $times $values $integral [expr {$t - $window}]]) / $window}]
        lappend deviations [expr {abs($average - $final)}]
    }
    set last -1
    for {set k 0} {$k <= $count} {incr k} {
        if {[lindex $deviations $k] > $band} {
            set last $k
        }
    }
    if {$last < 0} {
        return 0.0
    }
    if {$last == $count} {
        error "never settled within the record"
    }

    # crossing of the band between the last sample outside and the next
    set outside [lindex $deviations $last]
    set inside [lindex $deviations [expr {$last + 1}]]
    set share [expr {($outside - $band) / ($outside - $inside)}]
    return [expr {($last + $share) * $increment}]
}

# amplitude of one harmonic over a window of whole periods, by correlation
proc ::measure::harmonic {times values t0 t1 frequency {order 1}} {
    number $frequency "frequency"
    set periods [expr {($t1 - $t0) * $frequency * $order}]
    if {abs($periods - round($periods)) > 1e-3 || round($periods) < 1} {
        error "window $t0 to $t1 is not a whole number of periods"
    }
    set omega [expr {2.0 * acos(-1) * $frequency * $order}]
    set inphase {}
    set quadrature {}
    foreach t $times value $values {
        lappend inphase [expr {$value * cos($omega * $t)}]
        lappend quadrature [expr {$value * sin($omega * $t)}]
    }
    set a [expr {2.0 * [window_average $times $inphase $t0 $t1]}]
    set b [expr {2.0 * [window_average $times $quadrature $t0 $t1]}]
    return [expr {hypot($a, $b)}]
}

proc ::measure::minimum {times values t0 t1} {
    numbers $values "signal"
    set least Inf
    foreach t $times value $values {
        if {$t >= $t0 && $t <= $t1 && $value < $least} {
            set least $value
        }
    }
    if {$least == Inf} {
        error "no sample in the window $t0 to $t1"
    }
    return $least
}

# input amplitude that gives a target output amplitude, interpolated between the bracketing steps
proc ::measure::input_for_output {inputs outputs target} {
    numbers $inputs "input amplitudes"
    numbers $outputs "output amplitudes"
    number $target "target amplitude"
    if {[llength $inputs] != [llength $outputs]} {
        error "input and output amplitude lists differ in length"
    }
    for {set i 1} {$i < [llength $outputs]} {incr i} {
        set low [lindex $outputs [expr {$i - 1}]]
        set high [lindex $outputs $i]
        if {$low <= $target && $target <= $high && $high > $low} {
            set share [expr {($target - $low) / ($high - $low)}]
            set a [lindex $inputs [expr {$i - 1}]]
            return [expr {$a + $share * ([lindex $inputs $i] - $a)}]
        }
    }
    error "no step brackets an output of $target"
}
