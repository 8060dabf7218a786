source [file join [file dirname [info script]] common.tcl]

# differential input impedance and S11 against 100 ohm at 2.44 GHz, gain code 15
::bench::main {
    set context [::ngspice::context {}]
    set trim [::trim::ac_pick $context]
    ::ngspice::figure trim_code $trim

    set vdd [dict get $context vdd]
    set lines [list [::ngspice::preamble $context "wetcoil input impedance"]]
    lappend lines [::ngspice::harness -gain 15 -trim $trim -source {"dc 0 ac 0.5" "dc 0 ac 0.5 180"} -vdd $vdd]
    lappend lines {*}[::ngspice::control]
    lappend lines "ac lin 1 2.44g 2.44g"
    lappend lines "let impedance = (v(inp) - v(inn)) / ((v(sourcep) - v(inp)) / 50)"
    lappend lines "let resistance = real(impedance)"
    lappend lines "let reactance = imag(impedance)"
    lappend lines "let reflection = db((impedance - 100) / (impedance + 100))"
    foreach name {resistance reactance reflection} {
        lappend lines "echo \"result $name \$&$name\""
    }
    lappend lines ".endc"
    set results [::bench::results [::ngspice::run $context input_match [join $lines \n]]]
    ::ngspice::figure zin_real_ohm [::bench::need $results resistance]
    ::ngspice::figure zin_imag_ohm [::bench::need $results reactance]
    ::ngspice::figure s11_db [::bench::need $results reflection]
}
