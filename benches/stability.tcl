source [file join [file dirname [info script]] common.tcl]

# A copy of the top level with a capacitance from each output to its own input gate, which
# stands for layout coupling that the drawn cells do not carry between them.
proc coupled_top {context capacitance} {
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

::bench::main {
    set coupling [expr {[lindex $argv 0] eq "coupled"}]
    set context [::ngspice::context {}]
    set trim [::trim::search $context]
    set vdd [dict get $context vdd]
    set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

    set names {}
    for {set i 1} {$i <= 4} {incr i} {
        for {set j 1} {$j <= 4} {incr j} {
            lappend names S_${i}_$j
        }
    }
    set top {}
    if {$coupling} {
        set top [coupled_top $context 10f]
    }
    set lines [list [::ngspice::preamble $context "wetcoil stability" $top]]
    lappend lines [::ngspice::harness -gain 15 -trim $trim -ports 1 -vdd $vdd]
    lappend lines {*}[::ngspice::control]
    foreach code $codes {
        lappend lines {*}[::bench::code_lines gain $code $vdd]
        lappend lines "sp dec 20 100meg 10g"
        lappend lines "wrdata sparameters$code.txt $names"
        lappend lines "destroy all"
    }
    lappend lines ".endc"
    ::ngspice::run $context stability [join $lines \n]

    set modes [expr {$coupling ? {dd} : {dd cc}}]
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
    }
    foreach mode $modes {
        set prefix [dict get {dd mu cc mu_cc} $mode]
        ::ngspice::figure ${prefix}_min $least($mode)
        ::ngspice::figure ${prefix}_min_code $least_code($mode)
        ::ngspice::figure ${prefix}_min_ghz [expr {$least_frequency($mode) / 1e9}]
    }
}
