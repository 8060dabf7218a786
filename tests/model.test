source [file join $::root benches common.tcl]

namespace eval ::model::test {
    variable folder [file join $::root build tests model]
    variable osdi [file join $::root build model wetcoil.osdi]
    variable vdd 1.2
    file mkdir $folder

    # an ideal tank a side: no input load, array, bank or spiral loss
    variable base {
        gin 0 cin 0 gm 0.01 isat 0.005
        garray 0 garray_on 0 garray_mid 0 carray 0 carray_on 0 carray_mid 0
        ls 3.5e-9 rs 0 gfixed 1e-4 cfixed 1.2e-12
        gbank 0 cbank 0 gbit0 0 gbit1 0 gbit2 0 gbit3 0 cbit0 0 cbit1 0 cbit2 0 cbit3 0
        kdet 0.1 vdet 0
    }

    proc relative {value reference} {
        return [expr {abs($value - $reference) / abs($reference)}]
    }

    proc closed_resonance {inductance capacitance} {
        return [expr {1.0 / (2 * acos(-1) * sqrt($inductance * $capacitance))}]
    }

    # The compiled model is loaded by the deck itself, so no PDK and no .spiceinit are needed. A missing
    # .osdi is an error, because a known-answer test that cannot run must not pass.
    proc simulate {name changes lines control {spread 0} {gain 0} {trim 0} {en 1}} {
        variable folder
        variable osdi
        variable base
        variable vdd
        if {![file readable $osdi]} {
            error "no compiled model $osdi, build it with make build/model/wetcoil.osdi"
        }
        set top [::model::write_top [file join $folder $name.top.sp] [dict merge $base $changes]]
        set deck [list "* wetcoil model test, $name" ".include $top" "vsupply vdd 0 dc $vdd"]
        foreach bus {gain trim} {
            set code [set $bus]
            for {set bit 0} {$bit < 4} {incr bit} {
                lappend deck "v$bus$bit $bus$bit 0 dc [expr {($code >> $bit) & 1 ? $vdd : 0}]"
            }
        }
        lappend deck "ven en 0 dc [expr {$en ? $vdd : 0}]"
        lappend deck "xdut vdd 0 inp inn outp outn iref gain0 gain1 gain2 gain3 trim0 trim1 trim2 trim3 en det detref wetcoil lspread=$spread"
        lappend deck {*}$lines
        lappend deck .control "pre_osdi $osdi" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
        lappend deck {*}$control .endc
        return [::ngspice::run [dict create dir $folder] $name [join $deck \n]]
    }

    # zero crossing of the imaginary part of the differential output impedance, within 15% of a guess
    proc resonance {name changes guess {spread 0} {trim 0}} {
        variable folder
        set lines {
            "vinp inp 0 dc 0"
            "vinn inn 0 dc 0"
            "idrivep 0 outp dc 0 ac 1"
            "idriven 0 outn dc 0 ac 1 180"
        }
        set start [expr {0.85 * $guess}]
        set stop [expr {1.15 * $guess}]
        set control [list "ac lin 601 $start $stop" "let impedance = v(outp) - v(outn)" "wrdata $name.txt impedance"]
        simulate $name $changes $lines $control $spread 0 $trim
        set table [::ngspice::read_complex_table [file join $folder $name.txt]]
        set frequencies [::ngspice::column $table frequency]
        set values [::ngspice::column $table impedance]
        for {set k 1} {$k < [llength $frequencies]} {incr k} {
            set before [lindex $values $k-1 1]
            set after [lindex $values $k 1]
            if {$before > 0 && $after <= 0} {
                set low [lindex $frequencies $k-1]
                set high [lindex $frequencies $k]
                return [expr {$low + ($high - $low) * $before / ($before - $after)}]
            }
        }
        error "no resonance between $start and $stop Hz"
    }

    # differential gain and the output of each side at one frequency, the input on inp alone
    proc gain {name changes code frequency {en 1}} {
        set lines {
            "vinp inp 0 dc 0 ac 1"
            "vinn inn 0 dc 0"
        }
        set control [list "ac lin 1 $frequency $frequency"]
        lappend control {*}[::model::echo_complex gain "(v(outp) - v(outn)) / (v(inp) - v(inn))"]
        lappend control {*}[::model::echo_complex outp "v(outp) / v(inp)"]
        lappend control {*}[::model::echo_complex outn "v(outn) / v(inp)"]
        set results [::bench::results [simulate $name $changes $lines $control 0 $code 0 $en]]
        return [dict create \
            gain [::model::need_complex $results gain] \
            outp [::model::need_complex $results outp] \
            outn [::model::need_complex $results outn]]
    }

    # fundamentals of the differential input and of one output's current, outputs held at vdd,
    # over the last five periods of each step of a stepped-amplitude tone at 2.44 GHz
    proc compression {name changes amplitudes} {
        variable folder
        variable vdd
        set frequency 2.44e9
        set period [expr {1.0 / $frequency}]
        set dwell [expr {6 * $period}]
        set points {}
        set t 0.0
        foreach amplitude $amplitudes {
            lappend points [format %.10g $t] $amplitude [format %.10g [expr {$t + $dwell - 1e-12}]] $amplitude
            set t [expr {$t + $dwell}]
        }
        set lines [list \
            "venvelope envelope 0 pwl([join $points { }])" \
            "btonep inp 0 v = 0.5 * v(envelope) * sin(2 * pi * $frequency * time)" \
            "btonen inn 0 v = -0.5 * v(envelope) * sin(2 * pi * $frequency * time)" \
            "voutp outp 0 dc $vdd" \
            "voutn outn 0 dc $vdd"]
        set control [list "tran 2p [format %.10g $t] 0 2p" "wrdata $name.txt v(inp) v(inn) i(voutp)"]
        simulate $name $changes $lines $control 0 15
        set table [::ngspice::read_table [file join $folder $name.txt]]
        set times [::ngspice::column $table time]
        set input [lmap a [::ngspice::column $table v(inp)] b [::ngspice::column $table v(inn)] {expr {$a - $b}}]
        set current [::ngspice::column $table i(voutp)]
        set inputs {}
        set currents {}
        for {set k 1} {$k <= [llength $amplitudes]} {incr k} {
            set end [expr {min($k * $dwell, [lindex $times end])}]
            set start [expr {$end - 5 * $period}]
            lappend inputs [::measure::harmonic $times $input $start $end $frequency]
            lappend currents [::measure::harmonic $times $current $start $end $frequency]
        }
        return [list $inputs $currents]
    }

    # block results as tcl/model.tcl measures them, built from a parameter set
    proc blocks {params} {
        set omega [::model::omega]
        dict with params {}
        set blocks [dict create]
        set input {0.8 -0.1}
        for {set code 0} {$code < 16} {incr code} {
            set share [expr {$code / 15.0}]
            set mixing [expr {$code * (15 - $code) / 15.0}]
            dict set blocks input $code $input
            dict set blocks short $code [::measure::cscale $input [expr {$gm * $share}]]
            dict set blocks input_current $code [::measure::cmul $input [list $gin [expr {$omega * $cin}]]]
            dict set blocks output $code [::measure::cscale [list \
                [expr {$garray + $garray_on * $code + $garray_mid * $mixing}] \
                [expr {$omega * ($carray + $carray_on * $code + $carray_mid * $mixing)}]] 0.5]
            set g $gbank
            set c $cbank
            for {set bit 0} {$bit < 4} {incr bit} {
                if {($code >> $bit) & 1} {
                    set g [expr {$g + [set gbit$bit]}]
                    set c [expr {$c + [set cbit$bit]}]
                }
            }
            dict set blocks bank $code [list [expr {0.5 * $g}] [expr {0.5 * $omega * $c}]]
        }

        # compression of isat tanh(gm v / isat) in steps of 0.02 V about its 1 dB point
        set inputs 0.02
        for {set k 15} {$k <= 60} {incr k} {
            lappend inputs [expr {0.02 * $k}]
        }
        dict set blocks pair_inputs $inputs
        dict set blocks pair_currents [lmap amplitude $inputs {
            expr {$isat * [::model::tanh_fundamental [expr {$gm * $amplitude / $isat}]]}
        }]

        set spiral [::model::cdivide {1 0} [list $rs [expr {$omega * $ls}]]]
        dict set blocks spiral $spiral
        set macro [list 5e-4 [expr {$omega * 0.3e-12}]]
        foreach part [list [::measure::cscale $spiral 0.5] [dict get $blocks output 0] [dict get $blocks bank 0] \
                [list [expr {0.5 * $gfixed}] [expr {0.5 * $omega * $cfixed}]]] {
            set macro [::measure::cadd $macro $part]
        }
        dict set blocks macro $macro
        dict set blocks detector_amplitudes {0.2 0.6}
        dict set blocks detector_readings [list [expr {$kdet * 0.2 + $vdet}] [expr {$kdet * 0.6 + $vdet}]]
        return $blocks
    }

    # a fitted set at the typical corner, rounded
    variable fitted {
        gin 3.29e-4 cin 1.47e-13 gm 0.0157 isat 0.0133
        garray 7.0e-8 garray_on 1.57e-5 garray_mid 4.46e-5 carray 1.16e-13 carray_on 1.74e-15 carray_mid -1.54e-15
        ls 3.50e-9 rs 2.94 gfixed 1.55e-4 cfixed 6.24e-14
        gbank 2.05e-3 cbank 2.43e-13 gbit0 -1.74e-5 gbit1 -3.81e-5 gbit2 -7.63e-5 gbit3 -1.50e-4
        cbit0 2.02e-14 cbit1 4.20e-14 cbit2 8.48e-14 cbit3 1.71e-13 kdet 0.153 vdet -0.0207
    }
}

# tank

test model-resonance-1 {3.5 nH and 1.2 pF a side resonate at 1/(2 pi sqrt(L C)) within 0.1%} -body {
    set expected [::model::test::closed_resonance 3.5e-9 1.2e-12]
    set measured [::model::test::resonance resonance_nominal {} $expected]
    expr {[::model::test::relative $measured $expected] < 1e-3}
} -result 1

test model-resonance-2 {lspread of +6 moves the resonance by 1/sqrt(1.06) within 0.1%} -body {
    set guess [::model::test::closed_resonance 3.5e-9 1.2e-12]
    set nominal [::model::test::resonance resonance_nominal {} $guess]
    set spread [::model::test::resonance resonance_spread {} $guess 6]
    expr {[::model::test::relative [expr {$spread / $nominal}] [expr {1 / sqrt(1.06)}]] < 1e-3}
} -result 1

test model-resonance-3 {lspread of -6 moves it the other way} -body {
    set guess [::model::test::closed_resonance 3.5e-9 1.2e-12]
    set nominal [::model::test::resonance resonance_nominal {} $guess]
    set spread [::model::test::resonance resonance_low {} $guess -6]
    expr {[::model::test::relative [expr {$spread / $nominal}] [expr {1 / sqrt(0.94)}]] < 1e-3}
} -result 1

# Bits of 50, 100, 200 and 400 fF on 0.8 pF shift the resonance by 3 to 20%, so a swapped or lost bit
# misses the closed form by far more than the 1% of the shift allowed.
test model-trim-1 {each trim bit alone shifts the resonance by its own cbit} -body {
    set bits {cbit0 50e-15 cbit1 100e-15 cbit2 200e-15 cbit3 400e-15}
    set changes [dict merge {cfixed 0.8e-12} $bits]
    set open [::model::test::closed_resonance 3.5e-9 0.8e-12]
    set nominal [::model::test::resonance trim_open $changes $open]
    set result {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set added [dict get $bits cbit$bit]
        set expected [::model::test::closed_resonance 3.5e-9 [expr {0.8e-12 + $added}]]
        set measured [::model::test::resonance trim_bit$bit $changes $expected 0 [expr {1 << $bit}]]
        set shift [expr {1 - $measured / $nominal}]
        set closed [expr {1 - sqrt(0.8e-12 / (0.8e-12 + $added))}]
        lappend result [expr {[::model::test::relative $shift $closed] < 0.01}]
    }
    set result
} -result {1 1 1 1}

test model-trim-2 {code 15 closes every bit} -body {
    set changes {cfixed 0.8e-12 cbit0 50e-15 cbit1 100e-15 cbit2 200e-15 cbit3 400e-15}
    set expected [::model::test::closed_resonance 3.5e-9 1.55e-12]
    set measured [::model::test::resonance trim_all $changes $expected 0 15]
    expr {[::model::test::relative $measured $expected] < 1e-3}
} -result 1

# gain

test model-gain-1 {gain at codes 1, 7 and 15 follows code/15 within 0.1%} -body {
    set frequency [::model::test::closed_resonance 3.5e-9 1.2e-12]
    set full [::measure::cabs [dict get [::model::test::gain gain15 {} 15 $frequency] gain]]
    lmap code {1 7} {
        set gain [::measure::cabs [dict get [::model::test::gain gain$code {} $code $frequency] gain]]
        expr {[::model::test::relative [expr {$gain / $full}] [expr {$code / 15.0}]] < 1e-3}
    }
} -result {1 1}

test model-gain-2 {at resonance the gain at code 15 is -2 gm / gfixed within 0.1%} -body {
    set frequency [::model::test::closed_resonance 3.5e-9 1.2e-12]
    lassign [dict get [::model::test::gain gain15 {} 15 $frequency] gain] real imaginary
    list [expr {[::model::test::relative $real -200.0] < 1e-3}] [expr {abs($imaginary) < 0.2}]
} -result {1 1}

test model-gain-3 {the pair inverts: outp falls and outn rises when inp rises} -body {
    set frequency [::model::test::closed_resonance 3.5e-9 1.2e-12]
    set result [::model::test::gain gain15 {} 15 $frequency]
    list [expr {[lindex [dict get $result outp] 0] < -50}] [expr {[lindex [dict get $result outn] 0] > 50}]
} -result {1 1}

test model-gain-4 {code 0 steers nothing to the outputs} -body {
    set frequency [::model::test::closed_resonance 3.5e-9 1.2e-12]
    expr {[::measure::cabs [dict get [::model::test::gain gain0 {} 0 $frequency] gain]] < 1e-6}
} -result 1

test model-gain-5 {en low cuts the gain of code 15 to nothing} -body {
    set frequency [::model::test::closed_resonance 3.5e-9 1.2e-12]
    set on [::measure::cabs [dict get [::model::test::gain gainon {} 15 $frequency] gain]]
    set off [::measure::cabs [dict get [::model::test::gain gainoff {} 15 $frequency 0] gain]]
    list [expr {$on > 1}] [expr {$off < 1e-6 * $on}]
} -result {1 1}

# compression

# The fifth-order term of tanh, 2 x^5 / 15, adds a^4 / 12 to the fundamental's gain 1 - a^2 / 4, and
# moves the 1 dB point from 0.6595 to 0.7266. The series alternates with falling terms, so the exact
# point lies between the two: above the closed form by less than 0.0670.
test model-p1db-1 {the 1 dB point of tanh lies within the fifth-order term of 2 sqrt(1 - 10^(-1/20))} -body {
    set third [expr {2 * sqrt(1 - 10 ** (-1 / 20.0))}]
    set ratio [expr {10 ** (-1 / 20.0)}]
    set fifth [expr {sqrt(6 * (0.25 - sqrt(0.0625 - (1 - $ratio) / 3.0)))}]
    set point [::model::tanh_p1db]
    list [format %.4f $third] [format %.4f $fifth] [expr {$point > $third && $point < $fifth}]
} -result {0.6595 0.7266 1}

test model-p1db-2 {the 1 dB point of tanh by quadrature is 0.7127} -body {
    format %.4f [::model::tanh_p1db]
} -result 0.7127

test model-p1db-3 {a stepped tone through the model compresses 1 dB at tanh_p1db isat / gm within 2%} -body {
    set amplitudes {0.02 0.20 0.24 0.28 0.30 0.32 0.34 0.36 0.38 0.40 0.44}
    lassign [::model::test::compression compression {gm 0.01 isat 0.005} $amplitudes] inputs currents
    lassign [::measure::p1db_point $inputs $currents] input
    expr {[::model::test::relative $input [expr {[::model::tanh_p1db] * 0.005 / 0.01}]] < 0.02}
} -result 1

test model-p1db-4 {twice isat moves the 1 dB point with it} -body {
    set amplitudes {0.04 0.40 0.48 0.56 0.60 0.64 0.68 0.72 0.76 0.80 0.88}
    lassign [::model::test::compression compression_wide {gm 0.01 isat 0.01} $amplitudes] inputs currents
    lassign [::measure::p1db_point $inputs $currents] input
    expr {[::model::test::relative $input [expr {[::model::tanh_p1db] * 0.01 / 0.01}]] < 0.02}
} -result 1

# fitting helpers

test model-least-squares-1 {a quadratic sampled at six points gives its coefficients back} -body {
    set rows {}
    set ys {}
    foreach x {0 1 2 3 4 5} {
        lappend rows [list 1.0 $x [expr {$x * $x}]]
        lappend ys [expr {2.0 + 3.0 * $x - 0.5 * $x * $x}]
    }
    lmap value [::model::least_squares $rows $ys] {format %.9f $value}
} -result {2.000000000 3.000000000 -0.500000000}

test model-least-squares-2 {scattered points give the line of least squares} -body {
    lmap value [::model::least_squares {{1 0} {1 1} {1 2}} {0 2 1}] {format %.9f $value}
} -result {0.500000000 0.500000000}

test model-least-squares-3 {two equal columns are singular and fail} -body {
    ::model::least_squares {{1 1} {2 2} {3 3}} {1 2 3}
} -returnCodes error -match glob -result {*singular*}

test model-least-squares-4 {more coefficients than rows fail} -body {
    ::model::least_squares {{1 2 3} {4 5 6}} {1 2}
} -returnCodes error -match glob -result {*needs as many rows*}

test model-least-squares-5 {one value short fails} -body {
    ::model::least_squares {{1 0} {1 1} {1 2}} {0 2}
} -returnCodes error -match glob -result {*one value a row*}

test model-cdivide-1 {(1 + 2j) / (3 - 4j) is -0.2 + 0.4j} -body {
    lmap value [::model::cdivide {1.0 2.0} {3.0 -4.0}] {format %.9f $value}
} -result {-0.200000000 0.400000000}

test model-cdivide-2 {the reverse quotient is its reciprocal, -1 - 2j} -body {
    lmap value [::model::cdivide {3.0 -4.0} {1.0 2.0}] {format %.9f $value}
} -result {-1.000000000 -2.000000000}

test model-cdivide-4 {parts written as integers divide as reals} -body {
    lmap value [::model::cdivide {1 2} {3 -4}] {format %.9f $value}
} -result {-0.200000000 0.400000000}

test model-cdivide-3 {division by zero fails} -body {
    ::model::cdivide {1 2} {0 0}
} -returnCodes error -match glob -result {*zero*}

# parameter checks

test model-check-1 {a whole set passes} -body {
    expr {[::model::check $::model::test::base] eq $::model::test::base}
} -result 1

test model-check-2 {a missing parameter fails} -body {
    ::model::check [dict remove $::model::test::base cbit2]
} -returnCodes error -result {model parameter cbit2 is missing}

test model-check-3 {an unknown parameter fails} -body {
    ::model::check [dict merge $::model::test::base {lbond 1e-9}]
} -returnCodes error -result {unknown model parameter lbond}

test model-check-4 {a garbled parameter fails} -body {
    ::model::check [dict merge $::model::test::base {gfixed 1e-4x}]
} -returnCodes error -match glob -result {model parameter gfixed is not a number*}

test model-check-5 {a negative ls fails} -body {
    ::model::check [dict merge $::model::test::base {ls -3.5e-9}]
} -returnCodes error -match glob -result {model parameter ls must be positive*}

test model-write-1 {write_top refuses each bad set and leaves no file} -body {
    set base $::model::test::base
    set path [file join $::model::test::folder refused.sp]
    set result {}
    foreach params [list [dict remove $base cbit2] [dict merge $base {lbond 1e-9}] \
            [dict merge $base {gfixed 1e-4x}] [dict merge $base {ls -3.5e-9}]] {
        file delete $path
        lappend result [catch {::model::write_top $path $params}] [file exists $path]
    }
    set result
} -result {1 0 1 0 1 0 1 0}

test model-write-2 {write_top writes the card and a subcircuit with the macro's ports} -body {
    set path [::model::write_top [file join $::model::test::folder written.sp] $::model::test::base]
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [regexp -line {^\+ ls=3.5e-09$} $text] \
        [regexp -line {^\.subckt wetcoil vdd gnd inp inn outp outn iref gain0 gain1 gain2 gain3 trim0 trim1 trim2 trim3 en det detref$} $text]
} -result {1 1}

# fit

test model-fit-1 {a fit of block results built from known parameters returns them within 1%} -body {
    set params [::model::fit [::model::test::blocks $::model::test::fitted]]
    set misses {}
    dict for {name value} $::model::test::fitted {
        if {[::model::test::relative [dict get $params $name] $value] > 0.01} {
            lappend misses "$name [dict get $params $name] against $value"
        }
    }
    set misses
} -result {}

test model-fit-2 {a fit with the bank's bit 2 missing fails} -body {
    set blocks [::model::test::blocks $::model::test::fitted]
    dict unset blocks bank 4
    ::model::fit $blocks
} -returnCodes error -result {the block results hold no 'bank 4'}

test model-fit-3 {a fit without detector readings fails} -body {
    ::model::fit [dict remove [::model::test::blocks $::model::test::fitted] detector_readings]
} -returnCodes error -result {the block results hold no 'detector_readings'}

test model-fit-4 {a fit with a garbled or half complex value fails, wherever it is} -body {
    set result {}
    foreach key {{short 15} {input 15} {input_current 15} {output 7} {bank 0} {bank 8} {spiral} {macro}} {
        foreach value {{0.1x 0.2} {0.1}} {
            set blocks [::model::test::blocks $::model::test::fitted]
            dict set blocks {*}$key $value
            lappend result [catch {::model::fit $blocks}]
        }
    }
    lsort -unique $result
} -result 1

test model-fit-5 {a fit with a garbled compression current fails} -body {
    set blocks [::model::test::blocks $::model::test::fitted]
    dict set blocks pair_currents [lreplace [dict get $blocks pair_currents] 3 3 garbled]
    ::model::fit $blocks
} -returnCodes error -match glob -result {*not a number: 'garbled'*}

test model-osdi-1 {without the compiled model a simulation fails} -body {
    set saved $::model::test::osdi
    set ::model::test::osdi [file join $::model::test::folder nothing.osdi]
    set code [catch {::model::test::resonance missing {} 2.4e9} message]
    set ::model::test::osdi $saved
    list $code [string match "no compiled model *nothing.osdi*" $message]
} -result {1 1}

# trim range and fixed capacitance

test model-range-1 {the fixed capacitance adds the array at code 15, the bank at code 0 and 0.6 pF of load} -body {
    set params [dict merge $::model::test::base {cfixed 100e-15 carray 50e-15 carray_on 2e-15 cbank 200e-15}]
    format %.4g [expr {1e15 * [::model::fixed_capacitance $params]}]
} -result 980

test model-range-2 {a tank that resonates at 2.44 GHz at code 0 gives no spread, and code 15 a negative one} -body {
    set omega [::model::omega]
    set capacitance [expr {1.0 / ($omega * $omega * 3.5e-9)}]
    set params [dict merge $::model::test::base [list cfixed [expr {$capacitance - 0.6e-12}] \
        cbit0 10e-15 cbit1 20e-15 cbit2 40e-15 cbit3 80e-15]]
    set expected [expr {100.0 * ($capacitance / ($capacitance + 150e-15) - 1)}]
    list [format %.3f [::model::spread_for_code $params 0]] \
        [expr {abs([::model::spread_for_code $params 15] - $expected) < 1e-9}] \
        [expr {[::model::spread_for_code $params 1] > [::model::spread_for_code $params 2]}]
} -result {0.000 1 1}

test model-range-3 {a trim code out of range or garbled fails} -body {
    list [catch {::model::spread_for_code $::model::test::base 16}] \
        [catch {::model::spread_for_code $::model::test::base x}] \
        [catch {::model::spread_for_code [dict remove $::model::test::base cbit3] 8}]
} -result {1 1 1}

test model-fit-6 {a complex value with a third part fails} -body {
    set blocks [::model::test::blocks $::model::test::fitted]
    dict set blocks spiral {0.001 -0.018 0.5}
    ::model::fit $blocks
} -returnCodes error -match glob -result {*not a complex pair*}

# stepped envelopes of the compression and detector decks

test model-steps-1 {each amplitude is held for a dwell and reached one edge after it} -body {
    ::bench::amplitude_steps {0.1 0.2 0.4} 5e-9 1e-9
} -result {0 0.1 5e-09 0.1 6e-09 0.2 1e-08 0.2 1.1e-08 0.4}

test model-steps-2 {an edge as long as the dwell, or a garbled amplitude, fails} -body {
    list [catch {::bench::amplitude_steps {0.1 0.2} 5e-9 5e-9}] [catch {::bench::amplitude_steps {0.1 x} 5e-9 1e-9}]
} -result {1 1}
