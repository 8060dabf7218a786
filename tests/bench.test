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

    # tcl/bench.tcl from the project's root: its exit status and its last line
    proc run {config {corner typical} args} {
        set here [pwd]
        cd $::root
        set status 0
        if {[catch {exec tclsh tcl/bench.tcl $config $corner {*}$args 2>@1} output options]} {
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
} -result {benches {met missed broken stretched} corners typical stretch stretch_row}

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
} -result {0 {make bench at typical: 2 benches run, none with a missed row or a failure}}

test bench-run-3 {a configuration without benches fails} -body {
    ::benchrun::test::run build/tests/bench/empty.toml
} -result {2 {make bench: build/tests/bench/empty.toml lists no bench}}

test bench-run-4 {a missing configuration fails} -body {
    ::benchrun::test::run build/tests/bench/nothing.toml
} -result {2 {make bench: cannot read the configuration build/tests/bench/nothing.toml}}
