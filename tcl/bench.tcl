namespace eval ::benchrun {}

# Bench names, corner names and stretch rows of a configuration and the files it includes. Only the
# keys that the summary needs are read: name in [[bench]], [[corner]] and [[spec]] tables, stretch in
# [[spec]], and include.
proc ::benchrun::configuration {path {root .} {seen {}}} {
    if {$path in $seen} {
        error "$path includes itself"
    }
    set file [file join $root $path]
    if {![file readable $file]} {
        error "cannot read the configuration $path"
    }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel

    set benches {}
    set corners {}
    set stretch {}
    set includes {}
    set title [file rootname [file tail $path]]
    set table ""
    set name ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {[regexp {^\[\[\s*([A-Za-z_.]+)\s*\]\]} $line -> table]} {
            set name ""
            continue
        }
        if {[regexp {^\[\s*([A-Za-z_.]+)\s*\]} $line -> table]} {
            continue
        }
        if {[regexp {^name\s*=\s*"([^"]*)"} $line -> value]} {
            set name $value
            if {$table eq "bench"} {
                if {$value eq "" || $value in $benches} {
                    error "$path line $number: bench name \"$value\" is empty or repeated"
                }
                lappend benches $value
            } elseif {$table eq "corner"} {
                if {$value eq "" || $value in $corners} {
                    error "$path line $number: corner name \"$value\" is empty or repeated"
                }
                lappend corners $value
            }
        } elseif {$table eq "spec" && [regexp {^stretch\s*=\s*true\y} $line]} {
            if {$name eq ""} {
                error "$path line $number: stretch before the row's name"
            }
            lappend stretch $name
        } elseif {$table eq "" && [regexp {^include\s*=\s*"([^"]+)"} $line -> value]} {
            lappend includes $value
        }
        if {$table eq "" && [regexp {^name\s*=\s*"([^"]*)"} $line -> value]} {
            set title $value
        }
    }

    foreach include $includes {
        set part [configuration $include $root [concat $seen [list $path]]]
        lappend benches {*}[dict get $part benches]
        lappend corners {*}[dict get $part corners]
        lappend stretch {*}[dict get $part stretch]
    }
    return [dict create name $title benches $benches corners $corners stretch $stretch]
}

# One bench through signoff sim, echoing its output except the lines that match hold. Returns the
# exit status, the missed rows and the held lines.
proc ::benchrun::run {command {hold {}}} {
    set channel [open |[concat $command [list 2>@1]] r]
    set missed {}
    set held {}
    while {[gets $channel line] >= 0} {
        if {$hold ne "" && [regexp $hold $line]} {
            lappend held $line
        } else {
            puts $line
            flush stdout
        }
        if {[regexp {^row (\S+), missed\y} $line -> row]} {
            lappend missed $row
        }
    }
    set status 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        } else {
            set status "failed: $message"
        }
    }
    return [list $status $missed $held]
}

# the folder that signoff sim empties and fills for a bench of a configuration
proc ::benchrun::sim_folder {parsed bench} {
    regsub -all {[^\w+-]} $bench _ name
    return [file join build signoff "[dict get $parsed name].sim.[string range $name 0 79]"]
}

# folder name of a kept run: the corner, and the inductance spread where one was given
proc ::benchrun::run_name {corner {spread ""}} {
    if {$spread eq ""} {
        return $corner
    }
    if {![string is double -strict $spread]} {
        error "spread \"$spread\" is not a number"
    }
    if {$spread == 0} {
        return ${corner}_lspread0
    }
    return [format %s_lspread%+g $corner $spread]
}

# Copy a finished run out of the folder that the next signoff sim empties. signoff rewrites the
# folder's .signoff mark when it starts, so an older mark means that this call left no run there.
proc ::benchrun::keep {from to started} {
    set mark [file join $from .signoff]
    if {![file exists $mark] || [file mtime $mark] < $started} {
        error "signoff sim left no run of its own in $from"
    }
    file delete -force $to
    file mkdir [file dirname $to]
    file copy $from $to
    return $to
}

# the corner, checked against the configuration before anything runs, because signoff sim empties a
# bench's run folder before it finds that the corner does not exist
proc ::benchrun::check_corner {parsed config corner} {
    set corners [dict get $parsed corners]
    if {[llength $corners] == 0} {
        error "$config names no corner"
    }
    if {$corner eq ""} {
        error "no corner given; CORNER is one of [join $corners {, }]"
    }
    if {$corner ni $corners} {
        error "corner \"$corner\" is not one of [join $corners {, }] in $config; nothing was run"
    }
}

# Options after the configuration and the corner: --check, --runs FOLDER and --benches NAMES.
proc ::benchrun::options {arguments usage} {
    set options [dict create check 0 runs build/runs benches {}]
    set index 2
    while {$index < [llength $arguments]} {
        set option [lindex $arguments $index]
        if {$option eq "--check"} {
            dict set options check 1
            incr index
        } elseif {$option in {--runs --benches} && $index + 1 < [llength $arguments]} {
            dict set options [string range $option 2 end] [lindex $arguments [expr {$index + 1}]]
            incr index 2
        } else {
            error "usage: $usage"
        }
    }
    if {[llength $arguments] < 2} {
        error "usage: $usage"
    }
    if {[dict get $options runs] eq ""} {
        error "no folder given for the kept runs"
    }
    return $options
}

# Every bench of the configuration at one corner, or those named with --benches. A bench counts as
# missed when signoff sim names a missed row that is not a stretch row, and as failed when it exits
# non-zero without one or leaves no run to keep. With --check, only the corner is checked.
proc ::benchrun::main {arguments} {
    set options [options $arguments "tclsh tcl/bench.tcl CONFIG CORNER ?--check? ?--runs FOLDER? ?--benches NAMES?"]
    lassign $arguments config corner
    set parsed [configuration $config]
    check_corner $parsed $config $corner
    if {[dict get $options check]} {
        return 0
    }
    set benches [dict get $parsed benches]
    if {[llength $benches] == 0} {
        error "$config lists no bench"
    }
    if {[llength [dict get $options benches]]} {
        set unknown [lmap bench [dict get $options benches] {
            if {$bench in $benches} continue
            set bench
        }]
        if {[llength $unknown]} {
            error "no bench [join $unknown {, }] in $config; nothing was run"
        }
        set benches [dict get $options benches]
    }

    set bad {}
    foreach bench $benches {
        puts "== $bench at $corner"
        flush stdout
        set started [clock seconds]
        lassign [run [list signoff sim $config $bench --corner $corner --samples 0]] status missed
        set binding {}
        set stretch {}
        foreach row $missed {
            if {$row in [dict get $parsed stretch]} {
                lappend stretch $row
            } else {
                lappend binding $row
            }
        }
        set notes {}
        if {[llength $binding]} {
            lappend notes "missed [join $binding {, }]"
        }
        if {$status != 0 && ([llength $binding] == 0 || $status != 1)} {
            lappend notes "failed with status $status"
        }
        set kept [file join [dict get $options runs] $bench [run_name $corner]]
        if {[catch {keep [sim_folder $parsed $bench] $kept $started} message]} {
            lappend notes $message
        } else {
            puts "== $bench at $corner: run folder $kept"
        }
        if {[llength $notes]} {
            lappend bad "$bench ([join $notes {; }])"
        }
        if {[llength $stretch]} {
            puts "== $bench: stretch rows missed, which gate nothing: [join $stretch {, }]"
        }
    }

    set count "[llength $benches] [expr {[llength $benches] == 1 ? "bench" : "benches"}]"
    if {[llength $bad] == 0} {
        puts "make bench at $corner: $count run, none with a missed row or a failure;\
            run folders kept under [dict get $options runs]"
        return 0
    }
    puts "make bench at $corner: $count run, [llength $bad] with a missed row or a failure:\
        [join $bad {, }]"
    return 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::benchrun::main $argv} status]} {
        puts stderr "[expr {"--check" in $argv ? "make" : "make bench"}]: $status"
        exit 2
    }
    exit $status
}
