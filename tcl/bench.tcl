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
    }

    foreach include $includes {
        set part [configuration $include $root [concat $seen [list $path]]]
        lappend benches {*}[dict get $part benches]
        lappend corners {*}[dict get $part corners]
        lappend stretch {*}[dict get $part stretch]
    }
    return [dict create benches $benches corners $corners stretch $stretch]
}

# one bench through signoff sim, echoing its output; returns the exit status and the missed rows
proc ::benchrun::run {command} {
    set channel [open |[concat $command [list 2>@1]] r]
    set missed {}
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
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
    return [list $status $missed]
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

# Every bench of the configuration at one corner. A bench counts as missed when signoff sim names a
# missed row that is not a stretch row, and as failed when it exits non-zero without one. With
# --check, only the corner is checked.
proc ::benchrun::main {arguments} {
    set check [expr {[lindex $arguments end] eq "--check"}]
    if {$check} {
        set arguments [lrange $arguments 0 end-1]
    }
    if {[llength $arguments] != 2} {
        error "usage: tclsh tcl/bench.tcl CONFIG CORNER ?--check?"
    }
    lassign $arguments config corner
    set parsed [configuration $config]
    check_corner $parsed $config $corner
    if {$check} {
        return 0
    }
    set benches [dict get $parsed benches]
    if {[llength $benches] == 0} {
        error "$config lists no bench"
    }

    set bad {}
    foreach bench $benches {
        puts "== $bench at $corner"
        flush stdout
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
        if {[llength $notes]} {
            lappend bad "$bench ([join $notes {; }])"
        }
        if {[llength $stretch]} {
            puts "== $bench: stretch rows missed, which gate nothing: [join $stretch {, }]"
        }
    }

    set count [llength $benches]
    if {[llength $bad] == 0} {
        puts "make bench at $corner: $count benches run, none with a missed row or a failure"
        return 0
    }
    puts "make bench at $corner: $count benches run, [llength $bad] with a missed row or a failure:\
        [join $bad {, }]"
    return 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::benchrun::main $argv} status]} {
        puts stderr "[expr {[lindex $argv end] eq "--check" ? "make" : "make bench"}]: $status"
        exit 2
    }
    exit $status
}
