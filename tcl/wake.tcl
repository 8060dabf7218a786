namespace eval ::wake {}

# Gain after a wake-up from per-period gains in dB, {mid gain} pairs, against the settled gain: the
# reading delay seconds after the wake, interpolated between the periods around it, its error, and
# the time after the wake from which every later period lies within tolerance of the settled gain
# (empty when the record never stays there).
proc ::wake::measure {gains wake delay settled_db tolerance} {
    ::code_step::points $gains "gain record"
    ::measure::number $wake "wake time"
    ::measure::number $delay "reading delay"
    ::measure::number $settled_db "settled gain"
    ::measure::number $tolerance "tolerance"
    if {$delay <= 0 || $tolerance <= 0} {
        error "the reading delay and the tolerance must be positive, given $delay s and $tolerance dB"
    }

    set after {}
    foreach point $gains {
        if {[lindex $point 0] >= $wake} {
            lappend after $point
        }
    }
    set reading [::code_step::reading_at $after [expr {$wake + $delay}] "the wake-up check"]

    # the last period outside the tolerance sets the wake-up time
    set within {}
    foreach point $gains {
        lassign $point t value
        if {$t < $wake} continue
        if {abs($value - $settled_db) > $tolerance} {
            set within {}
        } elseif {$within eq ""} {
            set within [expr {$t - $wake}]
        }
    }
    return [dict create reading_db $reading error_db [expr {$reading - $settled_db}] wake_time $within]
}
