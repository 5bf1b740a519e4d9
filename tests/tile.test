# Tile clock path measurement tests
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests] {*}$argv
source [file join $root scripts measure.tcl]
source [file join $root benches lib tile.tcl]

# Return the expected list when every value is within the tolerance
proc within {actual expected tolerance} {
    if {[llength $actual] != [llength $expected]} {
        return $actual
    }
    foreach got $actual want $expected {
        if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
            return $actual
        }
    }
    return $expected
}

# Sample a clock of 2 ns with 0.6 ns high, 50 ps edges, on a 7 ps grid
# It rises through 0.6 V at 0.325 + 2k ns and falls at 0.975 + 2k ns.
proc clock_wave {stop} {
    set times {}
    set values {}
    set count [expr {int($stop / 7e-12)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * 7e-12}]
        set phase [expr {fmod($time - 0.3e-9 + 4e-9, 2e-9)}]
        if {$phase < 50e-12} {
            set value [expr {1.2 * $phase / 50e-12}]
        } elseif {$phase < 650e-12} {
            set value 1.2
        } elseif {$phase < 700e-12} {
            set value [expr {1.2 * (700e-12 - $phase) / 50e-12}]
        } else {
            set value 0.0
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# Rising edges every 2 ns from 1 ns, as a ring's, up to stop
proc ring_edges {stop} {
    set edges {}
    for {set time 1e-9} {$time <= $stop} {set time [expr {$time + 2e-9}]} {
        lappend edges $time
    }
    return $edges
}

# Gated edges of a gate that passes a ring edge when the enable was high at
# the ring's previous falling edge, 1 ns earlier, delayed by 0.15 ns
proc gated_edges {ring intervals} {
    set gated {}
    foreach edge $ring {
        set sample [expr {$edge - 1e-9}]
        foreach interval $intervals {
            lassign $interval level t0 t1
            if {$sample > $t0 && $sample <= $t1 && $level} {
                lappend gated [expr {$edge + 0.15e-9}]
            }
        }
    }
    return $gated
}

lassign [clock_wave 9e-9] clockTimes clockValues
set clockRises [measure::crossings $clockTimes $clockValues 0.6 rise]
set clockFalls [measure::crossings $clockTimes $clockValues 0.6 fall]

# Enable high from 0, low from 6.5 to 13.3 ns, high from 13.3 to 20.1 ns, low to 30 ns
set enableRises {13.3e-9}
set enableFalls {6.5e-9 20.1e-9}
set intervals [measure::enable_intervals $enableRises $enableFalls 1 0 30e-9]
set ring [ring_edges 31e-9]

puts "tile.test: difference"

test difference-known {two signals subtract sample by sample} -body {
    measure::difference {1.0 0.5 0.2} {0.2 0.5 0.9}
} -match glob -result {0.8 0.0 -0.7*}

test difference-order {the second signal is taken from the first} -body {
    measure::difference {0.2 0.5 0.9} {1.0 0.5 0.2}
} -match glob -result {-0.8 0.0 0.7*}

test difference-lengths {signals of unequal length fail} -body {
    measure::difference {1 2 3} {1 2}
} -returnCodes error -match glob -result {*3 samples against 2}

test difference-garbled {a word among the samples fails} -body {
    measure::difference {1 two 3} {1 2 3}
} -returnCodes error -match glob -result {*not a number: two}

puts "tile.test: edge_delays"

test edge_delays-clock {the sampled clock falls 0.65 ns after each rise} -body {
    within [measure::edge_delays $clockRises $clockFalls 2e-9] {0.65e-9 0.65e-9 0.65e-9 0.65e-9 0.65e-9} 1e-13
} -result {0.65e-9 0.65e-9 0.65e-9 0.65e-9 0.65e-9}

test edge_delays-swapped {from falls to rises the delay is the low time, 1.35 ns} -body {
    within [measure::edge_delays $clockFalls $clockRises 2e-9] {1.35e-9 1.35e-9 1.35e-9 1.35e-9} 1e-13
} -result {1.35e-9 1.35e-9 1.35e-9 1.35e-9}

test edge_delays-late-edge {a from edge after the last to edge is left out} -body {
    measure::edge_delays {1 3 5} {1.5 3.5} 2
} -result {0.5 0.5}

test edge_delays-beyond-period {a delay of a whole period or more fails} -body {
    measure::edge_delays {1 3} {1.5 5.2} 2
} -returnCodes error -match glob -result {*edge at 3 has no later edge within 2}

test edge_delays-none {no edges to reach fail} -body {
    measure::edge_delays {1 3} {} 2
} -returnCodes error -match glob -result {*no edges to reach}

test edge_delays-unordered {edges out of order fail} -body {
    measure::edge_delays {1 3 2} {1.5 3.5} 2
} -returnCodes error -match glob -result {*do not increase at 2}

test edge_delays-garbled {a word among the edges fails} -body {
    measure::edge_delays {1 late} {1.5 3.5} 2
} -returnCodes error -match glob -result {*not a number: late}

test edge_delays-period {a period that is not positive fails} -body {
    measure::edge_delays {1 3} {1.5 3.5} 0
} -returnCodes error -match glob -result {*period must be positive*}

puts "tile.test: duty_pct"

test duty_pct-clock {the sampled clock is high 32.5% of its period} -body {
    within [measure::duty_pct $clockRises $clockFalls] 32.5 1e-6
} -result 32.5

test duty_pct-swapped {rises and falls exchanged give the low share, 67.5%} -body {
    within [measure::duty_pct $clockFalls $clockRises] 67.5 1e-6
} -result 67.5

test duty_pct-one-pulse {a rise and a fall give no whole period} -body {
    measure::duty_pct {1e-9} {2e-9}
} -returnCodes error -match glob -result {*needs a whole high and a whole low pulse*}

test duty_pct-none {no edges fail} -body {
    measure::duty_pct {} {}
} -returnCodes error -match glob -result {*needs a whole high and a whole low pulse*}

test duty_pct-garbled {a word among the edges fails} -body {
    measure::duty_pct {1e-9 x} {2e-9}
} -returnCodes error -match glob -result {*not a number: x}

puts "tile.test: supply_sensitivity"

test supply_sensitivity-known {3 ps more for 30 mV less is -0.1 ps/mV} -body {
    within [expr {1e9 * [measure::supply_sensitivity 900e-12 903e-12 0.03]}] -0.1 1e-9
} -result -0.1

test supply_sensitivity-sign {the delay at the high supply comes first} -body {
    within [expr {1e9 * [measure::supply_sensitivity 903e-12 900e-12 0.03]}] 0.1 1e-9
} -result 0.1

test supply_sensitivity-zero-step {a supply step of zero fails} -body {
    measure::supply_sensitivity 900e-12 903e-12 0
} -returnCodes error -match glob -result {*must be positive*}

test supply_sensitivity-garbled {a delay that is not a number fails} -body {
    measure::supply_sensitivity 900e-12 {} 0.03
} -returnCodes error -match glob -result {*delay_low holds a value that is not a number*}

test supply_sensitivity-worst-first {the larger of two sensitivities is picked when it comes first} -body {
    measure::worst_abs {-0.25 0.1}
} -result -0.25

test supply_sensitivity-worst-last {the larger of two sensitivities is picked when it comes last} -body {
    measure::worst_abs {0.1 -0.25}
} -result -0.25

puts "tile.test: gated_sources"

test gated_sources-known {each gated edge goes back to the last ring edge before it} -body {
    measure::gated_sources {1 3 5 7} {1.15 5.15 7.15} 2
} -result {1 5 7}

test gated_sources-early {a gated edge before any ring edge fails} -body {
    measure::gated_sources {1 3 5} {0.5 3.15} 2
} -returnCodes error -match glob -result {*edge at 0.5 has no ring edge*}

test gated_sources-gap {a gated edge a period or more after its ring edge fails} -body {
    measure::gated_sources {1 3 5} {7.2} 2
} -returnCodes error -match glob -result {*edge at 7.2 has no ring edge within 2*}

test gated_sources-garbled {a word among the gated edges fails} -body {
    measure::gated_sources {1 3 5} {1.15 x} 2
} -returnCodes error -match glob -result {*not a number: x}

puts "tile.test: enable_intervals"

test enable_intervals-known {a fall, a rise and a fall give four levels} -body {
    measure::enable_intervals $enableRises $enableFalls 1 0 30e-9
} -result {{1 0 6.5e-9} {0 6.5e-9 13.3e-9} {1 13.3e-9 20.1e-9} {0 20.1e-9 30e-9}}

test enable_intervals-window {crossings outside the span are left out} -body {
    measure::enable_intervals $enableRises $enableFalls 0 10e-9 18e-9
} -result {{0 10e-9 13.3e-9} {1 13.3e-9 18e-9}}

test enable_intervals-steady {no crossing gives one level} -body {
    measure::enable_intervals {} {} 1 0 5e-9
} -result {{1 0 5e-9}}

test enable_intervals-wrong-initial {a first rise while the enable is high fails} -body {
    measure::enable_intervals $enableRises $enableFalls 1 10e-9 30e-9
} -returnCodes error -match glob -result {*a rise at 13.3e-9 while the enable is already high}

test enable_intervals-two-falls {two falls in a row fail} -body {
    measure::enable_intervals {} {6.5e-9 20.1e-9} 1 0 30e-9
} -returnCodes error -match glob -result {*a fall at 20.1e-9 while the enable is already low}

test enable_intervals-level {an initial level that is not 0 or 1 fails} -body {
    measure::enable_intervals {} {} high 0 5e-9
} -returnCodes error -match glob -result {*initial level must be 0 or 1*}

test enable_intervals-span {a stop before the start fails} -body {
    measure::enable_intervals {} {} 1 5e-9 1e-9
} -returnCodes error -match glob -result {*is not after start*}

puts "tile.test: gate counts"

set gated [gated_edges $ring $intervals]
set sources [measure::gated_sources $ring $gated 2e-9]

test gate-healthy-pass {a gate that follows its enable loses no cycle beyond one} -body {
    measure::gate_pass_errors $ring $sources $intervals
} -result 0

test gate-healthy-stray {a gate that follows its enable passes only the cycle after each fall} -body {
    measure::gate_stray_edges $sources $intervals 2e-9
} -result 0

test gate-healthy-counts {the healthy gate passes 2 of the 3 cycles in the first high level and all 3 in the second} -body {
    list [measure::count_between $sources 0 6.5e-9] [measure::count_between $sources 13.3e-9 20.1e-9] \
        [measure::count_between $ring 13.3e-9 20.1e-9]
} -result {2 3 3}

test gate-stuck-open-pass {a gate stuck open passes every cycle} -body {
    measure::gate_pass_errors $ring [measure::gated_sources $ring [lmap edge $ring {expr {$edge + 0.15e-9}}] 2e-9] $intervals
} -result 0

test gate-stuck-open-stray {a gate stuck open passes 7 cycles in the low levels past their first period} -body {
    measure::gate_stray_edges [measure::gated_sources $ring [lmap edge $ring {expr {$edge + 0.15e-9}}] 2e-9] $intervals 2e-9
} -result 7

test gate-stuck-closed-pass {a gate stuck closed misses 2 cycles beyond the one allowed in each high level} -body {
    measure::gate_pass_errors $ring {} $intervals
} -result 4

test gate-stuck-closed-stray {a gate stuck closed passes nothing while the enable is low} -body {
    measure::gate_stray_edges {} $intervals 2e-9
} -result 0

test gate-late-fall {a gate that stops one cycle late passes one stray cycle a low level} -body {
    set late {}
    foreach edge $ring {
        set sample [expr {$edge - 3e-9}]
        foreach interval $intervals {
            lassign $interval level t0 t1
            if {$sample > $t0 && $sample <= $t1 && $level} {
                lappend late [expr {$edge + 0.15e-9}]
            }
        }
    }
    measure::gate_stray_edges [measure::gated_sources $ring $late 2e-9] $intervals 2e-9
} -result 2

test gate-first-period {a cycle 1.5 ns after the fall, inside the first period, is not stray} -body {
    measure::gate_stray_edges {7e-9} {{1 0 5.5e-9} {0 5.5e-9 12e-9}} 2e-9
} -result 0

test gate-second-period {a cycle 2.5 ns after the fall, past the first period, is stray} -body {
    measure::gate_stray_edges {8e-9} {{1 0 5.5e-9} {0 5.5e-9 12e-9}} 2e-9
} -result 1

test gate-garbled-interval {an interval without an end fails} -body {
    measure::gate_pass_errors $ring $sources {{1 0}}
} -returnCodes error -match glob -result {*is not a level, a start and an end}

test gate-garbled-level {an interval with a level of 2 fails} -body {
    measure::gate_stray_edges $sources {{2 0 5e-9}} 2e-9
} -returnCodes error -match glob -result {*garbled interval*}

test gate-no-intervals {no intervals fail} -body {
    measure::gate_pass_errors $ring $sources {}
} -returnCodes error -match glob -result {*no intervals}

test gate-garbled-source {a word among the sources fails} -body {
    measure::gate_stray_edges {1e-9 x} $intervals 2e-9
} -returnCodes error -match glob -result {*not a number: x}

puts "tile.test: toggles"

test toggles-repeat {the generator gives the same times for the same seed} -body {
    expr {[tile::toggles 24e-9 20 12345 2e-9 2] eq [tile::toggles 24e-9 20 12345 2e-9 2]}
} -result 1

test toggles-gaps {every gap lies in 2.2 to 2.6 ns or 4.2 to 4.6 ns, and both kinds occur} -body {
    set times [tile::toggles 24e-9 20 12345 2e-9 2]
    set kinds {}
    set previous 24e-9
    foreach time $times {
        set gap [expr {$time - $previous}]
        if {$gap >= 2.2e-9 && $gap <= 2.6e-9} {
            dict set kinds short 1
        } elseif {$gap >= 4.2e-9 && $gap <= 4.6e-9} {
            dict set kinds long 1
        } else {
            dict set kinds bad $gap
        }
        set previous $time
    }
    lsort [dict keys $kinds]
} -result {long short}

cleanupTests
