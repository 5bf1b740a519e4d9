# Ring figure tests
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
        if {abs($got - $want) > 1e-9 * max(abs($want), abs($got)) + 1e-12} {
            return 0
        }
    }
    return 1
}
customMatch numbers numbers

set tunes {0.30 0.425 0.55 0.675 0.80}

# Local gains
test gains-linear {a straight line gives its slope on every segment} -body {
    measure::local_gains $tunes {300 350 400 450 500}
} -match numbers -result {400 400 400 400}

test gains-convex {a convex curve gives rising gains, a factor of 2 apart end to end} -body {
    measure::local_gains $tunes {300 325 362.5 412.5 475}
} -match numbers -result {200 300 400 500}

test gains-falling {a curve that falls with tune gives negative gains} -body {
    measure::local_gains $tunes {500 450 400 350 300}
} -match numbers -result {-400 -400 -400 -400}

test gains-mismatch {a missing frequency fails} -body {
    measure::local_gains $tunes {300 350 400 450}
} -returnCodes error -match glob -result {*each with one frequency}

test gains-garbled {a garbled frequency fails} -body {
    measure::local_gains $tunes {300 350 nan 450 500}
} -returnCodes error -match glob -result {*not a number: nan}

test gains-unordered {tune points out of order fail} -body {
    measure::local_gains {0.30 0.55 0.425 0.675 0.80} {300 350 400 450 500}
} -returnCodes error -match glob -result {*must rise}

# Gains inside a frequency range
test range-picks-overlap {only segments that reach into 250 to 500 MHz count, the worst in either order} -body {
    measure::gains_in_range $tunes {450 480 530 600 680} 250 500
} -match numbers -result {400 240}

test range-picks-reversed {the same segments with the steeper one first} -body {
    measure::gains_in_range $tunes {200 260 290 320 330} 250 500
} -match numbers -result {480 80}

test range-edge {a segment that only touches 500 MHz from above does not count} -body {
    measure::gains_in_range $tunes {500 550 600 650 700} 250 500
} -result {}

test range-garbled {a garbled limit fails} -body {
    measure::gains_in_range $tunes {300 350 400 450 500} 250 high
} -returnCodes error -match glob -result {*high is not a number*}

# Band overlap
test overlap-known {bands overlapping by 10% and 20% give 10} -body {
    measure::band_overlap {500 400 300} {800 550 480}
} -match numbers -result {10}

test overlap-order {the smaller overlap is found in either position} -body {
    measure::band_overlap {500 400 300} {800 600 440}
} -match numbers -result {10}

test overlap-gap {bands with a gap give a negative overlap} -body {
    measure::band_overlap {500 300} {800 450}
} -match numbers -result {-10}

test overlap-swapped {lows and highs exchanged give a different answer, not the same} -body {
    expr {[measure::band_overlap {800 550} {500 400}] == [measure::band_overlap {500 400} {800 550}]}
} -result 0

test overlap-single {one band has no neighbour and fails} -body {
    measure::band_overlap {500} {800}
} -returnCodes error -match glob -result {*two or more bands*}

test overlap-garbled {a garbled frequency fails} -body {
    measure::band_overlap {500 x} {800 550}
} -returnCodes error -match glob -result {*not a number: x}

# Switch quality factor
# A 100 Ohm switch in series with 100 fF at 700 MHz has a Q of 1 / (w R C), with the cell's
# off admittance under both.
set omega [expr {2.0 * acos(-1) * 700e6}]
set x [expr {$omega * 100.0 * 100e-15}]
set unit_real [expr {$omega * $x * 100e-15 / (1.0 + $x * $x)}]
set unit_imag [expr {$omega * 100e-15 / (1.0 + $x * $x)}]
set off {1e-6 2e-4}
set on [list [expr {1e-6 + $unit_real}] [expr {2e-4 + $unit_imag}]]

test q-known {a series 100 Ohm and 100 fF give 1 / (w R C) at 700 MHz} -body {
    measure::switch_q $off $on
} -match numbers -result [expr {1.0 / $x}]

test q-resistance {twice the resistance halves the Q, not the same} -body {
    set x2 [expr {2.0 * $x}]
    set on2 [list [expr {1e-6 + $omega * $x2 * 100e-15 / (1.0 + $x2 * $x2)}] [expr {2e-4 + $omega * 100e-15 / (1.0 + $x2 * $x2)}]]
    format %.4f [expr {[measure::switch_q $off $on] / [measure::switch_q $off $on2]}]
} -result 2.0000

test q-swapped {on and off exchanged fail} -body {
    measure::switch_q $on $off
} -returnCodes error -match glob -result {*adds no capacitance}

test q-lossless {a switch with no loss fails} -body {
    measure::switch_q $off [list 1e-6 [lindex $on 1]]
} -returnCodes error -match glob -result {*adds no loss}

test q-missing {an admittance without its imaginary part fails} -body {
    measure::switch_q $off [lindex $on 0]
} -returnCodes error -match glob -result {*real and an imaginary part}

test q-garbled {a garbled admittance fails} -body {
    measure::switch_q $off {nan 3e-4}
} -returnCodes error -match glob -result {*not a number: nan}

# Largest drift
test drift-known {drifts of 10% and 5% give 10 at the first point} -body {
    measure::largest_drift {100 200} {110 210} {100 200}
} -match numbers -result {10 0}

test drift-order {the largest drift is found in either position} -body {
    measure::largest_drift {200 100} {210 110} {200 100}
} -match numbers -result {10 1}

test drift-falling {a band that slows when hot counts by its size} -body {
    measure::largest_drift {100 200} {104 180} {100 200}
} -match numbers -result {10 1}

test drift-reference {the reference frequency, not the cold one, scales the drift} -body {
    measure::largest_drift {100} {110} {50}
} -match numbers -result {20 0}

test drift-missing {a point without its hot frequency fails} -body {
    measure::largest_drift {100 200} {110} {100 200}
} -returnCodes error -match glob -result {*each with a cold, a hot and a reference*}

test drift-garbled {a garbled frequency fails} -body {
    measure::largest_drift {100 200} {110 x} {100 200}
} -returnCodes error -match glob -result {*not a number: x}

cleanupTests
