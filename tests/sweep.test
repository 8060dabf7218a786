source [file join $::root benches common.tcl]
source [file join $::root tcl sweep.tcl]

namespace eval ::sweep::test {
    variable folder [file join $::root build tests sweep]
    variable cases [file join $::root tests cases sweep]
    file delete -force $folder
    file mkdir $folder

    # a band whose gain falls 40 dB per GHz squared from 17 dB at its peak
    proc band {peak {start 2.0e9} {stop 2.9e9} {count 91}} {
        set points {}
        set spacing [expr {($stop - $start) / ($count - 1)}]
        for {set k 0} {$k < $count} {incr k} {
            set frequency [expr {$start + $k * $spacing}]
            set gain [expr {17.0 - 40.0 * (($frequency - $peak) / 1e9) ** 2}]
            lappend points [list $frequency [expr {10 ** ($gain / 20.0)}] 1.0]
        }
        return $points
    }

    # the same band as a parallel tank of quality q
    proc tank {peak q {start 2.0e9} {stop 2.9e9} {count 91}} {
        set points {}
        set spacing [expr {($stop - $start) / ($count - 1)}]
        for {set k 0} {$k < $count} {incr k} {
            set frequency [expr {$start + $k * $spacing}]
            set detune [expr {$frequency / $peak - $peak / $frequency}]
            lappend points [list $frequency [expr {7.0 / sqrt(1 + ($q * $detune) ** 2)}] 1.0]
        }
        return $points
    }

    proc row {spread {figures {}}} {
        return [dict merge [dict create corner typical lspread $spread trim_code 7 resonance_ghz 2.45 \
            f_error_pct 0.41 gain_db 17 gain_delta_db 0 message ""] $figures]
    }

    # response records whose gain is 20 log(code / 15) + 10 - f / 1 GHz dB, code 0 silent
    proc response {corner pick} {
        set records {}
        for {set code 0} {$code < 16} {incr code} {
            set frequencies [lsort -real -unique [concat {1.5e8 7e9} $::sweep::listed]]
            foreach frequency $frequencies {
                set output [expr {$code / 15.0 * 10 ** ((10 - $frequency / 1e9) / 20.0)}]
                lappend records [dict create corner $corner trim_code $pick gain_code $code \
                    frequency_hz $frequency output_v $output input_v 1.0]
            }
        }
        return $records
    }

    # a run folder of corners, each with its case sweep and a response at its nominal pick
    proc run {name corners} {
        variable folder
        variable cases
        set run [file join $folder $name]
        foreach corner $corners {
            file mkdir [file join $run $corner]
            file copy -force [file join $cases $corner sweep.tsv] [file join $run $corner sweep.tsv]
            set pick [dict get [::sweep::nominal [::sweep::read_table [file join $run $corner sweep.tsv] \
                $::sweep::spread_columns]] trim_code]
            ::sweep::write_table [file join $run $corner response.tsv] $::sweep::response_columns [response $corner $pick]
        }
        return $run
    }

    proc document {run corners} {
        set limits [::sweep::limits [file join $::root signoff wetcoil.limits.toml]]
        set drawn [::sweep::drawn [file join $::root benches sweep.toml]]
        return [::sweep::document $run $corners $limits $drawn {date 2026-01-01 commit abc1234 dirty 0}]
    }

    # a search record whose detector reads 0.5 V plus level(code) on det and 0.5 V on detref, each
    # step's level held up to the end of its dwell
    proc search_record {path level} {
        set lines [list " time v(det) v(detref)"]
        for {set k 0} {$k <= 768} {incr k} {
            set t [expr {$k * 0.25e-9}]
            set code [expr {max(min(int(($t - 1e-12) / 12e-9), 15), 0)}]
            lappend lines [format " %.10e %.10e %.10e" $t [expr {0.5 + [$level $code]}] 0.5]
        }
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
    }
    proc peak_at_7 {code} { expr {0.03 - 0.001 * ($code - 7) ** 2} }
    proc falling {code} { expr {0.03 - 0.001 * $code} }

    # a stand-in for the trim search: writes the record of a level, then fails with a message or picks 7
    variable record ""
    variable failure ""
    proc fake_search {context {prefix ""}} {
        if {$::sweep::test::record ne ""} {
            ::sweep::test::search_record [file join [dict get $context dir] search.txt] $::sweep::test::record
        }
        if {$::sweep::test::failure ne ""} {
            error $::sweep::test::failure
        }
        return 7
    }
    proc search {record failure} {
        variable folder
        set ::sweep::test::record $record
        set ::sweep::test::failure $failure
        set dir [file join $folder search]
        file mkdir $dir
        rename ::trim::search ::sweep::test::real_search
        rename ::sweep::test::fake_search ::trim::search
        set code [catch {::sweep::search [dict create dir $dir] ""} result]
        rename ::trim::search ::sweep::test::fake_search
        rename ::sweep::test::real_search ::trim::search
        return -code $code $result
    }

    # make in a scratch project whose signoff copies the case tables of a corner into its run folder,
    # fails at the corner broken and leaves no table at the corner empty
    variable project [file join $folder project]
    file mkdir [file join $project bin] [file join $project doc]
    foreach part {tcl signoff} {
        file link -symbolic [file join $project $part] [file join $::root $part]
    }
    set channel [open [file join $project bin signoff] w]
    puts $channel [join {
        "#!/bin/sh"
        "corner=$5"
        "echo \"signoff called: $*\""
        "test \"$corner\" = broken && { echo 'bench failed: ngspice failed on search.sp' >&2; exit 1; }"
        "mkdir -p build/signoff/sweep.sim.sweep/spec/sweep/$corner"
        "test \"$corner\" = empty && exit 0"
        "cp \"$SWEEP_CASES/$corner\"/*.tsv build/signoff/sweep.sim.sweep/spec/sweep/$corner/"
    } \n]
    close $channel
    file attributes [file join $project bin signoff] -permissions 0755

    proc make {corners} {
        variable project
        set cases [run make_cases {typical fast}]
        set path "[file join $project bin]:$::env(PATH)"
        set status 0
        if {[catch {exec env PATH=$path SWEEP_CASES=$cases make -s -C $project -f [file join $::root Makefile] \
                -o all sweep "SWEEP_CORNERS=$corners" 2>@1} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "make did not run: $output"
            }
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output "" output
        }
        return [list $status $output]
    }

    proc doc {} {
        variable project
        set path [file join $project doc sweep.md]
        if {![file exists $path]} {
            return ""
        }
        set channel [open $path]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
        close $channel
        return $text
    }
}

# resonance

test sweep-resonance-1 {a parabola in dB peaking between points at 2.4637 GHz is found exactly} -body {
    format %.6f [expr {[::sweep::resonance [::sweep::test::band 2.4637e9]] / 1e9}]
} -result 2.463700

test sweep-resonance-2 {the mirrored peak at 2.4163 GHz is found as well} -body {
    format %.6f [expr {[::sweep::resonance [::sweep::test::band 2.4163e9]] / 1e9}]
} -result 2.416300

test sweep-resonance-3 {a tank of quality 5 peaking at 2.4637 GHz is found within 0.5 MHz} -body {
    expr {abs([::sweep::resonance [::sweep::test::tank 2.4637e9 5]] - 2.4637e9) < 0.5e6}
} -result 1

test sweep-resonance-4 {a peak past the band fails} -body {
    ::sweep::resonance [::sweep::test::band 3.1e9]
} -returnCodes error -match glob -result {the gain peaks at the edge of the band*}

test sweep-resonance-5 {a band with a point out of step fails} -body {
    set points [::sweep::test::band 2.44e9]
    lset points 40 0 2.4012e9
    ::sweep::resonance $points
} -returnCodes error -match glob -result {*not evenly spaced*}

test sweep-resonance-6 {a garbled amplitude fails} -body {
    set points [::sweep::test::band 2.44e9]
    lset points 30 1 0.5x
    ::sweep::resonance $points
} -returnCodes error -match glob -result {*not a number: '0.5x'}

test sweep-resonance-7 {a band of two points fails} -body {
    ::sweep::resonance [lrange [::sweep::test::band 2.44e9] 0 1]
} -returnCodes error -match glob -result {*at least three points}

# points

test sweep-at-1 {the point at 2.44 GHz is found among log-spaced ones} -body {
    ::sweep::at [::sweep::merge {{2.44e9 3 1} {1e9 1 1} {2.5118864315e9 4 1}}] 2.44e9
} -result {2.44e9 3 1}

test sweep-at-2 {a frequency that was not simulated fails} -body {
    ::sweep::at {{1e9 1 1} {2.5118864315e9 4 1}} 2.44e9
} -returnCodes error -result {no point at 2.44e+09 Hz}

test sweep-merge-1 {points two analyses share are kept once, in order of frequency} -body {
    ::sweep::merge {{1e9 1 1} {1e8 2 1} {1.0000000001e9 9 1} {5e8 3 1}}
} -result {{1e8 2 1} {5e8 3 1} {1e9 1 1}}

test sweep-gain-1 {output 2 V on input 0.5 V is 12.04 dB} -body {
    format %.2f [::sweep::gain_db {1e9 2.0 0.5}]
} -result 12.04

test sweep-gain-2 {input 2 V and output 0.5 V is -12.04 dB} -body {
    format %.2f [::sweep::gain_db {1e9 0.5 2.0}]
} -result -12.04

# figures against the limits

test sweep-drawn-1 {the sweep simulates the nine drawn cells from their layout} -body {
    ::sweep::drawn [file join $::root benches sweep.toml]
} -result {wetcoil_core wetcoil_steer wetcoil_trim_switch wetcoil_trim wetcoil_detector wetcoil_input wetcoil_bias wetcoil_steer_drive wetcoil_decap}

test sweep-drawn-2 {a configuration without a drawn cell fails} -body {
    ::sweep::drawn [file join $::sweep::test::cases limits_missing.toml]
} -returnCodes error -match glob -result {*draws no cell}

test sweep-words-1 {corners read as a list in words} -body {
    list [::sweep::words {typical}] [::sweep::words {typical fast}] [::sweep::words {typical slow slow_cold fast}]
} -result {typical {typical and fast} {typical, slow, slow_cold and fast}}

test sweep-limits-1 {the locked limits bound the resonance to 3% and the gain to 0.5 dB} -body {
    ::sweep::limits [file join $::root signoff wetcoil.limits.toml]
} -result {f_error_pct 3 gain_delta_db 0.5}

test sweep-limits-2 {limits without the model's gain row fail} -body {
    ::sweep::limits [file join $::sweep::test::cases limits_missing.toml]
} -returnCodes error -match glob -result {*no row tank_gain_model*}

test sweep-limits-3 {a garbled max fails} -body {
    ::sweep::limits [file join $::sweep::test::cases limits_garbled.toml]
} -returnCodes error -match glob -result {*limits_garbled.toml line 4: cannot read the value '3%'}

test sweep-limits-4 {a missing limits file fails} -body {
    ::sweep::limits [file join $::sweep::test::cases nothing.toml]
} -returnCodes error -match glob -result {cannot read the limits*}

test sweep-within-1 {errors of either sign are held to the limit, which itself is within} -body {
    set limits {f_error_pct 3 gain_delta_db 0.5}
    lmap value {2.9 -2.9 3 3.2 -3.2 {}} {
        ::sweep::within [::sweep::test::row 0 [list f_error_pct $value]] $limits f_error_pct
    }
} -result {1 1 1 0 0 0}

test sweep-worst-1 {the larger magnitude is found, negative first} -body {
    set rows [list [::sweep::test::row -3 {f_error_pct -2.5}] [::sweep::test::row 4 {f_error_pct 1.0}]]
    dict get [::sweep::worst $rows f_error_pct] lspread
} -result -3

test sweep-worst-2 {the larger magnitude is found, positive last} -body {
    set rows [list [::sweep::test::row -3 {f_error_pct -1.0}] [::sweep::test::row 4 {f_error_pct 2.5}]]
    dict get [::sweep::worst $rows f_error_pct] lspread
} -result 4

test sweep-worst-3 {rows without the figure are passed over, and none with it fails} -body {
    set rows [list [::sweep::test::row -3 {gain_delta_db {}}] [::sweep::test::row 4 {gain_delta_db -0.2}]]
    list [dict get [::sweep::worst $rows gain_delta_db] lspread] \
        [catch {::sweep::worst [lrange $rows 0 0] gain_delta_db}]
} -result {4 1}

test sweep-changes-1 {the gain change is signed, against lspread 0} -body {
    set rows [list [::sweep::test::row -1 {gain_db 16.8}] [::sweep::test::row 0 {gain_db 17.0}] \
        [::sweep::test::row 1 {gain_db 17.3}] [::sweep::test::row 2 {trim_code {} gain_db {}}]]
    lmap row [::sweep::changes $rows] {
        set value [dict get $row gain_delta_db]
        if {$value eq ""} {
            string cat none
        } else {
            format %.2f $value
        }
    }
} -result {-0.20 0.00 0.30 none}

test sweep-changes-2 {a missed nominal leaves every change empty} -body {
    set rows [list [::sweep::test::row -1 {gain_db 16.8}] [::sweep::test::row 0 {trim_code {} gain_db {}}]]
    lmap row [::sweep::changes $rows] {dict get $row gain_delta_db}
} -result {{} {}}

test sweep-changes-3 {rows without lspread 0 fail} -body {
    ::sweep::changes [list [::sweep::test::row -1] [::sweep::test::row 1]]
} -returnCodes error -result {no row at lspread 0}

test sweep-span-1 {the unbroken run about lspread 0 stops at a miss below and a limit above} -body {
    set rows {}
    foreach spread {-4 -3 -2 -1 0 1 2 3} {
        lappend rows [::sweep::test::row $spread]
    }
    lset rows 1 [::sweep::test::row -3 {trim_code {} f_error_pct {} gain_delta_db {}}]
    lset rows 7 [::sweep::test::row 3 {gain_delta_db -0.6}]
    ::sweep::span $rows {f_error_pct 3 gain_delta_db 0.5}
} -result {-2 2}

test sweep-span-2 {a nominal row out of its limit gives no run} -body {
    ::sweep::span [list [::sweep::test::row -1] [::sweep::test::row 0 {f_error_pct 3.5}]] {f_error_pct 3 gain_delta_db 0.5}
} -result {}

# tables

test sweep-table-1 {a written table reads back, a miss and its message included} -body {
    set path [file join $::sweep::test::folder table.tsv]
    set rows [list [::sweep::test::row -1 {gain_delta_db -0.123456789}] \
        [::sweep::test::row 0 {trim_code {} resonance_ghz {} f_error_pct {} gain_db {} gain_delta_db {} message {flat sweep, readings span 1 V}}]]
    ::sweep::write_table $path $::sweep::spread_columns $rows
    set back [::sweep::read_table $path $::sweep::spread_columns]
    list [dict get [lindex $back 0] gain_delta_db] [dict get [lindex $back 1] message] [dict get [lindex $back 1] trim_code]
} -result {-0.123457 {flat sweep, readings span 1 V} {}}

test sweep-table-2 {a garbled figure fails} -body {
    set path [file join $::sweep::test::folder garbled.tsv]
    set channel [open $path w]
    puts $channel [join $::sweep::spread_columns \t]
    puts $channel [join {typical 0 7 2.45 0.41 17.0dB 0 {}} \t]
    close $channel
    ::sweep::read_table $path $::sweep::spread_columns
} -returnCodes error -match glob -result {gain_db on line 2 of * is not a number: '17.0dB'}

test sweep-table-7 {a garbled figure is not written} -body {
    ::sweep::write_table [file join $::sweep::test::folder garbled.tsv] $::sweep::spread_columns \
        [list [::sweep::test::row 0 {gain_db 17.0dB}]]
} -returnCodes error -result {gain_db is not a number: '17.0dB'}

test sweep-table-3 {a line short of a field fails} -body {
    set path [file join $::sweep::test::folder short.tsv]
    set channel [open $path w]
    puts $channel [join $::sweep::spread_columns \t]
    puts $channel [join {typical 0 7 2.45 0.41 17 0} \t]
    close $channel
    ::sweep::read_table $path $::sweep::spread_columns
} -returnCodes error -match glob -result {line 2 of * has 7 fields, not 8}

test sweep-table-4 {a table of other columns fails} -body {
    ::sweep::read_table [file join $::sweep::test::cases typical sweep.tsv] $::sweep::response_columns
} -returnCodes error -match glob -result {*does not begin with the columns corner, trim_code*}

test sweep-table-5 {a missing table fails} -body {
    ::sweep::read_table [file join $::sweep::test::folder nothing.tsv] $::sweep::spread_columns
} -returnCodes error -match glob -result {no table *}

test sweep-table-6 {a message with a tab is refused} -body {
    ::sweep::write_table [file join $::sweep::test::folder tab.tsv] $::sweep::spread_columns \
        [list [::sweep::test::row 0 [list message "a\tb"]]]
} -returnCodes error -match glob -result {the message field holds a tab*}

# the search

test sweep-search-1 {a search that picks gives its code and no message} -body {
    ::sweep::test::search peak_at_7 ""
} -result {7 {}}

test sweep-search-2 {a search whose readings the evaluation rejects is a miss with its message} -body {
    ::sweep::test::search falling "largest reading at code 0, the resonance lies outside the bank's range"
} -result {{} {largest reading at code 0, the resonance lies outside the bank's range}}

test sweep-search-3 {a search that leaves no record is raised} -body {
    ::sweep::test::search "" "ngspice failed on search.sp: oops"
} -returnCodes error -result {ngspice failed on search.sp: oops}

test sweep-search-4 {a search that fails on sound readings is raised} -body {
    ::sweep::test::search peak_at_7 "no column v(det) in the data"
} -returnCodes error -result {no column v(det) in the data}

test sweep-prefix-1 {figure prefixes name the spread's sign in letters} -body {
    lmap spread {-10 0 6} {::sweep::prefix $spread}
} -result {lspread_m10_ lspread_p0_ lspread_p6_}

# doc/sweep.md

test sweep-doc-1 {the page names its generator, the run and the model} -body {
    set text [::sweep::test::document [::sweep::test::run doc {typical fast}] {typical fast}]
    list [string match "# Tank sweep\n*" $text] \
        [string match "*generated by `make sweep`*2026-01-01 at commit abc1234, at the corners typical and fast.*" $text] \
        [string match "*Verilog-A model*extracted layout of wetcoil_core, wetcoil_steer, wetcoil_trim_switch, wetcoil_trim, wetcoil_detector, wetcoil_input, wetcoil_bias, wetcoil_steer_drive and wetcoil_decap*" $text] \
        [string match "*within 3 % of 2.44 GHz and the gain within 0.5 dB*" $text]
} -result {1 1 1 1}

test sweep-doc-2 {the summary gives each corner's pick, gain, run within limits and misses} -body {
    set text [::sweep::test::document [::sweep::test::run doc {typical fast}] {typical fast}]
    list [string match "*\n| typical | 7 | 17.19 | -10 to +10 | 0 |\n*" $text] \
        [string match "*\n| fast | 12 | 16.50 | -7 to +6 | 3 |\n*" $text]
} -result {1 1}

test sweep-doc-3 {misses are listed with their message, and each figure is marked against its limit} -body {
    set text [::sweep::test::document [::sweep::test::run doc {typical fast}] {typical fast}]
    set rows {
        "| -10 | missed | - | - | - | - | largest reading at code 15, the resonance lies outside the bank's range |"
        "| -8 | 14 | 2.360 | -3.27 \u2717 | 16.26 | -0.24 \u2713 |  |"
        "| +7 | 8 | 2.457 | +0.70 \u2713 | 17.10 | +0.60 \u2717 |  |"
        "| +10 | 6 | - | - \u2717 | 16.80 | +0.30 \u2713 | the gain peaks at the edge of the band, 2e+09 to 2.9e+09 Hz |"
    }
    lmap row $rows {expr {[string first "\n$row\n" $text] >= 0}}
} -result {1 1 1 1}

test sweep-doc-4 {the response table gives code 15 and code 1 at the listed frequencies, code 0 as dashes} -body {
    set text [::sweep::test::document [::sweep::test::run doc {typical fast}] {typical fast}]
    list [string match "*\n| Code | 0.1 GHz | 0.5 GHz | 1 GHz | 2 GHz | 2.44 GHz | 3 GHz | 5 GHz | 10 GHz |\n*" $text] \
        [string match "*\n| 15 | 9.90 | 9.50 | 9.00 | 8.00 | 7.56 | 7.00 | 5.00 | 0.00 |\n*" $text] \
        [string match "*\n| 1 | -13.62 | -14.02 | -14.52 | -15.52 | -15.96 | -16.52 | -18.52 | -23.52 |\n*" $text] \
        [string match "*\n| 0 | - | - | - | - | - | - | - | - |\n*" $text] \
        [string match "*### fast, trim code 12\n*" $text]
} -result {1 1 1 1 1}

test sweep-doc-5 {a table of another corner fails} -body {
    set run [::sweep::test::run swapped {typical fast}]
    file rename -force [file join $run fast sweep.tsv] [file join $run typical sweep.tsv]
    ::sweep::test::document $run {typical}
} -returnCodes error -match glob -result {the tables of typical hold a row of corner fast}

test sweep-doc-6 {a sweep short of a spread fails} -body {
    set run [::sweep::test::run short {typical}]
    set rows [::sweep::read_table [file join $run typical sweep.tsv] $::sweep::spread_columns]
    ::sweep::write_table [file join $run typical sweep.tsv] $::sweep::spread_columns [lrange $rows 0 end-1]
    ::sweep::test::document $run {typical}
} -returnCodes error -match glob -result {the sweep of typical covers lspread -10, *, 9, not *}

test sweep-doc-7 {a response without code 9 fails} -body {
    set run [::sweep::test::run gap {typical}]
    set records [::sweep::read_table [file join $run typical response.tsv] $::sweep::response_columns]
    set kept [lmap entry $records {expr {[dict get $entry gain_code] == 9 ? [continue] : $entry}}]
    ::sweep::write_table [file join $run typical response.tsv] $::sweep::response_columns $kept
    ::sweep::test::document $run {typical}
} -returnCodes error -result {the response has no gain code 9}

test sweep-doc-8 {a row with neither figures nor a message fails} -body {
    set run [::sweep::test::run silent {typical}]
    set rows [::sweep::read_table [file join $run typical sweep.tsv] $::sweep::spread_columns]
    lset rows 3 [dict replace [lindex $rows 3] trim_code "" gain_db ""]
    ::sweep::write_table [file join $run typical sweep.tsv] $::sweep::spread_columns $rows
    ::sweep::test::document $run {typical}
} -returnCodes error -match glob -result {the sweep of typical at lspread -7 has neither figures nor a message}

# make sweep

test sweep-make-1 {make sweep runs every corner in turn and writes the page, misses and all} -body {
    file delete [file join $::sweep::test::project doc sweep.md]
    lassign [::sweep::test::make {typical fast}] status output
    set calls [regexp -all -inline -line {^signoff called: .*$} $output]
    list $status $calls [string match "*\n| fast | 12 | 16.50 | -7 to +6 | 3 |\n*" [::sweep::test::doc]]
} -result {0 {{signoff called: sim benches/sweep.toml sweep --corner typical --samples 0} {signoff called: sim benches/sweep.toml sweep --corner fast --samples 0}} 1}

test sweep-make-2 {a bench that fails stops make sweep and leaves the page as it was} -body {
    set path [file join $::sweep::test::project doc sweep.md]
    set channel [open $path w]
    puts -nonewline $channel "earlier page\n"
    close $channel
    lassign [::sweep::test::make {typical broken fast}] status output
    list [expr {$status != 0}] [string match "*--corner fast*" $output] [::sweep::test::doc]
} -result [list 1 0 "earlier page\n"]

test sweep-make-3 {a corner whose run left no table stops make sweep} -body {
    set path [file join $::sweep::test::project doc sweep.md]
    set channel [open $path w]
    puts -nonewline $channel "earlier page\n"
    close $channel
    lassign [::sweep::test::make {typical empty}] status output
    list [expr {$status != 0}] [::sweep::test::doc]
} -result [list 1 "earlier page\n"]
