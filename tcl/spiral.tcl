namespace eval ::spiral {
    variable pi [expr {acos(-1.0)}]
    variable mu0 [expr {4e-7 * acos(-1.0)}]
    variable eps0 8.854e-12

    # TopMetal2 sheet resistance (RSTM2) and its temperature coefficient
    # (TC1RSTM2) are from the SG13G2 Process Specification, section 2.13, at
    # 27 C. The thickness (TTM2) is from section 2.16. The kit's parasitic
    # extraction stack (libs.tech/parasitics/itf) gives the same 3.0 um and
    # 11 mohm/sq.
    variable sheet_resistance 0.011
    variable metal_thickness 3e-6
    variable resistance_tc 3.8e-3
    variable nominal_temperature 27.0

    # Oxide under TopMetal2 is the sum of the dielectric layers below it in the
    # kit's extraction stack, because section 2.17 lists no TopMetal2 to
    # substrate capacitance.
    variable oxide_thickness 11.23e-6
    variable oxide_permittivity 4.1

    # underpass on TopMetal1 (TILTM2, section 2.16)
    variable underpass_oxide 2.8e-6

    # substrate (RSBLK, 50 ohm cm, section 2.13)
    variable substrate_resistivity 0.5
    variable silicon_permittivity 11.9

    # The default space is the TopMetal2 minimum (TM2.b of the SG13G2 Layout
    # Rules), which holds inside the inductor marker where TM2.bR is not checked.
    variable defaults {-s 2u -t 3u -f 2.44g -temp 27 -lscale 1}
    variable required {-n -w -d}

    # Ranges of the options, low and high as typed, and the unit. A value outside fails, so that a
    # missing suffix (-f 2.44 read as 2.44 Hz, -w 15 as 15 m) gives no model.
    variable ranges {
        -n      {1 20 turns}
        -w      {0.1u 100u m}
        -d      {10u 1m m}
        -s      {0.1u 100u m}
        -t      {0.1u 100u m}
        -f      {100meg 20g Hz}
        -temp   {-55 150 C}
        -lscale {0.5 2 {}}
    }

    # TM2.a and TM2.b, SG13G2 Layout Rules, section 5.25 (TopMetal2)
    variable minimum_width 2e-6
    variable minimum_space 2e-6
}

# A number with SPICE's scale letters, then optionally the unit's own letters (15um, 2.44GHz).
# SPICE ignores any letters after the scale, but here only the unit is taken, so that 15xx fails.
proc ::spiral::parse_number {text {unit ""}} {
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)(meg|[tgkmunpf])?}
    if {$unit ne ""} {
        append pattern "(?:$unit)?"
    }
    append pattern $
    if {![regexp -nocase $pattern $text -> mantissa suffix]} {
        set letters "scale letters f p n u m k meg g t"
        if {$unit ne ""} {
            append letters ", then $unit"
        }
        error "not a number: \"$text\" ($letters)"
    }
    set scale [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} \
        [string tolower $suffix]]
    return [expr {double($mantissa) * $scale}]
}

# a value with an SI prefix for metres and hertz
proc ::spiral::quantity {value unit} {
    set prefixes [dict create m {1 1 "" 1e-3 1e-3 m 1e-7 1e-6 u 0 1e-9 n} Hz {1e9 1e9 G 1e6 1e6 M 1e3 1e3 k 0 1 ""}]
    if {![dict exists $prefixes $unit] || $value == 0} {
        return [string trim "[format %g $value] $unit"]
    }
    foreach {from scale prefix} [dict get $prefixes $unit] {
        if {abs($value) >= $from * 0.9999999} break
    }
    return "[format %g [expr {$value / $scale}]] $prefix$unit"
}

# the unit letters that a value of the option may carry after its scale
proc ::spiral::unit {option} {
    variable ranges
    set unit [lindex [dict get $ranges $option] 2]
    if {$unit in {m Hz}} {
        return $unit
    }
    return ""
}

proc ::spiral::check_range {option text value} {
    variable ranges
    lassign [dict get $ranges $option] low high unit
    set lowest [parse_number $low]
    set highest [parse_number $high]
    if {$unit in {m Hz}} {
        set range "[quantity $lowest $unit] to [quantity $highest $unit]"
    } else {
        set range [string trim "[format %g $lowest] to [format %g $highest] $unit"]
    }

    # a relative slack of 1e-9 keeps an edge typed with another suffix (100n for 0.1u) inside
    set slack [expr {1e-9 * max(abs($lowest), abs($highest))}]
    if {$value < $lowest - $slack || $value > $highest + $slack} {
        error "option $option \"$text\" reads as [quantity $value $unit], outside $range"
    }
}

proc ::spiral::parse_options {arguments} {
    variable defaults
    variable required
    variable ranges

    set known [dict keys $ranges]
    set given [dict create]
    set typed [dict create]
    set index 0
    while {$index < [llength $arguments]} {
        set option [lindex $arguments $index]
        if {$option ni $known} {
            error "unknown option \"$option\" (known: [join $known {, }])"
        }
        set text [lindex $arguments [expr {$index + 1}]]
        if {$index + 1 >= [llength $arguments] || $text in $known} {
            error "option $option needs a value"
        }
        if {[dict exists $typed $option]} {
            error "option $option is given twice (\"[dict get $typed $option]\" and \"$text\")"
        }
        if {[catch {parse_number $text [unit $option]} value]} {
            error "option $option: $value"
        }
        check_range $option $text $value
        dict set given $option $value
        dict set typed $option $text
        incr index 2
    }

    foreach option $required {
        if {![dict exists $given $option]} {
            error "option $option is required"
        }
    }
    set options [dict create]
    dict for {option text} $defaults {
        dict set options $option [parse_number $text]
    }
    set options [dict merge $options $given]

    set n [dict get $options -n]
    set w [dict get $options -w]
    set s [dict get $options -s]
    set inner [expr {[dict get $options -d] - 2 * $n * $w - 2 * ($n - 1) * $s}]
    if {$inner <= 0} {
        error [format "inner diameter %.4g um is not positive (-d too small for -n, -w and -s)" \
            [expr {$inner * 1e6}]]
    }
    return $options
}

# turn lengths on the outer edge

proc ::spiral::turn_lengths {n d p} {
    set lengths {}
    for {set i 1} {$i <= $n} {incr i} {
        lappend lengths [expr {$d - 2.0 * ($i - 1) * $p}]
    }
    return $lengths
}

proc ::spiral::sum_average_length {n d p} {
    set lengths [turn_lengths $n $d $p]
    set total 0.0
    foreach li $lengths {
        foreach lj $lengths {
            set total [expr {$total + ($li + $lj) / 2.0}]
        }
    }
    return [expr {$total / ($n * $n)}]
}

proc ::spiral::sum_same_side_distance {n d p} {
    if {$n < 2} {
        error "no same-side pairs in a single turn"
    }
    set lengths [turn_lengths $n $d $p]
    set lavg [sum_average_length $n $d $p]
    set total 0.0
    for {set i 1} {$i <= $n} {incr i} {
        for {set j 1} {$j <= $n} {incr j} {
            if {$i == $j} continue
            set li [lindex $lengths [expr {$i - 1}]]
            set lj [lindex $lengths [expr {$j - 1}]]
            set total [expr {$total + ($li + $lj) / 2.0 * abs($i - $j) * $p}]
        }
    }
    return [expr {$total / ($lavg * ($n * $n - $n))}]
}

proc ::spiral::sum_opposite_side_distance {n d p} {
    set lengths [turn_lengths $n $d $p]
    set lavg [sum_average_length $n $d $p]
    set total 0.0
    for {set i 1} {$i <= $n} {incr i} {
        for {set j 1} {$j <= $n} {incr j} {
            set li [lindex $lengths [expr {$i - 1}]]
            set lj [lindex $lengths [expr {$j - 1}]]
            set total [expr {$total + ($li + $lj) / 2.0 * ($d - ($i + $j - 2) * $p)}]
        }
    }
    return [expr {$total / ($lavg * $n * $n)}]
}

# Closed forms re-derived from the sums (4), (7) and (9) in section II-B of
# the closed-form square spiral pi-model paper. The printed forms (5), (8) and
# (10) do not follow from those sums and put the 4.5-turn reference geometry
# 12.6% high.
proc ::spiral::average_length {n d p} {
    return [expr {$d - ($n - 1.0) * $p}]
}

proc ::spiral::same_side_distance {n d p} {
    return [expr {$p * ($n + 1.0) / 3.0}]
}

proc ::spiral::opposite_side_distance {n d p} {
    set lavg [average_length $n $d $p]
    return [expr {(6.0 * $d * $d - 12.0 * $d * $p * ($n - 1) + $p * $p * ($n - 1) * (7.0 * $n - 5))
        / (6.0 * $lavg)}]
}

# filament inductances

proc ::spiral::self_inductance {l w t} {
    variable mu0
    variable pi
    return [expr {$mu0 * $l / (2 * $pi) * (log(2 * $l / ($w + $t)) + 0.50049 + ($w + $t) / (3 * $l))}]
}

proc ::spiral::mutual_inductance {l d} {
    variable mu0
    variable pi
    set ratio [expr {$l / $d}]
    return [expr {$mu0 * $l / (2 * $pi)
        * (log($ratio + sqrt(1 + $ratio * $ratio)) - sqrt(1 + 1.0 / ($ratio * $ratio)) + 1.0 / $ratio)}]
}

proc ::spiral::whole_turn_inductance {n w d s t} {
    set p [expr {$w + $s}]
    set lavg [average_length $n $d $p]
    set same [same_side_distance $n $d $p]
    set opposite [opposite_side_distance $n $d $p]

    set self 0.0
    foreach li [turn_lengths $n $d $p] {
        if {$li <= 0} {
            error "turn $n of the interpolation has no length"
        }
        set self [expr {$self + 4 * [self_inductance $li $w $t]}]
    }
    set mutual [expr {4 * (($n * $n - $n) * [mutual_inductance $lavg $same]
        - $n * $n * [mutual_inductance $lavg $opposite])}]
    return [expr {$self + $mutual}]
}

# fractional turns are interpolated between the whole turns on either side
proc ::spiral::interpolate {command n args} {
    set lower [expr {int(floor($n))}]
    set low [$command $lower {*}$args]
    if {$n == $lower} {
        return $low
    }
    set high [$command [expr {$lower + 1}] {*}$args]
    return [expr {$low + ($high - $low) * ($n - $lower)}]
}

proc ::spiral::inductance {n w d s t} {
    return [interpolate whole_turn_inductance $n $w $d $s $t]
}

proc ::spiral::whole_turn_length {n w d s} {
    set total 0.0
    foreach li [turn_lengths $n $d [expr {$w + $s}]] {
        set total [expr {$total + 4 * $li}]
    }
    return $total
}

proc ::spiral::conductor_length {n w d s} {
    return [interpolate whole_turn_length $n $w $d $s]
}

# resistance

proc ::spiral::resistivity {temperature} {
    variable sheet_resistance
    variable metal_thickness
    variable resistance_tc
    variable nominal_temperature
    return [expr {$sheet_resistance * $metal_thickness
        * (1 + $resistance_tc * ($temperature - $nominal_temperature))}]
}

# The skin-effect fit of section II-A holds for t/w up to one, so the larger
# dimension is always taken as the width.
proc ::spiral::cross_section {w t} {
    if {$w < $t} {
        return [list $t $w]
    }
    return [list $w $t]
}

proc ::spiral::effective_thickness {f w t rho} {
    variable pi
    variable mu0
    lassign [cross_section $w $t] w t
    set r [expr {$t / $w}]
    set feff [expr {$f * (0.971 + 0.096 * $r - 0.281 * $r * $r)}]
    set depth [expr {sqrt($rho / ($pi * $feff * $mu0))}]
    return [expr {$depth * (1 - exp(-$t / $depth)) * (1.087 + 2.74 * $r - 1.203 * $r * $r)}]
}

proc ::spiral::series_resistance {f l w t rho} {
    set teff [effective_thickness $f $w $t $rho]
    lassign [cross_section $w $t] w t
    return [expr {$rho * $l / ($w * min($t, $teff))}]
}

# lowest frequency at which the effective thickness falls to the metal thickness
proc ::spiral::skin_onset {w t rho} {
    set low 1.0
    set high 1e12
    for {set step 0} {$step < 80} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[effective_thickness $middle $w $t $rho] >= [lindex [cross_section $w $t] 1]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# model elements

proc ::spiral::model {options} {
    variable pi
    variable eps0
    variable oxide_thickness
    variable oxide_permittivity
    variable underpass_oxide
    variable substrate_resistivity
    variable silicon_permittivity

    foreach {key option} {n -n w -w d -d s -s t -t f -f temperature -temp lscale -lscale} {
        set $key [dict get $options $option]
    }

    set rho [resistivity $temperature]
    set length [conductor_length $n $w $d $s]
    set ls [expr {[inductance $n $w $d $s $t] * $lscale}]
    set rdc [expr {$rho * $length / ($w * $t)}]
    set rac [series_resistance $f $length $w $t $rho]

    set result [dict create length $length ls $ls rdc $rdc rac $rac]
    if {$rac > $rdc} {
        set excess [expr {$rac - $rdc}]
        set double [expr {[series_resistance [expr {2 * $f}] $length $w $t $rho] - $rdc}]

        # Fit the parallel section to the skin-effect resistance at f and 2f, so the
        # branch tracks the rise towards 10 GHz. Where the two excesses cannot be
        # met by one section, the section corner is put at the skin-effect onset.
        if {$double > $excess && $double < 4 * $excess} {
            set y [expr {(4 * $excess - $double) / (4 * ($double - $excess))}]
        } else {
            set y [expr {($f / [skin_onset $w $t $rho]) ** 2}]
        }
        set r1 [expr {$excess * (1 + $y) / $y}]
        set l1 [expr {$r1 * sqrt($y) / (2 * $pi * $f)}]
        set l0 [expr {$ls - $l1 / (1 + $y)}]
        if {$l0 <= 0} {
            error "skin-effect ladder does not fit (series inductance too small for the resistance)"
        }
        dict set result ladder [list $l0 $rdc $l1 $r1]
    }

    set area [expr {$length * $w}]
    set oxide [expr {$eps0 * $oxide_permittivity / $oxide_thickness}]
    dict set result cox [expr {$oxide * $area / 2}]

    # Substrate depth is taken as half the outer diameter, the depth at which
    # the field under a plate of that size has mostly spread out.
    set depth [expr {$d / 2}]
    dict set result rsub [expr {2 * $substrate_resistivity * $depth / $area}]
    dict set result csub [expr {$eps0 * $silicon_permittivity / $depth * $area / 2}]

    set crossings [expr {max(1, int(ceil($n)) - 1)}]
    dict set result cs [expr {$crossings * $w * $w * $eps0 * $oxide_permittivity / $underpass_oxide}]
    return $result
}

proc ::spiral::number {value} {
    return [format %.6g $value]
}

proc ::spiral::inductor {name from to value} {
    return "$name $from $to {[number $value]*(1+lspread/100)}"
}

# linear temperature coefficients of the series resistors over 50 degrees, so corners see them
proc ::spiral::temperature_coefficients {options} {
    set model [model $options]
    set warm [model [dict replace $options -temp [expr {[dict get $options -temp] + 50.0}]]]
    set first [expr {([dict get $warm rdc] / [dict get $model rdc] - 1) / 50.0}]
    if {![dict exists $model ladder]} {
        return [list $first $first]
    }

    # The parallel section keeps its 27 C corner, so rs1 follows the skin-effect excess at -f alone.
    # A fresh fit at the warm end can land on the other branch of the fit and give a coefficient
    # that drives rs1 negative within the supply's temperature range.
    set excess [expr {[dict get $model rac] - [dict get $model rdc]}]
    set hot [expr {max(0.0, [dict get $warm rac] - [dict get $warm rdc])}]
    set second [expr {($hot / $excess - 1) / 50.0}]
    return [list $first $second]
}

proc ::spiral::netlist {options command} {
    set model [model $options]
    variable nominal_temperature

    # the simulator scales resistors from 27 C, so coefficients go only on a model written at 27 C
    set tc0 ""
    set tc1 ""
    if {[dict get $options -temp] == $nominal_temperature} {
        lassign [temperature_coefficients $options] tc0 tc1
        set tc0 " tc1=[number $tc0]"
        set tc1 " tc1=[number $tc1]"
    }
    set lines [list "* generated by $command"]
    lappend lines [format "* ls %.4g nH, rdc %.4g ohm, rac %.4g ohm at %.4g GHz and %g C" \
        [expr {[dict get $model ls] * 1e9}] [dict get $model rdc] [dict get $model rac] \
        [expr {[dict get $options -f] / 1e9}] [dict get $options -temp]]
    lappend lines ".subckt wetcoil_spiral a b sub lspread=0"

    lappend lines "* series branch"
    if {[dict exists $model ladder]} {
        lassign [dict get $model ladder] l0 r0 l1 r1
        lappend lines [inductor ls0 a s1 $l0]
        lappend lines "rs0 s1 s2 [number $r0]$tc0"
        lappend lines [inductor ls1 s2 b $l1]
        lappend lines "rs1 s2 b [number $r1]$tc1"
    } else {
        lappend lines [inductor ls0 a s1 [dict get $model ls]]
        lappend lines "rs0 s1 b [number [dict get $model rdc]]$tc0"
    }
    lappend lines "cs a b [number [dict get $model cs]]"

    lappend lines "* oxide and substrate"
    foreach port {a b} {
        lappend lines "cox$port $port ox$port [number [dict get $model cox]]"
        lappend lines "rsub$port ox$port sub [number [dict get $model rsub]]"
        lappend lines "csub$port ox$port sub [number [dict get $model csub]]"
    }
    lappend lines ".ends wetcoil_spiral"
    return [join $lines \n]
}

# TopMetal2 width and space rules that the geometry breaks; a warning only, because the model holds
proc ::spiral::rule_warnings {options} {
    variable minimum_width
    variable minimum_space
    set warnings {}
    foreach {option minimum rule what} [list -w $minimum_width TM2.a width -s $minimum_space TM2.b space] {
        set value [dict get $options $option]
        if {$value < $minimum * (1 - 1e-9)} {
            lappend warnings "line $what [quantity $value m] is below the TopMetal2 minimum of\
                [quantity $minimum m] (rule $rule)"
        }
    }
    return $warnings
}

proc ::spiral::main {arguments} {
    set options [parse_options $arguments]
    foreach warning [rule_warnings $options] {
        puts stderr "wetcoil spiral: warning: $warning"
    }
    puts [netlist $options [join [concat {tclsh wetcoil.tcl spiral} $arguments]]]
}
