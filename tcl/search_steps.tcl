#!/usr/bin/env tclsh
# The trim search at its own pre-warped step against plain searches at 5 and 2.5 ps, on the
# transistors or on the model fitted at the same corner. It reads the corner header and the netlist
# that a signoff sim run left in its folder, and ngspice's start-up file from the folder that
# SPICE_USERINIT_DIR names (the run's spice folder), and writes its own runs below a folder of its own.
#
#   tclsh tcl/search_steps.tcl transistors|model RUN_FOLDER VDD LSPREAD OUT_FOLDER > LOG
#   tclsh tcl/search_steps.tcl compare LOG

source [file join [file dirname [file dirname [file normalize [info script]]]] benches common.tcl]

# one search at a step, plain or pre-warped: its readings, pick, peak and wall-clock seconds
proc search_at {context name step warp} {
    set ::trim::step $step
    set ::trim::warp $warp
    set dir [file join [dict get $context dir] $name]
    file mkdir $dir
    set context [dict replace $context dir $dir]
    set start [clock milliseconds]
    ::ngspice::run $context search [::trim::deck $context]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set table [::ngspice::read_table [file join $dir search.txt]]
    set readings [::trim::readings [::ngspice::column $table time] \
        [::ngspice::column $table v(det)] [::ngspice::column $table v(detref)]]
    set pick [::trim::evaluate $readings]
    set averages [lmap reading $readings {lindex $reading 0}]
    return [dict create readings $averages pick $pick peak [::measure::peak_position $averages] seconds $seconds]
}

# largest difference in dB of two sets of readings, and its code
proc difference_db {first second} {
    set worst 0.0
    set worst_code 0
    set code 0
    foreach a $first b $second {
        if {$a <= 0 || $b <= 0} {
            error "reading of code $code is not positive ($a, $b)"
        }
        set difference [expr {abs(20.0 * log10($a / $b))}]
        if {$difference > $worst} {
            set worst $difference
            set worst_code $code
        }
        incr code
    }
    return [list $worst $worst_code]
}

# Trap's error falls as the square of the step, so the readings at 5 and 2.5 ps extrapolate to a
# zero step as r(2.5) + (r(2.5) - r(5)) / 3.
proc extrapolated {coarse fine} {
    lmap a $coarse b $fine {expr {$b + ($b - $a) / 3.0}}
}

# the warped run against each reference, from the readings of the three runs
proc compare {kind runs} {
    set warped [dict get $runs warped_10ps]
    dict set runs zero_step [dict create readings [extrapolated \
        [dict get $runs plain_5ps readings] [dict get $runs plain_2.5ps readings]]]
    dict set runs zero_step pick [::measure::peak_index [dict get $runs zero_step readings]]
    foreach name {plain_5ps plain_2.5ps zero_step} {
        set reference [dict get $runs $name]
        lassign [difference_db [dict get $warped readings] [dict get $reference readings]] worst code
        set pick [dict get $reference pick]
        set tie [expr {abs(20.0 * log10([lindex [dict get $reference readings] [dict get $warped pick]] \
            / [lindex [dict get $reference readings] $pick]))}]
        puts [format "%s warped_10ps against %s: largest difference %.4f dB at code %d, picks %d and %d, the warped pick %.4f dB below the reference's own in its readings" \
            $kind $name $worst $code [dict get $warped pick] $pick $tie]
    }
}

# the readings lines of an earlier run's output
proc read_runs {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set runs [dict create]
    set kind ""
    foreach line [split $text \n] {
        if {[regexp {^(\S+) (warped_10ps|plain_5ps|plain_2\.5ps) readings_mv (.+)$} $line -> kind name values]} {
            set values [::measure::numbers $values "readings of $name"]
            if {[llength $values] != 16} {
                error "$path: $name has [llength $values] readings, not 16"
            }
            dict set runs $name [dict create readings [lmap value $values {expr {$value / 1000.0}}] \
                pick [::measure::peak_index $values]]
        }
    }
    foreach name {warped_10ps plain_5ps plain_2.5ps} {
        if {![dict exists $runs $name]} {
            error "$path holds no readings of $name"
        }
    }
    return [list $kind $runs]
}

if {[lindex $argv 0] eq "compare" && [llength $argv] == 2} {
    if {[catch {compare {*}[read_runs [lindex $argv 1]]} message]} {
        puts stderr "search_steps: $message"
        exit 1
    }
    exit 0
}
if {[llength $argv] != 5} {
    puts stderr "usage: tclsh tcl/search_steps.tcl transistors|model RUN_FOLDER VDD LSPREAD OUT_FOLDER, or compare LOG"
    exit 2
}
lassign $argv kind run vdd lspread out
if {[catch {
    if {![info exists ::env(SPICE_USERINIT_DIR)] || ![file readable [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]} {
        error "SPICE_USERINIT_DIR must name a folder with the run's .spiceinit"
    }
    file mkdir $out
    set context [::ngspice::context [list -header [file join $run header.spice] \
        -netlist [file join $run cells.spice] -dir [file normalize $out] -vdd $vdd -lspread $lspread]]
    if {$kind eq "model"} {
        set params [::model::fit [::model::simulate $context]]
        set context [::model::context $context $params]
    } elseif {$kind ne "transistors"} {
        error "unknown kind '$kind', transistors or model"
    }

    set runs [dict create]
    foreach {name step warp} {warped_10ps 10e-12 1 plain_5ps 5e-12 0 plain_2.5ps 2.5e-12 0} {
        dict set runs $name [search_at $context $name $step $warp]
        set result [dict get $runs $name]
        puts [format "%s %s pick %d peak %.3f seconds %.0f" $kind $name \
            [dict get $result pick] [dict get $result peak] [dict get $result seconds]]
        puts "$kind $name readings_mv [lmap value [dict get $result readings] {format %.4f [expr {1000 * $value}]}]"
    }
    compare $kind $runs
} message]} {
    puts stderr "search_steps: $message"
    exit 1
}
