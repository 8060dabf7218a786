source [file join [file dirname [info script]] common.tcl]

::bench::main {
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
    set lines [list [::ngspice::preamble $context "wetcoil stability"]]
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

    set least Inf
    foreach code $codes {
        set table [::ngspice::read_complex_table [file join [dict get $context dir] sparameters$code.txt]]
        set frequencies [::ngspice::column $table frequency]
        set code_least Inf
        for {set k 0} {$k < [llength $frequencies]} {incr k} {
            set s {}
            for {set i 1} {$i <= 4} {incr i} {
                set row {}
                for {set j 1} {$j <= 4} {incr j} {
                    lappend row [lindex [::ngspice::column $table S_${i}_$j] $k]
                }
                lappend s $row
            }
            set mu [::measure::mu [::measure::mixed_mode $s]]
            if {$mu < $code_least} {
                set code_least $mu
                set code_frequency [lindex $frequencies $k]
            }
        }
        ::ngspice::figure mu_code$code $code_least
        if {$code_least < $least} {
            set least $code_least
            set least_code $code
            set least_frequency $code_frequency
        }
    }
    ::ngspice::figure mu_min $least
    ::ngspice::figure mu_min_code $least_code
    ::ngspice::figure mu_min_ghz [expr {$least_frequency / 1e9}]
}
