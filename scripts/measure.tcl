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

# Check a list of finite numbers
# A nan or inf from a failed run counts as garbled.
proc measure::check_numbers {caller name values} {
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {$value * 0.0 == 0.0}} finite] || !$finite} {
            error "measure::$caller: $name holds a value that is not a number: $value"
        }
    }
}

# Input cycles per output cycle from the first three output edges
# Returns nothing when an output period is off N by more than a tenth of a cycle.
proc measure::division_ratio {edges n period} {
    check_numbers division_ratio edges $edges
    check_number division_ratio period $period
    if {![string is integer -strict $n] || $n < 1} {
        error "measure::division_ratio: N must be a positive integer, got \"$n\""
    }
    if {$period <= 0} {
        error "measure::division_ratio: period must be positive, got $period"
    }
    if {[llength $edges] < 3} {
        return ""
    }
    for {set k 1} {$k < 3} {incr k} {
        set cycles [expr {([lindex $edges $k] - [lindex $edges $k-1]) / double($period)}]
        if {abs($cycles - $n) > 0.1} {
            return ""
        }
    }
    return [expr {([lindex $edges 2] - [lindex $edges 0]) / 2.0 / $period}]
}

# Widths of the whole high and low pulses between alternating edges
proc measure::pulse_widths {rises falls} {
    check_numbers pulse_widths rises $rises
    check_numbers pulse_widths falls $falls
    set edges {}
    foreach time $rises {
        lappend edges [list $time rise]
    }
    foreach time $falls {
        lappend edges [list $time fall]
    }
    set edges [lsort -real -index 0 $edges]

    # Pair each edge with the next one
    set highs {}
    set lows {}
    set previous {}
    foreach edge $edges {
        lassign $edge time kind
        if {$previous ne ""} {
            lassign $previous before last
            if {$kind eq $last} {
                error "measure::pulse_widths: two ${kind}s in a row at $before and $time"
            }
            if {$last eq "rise"} {
                lappend highs [expr {$time - $before}]
            } else {
                lappend lows [expr {$time - $before}]
            }
        }
        set previous $edge
    }
    return [list $highs $lows]
}

# Count the widths below a limit
proc measure::count_below {widths limit} {
    check_numbers count_below widths $widths
    check_number count_below limit $limit
    set count 0
    foreach width $widths {
        if {$width < $limit} {
            incr count
        }
    }
    return $count
}

# Pick the smallest value
proc measure::smallest {values} {
    if {[llength $values] == 0} {
        error "measure::smallest: no values"
    }
    check_numbers smallest values $values
    return [tcl::mathfunc::min {*}$values]
}

# Output impedance from the response to a current step
# The step response must have settled by the end of the span, since the settled
# value stands for the rest of the response. cosine and sine are the integrals of
# the shift over the span weighted by cos(omega t) and sin(omega t), t from the step.
proc measure::step_impedance {current settled span omega cosine sine} {
    foreach name {current settled span omega cosine sine} {
        check_numbers step_impedance $name [set $name]
    }
    if {$current == 0} {
        error "measure::step_impedance: the current step is zero"
    }
    if {$span <= 0 || $omega <= 0} {
        error "measure::step_impedance: span and omega must be positive"
    }
    set real [expr {$settled * cos($omega * $span) + $omega * $sine}]
    set imaginary [expr {$omega * $cosine - $settled * sin($omega * $span)}]
    return [expr {hypot($real, $imaginary) / abs($current)}]
}

# Amplitude of one tone from its cosine and sine integrals over whole periods
proc measure::tone_amplitude {cosine sine window} {
    foreach name {cosine sine window} {
        check_numbers tone_amplitude $name [set $name]
    }
    if {$window <= 0} {
        error "measure::tone_amplitude: the window must be positive"
    }
    return [expr {2.0 * hypot($cosine, $sine) / $window}]
}

# Incremental supply resistance from the mean currents at two supply voltages
proc measure::supply_resistance {volts_low amps_low volts_high amps_high} {
    foreach name {volts_low amps_low volts_high amps_high} {
        if {[llength [set $name]] != 1} {
            error "measure::supply_resistance: $name holds a value that is not a number: [set $name]"
        }
        check_numbers supply_resistance $name [set $name]
    }
    if {$volts_high <= $volts_low} {
        error "measure::supply_resistance: the high supply must lie above the low one"
    }
    if {$amps_high <= $amps_low} {
        error "measure::supply_resistance: the current does not rise with the supply"
    }
    return [expr {($volts_high - $volts_low) / ($amps_high - $amps_low)}]
}

# Worst output impedance as a share of a fraction of the load's resistance
proc measure::impedance_ratio {impedances resistance fraction} {
    check_numbers impedance_ratio impedances $impedances
    foreach name {resistance fraction} {
        if {[llength [set $name]] != 1} {
            error "measure::impedance_ratio: $name holds a value that is not a number: [set $name]"
        }
        check_numbers impedance_ratio $name [set $name]
    }
    if {[llength $impedances] == 0} {
        error "measure::impedance_ratio: no impedances given"
    }
    if {$resistance <= 0 || $fraction <= 0} {
        error "measure::impedance_ratio: resistance and fraction must be positive"
    }
    set worst [lindex [lsort -real -decreasing $impedances] 0]
    return [expr {$worst / ($fraction * $resistance)}]
}

# Local gains of a tuning curve, one for each segment between adjacent tune points
proc measure::local_gains {tunes freqs} {
    check_numbers local_gains tunes $tunes
    check_numbers local_gains freqs $freqs
    if {[llength $tunes] < 2 || [llength $tunes] != [llength $freqs]} {
        error "measure::local_gains: need two or more tune points, each with one frequency"
    }
    set gains {}
    foreach tune_a [lrange $tunes 0 end-1] tune_b [lrange $tunes 1 end] freq_a [lrange $freqs 0 end-1] freq_b [lrange $freqs 1 end] {
        if {$tune_b <= $tune_a} {
            error "measure::local_gains: tune points must rise"
        }
        lappend gains [expr {($freq_b - $freq_a) / double($tune_b - $tune_a)}]
    }
    return $gains
}

# Largest and smallest local gain over the segments that reach into the range low to high.
# Returns an empty list when no segment does.
proc measure::gains_in_range {tunes freqs low high} {
    check_number gains_in_range low $low
    check_number gains_in_range high $high
    set gains [local_gains $tunes $freqs]
    set picked {}
    foreach gain $gains freq_a [lrange $freqs 0 end-1] freq_b [lrange $freqs 1 end] {
        if {max($freq_a, $freq_b) > $low && min($freq_a, $freq_b) < $high} {
            lappend picked $gain
        }
    }
    if {[llength $picked] == 0} {
        return {}
    }
    return [list [tcl::mathfunc::max {*}$picked] [tcl::mathfunc::min {*}$picked]]
}

# Smallest overlap of adjacent bands in percent, band 0 fastest: the slower band's highest
# frequency less the faster band's lowest, over the faster band's lowest
proc measure::band_overlap {lows highs} {
    check_numbers band_overlap lows $lows
    check_numbers band_overlap highs $highs
    if {[llength $lows] < 2 || [llength $lows] != [llength $highs]} {
        error "measure::band_overlap: need two or more bands, each with a low and a high"
    }
    set smallest ""
    foreach low [lrange $lows 0 end-1] high [lrange $highs 1 end] {
        if {$low <= 0} {
            error "measure::band_overlap: a band's lowest frequency must be positive"
        }
        set overlap [expr {($high - $low) / double($low) * 100.0}]
        if {$smallest eq "" || $overlap < $smallest} {
            set smallest $overlap
        }
    }
    return $smallest
}

# Count edges in a window against the expected count
proc measure::count_error {edges t0 t1 expected} {
    check_numbers count_error edges $edges
    if {![string is integer -strict $expected] || $expected < 0} {
        error "measure::count_error: expected count is not a whole number: $expected"
    }
    return [expr {abs([llength [window $edges $t0 $t1]] - $expected)}]
}

# Average the samples inside a window
proc measure::sample_mean {times values t0 t1} {
    check_samples sample_mean $times $values
    check_numbers sample_mean values $values
    set picked {}
    foreach time $times value $values {
        if {$time >= $t0 && $time <= $t1} {
            lappend picked $value
        }
    }
    if {[llength $picked] == 0} {
        error "measure::sample_mean: no sample between $t0 and $t1"
    }
    return [mean $picked]
}

# Count corrections of the wrong sign after a phase step
# The errors are feedback less reference edge times, so a late feedback edge (positive error) must
# raise the tune where the gain is positive, and every later error must lie below the first. A change
# of exactly zero counts as wrong.
proc measure::correction_sign_errors {errors tune_before tune_after gain} {
    check_numbers correction_sign_errors errors $errors
    check_numbers correction_sign_errors tunes [list $tune_before $tune_after]
    check_numbers correction_sign_errors gain $gain
    if {[llength $errors] < 2} {
        error "measure::correction_sign_errors: needs at least two phase errors, got [llength $errors]"
    }
    set first [lindex $errors 0]
    if {$first == 0 || $gain == 0} {
        error "measure::correction_sign_errors: a zero start error or gain gives no sign to check"
    }
    set wanted [expr {($first > 0) == ($gain > 0) ? 1 : -1}]
    set wrong 0
    if {($tune_after - $tune_before) * $wanted <= 0} {
        incr wrong
    }
    if {([lindex $errors end] - $first) * ($first > 0 ? 1 : -1) >= 0} {
        incr wrong
    }
    return $wrong
}

# Trims to check: both ends, the nominal trim and both sides of each carry of the upper bits
proc measure::trims_to_check {low nominal high} {
    check_numbers trims_to_check trims [list $low $nominal $high]
    if {$low > $nominal || $nominal > $high} {
        error "measure::trims_to_check: trims $low, $nominal and $high are out of order"
    }
    set trims [list $low $nominal $high]
    foreach carry {16 32 48} {
        foreach trim [list [expr {$carry - 1}] $carry] {
            if {$trim > $low && $trim < $high} {
                lappend trims $trim
            }
        }
    }
    return [lsort -integer -unique $trims]
}

# Up and dn currents from the charge of one cycle at each phase offset
# Offsets are feedback less reference edge times, so a late feedback edge pumps up. Each current
# is the charge slope between the two offsets of its sign, so the fixed charge of the switching
# drops out.
proc measure::pump_currents {offsets charges} {
    check_numbers pump_currents offsets $offsets
    check_numbers pump_currents charges $charges
    if {[llength $offsets] != [llength $charges]} {
        error "measure::pump_currents: [llength $offsets] offsets but [llength $charges] charges"
    }
    set late {}
    set early {}
    foreach offset $offsets charge $charges {
        if {$offset > 0} {
            lappend late [list $offset $charge]
        } elseif {$offset < 0} {
            lappend early [list $offset $charge]
        }
    }
    if {[llength $late] != 2 || [llength $early] != 2} {
        error "measure::pump_currents: needs two late and two early offsets"
    }
    set currents {}
    foreach pair [list $late $early] {
        lassign [lsort -real -index 0 $pair] first second
        set span [expr {[lindex $second 0] - [lindex $first 0]}]
        if {$span == 0} {
            error "measure::pump_currents: two equal offsets"
        }
        lappend currents [expr {([lindex $second 1] - [lindex $first 1]) / $span}]
    }
    return $currents
}

# Up-dn mismatch in percent of the mean current
proc measure::mismatch_pct {up dn} {
    check_numbers mismatch_pct currents [list $up $dn]
    if {$up <= 0 || $dn <= 0} {
        error "measure::mismatch_pct: up $up and dn $dn must both be positive"
    }
    return [expr {200.0 * abs($up - $dn) / ($up + $dn)}]
}

# Largest mismatch over rows of trim, level, up and dn, with its trim and level
proc measure::worst_mismatch {rows} {
    if {[llength $rows] == 0} {
        error "measure::worst_mismatch: no rows"
    }
    set worst {}
    foreach row $rows {
        if {[llength $row] != 4} {
            error "measure::worst_mismatch: row \"$row\" is not trim, level, up and dn"
        }
        lassign $row trim level up dn
        set mismatch [mismatch_pct $up $dn]
        if {$worst eq "" || $mismatch > [lindex $worst 0]} {
            set worst [list $mismatch $trim $level]
        }
    }
    return $worst
}

# Edges of whole cycles from the first edge at or after a start time
# Returns cycles + 1 edges, so that measure::frequency over them covers exactly that many cycles.
proc measure::cycle_edges {edges start cycles} {
    check_numbers cycle_edges edges $edges
    check_number cycle_edges start $start
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "measure::cycle_edges: cycles must be a positive integer, got \"$cycles\""
    }
    set picked {}
    set previous ""
    foreach edge $edges {
        if {$previous ne "" && $edge <= $previous} {
            error "measure::cycle_edges: edges do not increase at $edge"
        }
        set previous $edge
        if {$edge >= $start && [llength $picked] <= $cycles} {
            lappend picked $edge
        }
    }
    if {[llength $picked] <= $cycles} {
        error "measure::cycle_edges: [llength $picked] edges from $start, $cycles cycles need [expr {$cycles + 1}]"
    }
    return $picked
}

# Share of a settled change reached at one time: (at - before) / (settled - before)
proc measure::step_share {before at settled} {
    check_numbers step_share values [list $before $at $settled]
    if {$settled == $before} {
        error "measure::step_share: the settled value equals the value before the step"
    }
    return [expr {($at - $before) / double($settled - $before)}]
}

# Time-weighted mean of a sampled signal over a window, by the trapezoid rule
# Simulator time points crowd around edges, so a plain sample mean leans toward them.
proc measure::time_mean {times values t0 t1} {
    check_samples time_mean $times $values
    check_numbers time_mean values $values
    check_numbers time_mean window [list $t0 $t1]
    if {$t1 <= $t0} {
        error "measure::time_mean: window ends at $t1, not after its start $t0"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "measure::time_mean: window $t0 to $t1 lies outside the samples"
    }
    return [expr {[integral $times $values $t0 $t1] / ($t1 - $t0)}]
}

# Integrate a sampled signal from t0 to t1, interpolating at both ends
proc measure::integral {times values t0 t1} {
    set total 0.0
    set previousTime ""
    foreach time $times value $values {
        if {$previousTime ne ""} {
            if {$time <= $previousTime} {
                error "measure::integral: times do not increase at $time"
            }
            set from [expr {max($previousTime, $t0)}]
            set to [expr {min($time, $t1)}]
            if {$to > $from} {
                set slope [expr {($value - $previousValue) / ($time - $previousTime)}]
                set start [expr {$previousValue + $slope * ($from - $previousTime)}]
                set end [expr {$previousValue + $slope * ($to - $previousTime)}]
                set total [expr {$total + 0.5 * ($start + $end) * ($to - $from)}]
            }
        }
        set previousTime $time
        set previousValue $value
    }
    return $total
}

# Lag of an output behind its input across a step
# Each signal is scaled to run from 0 before the step to 1 once settled, from its time-weighted means
# over the two windows, and the lag is the area between the scaled input and output from the end of the
# first window to the end of the second. A first-order lag of time constant tau reads tau, a pure delay
# reads the delay, and an output that leads reads negative.
proc measure::step_lag {times input output before_from before_to after_from after_to} {
    check_samples step_lag $times $input
    check_samples step_lag $times $output
    check_numbers step_lag output $output
    foreach {name from to} [list before $before_from $before_to after $after_from $after_to] {
        set inputMean($name) [time_mean $times $input $from $to]
        set outputMean($name) [time_mean $times $output $from $to]
    }
    if {$before_to > $after_from} {
        error "measure::step_lag: the settled window starts at $after_from, before the first one ends at $before_to"
    }
    # Take a change within rounding of the level as no step
    foreach name {input output} {
        upvar 0 ${name}Mean means
        if {abs($means(after) - $means(before)) <= 1e-9 * max(abs($means(after)), abs($means(before)))} {
            error "measure::step_lag: the $name does not step"
        }
    }
    set difference {}
    foreach x $input y $output {
        lappend difference [expr {($x - $inputMean(before)) / ($inputMean(after) - $inputMean(before))
            - ($y - $outputMean(before)) / ($outputMean(after) - $outputMean(before))}]
    }
    return [integral $times $difference $before_to $after_to]
}

# Average frequency over a time window, from the phase interpolated between edges
# Counting the edges inside a window favours a signal whose edges happen to sit near its ends, and a
# drifting period weighs differently for two signals of different phase. The phase at each end of the
# window is taken by linear interpolation between the edges around it, so two signals that run alike
# read alike whatever their phase. The edges must bracket the window.
proc measure::window_frequency {edges t0 t1} {
    check_edges window_frequency $edges
    check_numbers window_frequency edges $edges
    check_numbers window_frequency window [list $t0 $t1]
    if {$t1 <= $t0} {
        error "measure::window_frequency: window ends at $t1, not after its start $t0"
    }
    if {$t0 < [lindex $edges 0] || $t1 > [lindex $edges end]} {
        error "measure::window_frequency: edges from [lindex $edges 0] to [lindex $edges end] do not bracket $t0 to $t1"
    }
    return [expr {([phase_at $edges $t1] - [phase_at $edges $t0]) / ($t1 - $t0)}]
}

# Cycles since the first edge at a time inside the edges
proc measure::phase_at {edges time} {
    set index 0
    foreach early [lrange $edges 0 end-1] late [lrange $edges 1 end] {
        if {$late <= $early} {
            error "measure::phase_at: edges do not increase at $late"
        }
        if {$time <= $late} {
            return [expr {$index + ($time - $early) / ($late - $early)}]
        }
        incr index
    }
    error "measure::phase_at: $time lies after the last edge"
}

# Difference of two sampled signals, sample by sample
proc measure::difference {a b} {
    if {[llength $a] != [llength $b]} {
        error "measure::difference: [llength $a] samples against [llength $b]"
    }
    check_numbers difference a $a
    check_numbers difference b $b
    set result {}
    foreach x $a y $b {
        lappend result [expr {$x - $y}]
    }
    return $result
}

# Check a list of edges in time order
proc measure::check_order {caller name edges} {
    check_numbers $caller $name $edges
    set previous ""
    foreach edge $edges {
        if {$previous ne "" && $edge <= $previous} {
            error "measure::$caller: $name do not increase at $edge"
        }
        set previous $edge
    }
}

proc measure::check_period {caller period} {
    check_number $caller period $period
    if {$period <= 0} {
        error "measure::$caller: period must be positive, got $period"
    }
}

# Delay from each edge to the first later edge of another signal
# Every from edge up to the last to edge must find its to edge within one
# period. From edges after the last to edge have nothing to pair with and are
# left out.
proc measure::edge_delays {from to period} {
    check_order edge_delays from $from
    check_order edge_delays to $to
    check_period edge_delays $period
    if {[llength $to] == 0} {
        error "measure::edge_delays: no edges to reach"
    }
    set last [lindex $to end]
    set delays {}
    set index 0
    set count [llength $to]
    foreach edge $from {
        if {$edge >= $last} {
            break
        }
        while {$index < $count && [lindex $to $index] <= $edge} {
            incr index
        }
        set delay [expr {[lindex $to $index] - $edge}]
        if {$delay >= $period} {
            error "measure::edge_delays: the edge at $edge has no later edge within $period"
        }
        lappend delays $delay
    }
    if {[llength $delays] == 0} {
        error "measure::edge_delays: no edge precedes the last edge at $last"
    }
    return $delays
}

# Share of the period that a clock spends high, in percent
proc measure::duty_pct {rises falls} {
    lassign [pulse_widths $rises $falls] highs lows
    if {[llength $highs] == 0 || [llength $lows] == 0} {
        error "measure::duty_pct: needs a whole high and a whole low pulse, got [llength $highs] and [llength $lows]"
    }
    set high [mean $highs]
    set low [mean $lows]
    return [expr {100.0 * $high / ($high + $low)}]
}

# Delay change for a supply step, in seconds a volt
proc measure::supply_sensitivity {delay_high delay_low step} {
    foreach name {delay_high delay_low step} {
        if {[llength [set $name]] != 1} {
            error "measure::supply_sensitivity: $name holds a value that is not a number: [set $name]"
        }
        check_numbers supply_sensitivity $name [set $name]
    }
    if {$step <= 0} {
        error "measure::supply_sensitivity: the supply step must be positive, got $step"
    }
    return [expr {($delay_high - $delay_low) / double($step)}]
}

# Ring edge that each gated edge came from: the last ring edge at or before it
# A gated edge with no ring edge within one period before it fails, since no
# ring cycle can then have made it.
proc measure::gated_sources {ring gated period} {
    check_order gated_sources ring $ring
    check_order gated_sources gated $gated
    check_period gated_sources $period
    set sources {}
    set index -1
    set count [llength $ring]
    foreach edge $gated {
        while {$index + 1 < $count && [lindex $ring $index+1] <= $edge} {
            incr index
        }
        if {$index < 0 || $edge - [lindex $ring $index] >= $period} {
            error "measure::gated_sources: the gated edge at $edge has no ring edge within $period before it"
        }
        lappend sources [lindex $ring $index]
    }
    return $sources
}

# Levels of an enable between its crossings, from start to stop
# Returns a list of {level t0 t1} with the levels alternating. initial is the
# level at start, and the first crossing inside the span must leave it.
proc measure::enable_intervals {rises falls initial start stop} {
    check_order enable_intervals rises $rises
    check_order enable_intervals falls $falls
    check_number enable_intervals start $start
    check_number enable_intervals stop $stop
    if {$initial ni {0 1}} {
        error "measure::enable_intervals: initial level must be 0 or 1, got \"$initial\""
    }
    if {$stop <= $start} {
        error "measure::enable_intervals: stop $stop is not after start $start"
    }
    set crossings {}
    foreach time [window $rises $start $stop] {
        lappend crossings [list $time 1]
    }
    foreach time [window $falls $start $stop] {
        lappend crossings [list $time 0]
    }
    set level $initial
    set from $start
    set intervals {}
    foreach crossing [lsort -real -index 0 $crossings] {
        lassign $crossing time next
        if {$next == $level} {
            error "measure::enable_intervals: a [expr {$next ? "rise" : "fall"}] at $time while the enable is already [expr {$level ? "high" : "low"}]"
        }
        lappend intervals [list $level $from $time]
        set level $next
        set from $time
    }
    lappend intervals [list $level $from $stop]
    return $intervals
}

proc measure::check_intervals {caller intervals} {
    if {[llength $intervals] == 0} {
        error "measure::$caller: no intervals"
    }
    foreach interval $intervals {
        if {[llength $interval] != 3} {
            error "measure::$caller: interval \"$interval\" is not a level, a start and an end"
        }
        lassign $interval level t0 t1
        check_numbers $caller interval [list $t0 $t1]
        if {$level ni {0 1} || $t1 < $t0} {
            error "measure::$caller: garbled interval \"$interval\""
        }
    }
}

# Edges in the span after t0 up to t1
proc measure::count_between {edges t0 t1} {
    set count 0
    foreach edge $edges {
        if {$edge > $t0 && $edge <= $t1} {
            incr count
        }
    }
    return $count
}

# Ring cycles lost or gained by the gate while the enable is high
# In each high interval the gated clock must carry the ring's count of edges
# within one, since the latch takes up a change of the enable at the next
# window. sources are the ring edges that the gated edges came from. Returns
# the sum over the high intervals of each count's error beyond that one.
proc measure::gate_pass_errors {ring sources intervals} {
    check_order gate_pass_errors ring $ring
    check_numbers gate_pass_errors sources $sources
    check_intervals gate_pass_errors $intervals
    set errors 0
    foreach interval $intervals {
        lassign $interval level t0 t1
        if {$level != 1} {
            continue
        }
        set missed [expr {abs([count_between $sources $t0 $t1] - [count_between $ring $t0 $t1])}]
        if {$missed > 1} {
            incr errors [expr {$missed - 1}]
        }
    }
    return $errors
}

# Gated edges from ring edges more than one period after the enable fell
proc measure::gate_stray_edges {sources intervals period} {
    check_numbers gate_stray_edges sources $sources
    check_intervals gate_stray_edges $intervals
    check_period gate_stray_edges $period
    set stray 0
    foreach interval $intervals {
        lassign $interval level t0 t1
        if {$level == 0 && $t1 > $t0 + $period} {
            incr stray [count_between $sources [expr {$t0 + $period}] $t1]
        }
    }
    return $stray
}

# Quality factor of a switched capacitor from the cell's admittance with the switch on and off,
# each a list of real and imaginary part at one frequency. The difference is the switched unit:
# its resistance gives the real part and its capacitor the imaginary part.
proc measure::switch_q {admittance_off admittance_on} {
    foreach name {admittance_off admittance_on} {
        if {[llength [set $name]] != 2} {
            error "measure::switch_q: $name must hold a real and an imaginary part"
        }
        check_numbers switch_q $name [set $name]
    }
    lassign $admittance_off real_off imag_off
    lassign $admittance_on real_on imag_on
    set real [expr {$real_on - $real_off}]
    set imag [expr {$imag_on - $imag_off}]
    if {$imag <= 0} {
        error "measure::switch_q: the switch adds no capacitance"
    }
    if {$real <= 0} {
        error "measure::switch_q: the switch adds no loss"
    }
    return [expr {$imag / $real}]
}

# Largest drift in percent over matching points: each point's change from cold to hot over its
# frequency at the reference temperature. Returns the largest size and its point's index.
proc measure::largest_drift {colds hots references} {
    check_numbers largest_drift colds $colds
    check_numbers largest_drift hots $hots
    check_numbers largest_drift references $references
    if {[llength $colds] == 0 || [llength $colds] != [llength $hots] || [llength $colds] != [llength $references]} {
        error "measure::largest_drift: need one or more points, each with a cold, a hot and a reference frequency"
    }
    set largest ""
    set index 0
    foreach cold $colds hot $hots reference $references {
        if {$reference <= 0} {
            error "measure::largest_drift: a reference frequency must be positive"
        }
        set drift [expr {100.0 * abs($hot - $cold) / $reference}]
        if {$largest eq "" || $drift > $largest} {
            set largest $drift
            set where $index
        }
        incr index
    }
    return [list $largest $where]
}
