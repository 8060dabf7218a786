namespace eval ::ngspice::test {
    variable folder [file join $::root build tests ngspice]
    file mkdir $folder
    foreach name {header.spice cells.spice} {
        set channel [open [file join $folder $name] w]
        puts $channel "* $name"
        close $channel
    }

    # context options with every file readable, and the environment's spread set to value or unset
    proc context {value {options {}}} {
        variable folder
        set saved [array get ::env SIGNOFF_LSPREAD]
        unset -nocomplain ::env(SIGNOFF_LSPREAD)
        if {$value ne "unset"} {
            set ::env(SIGNOFF_LSPREAD) $value
        }
        set code [catch {
            ::ngspice::context [concat [list -header [file join $folder header.spice] \
                -netlist [file join $folder cells.spice] -dir $folder -vdd 1.2] $options]
        } result]
        unset -nocomplain ::env(SIGNOFF_LSPREAD)
        array set ::env $saved
        return -code $code $result
    }
}

test ngspice-context-1 {the spread from the environment is taken} -body {
    list [dict get [::ngspice::test::context 6.0] lspread] [dict get [::ngspice::test::context -6] lspread]
} -result {6.0 -6}

test ngspice-context-2 {no spread in the environment is nominal inductance} -body {
    dict get [::ngspice::test::context unset] lspread
} -result 0

test ngspice-context-3 {an empty spread fails} -body {
    ::ngspice::test::context ""
} -returnCodes error -match glob -result {the inductance spread is empty*}

test ngspice-context-4 {a spread of blanks fails} -body {
    ::ngspice::test::context "  "
} -returnCodes error -match glob -result {the inductance spread is empty*}

test ngspice-context-5 {a garbled spread fails} -body {
    lmap value {abc 6% +6x NaN} {
        catch {::ngspice::test::context $value} message
        set message
    }
} -match glob -result {{lspread is not a number*} {lspread is not a number*} {lspread is not a number*} {lspread is not finite*}}

test ngspice-context-6 {an empty -lspread option fails too} -body {
    ::ngspice::test::context 6 {-lspread {}}
} -returnCodes error -match glob -result {the inductance spread is empty*}

test ngspice-context-7 {the -lspread option takes precedence over the environment} -body {
    dict get [::ngspice::test::context 6 {-lspread -6}] lspread
} -result -6
