# Pump measurement tests
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests] {*}$argv
source [file join $root scripts measure.tcl]

# Compare numbers to a part in a billion
proc numbers {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got]} {
            return 0
        }
        if {abs($got - $want) > 1e-9 * max(abs($want), abs($got)) + 1e-21} {
            return 0
        }
    }
    return 1
}
customMatch numbers numbers

# Charge of one cycle for a pump of known currents and fixed switching charges
proc cycle_charge {offset up dn} {
    if {$offset > 0} {
        return [expr {3e-15 + $up * $offset}]
    }
    return [expr {-1e-15 + $dn * $offset}]
}

set offsets {2e-9 6e-9 -2e-9 -6e-9}

puts "pump.test: trims to check"

test trims_to_check-wide {trims 10 to 58 take every carry pair} -body {
    measure::trims_to_check 10 23 58
} -result {10 15 16 23 31 32 47 48 58}

test trims_to_check-narrow {trims 8 to 47 keep 47 once and leave out 48} -body {
    measure::trims_to_check 8 19 47
} -result {8 15 16 19 31 32 47}

test trims_to_check-end-on-carry {an end on a carry's upper side is not doubled} -body {
    measure::trims_to_check 16 20 32
} -result {16 20 31 32}

test trims_to_check-swapped {ends given high first fail} -body {
    measure::trims_to_check 58 23 10
} -returnCodes error -match glob -result {*out of order*}

test trims_to_check-missing {a missing trim fails} -body {
    measure::trims_to_check 10 {} 58
} -returnCodes error -match glob -result {*not a number*}

puts "pump.test: currents from charge against offset"

test pump_currents-known {8 uA up and 10 uA dn come back from their charges} -body {
    set charges {}
    foreach offset $offsets {
        lappend charges [cycle_charge $offset 8e-6 10e-6]
    }
    measure::pump_currents $offsets $charges
} -match numbers -result {8e-6 10e-6}

test pump_currents-reordered {offsets in another order give the same currents} -body {
    set order {-6e-9 2e-9 -2e-9 6e-9}
    set charges {}
    foreach offset $order {
        lappend charges [cycle_charge $offset 8e-6 10e-6]
    }
    measure::pump_currents $order $charges
} -match numbers -result {8e-6 10e-6}

test pump_currents-swapped {up and dn swapped in the pump come back swapped} -body {
    set charges {}
    foreach offset $offsets {
        lappend charges [cycle_charge $offset 10e-6 8e-6]
    }
    measure::pump_currents $offsets $charges
} -match numbers -result {10e-6 8e-6}

test pump_currents-wrong-sign {a pump that pumps down on a late edge gives a negative up} -body {
    set charges {}
    foreach offset $offsets {
        lappend charges [cycle_charge $offset -8e-6 10e-6]
    }
    lindex [measure::pump_currents $offsets $charges] 0
} -match numbers -result -8e-6

test pump_currents-missing {a missing charge fails} -body {
    measure::pump_currents $offsets {1e-15 2e-15 3e-15}
} -returnCodes error -match glob -result {*4 offsets but 3 charges*}

test pump_currents-garbled {a nan charge fails} -body {
    measure::pump_currents $offsets {1e-15 nan 3e-15 4e-15}
} -returnCodes error -match glob -result {*not a number*}

test pump_currents-one-side {offsets all late fail} -body {
    measure::pump_currents {2e-9 6e-9 8e-9 10e-9} {1e-15 2e-15 3e-15 4e-15}
} -returnCodes error -match glob -result {*two late and two early*}

puts "pump.test: mismatch and its worst"

test mismatch_pct-known {8 and 10 uA are 22.2% apart} -body {
    measure::mismatch_pct 8e-6 10e-6
} -match numbers -result 22.222222222222221

test mismatch_pct-reversed {10 and 8 uA give the same mismatch} -body {
    measure::mismatch_pct 10e-6 8e-6
} -match numbers -result 22.222222222222221

test mismatch_pct-zero {a dead dn fails} -body {
    measure::mismatch_pct 8e-6 0
} -returnCodes error -match glob -result {*must both be positive*}

test worst_mismatch-last {the worst row found last} -body {
    measure::worst_mismatch {{10 0.30 8e-6 8.1e-6} {58 0.80 50e-6 55e-6}}
} -match numbers -result {9.523809523809524 58 0.80}

test worst_mismatch-first {the worst row found first} -body {
    measure::worst_mismatch {{58 0.80 50e-6 55e-6} {10 0.30 8e-6 8.1e-6}}
} -match numbers -result {9.523809523809524 58 0.80}

test worst_mismatch-empty {no rows fail} -body {
    measure::worst_mismatch {}
} -returnCodes error -match glob -result {*no rows*}

test worst_mismatch-short-row {a row without dn fails} -body {
    measure::worst_mismatch {{10 0.30 8e-6}}
} -returnCodes error -match glob -result {*is not trim, level, up and dn*}

cleanupTests
