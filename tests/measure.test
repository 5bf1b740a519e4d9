# Measurement tests
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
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

# Sample a trapezoid wave from low to high
proc square {period delay ramp width low high step stop} {
    set times {}
    set values {}
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set phase [expr {$time - $delay}]
        if {$phase < 0} {
            set value $low
        } else {
            set phase [expr {fmod($phase, $period)}]
            if {$phase < $ramp} {
                set value [expr {$low + ($high - $low) * $phase / $ramp}]
            } elseif {$phase < $ramp + $width} {
                set value $high
            } elseif {$phase < 2 * $ramp + $width} {
                set value [expr {$high - ($high - $low) * ($phase - $ramp - $width) / $ramp}]
            } else {
                set value $low
            }
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# Sample a sine that rises through its offset at delay
proc sine {frequency delay amplitude offset step stop} {
    set times {}
    set values {}
    set count [expr {int($stop / $step)}]
    set pi [expr {acos(-1)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend values [expr {$offset + $amplitude * sin(2 * $pi * $frequency * ($time - $delay))}]
    }
    return [list $times $values]
}

# Build the test signals
# The square rises through 0.6 V at 1.08, 5.08 and 9.08 ns and falls at
# 2.58, 6.58 and 10.58 ns. The sine rises at 0.3, 4.3 and 8.3 ns on a
# 37 ps grid that never lands on a crossing.
lassign [square 4e-9 1.03e-9 0.1e-9 1.4e-9 0.0 1.2 10e-12 12e-9] squareTimes squareValues
lassign [square 4e-9 1.08e-9 0.1e-9 1.4e-9 0.0 1.2 10e-12 12e-9] lateTimes lateValues
lassign [square 4e-9 0.98e-9 0.1e-9 1.4e-9 0.0 1.2 10e-12 12e-9] earlyTimes earlyValues
lassign [sine 250e6 0.3e-9 0.5 0.6 37e-12 12e-9] sineTimes sineValues
set squareRises [measure::crossings $squareTimes $squareValues 0.6 rise]

# Read the ngspice case
# pulse_rc.cir drives a 500 ohm and 1 pF low-pass with a 10 ns pulse of
# 100 ps edges, so v(a) lags v(in) by 0.347 ns at 0.6 V.
set ngspice [measure::read_table [file join $cases pulse_rc.txt]]
set spiceTime [dict get $ngspice time]

puts "measure.test: read_table"

test read_table-ngspice-columns {the case file has its header names in order} -body {
    dict keys $ngspice
} -result {time v(in) v(a) i(vdd) i(vsink)}

test read_table-ngspice-rows {every column of the case file has every row} -body {
    lmap name [dict keys $ngspice] {llength [dict get $ngspice $name]}
} -result {1245 1245 1245 1245 1245}

test read_table-ngspice-ends {the case file spans 0 to 30 ns} -body {
    list [lindex $spiceTime 0] [lindex $spiceTime end]
} -match numbers -result {0 30e-9}

test read_table-ngspice-supplies {the case file keeps the sign of each supply current} -body {
    list [lindex [dict get $ngspice i(vdd)] 0] [lindex [dict get $ngspice i(vsink)] 0]
} -match numbers -result {-1.2e-3 1e-3}

test read_table-fresh-ngspice {ngspice on this machine still writes the case format} -setup {
    set folder [makeDirectory fresh]
    file copy -force [file join $cases pulse_rc.cir] $folder
    set start [pwd]
} -body {
    cd $folder
    exec ngspice -b pulse_rc.cir 2>@1
    cd $start
    set fresh [measure::read_table [file join $folder pulse_rc.txt]]
    list [dict keys $fresh] [expr {[llength [dict get $fresh time]] > 1000}]
} -cleanup {
    cd $start
    removeDirectory fresh
} -result {{time v(in) v(a) i(vdd) i(vsink)} 1}

test read_table-small {a small table reads exactly} -setup {
    set path [makeFile " time v(out)\ti(vdd)\n 0.0e+00 1.5e-01 -2.0e-03 \r\n\n 1.0e-09  3.0e-01 -4.0e-03\n" small.txt]
} -body {
    measure::read_table $path
} -cleanup {
    removeFile small.txt
} -result {time {0.0 1e-9} v(out) {0.15 0.3} i(vdd) {-0.002 -0.004}}

test read_table-integer {a bare integer with a leading zero reads as decimal} -setup {
    set path [makeFile "time v(out)\n0 010\n1 011\n" integer.txt]
} -body {
    dict get [measure::read_table $path] v(out)
} -cleanup {
    removeFile integer.txt
} -result {10.0 11.0}

test read_table-missing-file {a missing file fails} -body {
    measure::read_table [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {*no such file*absent.txt}

test read_table-directory {a path that is not a file fails} -body {
    measure::read_table [temporaryDirectory]
} -returnCodes error -match glob -result {*cannot read*}

test read_table-empty-file {an empty file fails} -setup {
    set path [makeFile "" empty.txt]
} -body {
    measure::read_table $path
} -cleanup {
    removeFile empty.txt
} -returnCodes error -match glob -result {*is empty}

test read_table-blank-file {a file of blank lines fails} -setup {
    set path [makeFile "\n  \n\t\n" blank.txt]
} -body {
    measure::read_table $path
} -cleanup {
    removeFile blank.txt
} -returnCodes error -match glob -result {*is empty}

test read_table-no-header {a table without names fails} -setup {
    set path [makeFile "0.0 1.0\n1.0 2.0\n" bare.txt]
} -body {
    measure::read_table $path
} -cleanup {
    removeFile bare.txt
} -returnCodes error -match glob -result {*no header*}

test read_table-header-only {a header without rows fails} -setup {
    set path [makeFile "time v(out)\n" header.txt]
} -body {
    measure::read_table $path
} -cleanup {
    removeFile header.txt
} -returnCodes error -match glob -result {*no rows}

test read_table-non-numeric {a word among the numbers fails} -setup {
    set path [makeFile "time v(out)\n0.0 1.0\n1.0 high\n" word.txt]
} -body {
    measure::read_table $path
} -cleanup {
    removeFile word.txt
} -returnCodes error -match glob -result {*line 3 column v(out) is not a number: high}

test read_table-nan {a nan from a failed run fails} -setup {
    set path [makeFile "time v(out)\n0.0 1.0\n1.0 nan\n" nan.txt]
} -body {
    measure::read_table $path
} -cleanup {
    removeFile nan.txt
} -returnCodes error -match glob -result {*not a number: nan}

test read_table-malformed-number {a number with two points fails} -setup {
    set path [makeFile "time v(out)\n0.0 1.0\n1.0 1.2.3\n" points.txt]
} -body {
    measure::read_table $path
} -cleanup {
    removeFile points.txt
} -returnCodes error -match glob -result {*not a number: 1.2.3}

test read_table-short-row {a row with a missing field fails} -setup {
    set path [makeFile "time v(out) i(vdd)\n0.0 1.0 2.0\n1.0 1.0\n" short.txt]
} -body {
    measure::read_table $path
} -cleanup {
    removeFile short.txt
} -returnCodes error -match glob -result {*line 3 has 2 fields, the header has 3}

test read_table-long-row {a row with an extra field fails} -setup {
    set path [makeFile "time v(out)\n0.0 1.0\n1.0 1.0 2.0\n" long.txt]
} -body {
    measure::read_table $path
} -cleanup {
    removeFile long.txt
} -returnCodes error -match glob -result {*line 3 has 3 fields, the header has 2}

test read_table-repeated-time {a scale that stalls fails} -setup {
    set path [makeFile "time v(out)\n0.0 1.0\n1.0 1.0\n1.0 2.0\n" stall.txt]
} -body {
    measure::read_table $path
} -cleanup {
    removeFile stall.txt
} -returnCodes error -match glob -result {*line 4 time 1.0 does not increase*}

test read_table-falling-time {a scale that goes back fails} -setup {
    set path [makeFile "time v(out)\n0.0 1.0\n2.0 1.0\n1.0 2.0\n" back.txt]
} -body {
    measure::read_table $path
} -cleanup {
    removeFile back.txt
} -returnCodes error -match glob -result {*line 4 time 1.0 does not increase*}

test read_table-repeated-name {a header naming a column twice fails} -setup {
    set path [makeFile "time v(out) v(out)\n0.0 1.0 1.0\n" twice.txt]
} -body {
    measure::read_table $path
} -cleanup {
    removeFile twice.txt
} -returnCodes error -match glob -result {*repeats a column name*}

puts "measure.test: crossings"

test crossings-square-rise {a square rises at mid-ramp} -body {
    set squareRises
} -match numbers -result {1.08e-9 5.08e-9 9.08e-9}

test crossings-square-fall {a square falls at mid-ramp} -body {
    measure::crossings $squareTimes $squareValues 0.6 fall
} -match numbers -result {2.58e-9 6.58e-9 10.58e-9}

test crossings-sine-rise {a sampled sine rises at its delay} -body {
    within [measure::crossings $sineTimes $sineValues 0.6 rise] {0.3e-9 4.3e-9 8.3e-9} 0.1e-12
} -result {0.3e-9 4.3e-9 8.3e-9}

test crossings-sine-fall {a sampled sine falls half a period after its delay} -body {
    within [measure::crossings $sineTimes $sineValues 0.6 fall] {2.3e-9 6.3e-9 10.3e-9} 0.1e-12
} -result {2.3e-9 6.3e-9 10.3e-9}

test crossings-other-level {a level near the top moves rise later and fall earlier} -body {
    list {*}[measure::crossings $squareTimes $squareValues 1.08 rise] \
        {*}[measure::crossings $squareTimes $squareValues 1.08 fall]
} -match numbers -result {1.12e-9 5.12e-9 9.12e-9 2.54e-9 6.54e-9 10.54e-9}

test crossings-sample-on-level {a sample exactly at the level is the crossing} -body {
    list [measure::crossings {0 1 2 3 4} {0 0.5 1 0.5 0} 0.5 rise] \
        [measure::crossings {0 1 2 3 4} {0 0.5 1 0.5 0} 0.5 fall]
} -result {1 3}

test crossings-plateau {a plateau at the level crosses at its start} -body {
    measure::crossings {0 1 2 3} {0 0.5 0.5 1} 0.5 rise
} -result {1}

test crossings-touch {a touch that turns back is no crossing} -body {
    list [measure::crossings {0 1 2} {0 0.5 0} 0.5 rise] \
        [measure::crossings {0 1 2} {1 0.5 1} 0.5 fall]
} -result {{} {}}

test crossings-flat {a signal that stays below the level has no edges} -body {
    measure::crossings {0 1 2} {0.1 0.2 0.1} 0.5 rise
} -result {}

test crossings-ngspice-rise {the case input rises at mid-ramp} -body {
    within [measure::crossings $spiceTime [dict get $ngspice v(in)] 0.6 rise] \
        {1.05e-9 11.05e-9 21.05e-9} 1e-15
} -result {1.05e-9 11.05e-9 21.05e-9}

test crossings-ngspice-fall {the case input falls at mid-ramp} -body {
    within [measure::crossings $spiceTime [dict get $ngspice v(in)] 0.6 fall] \
        {6.05e-9 16.05e-9 26.05e-9} 1e-15
} -result {6.05e-9 16.05e-9 26.05e-9}

test crossings-edge-word {an edge other than rise or fall fails} -body {
    measure::crossings $squareTimes $squareValues 0.6 up
} -returnCodes error -match glob -result {*edge must be rise or fall*}

test crossings-edge-case {the edge word is case sensitive} -body {
    measure::crossings $squareTimes $squareValues 0.6 Rise
} -returnCodes error -match glob -result {*edge must be rise or fall*}

test crossings-length-mismatch {times and values of different length fail} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*3 times but 2 values}

test crossings-one-sample {one sample fails} -body {
    measure::crossings {0} {1} 0.5 rise
} -returnCodes error -match glob -result {*at least two samples*}

test crossings-no-samples {no samples fail} -body {
    measure::crossings {} {} 0.5 fall
} -returnCodes error -match glob -result {*at least two samples*}

puts "measure.test: window, periods, frequency"

test window-inclusive {edges on the window bounds are kept} -body {
    measure::window {1 2 3 4 5} 2 4
} -result {2 3 4}

test window-inside {edges outside the window are dropped} -body {
    measure::window {1 2 3 4 5} 2.5 3.5
} -result {3}

test window-empty {a window between edges keeps nothing} -body {
    measure::window {1 2 3} 1.2 1.8
} -result {}

test window-reversed {a window ending before it starts fails} -body {
    measure::window {1 2 3} 3 1
} -returnCodes error -match glob -result {*before t0*}

test periods-uneven {periods are successive differences} -body {
    measure::periods {1 3 6 10}
} -result {2 3 4}

test periods-square {the square repeats every 4 ns} -body {
    measure::periods $squareRises
} -match numbers -result {4e-9 4e-9}

test periods-one-edge {one edge fails} -body {
    measure::periods {1}
} -returnCodes error -match glob -result {*at least two edges*}

test periods-no-edges {no edges fail} -body {
    measure::periods {}
} -returnCodes error -match glob -result {*at least two edges*}

test frequency-square {the square runs at 250 MHz} -body {
    measure::frequency $squareRises
} -match numbers -result 250e6

test frequency-uneven {frequency counts intervals over the span} -body {
    measure::frequency {0 1 3}
} -match numbers -result 0.6666666666666666

test frequency-ngspice {the case input runs at 100 MHz} -body {
    within [measure::frequency [measure::crossings $spiceTime [dict get $ngspice v(in)] 0.6 rise]] 100e6 1e3
} -result 100e6

test frequency-one-edge {one edge fails} -body {
    measure::frequency {1e-9}
} -returnCodes error -match glob -result {*at least two edges*}

test frequency-equal-edges {edges that do not advance fail} -body {
    measure::frequency {1e-9 1e-9}
} -returnCodes error -match glob -result {*do not advance*}

puts "measure.test: phase_errors"

test phase_errors-lagging {a feedback 50 ps late gives positive errors} -body {
    measure::phase_errors $squareRises [measure::crossings $lateTimes $lateValues 0.6 rise]
} -match numbers -result {50e-12 50e-12 50e-12}

test phase_errors-leading {a feedback 50 ps early gives negative errors} -body {
    measure::phase_errors $squareRises [measure::crossings $earlyTimes $earlyValues 0.6 rise]
} -match numbers -result {-50e-12 -50e-12 -50e-12}

test phase_errors-falling {falling edges compare the same way} -body {
    measure::phase_errors [measure::crossings $squareTimes $squareValues 0.6 fall] \
        [measure::crossings $lateTimes $lateValues 0.6 fall]
} -match numbers -result {50e-12 50e-12 50e-12}

test phase_errors-nearest {each reference edge takes its nearest feedback edge} -body {
    measure::phase_errors {10 20 30} {4 11 16 22 29}
} -match numbers -result {1 2 -1}

test phase_errors-sine-leads {a sine rising 0.78 ns before the square leads it} -body {
    within [measure::phase_errors $squareRises [measure::crossings $sineTimes $sineValues 0.6 rise]] \
        {-0.78e-9 -0.78e-9 -0.78e-9} 0.1e-12
} -result {-0.78e-9 -0.78e-9 -0.78e-9}

test phase_errors-square-lags {the square taken as feedback lags the sine} -body {
    within [measure::phase_errors [measure::crossings $sineTimes $sineValues 0.6 rise] $squareRises] \
        {0.78e-9 0.78e-9 0.78e-9} 0.1e-12
} -result {0.78e-9 0.78e-9 0.78e-9}

test phase_errors-ngspice-rise {the low-pass output lags its input on rising edges} -body {
    within [measure::phase_errors \
        [measure::crossings $spiceTime [dict get $ngspice v(in)] 0.6 rise] \
        [measure::crossings $spiceTime [dict get $ngspice v(a)] 0.6 rise]] \
        {0.3474e-9 0.3474e-9 0.3474e-9} 2e-12
} -result {0.3474e-9 0.3474e-9 0.3474e-9}

test phase_errors-ngspice-fall {the low-pass output lags its input on falling edges} -body {
    within [measure::phase_errors \
        [measure::crossings $spiceTime [dict get $ngspice v(in)] 0.6 fall] \
        [measure::crossings $spiceTime [dict get $ngspice v(a)] 0.6 fall]] \
        {0.3474e-9 0.3474e-9 0.3474e-9} 2e-12
} -result {0.3474e-9 0.3474e-9 0.3474e-9}

test phase_errors-no-partner {a reference edge past the last feedback edge fails} -body {
    measure::phase_errors {10 20 30} {10 20}
} -returnCodes error -match glob -result {*edge at 30 has no feedback edge within 5.0}

test phase_errors-far-partner {feedback edges more than half a period away fail} -body {
    measure::phase_errors {10 20 30} {16 26 36}
} -returnCodes error -match glob -result {*edge at 10 has no feedback edge*}

test phase_errors-no-feedback {no feedback edges fail} -body {
    measure::phase_errors {10 20 30} {}
} -returnCodes error -match glob -result {*no feedback edge*}

test phase_errors-one-reference {one reference edge fails} -body {
    measure::phase_errors {10} {10}
} -returnCodes error -match glob -result {*at least two edges*}

puts "measure.test: worst_abs, mean, freq_error_pct"

test worst_abs-positive-first {a large positive value first is picked} -body {
    measure::worst_abs {4 -1 2}
} -result 4

test worst_abs-positive-last {a large positive value last is picked} -body {
    measure::worst_abs {-1 2 4}
} -result 4

test worst_abs-negative-first {a large negative value first keeps its sign} -body {
    measure::worst_abs {-4 1 -2}
} -result -4

test worst_abs-negative-last {a large negative value last keeps its sign} -body {
    measure::worst_abs {1 -2 -4}
} -result -4

test worst_abs-negative-wins {a negative value beats a smaller positive one in both orders} -body {
    list [measure::worst_abs {3 -4}] [measure::worst_abs {-4 3}]
} -result {-4 -4}

test worst_abs-positive-wins {a positive value beats a smaller negative one in both orders} -body {
    list [measure::worst_abs {-3 4}] [measure::worst_abs {4 -3}]
} -result {4 4}

test worst_abs-single {one value is its own worst} -body {
    measure::worst_abs {-2.5e-12}
} -result -2.5e-12

test worst_abs-empty {no values fail} -body {
    measure::worst_abs {}
} -returnCodes error -match glob -result {*no values}

test mean-values {the mean of four values} -body {
    measure::mean {1 2 3 4}
} -match numbers -result 2.5

test mean-negative {the mean keeps its sign} -body {
    measure::mean {-1 -3}
} -match numbers -result -2

test mean-single {one value is its own mean} -body {
    measure::mean {7e-9}
} -match numbers -result 7e-9

test mean-empty {no values fail} -body {
    measure::mean {}
} -returnCodes error -match glob -result {*no values}

test freq_error_pct-fast {1 percent fast} -body {
    measure::freq_error_pct 252.5e6 250e6
} -match numbers -result 1.0

test freq_error_pct-slow {1 percent slow} -body {
    measure::freq_error_pct 247.5e6 250e6
} -match numbers -result -1.0

test freq_error_pct-double {twice the target is 100 percent} -body {
    measure::freq_error_pct 500e6 250e6
} -match numbers -result 100.0

test freq_error_pct-zero-target {a zero target fails} -body {
    measure::freq_error_pct 250e6 0
} -returnCodes error -match glob -result {*target is 0}

test freq_error_pct-word {a word for a frequency fails} -body {
    measure::freq_error_pct fast 250e6
} -returnCodes error -match glob -result {*measured is not a number*}

puts "measure.test: power"

test power-sourcing {a supply sourcing 1.2 mA at 1.2 V delivers 1.44 mW} -body {
    measure::power {0 1e-9 2e-9} {-1.2e-3 -1.2e-3 -1.2e-3} 1.2 0 2e-9
} -match numbers -result 1.44e-3

test power-sinking {a supply sinking 1 mA at 0.6 V delivers -0.6 mW} -body {
    measure::power {0 1e-9 2e-9} {1e-3 1e-3 1e-3} 0.6 0 2e-9
} -match numbers -result -0.6e-3

test power-triangle {a triangle of current averages half its peak} -body {
    measure::power {0 1e-9 2e-9 3e-9 4e-9} {0 -1e-3 -2e-3 -1e-3 0} 1.0 0 4e-9
} -match numbers -result 1e-3

test power-middle {a window on samples integrates only inside} -body {
    measure::power {0 1e-9 2e-9 3e-9 4e-9} {0 -1e-3 -2e-3 -1e-3 0} 1.0 1e-9 3e-9
} -match numbers -result 1.5e-3

test power-cut {a window between samples interpolates its ends} -body {
    measure::power {0 1e-9 2e-9 3e-9 4e-9} {0 -1e-3 -2e-3 -1e-3 0} 1.0 0.5e-9 1.5e-9
} -match numbers -result 1e-3

test power-volts {power scales with the supply voltage} -body {
    measure::power {0 1e-9 2e-9 3e-9 4e-9} {0 -1e-3 -2e-3 -1e-3 0} 2.0 0 4e-9
} -match numbers -result 2e-3

test power-pulses {2 mA pulses of 1.5 ns mean width every 4 ns} -body {
    lassign [square 4e-9 1.03e-9 0.1e-9 1.4e-9 0.0 -2e-3 10e-12 12e-9] times current
    measure::power $times $current 1.2 1.03e-9 9.03e-9
} -match numbers -result 0.9e-3

test power-ngspice-sourcing {the case supply delivers 1.44 mW} -body {
    within [measure::power $spiceTime [dict get $ngspice i(vdd)] 1.2 5e-9 25e-9] 1.44e-3 1e-12
} -result 1.44e-3

test power-ngspice-sinking {the case sink absorbs 0.6 mW} -body {
    within [measure::power $spiceTime [dict get $ngspice i(vsink)] 0.6 5e-9 25e-9] -0.6e-3 1e-12
} -result -0.6e-3

test power-reversed {a window ending before it starts fails} -body {
    measure::power {0 1e-9 2e-9} {-1e-3 -1e-3 -1e-3} 1.2 2e-9 1e-9
} -returnCodes error -match glob -result {*is not after t0*}

test power-zero-width {a window of no width fails} -body {
    measure::power {0 1e-9 2e-9} {-1e-3 -1e-3 -1e-3} 1.2 1e-9 1e-9
} -returnCodes error -match glob -result {*is not after t0*}

test power-outside {a window past the data fails} -body {
    measure::power {0 1e-9 2e-9} {-1e-3 -1e-3 -1e-3} 1.2 3e-9 4e-9
} -returnCodes error -match glob -result {*leaves the data*}

test power-no-sample {a window between two samples fails} -body {
    measure::power {0 1e-9 2e-9} {-1e-3 -1e-3 -1e-3} 1.2 0.2e-9 0.8e-9
} -returnCodes error -match glob -result {*holds no sample}

test power-length-mismatch {times and currents of different length fail} -body {
    measure::power {0 1e-9 2e-9} {-1e-3 -1e-3} 1.2 0 2e-9
} -returnCodes error -match glob -result {*3 times but 2 values}

puts "measure.test: cycle_edges and step_share"

# An edge 15 ps after the window's start, between its first and second samples on a 40 ps grid
lassign [square 2e-9 0.965e-9 0.1e-9 0.9e-9 0.0 1.2 40e-12 8e-9] gridTimes gridValues
set gridRises [measure::crossings $gridTimes $gridValues 0.6 rise]

test cycle_edges-known {two cycles from a start between edges} -body {
    measure::cycle_edges {1e-9 3e-9 5e-9 7e-9 9e-9} 2e-9 2
} -match numbers -result {3e-9 5e-9 7e-9}

test cycle_edges-on-start {an edge exactly at the start is the first} -body {
    measure::cycle_edges {1e-9 3e-9 5e-9 7e-9} 3e-9 2
} -match numbers -result {3e-9 5e-9 7e-9}

test cycle_edges-square {the square's rises give 250 MHz over two cycles} -body {
    measure::frequency [measure::cycle_edges $squareRises 0 2]
} -match numbers -result {250e6}

test cycle_edges-first-sample {an edge between the first two samples after the start is kept at its place} -body {
    measure::cycle_edges $gridRises 1e-9 1
} -match numbers -result {1.015e-9 3.015e-9}

test cycle_edges-first-sample-frequency {the same window runs at 500 MHz} -body {
    measure::frequency [measure::cycle_edges $gridRises 1e-9 3]
} -match numbers -result {500e6}

test cycle_edges-too-few {a window past the last whole cycle fails} -body {
    measure::cycle_edges {1e-9 3e-9 5e-9} 2e-9 2
} -returnCodes error -match glob -result {*2 edges from 2e-9, 2 cycles need 3}

test cycle_edges-none {a start after every edge fails} -body {
    measure::cycle_edges {1e-9 3e-9} 4e-9 1
} -returnCodes error -match glob -result {*0 edges from*}

test cycle_edges-garbled {a garbled edge fails} -body {
    measure::cycle_edges {1e-9 nan 5e-9} 0 1
} -returnCodes error -match glob -result {*not a number: nan}

test cycle_edges-unordered {edges out of order fail} -body {
    measure::cycle_edges {1e-9 5e-9 3e-9 7e-9} 0 2
} -returnCodes error -match glob -result {*do not increase at 3e-9}

test cycle_edges-zero-cycles {zero cycles fail} -body {
    measure::cycle_edges {1e-9 3e-9} 0 0
} -returnCodes error -match glob -result {*positive integer*}

test step_share-rising {a rise of 48 out of 50 is 0.96} -body {
    measure::step_share 500 548 550
} -match numbers -result {0.96}

test step_share-falling {a fall of 48 out of 50 is 0.96 as well} -body {
    measure::step_share 500 452 450
} -match numbers -result {0.96}

test step_share-overshoot {a value past the settled one gives more than 1} -body {
    measure::step_share 500 552 550
} -match numbers -result {1.04}

test step_share-wrong-way {a move against the step is negative} -body {
    measure::step_share 500 490 550
} -match numbers -result {-0.2}

test step_share-no-change {a settled value equal to the one before fails} -body {
    measure::step_share 500 510 500
} -returnCodes error -match glob -result {*equals the value before*}

test step_share-garbled {a garbled value fails} -body {
    measure::step_share 500 {} 550
} -returnCodes error -match glob -result {*not a number*}

puts "measure.test: time_mean and step_lag"

# Sample a step at one time, and a first-order response to it that lags by tau after a delay
proc lagged_step {step delay tau low high stop spacing} {
    set times {}
    set input {}
    set output {}
    for {set time 0.0} {$time <= $stop + 1e-15} {set time [expr {$time + $spacing}]} {
        lappend times $time
        lappend input [expr {$time < $step ? $low : $high}]
        set since [expr {$time - $step - $delay}]
        lappend output [expr {$since <= 0 ? $low : $low + ($high - $low) * (1 - exp(-$since / $tau))}]
    }
    return [list $times $input $output]
}

test time_mean-ramp {a ramp from 0 to 10 over 10 s averages 5 from 0 to 10 and 7.5 from 5 to 10} -body {
    list [measure::time_mean {0 2 10} {0 2 10} 0 10] [measure::time_mean {0 2 10} {0 2 10} 5 10]
} -match numbers -result {5 7.5}

test time_mean-uneven {crowded samples do not weigh more than sparse ones} -body {
    measure::time_mean {0 0.1 0.2 0.3 10} {1 1 1 1 1} 0 10
} -match numbers -result {1}

test time_mean-outside {a window past the last sample fails} -body {
    measure::time_mean {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*outside the samples*}

test time_mean-backwards {a window that ends before it starts fails} -body {
    measure::time_mean {0 1 2} {0 1 2} 2 1
} -returnCodes error -match glob -result {*not after its start*}

test step_lag-first-order {a first-order lag of 10 ns reads 10 ns} -body {
    lassign [lagged_step 100e-9 0 10e-9 0.55 0.56 400e-9 0.1e-9] times input output
    within [measure::step_lag $times $input $output 50e-9 100e-9 300e-9 400e-9] 10e-9 0.05e-9
} -result 10e-9

test step_lag-delay {a 5 ns delay ahead of a 10 ns lag reads 15 ns} -body {
    lassign [lagged_step 100e-9 5e-9 10e-9 0.55 0.56 400e-9 0.1e-9] times input output
    within [measure::step_lag $times $input $output 50e-9 100e-9 300e-9 400e-9] 15e-9 0.05e-9
} -result 15e-9

test step_lag-falling {a falling step of an inverting path still reads its lag} -body {
    lassign [lagged_step 100e-9 0 10e-9 0.55 0.56 400e-9 0.1e-9] times input output
    set falling [lmap y $output {expr {1.11 - $y}}]
    within [measure::step_lag $times $input $falling 50e-9 100e-9 300e-9 400e-9] 10e-9 0.05e-9
} -result 10e-9

test step_lag-leading {an output that leads its input reads a negative lag} -body {
    lassign [lagged_step 100e-9 0 10e-9 0.55 0.56 400e-9 0.1e-9] times input output
    within [measure::step_lag $times $output $input 50e-9 100e-9 300e-9 400e-9] -10e-9 0.05e-9
} -result -10e-9

test step_lag-scale {the size of the step does not change the lag} -body {
    lassign [lagged_step 100e-9 0 20e-9 0.3 0.8 400e-9 0.1e-9] times input output
    within [measure::step_lag $times $input $output 50e-9 100e-9 350e-9 400e-9] 20e-9 0.1e-9
} -result 20e-9

test step_lag-flat-output {an output that does not move fails} -body {
    lassign [lagged_step 100e-9 0 10e-9 0.55 0.56 400e-9 1e-9] times input output
    measure::step_lag $times $input [lmap y $output {expr {0.6}}] 50e-9 100e-9 300e-9 400e-9
} -returnCodes error -match glob -result {*output does not step*}

test step_lag-garbled {a garbled sample fails} -body {
    lassign [lagged_step 100e-9 0 10e-9 0.55 0.56 400e-9 1e-9] times input output
    measure::step_lag $times $input [lreplace $output 5 5 nan] 50e-9 100e-9 300e-9 400e-9
} -returnCodes error -match glob -result {*not a number*}

test step_lag-short {an output shorter than the times fails} -body {
    lassign [lagged_step 100e-9 0 10e-9 0.55 0.56 400e-9 1e-9] times input output
    measure::step_lag $times $input [lrange $output 1 end] 50e-9 100e-9 300e-9 400e-9
} -returnCodes error -match glob -result {*times but*}

test step_lag-windows-overlap {a settled window that starts inside the first one fails} -body {
    lassign [lagged_step 100e-9 0 10e-9 0.55 0.56 400e-9 1e-9] times input output
    measure::step_lag $times $input $output 50e-9 100e-9 90e-9 400e-9
} -returnCodes error -match glob -result {*before the first one ends*}

puts "measure.test: window_frequency"

# Rising edges of a clock whose period moves linearly with time
proc chirp_edges {start period drift count} {
    set edges {}
    set time $start
    for {set index 0} {$index < $count} {incr index} {
        lappend edges $time
        set time [expr {$time + $period + $drift * $time}]
    }
    return $edges
}

test window_frequency-steady {a 2 ns clock reads 500 MHz over a window between its edges} -body {
    within [measure::window_frequency [chirp_edges 0.3e-9 2e-9 0 20] 5.1e-9 31.7e-9] 500e6 1e-3
} -result 500e6

test window_frequency-phase {two 2 ns clocks half a cycle apart read alike over one window} -body {
    set early [measure::window_frequency [chirp_edges 0.2e-9 2e-9 0.01 30] 10e-9 40e-9]
    set late [measure::window_frequency [chirp_edges 1.2e-9 2e-9 0.01 30] 10e-9 40e-9]
    expr {abs($late / $early - 1) < 2e-4}
} -result 1

test window_frequency-chirp {a window from the 6th to the 16th edge of a drifting clock reads 10 cycles over its span} -body {
    set edges [chirp_edges 0.2e-9 2e-9 0.01 30]
    set expected [expr {10.0 / ([lindex $edges 15] - [lindex $edges 5])}]
    set got [measure::window_frequency $edges [lindex $edges 5] [lindex $edges 15]]
    expr {abs($got / $expected - 1) < 1e-9}
} -result 1

test window_frequency-ratio {a 1.5 ns clock reads 4/3 of a 2 ns one} -body {
    set slow [measure::window_frequency [chirp_edges 0 2e-9 0 20] 3e-9 30e-9]
    set fast [measure::window_frequency [chirp_edges 0 1.5e-9 0 30] 3e-9 30e-9]
    within [expr {$fast / $slow}] 1.3333333333 1e-6
} -result 1.3333333333

test window_frequency-not-bracketed {a window past the last edge fails} -body {
    measure::window_frequency [chirp_edges 0 2e-9 0 5] 1e-9 9e-9
} -returnCodes error -match glob -result {*do not bracket*}

test window_frequency-backwards {a window that ends before it starts fails} -body {
    measure::window_frequency [chirp_edges 0 2e-9 0 10] 9e-9 3e-9
} -returnCodes error -match glob -result {*not after its start*}

test window_frequency-unordered {edges out of order fail} -body {
    measure::window_frequency {0 2e-9 1e-9 4e-9 6e-9} 0.5e-9 5e-9
} -returnCodes error -match glob -result {*do not increase*}

test window_frequency-garbled {a garbled edge fails} -body {
    measure::window_frequency {0 2e-9 x 6e-9} 0.5e-9 5e-9
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
