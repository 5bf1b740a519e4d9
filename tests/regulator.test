# Regulator measurement tests
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests] {*}$argv
source [file join $root scripts measure.tcl]
source [file join $root benches lib regulator.tcl]

# Integrate a shift against cos and sin by the trapezoid rule
proc weighted {shift omega span steps} {
    set cosine 0.0
    set sine 0.0
    set step [expr {$span / $steps}]
    for {set index 0} {$index <= $steps} {incr index} {
        set time [expr {$index * $step}]
        set weight [expr {($index == 0 || $index == $steps) ? 0.5 : 1.0}]
        set value [{*}$shift $time]
        set cosine [expr {$cosine + $weight * $step * $value * cos($omega * $time)}]
        set sine [expr {$sine + $weight * $step * $value * sin($omega * $time)}]
    }
    return [list $cosine $sine]
}

# Shifts of a resistive and an RC output for a step current
proc resistive {resistance current time} {
    return [expr {-$resistance * $current}]
}
proc filtered {resistance capacitance current time} {
    return [expr {-$resistance * $current * (1.0 - exp(-$time / ($resistance * $capacitance)))}]
}

# Impedance of an RC output at one frequency
proc rc_impedance {resistance capacitance frequency} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    return [expr {$resistance / hypot(1.0, $omega * $resistance * $capacitance)}]
}

proc step_case {shift frequency span} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    lassign [weighted $shift $omega $span 20000] cosine sine
    set settled [{*}$shift $span]
    return [measure::step_impedance 200e-6 $settled $span $omega $cosine $sine]
}

test step-resistor {a flat 5 Ohm output reads 5 Ohm at 1 MHz} -body {
    format %.4f [step_case {resistive 5.0 200e-6} 1e6 600e-9]
} -result 5.0000

test step-resistor-low {a flat output reads the same at 0.1 MHz, where the span is a fraction of a period} -body {
    format %.4f [step_case {resistive 5.0 200e-6} 1e5 600e-9]
} -result 5.0000

test step-rc-corner {20 Ohm behind 1 nF reads 1/sqrt(2) of 20 Ohm at its corner} -body {
    set expected [rc_impedance 20.0 1e-9 7.957747e6]
    set got [step_case {filtered 20.0 1e-9 200e-6} 7.957747e6 600e-9]
    expr {abs($got / $expected - 1.0) < 2e-3 ? "match" : "$got against $expected"}
} -result match

test step-rc-high {20 Ohm behind 1 nF reads 3.2 Ohm at 50 MHz, not the flat 20 Ohm} -body {
    set expected [rc_impedance 20.0 1e-9 50e6]
    set got [step_case {filtered 20.0 1e-9 200e-6} 50e6 600e-9]
    expr {abs($got / $expected - 1.0) < 5e-3 ? "match" : "$got against $expected"}
} -result match

test step-swapped {cosine and sine given in the wrong order read wrong} -body {
    set omega [expr {2.0 * acos(-1) * 10e6}]
    lassign [weighted {filtered 20.0 1e-9 200e-6} $omega 600e-9 20000] cosine sine
    set settled [filtered 20.0 1e-9 200e-6 600e-9]
    set right [measure::step_impedance 200e-6 $settled 600e-9 $omega $cosine $sine]
    set wrong [measure::step_impedance 200e-6 $settled 600e-9 $omega $sine $cosine]
    expr {abs($wrong / $right - 1.0) > 0.1 ? "differ" : "same"}
} -result differ

test step-zero-current {a zero current step fails} -body {
    measure::step_impedance 0 1e-3 600e-9 6.28e6 0 0
} -returnCodes error -match glob -result {*current step is zero}

test step-garbled {a measure that is not a number fails} -body {
    measure::step_impedance 200e-6 1e-3 600e-9 6.28e6 nan 0
} -returnCodes error -match glob -result {*cosine holds a value that is not a number*}

test step-no-span {a span of zero fails} -body {
    measure::step_impedance 200e-6 1e-3 0 6.28e6 0 0
} -returnCodes error -match glob -result {*must be positive}

# Integrate a tone over whole periods of the window
proc tone_case {amplitude phase frequency window} {
    set omega [expr {2.0 * acos(-1) * $frequency}]
    lassign [weighted [list tone $amplitude $phase $omega] $omega $window 40000] cosine sine
    return [measure::tone_amplitude $cosine $sine $window]
}
proc tone {amplitude phase omega time} {
    return [expr {$amplitude * sin($omega * $time + $phase)}]
}

test tone-amplitude {1.5 mV at 20 MHz over 400 ns reads 1.5 mV} -body {
    format %.5f [expr {[tone_case 1.5e-3 0.7 20e6 400e-9] * 1e3}]
} -result 1.50000

test tone-phase {the amplitude does not depend on the tone's phase} -body {
    format %.5f [expr {[tone_case 1.5e-3 2.1 5e6 400e-9] * 1e3}]
} -result 1.50000

test tone-garbled {a window of zero fails} -body {
    measure::tone_amplitude 1e-12 1e-12 0
} -returnCodes error -match glob -result {*must be positive}

test tone-text {an integral that is text fails} -body {
    measure::tone_amplitude none 1e-12 400e-9
} -returnCodes error -match glob -result {*cosine holds a value that is not a number*}

test supply-resistance {20 mV for 0.144 mA more reads 138.9 Ohm} -body {
    format %.1f [measure::supply_resistance 0.84 1.457e-3 0.86 1.601e-3]
} -result 138.9

test supply-resistance-swapped {supplies given high first fail instead of reading negative} -body {
    measure::supply_resistance 0.86 1.601e-3 0.84 1.457e-3
} -returnCodes error -match glob -result {*must lie above*}

test supply-resistance-falling {a current that falls with the supply fails} -body {
    measure::supply_resistance 0.84 1.601e-3 0.86 1.457e-3
} -returnCodes error -match glob -result {*does not rise*}

test supply-resistance-garbled {a current that is not a number fails} -body {
    measure::supply_resistance 0.84 {} 0.86 1.601e-3
} -returnCodes error -match glob -result {*amps_low holds a value that is not a number*}

test ratio-worst-last {the worst of 7.4, 8.8 and 19.4 Ohm over 13.9 Ohm reads 1.396} -body {
    format %.3f [measure::impedance_ratio {7.4 8.8 19.4} 139.0 0.1]
} -result 1.396

test ratio-worst-first {the worst is found when it comes first} -body {
    format %.3f [measure::impedance_ratio {19.4 8.8 7.4} 139.0 0.1]
} -result 1.396

test ratio-inside {9.3 Ohm against a tenth of 139 Ohm reads under 1} -body {
    format %.3f [measure::impedance_ratio {7.4 8.1 9.3} 139.0 0.1]
} -result 0.669

test ratio-empty {no impedances fail} -body {
    measure::impedance_ratio {} 139.0 0.1
} -returnCodes error -match glob -result {*no impedances*}

test ratio-garbled {an impedance that is not a number fails} -body {
    measure::impedance_ratio {7.4 nan 9.3} 139.0 0.1
} -returnCodes error -match glob -result {*impedances holds a value that is not a number*}

test ratio-no-resistance {a resistance of zero fails} -body {
    measure::impedance_ratio {7.4 8.1 9.3} 0 0.1
} -returnCodes error -match glob -result {*must be positive}

test ring-stop-unknown {with nothing measured the run keeps its full length} -body {
    format %.1f [expr {1e9 * [regulator::ring_stop [dict create] 2 0.70 14 60e-9]}]
} -result 60.0

test ring-stop-slower-band {band 2 at 430 MHz bounds band 1 at the same tune: 3 ns + 1.1 x 15 / 430 MHz} -body {
    format %.1f [expr {1e9 * [regulator::ring_stop [dict create {2 0.70} 430e6] 1 0.70 14 60e-9]}]
} -result 42.0

test ring-stop-fastest-first {the fastest bound is kept when it comes first} -body {
    set known [dict create {2 0.70} 430e6 {3 0.70} 330e6]
    format %.1f [expr {1e9 * [regulator::ring_stop $known 1 0.70 14 60e-9]}]
} -result 42.0

test ring-stop-fastest-last {the fastest bound is kept when it comes last} -body {
    set known [dict create {3 0.70} 330e6 {2 0.70} 430e6]
    format %.1f [expr {1e9 * [regulator::ring_stop $known 1 0.70 14 60e-9]}]
} -result 42.0

test ring-stop-faster-band {a faster band bounds nothing} -body {
    format %.1f [expr {1e9 * [regulator::ring_stop [dict create {1 0.70} 566e6] 2 0.70 14 60e-9]}]
} -result 60.0

test ring-stop-higher-tune {a slower band at a higher tune bounds nothing} -body {
    format %.1f [expr {1e9 * [regulator::ring_stop [dict create {2 0.80} 480e6] 1 0.70 14 60e-9]}]
} -result 60.0

test ring-stop-same-band {band 1 at 566 MHz and 0.70 V bounds it at 0.60 V by 0.7 of that} -body {
    format %.1f [expr {1e9 * [regulator::ring_stop [dict create {1 0.70} 566e6] 1 0.60 14 60e-9]}]
} -result 45.0

test ring-stop-eleven-edges {eleven edges at 500 MHz end at 3 ns + 1.1 x 12 / 500 MHz} -body {
    format %.1f [expr {1e9 * [regulator::ring_stop [dict create {2 0.55} 500e6] 2 0.55 11 45e-9]}]
} -result 30.0

test ring-stop-capped {a slow bound never runs past the full length} -body {
    format %.1f [expr {1e9 * [regulator::ring_stop [dict create {7 0.30} 100e6] 1 0.70 14 60e-9]}]
} -result 60.0

test ring-stop-garbled-frequency {a frequency that is not a number fails} -body {
    regulator::ring_stop [dict create {2 0.70} fast] 1 0.70 14 60e-9
} -returnCodes error -match glob -result {*garbled entry*}

test ring-stop-garbled-key {an entry without its tune fails} -body {
    regulator::ring_stop [dict create 2 430e6] 1 0.70 14 60e-9
} -returnCodes error -match glob -result {*garbled entry*}

test ring-stop-garbled-band {a band that is not a number fails} -body {
    regulator::ring_stop [dict create] {} 0.70 14 60e-9
} -returnCodes error -match glob -result {*band is not a number*}

# Sampled ring ripple on a level that steps and decays
# The ripple is a 2 ns sine of 5 mV, so one cycle's mean is the level alone. The times run in uneven
# steps, as a transient's do.
proc decaying {level step start tau time} {
    set value [expr {$level + 5e-3 * sin(2.0 * acos(-1) * $time / 2e-9)}]
    if {$time > $start} {
        set value [expr {$value + $step * exp(-($time - $start) / $tau)}]
    }
    return $value
}
proc sampled {shape stop} {
    set times {}
    set values {}
    set time 0.0
    set index 0
    while {$time <= $stop} {
        lappend times $time
        lappend values [{*}$shape $time]
        set time [expr {$time + (($index % 3) ? 37e-12 : 91e-12)}]
        incr index
    }
    return [list $times $values]
}
proc edges {first period stop} {
    set result {}
    for {set edge $first} {$edge <= $stop} {set edge [expr {$edge + $period}]} {
        lappend result $edge
    }
    return $result
}

test cycle-means-level {cycles of a rippled 0.85 V level read 0.85 V within 5 uV} -body {
    lassign [sampled {decaying 0.85 0 1 1e-9} 100e-9] times values
    set worst 0.0
    foreach {end mean} [regulator::cycle_means $times $values [edges 1.3e-9 2e-9 99e-9]] {
        set worst [expr {max($worst, abs($mean - 0.85))}]
    }
    expr {$worst < 5e-6 ? "flat" : "off by $worst"}
} -result flat

test cycle-means-ramp {a ramp's cycle reads its middle, not its start or end} -body {
    set times {0 10e-9}
    set values {0.0 1.0}
    lassign [regulator::cycle_means $times $values {2e-9 6e-9}] end mean
    format "%.3g %.4f" $end $mean
} -result {6e-09 0.4000}

test cycle-means-outside {edges past the samples fail} -body {
    regulator::cycle_means {0 1e-9 2e-9} {0 0 0} {0.5e-9 3e-9}
} -returnCodes error -match glob -result {*outside the samples}

test cycle-means-backward {edges that run backward fail} -body {
    regulator::cycle_means {0 1e-9 2e-9} {0 0 0} {1.5e-9 0.5e-9}
} -returnCodes error -match glob -result {*do not advance*}

test cycle-means-garbled {an edge that is not a number fails} -body {
    regulator::cycle_means {0 1e-9 2e-9} {0 0 0} {0.5e-9 late}
} -returnCodes error -match glob -result {*not a number*}

# A 1 mV step decaying with 50 ns is within 0.2 mV once exp(-t/50 ns) < 0.2, 80.5 ns after it
proc settle_case {step tau {stop 400e-9}} {
    lassign [sampled [list decaying 0.85 $step 40e-9 $tau] $stop] times values
    set means [regulator::cycle_means $times $values [edges 1.3e-9 2e-9 [expr {$stop - 1e-9}]]]
    set final [regulator::window_mean $means [expr {$stop - 40e-9}] $stop]
    return [expr {[regulator::settle_time $means $final 0.2e-3 40e-9] * 1e9}]
}

test settle-decay {a 1 mV step with 50 ns settles within one cycle of 80.5 ns} -body {
    set got [settle_case 1e-3 50e-9]
    expr {$got > 79.0 && $got < 82.5 ? "match" : "read $got ns"}
} -result match

test settle-slower {a time constant twice as long, run long enough to settle, reads about twice the time} -body {
    set got [settle_case 1e-3 100e-9 800e-9]
    expr {$got > 159.0 && $got < 163.5 ? "match" : "read $got ns"}
} -result match

test settle-negative {a step down settles in the same time as a step up} -body {
    set got [settle_case -1e-3 50e-9]
    expr {$got > 79.0 && $got < 82.5 ? "match" : "read $got ns"}
} -result match

test settle-inside {a step inside the band reads zero} -body {
    settle_case 0.1e-3 50e-9
} -result 0.0

test settle-no-cycle {cycles that all end before the step fail} -body {
    regulator::settle_time {10e-9 0.85 12e-9 0.85} 0.85 0.2e-3 40e-9
} -returnCodes error -match glob -result {*no cycle ends after*}

test settle-garbled {a final value that is not a number fails} -body {
    regulator::settle_time {50e-9 0.85} none 0.2e-3 40e-9
} -returnCodes error -match glob -result {*final is not a number*}

test window-mean-empty {a window with no cycle fails} -body {
    regulator::window_mean {50e-9 0.85} 100e-9 140e-9
} -returnCodes error -match glob -result {*no cycle ends*}

test spare-loads {each spare output ends in the regulator's reference string, R1A and R1B in series} -body {
    regulator::spare_loads {iref1 iref2}
} -result "xspare1 iref1 0 0 rppd w=1u l=245.05u\nxspare2 iref2 0 0 rppd w=1u l=245.05u\n"

test spare-loads-none {no spare outputs place no loads} -body {
    regulator::spare_loads {}
} -result {}

cleanupTests
