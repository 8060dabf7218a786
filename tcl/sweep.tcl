source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] datasheet.tcl]

namespace eval ::sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable target 2.44e9
    variable spreads {}
    for {set spread -10} {$spread <= 10} {incr spread} {
        lappend spreads $spread
    }
    # gain peak at code 15 after trim, 10 MHz apart
    variable band {2.0e9 2.9e9 91}
    # response of every gain code, log-spaced, and the frequencies that doc/sweep.md lists
    variable response {1e8 1e10 20}
    variable listed {1e8 5e8 1e9 2e9 2.44e9 3e9 5e9 1e10}
    # rows of the locked limits that bound the model's tank, by the figure each one limits
    variable limit_rows {f_error_pct tank_resonance_model gain_delta_db tank_gain_model}
    variable spread_columns {corner lspread trim_code resonance_ghz f_error_pct gain_db gain_delta_db message}
    variable response_columns {corner trim_code gain_code frequency_hz output_v input_v}
}

# output and input amplitudes of every code, as a dict of code to one list of {frequency output input}
# for each analysis
proc ::sweep::amplitudes {context trim codes analyses name} {
    set vdd [dict get $context vdd]
    set lines [list [::ngspice::preamble $context "wetcoil sweep gain"]]
    lappend lines [::ngspice::harness -gain 15 -trim $trim -source {"dc 0 ac 0.5" "dc 0 ac 0.5 180"} -vdd $vdd]
    lappend lines {*}[::ngspice::control]
    foreach code $codes {
        lappend lines {*}[::bench::code_lines gain $code $vdd]
        set index 0
        foreach analysis $analyses {
            lappend lines $analysis
            lappend lines "let output = mag(v(outp) - v(outn))"
            lappend lines "let input = mag(v(inp) - v(inn))"
            lappend lines "wrdata ${name}_${code}_$index.txt output input"
            lappend lines "destroy all"
            incr index
        }
    }
    lappend lines ".endc"
    ::ngspice::run $context $name [join $lines \n]

    set result [dict create]
    foreach code $codes {
        set lists {}
        for {set index 0} {$index < [llength $analyses]} {incr index} {
            set table [::ngspice::read_table [file join [dict get $context dir] ${name}_${code}_$index.txt]]
            set points {}
            foreach frequency [::ngspice::column $table frequency] output [::ngspice::column $table output] \
                    input [::ngspice::column $table input] {
                lappend points [list $frequency $output $input]
            }
            lappend lists $points
        }
        dict set result $code $lists
    }
    return $result
}

# points of several analyses in order of frequency, those that two of them share kept once
proc ::sweep::merge {points} {
    set merged {}
    foreach point [lsort -real -index 0 $points] {
        set last [lindex $merged end 0]
        if {$last ne "" && abs([lindex $point 0] - $last) <= 1e-9 * $last} continue
        lappend merged $point
    }
    return $merged
}

# the point at one frequency, which must have been simulated
proc ::sweep::at {points frequency} {
    foreach point $points {
        if {abs([lindex $point 0] - $frequency) <= 1e-9 * $frequency} {
            return $point
        }
    }
    error "no point at [format %.6g $frequency] Hz"
}

proc ::sweep::gain_db {point} {
    lassign $point frequency output input
    return [::measure::gain_db $output $input]
}

# peak of the gain on an evenly spaced band, refined by a parabola in dB through its three best points
proc ::sweep::resonance {points} {
    if {[llength $points] < 3} {
        error "a resonance needs at least three points"
    }
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    set spacing [expr {($last - $first) / ([llength $points] - 1)}]
    set index 0
    foreach point $points {
        if {abs([lindex $point 0] - $first - $index * $spacing) > 1e-6 * $spacing} {
            error "the band is not evenly spaced at [lindex $point 0] Hz"
        }
        incr index
    }
    set gains [lmap point $points {gain_db $point}]
    if {[catch {::measure::peak_position $gains} position]} {
        error "the gain peaks at the edge of the band, [format %.4g $first] to [format %.4g $last] Hz"
    }
    return [expr {$first + $position * $spacing}]
}

# The trim code of the search, or a miss and its message. A miss is a sweep of readings that the
# search's own evaluation rejects; any other failure, a broken simulation for one, is raised.
proc ::sweep::search {context prefix} {
    set data [file join [dict get $context dir] search.txt]
    file delete $data
    if {![catch {::trim::search $context $prefix} pick]} {
        return [list $pick ""]
    }
    set message $pick
    if {[catch {
        set table [::ngspice::read_table $data]
        set readings [::trim::readings [::ngspice::column $table time] \
            [::ngspice::column $table v(det)] [::ngspice::column $table v(detref)]]
    }] || ![catch {::trim::evaluate $readings}]} {
        error $message
    }
    return [list "" $message]
}

proc ::sweep::prefix {spread} {
    return [expr {$spread < 0 ? "lspread_m[expr {-$spread}]_" : "lspread_p${spread}_"}]
}

# one spread: the search, then the gain at code 15 over the band and at 2.44 GHz
proc ::sweep::spread {context spread} {
    variable band
    variable target
    set dir [file join [dict get $context dir] [string trimright [prefix $spread] _]]
    file mkdir $dir
    set context [dict replace $context lspread $spread dir $dir]
    set row [dict create lspread $spread trim_code "" resonance_ghz "" f_error_pct "" gain_db "" message ""]

    lassign [search $context [prefix $spread]] pick message
    if {$pick eq ""} {
        return [dict replace $row message $message]
    }
    dict set row trim_code $pick
    lassign $band start stop count
    set analyses [list "ac lin $count $start $stop" "ac lin 1 $target $target"]
    lassign [dict get [amplitudes $context $pick 15 $analyses band] 15] points single
    dict set row gain_db [gain_db [at $single $target]]
    if {[catch {resonance $points} peak]} {
        return [dict replace $row message $peak]
    }
    dict set row resonance_ghz [expr {$peak / 1e9}]
    dict set row f_error_pct [expr {100.0 * ($peak - $target) / $target}]
    return $row
}

proc ::sweep::nominal {rows} {
    foreach row $rows {
        if {[dict get $row lspread] == 0} {
            return $row
        }
    }
    error "no row at lspread 0"
}

# gain change against the row at lspread 0, signed, where both rows have a gain
proc ::sweep::changes {rows} {
    set nominal [dict get [nominal $rows] gain_db]
    lmap row $rows {
        set gain [dict get $row gain_db]
        dict set row gain_delta_db [expr {$gain eq "" || $nominal eq "" ? "" : $gain - $nominal}]
        set row
    }
}

# maxima of the locked rows that bound the figures, read from their [[spec]] tables
proc ::sweep::limits {path} {
    variable limit_rows
    if {![file readable $path]} {
        error "cannot read the limits $path"
    }
    set found [dict create]
    foreach row [::datasheet::entry [::datasheet::toml $path] spec] {
        if {[dict exists $row name] && [dict exists $row max]} {
            dict set found [dict get $row name] [dict get $row max]
        }
    }
    set limits [dict create]
    foreach {figure row} $limit_rows {
        if {![dict exists $found $row]} {
            error "$path has no row $row with a max"
        }
        dict set limits $figure [::measure::number [dict get $found $row] "max of row $row"]
    }
    return $limits
}

proc ::sweep::within {row limits figure} {
    set value [dict get $row $figure]
    if {$value eq ""} {
        return 0
    }
    return [expr {abs($value) <= [dict get $limits $figure]}]
}

# the row of the largest magnitude of a figure, the first of a tie, among the rows that have it
proc ::sweep::worst {rows figure} {
    set worst ""
    foreach row $rows {
        set value [dict get $row $figure]
        if {$value eq ""} continue
        if {$worst eq "" || abs($value) > abs([dict get $worst $figure])} {
            set worst $row
        }
    }
    if {$worst eq ""} {
        error "no row has a figure $figure"
    }
    return $worst
}

# least and greatest spread of the unbroken run about lspread 0 whose rows are within every limit
proc ::sweep::span {rows limits} {
    set good [dict create]
    foreach row $rows {
        dict set good [dict get $row lspread] [expr {[within $row $limits f_error_pct] && [within $row $limits gain_delta_db]}]
    }
    if {![dict exists $good 0] || ![dict get $good 0]} {
        return {}
    }
    set spreads [lsort -integer [dict keys $good]]
    set low 0
    set high 0
    while {[dict exists $good [expr {$low - 1}]] && [dict get $good [expr {$low - 1}]]} {
        incr low -1
    }
    while {[dict exists $good [expr {$high + 1}]] && [dict get $good [expr {$high + 1}]]} {
        incr high
    }
    return [list $low $high]
}

proc ::sweep::field {value what} {
    if {$value eq ""} {
        return ""
    }
    ::measure::number $value $what
    if {[string is integer -strict $value]} {
        return $value
    }
    return [format %.6g $value]
}

proc ::sweep::write_table {path columns rows} {
    set lines [list [join $columns \t]]
    foreach row $rows {
        set fields {}
        foreach column $columns {
            set value [dict get $row $column]
            if {[string first \t $value] >= 0 || [string first \n $value] >= 0} {
                error "the $column field holds a tab or a line break: $value"
            }
            if {$column ni {corner message}} {
                set value [field $value $column]
            }
            lappend fields $value
        }
        lappend lines [join $fields \t]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# a tab-separated table with exactly these columns, as a list of dicts; fields other than corner
# and message are numbers or empty
proc ::sweep::read_table {path columns} {
    if {![file readable $path]} {
        error "no table $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[lindex $lines 0] ne [join $columns \t]} {
        error "$path does not begin with the columns [join $columns {, }]"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} {
            error "line $number of $path has [llength $fields] fields, not [llength $columns]"
        }
        set row [dict create]
        foreach column $columns value $fields {
            if {$column ni {corner message} && $value ne ""} {
                ::measure::number $value "$column on line $number of $path"
            }
            dict set row $column $value
        }
        lappend rows $row
    }
    return $rows
}

# the whole sweep at the context's corner, on the model fitted there
proc ::sweep::bench {context corner} {
    variable root
    variable spreads
    variable response
    variable listed
    variable spread_columns
    variable response_columns
    set limits [limits [file join $root signoff wetcoil.limits.toml]]

    set params [::model::fit [::model::simulate $context]]
    ::model::report $params
    set dir [file join [dict get $context dir] model]
    file mkdir $dir
    set model [::model::context [dict replace $context dir $dir] $params]

    set rows {}
    foreach spread $spreads {
        lappend rows [dict merge [dict create corner $corner] [spread $model $spread]]
    }
    set rows [changes $rows]
    write_table [file join [dict get $context dir] sweep.tsv] $spread_columns $rows

    # every gain code at the pick of nominal inductance
    set nominal [nominal $rows]
    set pick [dict get $nominal trim_code]
    set records {}
    if {$pick ne ""} {
        lassign $response start stop density
        set analyses [list "ac dec $density $start $stop"]
        foreach frequency $listed {
            lappend analyses "ac lin 1 $frequency $frequency"
        }
        set codes {}
        for {set code 0} {$code < 16} {incr code} {
            lappend codes $code
        }
        set amplitudes [amplitudes [dict replace $model lspread 0] $pick $codes $analyses response]
        foreach code $codes {
            foreach point [merge [concat {*}[dict get $amplitudes $code]]] {
                lassign $point frequency output input
                lappend records [dict create corner $corner trim_code $pick gain_code $code \
                    frequency_hz $frequency output_v $output input_v $input]
            }
        }
    }
    write_table [file join [dict get $context dir] response.tsv] $response_columns $records

    # summary
    ::ngspice::figure sweep_misses [llength [lsearch -all -not -exact [lmap row $rows {dict get $row message}] ""]]
    if {$pick eq ""} {
        puts "no trim code at nominal inductance: [dict get $nominal message]"
        return
    }
    ::ngspice::figure nominal_trim_code $pick
    ::ngspice::figure nominal_gain_db [dict get $nominal gain_db]
    foreach figure {f_error_pct gain_delta_db} {
        if {[catch {worst $rows $figure} row]} {
            puts "no spread has a figure $figure"
            continue
        }
        ::ngspice::figure worst_$figure [dict get $row $figure]
        ::ngspice::figure worst_${figure}_lspread [dict get $row lspread]
    }
    set span [span $rows $limits]
    if {[llength $span]} {
        ::ngspice::figure within_low_pct [lindex $span 0]
        ::ngspice::figure within_high_pct [lindex $span 1]
    }
}

proc ::sweep::signed {value digits} {
    return [format "%+.${digits}f" $value]
}

proc ::sweep::marked {text row limits figure} {
    return "$text [expr {[within $row $limits $figure] ? "\u2713" : "\u2717"}]"
}

proc ::sweep::spread_text {spread} {
    if {$spread > 0} {
        return "+$spread"
    }
    return $spread
}

# the rows of one corner's tables, checked against the corner they were collected for
proc ::sweep::corner_tables {folder corner} {
    variable spread_columns
    variable response_columns
    variable spreads
    set rows [read_table [file join $folder $corner sweep.tsv] $spread_columns]
    set records [read_table [file join $folder $corner response.tsv] $response_columns]
    foreach row [concat $rows $records] {
        if {[dict get $row corner] ne $corner} {
            error "the tables of $corner hold a row of corner [dict get $row corner]"
        }
    }
    set found [lmap row $rows {dict get $row lspread}]
    if {$found ne $spreads} {
        error "the sweep of $corner covers lspread [join $found {, }], not [join $spreads {, }]"
    }
    foreach row $rows {
        set picked [expr {[dict get $row trim_code] ne ""}]
        if {$picked && [dict get $row gain_db] eq "" || !$picked && [dict get $row message] eq ""} {
            error "the sweep of $corner at lspread [dict get $row lspread] has neither figures nor a message"
        }
    }
    return [list $rows $records]
}

proc ::sweep::spread_rows {rows limits} {
    set lines {}
    foreach row $rows {
        set spread [spread_text [dict get $row lspread]]
        if {[dict get $row trim_code] eq ""} {
            lappend lines [list $spread missed - - - - [string map {| \\|} [dict get $row message]]]
            continue
        }
        set cells [list $spread [dict get $row trim_code]]
        if {[dict get $row f_error_pct] eq ""} {
            lappend cells - "- \u2717"
        } else {
            lappend cells [format %.3f [dict get $row resonance_ghz]] \
                [marked [signed [dict get $row f_error_pct] 2] $row $limits f_error_pct]
        }
        lappend cells [format %.2f [dict get $row gain_db]]
        if {[dict get $row gain_delta_db] eq ""} {
            lappend cells -
        } else {
            lappend cells [marked [signed [dict get $row gain_delta_db] 2] $row $limits gain_delta_db]
        }
        lappend cells [string map {| \\|} [dict get $row message]]
        lappend lines $cells
    }
    return $lines
}

# rows of gain code against the listed frequencies; a code without output has a dash
proc ::sweep::response_rows {records} {
    variable listed
    set points [dict create]
    foreach record $records {
        dict lappend points [dict get $record gain_code] \
            [list [dict get $record frequency_hz] [dict get $record output_v] [dict get $record input_v]]
    }
    set lines {}
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $points $code]} {
            error "the response has no gain code $code"
        }
        set cells [list $code]
        foreach frequency $listed {
            set point [at [dict get $points $code] $frequency]
            if {[lindex $point 1] == 0} {
                lappend cells -
            } else {
                lappend cells [format %.2f [gain_db $point]]
            }
        }
        lappend lines $cells
    }
    return $lines
}

proc ::sweep::words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# cells of a configuration whose [[cell]] table gives a layout
proc ::sweep::drawn {path} {
    if {![file readable $path]} {
        error "cannot read the configuration $path"
    }
    set cells {}
    foreach cell [::datasheet::entry [::datasheet::toml $path] cell] {
        if {[dict exists $cell name] && [dict exists $cell layout]} {
            lappend cells [dict get $cell name]
        }
    }
    if {[llength $cells] == 0} {
        error "$path draws no cell"
    }
    return $cells
}

proc ::sweep::frequency_text {frequency} {
    return "[format %g [expr {$frequency / 1e9}]] GHz"
}

proc ::sweep::document {folder corners limits drawn run} {
    variable spreads
    variable band
    variable target
    variable listed
    variable response
    set tables [dict create]
    foreach corner $corners {
        dict set tables $corner [corner_tables $folder $corner]
    }
    dict with run {}
    set resonance_limit [format %g [dict get $limits f_error_pct]]
    set gain_limit [format %g [dict get $limits gain_delta_db]]
    lassign $band start stop
    lassign $response low high density

    set lines [list "# Tank sweep" ""]
    lappend lines "This page is generated by `make sweep` (tcl/sweep.tcl) from the run of $date at commit $commit[expr {$dirty ? " with uncommitted changes" : ""}],\
        at the corners [words $corners]. Every figure comes from the Verilog-A model (model/wetcoil.va), fitted at each\
        corner to block simulations of the extracted layout of [words $drawn] and of the schematics of the other cells." ""
    lappend lines "At each spread of the spiral's inductance (lspread) from [spread_text [lindex $spreads 0]] to\
        [spread_text [lindex $spreads end]] % in steps of [expr {[lindex $spreads 1] - [lindex $spreads 0]}] %, the model\
        runs the production trim search. The resonance is the peak of the gain at gain code 15 and the picked\
        trim code between [frequency_text $start] and [frequency_text $stop], refined by a parabola in dB through its three\
        best points, and its error is taken against [frequency_text $target]. The gain is read at [frequency_text $target]\
        and code 15, and its change against the gain at lspread 0 of the same corner. The specification holds the resonance\
        within $resonance_limit % of [frequency_text $target] and the gain within $gain_limit dB of its nominal value. A figure\
        within its limit is marked \u2713 and one outside it \u2717. A spread at which the search fails is listed as missed,\
        with the search's message." ""

    lappend lines "## Summary" ""
    set summary {}
    foreach corner $corners {
        lassign [dict get $tables $corner] rows
        set nominal [nominal $rows]
        set misses [llength [lsearch -all -not -exact [lmap row $rows {dict get $row message}] ""]]
        set span [span $rows $limits]
        set range [expr {[llength $span] ? "[spread_text [lindex $span 0]] to [spread_text [lindex $span 1]]" : "none"}]
        if {[dict get $nominal trim_code] eq ""} {
            lappend summary [list $corner missed - $range $misses]
        } else {
            lappend summary [list $corner [dict get $nominal trim_code] [format %.2f [dict get $nominal gain_db]] $range $misses]
        }
    }
    lappend lines "The range is the unbroken run of spreads about lspread 0 whose every figure is within its limit." ""
    lappend lines [::datasheet::markdown_table {Corner {Trim code at lspread 0} {Gain at lspread 0 (dB)} {Range within limits (%)} Misses} $summary] ""

    lappend lines "## Inductance spread" ""
    foreach corner $corners {
        lassign [dict get $tables $corner] rows
        lappend lines "### $corner" ""
        lappend lines [::datasheet::markdown_table {{lspread (%)} {Trim code} {Resonance (GHz)} {Error (%)} {Gain (dB)} {Change (dB)} Note} \
            [spread_rows $rows $limits]] ""
    }

    lappend lines "## Gain against frequency" ""
    lappend lines "The gain in dB of every gain code at lspread 0 and the trim code picked there, from ac analyses of\
        $density points a decade from [frequency_text $low] to [frequency_text $high] and at the frequencies\
        listed. A dash marks a code whose outputs carry no signal." ""
    set header [concat Code [lmap frequency $listed {frequency_text $frequency}]]
    foreach corner $corners {
        lassign [dict get $tables $corner] rows records
        set pick [dict get [nominal $rows] trim_code]
        if {$pick eq ""} {
            lappend lines "### $corner" "" "The search missed at lspread 0, so no response was simulated." ""
            continue
        }
        lappend lines "### $corner, trim code $pick" ""
        lappend lines [::datasheet::markdown_table $header [response_rows $records]] ""
    }
    return "[string trimright [join $lines \n] \n]\n"
}

proc ::sweep::main {arguments} {
    variable root
    if {[llength $arguments] < 3} {
        error "usage: tclsh tcl/sweep.tcl OUTPUT FOLDER CORNER ?CORNER ...?"
    }
    set corners [lassign $arguments output folder]
    lassign [::datasheet::commit] commit dirty
    set run [dict create date [clock format [clock seconds] -format %Y-%m-%d] commit $commit dirty $dirty]
    set limits [limits [file join $root signoff wetcoil.limits.toml]]
    set text [document $folder $corners $limits [drawn [file join $root benches sweep.toml]] $run]
    set channel [open $output.new w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.new $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::sweep::main $argv} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}
