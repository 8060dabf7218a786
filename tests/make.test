namespace eval ::make::test {
    variable folder [file join $::root build tests make]
    file mkdir [file join $folder bin]

    # stand-ins for signoff, which prints its arguments, and for ngspice, which leaves a mark, so that
    # no simulation runs
    set channel [open [file join $folder bin signoff] w]
    puts $channel "#!/bin/sh\necho \"signoff called: \$*\""
    close $channel
    set channel [open [file join $folder bin ngspice] w]
    puts $channel "#!/bin/sh\ntouch [file join $folder ngspice-called]\nexit 1"
    close $channel
    file attributes [file join $folder bin signoff] -permissions 0755
    file attributes [file join $folder bin ngspice] -permissions 0755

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
        lindex [split $output \n] 1
    }
} -result {{signoff called: sim signoff/wetcoil.toml trim --corner fast --at lspread=+6 --samples 0} {signoff called: sim signoff/wetcoil.toml trim --corner fast --at lspread=-6 --samples 0} {signoff called: sim signoff/wetcoil.toml trim --corner fast --at lspread=4.5 --samples 0}}

test make-trim-5 {a signoff that leaves no run of its own stops make trim, so that no older run is printed} -body {
    lassign [::make::test::make trim CORNER=fast LSPREAD=-6] status output
    list [expr {$status != 0}] [string match "*make trim: signoff sim left no run of its own in build/signoff/wetcoil.sim.trim*" $output] \
        [string match "*== every figure*" $output]
} -result {1 1 0}

test make-trim-6 {an LSPREAD beyond the trim range stops before signoff and ngspice and states the range} -setup {
    file delete [file join $::make::test::folder ngspice-called]
} -body {
    lmap value {12.4 -10 12.31 -9.31 100} {
        lassign [::make::test::make trim CORNER=fast LSPREAD=$value] status output
        list [expr {$status != 0}] [string match "*LSPREAD=$value is outside -9.3 to +12.3 %*codes 1 to 14 cover at fast*nothing was run*" $output] \
            [string match "*signoff called*" $output] [file exists [file join $::make::test::folder ngspice-called]]
    }
} -result {{1 1 0 0} {1 1 0 0} {1 1 0 0} {1 1 0 0} {1 1 0 0}}

test make-trim-7 {the ends of the trim range reach signoff} -body {
    lmap value {-15.9 8.6 +8.6} {
        lassign [::make::test::make trim CORNER=slow LSPREAD=$value] status output
        string match "*signoff called: sim signoff/wetcoil.toml trim --corner slow --at lspread=$value --samples 0*" $output
    }
} -result {1 1 1}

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
} -result {0 {tclsh tcl/bench.tcl signoff/wetcoil.toml "slow" --runs "build/runs" --benches ""}}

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
    list [regexp {tclsh tcl/trim_run.tcl signoff/wetcoil.toml } $makefile] [llength $layouts] $missing
} -result {1 9 {}}

test make-datasheet-1 {make datasheet without a run folder names the sign-off run that it needs} -body {
    lassign [::make::test::make datasheet RUN=build/tests/make/no-such-run] status output
    list [expr {$status != 0}] [string match "*signoff run signoff/wetcoil.toml*minutes*" $output] \
        [string match "*signoff called*" $output]
} -result {1 1 0}

test make-bench-4 {make bench takes a list of benches and a folder for the kept runs} -body {
    lassign [::make::test::make -n bench CORNER=fast BENCHES=steer\ stress RUNS=build/elsewhere] status output
    list $status [string trim $output]
} -result {0 {tclsh tcl/bench.tcl signoff/wetcoil.toml "fast" --runs "build/elsewhere" --benches "steer stress"}}

test make-bench-5 {an unknown bench in BENCHES stops make bench before signoff} -body {
    lassign [::make::test::make bench BENCHES=nokit] status output
    list [expr {$status != 0}] [string match "*no bench nokit in signoff/wetcoil.toml; nothing was run*" $output] \
        [string match "*signoff called*" $output]
} -result {1 1 0}

# make trim's steps on a small case (tests/cases/trim_run), with a stand-in signoff that puts the
# case's run in place of a simulation

source [file join $::root tcl trim_run.tcl]

namespace eval ::trimrun::test {
    variable folder [file join $::root build tests trim]
    variable case [file join $::root tests cases trim_run]
    file mkdir [file join $folder bin]
    set channel [open [file join $folder bin signoff] w]
    puts $channel [join {
        {#!/bin/sh}
        {rm -rf build/signoff/trim_case.sim.trim}
        {mkdir -p build/signoff}
        {cp -r tests/cases/trim_run/run build/signoff/trim_case.sim.trim}
        {touch build/signoff/trim_case.sim.trim/.signoff}
        {cat "$TRIM_CASE_OUTPUT"}
        {exit "$TRIM_CASE_STATUS"}
    } \n]
    close $channel
    file attributes [file join $folder bin signoff] -permissions 0755

    # tcl/trim_run.tcl on the case, with the stand-in's output edited by a string map: status and output
    proc run {corner spread {map {}} {exit 0}} {
        variable folder
        variable case
        set channel [open [file join $case output.txt]]
        set text [string map $map [read $channel]]
        close $channel
        set output [file join $folder output.txt]
        set channel [open $output w]
        puts -nonewline $channel $text
        close $channel
        set status 0
        set here [pwd]
        cd $::root
        set command [list env PATH=[file join $folder bin]:$::env(PATH) TRIM_CASE_OUTPUT=$output TRIM_CASE_STATUS=$exit \
            tclsh tcl/trim_run.tcl tests/cases/trim_run/trim_case.toml $corner $spread --runs build/tests/trim/runs]
        if {[catch {exec {*}$command 2>@1} text options]} {
            set status [lindex [dict get $options -errorcode] 2]
            regsub {\n?child process exited abnormally$} $text "" text
        }
        cd $here
        return [list $status $text]
    }

    # a copy of the case's run, with one file replaced or removed
    proc copy {name file {text ""}} {
        variable folder
        variable case
        set to [file join $folder $name]
        file delete -force $to
        file copy [file join $case run] $to
        if {$text eq ""} {
            file delete [file join $to $file]
        } else {
            set channel [open [file join $to $file] w]
            puts -nonewline $channel $text
            close $channel
        }
        return $to
    }
}

test trim-run-figures-1 {every figure of the bench is printed from the run, in its order} -body {
    set figures [::trimrun::figures [file join $::trimrun::test::case run] fast -6]
    list [expr {[llength $figures] / 2}] [lrange $figures 0 3] [lrange $figures 32 39] [lrange $figures end-5 end]
} -result {36 {trim_reading0_mv 16.6665 trim_reading1_mv 17.9103} {trim_code 13 trim_peak 13.1561 trim_ac0_db 16.188 trim_ac1_db 16.5187} {trim_ac15_db 18.7974 trim_ac_best 13 pick_loss_db 0}}

test trim-run-figures-2 {a missing or garbled values.csv fails} -body {
    lmap {name text} {
        missing {}
        fields "row,where,value,unit,netlist\ntrim_peak_fast,fast lspread=-6.0,13.1561,code\n"
        number "row,where,value,unit,netlist\ntrim_peak_fast,fast lspread=-6.0,13.x,code,layout\n"
        header "row,where,value\ntrim_peak_fast,fast lspread=-6.0,13.1561\n"
        name "row,where,value,unit,netlist\n,fast lspread=-6.0,13.1561,code,layout\n"
        empty "row,where,value,unit,netlist\n"
        other "row,where,value,unit,netlist\ntrim_peak_fast,slow lspread=6.0,2.2,code,layout\n"
    } {
        set run [::trimrun::test::copy $name spec/values.csv $text]
        list $name [catch {::trimrun::figures $run fast -6}]
    }
} -result {{missing 1} {fields 1} {number 1} {header 1} {name 1} {empty 1} {other 1}}

test trim-run-figures-3 {a bench log without the pick loss or with a garbled reading fails} -body {
    set log spec/trim/fast_lspread_-6.0/command.log
    set channel [open [file join $::trimrun::test::case run $log]]
    set text [read $channel]
    close $channel
    set short [::trimrun::test::copy short $log [string map {"pick_loss_db = 0" ""} $text]]
    set garbled [::trimrun::test::copy garbled $log [string map {"trim_reading3_mv = 20.3322" "trim_reading3_mv = 20.33x"} $text]]
    set missing [::trimrun::test::copy nolog $log]
    list [catch {::trimrun::figures $short fast -6} message] $message \
        [catch {::trimrun::figures $garbled fast -6}] [catch {::trimrun::figures $missing fast -6}]
} -match glob -result {1 {*command.log prints no figure pick_loss_db} 1 1}

test trim-run-rows-1 {rows are specified at their own corners and spreads, every corner and nominal inductance by default} -body {
    lmap {corner spread} {fast -6 fast -6.0 slow +6 fast 6 typical 0} {
        lmap row [::trimrun::rows tests/cases/trim_run/trim_case.toml $corner $spread] {
            if {![dict get $row here]} continue
            dict get $row name
        }
    }
} -result {{trim_peak_fast trim_pick_loss_fast trim_code_spread} {trim_peak_fast trim_pick_loss_fast trim_code_spread} {trim_peak_slow trim_code_spread} trim_code_spread {}}

test trim-run-spread-1 {the spread is checked against the trim range} -body {
    set results [lmap spread {-9.3 12.3 0 -9.31 12.31 abc} {
        list [catch {::trimrun::check_spread fast $spread} message] $message
    }]
    lappend results [catch {::trimrun::check_spread slow 9} message] $message \
        [catch {::trimrun::check_spread nokit 0} message] $message
} -match glob -result {{0 {}} {0 {}} {0 {}} {1 {LSPREAD=-9.31 is outside -9.3 to +12.3 %*}} {1 {LSPREAD=12.31 is outside*}} {1 {LSPREAD=abc is not a number of percent}} 1 {LSPREAD=9 is outside -15.9 to +8.6 %*} 1 {no trim range is known at the corner 'nokit'}}

test trim-run-main-1 {make trim prints every figure, passes on the verdicts of the rows specified here, names the others and keeps the run} -setup {
    file delete -force [file join $::root build tests trim runs]
    file mkdir [file join $::root build tests trim runs trim slow_lspread+6]
} -body {
    lassign [::trimrun::test::run fast -6] status output
    set lines [split $output \n]
    list $status [llength [lsearch -all -regexp $lines {^trim_reading\d+_mv = }]] \
        [llength [lsearch -all -regexp $lines {^trim_ac\d+_db = }]] \
        [lsearch -all -inline -regexp $lines {^(trim_code|trim_peak|trim_ac_best|pick_loss_db) = }] \
        [lsearch -all -inline -glob $lines {row *}] [lsearch -inline -glob $lines {not judged*}] [lindex $lines end] \
        [file exists [file join $::root build tests trim runs trim fast_lspread-6 spec values.csv]] \
        [file isdirectory [file join $::root build tests trim runs trim slow_lspread+6]]
} -result {0 16 16 {{trim_code = 13} {trim_peak = 13.1561} {trim_ac_best = 13} {pick_loss_db = 0}} {{row trim_peak_fast, met: 13.1561 code (at least 1, at most 14) at fast lspread=-6.0} {row trim_pick_loss_fast, met: 0 dB (at most 0.05) at fast lspread=-6.0} {row trim_code_spread, met: 13 code (at least 1, at most 14) at fast lspread=-6.0}} {not judged at fast, lspread -6 %: trim_peak_slow (specified at slow, lspread +6 %)} {make trim at fast, lspread -6 %: done, run folder build/tests/trim/runs/trim/fast_lspread-6} 1 1}

test trim-run-main-2 {a row missed where it is not specified fails nothing, one missed here fails make trim} -body {
    list [::trimrun::test::run fast -6 {"row trim_peak_slow, met" "row trim_peak_slow, missed"} 1] \
        [::trimrun::test::run fast -6 {"row trim_peak_fast, met" "row trim_peak_fast, missed"} 1]
} -match glob -result {{0 {*make trim at fast, lspread -6 %: done, run folder build/tests/trim/runs/trim/fast_lspread-6}} {1 {*row trim_peak_fast, missed: *make trim at fast, lspread -6 %: failed, run folder build/tests/trim/runs/trim/fast_lspread-6}}}

test trim-run-main-3 {a failed signoff with no missed row, or a run of another condition, fails make trim} -body {
    list [lindex [::trimrun::test::run fast -6 {} 1] 0] [lindex [::trimrun::test::run fast -6 {} 2] 0] \
        [::trimrun::test::run fast -5]
} -match glob -result {1 1 {1 {*values.csv is of the run at 'fast lspread=-6.0', not at fast with lspread=-5*failed*}}}

test trim-run-main-4 {a row with no verdict from signoff stops make trim} -body {
    ::trimrun::test::run fast -6 {"row trim_code_spread, met: 13 code (at least 1, at most 14) at fast lspread=-6.0\n" ""}
} -result {2 {signoff sim tests/cases/trim_run/trim_case.toml trim --corner fast --at lspread=-6 --samples 0
trim fast lspread=-6.0: trim_reading0_mv=16.666, trim_code=13, trim_peak=13.156 and 33 more
Not a sign-off. Extracted netlists; runs in build/signoff/trim_case.sim.trim/spec
make trim: signoff sim gave no verdict for row trim_code_spread}}
