namespace eval ::trim {
    variable dwell 12e-9
    variable edge 100e-12
    variable frequency 2.44e9
    variable amplitude 0.05
    variable codes 16
    # Trap at a fixed step has no numerical damping, and its one error on the tank is a warp of
    # frequency, which the source undoes (see warped). Gear at 20 ps damped the tank by up to 1.9 dB
    # at high codes and picked two codes low.
    variable method trap
    variable step 10e-12
    # 0 drives the source at the plain frequency, for accuracy runs against smaller steps
    variable warp 1
    # a step whose half-windows differ by more than this share of the largest reading is not settled
    variable settle_share 0.005
    # a sweep whose spread is under this share of the largest reading is flat
    variable flat_share 0.05
}

# trim pins stepping through every code, one per dwell
proc ::trim::sources {vdd} {
    variable dwell
    variable edge
    variable codes
    set sources {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set points "0 0"
        set level 0
        for {set code 1} {$code < $codes} {incr code} {
            set next [expr {($code >> $bit) & 1}]
            if {$next != $level} {
                set start [expr {$code * $dwell}]
                lappend points [format %.4g $start] [expr {$level ? $vdd : 0}]
                lappend points [format %.4g [expr {$start + $edge}]] [expr {$next ? $vdd : 0}]
                set level $next
            }
        }
        lappend sources "pwl($points)"
    }
    return $sources
}

# The trapezoidal rule at a fixed step h maps a resonance at f onto tan(pi f h)/(pi h), so a source
# driven at atan(pi f h)/(pi h) lands on the tank as f does. It holds for the fundamental only.
proc ::trim::warped {frequency step} {
    ::measure::number $frequency "frequency"
    ::measure::number $step "time step"
    if {$frequency <= 0 || $step < 0} {
        error "the frequency must be positive and the step not negative, given $frequency Hz and $step s"
    }
    if {$step == 0} {
        return [expr {double($frequency)}]
    }
    set pi [expr {acos(-1)}]
    if {$frequency * $step >= 0.5} {
        error "a step of $step s does not resolve $frequency Hz"
    }
    return [expr {atan($pi * $frequency * $step) / ($pi * $step)}]
}

proc ::trim::deck {context} {
    variable dwell
    variable frequency
    variable amplitude
    variable codes
    variable method
    variable step
    variable warp
    set vdd [dict get $context vdd]
    set half [expr {$amplitude / 2.0}]
    set tone [format %.10g [expr {$warp ? [warped $frequency $step] : $frequency}]]
    set source [list "dc 0 sin(0 $half $tone)" "dc 0 sin(0 -$half $tone)"]
    set stop [expr {$codes * $dwell}]
    set lines [list [::ngspice::preamble $context "wetcoil trim search"]]
    lappend lines [::ngspice::harness -gain 15 -trim [sources $vdd] -source $source -vdd $vdd]
    lappend lines ".option method=$method"
    lappend lines {*}[::ngspice::control]
    lappend lines "save v(det) v(detref)"
    lappend lines "tran [format %.4g $step] [format %.4g $stop] 0 [format %.4g $step]"
    lappend lines "wrdata search.txt v(det) v(detref)"
    lappend lines ".endc"
    return [join $lines \n]
}

# five-period average of det minus detref at the end of each code's dwell, with its two halves
proc ::trim::readings {times det detref} {
    variable dwell
    variable frequency
    variable codes
    set difference {}
    foreach a $det b $detref {
        lappend difference [expr {$a - $b}]
    }
    set window [expr {5.0 / $frequency}]
    set result {}
    for {set code 0} {$code < $codes} {incr code} {
        set end [expr {($code + 1) * $dwell}]
        set start [expr {$end - $window}]
        set middle [expr {$end - $window / 2.0}]
        if {$end > [lindex $times end] + 1e-13} {
            error "reading of code $code is missing, the record stops at [lindex $times end]"
        }
        set end [expr {min($end, [lindex $times end])}]
        set whole [::measure::window_average $times $difference $start $end]
        set first [::measure::window_average $times $difference $start $middle]
        set second [::measure::window_average $times $difference $middle $end]
        lappend result [list $whole $first $second]
    }
    return $result
}

# the picked code, or an error that says why the sweep is no good
proc ::trim::evaluate {readings} {
    variable codes
    variable settle_share
    variable flat_share
    if {[llength $readings] != $codes} {
        error "expected $codes readings, found [llength $readings]"
    }
    set averages {}
    set code 0
    foreach reading $readings {
        if {[llength $reading] != 3} {
            error "reading of code $code is missing its half-windows"
        }
        foreach value $reading {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "reading of code $code is not a finite number: '$value'"
            }
        }
        lappend averages [lindex $reading 0]
        incr code
    }
    set pick [::measure::peak_index $averages]
    set largest [lindex $averages $pick]
    set least [tcl::mathfunc::min {*}$averages]
    if {$largest <= 0} {
        error "no positive reading, largest [format %.4g $largest] V (dead or swapped detector)"
    }
    if {$largest - $least < $flat_share * $largest} {
        error "flat sweep, readings span [format %.4g [expr {$largest - $least}]] V of [format %.4g $largest] V"
    }
    if {$pick == 0 || $pick == $codes - 1} {
        error "largest reading at code $pick, the resonance lies outside the bank's range"
    }

    # every step, because a step that reads low for want of settling is never picked and hides the peak
    set code 0
    foreach reading $readings {
        lassign $reading whole first second
        if {abs($first - $second) > $settle_share * $largest} {
            error "code $code not settled, half-windows differ by [format %.4g [expr {abs($first - $second)}]] V"
        }
        incr code
    }
    return $pick
}

proc ::trim::report {readings {prefix ""}} {
    set code 0
    foreach reading $readings {
        set value [lindex $reading 0]
        if {[string is double -strict $value] && $value == $value && abs($value) != Inf} {
            ::ngspice::figure "${prefix}trim_reading${code}_mv" [expr {1000.0 * $value}]
        } else {
            puts "${prefix}trim reading of code $code: '$value'"
        }
        incr code
    }
}

# one transient at code 15 of gain, every trim code in turn; the prefix goes before every printed name
proc ::trim::search {context {prefix ""}} {
    ::ngspice::run $context search [deck $context]
    set table [::ngspice::read_table [file join [dict get $context dir] search.txt]]
    set times [::ngspice::column $table time]
    set readings [readings $times [::ngspice::column $table v(det)] [::ngspice::column $table v(detref)]]
    report $readings $prefix
    set pick [evaluate $readings]
    ::ngspice::figure ${prefix}trim_code $pick
    ::ngspice::figure ${prefix}trim_peak [::measure::peak_position [lmap reading $readings {lindex $reading 0}]]
    return $pick
}

# ac gain at the search frequency, gain code 15, for every trim code in turn
proc ::trim::ac_gains {context} {
    variable codes
    variable frequency
    set vdd [dict get $context vdd]
    set lines [list [::ngspice::preamble $context "wetcoil ac gain of every trim code"]]
    lappend lines [::ngspice::harness -gain 15 -trim 0 -source {"dc 0 ac 0.5" "dc 0 ac 0.5 180"} -vdd $vdd]
    lappend lines {*}[::ngspice::control]
    for {set code 0} {$code < $codes} {incr code} {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines "alter vtrim$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
        lappend lines "ac lin 1 $frequency $frequency"
        lappend lines "let gain = db(mag(v(outp) - v(outn)) / mag(v(inp) - v(inn)))"
        lappend lines "echo \"trim_ac $code \$&gain\""
        lappend lines "destroy all"
    }
    lappend lines ".endc"
    set text [::ngspice::run $context trim_ac [join $lines \n]]
    set gains [dict create]
    foreach line [split $text \n] {
        if {[regexp {^trim_ac\s+(\d+)\s+(\S+)\s*$} $line -> code gain]} {
            dict set gains $code [::measure::number $gain "ac gain of trim code $code"]
        }
    }
    set result {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $gains $code]} {
            error "the ac run gave no gain for trim code $code"
        }
        lappend result [dict get $gains $code]
    }
    return $result
}

# The trim code of largest ac gain at gain code 15, for benches that quote no absolute gain after
# trim: sixteen ac points take seconds where the search takes minutes.
proc ::trim::ac_pick {context} {
    variable codes
    set pick [::measure::peak_index [ac_gains $context]]
    if {$pick == 0 || $pick == $codes - 1} {
        error "largest ac gain at trim code $pick, the resonance lies outside the bank's range"
    }
    return $pick
}

# AC gain of every trim code at gain code 15, the best of them, and what the pick gives up against it
proc ::trim::pick_loss {context pick} {
    set gains [ac_gains $context]
    set code 0
    foreach gain $gains {
        ::ngspice::figure trim_ac${code}_db $gain
        incr code
    }
    ::ngspice::figure trim_ac_best [::measure::peak_index $gains]
    ::ngspice::figure pick_loss_db [::measure::pick_loss $gains $pick]
}

# the search, then what its pick gives up against the trim code of largest AC gain
proc ::trim::main {options} {
    if {[llength $options] % 2} {
        error "options come in pairs: $options"
    }
    set context [::ngspice::context $options]
    pick_loss $context [search $context]
}
