package require json
package require csv
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable drawn {wetcoil_input wetcoil_core wetcoil_steer wetcoil_trim_switch wetcoil_trim wetcoil_detector
        wetcoil_bias wetcoil_steer_drive wetcoil_decap}
    variable references {50 75 100 120}
    variable defaults [dict create \
        run build/signoff/wetcoil \
        config signoff/wetcoil.toml \
        analog {signoff/wetcoil_input.toml signoff/wetcoil_core.toml signoff/wetcoil_steer.toml
            signoff/wetcoil_trim_switch.toml signoff/wetcoil_trim.toml signoff/wetcoil_detector.toml
            signoff/wetcoil_bias.toml signoff/wetcoil_steer_drive.toml signoff/wetcoil_decap.toml} \
        makefile Makefile \
        review doc/design_review.rst \
        readme README.md \
        gds build/gds \
        areas {} \
        commit {} \
        doc doc \
        scratch build/datasheet]

    # what each command bench simulates; a deck's title line says it for the deck
    variable descriptions {
        trimmed "Trim search, then at its pick the ac gain of codes 1 to 15, the ac gain of every trim code, the gain from 1.5 to 3.5 GHz at codes 1, 3, 7 and 15, four-port s-parameters from 0.1 to 10 GHz at every gain code with differential and common-mode mu, the whole macro from power-up with a 20 mV burst, and the Verilog-A model fitted at the corner after its own search"
        gain_range "The trim code of largest ac gain at code 15, then the ac gain at 2.44 GHz at codes 1 to 15"
        compression "Trim search, then a transient at code 15 whose source steps from 10 to 400 mV, read at 2.44 GHz at every step"
        tank_trim "Trim search at an inductance spread, the gain peak from 2.04 to 2.84 GHz, and the gain against a second search at nominal inductance"
        stability_coupled "The trim code of largest ac gain, then four-port s-parameters of both modes at every gain code on a top level with 10 fF from each output to its own input gate"
        trim "The trim search alone, all sixteen detector readings and the interpolated peak, then the ac gain of every trim code and the gain that the pick gives up"
        startup "The trim code of largest ac gain, then supply ramps of 20 ns and 2 us and a reference 500 ns late, transient gain and settled supply current"
        stress "Codes 1 and 14 at trim code 7, driven at five levels from 1.0 V peak differential out to 3 dB past compression, the largest voltages across every LV device and the largest input at which they hold"
        tank_model "The blocks at each corner, the Verilog-A model fitted to them, and the tank_trim bench on the model"
        code_step "The trim code of largest ac gain, then gain-code steps 7 to 8, 8 to 7, 1 to 15 and 15 to 1 under a 20 mV burst at 2.44 GHz, the gain period by period against the AC gain of each code, the excursions of vcas and vlow, and the sag and overshoot of x"
        symmetry "The extracted capacitance of outp and outn to gnd in each drawn cell on the tank, read from the netlists"
        input_match "The trim code of largest ac gain, then the differential input impedance and S11 against 100 ohm at 2.44 GHz, code 15"
        iref_sweep "The trim code of largest ac gain at 100 uA, then at 50, 75, 100 and 120 uA of reference current the ac gain at 2.44 GHz, the idle supply current and the input 1 dB compression, code 15"
        wake_up "The gain at 2.44 GHz 500 ns after en and the reference current rise, against its settled value"
    }
}

proc ::datasheet::path {settings key} {
    variable root
    return [file join $root [dict get $settings $key]]
}

proc ::datasheet::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no $what: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ::datasheet::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.new $path
}

# folder of one bench run, named as signoff names it from the run's conditions
proc ::datasheet::folder_name {where} {
    regsub -all {[^\w.+-]} $where _ name
    return $name
}

proc ::datasheet::number_text {value} {
    if {$value == 0} {
        return 0
    }
    return [format %.3g $value]
}

proc ::datasheet::length_text {value} {
    if {[regexp {^([0-9.]+)u$} $value -> number]} {
        return "$number µm"
    }
    return $value
}

proc ::datasheet::value_text {value unit} {
    if {$unit eq "code"} {
        return [number_text $value]
    }
    return [string trim "[number_text $value] $unit"]
}

proc ::datasheet::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

# The benches, the rows' benches and conditions, and the corners are set only in the sign-off
# configuration, and no run folder records them, so the configuration itself is read, through
# Python's tomllib.
proc ::datasheet::toml {path} {
    if {![file isfile $path]} {
        error "no configuration: $path"
    }
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
    if {[catch {exec [python] -c $script $path 2>@1} text]} {
        if {![regexp -line {TOMLDecodeError: .*at line (\d+)} $text -> number]} {
            error "cannot read the configuration $path: [string trim $text]"
        }
        set line [string trim [lindex [split [read_text $path configuration] \n] $number-1]]
        regsub {\s*#[^"]*$} $line {} line
        if {[regexp {^[\w-]+\s*=\s*(.*)$} $line -> value]} {
            error "$path line $number: cannot read the value '$value'"
        }
        error "$path line $number: cannot read '$line'"
    }
    return [::json::json2dict $text]
}

# benches, rows and corners of a configuration, included files first
proc ::datasheet::configuration {path {seen {}}} {
    variable root
    if {$path in $seen} {
        error "$path includes itself"
    }
    set document [toml [file join $root $path]]
    set result [dict create name [file rootname [file tail $path]] benches {} rows {} corners {}]
    if {[dict exists $document name]} {
        dict set result name [dict get $document name]
    }
    if {[dict exists $document include]} {
        foreach include [dict get $document include] {
            set part [configuration $include [concat $seen [list $path]]]
            foreach key {benches rows corners} {
                dict set result $key [concat [dict get $result $key] [dict get $part $key]]
            }
        }
    }
    foreach {table key} {bench benches spec rows corner corners} {
        if {[dict exists $document $table]} {
            foreach entry [dict get $document $table] {
                if {![dict exists $entry name]} {
                    error "$path: a \[\[$table\]\] has no name"
                }
                dict set entry file $path
                if {$table eq "spec"} {
                    if {![dict exists $entry figure] || ![regexp {^(\w+)\.(\w+)$} [dict get $entry figure] -> bench]} {
                        error "$path: row [dict get $entry name] has no figure BENCH.NAME"
                    }
                    dict set entry bench $bench
                }
                dict lappend result $key $entry
            }
        }
    }
    return $result
}

proc ::datasheet::entry {entry key {default {}}} {
    if {[dict exists $entry $key]} {
        return [dict get $entry $key]
    }
    return $default
}

# run folder: report, table and values

proc ::datasheet::read_report {path} {
    set text [read_text $path "report of the run"]
    if {[catch {::json::json2dict $text} report]} {
        error "$path is not JSON: $report"
    }
    foreach key {verdict name} {
        if {[catch {dict exists $report $key} found] || !$found} {
            error "$path has no $key"
        }
    }
    if {![dict exists $report inputs]} {
        dict set report inputs {}
    }

    # the pending list's reason of each row that signoff excused
    set reasons [dict create]
    if {[dict exists $report checks spec items]} {
        foreach item [dict get $report checks spec items] {
            if {![dict exists $item name]} {
                error "$path has an item of the spec check without a name"
            }
            if {[dict exists $item pending]} {
                dict set reasons [dict get $item name] [dict get $item pending]
            }
        }
    }
    dict set report reasons $reasons
    return $report
}

proc ::datasheet::read_values {path} {
    set lines [split [string trimright [read_text $path "table of values"] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![::csv::iscomplete $line] || [catch {::csv::split $line} fields] || [llength $fields] != 5} {
            error "line $number of $path is not five fields: '$line'"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq ""} {
            error "line $number of $path has no row or no conditions: '$line'"
        }
        ::measure::number $value "the value on line $number of $path"
        lappend values [dict create row $row where $where value $value unit $unit]
    }
    return $values
}

# signoff's status of each row, by the row's words; the table's cells split as CSV on "|"
proc ::datasheet::read_table {path} {
    set lines [split [string trimright [read_text $path "specification table"] \n] \n]
    if {[lindex $lines 0] ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
            || ![regexp {^(\|---)+\|$} [lindex $lines 1]]} {
        error "$path does not begin with the heading of a specification table"
    }
    set table [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [::csv::split [string map {\\| \x01} $line] | \x02]
        if {[llength $cells] != 10 || [string trim [lindex $cells 0]] ne "" || [string trim [lindex $cells end]] ne ""} {
            error "line $number of $path is not a row of eight cells: '$line'"
        }
        set cells [lmap cell [lrange $cells 1 end-1] {string trim [string map {\x01 |} $cell]}]
        set about [lindex $cells 0]
        set status [lindex $cells 7]
        if {![regexp {^(not measured|measured|met|missed)\y} $status -> word]} {
            error "line $number of $path has a status it cannot read: '$status'"
        }
        # two rows of one text (the same figure at two corner sets) must agree, or the text is ambiguous
        if {[dict exists $table $about] && [dict get $table $about] ne $word} {
            error "line $number of $path repeats the row '$about' with another status"
        }
        dict set table $about $word
    }
    return $table
}

proc ::datasheet::source_label {bench {figure {}}} {
    if {$bench eq "trimmed" && [string match "model_*" $figure]} {
        return "model against nine cells extracted"
    }
    switch -- $bench {
        model - tank_model { return model }
        spiral { return "spiral model" }
        default { return "nine cells extracted" }
    }
}

# the drawn cells must be simulated from their extraction wherever the bench holds them
proc ::datasheet::check_extracted {run bench where} {
    variable drawn
    set path [file join $run spec $bench [folder_name $where] cells.spice]
    set text [read_text $path "netlist of bench $bench at $where"]
    foreach cell $drawn {
        if {![regexp -line "^\\* $cell, extracted by Magic\$" $text] && [regexp -line "^\\* $cell\$" $text]} {
            error "bench $bench at $where simulated $cell as its schematic ($path)"
        }
    }
}

proc ::datasheet::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {[llength $margins] == 0} {
        return 0
    }
    return [tcl::mathfunc::min {*}$margins]
}

# the figure with the least margin to the row's limits, the first of a tie
proc ::datasheet::worst {row values} {
    set worst {}
    foreach pair $values {
        lassign $pair where value
        set margin [margin $row $value]
        if {$worst eq "" || $margin < $least} {
            set least $margin
            set worst [list $value $where]
        }
    }
    return $worst
}

proc ::datasheet::typical_text {row values} {
    set unit [entry $row unit]
    set typical {}
    foreach pair $values {
        lassign $pair where value
        if {[lindex $where 0] eq "typical"} {
            lappend typical $where $value
        }
    }
    if {[llength $typical] == 0} {
        return "not run at typical"
    }
    if {[llength $typical] == 2 && [lindex $typical 0] eq "typical"} {
        return [value_text [lindex $typical 1] $unit]
    }
    set samples {}
    set parts {}
    foreach {where value} $typical {
        if {[regexp {^typical sample \d+$} $where]} {
            lappend samples $value
        }
        lappend parts "[value_text $value $unit] ([string range $where 8 end])"
    }
    if {[llength $samples] == [llength $typical] / 2} {
        set low [tcl::mathfunc::min {*}$samples]
        set high [tcl::mathfunc::max {*}$samples]
        return "[llength $samples] samples: [number_text $low] to [value_text $high $unit]"
    }
    return [join $parts ", "]
}

proc ::datasheet::limit_text {row} {
    set unit [entry $row unit]
    set low [entry $row min]
    set high [entry $row max]
    if {$unit eq "code" && $low ne "" && $high ne ""} {
        return "code $low to $high"
    }
    if {$low ne "" && $high ne ""} {
        return [string trim "$low to $high $unit"]
    }
    if {$low ne ""} {
        return [string trim "at least $low $unit"]
    }
    if {$high ne ""} {
        return [string trim "at most $high $unit"]
    }
    return "stated"
}

# Every row of the configuration with its figures, signoff's status and its pending reason. A row
# that the run's table does not hold at all is newer than the run and is not yet measured there.
proc ::datasheet::parameters {settings} {
    set run [path $settings run]
    if {![file isdirectory $run]} {
        error "no run folder [dict get $settings run]"
    }
    set report [read_report [file join $run report.json]]
    set config [configuration [dict get $settings config]]
    if {[dict get $report name] ne [dict get $config name]} {
        error "[dict get $settings run] is a run of [dict get $report name], not of [dict get $config name]"
    }
    set table [read_table [file join $run spec table.md]]
    set values [read_values [file join $run spec values.csv]]
    set reasons [dict get $report reasons]

    set figures [dict create]
    set units [dict create]
    foreach value $values {
        dict lappend figures [dict get $value row] [list [dict get $value where] [dict get $value value]]
        dict set units [dict get $value row] [dict get $value unit]
    }
    set names {}
    set abouts {}
    foreach row [dict get $config rows] {
        lappend names [dict get $row name]
        lappend abouts [entry $row about [dict get $row name]]
    }
    foreach name [dict keys $figures] {
        if {$name ni $names} {
            error "row $name of spec/values.csv is in no row of [dict get $settings config]"
        }
    }
    foreach about [dict keys $table] {
        if {$about ni $abouts} {
            error "row '$about' of spec/table.md is in no row of [dict get $settings config]"
        }
    }

    set rows {}
    set checked [dict create]
    foreach row [dict get $config rows] {
        set name [dict get $row name]
        set about [entry $row about $name]
        set bench [dict get $row bench]
        set reason [expr {[dict exists $reasons $name] ? [dict get $reasons $name] : ""}]
        set found {}
        if {[dict exists $figures $name]} {
            set found [dict get $figures $name]
        }
        if {[llength $found] && ![dict exists $table $about]} {
            error "row $name has figures in spec/values.csv but no line in spec/table.md"
        }
        if {[llength $found] == 0 && $reason eq "" && [dict exists $table $about]} {
            error "row $name ($about) has no figure in [dict get $settings run] and no pending reason in its report.json"
        }
        if {[llength $found] && [dict get $units $name] ne [entry $row unit]} {
            error "row $name is in [dict get $units $name] in spec/values.csv and in '[entry $row unit]' in the configuration"
        }
        set source [source_label $bench [lindex [split [dict get $row figure] .] 1]]
        if {[string match "*nine cells extracted" $source]} {
            foreach pair $found {
                set where [lindex $pair 0]
                if {![dict exists $checked $bench $where]} {
                    check_extracted $run $bench $where
                    dict set checked $bench $where 1
                }
            }
        }
        set status [expr {[dict exists $table $about] ? [dict get $table $about] : "not yet measured"}]
        dict set row status $status
        dict set row pending $reason
        dict set row source $source
        dict set row values $found
        dict set row typical [expr {$status eq "not yet measured" ? $status : [typical_text $row $found]}]
        dict set row worst [expr {[llength $found] ? [worst $row $found] : {}}]
        lappend rows $row
    }
    return [dict create report $report config $config rows $rows values $values]
}

proc ::datasheet::status_text {row} {
    set word [dict get $row status]
    if {$word eq "measured"} {
        set word stated
    }
    if {[dict get $row pending] ne ""} {
        set word [expr {$word eq "met" ? "met, still listed as pending" : "unmet, pending"}]
    }
    if {[entry $row stretch] eq "true"} {
        append word " (stretch)"
    }
    return $word
}

proc ::datasheet::worst_text {row} {
    if {[dict get $row status] eq "not yet measured"} {
        return [list "not yet measured" ""]
    }
    if {[llength [dict get $row worst]] == 0} {
        return [list "not measured" ""]
    }
    lassign [dict get $row worst] value where
    return [list [value_text $value [entry $row unit]] $where]
}

# bench logs and records

# figures printed as "name = value", each name with every value in the order printed
proc ::datasheet::log_figures {path} {
    set figures [dict create]
    set number 0
    foreach line [split [read_text $path "bench log"] \n] {
        incr number
        if {[regexp {^([A-Za-z_]\w*) = (.*)$} $line -> name value]} {
            ::measure::number [string trim $value] "figure $name on line $number of $path"
            dict lappend figures $name [string trim $value]
        }
    }
    return $figures
}

# The first value printed under a name. A bench that searches the trim twice prints the run's own
# search first and the second one after it.
proc ::datasheet::figure {figures name path} {
    if {![dict exists $figures $name]} {
        error "$path prints no figure $name"
    }
    return [lindex [dict get $figures $name] 0]
}

proc ::datasheet::read_record {path columns} {
    set lines [split [string trim [read_text $path "record"]] \n]
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "$path does not begin with [join $columns ,]"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {![::csv::iscomplete $line] || [catch {::csv::split $line} fields]} {
            error "line $number of $path is not a line of CSV: '$line'"
        }
        if {[llength $fields] != [llength $columns]} {
            error "line $number of $path has [llength $fields] fields, not [llength $columns]"
        }
        foreach field $fields column $columns {
            ::measure::number $field "$column on line $number of $path"
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

# bench run folders that match a pattern, each with its conditions as signoff writes them
proc ::datasheet::runs {run bench pattern values} {
    set wheres [dict create]
    foreach value $values {
        dict set wheres [folder_name [dict get $value where]] [dict get $value where]
    }
    set found {}
    foreach folder [lsort [glob -nocomplain -types d -directory [file join $run spec $bench] $pattern]] {
        set name [file tail $folder]
        lappend found $folder [expr {[dict exists $wheres $name] ? [dict get $wheres $name] : [string map {_ " "} $name]}]
    }
    return $found
}

# the log of one bench run: command.log of a command, run.log of a deck
proc ::datasheet::bench_log {folder} {
    foreach name {command.log run.log} {
        if {[file isfile [file join $folder $name]]} {
            return [file join $folder $name]
        }
    }
    error "no command.log or run.log in $folder"
}

# Some figures of one bench at each of its runs, as {where figures ...}. A run that prints none of the
# names comes from a bench older than the figures, so it is left out and the datasheet calls them not
# yet measured. A run that prints only some of them fails.
proc ::datasheet::bench_figures {run bench names values} {
    set found {}
    foreach {folder where} [runs $run $bench * $values] {
        set log [bench_log $folder]
        set figures [log_figures $log]
        set present [lmap name $names {dict exists $figures $name}]
        if {1 ni $present} continue
        if {0 in $present} {
            set missing [lsearch -all -inline -not -exact [lmap name $names {
                expr {[dict exists $figures $name] ? "" : $name}
            }] ""]
            error "$log prints no [join $missing {, }]"
        }
        check_extracted $run $bench $where
        set picked [dict create]
        foreach name $names {
            dict set picked $name [figure $figures $name $log]
        }
        lappend found $where $picked
    }
    return $found
}

# the picked trim reading less the larger of its two neighbours, the step the tester must resolve
proc ::datasheet::resolution {readings pick} {
    ::measure::numbers $readings "trim readings"
    if {![string is integer -strict $pick] || $pick < 1 || $pick > [llength $readings] - 2} {
        error "the pick '$pick' has no reading on both sides among [llength $readings] readings"
    }
    set neighbour [expr {max([lindex $readings $pick-1], [lindex $readings $pick+1])}]
    return [expr {[lindex $readings $pick] - $neighbour}]
}

# area of each drawn cell from the run of its analog configuration
proc ::datasheet::areas {folder} {
    set areas {}
    foreach cell $::datasheet::drawn {
        set report [read_report [file join $folder $cell report.json]]
        if {![dict exists $report figures $cell.area_um2]} {
            error "[file join $folder $cell report.json] has no figure $cell.area_um2"
        }
        set area [dict get $report figures $cell.area_um2]
        ::measure::number $area "area of $cell"
        lappend areas $cell $area
    }
    return $areas
}

proc ::datasheet::records {settings parameters} {
    set run [path $settings run]
    set name [dict get $settings run]
    set values [dict get $parameters values]
    set records [dict create]

    # gain against frequency and code at typical
    set folder [file join $run spec trimmed typical]
    set rows [read_record [file join $folder gain_frequency.csv] {frequency_hz code gain_db}]
    foreach code {1 3 7 15} {
        if {[llength [lsearch -all -index 1 -exact $rows $code]] < 2} {
            error "[file join $folder gain_frequency.csv] holds fewer than two frequencies at code $code"
        }
    }
    dict set records gain_frequency $rows
    set log [file join $folder command.log]
    set figures [log_figures $log]
    dict set records gain_code [lmap code {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        list $code [figure $figures gain${code}_db $log]
    }]

    # trim readings at typical, inductance -6, 0 and +6 %
    set spreads [dict create]
    foreach {folder where} [runs $run tank_trim typical_lspread_* $values] {
        set spread [string range [file tail $folder] 16 end]
        if {![string is double -strict $spread]} continue
        set log [file join $folder command.log]
        set figures [log_figures $log]
        dict set spreads [expr {double($spread)}] [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
            figure $figures trim_reading${code}_mv $log
        }]
    }
    set readings {}
    foreach spread {-6 0 6} {
        if {![dict exists $spreads [expr {double($spread)}]]} {
            error "$name holds no tank_trim run at typical with lspread=$spread"
        }
        lappend readings $spread [dict get $spreads [expr {double($spread)}]]
    }
    dict set records trim $readings

    # compression at slow
    set folder [file join $run spec compression slow]
    dict set records compression [read_record [file join $folder compression_curve.csv] {input_vpk output_vpk}]
    set log [file join $folder command.log]
    set figures [log_figures $log]
    dict set records p1db [list [figure $figures p1db_input_vpk $log] [figure $figures p1db_vpk $log]]

    # input at which the stress rows hold, the least over the corners
    set stress [runs $run stress * $values]
    if {[llength $stress] == 0} {
        error "$name holds no stress run"
    }
    set held {}
    foreach {folder where} $stress {
        set log [file join $folder command.log]
        set figures [log_figures $log]
        set missed ""
        if {[dict exists $figures missed_input_vpk]} {
            set missed [figure $figures missed_input_vpk $log]
        }
        lappend held [list [figure $figures held_input_vpk $log] $where $missed]
    }
    dict set records held [lindex [lsort -real -index 0 $held] 0]

    # spiral at the port
    set log [file join $run spec spiral typical run.log]
    set figures [log_figures $log]
    dict set records spiral [list [figure $figures l_nh $log] [figure $figures q $log]]
    dict set records geometry [spiral_geometry [path $settings makefile]]

    # trim range in inductance over the codes the search can pick, from the trimmed bench's model
    set range {}
    foreach {folder where} [runs $run trimmed * $values] {
        set log [file join $folder command.log]
        set figures [log_figures $log]
        if {![dict exists $figures trim_low_pct] || ![dict exists $figures trim_high_pct]} {
            set range {}
            break
        }
        set low [figure $figures trim_low_pct $log]
        set high [figure $figures trim_high_pct $log]
        if {$low >= $high} {
            error "$log gives a trim range from $low to $high %"
        }
        lappend range [list $where $low $high]
    }
    dict set records trim_range $range

    # figures of the integrator's tables, where this run has them
    set codes [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat idd_code $code _ma}]
    dict set records codes [bench_figures $run supply $codes $values]
    dict set records pins [bench_figures $run supply {iref_v det_v detref_v} $values]
    dict set records power_down [bench_figures $run power_down {off_ua iref_pin_ua} $values]
    dict set records reference_on [bench_figures $run power_down \
        {reference_on_pin_ua reference_on_pin_mv reference_on_supply_ua} $values]
    dict set records wake_up [bench_figures $run wake_up {wake_error_db} $values]
    dict set records input_match [bench_figures $run input_match {zin_real_ohm zin_imag_ohm s11_db} $values]
    set currents {}
    foreach microamps $::datasheet::references {
        lappend currents gain_${microamps}u_db idd_${microamps}u_ma p1db_input_${microamps}u_vpk
    }
    dict set records references [bench_figures $run iref_sweep $currents $values]

    # the tester's resolution at the peak of the search, each corner
    set steps {}
    foreach {folder where} [runs $run trimmed * $values] {
        set log [file join $folder command.log]
        set figures [log_figures $log]
        set readings [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {figure $figures trim_reading${code}_mv $log}]
        set pick [figure $figures trim_code $log]
        lappend steps $where [list $pick [lindex $readings $pick] [resolution $readings $pick]]
    }
    dict set records resolution $steps

    set folder [dict get $settings areas]
    if {$folder eq ""} {
        set folder [file dirname $run]
    } else {
        set folder [path $settings areas]
    }
    dict set records areas [areas $folder]

    # drawn cells
    set cells {}
    foreach cell $::datasheet::drawn {
        set gds [file join [path $settings gds] $cell.gds]
        if {![file isfile $gds]} {
            error "no layout [file join [dict get $settings gds] $cell.gds] (make layout)"
        }
        set key build/gds/$cell.gds
        set inputs [dict get $parameters report inputs]
        if {[dict exists $inputs $key]} {
            set hash [lindex [exec sha256sum $gds] 0]
            if {$hash ne [dict get $inputs $key]} {
                error "$gds is not the layout that $name simulated (its hash differs from that of $key in report.json); rebuild it at the run's commit"
            }
        }
        lappend cells $cell $gds
    }
    dict set records cells $cells
    return $records
}

# the spread of inductance that the trim covers at every corner, from each corner's {where low high}
proc ::datasheet::trim_span {range} {
    set low [tcl::mathfunc::max {*}[lmap item $range {lindex $item 1}]]
    set high [tcl::mathfunc::min {*}[lmap item $range {lindex $item 2}]]
    return [list $low $high]
}

proc ::datasheet::spiral_geometry {makefile} {
    set text [read_text $makefile Makefile]
    if {![regexp -line {^\s*tclsh wetcoil\.tcl spiral (.*?)\s*>} $text -> arguments]} {
        error "$makefile has no spiral command"
    }
    set geometry [dict create -s 2u -t 3u -f 2.44g]
    foreach {option value} $arguments {
        dict set geometry $option $value
    }
    dict set geometry command "tclsh wetcoil.tcl spiral $arguments"
    foreach option {-n -w -d} {
        if {![dict exists $geometry $option]} {
            error "the spiral command of $makefile has no $option"
        }
    }
    return $geometry
}

# plots

proc ::datasheet::gnuplot {settings name script} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (apt-get install gnuplot-nox)"
    }
    set scratch [path $settings scratch]
    set png [file join [path $settings doc] plots $name.png]
    file mkdir [file dirname $png]
    file delete $png
    set path [file join $scratch $name.gp]
    write_text $path "set terminal png size 640,400\nset output '$png'\nset grid\nset key top left\n$script\n"
    if {[catch {exec gnuplot $path 2>@1} output]} {
        error "gnuplot failed on $path: $output"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    return $png
}

proc ::datasheet::data_file {settings name blocks} {
    set lines {}
    foreach block $blocks {
        foreach row $block {
            lappend lines [join $row " "]
        }
        lappend lines "" ""
    }
    set path [file join [path $settings scratch] $name.dat]
    write_text $path [join $lines \n]
    return $path
}

proc ::datasheet::plots {settings records} {
    file mkdir [path $settings scratch]
    set plots [dict create]

    set blocks {}
    set parts {}
    set index 0
    foreach code {1 3 7 15} {
        set block {}
        foreach row [lsort -real -index 0 [lsearch -all -inline -index 1 -exact [dict get $records gain_frequency] $code]] {
            lappend block [list [expr {[lindex $row 0] / 1e9}] [lindex $row 2]]
        }
        lappend blocks $block
        lappend parts "data index $index with lines title 'code $code'"
        incr index
    }
    set data [data_file $settings gain_frequency $blocks]
    dict set plots gain_frequency [gnuplot $settings gain_frequency \
        "set xlabel 'frequency (GHz)'\nset ylabel 'gain (dB)'\nset key bottom center horizontal\nset arrow from 2.44, graph 0 to 2.44, graph 1 nohead dashtype 2\nset label '2.44 GHz' at 2.44, graph 0.95 offset 0.5, 0\ndata = '$data'\nplot [join $parts {, }]"]

    set gains [dict get $records gain_code]
    set full [lindex $gains end 1]
    set block [lmap pair $gains {
        lassign $pair code gain
        list $code $gain [expr {$full + 20 * log10($code / 15.0)}]
    }]
    set data [data_file $settings gain_code [list $block]]
    dict set plots gain_code [gnuplot $settings gain_code \
        "set xlabel 'gain code'\nset ylabel 'gain at 2.44 GHz (dB)'\nset xrange \[0:16\]\nset key bottom right\nplot '$data' using 1:3 with lines title '20log(code/15) + code-15 gain', '$data' using 1:2 with points pt 7 title 'simulated'"]

    set blocks {}
    set parts {}
    set index 0
    foreach {spread readings} [dict get $records trim] {
        set block {}
        set code 0
        foreach reading $readings {
            lappend block [list $code $reading]
            incr code
        }
        lappend blocks $block
        lappend parts "data index $index with linespoints title 'inductance [format %+g $spread] %'"
        incr index
    }
    set data [data_file $settings trim_readings $blocks]
    dict set plots trim_readings [gnuplot $settings trim_readings \
        "set xlabel 'trim code'\nset ylabel 'det minus detref (mV)'\nset xrange \[-0.5:15.5\]\nset key bottom center\ndata = '$data'\nplot [join $parts {, }]"]

    set curve [lsort -real -index 0 [dict get $records compression]]
    lassign [lindex $curve 0] input output
    set slope [expr {$output / $input}]
    set block [lmap row $curve {
        lassign $row input output
        list $input $output [expr {$slope * $input}]
    }]
    lassign [dict get $records p1db] input output
    set data [data_file $settings compression [list $block [list [list $input $output]]]]
    set top [expr {1.2 * [tcl::mathfunc::max {*}[lmap row $curve {lindex $row 1}]]}]
    dict set plots compression [gnuplot $settings compression \
        "set xlabel 'differential input (V peak)'\nset ylabel 'differential output (V peak)'\nset yrange \[0:$top\]\nplot '$data' index 0 using 1:2 with linespoints pt 7 title 'simulated', '$data' index 0 using 1:3 with lines dashtype 2 title 'small-signal gain', '$data' index 1 using 1:2 with points pt 6 ps 2 title '1 dB compression'"]

    foreach {cell gds} [dict get $records cells] {
        dict set plots $cell [picture $settings $cell $gds]
    }
    return $plots
}

# a drawn cell rendered by KLayout with the kit's layer colours; returns the picture and its size
proc ::datasheet::picture {settings cell gds} {
    variable root
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's layer properties cannot be found"
    }
    set properties [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
    set python [python]
    set png [file join [path $settings doc] plots $cell.png]
    file mkdir [file dirname $png]
    file delete $png
    if {[catch {exec $python [file join $root tcl cell_picture.py] $gds $properties $png 2>@1} output]} {
        error "the picture of $cell failed: $output"
    }
    if {![regexp {^(\S+) (\S+) (\S+)$} [string trim $output] -> top width height] || $top ne $cell
            || ![file isfile $png]} {
        error "the picture of $cell gave '$output'"
    }
    return [list $png $width $height]
}

# documents

proc ::datasheet::markdown_table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join [lmap cell $row {string map {| \\|} $cell}] { | }] |"
    }
    return [join $lines \n]
}

proc ::datasheet::readme_parts {path} {
    set text [read_text $path README]
    if {![regexp {(?s)^# [^\n]*\n\n(.*?)\n## Results\n} $text -> introduction]} {
        error "$path has no introduction before its Results section"
    }
    if {![regexp {(?m)^\| Port \| Direction \| Level \| Use \|\n(?:\|.*\n)+} $text pins]} {
        error "$path has no table of ports"
    }
    return [list [string trim $introduction] [string trim $pins]]
}

proc ::datasheet::relative {settings path} {
    set doc [file normalize [path $settings doc]]
    set path [file normalize $path]
    if {[string first $doc/ $path] != 0} {
        return $path
    }
    return [string range $path [string length $doc/] end]
}

proc ::datasheet::corners_table {config} {
    set rows {}
    foreach corner [dict get $config corners] {
        set passives [lsort -unique [lmap key {res cap hbt} {entry $corner $key typical}]]
        lappend rows [list [dict get $corner name] [dict get $corner process] "[dict get $corner vdd] V" \
            "[dict get $corner temp] C" [join $passives {, }]]
    }
    return [markdown_table {Corner Process Supply Temperature {Resistors, capacitors and HBT}} $rows]
}

# {where figures ...} in the order of the configuration's corners
proc ::datasheet::ordered {corners found} {
    set keyed {}
    foreach {where figures} $found {
        set rank [lsearch -exact $corners [lindex $where 0]]
        lappend keyed [list [expr {$rank < 0 ? [llength $corners] : $rank}] $where $figures]
    }
    return [concat {*}[lmap item [lsort -integer -index 0 [lsort -index 1 $keyed]] {lrange $item 1 2}]]
}

proc ::datasheet::datasheet_text {settings state} {
    set parameters [dict get $state parameters]
    set records [dict get $state records]
    set plots [dict get $state plots]
    set config [dict get $parameters config]
    set run [dict get $settings run]
    set commit [dict get $state commit]
    lassign [readme_parts [path $settings readme]] introduction pins
    set made "run $run, commit $commit"

    set lines {}
    lappend lines "<!-- generated by make datasheet (tcl/datasheet.tcl) from $run; edit the generator, not this file -->"
    lappend lines "# wetcoil datasheet" "" $introduction ""
    lappend lines "This datasheet comes from the run folder $run of commit $commit, which ended SIGNOFF [dict get $parameters report verdict]."
    if {[dict get $state dirty]} {
        lappend lines "The working tree held uncommitted changes to tracked files when it was generated."
    }
    lappend lines ""

    lappend lines "## Pins" "" $pins ""

    set vdds [lmap corner [dict get $config corners] {dict get $corner vdd}]
    set temps [lmap corner [dict get $config corners] {dict get $corner temp}]
    lappend lines "## Operating conditions" ""
    lappend lines "The macro is specified from [tcl::mathfunc::min {*}$vdds] to [tcl::mathfunc::max {*}$vdds] V and from\
        [tcl::mathfunc::min {*}$temps] to [tcl::mathfunc::max {*}$temps] C. It is driven from a 100 Ω differential source\
        and loads the gate of a class-E stage, 0.3 pF in parallel with 2 kΩ differential. Every row is simulated at the corners below." ""
    lappend lines [corners_table $config] ""

    lappend lines "## Parameters" ""
    lappend lines "Figures come from the run named above. The worst figure is the one nearest a limit, over every\
        corner, condition and sample that the row is simulated at. In the source column, \"nine cells extracted\"\
        means that wetcoil_input, wetcoil_core, wetcoil_steer, wetcoil_trim_switch, wetcoil_trim and wetcoil_detector are\
        simulated from their extraction wherever\
        the bench contains them, and every other cell as its schematic with estimated wire loads. \"model\" is the\
        Verilog-A model and \"spiral model\" the generated spiral model." ""
    set rows {}
    set unmet {}
    foreach row [dict get $parameters rows] {
        lassign [worst_text $row] worst where
        lappend rows [list [entry $row about [dict get $row name]] [limit_text $row] [dict get $row typical] \
            $worst $where [dict get $row source] [status_text $row]]
        if {[dict get $row pending] ne ""} {
            lappend unmet [list [dict get $row name] $worst [dict get $row pending]]
        }
    }
    lappend lines [markdown_table {Parameter Limit Typical Worst Where Source Status} $rows] ""
    if {[llength $unmet]} {
        lappend lines "### Unmet rows" ""
        lappend lines "These rows are listed in signoff/pending. The figure is the worst of this run, and the reason is the pending entry." ""
        lappend lines [markdown_table {Row {Worst figure} Reason} $unmet] ""
    }

    set extracted "transistors with the nine cells extracted"
    set corners [lmap corner [dict get $config corners] {dict get $corner name}]

    lappend lines "## Supply current" ""
    set found [ordered $corners [dict get $records codes]]
    if {[llength $found]} {
        lappend lines "Current from vdd with no input at trim code 8, after a power-up at gain code 0 and a step of the\
            code every 100 ns, averaged over the last 20 ns of each code (supply bench, $extracted, $made)." ""
        set rows {}
        foreach code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
            set row [list [expr {$code == 0 ? "0 (mute)" : $code}]]
            foreach {where figures} $found {
                lappend row [format %.4g [dict get $figures idd_code${code}_ma]]
            }
            lappend rows $row
        }
        lappend lines [markdown_table [concat {{Gain code}} [lmap {where figures} $found {string cat $where " (mA)"}]] $rows] ""
    } else {
        lappend lines "The supply current of each gain code is not yet measured: the supply bench of this run prints no idd_codeN_ma." ""
    }

    lappend lines "### Against the reference current" ""
    set found [ordered $corners [dict get $records references]]
    if {[llength $found]} {
        lappend lines "Gain code 15, the tank at the trim code of largest AC gain at 100 µA, the reference from a PMOS mirror\
            on the supply. Gain is AC at 2.44 GHz, supply current from a 100 ns transient, and compression from a\
            transient whose input steps from 20 to 550 mV (iref_sweep bench, $extracted, $made)." ""
        set rows {}
        foreach {where figures} $found {
            foreach microamps $::datasheet::references {
                lappend rows [list $where $microamps [number_text [dict get $figures gain_${microamps}u_db]] \
                    [number_text [dict get $figures idd_${microamps}u_ma]] \
                    [number_text [dict get $figures p1db_input_${microamps}u_vpk]]]
            }
        }
        lappend lines [markdown_table {Corner {Reference (µA)} {Gain (dB)} {Supply current (mA)} \
            {Input 1 dB compression (V peak differential)}} $rows] ""
    } else {
        lappend lines "Gain, supply current and compression against the reference current are not yet measured: this run has no iref_sweep bench." ""
    }

    lappend lines "## Power-down" ""
    lappend lines "With en low every bias branch is cut and the iref pin is held at gnd by a clamp inside the macro.\
        The off current is taken with the reference off, so the SoC must switch its reference current off with en.\
        If it does not, the 100 µA flows through the clamp to gnd. It is then drawn from the SoC's reference source,\
        not from vdd." ""
    set found [ordered $corners [dict get $records power_down]]
    if {[llength $found]} {
        set rows [lmap {where figures} $found {
            list $where [number_text [dict get $figures off_ua]] [number_text [dict get $figures iref_pin_ua]]
        }]
        lappend lines [markdown_table {Where {Current from vdd and iref, en low, reference off (µA)} {Current into the iref pin (µA)}} $rows] ""
        lappend lines "From the power_down bench, $extracted, $made." ""
    } else {
        lappend lines "The off current is not yet measured: this run has no power_down bench." ""
    }
    set found [ordered $corners [dict get $records reference_on]]
    if {[llength $found]} {
        set rows [lmap {where figures} $found {
            list $where [format %.4g [dict get $figures reference_on_pin_ua]] \
                [number_text [dict get $figures reference_on_pin_mv]] [number_text [dict get $figures reference_on_supply_ua]]
        }]
        lappend lines [markdown_table {Where {Current into the iref pin (µA)} {iref pin (mV)} {Current from vdd (µA)}} $rows] ""
        lappend lines "The same power-down with the reference left on at 100 µA (power_down bench, $extracted, $made)." ""
    }
    set found [ordered $corners [dict get $records wake_up]]
    if {[llength $found]} {
        set rows [lmap {where figures} $found {list $where [number_text [dict get $figures wake_error_db]]}]
        lappend lines [markdown_table {Corner {Gain 500 ns after en and the reference rise, against its settled value (dB)}} $rows] ""
        lappend lines "From the wake_up bench, $extracted, $made." ""
    } else {
        lappend lines "The wake-up is not yet measured: this run has no wake_up bench." ""
    }

    lappend lines "## Input" ""
    set found [dict get $records input_match]
    if {[llength $found]} {
        set rows {}
        foreach {where figures} $found {
            set reactance [dict get $figures zin_imag_ohm]
            lappend rows [list $where "[number_text [dict get $figures zin_real_ohm]] [expr {$reactance < 0 ? "-" : "+"}] j[number_text [expr {abs($reactance)}]] Ω" \
                "[number_text [dict get $figures s11_db]] dB"]
        }
        lappend lines [markdown_table {Corner {Differential input impedance} {S11 against 100 Ω differential}} $rows] ""
        lappend lines "At 2.44 GHz, gain code 15, the tank at the trim code of largest AC gain (input_match bench, $extracted, $made)." ""
    } else {
        lappend lines "The input impedance is not yet measured: this run has no input_match bench." ""
    }

    lappend lines "## Tester interface" ""
    set found [ordered $corners [dict get $records pins]]
    if {[llength $found]} {
        set rows [lmap {where figures} $found {
            list $where [number_text [dict get $figures iref_v]] [number_text [dict get $figures det_v]] \
                [number_text [dict get $figures detref_v]] \
                [number_text [expr {1000 * ([dict get $figures det_v] - [dict get $figures detref_v])}]]
        }]
        lappend lines [markdown_table {Corner {iref pin (V)} {det (V)} {detref (V)} {det minus detref (mV)}} $rows] ""
        lappend lines "DC levels with no input at gain code 15 and trim code 8, det and detref each loaded with 2 pF and\
            100 kΩ (supply bench, $extracted, $made)." ""
    } else {
        lappend lines "The DC levels of iref, det and detref are not yet measured: the supply bench of this run prints no iref_v, det_v and detref_v." ""
    }
    set rows [lmap {where step} [ordered $corners [dict get $records resolution]] {
        lassign $step pick reading difference
        list $where [number_text $pick] [number_text $reading] [number_text $difference]
    }]
    lappend lines [markdown_table {Corner {Picked trim code} {Its reading (mV)} {Less the larger neighbour (mV)}} $rows] ""
    lappend lines "The tester must resolve the difference between the picked reading of det minus detref and the\
        larger of its two neighbours, or it may keep a neighbouring code. Readings of the trim search at nominal\
        inductance (trimmed bench, $extracted, $made)." ""

    lappend lines "## Absolute maximum ratings" ""
    lassign [dict get $records held] held held_where missed
    set ratings {}
    lappend ratings [list "Supply, vdd to gnd" "1.5 V, no signal" \
        "Every LV device between vdd and gnd can see the whole supply from drain to source, and the kit allows 1.5 V\
        drain to source and 1.65 V from gate to any terminal (SG13G2 Process Specification, section 2.1). With a\
        signal the outputs swing above vdd, and the stress rows hold only up to the specification's 1.32 V."]
    lappend ratings [list "Input amplitude at inp and inn" "[number_text $held] V peak differential, gain codes 1 to 14" \
        "Every stress row holds up to this level at $held_where (stress bench, held_input_vpk, $extracted)[expr {$missed eq "" ? "" : ", and the next level of the bench, [number_text $missed] V, misses one"}].\
        At gain code 15 this input takes an out steering unit above the kit's 1.5 V drain to source at the fast and\
        slow_cold corners, so no input rating is given for code 15."]
    lappend ratings [list "gain\[3:0\], trim\[3:0\], en" "gnd to vdd" \
        "CMOS inputs to the gates of LV devices, so no gate sees more than the supply."]
    lappend lines [markdown_table {Rating Value Reason} $ratings] ""
    lappend lines "The stress bench drives codes 1 and 14 at trim code 7 at five levels from 1.0 V peak differential out\
        at code 14 to 3 dB past its compression, and the input rating is the highest level below the first that misses\
        a stress row. That bench does not drive code 15, which fails the drain-to-source rating at this input. The\
        two stress rows past compression are out of reach, as the unmet rows above record, so an upstream stage at\
        full power must not drive the input beyond this level." ""

    lappend lines "## Trim range" ""
    set ratings {}
    set range [dict get $records trim_range]
    if {[llength $range]} {
        lassign [trim_span $range] low high
        lappend ratings [list "Inductance covered by trim codes 1 to 14, every corner" \
            "[format %+.3g $low] to [format %+.3g $high] % of the tool's value" \
            [join [lmap item $range {lindex $item 0}] {, }] "trimmed bench's model, trim_low_pct and trim_high_pct"]
    } else {
        lappend ratings [list "Inductance covered by the trim" "missing" "" \
            "no trimmed bench in this run prints trim_low_pct and trim_high_pct"]
    }
    lappend lines [markdown_table {Rating Value Where Source} $ratings] ""

    set geometry [dict get $records geometry]
    lassign [dict get $records spiral] inductance quality
    lappend lines "### Tank spiral" ""
    lappend lines "Each side of the tank is a square TopMetal2 spiral, modelled by the spiral tool from the Makefile's command\
        `[dict get $geometry command]`. Inductance and quality factor are read at its port at 2.44 GHz and 27 C by the\
        spiral bench." ""
    lappend lines [markdown_table {Quantity Value} [list \
        [list Turns [dict get $geometry -n]] \
        [list "Line width" [length_text [dict get $geometry -w]]] \
        [list "Line space" [length_text [dict get $geometry -s]]] \
        [list "Outer diameter" [length_text [dict get $geometry -d]]] \
        [list "Metal thickness" [length_text [dict get $geometry -t]]] \
        [list "Inductance at 2.44 GHz" "[number_text $inductance] nH"] \
        [list "Quality factor at 2.44 GHz" [number_text $quality]]]] ""

    lappend lines "## Plots" ""
    set captions [list \
        gain_frequency "Gain against frequency at codes 1, 3, 7 and 15, typical corner, picked trim code (trimmed bench, gain_frequency.csv)" \
        gain_code "Gain at 2.44 GHz against code at the typical corner, beside 20log(code/15) plus the code-15 gain (trimmed bench, gainN_db)" \
        trim_readings "The sixteen trim readings at the typical corner with the inductance 6 % low, nominal and 6 % high (tank_trim bench, trim_readingK_mv)" \
        compression "Differential output against input at code 15 at the slow corner, with the small-signal gain extended and the 1 dB compression point (compression bench, compression_curve.csv)"]
    foreach {name caption} $captions {
        lappend lines "!\[$name\]([relative $settings [dict get $plots $name]])" ""
        lappend lines "$caption. From the $made, transistors with the nine cells extracted." ""
    }

    lappend lines "## Drawn cells" ""
    set areas [dict get $records areas]
    set rows [lmap {cell area} $areas {list $cell [format %.0f $area]}]
    lappend rows [list sum [format %.0f [::tcl::mathop::+ {*}[dict values $areas]]]]
    lappend lines [markdown_table {Cell {Area (µm²)}} $rows] ""
    lappend lines "Areas are the CELL.area_um2 figures of the runs of the nine analog configurations beside $run.\
        The sum leaves out the undrawn cells, the spirals and the wiring between cells." ""
    foreach cell $::datasheet::drawn {
        lassign [dict get $plots $cell] png width height
        set caption "$cell, [number_text $width] by [number_text $height] µm"
        lappend lines "!\[$cell\]([relative $settings $png])" ""
        lappend lines "$caption, rendered by KLayout with the kit's layer properties from [dict get $settings gds]/$cell.gds at commit $commit." ""
    }
    return "[string trimright [join $lines \n] \n]\n"
}

# README results, between its markers
proc ::datasheet::results_table {parameters} {
    set rows {}
    foreach row [dict get $parameters rows] {
        lassign [worst_text $row] worst where
        if {$where ne ""} {
            append worst ", $where"
        }
        set source [dict get $row source]
        set words [dict get [dict create "nine cells extracted" "with the nine cells extracted" \
            model "on the model" "spiral model" "on the spiral model" \
            "model against nine cells extracted" "on the model against the nine cells extracted"] $source]
        set word [dict get $row status]
        if {$word eq "measured"} {
            set word stated
        }
        set status [expr {$word in {"not measured" "not yet measured"} ? $word : "$word $words"}]
        if {[entry $row stretch] eq "true"} {
            append status " (stretch row)"
        }
        if {[dict get $row pending] ne ""} {
            append status ", pending"
        }
        lappend rows [list [entry $row about [dict get $row name]] [limit_text $row] [dict get $row typical] \
            $worst [dict get $row bench] $status]
    }
    return [markdown_table {Row Limit Typical {Worst, where} Bench Status} $rows]
}

proc ::datasheet::readme_text {settings state} {
    set path [path $settings readme]
    set text [read_text $path README]
    set begin "<!-- results: written by make datasheet from the run named below -->"
    set end "<!-- end of results -->"
    set first [string first $begin\n $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "[dict get $settings readme] has no results markers ('$begin' and '$end')"
    }
    set parameters [dict get $state parameters]
    set block "$begin\nThe table below comes from the run folder [dict get $settings run] at commit [dict get $state commit],\
        which ended SIGNOFF [dict get $parameters report verdict].\n\n[results_table $parameters]\n"
    return "[string range $text 0 [expr {$first - 1}]]$block[string range $text $last end]"
}

# bench index

proc ::datasheet::bench_times {path} {
    set text [read_text $path "design review"]
    if {![regexp {(?s)\nBench times\n-+\n(.*?)(?:\n\S[^\n]*\n-+\n|$)} $text -> section]} {
        error "$path has no section Bench times"
    }
    set rows {}
    foreach line [split $section \n] {
        if {[regexp {^\s+\* - (.*)$} $line -> cell]} {
            lappend rows [list [string trim $cell]]
        } elseif {[regexp {^\s+- (.*)$} $line -> cell] && [llength $rows]} {
            lset rows end end+1 [string trim $cell]
        }
    }
    if {[lindex $rows 0] ne {Bench Seconds Corner}} {
        error "the Bench times table of $path does not have the columns Bench, Seconds and Corner"
    }
    set times [dict create]
    foreach row [lrange $rows 1 end] {
        if {[llength $row] != 3} {
            error "a row of the Bench times table of $path has [llength $row] cells: $row"
        }
        foreach bench [split [lindex $row 0] ,] {
            dict set times [string trim $bench] "[lindex $row 1], [lindex $row 2]"
        }
    }
    return $times
}

# the opening paragraph of the Bench times section, which names the CI run and its time
proc ::datasheet::bench_run_text {path} {
    set text [read_text $path "design review"]
    set start [string first "\nBench times\n-" $text]
    if {$start < 0} {
        error "$path has no section Bench times"
    }
    set lines [lrange [split [string range $text $start end] \n] 3 end]
    set paragraph {}
    foreach line $lines {
        if {[string trim $line] eq ""} {
            if {[llength $paragraph]} break
            continue
        }
        lappend paragraph [string trim $line]
    }
    if {[llength $paragraph] == 0 || [string match "..*" [lindex $paragraph 0]]} {
        error "the Bench times section of $path does not open with a paragraph that names its run"
    }
    return [string map {`` `} [join $paragraph " "]]
}

proc ::datasheet::conditions_text {row corners} {
    set names [entry $row corners]
    if {[llength $names] == 0 && [entry $row samples] ne ""} {
        set names typical
    }
    if {[llength $names] == 0 || [lsort $names] eq [lsort $corners]} {
        set text "every corner"
    } else {
        set text [join $names {, }]
    }
    set at [entry $row at]
    if {[llength $at]} {
        append text " at " [join [lmap {key value} $at {string cat $key " " [join $value {, }]}] {; }]
    }
    if {[entry $row samples] ne ""} {
        append text ", [dict get $row samples] mismatch samples"
    }
    return $text
}

proc ::datasheet::benches_text {settings} {
    variable root
    variable descriptions
    set times [bench_times [path $settings review]]
    set main [dict get $settings config]
    set rows {}
    foreach path [concat [list $main] [dict get $settings analog]] {
        set config [configuration $path]
        set corners [lmap corner [dict get $config corners] {dict get $corner name}]
        set benches [dict get $config benches]
        foreach bench $benches {
            set name [dict get $bench name]
            if {[dict exists $bench deck]} {
                set title [lindex [split [read_text [file join $root [dict get $bench deck]] "deck of bench $name"] \n] 0]
                set simulates "[string trim $title] ([dict get $bench deck])"
                if {[dict exists $bench post]} {
                    append simulates ", then `[dict get $bench post]`"
                }
            } elseif {[dict exists $descriptions $name]} {
                set simulates [dict get $descriptions $name]
                if {[dict get $bench command] ne ""} {
                    append simulates " (`[dict get $bench command]`)"
                }
            } else {
                error "bench $name of $path has no deck and no description in tcl/datasheet.tcl"
            }
            set fed {}
            set conditions {}
            foreach row [dict get $config rows] {
                if {[dict get $row bench] ne $name} continue
                lappend fed [dict get $row name]
                lappend conditions [conditions_text $row $corners]
            }
            set conditions [join [lsort -unique $conditions] "; "]
            if {[dict exists $bench no_corners]} {
                set conditions "typical only, because [dict get $bench no_corners]"
            }
            if {$conditions eq ""} {
                set conditions "no row"
            }
            set where $path
            set time "not in the design review"
            if {$path eq $main && [dict exists $times $name]} {
                set time [dict get $times $name]
            }
            lappend rows [list $name $where $simulates [join $fed {, }] $conditions $time]
        }
    }
    set lines {}
    lappend lines "<!-- generated by make datasheet (tcl/datasheet.tcl) from the sign-off configurations and the design review; edit those, not this file -->"
    lappend lines "# Benches" ""
    set text "Every \[\[bench\]\] of the macro's configuration and of the nine analog configurations is listed\
        with the rows it feeds and the corners those rows take."
    lappend lines $text ""
    lappend lines "Run times are wall-clock seconds in CI, taken from the Bench times table of the design review,\
        because a run folder records no time for each bench. That table covers the macro's configuration only." ""
    lappend lines [bench_run_text [path $settings review]] ""
    lappend lines [markdown_table {Bench Configuration Simulates Rows Corners {CI time (s)}} $rows]
    return "[join $lines \n]\n"
}

proc ::datasheet::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD 2>@1} commit]} {
        error "cannot name the commit: $commit"
    }
    set dirty [catch {exec git -C $root diff --quiet HEAD --}]
    return [list [string trim $commit] $dirty]
}

proc ::datasheet::main {arguments} {
    variable defaults
    set settings $defaults
    while {[string index [lindex $arguments 0] 0] eq "-"} {
        set arguments [lassign $arguments option value]
        set key [string range $option 1 end]
        if {![dict exists $defaults $key] || ($value eq "" && $key ne "analog")} {
            error "unknown option or no value: $option $value"
        }
        dict set settings $key $value
    }
    if {[llength $arguments] > 1} {
        error "usage: tclsh tcl/datasheet.tcl ?-option value ...? ?RUNDIR?"
    }
    if {[llength $arguments] == 1} {
        dict set settings run [lindex $arguments 0]
    }

    # read everything before writing anything
    set parameters [parameters $settings]
    set records [records $settings $parameters]
    lassign [commit] commit dirty
    if {[dict get $settings commit] ne ""} {
        set commit [dict get $settings commit]
        set dirty 0
    }
    set state [dict create parameters $parameters records $records commit $commit dirty $dirty]
    set readme [readme_text $settings $state]
    set benches [benches_text $settings]

    dict set state plots [plots $settings $records]
    set doc [path $settings doc]
    write_text [file join $doc datasheet.md] [datasheet_text $settings $state]
    write_text [file join $doc benches.md] $benches
    write_text [path $settings readme] $readme

    if {[llength [dict get $records trim_range]] == 0} {
        error "the trim range in inductance is missing: no trimmed bench in [dict get $settings run] prints trim_low_pct and trim_high_pct; [file join [dict get $settings doc] datasheet.md] says so"
    }
    return [file join [dict get $settings doc] datasheet.md]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::datasheet::main $argv} message]} {
        puts stderr "make datasheet: $message"
        exit 1
    }
    puts "make datasheet: wrote $message"
}
