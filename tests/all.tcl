package require tcltest 2
namespace import ::tcltest::*
set testdir [file dirname [file normalize [info script]]]
set root [file dirname $testdir]
set record [file join $root build tests tcltest.log]
file mkdir [file dirname $record]
file delete $record
configure -testdir $testdir -singleproc 1 -verbose e -outfile $record

foreach part {measure spiral ngspice trim stress code_step wake} {
    source [file join $root tcl $part.tcl]
}
foreach file [lsort [glob -directory $testdir *.test]] {
    source $file
}
::tcltest::outputChannel

# known misses: a test named here may fail without failing the run, and must fail
set misses [dict create]
set listed [file join $testdir misses]
if {[file exists $listed]} {
    set channel [open $listed]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $channel
}

close [::tcltest::outputChannel]
set channel [open $record]
set text [read $channel]
close $channel
puts -nonewline $text
set failures [regexp -all -inline -line {^==== (\S+) FAILED$} $text]
set failed_names {}
foreach {match name} $failures {
    lappend failed_names $name
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set status 0
if {$::tcltest::numTests(Total) == 0} {
    puts "no test ran"
    set status 1
}
if {$::tcltest::numTests(Skipped) > 0} {
    puts "$::tcltest::numTests(Skipped) tests skipped, which counts as a failure"
    set status 1
}
foreach name $failed_names {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        puts "unexpected failure: $name"
        set status 1
    }
}
foreach name [dict keys $misses] {
    if {$name ni $failed_names} {
        puts "listed miss $name did not fail: take it off tests/misses"
        set status 1
    }
}
puts "$passed passed, $failed failed"
exit $status
