package require tcltest 2
namespace import ::tcltest::*

proc spiral_relative_error {value reference} {
    return [expr {abs($value - $reference) / abs($reference)}]
}

proc spiral_test_model {arguments} {
    return [::spiral::model [::spiral::parse_options $arguments]]
}

# real and imaginary parts of the series branch, as written to the netlist
proc spiral_series_impedance {model f} {
    set omega [expr {2 * acos(-1.0) * $f}]
    if {![dict exists $model ladder]} {
        return [list [dict get $model rdc] [expr {$omega * [dict get $model ls]}]]
    }
    lassign [dict get $model ladder] l0 r0 l1 r1
    set x [expr {$omega * $l1}]
    set real [expr {$r0 + $r1 * $x * $x / ($r1 * $r1 + $x * $x)}]
    set imaginary [expr {$omega * $l0 + $r1 * $r1 * $x / ($r1 * $r1 + $x * $x)}]
    return [list $real $imaginary]
}

# inductance of the reference geometries

test spiral-inductance-1 {4.5 turns, 15u wide, 250.5u outer is within 10% of 5.0 nH} -body {
    set model [spiral_test_model {-n 4.5 -w 15u -d 250.5u -s 1.5u -t 2u -f 2.44g}]
    expr {[spiral_relative_error [dict get $model ls] 5.0e-9] < 0.10}
} -result 1

test spiral-inductance-2 {4 turns, 12u wide, 293u outer is within 10% of 7.1 nH} -body {
    set model [spiral_test_model {-n 4 -w 12u -d 293u -s 1.5u -t 2u -f 2.44g}]
    expr {[spiral_relative_error [dict get $model ls] 7.1e-9] < 0.10}
} -result 1

test spiral-inductance-3 {fractional turns are interpolated linearly between whole turns} -body {
    set low [::spiral::inductance 4 15e-6 250.5e-6 1.5e-6 2e-6]
    set high [::spiral::inductance 5 15e-6 250.5e-6 1.5e-6 2e-6]
    set quarter [::spiral::inductance 4.25 15e-6 250.5e-6 1.5e-6 2e-6]
    list [expr {$high > $low}] [expr {[spiral_relative_error $quarter [expr {0.75 * $low + 0.25 * $high}]] < 1e-12}]
} -result {1 1}

# closed forms against the sums

test spiral-sums-1 {average length matches its sum for 1 to 8 turns} -body {
    set failures {}
    foreach d {250.5e-6 293e-6} p {16.5e-6 13.5e-6} {
        for {set n 1} {$n <= 8} {incr n} {
            set sum [::spiral::sum_average_length $n $d $p]
            set closed [::spiral::average_length $n $d $p]
            if {[spiral_relative_error $closed $sum] > 1e-12} { lappend failures "$n $d: $closed $sum" }
        }
    }
    set failures
} -result {}

test spiral-sums-2 {same-side distance matches its sum for 2 to 8 turns} -body {
    set failures {}
    foreach d {250.5e-6 293e-6} p {16.5e-6 13.5e-6} {
        for {set n 2} {$n <= 8} {incr n} {
            set sum [::spiral::sum_same_side_distance $n $d $p]
            set closed [::spiral::same_side_distance $n $d $p]
            if {[spiral_relative_error $closed $sum] > 1e-12} { lappend failures "$n $d: $closed $sum" }
        }
    }
    set failures
} -result {}

test spiral-sums-3 {opposite-side distance matches its sum for 1 to 8 turns} -body {
    set failures {}
    foreach d {250.5e-6 293e-6} p {16.5e-6 13.5e-6} {
        for {set n 1} {$n <= 8} {incr n} {
            set sum [::spiral::sum_opposite_side_distance $n $d $p]
            set closed [::spiral::opposite_side_distance $n $d $p]
            if {[spiral_relative_error $closed $sum] > 1e-12} { lappend failures "$n $d: $closed $sum" }
        }
    }
    set failures
} -result {}

test spiral-sums-4 {averages of the 4-turn reference geometry} -body {
    set p 16.5e-6
    list [format %.2f [expr {[::spiral::sum_average_length 4 250.5e-6 $p] * 1e6}]] \
        [format %.2f [expr {[::spiral::sum_same_side_distance 4 250.5e-6 $p] * 1e6}]] \
        [format %.1f [expr {[::spiral::sum_opposite_side_distance 4 250.5e-6 $p] * 1e6}]]
} -result {201.00 27.50 204.4}

# resistance

test spiral-resistance-1 {skin effect at 2.44 GHz on 15u by 3u} -body {
    set rho [::spiral::resistivity 27]
    set teff [::spiral::effective_thickness 2.44e9 15e-6 3e-6 $rho]
    set ratio [expr {[::spiral::series_resistance 2.44e9 1e-3 15e-6 3e-6 $rho]
        / ($rho * 1e-3 / (15e-6 * 3e-6))}]
    list [format %.3f [expr {$teff * 1e6}]] [format %.3f $ratio]
} -result {2.371 1.265}

test spiral-resistance-2 {resistance returns to its DC value at low frequency} -body {
    set rho [::spiral::resistivity 27]
    set dc [expr {$rho * 1e-3 / (15e-6 * 3e-6)}]
    set results {}
    foreach f {1e3 1e6 1e8} {
        lappend results [expr {[spiral_relative_error [::spiral::series_resistance $f 1e-3 15e-6 3e-6 $rho] $dc] < 1e-12}]
    }
    set results
} -result {1 1 1}

test spiral-resistance-3 {the ladder gives the DC value at low frequency and the skin-effect value at -f and twice -f} -body {
    set model [spiral_test_model {-n 2.5 -w 24u -d 365u -s 2u -f 2.44g}]
    set double [::spiral::series_resistance 4.88e9 [dict get $model length] 24e-6 3e-6 [::spiral::resistivity 27]]
    lassign [spiral_series_impedance $model 1e3] low
    lassign [spiral_series_impedance $model 2.44e9] real imaginary
    lassign [spiral_series_impedance $model 4.88e9] high
    set omega [expr {2 * acos(-1.0) * 2.44e9}]
    list [expr {[dict get $model rac] > 1.2 * [dict get $model rdc]}] \
        [expr {[spiral_relative_error $low [dict get $model rdc]] < 1e-6}] \
        [expr {[spiral_relative_error $real [dict get $model rac]] < 1e-9}] \
        [expr {[spiral_relative_error [expr {$imaginary / $omega}] [dict get $model ls]] < 1e-9}] \
        [expr {[spiral_relative_error $high $double] < 1e-9}]
} -result {1 1 1 1 1}

test spiral-resistance-4 {w and t swapped give the same resistance in both orders} -body {
    set rho [::spiral::resistivity 27]
    set wide [::spiral::series_resistance 10e9 1e-3 5e-6 2e-6 $rho]
    set tall [::spiral::series_resistance 10e9 1e-3 2e-6 5e-6 $rho]
    set dc [expr {$rho * 1e-3 / (5e-6 * 2e-6)}]
    list [expr {$wide == $tall}] [expr {$wide > 1.15 * $dc}] \
        [expr {[::spiral::effective_thickness 10e9 5e-6 2e-6 $rho]
            == [::spiral::effective_thickness 10e9 2e-6 5e-6 $rho]}]
} -result {1 1 1}

test spiral-resistance-5 {temperature raises DC resistance by 22% and skin-effect resistance by less} -body {
    set cold [spiral_test_model {-n 2.5 -w 24u -d 365u -s 2u -temp 27}]
    set hot [spiral_test_model {-n 2.5 -w 24u -d 365u -s 2u -temp 85}]
    set dc [expr {[dict get $hot rdc] / [dict get $cold rdc]}]
    set ac [expr {[dict get $hot rac] / [dict get $cold rac]}]
    list [format %.4f $dc] [expr {$ac > 1.10 && $ac < 1.19}]
} -result {1.2204 1}

# netlist

test spiral-netlist-1 {header, ports and inductances scaled by lspread} -body {
    set text [::spiral::netlist [::spiral::parse_options {-n 2.5 -w 24u -d 365u}] "tclsh wetcoil.tcl spiral -n 2.5 -w 24u -d 365u"]
    set lines [split $text \n]
    set inductors [lsearch -all -inline -regexp $lines {^l}]
    set scaled [lsearch -all -inline -regexp $inductors {^l\S+ \S+ \S+ \{[0-9.e+-]+\*\(1\+lspread/100\)\}$}]
    list [lindex $lines 0] [expr {".subckt wetcoil_spiral a b sub lspread=0" in $lines}] \
        [llength $inductors] [expr {[llength $scaled] == [llength $inductors]}] [lindex $lines end]
} -result {{* generated by tclsh wetcoil.tcl spiral -n 2.5 -w 24u -d 365u} 1 2 1 {.ends wetcoil_spiral}}

test spiral-netlist-2 {-f 500meg writes the DC resistance as a plain resistor} -body {
    set options [::spiral::parse_options {-n 4.5 -w 15u -d 250.5u -s 1.5u -t 2u -f 500meg}]
    set model [::spiral::model $options]
    set lines [split [::spiral::netlist $options test] \n]
    list [dict exists $model ladder] [lsearch -inline -glob $lines {rs0 *}] \
        [expr {[spiral_relative_error [dict get $model rac] [dict get $model rdc]] < 1e-12}] \
        [llength [lsearch -all -regexp $lines {^l}]]
} -result {0 {rs0 s1 b 3.7983 tc1=0.0038} 1 1}

test spiral-netlist-3 {-lscale touches only inductances} -body {
    set plain [spiral_test_model {-n 2.5 -w 24u -d 365u}]
    set scaled [spiral_test_model {-n 2.5 -w 24u -d 365u -lscale 1.1}]
    lassign [spiral_series_impedance $plain 2.44e9] real_plain
    lassign [spiral_series_impedance $scaled 2.44e9] real_scaled
    list [format %.6f [expr {[dict get $scaled ls] / [dict get $plain ls]}]] \
        [expr {[spiral_relative_error $real_scaled $real_plain] < 1e-9}] \
        [expr {[dict get $scaled rdc] == [dict get $plain rdc]}] \
        [expr {[dict get $scaled cox] == [dict get $plain cox]}]
} -result {1.100000 1 1 1}

test spiral-main-1 {main writes the subcircuit to stdout} -body {
    ::spiral::main {-n 2.5 -w 24u -d 365u -s 2u -t 3u -f 2.44g}
} -match glob -output "* generated by tclsh wetcoil.tcl spiral -n 2.5 -w 24u -d 365u -s 2u -t 3u -f 2.44g\n*.subckt wetcoil_spiral a b sub lspread=0\n*.ends wetcoil_spiral\n"

# arguments

test spiral-numbers-1 {SPICE suffixes} -body {
    lmap text {2.44g 500meg 15u 1.5U 3k 2m 7n 5p 40f 10 1e-6} {format %.6g [::spiral::parse_number $text]}
} -result {2.44e+09 5e+08 1.5e-05 1.5e-06 3000 0.002 7e-09 5e-12 4e-14 10 1e-06}

test spiral-numbers-2 {unit letters after the scale} -body {
    list {*}[lmap text {15um 201.5u 15UM 1mm 2.5m} {format %.6g [::spiral::parse_number $text m]}] \
        {*}[lmap text {2.44GHz 2.44g 2.44ghz 1meg 1megHz 10Hz 500MEGHZ} {format %.6g [::spiral::parse_number $text Hz]}]
} -result {1.5e-05 0.0002015 1.5e-05 0.001 0.0025 2.44e+09 2.44e+09 2.44e+09 1e+06 1e+06 10 5e+08}

test spiral-numbers-3 {garbled, empty or foreign unit letters fail} -body {
    lmap {text unit} {15xx m {} m 15umm m um m 15Hz m 15um Hz 2.44GHzz Hz 2.44gm Hz 15um {} 1meg2 {}} {
        list [catch {::spiral::parse_number $text $unit} message] [string match "not a number: *" $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test spiral-numbers-4 {a tool run with unit letters gives the same model as one without} -body {
    set plain [::spiral::parse_options {-n 3.5 -w 10u -d 201.5u -s 2u -t 3u -f 2.44g}]
    set units [::spiral::parse_options {-n 3.5 -w 10um -d 201.5um -s 2um -t 3um -f 2.44GHz}]
    expr {$plain eq $units}
} -result 1

test spiral-arguments-1 {a missing value fails} -body {
    ::spiral::main {-n 4.5 -w 15u -d 250.5u -s}
} -returnCodes error -result {option -s needs a value}

test spiral-arguments-2 {an option in place of a value fails} -body {
    ::spiral::main {-n -w 15u -d 250.5u}
} -returnCodes error -result {option -n needs a value}

test spiral-arguments-3 {a missing geometry option fails} -body {
    ::spiral::main {-n 4.5 -w 15u}
} -returnCodes error -result {option -d is required}

test spiral-arguments-4 {an unknown option fails} -body {
    ::spiral::main {-n 4.5 -w 15u -d 250.5u -x 1}
} -returnCodes error -match glob -result {unknown option "-x"*}

test spiral-arguments-5 {garbled numbers fail} -body {
    lmap text {15x abc 1.5.5u u 15uu {}} {
        catch {::spiral::main [list -n 4.5 -w $text -d 250.5u]} message
        set message
    }
} -match glob -result {{option -w: not a number*} {option -w: not a number*} {option -w: not a number*} {option -w: not a number*} {option -w: not a number*} {option -w: not a number*}}

test spiral-arguments-6 {non-positive values fail} -body {
    lmap arguments {{-n 4.5 -w 0 -d 250.5u} {-n 4.5 -w -15u -d 250.5u} {-n 4.5 -w 15u -d 250.5u -f 0}
        {-n 0.5 -w 15u -d 250.5u}} {
        list [catch {::spiral::main $arguments}]
    }
} -result {1 1 1 1}

test spiral-arguments-7 {a negative temperature is allowed} -body {
    dict get [::spiral::parse_options {-n 4.5 -w 15u -d 250.5u -temp -20}] -temp
} -result -20.0

test spiral-geometry-1 {-d 140u with 4.5 turns has no inner diameter and fails} -body {
    ::spiral::main {-n 4.5 -w 15u -d 140u -s 1.5u -t 2u -f 2.44g}
} -returnCodes error -match glob -result {inner diameter -5.5 um is not positive*}

test spiral-substrate-1 {oxide and substrate of a two-turn spiral} -body {
    # 2224 um of 20 um line over 11.23 um of oxide and 150 um of 50 ohm cm substrate
    set model [spiral_test_model {-n 2 -w 20u -d 300u -s 2u}]
    list [format %.4g [expr {[dict get $model length] * 1e6}]] [format %.3g [expr {[dict get $model cox] * 1e15}]] \
        [format %.3g [dict get $model rsub]] [format %.3g [expr {[dict get $model csub] * 1e15}]]
} -result {2224 71.9 3.37e+03 15.6}

test spiral-temperature-coefficient-1 {a model at 27 C carries the DC coefficient of the metal on its series resistor} -body {
    set text [::spiral::netlist [::spiral::parse_options {-n 2.5 -w 24u -d 365u -s 2u -t 3u -f 2.44g}] test]
    regexp {rs0 \S+ \S+ \S+ tc1=(\S+)} $text -> coefficient
    expr {abs($coefficient - 0.0038) < 0.0002}
} -result 1

test spiral-temperature-coefficient-2 {a model written at 85 C carries no coefficient} -body {
    set text [::spiral::netlist [::spiral::parse_options {-n 2.5 -w 24u -d 365u -s 2u -t 3u -f 2.44g -temp 85}] test]
    regexp {tc1=} $text
} -result 0

# ranges and repeats

test spiral-range-1 {-f 2.44 is read as 2.44 Hz and fails, quoting the value typed} -body {
    ::spiral::main {-n 4.5 -w 15u -d 250.5u -f 2.44}
} -returnCodes error -result {option -f "2.44" reads as 2.44 Hz, outside 100 MHz to 20 GHz}

test spiral-range-2 {-w 15 is read as 15 m and fails, quoting the value typed} -body {
    ::spiral::main {-n 4.5 -w 15 -d 250.5u}
} -returnCodes error -result {option -w "15" reads as 15 m, outside 0.1 um to 100 um}

test spiral-range-3 {a value just past either end of each range fails} -body {
    set base {-n 2 -w 10u -d 500u}
    set cases {
        -n 0.99 -n 20.01 -w 99n -w 100.1u -d 9.9u -d 1.001m -s 99n -s 101u -t 99n -t 101u
        -f 99meg -f 20.1g -temp -55.1 -temp 150.1 -lscale 0.49 -lscale 2.01
    }
    set results {}
    foreach {option value} $cases {
        set arguments [dict merge $base [list $option $value]]
        if {[catch {::spiral::parse_options $arguments} message]} {
            lappend results [string match "option $option \"$value\" reads as *, outside *" $message]
        } else {
            lappend results "$option $value taken"
        }
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test spiral-range-4 {values at the ends of every range are taken} -body {
    lmap arguments {
        {-n 1 -w 100u -d 1m -s 0.1u -t 100n -f 100meg -temp -55 -lscale 2}
        {-n 20 -w 0.1u -d 1m -s 10u -t 0.1u -f 20g -temp 150 -lscale 0.5}
        {-n 2 -w 10u -d 1000u -s 100u -t 100u}
        {-n 1 -w 1u -d 10u}
    } {
        set options [::spiral::parse_options $arguments]
        expr {[dict size $options] == 8 && [dict exists [::spiral::model $options] ls]}
    }
} -result {1 1 1 1}

test spiral-range-5 {a negative width is quoted as typed} -body {
    ::spiral::main {-n 4.5 -w -15u -d 250.5u}
} -returnCodes error -result {option -w "-15u" reads as -15 um, outside 0.1 um to 100 um}

test spiral-repeat-1 {a repeated option fails, naming both values} -body {
    ::spiral::main {-n 3.5 -n 4 -w 10u -d 205u}
} -returnCodes error -result {option -n is given twice ("3.5" and "4")}

test spiral-repeat-2 {a repeated option fails even with equal values} -body {
    ::spiral::main {-n 3.5 -w 10u -d 205u -s 2u -s 2u}
} -returnCodes error -result {option -s is given twice ("2u" and "2u")}

# tank spiral against the closed forms

# Modified Wheeler and current-sheet expressions with the square-spiral coefficients, from Mohan,
# Hershenson, Boyd and Lee, "Simple accurate expressions for planar spiral inductances", IEEE
# Journal of Solid-State Circuits, 1999. Lengths in metres, result in henries.
proc spiral_modified_wheeler {n w d s} {
    set inner [expr {$d - 2 * $n * $w - 2 * ($n - 1) * $s}]
    set average [expr {($d + $inner) / 2.0}]
    set fill [expr {($d - $inner) / ($d + $inner)}]
    return [expr {2.34 * 4e-7 * acos(-1.0) * $n * $n * $average / (1 + 2.75 * $fill)}]
}

proc spiral_current_sheet {n w d s} {
    set inner [expr {$d - 2 * $n * $w - 2 * ($n - 1) * $s}]
    set average [expr {($d + $inner) / 2.0}]
    set fill [expr {($d - $inner) / ($d + $inner)}]
    return [expr {4e-7 * acos(-1.0) * $n * $n * $average * 1.27 / 2
        * (log(2.07 / $fill) + 0.18 * $fill + 0.13 * $fill * $fill)}]
}

# the tank's arguments, from the header of the model that the Makefile writes
proc spiral_tank_arguments {} {
    set channel [open [file join $::root circuits wetcoil_spiral.sp]]
    set header [gets $channel]
    close $channel
    if {![regexp {^\* generated by tclsh wetcoil\.tcl spiral (.+)$} $header -> arguments]} {
        error "circuits/wetcoil_spiral.sp has no generator line: $header"
    }
    return $arguments
}

test spiral-closed-form-1 {the closed forms give 3.37 and 3.36 nH for the old tank spiral} -body {
    list [format %.2f [expr {[spiral_modified_wheeler 2.5 24e-6 355e-6 2e-6] * 1e9}]] \
        [format %.2f [expr {[spiral_current_sheet 2.5 24e-6 355e-6 2e-6] * 1e9}]]
} -result {3.37 3.36}

test spiral-closed-form-2 {the tank spiral lies within 3% of both closed forms} -body {
    set options [::spiral::parse_options [spiral_tank_arguments]]
    foreach key {n w d s} option {-n -w -d -s} {
        set $key [dict get $options $option]
    }
    set tool [dict get [::spiral::model $options] ls]
    set wheeler [spiral_modified_wheeler $n $w $d $s]
    set sheet [spiral_current_sheet $n $w $d $s]
    list [format %.3f [expr {$tool * 1e9}]] [expr {[spiral_relative_error $tool $wheeler] < 0.03}] \
        [expr {[spiral_relative_error $tool $sheet] < 0.03}]
} -result {3.492 1 1}

test spiral-closed-form-3 {the old tank spiral lies outside 3% of the closed forms} -body {
    set tool [dict get [spiral_test_model {-n 2.5 -w 24u -d 355u -s 2u -t 3u -f 2.44g}] ls]
    list [expr {[spiral_relative_error $tool [spiral_modified_wheeler 2.5 24e-6 355e-6 2e-6]] > 0.03}] \
        [expr {[spiral_relative_error $tool [spiral_current_sheet 2.5 24e-6 355e-6 2e-6]] > 0.03}]
} -result {1 1}

test spiral-temperature-coefficient-3 {every resistor of the tank model stays positive from -20 to 85 C} -body {
    set channel [open [file join $::root circuits wetcoil_spiral.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set resistors 0
    set coefficients 0
    set failures {}
    foreach line $lines {
        if {![string match -nocase r* $line]} continue
        if {![regexp {^(\S+) \S+ \S+ (\S+)(?: tc1=(\S+))?$} $line -> name value tc1]} {
            error "unread resistor line: $line"
        }
        incr resistors
        if {$tc1 eq ""} {
            set tc1 0
        } else {
            incr coefficients
        }
        for {set temperature -20} {$temperature <= 85} {incr temperature 5} {
            set resistance [expr {$value * (1 + $tc1 * ($temperature - 27))}]
            if {$resistance <= 0} {
                lappend failures "$name [format %.3g $resistance] ohm at $temperature C"
            }
        }
    }
    list $resistors $coefficients $failures
} -result {4 2 {}}

# TopMetal2 rules

# the spiral tool from the shell: exit status, standard output and standard error
proc spiral_run {arguments} {
    set folder [file join $::root build tests spiral]
    file mkdir $folder
    set errors [file join $folder stderr.txt]
    set status 0
    if {[catch {exec -ignorestderr tclsh [file join $::root wetcoil.tcl] spiral {*}$arguments 2> $errors} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set channel [open $errors]
    set text [read $channel]
    close $channel
    return [list $status $output [string trim $text]]
}

test spiral-rules-1 {a width and a space under 2 um warn on standard error and the model is still written} -body {
    lassign [spiral_run {-n 4.5 -w 1.5u -d 250.5u -s 1.5u -t 2u -f 2.44g}] status output errors
    list $status [string match "*.subckt wetcoil_spiral*.ends wetcoil_spiral" $output] [string match "*warning*" $output] \
        [split $errors \n]
} -result {0 1 0 {{wetcoil spiral: warning: line width 1.5 um is below the TopMetal2 minimum of 2 um (rule TM2.a)} {wetcoil spiral: warning: line space 1.5 um is below the TopMetal2 minimum of 2 um (rule TM2.b)}}}

test spiral-rules-2 {the tank geometry and widths at the 2 um edge give no warning} -body {
    list [spiral_run [spiral_tank_arguments]] \
        [::spiral::rule_warnings [::spiral::parse_options {-n 2 -w 2um -d 100u -s 2000n}]]
} -match glob -result {{0 {*.ends wetcoil_spiral} {}} {}}

test spiral-rules-3 {each rule warns on its own, just under its value} -body {
    lmap arguments {{-n 2 -w 1.99u -d 100u} {-n 2 -w 10u -d 100u -s 1.99u}} {
        ::spiral::rule_warnings [::spiral::parse_options $arguments]
    }
} -result {{{line width 1.99 um is below the TopMetal2 minimum of 2 um (rule TM2.a)}} {{line space 1.99 um is below the TopMetal2 minimum of 2 um (rule TM2.b)}}}

test spiral-rules-4 {a garbled value fails with status 1 and no model} -body {
    lassign [spiral_run {-n 3.5 -w 15xx -d 201.5u}] status output errors
    list $status $output $errors
} -match glob -result {1 {} {wetcoil spiral: option -w: not a number: "15xx"*}}
