namespace eval ::model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable frequency 2.44e9
    # differential source peak amplitudes of the pair's compression sweep
    variable pair_amplitudes {0.02 0.1 0.2 0.3 0.4 0.5 0.6 0.8 1.0}
    # differential peak amplitudes at the detector's inputs
    variable detector_amplitudes {0.2 0.6}
    variable dwell 4.918e-9
    # every parameter of the model card, in the order it is written
    variable parameters {
        gin cin gm isat garray garray_on garray_mid carray carray_on carray_mid ls rs gfixed cfixed
        gbank cbank gbit0 gbit1 gbit2 gbit3 cbit0 cbit1 cbit2 cbit3 kdet vdet
    }
    # those that must be positive, where the model's own range also holds them
    variable positive {gm isat ls}
    variable not_negative {gin cin garray carray rs gfixed cfixed gbank cbank}
}

proc ::model::omega {} {
    variable frequency
    return [expr {2.0 * acos(-1) * $frequency}]
}

# supply and a reference current from a pmos mirror, as in the macro's own bench
proc ::model::bias_lines {vdd} {
    return [join [list \
        "vsupply vdd 0 dc $vdd" \
        "xrefdiode refgate refgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2" \
        "xrefout iref refgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2" \
        "irefsink refgate 0 dc 100u" \
        "xbias iref vdd sleep vbn vcas vlow vmid vdetb vdd 0 wetcoil_bias"] \n]
}

proc ::model::code_sources {bus} {
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "v$bus$bit ${bus}_drive$bit 0 dc 0"
        lappend lines "r$bus$bit ${bus}_drive$bit $bus$bit 100"
    }
    return [join $lines \n]
}

# echo lines of the real and imaginary parts of a vector expression at the one ac point
proc ::model::echo_complex {key expression} {
    return [list \
        "let result_re = real($expression)" \
        "let result_im = imag($expression)" \
        "echo \"result ${key}_re \$&result_re\"" \
        "echo \"result ${key}_im \$&result_im\""]
}

proc ::model::need_complex {results key} {
    return [list [::bench::need $results ${key}_re] [::bench::need $results ${key}_im]]
}

# pair and steering array with the outputs held at vdd: short-circuit current and input current at
# every gain code, the array's output admittance at every code, and the pair's compression at code 15
proc ::model::array_deck {context} {
    variable frequency
    variable pair_amplitudes
    variable dwell
    set vdd [dict get $context vdd]
    set lines [list [::ngspice::preamble $context "wetcoil model blocks, pair and steering array"]]
    lappend lines [bias_lines $vdd]
    lappend lines "xinput inp inn gatep gaten vbn sleep 0 wetcoil_input"
    lappend lines "xcore xp xn gatep gaten 0 wetcoil_core"
    lappend lines "xsteer outp outn vdd xp xn on0 on1 on2 on3 dump0 dump1 dump2 dump3 0 wetcoil_steer"
    lappend lines "xdrive gain0 gain1 gain2 gain3 on0 on1 on2 on3 dump0 dump1 dump2 dump3 vcas vlow sleep vdd 0 wetcoil_steer_drive"
    lappend lines [code_sources gain]

    # the tone of the compression sweep rides on the ac sources, which carry no transient part
    set period [expr {1.0 / $frequency}]
    set points [::bench::amplitude_steps $pair_amplitudes $dwell $period]
    lappend lines "venvelope envelope 0 pwl([join $points { }])"
    lappend lines "btonep tonep 0 v = 0.5 * v(envelope) * sin(2 * pi * $frequency * time)"
    lappend lines "btonen tonen 0 v = -0.5 * v(envelope) * sin(2 * pi * $frequency * time)"
    lappend lines "vinp sourcep tonep dc 0 ac 0.5"
    lappend lines "vinn sourcen tonen dc 0 ac 0.5 180"
    lappend lines "rsourcep sourcep inp 50"
    lappend lines "rsourcen sourcen inn 50"
    lappend lines "voutp outp 0 dc $vdd ac 0"
    lappend lines "voutn outn 0 dc $vdd ac 0 180"

    lappend lines {*}[::ngspice::control]
    for {set code 0} {$code < 16} {incr code} {
        lappend lines {*}[::bench::code_lines gain $code $vdd]

        # input driven, outputs shorted
        lappend lines "alter vinp acmag = 0.5" "alter vinn acmag = 0.5"
        lappend lines "alter voutp acmag = 0" "alter voutn acmag = 0"
        lappend lines "ac lin 1 $frequency $frequency"
        lappend lines {*}[echo_complex "short $code" "-i(voutp)"]
        lappend lines {*}[echo_complex "input $code" "v(inp) - v(inn)"]
        lappend lines {*}[echo_complex "input_current $code" "(v(sourcep) - v(inp)) / 50"]
        lappend lines "destroy all"

        # input quiet, outputs driven
        lappend lines "alter vinp acmag = 0" "alter vinn acmag = 0"
        lappend lines "alter voutp acmag = 0.5" "alter voutn acmag = 0.5"
        lappend lines "ac lin 1 $frequency $frequency"
        lappend lines {*}[echo_complex "output $code" "-i(voutp) / (v(outp) - v(outn))"]
        lappend lines "destroy all"
    }
    lappend lines {*}[::bench::code_lines gain 15 $vdd]
    set stop [format %.10g [expr {[llength $pair_amplitudes] * $dwell}]]
    lappend lines "tran 5p $stop 0 5p"
    lappend lines "wrdata pair.txt v(inp) v(inn) i(voutp)"
    lappend lines ".endc"
    return [join $lines \n]
}

proc ::model::array_blocks {context} {
    variable pair_amplitudes
    variable dwell
    variable frequency
    set results [::bench::results [::ngspice::run $context model_array [array_deck $context]]]
    set blocks [dict create]
    for {set code 0} {$code < 16} {incr code} {
        foreach key {short input input_current output} {
            dict set blocks $key $code [need_complex $results "$key $code"]
        }
    }

    # fundamental of the pin voltage and the output current over the last five periods of each step
    set table [::ngspice::read_table [file join [dict get $context dir] pair.txt]]
    set times [::ngspice::column $table time]
    set input [lmap a [::ngspice::column $table v(inp)] b [::ngspice::column $table v(inn)] {expr {$a - $b}}]
    set current [::ngspice::column $table i(voutp)]
    set inputs {}
    set currents {}
    for {set k 0} {$k < [llength $pair_amplitudes]} {incr k} {
        set end [expr {min(($k + 1) * $dwell, [lindex $times end])}]
        set start [expr {$end - 5.0 / $frequency}]
        lappend inputs [::measure::harmonic $times $input $start $end $frequency]
        lappend currents [::measure::harmonic $times $current $start $end $frequency]
    }
    dict set blocks pair_inputs $inputs
    dict set blocks pair_currents $currents
    return $blocks
}

# bank with its switches and tank load between the outputs, held at vdd, at every trim code
proc ::model::bank_deck {context} {
    variable frequency
    set vdd [dict get $context vdd]
    set lines [list [::ngspice::preamble $context "wetcoil model blocks, trim bank"]]
    lappend lines [bias_lines $vdd]
    lappend lines "xtrim outp outn trim0 trim1 trim2 trim3 ap0 an0 ap1 an1 ap2 an2 ap3 an3 sw0 sw1 sw2 sw3 vmid vdd 0 wetcoil_trim"
    lappend lines "xswitch ap0 an0 ap1 an1 ap2 an2 ap3 an3 sw0 sw1 sw2 sw3 0 wetcoil_trim_switch"
    lappend lines [code_sources trim]
    lappend lines "voutp outp 0 dc $vdd ac 0.5"
    lappend lines "voutn outn 0 dc $vdd ac 0.5 180"
    lappend lines {*}[::ngspice::control]
    for {set code 0} {$code < 16} {incr code} {
        lappend lines {*}[::bench::code_lines trim $code $vdd]
        lappend lines "ac lin 1 $frequency $frequency"
        lappend lines {*}[echo_complex "bank $code" "-i(voutp) / (v(outp) - v(outn))"]
        lappend lines "destroy all"
    }
    lappend lines ".endc"
    return [join $lines \n]
}

proc ::model::bank_blocks {context} {
    set results [::bench::results [::ngspice::run $context model_bank [bank_deck $context]]]
    set blocks [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set blocks bank $code [need_complex $results "bank $code"]
    }
    return $blocks
}

# spiral series branch at nominal inductance, its far end and substrate at ac ground
proc ::model::spiral_deck {context} {
    variable frequency
    set lines [list [::ngspice::preamble $context "wetcoil model blocks, spiral"]]
    lappend lines "xspiral near far sub wetcoil_spiral lspread=0"
    lappend lines "vnear near 0 dc 0"
    lappend lines "vfar far 0 dc 0 ac 1"
    lappend lines "vsub sub 0 dc 0"
    lappend lines {*}[::ngspice::control]
    lappend lines "ac lin 1 $frequency $frequency"
    lappend lines {*}[echo_complex "spiral" "i(vnear) / v(far)"]
    lappend lines ".endc"
    return [join $lines \n]
}

proc ::model::spiral_blocks {context} {
    set results [::bench::results [::ngspice::run $context model_spiral [spiral_deck $context]]]
    return [dict create spiral [need_complex $results spiral]]
}

# the whole macro at gain code 0 and trim code 0 in its bench, a current driven into the outputs
proc ::model::macro_deck {context} {
    variable frequency
    set vdd [dict get $context vdd]
    set nominal [dict replace $context lspread 0]
    set lines [list [::ngspice::preamble $nominal "wetcoil model blocks, macro outputs"]]
    lappend lines [::ngspice::harness -gain 0 -trim 0 -source {"dc 0" "dc 0"} -vdd $vdd]
    lappend lines "idrivep 0 outp dc 0 ac 1"
    lappend lines "idriven 0 outn dc 0 ac 1 180"
    lappend lines {*}[::ngspice::control]
    lappend lines "ac lin 1 $frequency $frequency"
    lappend lines {*}[echo_complex "macro" "1 / (v(outp) - v(outn))"]
    lappend lines ".endc"
    return [join $lines \n]
}

proc ::model::macro_blocks {context} {
    set results [::bench::results [::ngspice::run $context model_macro [macro_deck $context]]]
    return [dict create macro [need_complex $results macro]]
}

# detector fed with two amplitudes at 2.44 GHz about vdd, loaded as in the macro's bench
proc ::model::detector_deck {context} {
    variable frequency
    variable detector_amplitudes
    set vdd [dict get $context vdd]
    set dwell 15e-9
    set lines [list [::ngspice::preamble $context "wetcoil model blocks, detector"]]
    lappend lines [bias_lines $vdd]
    lappend lines "xdet outp outn det detref vdetb sleep vdd 0 wetcoil_detector"
    set points [::bench::amplitude_steps $detector_amplitudes $dwell [expr {1.0 / $frequency}]]
    lappend lines "venvelope envelope 0 pwl([join $points { }])"
    lappend lines "boutp outp 0 v = $vdd + 0.5 * v(envelope) * sin(2 * pi * $frequency * time)"
    lappend lines "boutn outn 0 v = $vdd - 0.5 * v(envelope) * sin(2 * pi * $frequency * time)"
    foreach pin {det detref} {
        lappend lines "c$pin $pin 0 2p"
        lappend lines "r$pin $pin 0 100k"
    }
    lappend lines {*}[::ngspice::control]
    set stop [format %.10g [expr {[llength $detector_amplitudes] * $dwell}]]
    lappend lines "tran 20p $stop 0 20p"
    lappend lines "wrdata detector.txt v(det) v(detref)"
    lappend lines ".endc"
    return [join $lines \n]
}

proc ::model::detector_blocks {context} {
    variable frequency
    variable detector_amplitudes
    ::ngspice::run $context model_detector [detector_deck $context]
    set table [::ngspice::read_table [file join [dict get $context dir] detector.txt]]
    set times [::ngspice::column $table time]
    set reading [lmap a [::ngspice::column $table v(det)] b [::ngspice::column $table v(detref)] {expr {$a - $b}}]
    set readings {}
    for {set k 0} {$k < [llength $detector_amplitudes]} {incr k} {
        set end [expr {min(($k + 1) * 15e-9, [lindex $times end])}]
        lappend readings [::measure::window_average $times $reading [expr {$end - 5.0 / $frequency}] $end]
    }
    return [dict create detector_amplitudes $detector_amplitudes detector_readings $readings]
}

# every block simulation at the context's corner, each in its own deck
proc ::model::simulate {context} {
    set blocks [dict create]
    foreach part {array bank spiral macro detector} {
        set blocks [dict merge $blocks [${part}_blocks $context]]
    }
    return $blocks
}

# a complex block result as {re im}, or a list of numbers for the sweeps
proc ::model::block {blocks args} {
    if {![dict exists $blocks {*}$args]} {
        error "the block results hold no '[join $args { }]'"
    }
    set value [dict get $blocks {*}$args]
    if {[lindex $args 0] in {pair_inputs pair_currents detector_amplitudes detector_readings}} {
        return [::measure::numbers $value "block result '[join $args { }]'"]
    }
    return [::measure::complex $value "block result '[join $args { }]'"]
}

proc ::model::cdivide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {double($br) * $br + double($bi) * $bi}]
    if {$norm == 0} {
        error "division by a zero complex number"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

# least-squares coefficients of y against the columns of each row, by the normal equations
proc ::model::least_squares {rows ys} {
    set count [llength $rows]
    if {$count != [llength $ys]} {
        error "a fit needs one value a row, given $count rows and [llength $ys] values"
    }
    set size [llength [lindex $rows 0]]
    if {$count < $size} {
        error "a fit of $size coefficients needs as many rows, given $count"
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set normal($i,$j) 0.0
        }
    }
    foreach row $rows y $ys {
        if {[llength $row] != $size} {
            error "fit rows differ in length"
        }
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
            set normal($i,$size) [expr {$normal($i,$size) + [lindex $row $i] * $y}]
        }
    }

    # gaussian elimination with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs($normal($i,$k)) > abs($normal($pivot,$k))} {
                set pivot $i
            }
        }
        if {$normal($pivot,$k) == 0} {
            error "the fit is singular, its columns are not independent"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $normal($k,$j)
            set normal($k,$j) $normal($pivot,$j)
            set normal($pivot,$j) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {$normal($i,$k) / $normal($k,$k)}]
            for {set j $k} {$j <= $size} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) - $factor * $normal($k,$j)}]
            }
        }
    }
    set coefficients [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum $normal($i,$size)
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - $normal($i,$j) * [lindex $coefficients $j]}]
        }
        lset coefficients $i [expr {$sum / $normal($i,$i)}]
    }
    return $coefficients
}

# input amplitude of the 1 dB point of isat tanh(gm v / isat), in units of isat / gm
proc ::model::tanh_p1db {} {
    # fundamental of tanh(x sin t) by the midpoint rule, then bisection on its fall of 1 dB
    set target [expr {10 ** (-1 / 20.0)}]
    set low 0.1
    set high 3.0
    for {set i 0} {$i < 60} {incr i} {
        set x [expr {0.5 * ($low + $high)}]
        if {[tanh_fundamental $x] / $x > $target} {
            set low $x
        } else {
            set high $x
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc ::model::tanh_fundamental {x} {
    set steps 2000
    set sum 0.0
    set pi [expr {acos(-1)}]
    for {set k 0} {$k < $steps} {incr k} {
        set t [expr {($k + 0.5) * $pi / $steps}]
        set sum [expr {$sum + tanh($x * sin($t)) * sin($t)}]
    }
    return [expr {2.0 / $steps * $sum}]
}

# model parameters a side from the block results: the differential admittances are doubled
proc ::model::fit {blocks} {
    set omega [omega]
    set params [dict create]

    # pair, from the short-circuit current at code 15
    set gm [expr {[::measure::cabs [block $blocks short 15]] / [::measure::cabs [block $blocks input 15]]}]
    dict set params gm $gm
    set admittance [cdivide [block $blocks input_current 15] [block $blocks input 15]]
    dict set params gin [lindex $admittance 0]
    dict set params cin [expr {[lindex $admittance 1] / $omega}]
    lassign [::measure::p1db_point [block $blocks pair_inputs] [block $blocks pair_currents]] input_p1db
    dict set params isat [expr {$gm * $input_p1db / [tanh_p1db]}]

    # array, against the code and code (15 - code) / 15
    set rows {}
    set conductances {}
    set capacitances {}
    for {set code 0} {$code < 16} {incr code} {
        lassign [::measure::cscale [block $blocks output $code] 2] g b
        lappend rows [list 1.0 $code [expr {$code * (15 - $code) / 15.0}]]
        lappend conductances $g
        lappend capacitances [expr {$b / $omega}]
    }
    lassign [least_squares $rows $conductances] g0 on mid
    dict set params garray $g0
    dict set params garray_on $on
    dict set params garray_mid $mid
    lassign [least_squares $rows $capacitances] c0 on mid
    dict set params carray $c0
    dict set params carray_on $on
    dict set params carray_mid $mid

    # bank, code 0 and the change of each bit alone
    lassign [::measure::cscale [block $blocks bank 0] 2] g0 b0
    dict set params gbank $g0
    dict set params cbank [expr {$b0 / $omega}]
    for {set bit 0} {$bit < 4} {incr bit} {
        lassign [::measure::cscale [block $blocks bank [expr {1 << $bit}]] 2] g b
        dict set params gbit$bit [expr {$g - $g0}]
        dict set params cbit$bit [expr {($b - $b0) / $omega}]
    }

    # spiral series branch
    lassign [cdivide {1 0} [block $blocks spiral]] rs reactance
    dict set params rs $rs
    dict set params ls [expr {$reactance / $omega}]

    # fixed part: the macro's outputs at codes 0 and 0, less the bench load, the spiral, the array and the bank
    set rest [csub_all [block $blocks macro] \
        [list 5e-4 [expr {$omega * 0.3e-12}]] \
        [::measure::cscale [block $blocks spiral] 0.5] \
        [block $blocks output 0] \
        [block $blocks bank 0]]
    lassign [::measure::cscale $rest 2] g b
    dict set params gfixed $g
    dict set params cfixed [expr {$b / $omega}]

    # detector reading against peak amplitude
    set amplitudes [block $blocks detector_amplitudes]
    set readings [block $blocks detector_readings]
    if {[llength $amplitudes] != 2 || [llength $readings] != 2} {
        error "the detector fit takes two amplitudes and two readings, given [llength $amplitudes] and [llength $readings]"
    }
    lassign $amplitudes a1 a2
    lassign $readings r1 r2
    set slope [expr {($r2 - $r1) / ($a2 - $a1)}]
    dict set params kdet $slope
    dict set params vdet [expr {$r1 - $slope * $a1}]

    check $params
    return $params
}

proc ::model::csub_all {first args} {
    foreach value $args {
        set first [::measure::csub $first $value]
    }
    return $first
}

proc ::model::check {params} {
    variable parameters
    variable positive
    variable not_negative
    foreach name $parameters {
        if {![dict exists $params $name]} {
            error "model parameter $name is missing"
        }
        ::measure::number [dict get $params $name] "model parameter $name"
    }
    foreach name [dict keys $params] {
        if {$name ni $parameters} {
            error "unknown model parameter $name"
        }
    }
    foreach name $positive {
        if {[dict get $params $name] <= 0} {
            error "model parameter $name must be positive, fitted [dict get $params $name]"
        }
    }
    foreach name $not_negative {
        if {[dict get $params $name] < 0} {
            error "model parameter $name must not be negative, fitted [dict get $params $name]"
        }
    }
    return $params
}

# the model as the macro's subcircuit, with the fitted card, written to path
proc ::model::write_top {path params} {
    variable parameters
    check $params
    set card [list ".model wetcoil_va wetcoil_model"]
    foreach name $parameters {
        lappend card "+ $name=[format %.8g [dict get $params $name]]"
    }
    set lines [list "* wetcoil model with fitted parameters, written by the model bench"]
    lappend lines {*}$card
    lappend lines ".subckt wetcoil vdd gnd inp inn outp outn iref gain0 gain1 gain2 gain3 trim0 trim1 trim2 trim3 en det detref"
    lappend lines "+ lspread=0"
    lappend lines "nmodel vdd gnd inp inn outp outn gain0 gain1 gain2 gain3 trim0 trim1 trim2 trim3 en det detref wetcoil_va"
    lappend lines "+ lspread={lspread}"
    # the reference mirror of the bench needs a load on iref
    lappend lines "riref iref gnd 5k"
    lappend lines ".ends"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# a context whose decks instantiate the model in place of the transistors
proc ::model::context {context params {name model_top.sp}} {
    set path [write_top [file join [dict get $context dir] $name] $params]
    dict set context top $path
    return $context
}

proc ::model::report {params} {
    variable parameters
    foreach name $parameters {
        puts "parameter $name [format %.6g [dict get $params $name]]"
    }
}

# capacitance a side at gain code 15 and trim code 0, with the class-E load of 0.6 pF a side
proc ::model::fixed_capacitance {params} {
    check $params
    return [expr {[dict get $params cfixed] + [dict get $params carray] \
        + 15 * [dict get $params carray_on] + [dict get $params cbank] + 2 * 0.3e-12}]
}

# inductance spread in percent at which the tank resonates at 2.44 GHz with the bank at a trim code
proc ::model::spread_for_code {params code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "trim code must be 0 to 15, not '$code'"
    }
    set capacitance [fixed_capacitance $params]
    for {set bit 0} {$bit < 4} {incr bit} {
        if {($code >> $bit) & 1} {
            set capacitance [expr {$capacitance + [dict get $params cbit$bit]}]
        }
    }
    set omega [omega]
    set inductance [expr {1.0 / ($omega * $omega * $capacitance)}]
    return [expr {100.0 * ($inductance / [dict get $params ls] - 1)}]
}

