namespace eval ::make::test {
    variable folder [file join $::root build tests make]
    file mkdir [file join $folder bin]

    # a stand-in for signoff that prints its arguments, so that no simulation runs
    set channel [open [file join $folder bin signoff] w]
    puts $channel "#!/bin/sh\necho \"signoff called: \$*\""
    close $channel
    file attributes [file join $folder bin signoff] -permissions 0755

    # make in the project's root, the spiral model taken as built: status and output
    proc make {args} {
        variable folder
        set path "[file join $folder bin]:$::env(PATH)"
        set status 0
        if {[catch {exec env PATH=$path make -s -C $::root -o circuits/wetcoil_spiral.sp {*}$args 2>@1} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "make did not run: $output"
            }
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output "" output
        }
        return [list $status $output]
    }
}

test make-trim-1 {an empty LSPREAD stops make trim with a message, before signoff} -body {
    lassign [::make::test::make trim LSPREAD=] status output
    list [expr {$status != 0}] [string match "*LSPREAD is empty*percent*" $output] [string match "*signoff called*" $output]
} -result {1 1 0}

test make-trim-2 {a non-numeric LSPREAD stops make trim with a message, before signoff} -body {
    lmap value {abc 6% +6x 1e1 {6 7}} {
        lassign [::make::test::make trim LSPREAD=$value] status output
        list [expr {$status != 0}] [string match "*LSPREAD=$value is not a number of percent*" $output] \
            [string match "*signoff called*" $output]
    }
} -result {{1 1 0} {1 1 0} {1 1 0} {1 1 0} {1 1 0}}

test make-trim-3 {a spread in percent reaches the trim search on the macro's own configuration} -body {
    lmap value {+6 -6 4.5} {
        lassign [::make::test::make trim CORNER=fast LSPREAD=$value] status output
        list $status [string trim $output]
    }
} -result {{0 {signoff called: sim signoff/wetcoil.toml trim --corner fast --at lspread=+6 --samples 0}} {0 {signoff called: sim signoff/wetcoil.toml trim --corner fast --at lspread=-6 --samples 0}} {0 {signoff called: sim signoff/wetcoil.toml trim --corner fast --at lspread=4.5 --samples 0}}}

test make-trim-4 {a corner that the configuration lacks stops make trim before signoff} -body {
    lmap corner {nokit {}} {
        lassign [::make::test::make trim CORNER=$corner LSPREAD=6] status output
        list [expr {$status != 0}] [string match "*typical, slow, slow_cold, fast*" $output] \
            [string match "*signoff called*" $output]
    }
} -result {{1 1 0} {1 1 0}}

test make-bench-1 {make bench takes its benches from signoff/wetcoil.toml through tcl/bench.tcl} -body {
    lassign [::make::test::make -n bench CORNER=slow] status output
    list $status [string trim $output]
} -result {0 {tclsh tcl/bench.tcl signoff/wetcoil.toml "slow"}}

test make-bench-2 {a bad or empty corner stops make bench before any run and leaves an earlier run folder in place} -setup {
    set earlier [file join $::root build signoff wetcoil.sim.steer make-test-earlier]
    file mkdir $earlier
} -body {
    set outcome [lmap corner {nokit {}} {
        lassign [::make::test::make bench CORNER=$corner] status output
        list [expr {$status != 0}] [string match "*typical, slow, slow_cold, fast*" $output] \
            [string match "*signoff called*" $output] [file isdirectory $earlier]
    }]
} -cleanup {
    file delete -force $earlier
} -result {{1 1 0 1} {1 1 0 1}}

test make-bench-3 {make trim runs on the macro's configuration, which gives every drawn cell its layout} -body {
    set channel [open [file join $::root signoff wetcoil.toml]]
    set text [read $channel]
    close $channel
    set channel [open [file join $::root Makefile]]
    set makefile [read $channel]
    close $channel
    regexp -line {^LAYOUTS = (.*)$} $makefile -> layouts
    set missing [lmap cell $layouts {
        if {[regexp "\\\[\\\[cell\\\]\\\]\\s*\nname = \"$cell\"\nlayout = \"build/gds/$cell.gds\"" $text]} continue
        set cell
    }]
    list [regexp {signoff sim signoff/wetcoil.toml trim } $makefile] [llength $layouts] $missing
} -result {1 6 {}}

test make-datasheet-1 {make datasheet without a run folder names the sign-off run that it needs} -body {
    lassign [::make::test::make datasheet RUN=build/tests/make/no-such-run] status output
    list [expr {$status != 0}] [string match "*signoff run signoff/wetcoil.toml*minutes*" $output] \
        [string match "*signoff called*" $output]
} -result {1 1 0}
