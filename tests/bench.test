source [file join $::root tcl bench.tcl]

namespace eval ::benchrun::test {
    variable folder build/tests/bench

    proc write {path text} {
        set channel [open [file join $::root $path] w]
        puts -nonewline $channel $text
        close $channel
    }

    # a divider deck that prints v_out = 0.6 at 1.2 V, and one that ngspice cannot read
    proc setup {} {
        variable folder
        file mkdir [file join $::root $folder]
        write $folder/divider.sp "bench test divider\nv1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 1k\n.control\nset num_threads=1\nop\nlet v_out = v(b)\necho \"v_out = \$&v_out\"\n.endc\n.end\n"
        write $folder/broken.sp "bench test broken deck\nv1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 nosuchvalue\n.control\nset num_threads=1\nop\n.endc\n.end\n"
        set corner "kind = \"models\"\nkit = \"ihp-sg13g2\"\n\n\[models\]\nno_liberty = \"bench test\"\n\n\[\[corner\]\]\nname = \"typical\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n"

        write $folder/clean.toml "$corner
\[\[bench\]\]
name = \"met\"
deck = \"$folder/divider.sp\"

\[\[bench\]\]
name = \"stretched\"
deck = \"$folder/divider.sp\"

\[\[spec\]\]
name = \"met_row\"
figure = \"met.v_out\"
min = 0.5
unit = \"V\"

\[\[spec\]\]
name = \"stretch_row\"
figure = \"stretched.v_out\"
max = 0.5
unit = \"V\"
stretch = true
"
        write $folder/mixed.limits.toml "\[\[spec\]\]
name = \"low_row\"
figure = \"missed.v_out\"
max = 0.5
unit = \"V\"

\[\[spec\]\]
name = \"stretch_row\"
figure = \"stretched.v_out\"
max = 0.5
unit = \"V\"
stretch = true
"
        write $folder/mixed.toml "include = \"$folder/mixed.limits.toml\"
$corner
\[\[bench\]\]
name = \"met\"
deck = \"$folder/divider.sp\"

\[\[bench\]\]
name = \"missed\"
deck = \"$folder/divider.sp\"

\[\[bench\]\]
name = \"broken\"
deck = \"$folder/broken.sp\"

\[\[bench\]\]
name = \"stretched\"
deck = \"$folder/divider.sp\"

\[\[spec\]\]
name = \"met_row\"
figure = \"met.v_out\"
min = 0.5
unit = \"V\"
"
        write $folder/empty.toml $corner
    }

    # tcl/bench.tcl from the project's root, runs kept under the test's folder: its exit status and
    # its last line
    proc run {config {corner typical} args} {
        variable folder
        set here [pwd]
        cd $::root
        set status 0
        if {[catch {exec tclsh tcl/bench.tcl $config $corner --runs $folder/runs {*}$args 2>@1} output options]} {
            set status [lindex [dict get $options -errorcode] 2]
            regsub {\n?child process exited abnormally$} $output "" output
        }
        cd $here
        return [list $status [lindex [split [string trim $output] \n] end]]
    }

    setup
}

test bench-configuration-1 {benches and stretch rows are read, through an include} -body {
    ::benchrun::configuration build/tests/bench/mixed.toml $::root
} -result {name mixed benches {met missed broken stretched} corners typical stretch stretch_row}

test bench-configuration-2 {the project's configuration lists the short benches} -body {
    set benches [dict get [::benchrun::configuration signoff/wetcoil.toml $::root] benches]
    list [expr {"steer" in $benches}] [expr {"cm_impedance" in $benches}] [expr {"stress" in $benches}]
} -result {1 1 1}

test bench-configuration-3 {a missing configuration fails} -body {
    ::benchrun::configuration build/tests/bench/nothing.toml $::root
} -returnCodes error -result {cannot read the configuration build/tests/bench/nothing.toml}

test bench-corner-1 {a corner outside the configuration fails before any bench runs} -body {
    ::benchrun::test::run build/tests/bench/clean.toml nokit
} -result {2 {make bench: corner "nokit" is not one of typical in build/tests/bench/clean.toml; nothing was run}}

test bench-corner-2 {an empty corner fails and names the corners} -body {
    ::benchrun::test::run build/tests/bench/clean.toml {}
} -result {2 {make bench: no corner given; CORNER is one of typical}}

test bench-corner-3 {with --check only the corner is checked} -body {
    list [::benchrun::test::run build/tests/bench/mixed.toml typical --check] \
        [::benchrun::test::run build/tests/bench/mixed.toml slow --check]
} -result {{0 {}} {2 {make: corner "slow" is not one of typical in build/tests/bench/mixed.toml; nothing was run}}}

test bench-run-1 {every bench runs past a missed row and a failed bench, and the summary names them} -body {
    ::benchrun::test::run build/tests/bench/mixed.toml
} -result {1 {make bench at typical: 4 benches run, 2 with a missed row or a failure: missed (missed low_row), broken (failed with status 1)}}

test bench-run-2 {a clean configuration ends with status 0, a missed stretch row gating nothing} -body {
    ::benchrun::test::run build/tests/bench/clean.toml
} -result {0 {make bench at typical: 2 benches run, none with a missed row or a failure; run folders kept under build/tests/bench/runs}}

test bench-run-3 {a configuration without benches fails} -body {
    ::benchrun::test::run build/tests/bench/empty.toml
} -result {2 {make bench: build/tests/bench/empty.toml lists no bench}}

test bench-run-4 {a missing configuration fails} -body {
    ::benchrun::test::run build/tests/bench/nothing.toml
} -result {2 {make bench: cannot read the configuration build/tests/bench/nothing.toml}}

test bench-configuration-4 {a top-level name in the configuration names its run folders} -setup {
    ::benchrun::test::write build/tests/bench/named.toml "name = \"other\"\n\[\[corner\]\]\nname = \"typical\"\n"
} -body {
    set parsed [::benchrun::configuration build/tests/bench/named.toml $::root]
    list [dict get $parsed name] [::benchrun::sim_folder $parsed trim] \
        [::benchrun::sim_folder [dict create name wetcoil] {odd name/x}]
} -result {other build/signoff/other.sim.trim build/signoff/wetcoil.sim.odd_name_x}

test bench-name-1 {kept runs are named by corner and spread} -body {
    list [::benchrun::run_name typical] [::benchrun::run_name fast -6] [::benchrun::run_name slow +6] \
        [::benchrun::run_name slow 6.0] [::benchrun::run_name typical 0] [::benchrun::run_name typical -0.0] \
        [::benchrun::run_name fast 4.5] [::benchrun::run_name fast -.5]
} -result {typical fast_lspread-6 slow_lspread+6 slow_lspread+6 typical_lspread0 typical_lspread0 fast_lspread+4.5 fast_lspread-0.5}

test bench-name-2 {a spread that is not a number names no run} -body {
    ::benchrun::run_name fast 6x
} -returnCodes error -result {spread "6x" is not a number}

test bench-keep-1 {each bench's run is kept under the bench and corner, and a run at another corner stays} -setup {
    set other [file join $::root build/tests/bench/runs/met/slow]
    file delete -force [file join $::root build/tests/bench/runs]
    file mkdir $other
} -body {
    set result [::benchrun::test::run build/tests/bench/clean.toml]
    list [lindex $result 0] \
        [file exists [file join $::root build/tests/bench/runs/met/typical/spec/values.csv]] \
        [file exists [file join $::root build/tests/bench/runs/stretched/typical/spec/values.csv]] \
        [file isdirectory $other]
} -result {0 1 1 1}

test bench-keep-2 {a run folder that signoff did not write in this call is not kept} -setup {
    set from [file join $::root build/tests/bench/stale]
    file delete -force $from
    file mkdir $from
    close [open [file join $from .signoff] w]
    file mtime [file join $from .signoff] [expr {[clock seconds] - 100}]
} -body {
    list [catch {::benchrun::keep $from [file join $::root build/tests/bench/kept] [expr {[clock seconds] - 10}]} message] \
        $message [file exists [file join $::root build/tests/bench/kept]] \
        [catch {::benchrun::keep [file join $::root build/tests/bench/none] [file join $::root build/tests/bench/kept] 0}]
} -match glob -result {1 {signoff sim left no run of its own in */build/tests/bench/stale} 0 1}

test bench-benches-1 {--benches runs only the benches named} -body {
    ::benchrun::test::run build/tests/bench/mixed.toml typical --benches met
} -result {0 {make bench at typical: 1 bench run, none with a missed row or a failure; run folders kept under build/tests/bench/runs}}

test bench-benches-2 {an unknown bench stops before any run} -body {
    ::benchrun::test::run build/tests/bench/mixed.toml typical --benches {met nokit}
} -result {2 {make bench: no bench nokit in build/tests/bench/mixed.toml; nothing was run}}
