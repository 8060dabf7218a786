source [file join [file dirname [info script]] common.tcl]
source [file join $::wetcoil_root tcl sweep.tcl]

::bench::main {
    if {![info exists ::env(SIGNOFF_CORNER)] || $::env(SIGNOFF_CORNER) eq ""} {
        error "SIGNOFF_CORNER is not set (run through signoff sim or make sweep)"
    }
    ::sweep::bench [::ngspice::context {}] $::env(SIGNOFF_CORNER)
}
