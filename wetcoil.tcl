#!/usr/bin/env tclsh
set ::wetcoil_root [file dirname [file normalize [info script]]]
foreach part {measure spiral ngspice trim} {
    source [file join $::wetcoil_root tcl $part.tcl]
}

proc usage {} {
    puts stderr "usage: tclsh wetcoil.tcl spiral|trim ?options?"
    exit 2
}

if {[llength $argv] < 1} usage
set command [lindex $argv 0]
set options [lrange $argv 1 end]
switch -- $command {
    spiral { set code [catch {::spiral::main $options} message] }
    trim   { set code [catch {::trim::main $options} message] }
    default usage
}
if {$code} {
    puts stderr "wetcoil $command: $message"
    exit 1
}
