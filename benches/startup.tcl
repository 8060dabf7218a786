source [file join [file dirname [info script]] common.tcl]

# the supply ramped in 20 ns and in 2 us, and the reference arriving 500 ns after the supply, each
# read 480 ns after its last event because the input bias takes about 300 ns to settle
::bench::main {
    set context [::ngspice::context {}]
    # the tank at the trim code of largest AC gain at code 15: these rows quote no gain after trim
    set trim [::trim::ac_pick $context]
    ::ngspice::figure trim_code $trim
    set vdd [dict get $context vdd]
    set cases [dict create \
        ramp20n [list "pwl(0 0 20n $vdd)" "pwl(0 0 20n 100u)" {480e-9 500e-9} {500e-9 515e-9}] \
        ramp2u [list "pwl(0 0 2u $vdd)" "pwl(0 0 2u 100u)" {2.48e-6 2.5e-6} {2.5e-6 2.515e-6}] \
        iref_late [list "pwl(0 0 20n $vdd)" "pwl(0 0 520n 0 530n 100u)" {1.0e-6 1.02e-6} {1.02e-6 1.035e-6}]]

    set least_gain Inf
    set least_current Inf
    set most_current -Inf
    dict for {name case} $cases {
        set result [::bench::power_up $context $trim $name {*}$case]
        ::ngspice::figure ${name}_idd_ma [dict get $result idd_ma]
        ::ngspice::figure ${name}_gain_db [dict get $result gain_db]
        set least_gain [expr {min($least_gain, [dict get $result gain_db])}]
        set least_current [expr {min($least_current, [dict get $result idd_ma])}]
        set most_current [expr {max($most_current, [dict get $result idd_ma])}]
    }
    ::ngspice::figure gain_min_db $least_gain
    ::ngspice::figure idd_min_ma $least_current
    ::ngspice::figure idd_max_ma $most_current
    ::ngspice::figure idd_spread_pct [expr {100.0 * ($most_current - $least_current) / $most_current}]
}
