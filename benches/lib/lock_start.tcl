# Lock band and start edge
package require Tcl 8.6

namespace eval lock_start {}

proc lock_start::check_number {caller name value} {
    if {![string is double -strict $value] || [catch {expr {$value * 0.0 == 0.0}} finite] || !$finite} {
        error "lock_start::$caller: $name is not a number: \"$value\""
    }
}

proc lock_start::check_edges {caller name edges least} {
    if {[llength $edges] < $least} {
        error "lock_start::$caller: needs at least $least $name edges, got [llength $edges]"
    }
    set previous ""
    foreach edge $edges {
        check_number $caller "a $name edge" $edge
        if {$previous ne "" && $edge <= $previous} {
            error "lock_start::$caller: $name edges do not rise in time at $previous, $edge"
        }
        set previous $edge
    }
}

# Band whose frequency lies nearest the target on a log scale
# frequencies is a dict of band code and frequency. Of two bands equally near, the lower code is kept.
proc lock_start::nearest_band {frequencies target} {
    check_number nearest_band target $target
    if {$target <= 0} {
        error "lock_start::nearest_band: target must be positive, got $target"
    }
    if {[dict size $frequencies] == 0} {
        error "lock_start::nearest_band: no band to choose from"
    }
    set best ""
    foreach band [lsort -integer [dict keys $frequencies]] {
        set frequency [dict get $frequencies $band]
        check_number nearest_band "band $band's frequency" $frequency
        if {$frequency <= 0} {
            error "lock_start::nearest_band: band $band's frequency must be positive, got $frequency"
        }
        set distance [expr {abs(log($frequency / $target))}]
        if {$best eq "" || $distance < $best_distance} {
            set best $band
            set best_distance $distance
        }
    }
    return $best
}

# Time of the feedback edge that follows the last one seen
# feedback and clock hold the rising edges of the divider's output and of the ring clock that it
# counts, up to a pause of the run. The next feedback edge comes n clock cycles after the last one, at the
# same delay behind its clock edge. Clock edges not yet seen are extended at the mean of the last three
# periods.
proc lock_start::next_feedback {feedback clock n} {
    if {![string is integer -strict $n] || $n < 1} {
        error "lock_start::next_feedback: the divide ratio must be a whole number from 1, got \"$n\""
    }
    check_edges next_feedback feedback $feedback 1
    check_edges next_feedback clock $clock 4
    set last [lindex $feedback end]

    # Find the clock edge that the last feedback edge follows
    set index -1
    foreach edge $clock {
        if {$edge > $last} {
            break
        }
        incr index
    }
    if {$index < 0} {
        error "lock_start::next_feedback: no clock edge before the feedback edge at $last"
    }
    set delay [expr {$last - [lindex $clock $index]}]

    # Take the clock edge n cycles later, seen or extended
    set target [expr {$index + $n}]
    set seen [expr {[llength $clock] - 1}]
    if {$target <= $seen} {
        set edge [lindex $clock $target]
    } else {
        set period [expr {([lindex $clock end] - [lindex $clock end-3]) / 3.0}]
        set edge [expr {[lindex $clock end] + ($target - $seen) * $period}]
    }
    return [expr {$edge + $delay}]
}

# Frequency of a ring over its last n cycles
# A ring that drives a divider by n repeats the pattern of its cycle lengths every n cycles, so a window
# of exactly n cycles reads its mean frequency without that pattern.
proc lock_start::ring_frequency {clock n} {
    if {![string is integer -strict $n] || $n < 1} {
        error "lock_start::ring_frequency: the cycle count must be a whole number from 1, got \"$n\""
    }
    check_edges ring_frequency clock $clock [expr {$n + 1}]
    return [expr {$n / ([lindex $clock end] - [lindex $clock end-$n])}]
}
