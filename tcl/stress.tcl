namespace eval ::stress {
    variable devices {sg13_lv_nmos sg13_lv_pmos}
    # kit passives and the spiral model, which hold no MOS
    variable passives {cap_cmim rppd rsil rhigh wetcoil_spiral}
}

# subcircuit definitions of a netlist: name -> {ports lines}
proc ::stress::subcircuits {text} {
    set joined {}
    foreach line [split [string tolower $text] \n] {
        regsub {\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "continuation line with nothing to continue"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set result [dict create]
    set current ""
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .subckt {
                if {$current ne ""} {
                    error "subcircuit [lindex $words 1] opens inside $current"
                }
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    lappend ports $word
                }
                dict set result $current [list $ports {}]
            }
            .ends {
                if {$current eq ""} {
                    error ".ends without .subckt"
                }
                set current ""
            }
            default {
                if {$current ne "" && [string index [lindex $words 0] 0] eq "x"} {
                    set entry [dict get $result $current]
                    lset entry 1 end+1 $words
                    dict set result $current $entry
                }
            }
        }
    }
    if {$current ne ""} {
        error "subcircuit $current is not closed"
    }
    return $result
}

# every kit MOS under an instance, with the simulator's names of its d g s b nets
proc ::stress::flatten {subcircuits cell path nets} {
    variable devices
    variable passives
    if {![dict exists $subcircuits $cell]} {
        error "no definition of subcircuit $cell"
    }
    lassign [dict get $subcircuits $cell] ports instances
    if {[llength $ports] != [llength $nets]} {
        error "$path connects [llength $nets] nets to $cell, which has [llength $ports] ports"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    set found {}
    foreach words $instances {
        set name [lindex $words 0]
        set nodes {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            lappend nodes $word
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set global {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend global [dict get $map $node]
            } elseif {$node in {0 gnd!}} {
                lappend global 0
            } else {
                lappend global $path.$node
            }
        }
        if {$model in $devices} {
            if {[llength $global] != 4} {
                error "$path.$name has [llength $global] terminals, not 4"
            }
            lappend found [list $path.$name {*}$global]
        } elseif {[dict exists $subcircuits $model]} {
            lappend found {*}[flatten $subcircuits $model $path.$name $global]
        } elseif {$model ni $passives} {
            error "$path.$name is an instance of $model, which has no definition"
        }
    }
    return $found
}

# worst gate-to-terminal and drain-to-source voltage over a record: {gate device drain device}
proc ::stress::worst {devices table} {
    if {[llength $devices] == 0} {
        error "no device to judge"
    }
    set gate -1.0
    set drain -1.0
    set gate_device ""
    set drain_device ""
    foreach device $devices {
        lassign $device name d g s b
        set columns {}
        foreach node [list $d $g $s $b] {
            if {$node eq "0"} {
                lappend columns {}
            } else {
                lappend columns [::ngspice::column $table v($node)]
            }
        }
        lassign $columns vd vg vs vb
        set count [llength [::ngspice::column $table time]]
        for {set i 0} {$i < $count} {incr i} {
            set values {}
            foreach column $columns {
                lappend values [expr {[llength $column] ? [lindex $column $i] : 0.0}]
            }
            lassign $values dv gv sv bv
            set gate_here [expr {max(abs($gv - $dv), abs($gv - $sv), abs($gv - $bv))}]
            set drain_here [expr {abs($dv - $sv)}]
            if {$gate_here > $gate} {
                set gate $gate_here
                set gate_device $name
            }
            if {$drain_here > $drain} {
                set drain $drain_here
                set drain_device $name
            }
        }
    }
    return [list $gate $gate_device $drain $drain_device]
}

# nets that a record must hold for the devices
proc ::stress::nets {devices} {
    set nets {}
    foreach device $devices {
        foreach node [lrange $device 1 end] {
            if {$node ne "0" && $node ni $nets} {
                lappend nets $node
            }
        }
    }
    return $nets
}

# highest of rising drive levels up to which every level held both limits: {held next}, next empty
# when the top level held too
proc ::stress::largest_held {levels gates drains gate_limit drain_limit} {
    ::measure::numbers $levels "drive levels"
    ::measure::numbers $gates "gate voltages"
    ::measure::numbers $drains "drain voltages"
    if {[llength $gates] != [llength $levels] || [llength $drains] != [llength $levels]} {
        error "[llength $levels] drive levels with [llength $gates] gate and [llength $drains] drain voltages"
    }
    set held ""
    set next ""
    set previous -Inf
    foreach level $levels gate $gates drain $drains {
        if {$level <= $previous} {
            error "drive levels must rise, $level follows $previous"
        }
        set previous $level
        if {$next ne ""} continue
        if {$gate <= $gate_limit && $drain <= $drain_limit} {
            set held $level
        } else {
            set next $level
        }
    }
    if {$held eq ""} {
        error "no drive level held the limits, the lowest gave [lindex $gates 0] V gate and [lindex $drains 0] V drain"
    }
    return [list $held $next]
}
