namespace eval ::rules::test {
    variable folder [file join $::root build tests rules]
    variable shapes [file join $folder shapes]

    proc python {} {
        if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
            error "PYTHON_EXE is not set, so the layout rule script cannot run"
        }
        return $::env(PYTHON_EXE)
    }

    # the rule script on some GDS files: its exit status and its output
    proc run {args} {
        set status 0
        if {[catch {exec [python] [file join $::root rules layout_rules.py] {*}$args 2>@1} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "the layout rule script did not run: $output"
            }
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output "" output
        }
        return [list $status $output]
    }

    proc shape {name} {
        variable shapes
        return [file join $shapes $name.gds]
    }

    proc figure {output name} {
        if {![regexp -line "^[string map {. \\.} $name] = (\\S+)$" $output -> value]} {
            error "no figure $name in:\n$output"
        }
        return $value
    }

    # status and the named figures of one shape case
    proc case {name args} {
        lassign [run [shape $name]] status output
        set result [list $status]
        foreach key $args {
            lappend result [figure $output $name.$key]
        }
        return $result
    }

    proc near {value expected {tolerance 0.01}} {
        expr {abs($value - $expected) <= $tolerance}
    }

    # a copy of the trim switch script, patched or not, built with Magic in its own folder
    proc build {name {patch {}}} {
        variable folder
        set run [file join $folder $name]
        file delete -force $run
        file mkdir $run
        file copy [file join $::root layout] $run
        if {$patch ne ""} {
            exec patch -p1 -s -d $run -i [file join $::root tests cases $patch]

            # the planted shapes must land just before the GDS is written
            set channel [open [file join $run layout wetcoil_trim_switch.tcl]]
            set text [read $channel]
            close $channel
            if {![regexp {# test bug:[^\n]*\n(?:[^\n]+\n)+\ngds write} $text]} {
                error "$patch did not go in before the gds write"
            }
        }
        set here [pwd]
        cd $run
        set code [catch {
            exec magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
                layout/wetcoil_trim_switch.tcl < /dev/null > magic.log 2>@1
        } message]
        cd $here
        set gds [file join $run wetcoil_trim_switch.gds]
        if {![file exists $gds]} {
            error "magic wrote no GDS for $name ($message)"
        }
        return $gds
    }

    file mkdir $folder
    exec [python] [file join $::root tests cases rules_shapes.py] $shapes
}

# LU.b on drawn shapes with known distances

test rules-lub-1 {N+ 14 um from the tie passes with 14 um} -body {
    lassign [::rules::test::case lub_near lub_max_um lub_violations lub_ties] status farthest violations ties
    list $status [::rules::test::near $farthest 14] $violations $ties
} -result {0 1 0 1}

test rules-lub-2 {N+ 24 um from the tie fails with 24 um} -body {
    lassign [::rules::test::case lub_far lub_max_um lub_violations] status farthest violations
    list $status [::rules::test::near $farthest 24] $violations
} -result {1 1 1}

test rules-lub-3 {the distance is euclidean: 19.8 um on the diagonal passes} -body {
    lassign [::rules::test::case lub_diagonal_near lub_max_um] status farthest
    list $status [::rules::test::near $farthest [expr {14 * sqrt(2)}]]
} -result {0 1}

test rules-lub-4 {21.2 um on the diagonal fails} -body {
    lassign [::rules::test::case lub_diagonal_far lub_max_um lub_violations] status farthest violations
    list $status [::rules::test::near $farthest [expr {15 * sqrt(2)}]] $violations
} -result {1 1 1}

test rules-lub-5 {the farthest of two N+ areas is found in either order} -body {
    lmap name {lub_order_a lub_order_b} {
        lassign [::rules::test::case $name lub_max_um] status farthest
        list $status [::rules::test::near $farthest 16]
    }
} -result {{0 1} {0 1}}

test rules-lub-6 {a P+ area without a contact is no tie} -body {
    ::rules::test::case lub_uncontacted lub_ties lub_max_um lub_violations
} -result {1 0 inf 1}

test rules-lub-7 {a contacted P+ area inside NWell is no substrate tie} -body {
    ::rules::test::case lub_tie_in_nwell lub_ties lub_violations
} -result {1 0 1}

test rules-lub-8 {N+ inside NWell is left out} -body {
    lassign [::rules::test::case lub_nplus_in_nwell lub_max_um lub_violations] status farthest violations
    list $status [::rules::test::near $farthest 5] $violations
} -result {0 1 0}

test rules-lub-9 {P+ diffusion far from the tie is not N+} -body {
    lassign [::rules::test::case lub_pplus_far lub_max_um lub_violations] status farthest violations
    list $status [::rules::test::near $farthest 5] $violations
} -result {0 1 0}

# wide-metal spacing on drawn shapes

test rules-wide-1 {M1.e: 0.21 um beside a 0.31 um line fails, 0.22 um passes} -body {
    list [::rules::test::case m1_e_fail m1_e_violations m1_e_least_space_um wide_space_violations] \
        [::rules::test::case m1_e_pass m1_e_violations m1_e_least_space_um wide_space_violations]
} -result {{1 1 0.21 1} {0 0 0.22 0}}

test rules-wide-2 {M1.e: a line of exactly 0.3 um is not wide} -body {
    ::rules::test::case m1_e_narrow m1_e_wide_lines m1_e_violations
} -result {0 0 0}

test rules-wide-3 {M1.e: a run of 1.0 um passes, 1.01 um fails} -body {
    list [::rules::test::case m1_e_short m1_e_violations] [::rules::test::case m1_e_long m1_e_violations]
} -result {{0 0} {1 1}}

test rules-wide-4 {M1.f: 0.59 um beside a line and run of 10.01 um fails, 0.6 um passes} -body {
    list [::rules::test::case m1_f_fail m1_f_violations m1_e_violations] \
        [::rules::test::case m1_f_pass m1_f_violations]
} -result {{1 1 0} {0 0}}

test rules-wide-5 {M2.e to M5.e: each layer is read from its own number and held to 0.24 um} -body {
    set results {}
    foreach name {mn_e_each mn_e_pass} {
        lassign [::rules::test::run [::rules::test::shape $name]] status output
        set figures [list $status]
        foreach layer {m2 m3 m4 m5} {
            lappend figures [::rules::test::figure $output $name.${layer}_e_least_space_um] \
                [::rules::test::figure $output $name.${layer}_e_violations]
        }
        lappend results [list {*}$figures [::rules::test::figure $output $name.wide_space_violations]]
    }
    set results
} -result {{1 0.2 1 0.21 1 0.22 1 0.23 1 4} {0 0.24 0 0.24 0 0.24 0 0.24 0 0}}

test rules-wide-6 {M2: a 0.39 um line is not wide, M2.f holds 0.6 um over a run above 10 um} -body {
    list [::rules::test::case m2_e_narrow m2_e_violations] \
        [::rules::test::case m2_f_fail m2_f_violations m2_e_violations] \
        [::rules::test::case m2_f_short m2_f_violations]
} -result {{0 0} {1 1 0} {0 0}}

test rules-wide-7 {the least space beside a wide line is found on either side} -body {
    list [::rules::test::case m2_least_a m2_e_least_space_um] [::rules::test::case m2_least_b m2_e_least_space_um]
} -result {{0 0.26} {0 0.26}}

test rules-wide-8 {TM2.bR: 4.9 um beside a 5.01 um line over 50.01 um fails, not at 5 um, 50 um or under IND} -body {
    lmap name {tm2_fail tm2_pass tm2_short tm2_inductor} {
        ::rules::test::case $name tm2_br_violations
    }
} -result {{1 1} {0 0} {0 0} {0 0}}

# inputs the script cannot read

test rules-read-1 {a missing GDS fails} -body {
    lassign [::rules::test::run [file join $::rules::test::folder missing.gds]] status output
    list $status [string match "*no GDS file*missing.gds*" $output]
} -result {2 1}

test rules-read-2 {a file that is not GDS fails} -body {
    set path [file join $::rules::test::folder garbled.gds]
    set channel [open $path w]
    puts $channel "not a layout"
    close $channel
    lassign [::rules::test::run $path] status output
    list $status [string match "*cannot read*garbled.gds*" $output]
} -result {2 1}

test rules-read-3 {a GDS with nothing on the kit's layers fails} -body {
    lassign [::rules::test::run [::rules::test::shape unmapped]] status output
    list $status [string match "*holds nothing on the layers*" $output]
} -result {2 1}

test rules-read-4 {without the kit's layer map the script fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::rules::test::folder no_kit]
    set code [catch {::rules::test::run [::rules::test::shape lub_near]} result]
    set ::env(PDK_ROOT) $saved
    if {$code} {
        error $result
    }
    lassign $result status output
    list $status [string match "*cannot read the kit's layer map*" $output]
} -result {2 1}

test rules-read-5 {one missing GDS among readable ones fails the run, the others still measured} -body {
    lassign [::rules::test::run [::rules::test::shape lub_near] [file join $::rules::test::folder missing.gds]] \
        status output
    list $status [::rules::test::near [::rules::test::figure $output lub_near.lub_max_um] 14]
} -result {2 1}

test rules-read-6 {no GDS named fails} -body {
    lindex [::rules::test::run] 0
} -result 2

# the trim switch cell, clean and with a planted bug for each rule

test rules-cell-1 {the trim switch cell passes both rules} -body {
    lassign [::rules::test::run [::rules::test::build clean]] status output
    list $status [::rules::test::figure $output wetcoil_trim_switch.lub_violations] \
        [::rules::test::figure $output wetcoil_trim_switch.wide_space_violations] \
        [expr {[::rules::test::figure $output wetcoil_trim_switch.lub_ties] > 0}]
} -result {0 0 0 1}

test rules-cell-2 {an n+ diffusion 25 um east of the trim switch cell fails LU.b} -body {
    lassign [::rules::test::run [::rules::test::build lub rules_lub_far_nplus.patch]] status output
    list $status [::rules::test::figure $output wetcoil_trim_switch.lub_violations] \
        [::rules::test::near [::rules::test::figure $output wetcoil_trim_switch.lub_max_um] 27] \
        [::rules::test::figure $output wetcoil_trim_switch.wide_space_violations]
} -result {1 1 1 0}

test rules-cell-3 {two wide metal2 lines 0.23 um apart beside the trim switch cell fail M2.e} -body {
    lassign [::rules::test::run [::rules::test::build wide rules_m2_wide_space.patch]] status output
    list $status [::rules::test::figure $output wetcoil_trim_switch.m2_e_violations] \
        [::rules::test::figure $output wetcoil_trim_switch.m2_e_least_space_um] \
        [::rules::test::figure $output wetcoil_trim_switch.lub_violations]
} -result {1 1 0.23 0}
