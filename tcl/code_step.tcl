namespace eval ::code_step {
    # settled gain before the step and at the end of the record, each over this many periods
    variable window 12
    # the two last windows of a record, and the two before the step, may differ by this much
    variable settled_db 0.05
}

# samples of a record from the last at or before t0 to the first at or after t1
proc ::code_step::slice {times values t0 t1} {
    set first [lsearch -sorted -real -bisect $times $t0]
    set last [lsearch -sorted -real -bisect $times $t1]
    if {$first < 0 || [lindex $times $last] < $t1} {
        incr last
    }
    if {$first < 0 || $last >= [llength $times]} {
        error "window $t0 to $t1 lies outside the record [lindex $times 0] to [lindex $times end]"
    }
    return [list [lrange $times $first $last] [lrange $values $first $last]]
}

# one reading of each whole period from start to stop, as a list of {mid reading}: the amplitude of
# the tone (amplitude) or the mean of the signal (mean)
proc ::code_step::per_period {times values start stop frequency reading} {
    ::measure::numbers $times "time"
    ::measure::numbers $values "signal"
    if {[llength $times] != [llength $values]} {
        error "time and signal differ in length"
    }
    if {$reading ni {amplitude mean}} {
        error "unknown reading '$reading'"
    }
    set period [expr {1.0 / [::measure::number $frequency "frequency"]}]
    set count [expr {int(floor(($stop - $start) / $period + 1e-6))}]
    if {$count < 1} {
        error "no whole period between $start and $stop"
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set t0 [expr {$start + $k * $period}]
        set t1 [expr {$t0 + $period}]
        lassign [slice $times $values $t0 $t1] part_times part_values
        if {$reading eq "amplitude"} {
            set value [::measure::harmonic $part_times $part_values $t0 $t1 $frequency]
        } else {
            set value [::measure::window_average $part_times $part_values $t0 $t1]
        }
        lappend result [list [expr {$t0 + 0.5 * $period}] $value]
    }
    return $result
}

proc ::code_step::amplitudes {times values start stop frequency} {
    return [per_period $times $values $start $stop $frequency amplitude]
}

proc ::code_step::means {times values start stop frequency} {
    return [per_period $times $values $start $stop $frequency mean]
}

# a list of {time value} pairs, checked, rising in time
proc ::code_step::points {points what} {
    if {[llength $points] == 0} {
        error "$what is empty"
    }
    set previous -Inf
    foreach point $points {
        if {[llength $point] != 2} {
            error "$what holds '$point', not a time and a value"
        }
        lassign $point t value
        ::measure::number $t "time in $what"
        ::measure::number $value "value in $what"
        if {$t <= $previous} {
            error "time in $what does not rise at $t"
        }
        set previous $t
    }
    return $points
}

# settled value over the last window of points, checked against the window before it
proc ::code_step::settled {points what} {
    variable window
    variable settled_db
    if {[llength $points] < 2 * $window} {
        error "$what holds [llength $points] periods, fewer than two windows of $window"
    }
    set last 0.0
    foreach point [lrange $points end-[expr {$window - 1}] end] {
        set last [expr {$last + [lindex $point 1]}]
    }
    set last [expr {$last / $window}]
    set previous 0.0
    foreach point [lrange $points end-[expr {2 * $window - 1}] end-$window] {
        set previous [expr {$previous + [lindex $point 1]}]
    }
    set previous [expr {$previous / $window}]
    if {abs($last - $previous) > $settled_db} {
        error "$what is not settled, its last two windows differ by [format %.3g [expr {abs($last - $previous)}]] dB"
    }
    return $last
}

# a reading at time check, interpolated between the two points around it
proc ::code_step::reading_at {points check what} {
    set previous {}
    foreach point $points {
        lassign $point t value
        if {$t >= $check} {
            if {$previous eq ""} {
                error "no period before [format %.4g $check] s to interpolate from"
            }
            lassign $previous ta va
            return [expr {$va + ($value - $va) * ($check - $ta) / ($t - $ta)}]
        }
        set previous $point
    }
    error "the record ends before [format %.4g $check] s, $what"
}

# Settle error and dip of a gain code step from per-period gains in dB, {mid gain} pairs, against
# the AC gains of the codes before and after it. The settle error is the larger distance from the
# AC gain of the new code, at the check and at the end of the record. The last step of a round trip
# also takes the gain before its first step, and its final gain must come back to it.
proc ::code_step::measure {gains step delay from_db to_db {start_db {}}} {
    variable window
    points $gains "gain record"
    ::measure::number $step "step time"
    ::measure::number $delay "settling delay"
    ::measure::number $from_db "ac gain of the code before the step"
    ::measure::number $to_db "ac gain of the code after the step"
    if {$start_db ne ""} {
        ::measure::number $start_db "gain before the round trip"
    }
    set before {}
    set after {}
    foreach point $gains {
        if {[lindex $point 0] < $step} {
            lappend before $point
        } else {
            lappend after $point
        }
    }
    set initial [settled $before "the gain before the step"]
    set final [settled $after "the gain at the end of the record"]

    set check [expr {$step + $delay}]
    set reading [reading_at $after $check "the settling check"]
    set first_window [lindex $after end-[expr {2 * $window - 1}] 0]
    if {$first_window < $check} {
        error "the end windows begin at [format %.4g $first_window] s, before the settling check"
    }

    set reading_error [expr {$reading - $to_db}]
    set final_error [expr {$final - $to_db}]
    set settle_error [expr {max(abs($reading_error), abs($final_error))}]
    set result [dict create initial_db $initial final_db $final reading_db $reading \
        reading_error_db $reading_error final_error_db $final_error]
    if {$start_db ne ""} {
        set return_error [expr {$final - $start_db}]
        set settle_error [expr {max($settle_error, abs($return_error))}]
        dict set result return_error_db $return_error
    }

    # deepest period after the step against the lower of the two ac gains
    set lower [expr {min($from_db, $to_db)}]
    set least Inf
    set least_time 0
    foreach point $after {
        lassign $point t value
        if {$value < $least} {
            set least $value
            set least_time $t
        }
    }
    dict set result settle_error_db $settle_error
    dict set result dip_db [expr {max(0.0, $lower - $least)}]
    dict set result dip_time [expr {$least_time - $step}]
    return $result
}

# settled level of per-period means before the step, and the means after it
proc ::code_step::split_level {means step} {
    variable window
    points $means "record"
    set before {}
    set after {}
    foreach point $means {
        if {[lindex $point 0] < $step} {
            lappend before [lindex $point 1]
        } else {
            lappend after [lindex $point 1]
        }
    }
    if {[llength $before] < $window || [llength $after] == 0} {
        error "the record needs $window periods before the step and one after it"
    }
    set level [expr {[tcl::mathop::+ {*}[lrange $before end-[expr {$window - 1}] end]] / double($window)}]
    return [list $level $after]
}

# largest distance of per-period means after the step from their settled value before it
proc ::code_step::excursion {means step} {
    lassign [split_level $means $step] level after
    set largest 0.0
    foreach value $after {
        if {abs($value - $level) > abs($largest)} {
            set largest [expr {$value - $level}]
        }
    }
    return $largest
}

# largest fall below and largest rise above the settled value before the step, each zero or more
proc ::code_step::swing {means step} {
    lassign [split_level $means $step] level after
    set sag 0.0
    set rise 0.0
    foreach value $after {
        set sag [expr {max($sag, $level - $value)}]
        set rise [expr {max($rise, $value - $level)}]
    }
    return [list $sag $rise]
}

# the largest value of a dict and its key, the first key on a tie
proc ::code_step::worst {values} {
    if {[dict size $values] == 0} {
        error "no values to pick the worst from"
    }
    set worst_key ""
    set worst -Inf
    dict for {key value} $values {
        ::measure::number $value "value of $key"
        if {$value > $worst} {
            set worst $value
            set worst_key $key
        }
    }
    return [list $worst $worst_key]
}
