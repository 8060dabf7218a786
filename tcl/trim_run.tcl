source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] datasheet.tcl]
source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval ::trimrun {
    # The inductance spread, in percent of the spiral tool's value, that trim codes 1 to 14 bring
    # back to 2.44 GHz at each corner, rounded inwards: trim_low_pct and trim_high_pct of the
    # trimmed bench's model, from signoff sim of that bench at each corner on commit 2f61f0f.
    variable ranges {
        typical {-12.8 10.3}
        slow {-15.9 8.6}
        slow_cold {-16.1 8.3}
        fast {-9.3 12.3}
    }
}

proc ::trimrun::check_spread {corner spread} {
    variable ranges
    if {![string is double -strict $spread]} {
        error "LSPREAD=$spread is not a number of percent"
    }
    if {![dict exists $ranges $corner]} {
        error "no trim range is known at the corner '$corner'"
    }
    lassign [dict get $ranges $corner] lowest highest
    if {$spread < $lowest || $spread > $highest} {
        error "LSPREAD=$spread is outside [format %+g $lowest] to [format %+g $highest] %, the inductance spread\
            that trim codes 1 to 14 cover at $corner; nothing was run"
    }
}

proc ::trimrun::spread_text {spread} {
    if {$spread == 0} {
        return "lspread 0 %"
    }
    return [format "lspread %+g %%" $spread]
}

# Every figure that the trim bench printed, in its order, from a kept run: spec/values.csv gives the
# conditions of the run, under which signoff keeps the bench's log.
proc ::trimrun::figures {folder corner spread} {
    set path [file join $folder spec values.csv]
    set wheres [lsort -unique [lmap value [::datasheet::read_values $path] {dict get $value where}]]
    if {[llength $wheres] != 1} {
        error "$path holds [llength $wheres] conditions, not one: [join $wheres {, }]"
    }
    set where [lindex $wheres 0]
    if {![regexp {^(\S+) lspread=(\S+)$} $where -> found value] || $found ne $corner
            || ![string is double -strict $value] || $value != $spread} {
        error "$path is of the run at '$where', not at $corner with lspread=$spread"
    }

    set log [file join $folder spec trim [::datasheet::folder_name $where] command.log]
    set figures [::datasheet::log_figures $log]
    set names {}
    for {set code 0} {$code < $::trim::codes} {incr code} {
        lappend names trim_reading${code}_mv
    }
    lappend names trim_code trim_peak
    for {set code 0} {$code < $::trim::codes} {incr code} {
        lappend names trim_ac${code}_db
    }
    lappend names trim_ac_best pick_loss_db
    foreach name $names {
        ::datasheet::figure $figures $name $log
    }

    set result {}
    dict for {name values} $figures {
        foreach value $values {
            lappend result $name $value
        }
    }
    return $result
}

# The rows that read the trim bench, each with its conditions and whether this run is one of them.
# A row without corners holds at every corner, and one without lspread at nominal inductance.
proc ::trimrun::rows {config corner spread} {
    set parsed [::datasheet::configuration $config]
    set every [lmap entry [dict get $parsed corners] {dict get $entry name}]
    set result {}
    foreach row [dict get $parsed rows] {
        if {[dict get $row bench] ne "trim"} continue
        set corners [::datasheet::entry $row corners $every]
        set spreads 0
        if {[dict exists $row at lspread]} {
            set spreads [dict get $row at lspread]
        }
        foreach value $spreads {
            if {![string is double -strict $value]} {
                error "row [dict get $row name] of $config gives lspread '$value'"
            }
        }
        set here [expr {$corner in $corners && [llength [lmap value $spreads {
            if {$value != $spread} continue
            set value
        }]] > 0}]
        set where "[join $corners {, }], [join [lmap value $spreads {spread_text $value}] {, }]"
        lappend result [dict create name [dict get $row name] here $here where $where]
    }
    return $result
}

# signoff's verdict lines of the rows specified at this run's conditions and a line naming the
# others, and whether every row specified here was met
proc ::trimrun::judgement {rows held condition} {
    set verdicts [dict create]
    foreach line $held {
        if {![regexp {^row (\S+), ([^:]+):} $line -> name status]} {
            error "cannot read the verdict line '$line'"
        }
        dict set verdicts $name [list $status $line]
    }

    set lines {}
    set others {}
    set good 1
    foreach row $rows {
        set name [dict get $row name]
        if {![dict exists $verdicts $name]} {
            error "signoff sim gave no verdict for row $name"
        }
        lassign [dict get $verdicts $name] status line
        if {[dict get $row here]} {
            lappend lines $line
            if {![regexp {^(met|measured)\y} $status]} {
                set good 0
            }
        } else {
            lappend others "$name (specified at [dict get $row where])"
            if {[string match "not measured*" $status]} {
                set good 0
            }
        }
    }
    if {[llength $lines] == 0} {
        lappend lines "no row of the trim bench is specified at $condition"
    }
    if {[llength $others]} {
        lappend lines "not judged at $condition: [join $others {, }]"
    }
    return [list $good $lines]
}

# The trim bench at one corner and spread through signoff sim. The run is kept under the runs folder,
# every figure is printed from it, and of signoff's verdicts only those of the rows specified at this
# corner and spread are passed on, because signoff sim judges every row of the bench at the
# conditions given.
proc ::trimrun::main {arguments} {
    set usage "tclsh tcl/trim_run.tcl CONFIG CORNER LSPREAD ?--runs FOLDER?"
    set options [::benchrun::options [lrange $arguments 1 end] $usage]
    if {[llength $arguments] < 3 || [dict get $options check] || [llength [dict get $options benches]]} {
        error "usage: $usage"
    }
    lassign $arguments config corner spread
    set parsed [::benchrun::configuration $config]
    ::benchrun::check_corner $parsed $config $corner
    check_spread $corner $spread
    if {"trim" ni [dict get $parsed benches]} {
        error "$config has no trim bench"
    }
    set rows [rows $config $corner $spread]
    set condition "$corner, [spread_text $spread]"

    set command [list signoff sim $config trim --corner $corner --at lspread=$spread --samples 0]
    puts [join $command]
    flush stdout
    set started [clock seconds]
    lassign [::benchrun::run $command {^row \S+, }] status missed held
    set kept [::benchrun::keep [::benchrun::sim_folder $parsed trim] \
        [file join [dict get $options runs] trim [::benchrun::run_name $corner $spread]] $started]
    lassign [judgement $rows $held $condition] good lines

    puts "== every figure of the trim bench at $condition"
    if {[catch {figures $kept $corner $spread} figures]} {
        puts $figures
        set good 0
    } else {
        foreach {name value} $figures {
            puts "$name = $value"
        }
    }
    puts "== rows specified at $condition, as signoff judged them"
    puts [join $lines \n]

    # signoff sim also fails on a row missed where it is not specified, which is no failure here
    if {$status != 0 && ($status != 1 || [llength $missed] == 0)} {
        set good 0
    }
    puts "make trim at $condition: [expr {$good ? "done" : "failed"}], run folder $kept"
    return [expr {!$good}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::trimrun::main $argv} status]} {
        puts stderr "make trim: $status"
        exit 2
    }
    exit $status
}
