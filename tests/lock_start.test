# Lock band and start edge tests
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests] {*}$argv
source [file join $root benches lib lock_start.tcl]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return $expected
    }
    return $value
}

puts "lock_start.test: nearest band"

test band-known {band 1 at 560 MHz lies nearer 500 MHz than band 2 at 430 MHz} -body {
    lock_start::nearest_band {0 700e6 1 560e6 2 430e6 3 360e6} 500e6
} -result 1

test band-higher-code {the nearer band wins when its code is the higher one} -body {
    lock_start::nearest_band {0 700e6 1 600e6 2 470e6 3 390e6} 500e6
} -result 2

test band-either-order {the dict's order does not change the pick} -body {
    list [lock_start::nearest_band {3 390e6 2 470e6 1 600e6 0 700e6} 500e6] \
        [lock_start::nearest_band {0 700e6 1 560e6 3 360e6 2 430e6} 500e6]
} -result {2 1}

test band-log-scale {the distance is a ratio, so 560 MHz beats 445 MHz, which is nearer by difference} -body {
    lock_start::nearest_band {1 560e6 2 445e6} 500e6
} -result 1

test band-tie {of two bands a factor of 2 off each way the lower code is kept} -body {
    list [lock_start::nearest_band {1 1000e6 2 250e6} 500e6] [lock_start::nearest_band {2 250e6 1 1000e6} 500e6]
} -result {1 1}

test band-empty {no band fails} -body {
    lock_start::nearest_band {} 500e6
} -returnCodes error -match glob -result {*no band*}

test band-garbled {a garbled frequency fails} -body {
    lock_start::nearest_band {0 700e6 1 nan 2 430e6} 500e6
} -returnCodes error -match glob -result {*not a number*}

test band-negative {a negative frequency fails} -body {
    lock_start::nearest_band {0 700e6 1 -500e6} 500e6
} -returnCodes error -match glob -result {*must be positive*}

puts "lock_start.test: next feedback edge"

# Ring clock with a 2 ns period from 1 ns, and a divider by 10 that answers 0.44 ns after every tenth edge
proc clock_edges {from to period} {
    set edges {}
    for {set time $from} {$time <= $to + 1e-15} {set time [expr {$time + $period}]} {
        lappend edges $time
    }
    return $edges
}
set clock [clock_edges 1e-9 45e-9 2e-9]
set feedback {9.44e-9 29.44e-9}

test next-extended {two clock edges beyond the pause are extended at the ring's period} -body {
    near [lock_start::next_feedback $feedback $clock 10] 49.44e-9 1e-15
} -result 49.44e-9

test next-seen {a clock edge already seen is taken as it is} -body {
    set seen [concat [lrange $clock 0 end-1] 45.5e-9 47e-9 49.2e-9 51e-9]
    near [lock_start::next_feedback $feedback $seen 10] 49.64e-9 1e-15
} -result 49.64e-9

test next-ratio {the divide ratio sets the count of cycles, so N = 5 gives 10 ns} -body {
    near [lock_start::next_feedback {29.44e-9} $clock 5] 39.44e-9 1e-15
} -result 39.44e-9

test next-drift {unseen edges take the last three periods, not the first ones} -body {
    set slowing [concat [clock_edges 1e-9 39e-9 2e-9] 41.1e-9 43.2e-9 45.3e-9]
    near [lock_start::next_feedback $feedback $slowing 10] [expr {45.3e-9 + 2 * 2.1e-9 + 0.44e-9}] 1e-15
} -result [expr {45.3e-9 + 2 * 2.1e-9 + 0.44e-9}]

test next-delay {the delay behind the clock edge is kept, whatever its size} -body {
    near [lock_start::next_feedback {30.9e-9} $clock 10] 50.9e-9 1e-15
} -result 50.9e-9

test next-no-clock {a feedback edge before every clock edge fails} -body {
    lock_start::next_feedback {0.5e-9} $clock 10
} -returnCodes error -match glob -result {*no clock edge before*}

test next-unordered {clock edges out of order fail} -body {
    lock_start::next_feedback $feedback [lreplace $clock 5 5 30e-9] 10
} -returnCodes error -match glob -result {*do not rise*}

test next-garbled {a garbled feedback edge fails} -body {
    lock_start::next_feedback {9.44e-9 nan} $clock 10
} -returnCodes error -match glob -result {*not a number*}

test next-missing {no feedback edge fails} -body {
    lock_start::next_feedback {} $clock 10
} -returnCodes error -match glob -result {*at least 1 feedback*}

test next-ratio-bad {a divide ratio of zero fails} -body {
    lock_start::next_feedback $feedback $clock 0
} -returnCodes error -match glob -result {*whole number*}

puts "lock_start.test: ring frequency"

# Ring at 500 MHz whose cycles repeat +4, -4, +2, -2, 0 ps over a divider by 5
proc patterned_edges {count} {
    set pattern {4e-12 -4e-12 2e-12 -2e-12 0}
    set edges {1e-9}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        lappend edges [expr {[lindex $edges end] + 2e-9 + [lindex $pattern [expr {$cycle % 5}]]}]
    }
    return $edges
}

test frequency-whole {five cycles of a ring dividing by 5 read 500 MHz through the pattern} -body {
    near [lock_start::ring_frequency [patterned_edges 13] 5] 500e6 1e-3
} -result 500e6

test frequency-pattern {a window of seven cycles would read the pattern, which five cycles do not} -body {
    set edges [patterned_edges 13]
    set seven [expr {7 / ([lindex $edges end] - [lindex $edges end-7])}]
    list [expr {abs($seven - 500e6) > 100}] [near [lock_start::ring_frequency $edges 5] 500e6 1e-3]
} -result {1 500e6}

test frequency-last {the last cycles count, not the first} -body {
    set edges [concat 0.5e-9 [clock_edges 1e-9 21e-9 2.5e-9]]
    near [lock_start::ring_frequency $edges 4] 400e6 1e-3
} -result 400e6

test frequency-short {fewer edges than the window fails} -body {
    lock_start::ring_frequency {1e-9 3e-9 5e-9} 5
} -returnCodes error -match glob -result {*at least 6 clock*}

test frequency-garbled {a garbled edge fails} -body {
    lock_start::ring_frequency {1e-9 3e-9 nan 7e-9} 2
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
