source [file join $::root tcl datasheet.tcl]

namespace eval ::datasheet::test {
    variable cases tests/cases/datasheet
    variable folder [file join $::root build tests datasheet]

    proc settings {run args} {
        variable cases
        variable folder
        return [dict merge $::datasheet::defaults [dict create run $run config $cases/wetcoil.toml \
            areas $cases/cells review $cases/review.rst readme [file join $folder README.md] \
            doc [file join $folder doc] scratch [file join $folder scratch]] $args]
    }

    # a copy of the case's run folder to change
    proc copy {name} {
        variable cases
        variable folder
        set target [file join $folder $name]
        file delete -force $target
        file mkdir $folder
        file copy [file join $::root $cases run] $target
        return $target
    }

    proc slurp {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    proc spill {path text} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    # the lines of a file after its first, in reverse order
    proc reverse {path} {
        set lines [split [string trimright [slurp $path] \n] \n]
        spill $path [join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n]\n
    }

    # a file with the lines that match a pattern left out
    proc drop {path pattern} {
        set lines [lsearch -all -inline -not -regexp [split [slurp $path] \n] $pattern]
        spill $path [join $lines \n]
    }

    proc row {parameters name} {
        foreach row [dict get $parameters rows] {
            if {[dict get $row name] eq $name} {
                return $row
            }
        }
        error "no row $name"
    }

    proc picked {parameters names} {
        lmap name $names {
            set row [row $parameters $name]
            list [dict get $row typical] [dict get $row worst]
        }
    }

    proc fresh_readme {} {
        variable cases
        variable folder
        file mkdir $folder
        file copy -force [file join $::root $cases README.md] [file join $folder README.md]
    }
}

test datasheet-table-1 {the least figure of a lower limit and the greatest of an upper limit, with their corners} -body {
    set parameters [::datasheet::parameters [::datasheet::test::settings tests/cases/datasheet/run]]
    ::datasheet::test::picked $parameters {gain gain_step stress_gate}
} -result {{{17.1 dB} {15.5 slow}} {{0.249 dB} {0.326 fast}} {{not run at typical} {1.77 {fast temp=-20}}}}

test datasheet-table-2 {the same picks with the values in the other order} -body {
    set run [::datasheet::test::copy reversed]
    ::datasheet::test::reverse [file join $run spec values.csv]
    set parameters [::datasheet::parameters [::datasheet::test::settings $run]]
    ::datasheet::test::picked $parameters {gain gain_step stress_gate}
} -result {{{17.1 dB} {15.5 slow}} {{0.249 dB} {0.326 fast}} {{not run at typical} {1.77 {fast temp=-20}}}}

test datasheet-table-3 {a row at three spreads lists each at typical, and a slow-only row is not run at typical} -body {
    set parameters [::datasheet::parameters [::datasheet::test::settings tests/cases/datasheet/run]]
    ::datasheet::test::picked $parameters {tank_resonance compression}
} -result {{{1.5 % (lspread=-6), 1.93 % (lspread=0), 1.85 % (lspread=6)} {1.93 {typical lspread=0}}} {{not run at typical} {1.24 slow}}}

test datasheet-table-4 {with both limits the worst is the figure nearest either one, in both orders} -body {
    set row {min 1 max 14}
    list [::datasheet::worst $row {{a 12.8} {b 1.9}}] [::datasheet::worst $row {{b 1.9} {a 12.8}}] \
        [::datasheet::worst $row {{a 13.5} {b 1.9}}] [::datasheet::worst $row {{b 1.9} {a 13.5}}]
} -result {{1.9 b} {1.9 b} {13.5 a} {13.5 a}}

test datasheet-table-5 {mismatch samples at typical read as a range} -body {
    ::datasheet::typical_text {unit dB} {{{typical sample 1} 23.5} {{typical sample 2} 23.3} {{fast sample 1} 20}}
} -result {2 samples: 23.3 to 23.5 dB}

test datasheet-source-1 {the source label follows the bench, not signoff's netlist label} -body {
    set parameters [::datasheet::parameters [::datasheet::test::settings tests/cases/datasheet/run]]
    lmap name {gain spiral_inductance model_agreement} {
        dict get [::datasheet::test::row $parameters $name] source
    }
} -result {{nine cells extracted} {spiral model} {model against nine cells extracted}}

test datasheet-pending-1 {pending rows are unmet, with the run's figure and the pending reason} -body {
    set parameters [::datasheet::parameters [::datasheet::test::settings tests/cases/datasheet/run]]
    lmap name {stress_gate model_agreement gain} {
        set row [::datasheet::test::row $parameters $name]
        list [::datasheet::status_text $row] [::datasheet::worst_text $row] [dict get $row pending]
    }
} -result {{{unmet, pending} {{1.77 V} {fast temp=-20}} {1.77 V at fast and -20 C, 3 dB past compression}} {{unmet, pending} {{not measured} {}} {the Verilog-A model is not built yet}} {met {{15.5 dB} slow} {}}}

test datasheet-fail-1 {a run folder without report.json fails} -body {
    set run [::datasheet::test::copy no_report]
    file delete [file join $run report.json]
    ::datasheet::parameters [::datasheet::test::settings $run]
} -returnCodes error -match glob -result {no report of the run: */report.json}

test datasheet-fail-2 {a run folder without its table or its values fails} -body {
    set run [::datasheet::test::copy no_table]
    file delete [file join $run spec table.md]
    set first [catch {::datasheet::parameters [::datasheet::test::settings $run]} message]
    set run [::datasheet::test::copy no_values]
    file delete [file join $run spec values.csv]
    set second [catch {::datasheet::parameters [::datasheet::test::settings $run]} other]
    list $first [string match "no specification table: *" $message] $second [string match "no table of values: *" $other]
} -result {1 1 1 1}

test datasheet-fail-3 {a garbled line of values.csv fails} -body {
    set run [::datasheet::test::copy garbled]
    set path [file join $run spec values.csv]
    ::datasheet::test::spill $path [string map {gain,slow,15.5,dB gain,slow,15.5dB} [::datasheet::test::slurp $path]]
    set first [catch {::datasheet::parameters [::datasheet::test::settings $run]} message]
    ::datasheet::test::spill $path [string map {gain,slow,15.5dB gain,slow,x15.5,dB} [::datasheet::test::slurp $path]]
    set second [catch {::datasheet::parameters [::datasheet::test::settings $run]} other]
    list $first $message $second $other
} -match glob -result {1 {line 3 of */values.csv is not five fields: 'gain,slow,15.5dB,schematic'} 1 {the value on line 3 of */values.csv is not a number: 'x15.5'}}

test datasheet-fail-4 {a row of the run's table with no figure and no pending reason fails} -body {
    set run [::datasheet::test::copy no_figure]
    ::datasheet::test::drop [file join $run spec values.csv] {^gain,}
    ::datasheet::parameters [::datasheet::test::settings $run]
} -returnCodes error -match glob -result {row gain (Voltage gain at 2.44 GHz, maximum code, picked trim code) has no figure in * and no pending reason in its report.json}

test datasheet-fail-5 {figures of a row that the configuration does not hold fail} -body {
    set run [::datasheet::test::copy stranger]
    set path [file join $run spec values.csv]
    ::datasheet::test::spill $path "[::datasheet::test::slurp $path]supply_current,typical,8.7,mA,schematic\n"
    ::datasheet::parameters [::datasheet::test::settings $run]
} -returnCodes error -match glob -result {row supply_current of spec/values.csv is in no row of *}

test datasheet-fail-6 {a drawn cell simulated as its schematic fails} -body {
    set run [::datasheet::test::copy schematic]
    set path [file join $run spec trimmed slow cells.spice]
    ::datasheet::test::spill $path [string map {"wetcoil_core, extracted by Magic" wetcoil_core} [::datasheet::test::slurp $path]]
    ::datasheet::parameters [::datasheet::test::settings $run]
} -returnCodes error -match glob -result {bench trimmed at slow simulated wetcoil_core as its schematic *}

test datasheet-fail-7 {a missing record, a missing spread and a garbled figure in a bench log fail} -body {
    set settings [::datasheet::test::settings tests/cases/datasheet/run]
    set results {}
    foreach {name change} {
        record {file delete [file join $run spec trimmed typical gain_frequency.csv]}
        spread {
            file delete -force [file join $run spec tank_trim typical_lspread_6]
            ::datasheet::test::drop [file join $run spec values.csv] {lspread=6,}
        }
        figure {::datasheet::test::spill [file join $run spec compression slow command.log] "p1db_input_vpk = 0.23\np1db_vpk = 1.2x\n"}
    } {
        set run [::datasheet::test::copy $name]
        eval $change
        dict set settings run $run
        set parameters [::datasheet::parameters $settings]
        catch {::datasheet::records $settings $parameters} message
        lappend results $message
    }
    set results
} -match glob -result {{no record: */gain_frequency.csv} {* holds no tank_trim run at typical with lspread=6} {figure p1db_vpk on line 2 of */command.log is not a number: '1.2x'}}

test datasheet-ratings-1 {the held input is the least over the stress corners, in both orders, with its missed level} -body {
    set settings [::datasheet::test::settings tests/cases/datasheet/run]
    set first [dict get [::datasheet::records $settings [::datasheet::parameters $settings]] held]

    set run [::datasheet::test::copy swapped]
    set cold [file join $run spec stress fast_temp_-20 command.log]
    set hot [file join $run spec stress fast_temp_85 command.log]
    set cold_text [::datasheet::test::slurp $cold]
    ::datasheet::test::spill $cold [::datasheet::test::slurp $hot]
    ::datasheet::test::spill $hot $cold_text
    dict set settings run $run
    set second [dict get [::datasheet::records $settings [::datasheet::parameters $settings]] held]
    list $first $second
} -result {{0.271 {fast temp=-20} 0.339} {0.271 {fast temp=85} 0.339}}

test datasheet-ratings-2 {a stress run without its held input fails} -body {
    set settings [::datasheet::test::settings tests/cases/datasheet/run]
    set run [::datasheet::test::copy noheld]
    set hot [file join $run spec stress fast_temp_85 command.log]
    ::datasheet::test::spill $hot [regsub -line {^held_input_vpk.*$} [::datasheet::test::slurp $hot] {}]
    dict set settings run $run
    ::datasheet::records $settings [::datasheet::parameters $settings]
} -returnCodes error -match glob -result {*held_input_vpk*}

test datasheet-trim-1 {the trim range is the part that every corner covers, in both orders} -body {
    list [::datasheet::trim_span {{typical -8.2 7.1} {slow -6.9 7.6}}] [::datasheet::trim_span {{slow -6.9 7.6} {typical -8.2 7.1}}]
} -result {{-6.9 7.1} {-6.9 7.1}}

test datasheet-toml-1 {the configuration reader takes arrays over lines and inline tables, and fails on a garbled line} -body {
    set path [file join $::datasheet::test::folder reader.toml]
    file mkdir [file dirname $path]
    ::datasheet::test::spill $path "name = \"x\" # comment\n\[\[spec\]\]\nname = \"a#b\"\ncell = \[\"one\",\n  \"two\"\]\nat = {lspread = \[-6, 0, 6\], vdd = 1.2}\n"
    set document [::datasheet::toml $path]
    set spec [lindex [dict get $document spec] 0]
    set good [list [dict get $document name] [dict get $spec name] [dict get $spec cell] [dict get $spec at]]
    ::datasheet::test::spill $path "\[\[spec\]\]\nname = \"a\"\nmin 3\n"
    set first [catch {::datasheet::toml $path} message]
    ::datasheet::test::spill $path "\[\[spec\]\]\nname = \"a\"\nmax = 3%\n"
    set second [catch {::datasheet::toml $path} other]
    list $good $first $message $second $other
} -match glob -result {{x a#b {one two} {lspread {-6 0 6} vdd 1.2}} 1 {*reader.toml line 3: cannot read 'min 3'} 1 {*reader.toml line 3: cannot read the value '3%'}}

test datasheet-toml-2 {a missing configuration fails} -body {
    ::datasheet::toml [file join $::datasheet::test::folder nothing.toml]
} -returnCodes error -match glob -result {no configuration: *nothing.toml}

test datasheet-benches-1 {the bench index takes times from the design review and lists every configured bench} -body {
    set text [::datasheet::benches_text [::datasheet::test::settings tests/cases/datasheet/run]]
    list [regexp -line {^\| trimmed \|.*\| gain, gain_step, model_agreement \| every corner \| 67 to 88, each corner \|$} $text] \
        [regexp -line {^\| spiral \|.*\| typical only, because .* \| 60 and 65, fast at -20 C and 85 C \|$} $text] \
        [regexp -line {^\| trimmed \| tests/cases/datasheet/wetcoil.toml \| Trim search, .*\| gain, gain_step, model_agreement \|} $text] \
        [regexp -line {^\| switch_q \| signoff/wetcoil_trim_switch.toml \|.*\| not in the design review \|$} $text]
} -result {1 1 1 1}

test datasheet-main-1 {a whole run writes the datasheet, its plots, the bench index and the README's results} -body {
    ::datasheet::test::fresh_readme
    set settings [::datasheet::test::settings tests/cases/datasheet/run]
    set doc [dict get $settings doc]
    file delete -force $doc
    ::datasheet::main [concat {*}[lmap key {config areas review readme doc scratch} {list -$key [dict get $settings $key]}] \
        tests/cases/datasheet/run]
    set readme [::datasheet::test::slurp [dict get $settings readme]]
    set sheet [::datasheet::test::slurp [file join $doc datasheet.md]]
    list [llength [glob -directory [file join $doc plots] *.png]] [file exists [file join $doc benches.md]] \
        [string match "*Prose before the table stays.*Prose after the table stays.*" $readme] \
        [string match "*old table*" $readme] \
        [string match "*| Voltage gain at 2.44 GHz, maximum code, picked trim code | at least 12 dB | 17.1 dB | 15.5 dB, slow | trimmed | met with the nine cells extracted |*" $readme] \
        [string match "*| Inductance covered by trim codes 1 to 14, every corner | -6.9 to +7.1 % of the tool's value |*" $sheet] \
        [expr {[string first {![gain_frequency](plots/gain_frequency.png)} $sheet] >= 0}]
} -result {13 1 1 0 1 1 1}

test datasheet-main-2 {without the trimmed bench's trim range the datasheet says so and the run fails} -body {
    ::datasheet::test::fresh_readme
    set run [::datasheet::test::copy no_model]
    set log [file join $run spec trimmed typical command.log]
    ::datasheet::test::spill $log [regsub -all -line {^trim_(low|high)_pct = .*\n} [::datasheet::test::slurp $log] ""]
    set settings [::datasheet::test::settings $run]
    set status [catch {::datasheet::main [concat {*}[lmap key {config areas review readme doc scratch} {
        list -$key [dict get $settings $key]}] $run]} message]
    set sheet [::datasheet::test::slurp [file join [dict get $settings doc] datasheet.md]]
    list $status [string match "the trim range in inductance is missing*" $message] \
        [string match "*| Inductance covered by the trim | missing |*" $sheet]
} -result {1 1 1}

test datasheet-make-1 {make datasheet passes RUN to the generator and stops with its message} -body {
    set status [catch {exec make -s -C $::root datasheet RUN=build/tests/datasheet/nosuch 2>@1} output]
    list $status [string match "*make datasheet: no run folder build/tests/datasheet/nosuch*" $output]
} -result {1 1}

test datasheet-benches-2 {the bench index quotes the run of the bench times, and a table with no opening paragraph fails} -body {
    set text [::datasheet::benches_text [::datasheet::test::settings tests/cases/datasheet/run]]
    set path [file join $::root build tests datasheet review_bare.rst]
    ::datasheet::test::spill $path "Design review\n=============\n\nBench times\n-----------\n\n.. list-table::\n   :header-rows: 1\n\n   * - Bench\n     - Seconds\n     - Corner\n"
    list [regexp -line {^Times are wall-clock seconds of each run in a CI run of 1234 s\.$} $text] \
        [catch {::datasheet::bench_run_text $path} message] [string match "*does not open with a paragraph*" $message]
} -result {1 1 1}

test datasheet-fail-9 {a line of values.csv with an unbalanced quote fails} -body {
    set path [file join $::root build tests datasheet quote_values.csv]
    ::datasheet::test::spill $path "row,where,value,unit,netlist\ngain,slow,15.5,dB,\"schematic\n"
    list [catch {::datasheet::read_values $path} message] [string match "line 2 of *quote_values.csv is not five fields*" $message]
} -result {1 1}

test datasheet-new-1 {a row that the run's table does not hold is not yet measured, and a row the table holds without a figure still fails} -body {
    set path [file join $::datasheet::test::folder newer wetcoil.toml]
    file mkdir [file dirname $path]
    ::datasheet::test::spill $path "[::datasheet::test::slurp [file join $::root tests cases datasheet wetcoil.toml]]\n\[\[spec\]\]\nname = \"later\"\nfigure = \"supply.idd_max_ma\"\nmax = 12\nunit = \"mA\"\nabout = \"A row newer than the run\"\n"
    set settings [::datasheet::test::settings tests/cases/datasheet/run config $path]
    set row [::datasheet::test::row [::datasheet::parameters $settings] later]
    list [dict get $row typical] [::datasheet::worst_text $row] [::datasheet::status_text $row]
} -result {{not yet measured} {{not yet measured} {}} {not yet measured}}

test datasheet-resolution-1 {the picked reading less its larger neighbour, with the neighbour on either side} -body {
    list [::datasheet::resolution {1 2 5 4 3} 2] [::datasheet::resolution {3 4 5 2 1} 2] [::datasheet::resolution {1 5 3} 1]
} -result {1 1 2}

test datasheet-resolution-2 {a pick at either end or a garbled reading fails} -body {
    list [catch {::datasheet::resolution {1 2 3} 0} first] [catch {::datasheet::resolution {1 2 3} 2} second] \
        [catch {::datasheet::resolution {1 x 3} 1} third] $third
} -match glob -result {1 1 1 {trim readings * not a number*}}

test datasheet-resolution-3 {each corner's pick and step come from the trimmed bench's own search, not the model's} -body {
    set settings [::datasheet::test::settings tests/cases/datasheet/run]
    ::datasheet::ordered {typical slow fast} [dict get [::datasheet::records $settings [::datasheet::parameters $settings]] resolution]
} -result {typical {7 26.0 0.5} slow {5 19.25 0.25} fast {9 29.0 0.125}}

test datasheet-figures-1 {figures of a bench are quoted where the run has them, and a bench the run lacks gives none} -body {
    set settings [::datasheet::test::settings tests/cases/datasheet/run]
    set records [::datasheet::records $settings [::datasheet::parameters $settings]]
    set codes [::datasheet::ordered {typical slow} [dict get $records codes]]
    list [lindex $codes 0] [dict get [lindex $codes 1] idd_code0_ma] [dict get [lindex $codes 1] idd_code15_ma] \
        [dict get [lindex $codes 3] idd_code15_ma] [dict get $records wake_up] [dict get $records references] \
        [dict get $records power_down] [dict get [lindex [dict get $records input_match] 1] zin_imag_ohm]
} -result {typical 8.5 8.65 8.15 {fast {wake_error_db 0.12}} {} {typical {off_ua 0.42 iref_pin_ua 0.003}} -323.6}

test datasheet-figures-2 {a run that prints only some of a bench's new figures fails} -body {
    set settings [::datasheet::test::settings tests/cases/datasheet/run]
    set run [::datasheet::test::copy partial]
    ::datasheet::test::drop [file join $run spec supply slow run.log] {^idd_code7_ma}
    dict set settings run $run
    ::datasheet::records $settings [::datasheet::parameters $settings]
} -returnCodes error -match glob -result {*supply/slow/run.log prints no idd_code7_ma}

test datasheet-areas-1 {the area of each drawn cell comes from its own run, and a missing run or figure fails} -body {
    set cells [file join $::root tests cases datasheet cells]
    set good [::datasheet::areas $cells]
    set folder [file join $::datasheet::test::folder cells]
    file delete -force $folder
    file copy $cells $folder
    set report [file join $folder wetcoil_trim report.json]
    ::datasheet::test::spill $report [string map {area_um2 width_um} [::datasheet::test::slurp $report]]
    set first [catch {::datasheet::areas $folder} message]
    file delete $report
    set second [catch {::datasheet::areas $folder} other]
    list $good $first $message $second $other
} -match glob -result {{wetcoil_input 1000 wetcoil_core 1100 wetcoil_steer 1200 wetcoil_trim_switch 1300 wetcoil_trim 1400 wetcoil_detector 1500 wetcoil_bias 1600 wetcoil_steer_drive 1700 wetcoil_decap 1800} 1 {*wetcoil_trim/report.json has no figure wetcoil_trim.area_um2} 1 {no report of the run: *wetcoil_trim/report.json}}

test datasheet-fail-10 {a garbled report.json and a garbled line of the run's table fail} -body {
    set run [::datasheet::test::copy garbled_report]
    ::datasheet::test::spill [file join $run report.json] "\{\"name\": \"wetcoil\", \"verdict\": "
    set first [catch {::datasheet::parameters [::datasheet::test::settings $run]} message]
    set run [::datasheet::test::copy garbled_table]
    set path [file join $run spec table.md]
    ::datasheet::test::spill $path [string map {"| met on the schematic |\n| Worst" "| met on the schematic\n| Worst"} [::datasheet::test::slurp $path]]
    set second [catch {::datasheet::parameters [::datasheet::test::settings $run]} other]
    list $first [string match "*report.json is not JSON*" $message] $second [string match "line 3 of *table.md is not a row of eight cells*" $other]
} -result {1 1 1 1}

test datasheet-main-3 {the datasheet quotes the new figures where the run has them and says which are not yet measured} -body {
    ::datasheet::test::fresh_readme
    set settings [::datasheet::test::settings tests/cases/datasheet/run]
    set doc [dict get $settings doc]
    ::datasheet::main [concat {*}[lmap key {config areas review readme doc scratch} {list -$key [dict get $settings $key]}] \
        tests/cases/datasheet/run]
    set sheet [::datasheet::test::slurp [file join $doc datasheet.md]]
    set plot [::datasheet::test::slurp [file join [dict get $settings scratch] gain_frequency.gp]]
    list [string match "*| 0 (mute) | 8.5 | 8 |*" $sheet] [string match "*| typical | 0.42 | 0.003 |*" $sheet] \
        [string match "*| fast | 0.12 |*" $sheet] [string match "*against the reference current are not yet measured*" $sheet] \
        [string match "*| typical | 64.2 - j324 Ω | -0.942 dB |*" $sheet] [string match "*| typical | 0.611 | 0.469 | 0.468 | 1 |*" $sheet] \
        [string match "*| sum | 12600 |*" $sheet] [string match "*set arrow from 2.44, graph 0 to 2.44, graph 1*" $plot] \
        [string match "*| typical | 100.6 | 14.6 | 0.027 |*" $sheet]
} -result {1 1 1 1 1 1 1 1 1}

test datasheet-fail-11 {a bench record with an unbalanced quote or a field that is no number fails} -body {
    set path [file join $::datasheet::test::folder record.csv]
    file mkdir [file dirname $path]
    ::datasheet::test::spill $path "frequency_hz,code,gain_db\n2.44e9,15,\"17.1\n"
    set first [catch {::datasheet::read_record $path {frequency_hz code gain_db}} message]
    ::datasheet::test::spill $path "frequency_hz,code,gain_db\n2.44e9,15,17.1\n2.45e9,15,1x\n"
    set second [catch {::datasheet::read_record $path {frequency_hz code gain_db}} other]
    ::datasheet::test::spill $path "frequency_hz,code,gain_db\n2.44e9,15,17.1\n"
    list $first [string match "line 2 of *record.csv is not a line of CSV*" $message] $second $other \
        [::datasheet::read_record $path {frequency_hz code gain_db}]
} -match glob -result {1 1 1 {gain_db on line 3 of *record.csv is not a number: '1x'} {{2.44e9 15 17.1}}}

test datasheet-table-1 {a row text that the table repeats reads once when its status agrees, and fails when it does not} -body {
    set path [file join $::datasheet::test::folder repeated.md]
    file mkdir [file dirname $path]
    set head "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    set row "| Off current | 1 | 0.03 | uA | typical | 0.02 | 0.03 | met |\n"
    set hot "| Off current | 10 | 1.1 | uA | fast | 1.0 | 1.1 | met |\n"
    set bad "| Off current | 10 | 11 | uA | fast | 1.0 | 11 | missed |\n"
    ::datasheet::test::spill $path "$head$row$hot"
    set good [::datasheet::read_table $path]
    ::datasheet::test::spill $path "$head$row$bad"
    set status [catch {::datasheet::read_table $path} message]
    list $good $status [string match "*repeats the row 'Off current' with another status" $message]
} -result {{{Off current} met} 1 1}
