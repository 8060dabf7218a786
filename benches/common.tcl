set ::wetcoil_root [file dirname [file dirname [file normalize [info script]]]]
foreach part {measure ngspice trim model} {
    source [file join $::wetcoil_root tcl $part.tcl]
}

namespace eval ::bench {}

# lines "result KEY... VALUE" that a deck echoes, as a dict of KEY to VALUE
proc ::bench::results {text} {
    set results [dict create]
    foreach line [split $text \n] {
        if {[regexp {^result\s+(.+)\s+(\S+)\s*$} $line -> key value]} {
            dict set results [string trim $key] [::measure::number $value "result $key"]
        }
    }
    return $results
}

proc ::bench::need {results key} {
    if {![dict exists $results $key]} {
        error "the simulation gave no result '$key'"
    }
    return [dict get $results $key]
}

proc ::bench::code_lines {bus code vdd} {
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
        lappend lines "alter v$bus$bit dc = $level"
    }
    return $lines
}

# small-signal output and input amplitudes at each gain code and frequency
proc ::bench::ac_amplitudes {context trim codes frequencies {name ac}} {
    set vdd [dict get $context vdd]
    set lines [list [::ngspice::preamble $context "wetcoil ac gain"]]
    lappend lines [::ngspice::harness -gain 15 -trim $trim -source {"dc 0 ac 0.5" "dc 0 ac 0.5 180"} -vdd $vdd]
    lappend lines {*}[::ngspice::control]
    foreach code $codes {
        lappend lines {*}[code_lines gain $code $vdd]
        foreach frequency $frequencies {
            lappend lines "ac lin 1 $frequency $frequency"
            lappend lines "let output = mag(v(outp) - v(outn))"
            lappend lines "let input = mag(v(inp) - v(inn))"
            lappend lines "echo \"result out $code $frequency \$&output\""
            lappend lines "echo \"result in $code $frequency \$&input\""
            lappend lines "destroy all"
        }
    }
    lappend lines ".endc"
    set results [results [::ngspice::run $context $name [join $lines \n]]]
    set amplitudes [dict create]
    foreach code $codes {
        foreach frequency $frequencies {
            dict set amplitudes $code $frequency [list \
                [need $results "out $code $frequency"] [need $results "in $code $frequency"]]
        }
    }
    return $amplitudes
}

# The same amplitudes over a linear sweep, one ac analysis a code. Every ac analysis solves the
# operating point again, so a point-by-point sweep of 41 frequencies takes about 30 times longer.
proc ::bench::ac_sweep {context trim codes start stop points {name ac_sweep}} {
    set vdd [dict get $context vdd]
    set lines [list [::ngspice::preamble $context "wetcoil ac sweep"]]
    lappend lines [::ngspice::harness -gain 15 -trim $trim -source {"dc 0 ac 0.5" "dc 0 ac 0.5 180"} -vdd $vdd]
    lappend lines {*}[::ngspice::control]
    foreach code $codes {
        lappend lines {*}[code_lines gain $code $vdd]
        lappend lines "ac lin $points $start $stop"
        lappend lines "let output = mag(v(outp) - v(outn))"
        lappend lines "let input = mag(v(inp) - v(inn))"
        lappend lines "wrdata ${name}_$code.txt output input"
        lappend lines "destroy all"
    }
    lappend lines ".endc"
    ::ngspice::run $context $name [join $lines \n]

    set amplitudes [dict create]
    foreach code $codes {
        set table [::ngspice::read_table [file join [dict get $context dir] ${name}_$code.txt]]
        set frequencies [::ngspice::column $table frequency]
        if {[llength $frequencies] != $points} {
            error "the sweep at code $code gave [llength $frequencies] points, not $points"
        }
        foreach frequency $frequencies output [::ngspice::column $table output] input [::ngspice::column $table input] {
            dict set amplitudes $code $frequency [list $output $input]
        }
    }
    return $amplitudes
}

# rows of a small CSV record in a run's folder
proc ::bench::write_csv {path header rows} {
    set channel [open $path w]
    puts $channel [join $header ,]
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
}

proc ::bench::gain_at {amplitudes code frequency} {
    lassign [dict get $amplitudes $code $frequency] output input
    return [::measure::gain_db $output $input]
}

# runs a bench body, turning any failure into a message and a non-zero exit
proc ::bench::main {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "bench failed: $message"
        exit 1
    }
}

# a differential tone whose peak amplitude follows an envelope node, for stepped or burst inputs
proc ::bench::enveloped_source {points} {
    set lines {}
    lappend lines "venvelope envelope 0 pwl([join $points { }])"
    lappend lines "bsourcep sourcep 0 v = 0.5 * v(envelope) * sin(2 * pi * 2.44g * time)"
    lappend lines "bsourcen sourcen 0 v = -0.5 * v(envelope) * sin(2 * pi * 2.44g * time)"
    lappend lines "rsourcep sourcep inp 50"
    lappend lines "rsourcen sourcen inn 50"
    return [join $lines \n]
}

# Every transient here reads an rf amplitude, so it runs with trap: gear damps the tank numerically
# and read it 0.1 to 0.4 dB low at 10 to 20 ps. The settings of each bench are in the transient
# accuracy table of the design notes.
proc ::bench::transient {context name lines stop vectors {step 10p} {largest {}} {options {}}} {
    if {$largest eq ""} {
        set largest $step
    }
    lappend lines [string trim ".option method=trap $options"]
    lappend lines {*}[::ngspice::control]
    lappend lines "tran $step $stop 0 $largest"
    lappend lines "wrdata $name.txt $vectors"
    lappend lines ".endc"
    ::ngspice::run $context $name [join $lines \n]
    return [::ngspice::read_table [file join [dict get $context dir] $name.txt]]
}

# differential input and output, output common mode and lower output of a record of the four pins
proc ::bench::differential {table} {
    set input {}
    set output {}
    set common {}
    set lowest {}
    foreach a [::ngspice::column $table v(inp)] b [::ngspice::column $table v(inn)] \
            c [::ngspice::column $table v(outp)] d [::ngspice::column $table v(outn)] {
        lappend input [expr {$a - $b}]
        lappend output [expr {$c - $d}]
        lappend common [expr {0.5 * ($c + $d)}]
        lappend lowest [expr {min($c, $d)}]
    }
    return [dict create times [::ngspice::column $table time] input $input output $output common $common lowest $lowest]
}

# pwl points of an envelope that holds each amplitude for a dwell and ramps to the next in one edge
proc ::bench::amplitude_steps {amplitudes dwell edge} {
    ::measure::numbers $amplitudes "amplitudes"
    ::measure::number $dwell "dwell"
    ::measure::number $edge "edge"
    if {$edge <= 0 || $edge >= $dwell} {
        error "the edge of [format %.4g $edge] s must lie between 0 and the dwell of [format %.4g $dwell] s"
    }
    set points [list 0 [lindex $amplitudes 0]]
    set t 0
    foreach amplitude [lrange $amplitudes 1 end] {
        set t [expr {$t + $dwell}]
        lappend points [format %.10g $t] [lindex $points end]
        lappend points [format %.10g [expr {$t + $edge}]] $amplitude
    }
    return $points
}

# stepped-amplitude transient at one gain code: source amplitudes, harmonic amplitudes at the pins and a record
proc ::bench::compression_sweep {context trim code amplitudes} {
    set vdd [dict get $context vdd]
    set period [expr {1 / 2.44e9}]
    set dwell [expr {12 * $period}]

    # amplitude steps of twelve periods, each reached within one period
    set points [amplitude_steps $amplitudes $dwell $period]
    set stop [format %.10g [expr {[llength $amplitudes] * $dwell}]]

    set lines [list [::ngspice::preamble $context "wetcoil compression, gain code $code"]]
    lappend lines [::ngspice::harness -gain $code -trim $trim -source none -vdd $vdd]
    lappend lines [enveloped_source $points]
    set table [transient $context compression$code $lines $stop "v(inp) v(inn) v(outp) v(outn)"]

    set signals [differential $table]
    set times [dict get $signals times]
    set input [dict get $signals input]
    set output [dict get $signals output]
    set inputs {}
    set outputs {}
    set windows {}
    for {set k 0} {$k < [llength $amplitudes]} {incr k} {
        set end [expr {min(($k + 1) * $dwell, [lindex $times end])}]
        set start [expr {$end - 5 * $period}]
        lappend inputs [::measure::harmonic $times $input $start $end 2.44e9]
        lappend outputs [::measure::harmonic $times $output $start $end 2.44e9]
        lappend windows [list $start $end]
    }
    return [dict merge $signals [dict create inputs $inputs outputs $outputs windows $windows]]
}

# Transient from power-up at one trim code: supply current over the quiet window before a 20 mV
# burst at 2.44 GHz, and the gain over the last five periods of the burst. The step follows the
# truncation error with trtol tightened to 0.2, which reads the burst within 0.01 dB of a fixed
# 5 ps step in a tenth of the time.
proc ::bench::power_up {context trim name supply iref quiet burst {largest 200p}} {
    set vdd [dict get $context vdd]
    set period [expr {1 / 2.44e9}]
    set start [::measure::number [lindex $burst 0] "burst start"]
    set end [::measure::number [lindex $burst 1] "burst end"]

    set lines [list [::ngspice::preamble $context "wetcoil $name from power-up"]]
    lappend lines [::ngspice::harness -gain 15 -trim $trim -source none -vdd $supply -high $supply -iref $iref]
    lappend lines [enveloped_source [list 0 0 $start 0 [expr {$start + 100e-12}] 0.02 $end 0.02]]
    set table [transient $context $name $lines $end "v(inp) v(inn) v(outp) v(outn) i(vsupply)" 10p $largest trtol=0.2]

    set signals [differential $table]
    set times [dict get $signals times]
    set window [expr {5 * $period}]
    set gain [::measure::gain_db \
        [::measure::harmonic $times [dict get $signals output] [expr {$end - $window}] $end 2.44e9] \
        [::measure::harmonic $times [dict get $signals input] [expr {$end - $window}] $end 2.44e9]]
    set current [expr {-[::measure::window_average $times [::ngspice::column $table i(vsupply)] {*}$quiet]}]
    set idle [::measure::harmonic $times [dict get $signals output] [expr {$start - $window}] $start 2.44e9]
    return [dict create gain_db $gain idd_ma [expr {1000 * $current}] idle_mv [expr {1000 * $idle}]]
}

# A copy of the top level with a capacitance from each output to its own input gate, which
# stands for layout coupling that the drawn cells do not carry between them.
proc ::bench::coupled_top {context capacitance} {
    set channel [open [file join $::wetcoil_root circuits wetcoil.sp]]
    set text [read $channel]
    close $channel
    set coupling "ccouplep outp gatep $capacitance\nccouplen outn gaten $capacitance\n.ends"
    if {![regsub {\n\.ends\s*$} $text "\n$coupling" text]} {
        error "the top level does not end with .ends"
    }
    set channel [open [file join $::wetcoil_root circuits wetcoil_spiral.sp]]
    set spiral [read $channel]
    close $channel
    regsub -line {^\.include wetcoil_spiral\.sp$} $text "" text
    set path [file join [dict get $context dir] wetcoil_coupled.sp]
    set channel [open $path w]
    puts $channel $spiral
    puts $channel $text
    close $channel
    return $path
}

# Four-port S-parameters at every gain code, 0.1 to 10 GHz, and the least stability factor mu of the
# differential (dd) and common (cc) modes, with the code and frequency where each is least. Prints
# mu_codeN (differential), mu_cc_codeN, mu_min, mu_cc_min and their codes and frequencies. A top
# level other than the macro's goes in top.
proc ::bench::stability {context trim {top {}}} {
    set vdd [dict get $context vdd]
    set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    set names {}
    for {set i 1} {$i <= 4} {incr i} {
        for {set j 1} {$j <= 4} {incr j} {
            lappend names S_${i}_$j
        }
    }
    set lines [list [::ngspice::preamble $context "wetcoil stability" $top]]
    lappend lines [::ngspice::harness -gain 15 -trim $trim -ports 1 -vdd $vdd]
    lappend lines {*}[::ngspice::control]
    foreach code $codes {
        lappend lines {*}[code_lines gain $code $vdd]
        lappend lines "sp dec 20 100meg 10g"
        lappend lines "wrdata sparameters$code.txt $names"
        lappend lines "destroy all"
    }
    lappend lines ".endc"
    ::ngspice::run $context stability [join $lines \n]

    set modes {dd cc}
    foreach mode $modes {
        set least($mode) Inf
    }
    foreach code $codes {
        set table [::ngspice::read_complex_table [file join [dict get $context dir] sparameters$code.txt]]
        set frequencies [::ngspice::column $table frequency]
        foreach mode $modes {
            set code_least($mode) Inf
        }
        for {set k 0} {$k < [llength $frequencies]} {incr k} {
            set s {}
            for {set i 1} {$i <= 4} {incr i} {
                set row {}
                for {set j 1} {$j <= 4} {incr j} {
                    lappend row [lindex [::ngspice::column $table S_${i}_$j] $k]
                }
                lappend s $row
            }
            foreach mode $modes {
                set mu [::measure::mu [::measure::mixed_mode $s $mode]]
                if {$mu < $code_least($mode)} {
                    set code_least($mode) $mu
                    set code_frequency($mode) [lindex $frequencies $k]
                }
            }
        }
        foreach mode $modes {
            if {$code_least($mode) < $least($mode)} {
                set least($mode) $code_least($mode)
                set least_code($mode) $code
                set least_frequency($mode) $code_frequency($mode)
            }
        }
        ::ngspice::figure mu_code$code $code_least(dd)
        ::ngspice::figure mu_cc_code$code $code_least(cc)
    }
    foreach mode $modes {
        set prefix [dict get {dd mu cc mu_cc} $mode]
        ::ngspice::figure ${prefix}_min $least($mode)
        ::ngspice::figure ${prefix}_min_code $least_code($mode)
        ::ngspice::figure ${prefix}_min_ghz [expr {$least_frequency($mode) / 1e9}]
    }
}

# AC gain at 2.44 GHz of gain codes 1 to 15 at one trim code, with the range, the worst step error
# and the least step; returns the gains by code
proc ::bench::gain_codes {context trim} {
    set codes {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    set amplitudes [ac_amplitudes $context $trim $codes 2.44g]
    set gains [dict create]
    foreach code $codes {
        dict set gains $code [gain_at $amplitudes $code 2.44g]
        ::ngspice::figure gain${code}_db [dict get $gains $code]
    }
    lassign [::measure::step_error $gains] worst worst_code
    lassign [::measure::min_step $gains] least least_code
    ::ngspice::figure range_db [expr {[dict get $gains 15] - [dict get $gains 1]}]
    ::ngspice::figure step_error_db $worst
    ::ngspice::figure step_error_code $worst_code
    ::ngspice::figure min_step_db $least
    ::ngspice::figure min_step_code $least_code
    return $gains
}
