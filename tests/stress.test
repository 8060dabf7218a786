namespace eval ::stress::test {
    variable netlist {
* a pair under a wrapper
.subckt pair a b gnd
xm1 a mid gnd gnd sg13_lv_nmos w=1u
+ l=0.13u $ first device
xm2 b mid gnd gnd sg13_lv_pmos w=1u l=0.13u
xc1 a b cap_cmim w=1u l=1u
.ends pair
.subckt top p q vss
xpair p q vss pair
xm3 q p n1 vss sg13_lv_nmos w=1u l=0.13u
.ends
}

    proc table {values} {
        set table [dict create time {0 1}]
        foreach {name samples} $values {
            dict set table v($name) $samples
        }
        return $table
    }
}

test stress-flatten-1 {devices are found under nested subcircuits with their nets} -body {
    set cells [::stress::subcircuits $::stress::test::netlist]
    ::stress::flatten $cells top xdut {outp outn 0}
} -result {{xdut.xpair.xm1 outp xdut.xpair.mid 0 0} {xdut.xpair.xm2 outn xdut.xpair.mid 0 0} {xdut.xm3 outn outp xdut.n1 0}}

test stress-flatten-2 {a wrong port count fails} -body {
    ::stress::flatten [::stress::subcircuits $::stress::test::netlist] top xdut {outp outn}
} -returnCodes error -match glob -result {*connects 2 nets*}

test stress-flatten-3 {a missing subcircuit fails} -body {
    ::stress::flatten [::stress::subcircuits $::stress::test::netlist] nothere xdut {a}
} -returnCodes error -match glob -result {no definition*}

test stress-flatten-4 {an unclosed subcircuit fails} -body {
    ::stress::subcircuits ".subckt a b\nxm1 b b b b sg13_lv_nmos"
} -returnCodes error -match glob -result {*not closed*}

test stress-worst-1 {the worst gate stress is on the first device} -body {
    set devices {{m1 d1 g1 0 0} {m2 d2 g2 0 0}}
    set table [::stress::test::table {d1 {1.0 0.2} g1 {-0.5 0.5} d2 {0.5 0.5} g2 {1.0 1.0}}]
    lassign [::stress::worst $devices $table] gate gate_device drain drain_device
    list [format %.2f $gate] $gate_device [format %.2f $drain] $drain_device
} -result {1.50 m1 1.00 m1}

test stress-worst-2 {the worst gate stress is on the second device, values swapped} -body {
    set devices {{m1 d1 g1 0 0} {m2 d2 g2 0 0}}
    set table [::stress::test::table {d2 {1.0 0.2} g2 {-0.5 0.5} d1 {0.5 0.5} g1 {1.0 1.0}}]
    lassign [::stress::worst $devices $table] gate gate_device drain drain_device
    list [format %.2f $gate] $gate_device [format %.2f $drain] $drain_device
} -result {1.50 m2 1.00 m2}

test stress-worst-3 {gate to bulk counts, and drain to source is signed both ways} -body {
    set devices {{m1 d1 g1 s1 b1}}
    set table [::stress::test::table {d1 {0.1 0.1} g1 {0.2 0.2} s1 {1.4 0.1} b1 {-1.5 0}}]
    lassign [::stress::worst $devices $table] gate gate_device drain drain_device
    list [format %.2f $gate] [format %.2f $drain]
} -result {1.70 1.30}

test stress-worst-4 {a net missing from the record fails} -body {
    ::stress::worst {{m1 d1 g1 0 0}} [::stress::test::table {d1 {0 0}}]
} -returnCodes error -match glob -result {no column v(g1)*}

test stress-worst-5 {no device fails} -body {
    ::stress::worst {} [::stress::test::table {d1 {0 0}}]
} -returnCodes error -match glob -result {no device*}

test stress-flatten-5 {an instance of an unknown subcircuit fails} -body {
    ::stress::flatten [::stress::subcircuits ".subckt a b\nx1 b c mystery\n.ends"] a xdut {n}
} -returnCodes error -match glob -result {*mystery, which has no definition*}

test stress-held-1 {the highest level below the first miss, by gate or by drain} -body {
    list \
        [::stress::largest_held {0.1 0.2 0.3 0.4} {1.2 1.5 1.7 1.9} {1.0 1.1 1.2 1.3} 1.65 1.5] \
        [::stress::largest_held {0.1 0.2 0.3 0.4} {1.2 1.3 1.4 1.5} {1.0 1.4 1.6 1.4} 1.65 1.5]
} -result {{0.2 0.3} {0.2 0.3}}

test stress-held-2 {a level that holds above a miss does not count} -body {
    ::stress::largest_held {0.1 0.2 0.3} {1.2 1.7 1.2} {1.0 1.0 1.0} 1.65 1.5
} -result {0.1 0.2}

test stress-held-3 {every level held} -body {
    ::stress::largest_held {0.1 0.2} {1.0 1.1} {1.0 1.1} 1.65 1.5
} -result {0.2 {}}

test stress-held-4 {no level held} -body {
    ::stress::largest_held {0.1 0.2} {1.7 1.8} {1.0 1.1} 1.65 1.5
} -returnCodes error -match glob -result {no drive level held*}

test stress-held-5 {falling levels, short or garbled lists fail} -body {
    list \
        [catch {::stress::largest_held {0.2 0.1} {1.0 1.0} {1.0 1.0} 1.65 1.5}] \
        [catch {::stress::largest_held {0.1 0.2} {1.0} {1.0 1.0} 1.65 1.5}] \
        [catch {::stress::largest_held {0.1 x} {1.0 1.0} {1.0 1.0} 1.65 1.5}]
} -result {1 1 1}
