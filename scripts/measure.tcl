# Waveform measurements
package require Tcl 8.6

namespace eval measure {}

# Read an ngspice wrdata table
proc measure::read_table {path} {
    if {![file exists $path]} {
        error "measure::read_table: no such file $path"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "measure::read_table: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Split the header from the rows
    set lines {}
    set lineNumbers {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[string trim $line] ne ""} {
            lappend lines $line
            lappend lineNumbers $lineNumber
        }
    }
    if {[llength $lines] == 0} {
        error "measure::read_table: $path is empty"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[string is double -strict [lindex $names 0]]} {
        error "measure::read_table: $path has no header line (set wr_vecnames before wrdata)"
    }
    if {[llength $lines] == 1} {
        error "measure::read_table: $path has a header but no rows"
    }
    set width [llength $names]
    if {[llength [lsort -unique $names]] != $width} {
        error "measure::read_table: $path repeats a column name in \"$names\" (set wr_singlescale before wrdata)"
    }

    # Check and collect the rows
    set columns [lrepeat $width {}]
    set previous ""
    foreach line [lrange $lines 1 end] lineNumber [lrange $lineNumbers 1 end] {
        set plain [expr {![regexp {[^-0-9eE.+ \t\r]} $line]}]
        if {$plain} {
            set fields $line
        } else {
            set fields [regexp -all -inline {\S+} $line]
        }
        if {[llength $fields] != $width} {
            error "measure::read_table: $path line $lineNumber has [llength $fields] fields, the header has $width"
        }
        set values {}
        foreach field $fields name $names {
            if {![string is double -strict $field]
                    || (!$plain && [regexp {[^-0-9eE.+]} $field])} {
                error "measure::read_table: $path line $lineNumber column $name is not a number: $field"
            }
            if {[string match {*[.eE]*} $field]} {
                lappend values [expr {double($field)}]
            } else {
                # Read a bare integer as decimal, never as octal
                lappend values [scan $field %g]
            }
        }

        # The scale prints with numdgt digits, so a long run with short steps
        # can print two equal times. Raise numdgt in the deck if this fails.
        set scale [lindex $values 0]
        if {$previous ne "" && $scale <= $previous} {
            error "measure::read_table: $path line $lineNumber [lindex $names 0] $scale does not increase from $previous"
        }
        set previous $scale

        set index 0
        foreach value $values {
            lset columns $index end+1 $value
            incr index
        }
    }

    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

# Check a sampled signal
proc measure::check_samples {caller times values} {
    if {[llength $times] != [llength $values]} {
        error "measure::$caller: [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "measure::$caller: needs at least two samples, got [llength $times]"
    }
}

proc measure::check_edges {caller edges} {
    if {[llength $edges] < 2} {
        error "measure::$caller: needs at least two edges, got [llength $edges]"
    }
}

proc measure::check_number {caller name value} {
    if {![string is double -strict $value]} {
        error "measure::$caller: $name is not a number: $value"
    }
}

# Find level crossings
proc measure::crossings {times values level edge} {
    check_samples crossings $times $values
    check_number crossings level $level
    switch -- $edge {
        rise {set wanted 1}
        fall {set wanted -1}
        default {
            error "measure::crossings: edge must be rise or fall, got \"$edge\""
        }
    }

    # Samples exactly at the level take no side. A crossing through them is
    # placed at the first one, and a touch that turns back is no crossing.
    set result {}
    set side 0
    set lastTime ""
    set lastValue ""
    set touchTime ""
    foreach time $times value $values {
        if {$value > $level} {
            set here 1
        } elseif {$value < $level} {
            set here -1
        } else {
            if {$touchTime eq ""} {
                set touchTime $time
            }
            continue
        }
        if {$side != 0 && $here != $side && $here == $wanted} {
            if {$touchTime ne ""} {
                lappend result $touchTime
            } else {
                lappend result [expr {$lastTime + ($level - $lastValue)
                    * ($time - $lastTime) / ($value - $lastValue)}]
            }
        }
        set side $here
        set lastTime $time
        set lastValue $value
        set touchTime ""
    }
    return $result
}

# Keep the edges inside a time window
proc measure::window {edges t0 t1} {
    check_number window t0 $t0
    check_number window t1 $t1
    if {$t1 < $t0} {
        error "measure::window: t1 $t1 is before t0 $t0"
    }
    set result {}
    foreach edge $edges {
        if {$edge >= $t0 && $edge <= $t1} {
            lappend result $edge
        }
    }
    return $result
}

# Take successive edge differences
proc measure::periods {edges} {
    check_edges periods $edges
    set result {}
    set previous [lindex $edges 0]
    foreach edge [lrange $edges 1 end] {
        lappend result [expr {$edge - $previous}]
        set previous $edge
    }
    return $result
}

# Average frequency over the edges
proc measure::frequency {edges} {
    check_edges frequency $edges
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    if {$span <= 0} {
        error "measure::frequency: edges do not advance, span $span"
    }
    return [expr {([llength $edges] - 1) / double($span)}]
}

# Compare each reference edge with the nearest feedback edge
proc measure::phase_errors {ref fb} {
    check_edges phase_errors $ref
    set ref [lsort -real $ref]
    set fb [lsort -real $fb]
    set span [expr {[lindex $ref end] - [lindex $ref 0]}]
    if {$span <= 0} {
        error "measure::phase_errors: reference edges do not advance"
    }
    set reach [expr {0.5 * $span / ([llength $ref] - 1)}]

    # Walk both sorted lists once
    set result {}
    set count [llength $fb]
    set index 0
    foreach edge $ref {
        while {$index + 1 < $count && [lindex $fb $index+1] <= $edge} {
            incr index
        }
        set best ""
        foreach candidate [lrange $fb $index $index+1] {
            set offset [expr {$candidate - $edge}]
            if {$best eq "" || abs($offset) < abs($best)} {
                set best $offset
            }
        }
        if {$best eq "" || abs($best) > $reach} {
            error "measure::phase_errors: reference edge at $edge has no feedback edge within $reach"
        }
        lappend result $best
    }
    return $result
}

# Pick the value of largest magnitude
proc measure::worst_abs {values} {
    if {[llength $values] == 0} {
        error "measure::worst_abs: no values"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "measure::mean: no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc measure::freq_error_pct {measured target} {
    check_number freq_error_pct measured $measured
    check_number freq_error_pct target $target
    if {$target == 0} {
        error "measure::freq_error_pct: target is 0"
    }
    return [expr {100.0 * ($measured - $target) / $target}]
}

# Average the power a supply delivers over a window
proc measure::power {times current volts t0 t1} {
    check_samples power $times $current
    check_number power volts $volts
    check_number power t0 $t0
    check_number power t1 $t1
    if {$t1 <= $t0} {
        error "measure::power: t1 $t1 is not after t0 $t0"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t0 < $first || $t1 > $last} {
        error "measure::power: window $t0 to $t1 leaves the data from $first to $last"
    }

    # Integrate the current, cutting the end intervals at the window
    set charge 0.0
    set inside 0
    set lastTime ""
    set lastCurrent ""
    foreach time $times value $current {
        if {$lastTime ne "" && $time > $t0 && $lastTime < $t1} {
            set start [expr {max($lastTime, $t0)}]
            set stop [expr {min($time, $t1)}]
            set slope [expr {($value - $lastCurrent) / ($time - $lastTime)}]
            set startCurrent [expr {$lastCurrent + $slope * ($start - $lastTime)}]
            set stopCurrent [expr {$lastCurrent + $slope * ($stop - $lastTime)}]
            set charge [expr {$charge + 0.5 * ($startCurrent + $stopCurrent) * ($stop - $start)}]
        }
        if {$time >= $t0 && $time <= $t1} {
            incr inside
        }
        set lastTime $time
        set lastCurrent $value
    }
    if {$inside == 0} {
        error "measure::power: window $t0 to $t1 holds no sample"
    }

    # A sourcing supply shows a negative current
    return [expr {-$volts * $charge / ($t1 - $t0)}]
}
