namespace eval ::ngspice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # bench nets on the macro's ports, in the order of its subcircuit
    variable dut_nets {vdd 0 inp inn outp outn iref gain0 gain1 gain2 gain3 trim0 trim1 trim2 trim3 en det detref}
}

# opening of a control block whose records wrdata writes with one scale and named columns
proc ::ngspice::control {} {
    return [list .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"]
}

# settings of a signoff run, from its environment or from options
proc ::ngspice::setting {options key variable} {
    if {[dict exists $options -$key]} {
        return [dict get $options -$key]
    }
    if {[info exists ::env($variable)] && $::env($variable) ne ""} {
        return $::env($variable)
    }
    error "no -$key given and $variable is not set (run through signoff sim or make)"
}

proc ::ngspice::context {options} {
    foreach {key value} $options {
        if {$key ni {-header -netlist -dir -vdd -lspread}} {
            error "unknown option $key"
        }
    }
    set context [dict create \
        header [setting $options header SIGNOFF_HEADER] \
        netlist [setting $options netlist SIGNOFF_NETLIST] \
        dir [setting $options dir SIGNOFF_DIR] \
        vdd [setting $options vdd SIGNOFF_VDD]]

    # A run without the condition has no SIGNOFF_LSPREAD and sits at nominal inductance. An empty
    # value (--at lspread=) fails, so that a run meant for a spread never runs at nominal unnoticed.
    if {[dict exists $options -lspread]} {
        dict set context lspread [dict get $options -lspread]
    } elseif {[info exists ::env(SIGNOFF_LSPREAD)]} {
        dict set context lspread $::env(SIGNOFF_LSPREAD)
    } else {
        dict set context lspread 0
    }
    if {[string trim [dict get $context lspread]] eq ""} {
        error "the inductance spread is empty (SIGNOFF_LSPREAD or -lspread, in percent)"
    }
    foreach key {header netlist} {
        if {![file readable [dict get $context $key]]} {
            error "cannot read the $key [dict get $context $key]"
        }
    }
    foreach key {vdd lspread} {
        ::measure::number [dict get $context $key] $key
    }
    return $context
}

# title, corner header, configured cells, then the top level
proc ::ngspice::preamble {context title {top {}}} {
    variable root
    set lines [list "* $title"]

    # the corner header without its inductance spread, which the context sets
    set channel [open [dict get $context header]]
    set header [split [read $channel] \n]
    close $channel
    foreach line [lrange $header 1 end] {
        if {[regexp -nocase {^\s*\.param\s+lspread\s*=} $line]} continue
        lappend lines $line
    }
    lappend lines ".param lspread=[dict get $context lspread]"
    lappend lines ".include [dict get $context netlist]"
    if {$top eq "" && [dict exists $context top]} {
        set top [dict get $context top]
    }
    if {$top eq ""} {
        set top [file join $root circuits wetcoil.sp]
    }
    lappend lines ".include $top"
    return [join $lines \n]
}

# the macro in its bench: 100 ohm source, class-E load, supply through 1 nH and 0.5 ohm
proc ::ngspice::harness {args} {
    set settings [dict merge {-gain 15 -trim 0 -source "dc 0" -vdd {{vdd}}} $args]
    set vdd [dict get $settings -vdd]
    if {![dict exists $settings -high]} {
        dict set settings -high "dc $vdd"
    }
    set lines {}
    if {[string is double -strict $vdd] || $vdd eq "{vdd}"} {
        lappend lines "vsupply supply 0 dc $vdd"
    } else {
        lappend lines "vsupply supply 0 $vdd"
    }
    lappend lines "lsupply supply supply_l 1n"
    lappend lines "rsupply supply_l vdd 0.5"
    if {![dict exists $settings -iref]} {
        dict set settings -iref "dc 100u"
    }
    # reference current from a pmos mirror on the supply, so it has the compliance of a real one
    lappend lines "xrefdiode refgate refgate supply supply sg13_lv_pmos w=20u l=2u ng=2"
    lappend lines "xrefout iref refgate supply supply sg13_lv_pmos w=20u l=2u ng=2"
    lappend lines "irefsink refgate 0 [dict get $settings -iref]"
    if {[dict get $settings -source] eq "none"} {
        # the bench adds its own source
    } elseif {[dict exists $settings -ports]} {
        # s-parameter ports, the outputs through dc blocks
        lappend lines "vport1 inp 0 dc 0 ac 1 portnum 1 z0 50"
        lappend lines "vport2 inn 0 dc 0 ac 1 portnum 2 z0 50"
        lappend lines "cblockp outp portp 10n"
        lappend lines "cblockn outn portn 10n"
        lappend lines "vport3 portp 0 dc 0 ac 1 portnum 3 z0 50"
        lappend lines "vport4 portn 0 dc 0 ac 1 portnum 4 z0 50"
    } else {
        set source [dict get $settings -source]
        lappend lines "vinp sourcep 0 [lindex $source 0]"
        lappend lines "vinn sourcen 0 [lindex $source 1]"
        lappend lines "rsourcep sourcep inp 50"
        lappend lines "rsourcen sourcen inn 50"
    }
    variable dut_nets
    lappend lines "xdut [join $dut_nets { }] wetcoil lspread={lspread}"
    lappend lines "rload outp outn 2k"
    lappend lines "cload outp outn 0.3p"
    foreach pin {det detref} {
        lappend lines "c$pin $pin 0 2p"
        lappend lines "r$pin $pin 0 100k"
    }
    foreach bus {gain trim} {
        set code [dict get $settings -$bus]
        for {set bit 0} {$bit < 4} {incr bit} {
            if {[string is integer -strict $code]} {
                set level [expr {($code >> $bit) & 1 ? [dict get $settings -high] : "dc 0"}]
                lappend lines "v$bus$bit ${bus}_drive$bit 0 $level"
            } else {
                lappend lines "v$bus$bit ${bus}_drive$bit 0 [lindex $code $bit]"
            }
            lappend lines "r$bus$bit ${bus}_drive$bit $bus$bit 100"
        }
    }
    if {![dict exists $settings -en]} {
        dict set settings -en [dict get $settings -high]
    }
    lappend lines "ven en_drive 0 [dict get $settings -en]"
    lappend lines "ren en_drive en 100"
    return [join $lines \n]
}

proc ::ngspice::run {context name deck} {
    set dir [dict get $context dir]
    set path [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set channel [open $path w]
    puts $channel $deck
    puts $channel ".end"
    close $channel
    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b $path -o $log 2>@1} output]
    cd $here
    set text ""
    if {[file readable $log]} {
        set channel [open $log]
        set text [read $channel]
        close $channel
    }
    if {$code} {
        error "ngspice failed on $name.sp: [string trim $output] [lrange [split $text \n] end-5 end]"
    }
    # warnings such as a singular matrix during gmin stepping are left to the results
    foreach pattern {
        {*Error*} {*Timestep too small*} {*aborted*} {*simulation interrupted*} {*no such vector*}
        {*doAnalyses:*}
    } {
        foreach line [split $text \n] {
            if {[string match -nocase $pattern $line]} {
                error "ngspice reports on $name.sp: [string trim $line]"
            }
        }
    }
    return $text
}

# a wrdata file written with wr_singlescale and wr_vecnames
proc ::ngspice::read_table {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "data file $path holds no samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "line $row of $path has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names field $fields {
            ::measure::number $field "field $name on line $row of $path"
            dict lappend table $name $field
        }
    }
    return $table
}

# a wrdata file of complex vectors, each written as a real and an imaginary column under one name
proc ::ngspice::read_complex_table {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "data file $path holds no samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set scale [lindex $names 0]
    set vectors {}
    for {set i 1} {$i < [llength $names]} {incr i 2} {
        if {[lindex $names $i] ne [lindex $names [expr {$i + 1}]]} {
            error "column [lindex $names $i] of $path is not complex"
        }
        lappend vectors [lindex $names $i]
    }
    set table [dict create $scale {}]
    foreach name $vectors {
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "line $row of $path has [llength $fields] fields, not [llength $names]"
        }
        foreach field $fields {
            ::measure::number $field "a field on line $row of $path"
        }
        dict lappend table $scale [lindex $fields 0]
        set i 1
        foreach name $vectors {
            dict lappend table $name [lrange $fields $i [expr {$i + 1}]]
            incr i 2
        }
    }
    return $table
}

proc ::ngspice::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name in the data, only [dict keys $table]"
    }
    return [dict get $table $name]
}

# figures as signoff reads them
proc ::ngspice::figure {name value} {
    ::measure::number $value $name
    puts "$name = [format %.6g $value]"
}
