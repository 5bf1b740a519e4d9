# Linear phase-domain loop
package require Tcl 8.6

namespace eval loop_linear {
    variable pi [expr {acos(-1)}]
    variable fmin 1e2
    variable fmax 1e10
    variable points_per_decade 100
    variable iterations 60
}

# Complex arithmetic on {re im} pairs
proc loop_linear::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc loop_linear::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc loop_linear::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc loop_linear::cscale {a k} {
    lassign $a ar ai
    return [list [expr {$k * $ar}] [expr {$k * $ai}]]
}

proc loop_linear::cabs {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}

# Phase in degrees, wrapped into (-360, 0]
proc loop_linear::cphase {a} {
    variable pi
    lassign $a ar ai
    set degrees [expr {atan2($ai, $ar) * 180.0 / $pi}]
    if {$degrees > 0} {
        set degrees [expr {$degrees - 360.0}]
    }
    return $degrees
}

# Options that may be left out, with their values
# share and treg give the ring's gain shape behind its regulator, delay the detector's sampling and the
# divider's delay.
namespace eval loop_linear {
    variable optional {share 1.0 treg 1e-7 delay 0.0}
}

# Read option-value pairs into a dict and check each value
# kvco may carry either sign, since the pump's connection follows it, and the loop uses its magnitude.
proc loop_linear::parse {caller arguments names} {
    variable optional
    if {[llength $arguments] % 2} {
        error "loop_linear::$caller: options come in pairs, got \"$arguments\""
    }
    set loop [dict create]
    foreach {option value} $arguments {
        set name [string trimleft $option -]
        if {[string index $option 0] ne "-" || $name ni $names} {
            error "loop_linear::$caller: unknown option \"$option\", expected -[join $names {, -}]"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "loop_linear::$caller: -$name is not a decimal number: \"$value\""
        }
        dict set loop $name [scan $value %g]
    }
    foreach {name value} $optional {
        if {$name in $names && ![dict exists $loop $name]} {
            dict set loop $name $value
        }
    }
    foreach name $names {
        if {![dict exists $loop $name]} {
            error "loop_linear::$caller: -$name is missing"
        }
        set value [dict get $loop $name]
        switch -- $name {
            kvco {
                if {$value == 0} {
                    error "loop_linear::$caller: -kvco is zero"
                }
                dict set loop kvco [expr {abs($value)}]
            }
            n {
                if {$value < 1 || $value != floor($value)} {
                    error "loop_linear::$caller: -n must be a whole number of at least 1, got $value"
                }
            }
            c2 - tau - delay {
                if {$value < 0} {
                    error "loop_linear::$caller: -$name is negative: $value"
                }
            }
            share {
                if {$value < 0 || $value > 1} {
                    error "loop_linear::$caller: -share must lie in 0 to 1, got $value"
                }
            }
            default {
                if {$value <= 0} {
                    error "loop_linear::$caller: -$name must be positive, got $value"
                }
            }
        }
    }
    return $loop
}

# Loop filter impedance Z(s), R1 in series with C1, C2 across
proc loop_linear::impedance {loop s} {
    dict with loop {}
    set zero [cadd {1 0} [cscale $s [expr {$r1 * $c1}]]]
    set pole [cadd {1 0} [cscale $s [expr {$r1 * $c1 * $c2 / ($c1 + $c2)}]]]
    return [cdiv $zero [cmul [cscale $s [expr {$c1 + $c2}]] $pole]]
}

# Open-loop gain G(s) = Icp/(2 pi) Z(s) (2 pi Kvco)/s 1/N 1/(1 + s tau) (share + (1 - share)/(1 + s treg))
# exp(-s delay)
proc loop_linear::open_loop {loop frequency} {
    variable pi
    set share 1.0
    set treg 1e-7
    set delay 0.0
    dict with loop {}
    set omega [expr {2 * $pi * $frequency}]
    set s [list 0.0 $omega]
    set detector [expr {$icp / (2 * $pi)}]
    set oscillator [cdiv [list [expr {2 * $pi * $kvco}] 0.0] $s]
    set tunefilt [cdiv {1 0} [cadd {1 0} [cscale $s $tau]]]
    set regulator [cadd [list $share 0.0] [cdiv [list [expr {1.0 - $share}] 0.0] [cadd {1 0} [cscale $s $treg]]]]
    set lag [list [expr {cos($omega * $delay)}] [expr {-sin($omega * $delay)}]]
    set gain [cmul [cscale [impedance $loop $s] $detector] $oscillator]
    return [cmul [cmul [cmul [cscale $gain [expr {1.0 / $n}]] $tunefilt] $regulator] $lag]
}

# Output over reference, normalised by N: G/(1 + G)
proc loop_linear::closed_loop {loop frequency} {
    set gain [open_loop $loop $frequency]
    return [cdiv $gain [cadd {1 0} $gain]]
}

proc loop_linear::open_magnitude {loop frequency} {
    return [cabs [open_loop $loop $frequency]]
}

proc loop_linear::closed_magnitude {loop frequency} {
    return [cabs [closed_loop $loop $frequency]]
}

# Log frequency grid
proc loop_linear::grid {} {
    variable fmin
    variable fmax
    variable points_per_decade
    variable frequencies
    if {[info exists frequencies]} {
        return $frequencies
    }
    set count [expr {int(round(log10($fmax / $fmin) * $points_per_decade))}]
    set frequencies {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend frequencies [expr {$fmin * 10 ** (double($index) / $points_per_decade)}]
    }
    return $frequencies
}

# Bisect in log frequency for magnitude = level between f1 and f2
proc loop_linear::bisect {loop measure level f1 f2} {
    variable iterations
    set above [expr {[$measure $loop $f1] > $level}]
    for {set step 0} {$step < $iterations} {incr step} {
        set middle [expr {sqrt($f1 * $f2)}]
        if {([$measure $loop $middle] > $level) == $above} {
            set f1 $middle
        } else {
            set f2 $middle
        }
    }
    return [expr {sqrt($f1 * $f2)}]
}

# Find the first downward crossing of level on the grid, then bisect
proc loop_linear::falling_crossing {loop measure level what} {
    set previous ""
    foreach frequency [grid] {
        set magnitude [$measure $loop $frequency]
        if {$previous ne "" && $previous_magnitude >= $level && $magnitude < $level} {
            return [bisect $loop $measure $level $previous $frequency]
        }
        set previous $frequency
        set previous_magnitude $magnitude
    }
    error "loop_linear: no $what crossing between [lindex [grid] 0] and [lindex [grid] end] Hz"
}

# Largest closed-loop gain in dB, refined by golden-section search around the best grid point
proc loop_linear::peak {loop} {
    variable iterations
    set frequencies [grid]
    set best 0
    set best_magnitude -1
    set index 0
    foreach frequency $frequencies {
        set magnitude [closed_magnitude $loop $frequency]
        if {$magnitude > $best_magnitude} {
            set best $index
            set best_magnitude $magnitude
        }
        incr index
    }
    set low [expr {log([lindex $frequencies [expr {max($best - 1, 0)}]])}]
    set high [expr {log([lindex $frequencies [expr {min($best + 1, [llength $frequencies] - 1)}]])}]
    set ratio [expr {(sqrt(5) - 1) / 2}]
    for {set step 0} {$step < $iterations} {incr step} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        if {[closed_magnitude $loop [expr {exp($a)}]] > [closed_magnitude $loop [expr {exp($b)}]]} {
            set high $b
        } else {
            set low $a
        }
    }
    set magnitude [expr {max($best_magnitude, [closed_magnitude $loop [expr {exp(($low + $high) / 2)}]])}]
    return [expr {20 * log10($magnitude)}]
}

# Crossover, phase margin, closed-loop bandwidth and peaking of one loop
proc loop_linear::analyse {args} {
    set loop [parse analyse $args {kvco n icp r1 c1 c2 tau share treg delay}]
    return [figures $loop]
}

proc loop_linear::figures {loop} {
    set result [margin_and_bandwidth $loop]
    dict set result peaking [peak $loop]
    return $result
}

proc loop_linear::margin_and_bandwidth {loop} {
    set crossover [falling_crossing $loop open_magnitude 1.0 "open-loop unity-gain"]
    set margin [expr {180.0 + [cphase [open_loop $loop $crossover]]}]
    set bandwidth [falling_crossing $loop closed_magnitude [expr {sqrt(0.5)}] "closed-loop -3 dB"]
    return [dict create crossover $crossover margin $margin bandwidth $bandwidth]
}

# Suggest Icp for a bandwidth, keeping at least the given phase margin
# Icp only scales the loop gain, so the bandwidth is set by bisection in log Icp. The margin rises and falls
# once as Icp grows, so when that Icp misses the margin the nearest Icp that meets it lies on the way to
# the Icp of best margin. That one is returned with met set to 0.
proc loop_linear::suggest_icp {args} {
    variable iterations
    set request [parse suggest_icp $args {kvco n bandwidth margin r1 c1 c2 tau}]
    set target [dict get $request bandwidth]
    set wanted [dict get $request margin]
    set loop [dict remove $request bandwidth margin]

    # Bisect log Icp for the bandwidth
    set low 1e-9
    set high 1e-1
    for {set step 0} {$step < $iterations} {incr step} {
        set icp [expr {sqrt($low * $high)}]
        dict set loop icp $icp
        if {[falling_crossing $loop closed_magnitude [expr {sqrt(0.5)}] "closed-loop -3 dB"] < $target} {
            set low $icp
        } else {
            set high $icp
        }
    }
    set icp [expr {sqrt($low * $high)}]
    dict set loop icp $icp
    if {[margin $loop] >= $wanted} {
        return [dict merge [figures $loop] [dict create icp $icp met 1]]
    }

    # Find the Icp of best margin by golden-section search in log Icp
    set low [expr {log($icp / 1e4)}]
    set high [expr {log($icp * 1e4)}]
    set ratio [expr {(sqrt(5) - 1) / 2}]
    for {set step 0} {$step < $iterations} {incr step} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        if {[margin [dict replace $loop icp [expr {exp($a)}]]] > [margin [dict replace $loop icp [expr {exp($b)}]]]} {
            set high $b
        } else {
            set low $a
        }
    }
    set best [expr {exp(($low + $high) / 2)}]
    if {[margin [dict replace $loop icp $best]] < $wanted} {
        error "loop_linear::suggest_icp: no Icp gives a phase margin of $wanted deg with this filter"
    }

    # Bisect from the best Icp towards the bandwidth's Icp for the margin's edge
    set inside $best
    set outside $icp
    for {set step 0} {$step < $iterations} {incr step} {
        set middle [expr {sqrt($inside * $outside)}]
        if {[margin [dict replace $loop icp $middle]] >= $wanted} {
            set inside $middle
        } else {
            set outside $middle
        }
    }
    dict set loop icp $inside
    return [dict merge [figures $loop] [dict create icp $inside met 0]]
}

proc loop_linear::margin {loop} {
    set crossover [falling_crossing $loop open_magnitude 1.0 "open-loop unity-gain"]
    return [expr {180.0 + [cphase [open_loop $loop $crossover]]}]
}

# Tune points of a ring's frequency table
namespace eval loop_linear {
    variable tune_grid {0.30 0.425 0.55 0.675 0.80}
}

proc loop_linear::check_table {caller table} {
    variable tune_grid
    if {[llength $table] != [llength $tune_grid]} {
        error "loop_linear::$caller: a table has [llength $tune_grid] frequencies, got \"$table\""
    }
    foreach value $table {
        if {![string is double -strict $value] || $value <= 0} {
            error "loop_linear::$caller: table frequency is not a positive number: \"$value\""
        }
    }
}

# Frequency from a table, linear between points and beyond the ends
proc loop_linear::table_frequency {table tune} {
    variable tune_grid
    check_table table_frequency $table
    set segment [table_segment $tune]
    set t0 [lindex $tune_grid $segment]
    set t1 [lindex $tune_grid $segment+1]
    set f0 [lindex $table $segment]
    set f1 [lindex $table $segment+1]
    return [expr {$f0 + ($f1 - $f0) * ($tune - $t0) / ($t1 - $t0)}]
}

proc loop_linear::table_slope {table tune} {
    variable tune_grid
    check_table table_slope $table
    set segment [table_segment $tune]
    set t0 [lindex $tune_grid $segment]
    set t1 [lindex $tune_grid $segment+1]
    return [expr {([lindex $table $segment+1] - [lindex $table $segment]) / ($t1 - $t0)}]
}

proc loop_linear::table_segment {tune} {
    variable tune_grid
    set last [expr {[llength $tune_grid] - 2}]
    for {set segment 0} {$segment < $last} {incr segment} {
        if {$tune < [lindex $tune_grid $segment+1]} {
            break
        }
    }
    return $segment
}

# Tune at which a rising table gives a frequency, or an empty string outside the tune window
proc loop_linear::table_tune {table frequency} {
    variable tune_grid
    check_table table_tune $table
    foreach a [lrange $table 0 end-1] b [lrange $table 1 end] {
        if {$b <= $a} {
            error "loop_linear::table_tune: table does not rise with tune: \"$table\""
        }
    }
    if {$frequency < [lindex $table 0] || $frequency > [lindex $table end]} {
        return ""
    }
    foreach t0 [lrange $tune_grid 0 end-1] t1 [lrange $tune_grid 1 end] \
            f0 [lrange $table 0 end-1] f1 [lrange $table 1 end] {
        if {$frequency <= $f1} {
            return [expr {$t0 + ($t1 - $t0) * ($frequency - $f0) / ($f1 - $f0)}]
        }
    }
}

# Trim as calibration sets it
# The feedback divider's output is counted over a number of reference cycles at each tap, and
# trim = round(ktrim / dC), held to 1 to 63.
proc loop_linear::trim {args} {
    set request [parse trim $args {low high n fref ktrim cycles}]
    dict with request {}
    set count_low [expr {int(floor($cycles * $low / ($n * $fref)))}]
    set count_high [expr {int(floor($cycles * $high / ($n * $fref)))}]
    set difference [expr {$count_high - $count_low}]
    if {$difference <= 0} {
        error "loop_linear::trim: count difference $difference, the ring does not rise with tune"
    }
    set trim [expr {int(round($ktrim / double($difference)))}]
    return [dict create trim [expr {min(max($trim, 1), 63)}] difference $difference]
}

# Five-point table from (tune, frequency) pairs
# Each grid point is interpolated between its neighbouring pairs, and a point outside the pairs is
# extended from a straight-line fit of the nearest four.
proc loop_linear::table_from_pairs {pairs} {
    variable tune_grid
    if {[llength $pairs] < 8} {
        error "loop_linear::table_from_pairs: needs at least 8 pairs, got [llength $pairs]"
    }
    foreach pair $pairs {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]]
                || ![string is double -strict [lindex $pair 1]]} {
            error "loop_linear::table_from_pairs: not a (tune, frequency) pair: \"$pair\""
        }
    }
    set pairs [lsort -real -index 0 $pairs]
    set table {}
    foreach tune $tune_grid {
        if {$tune <= [lindex $pairs 0 0]} {
            lappend table [line_at [lrange $pairs 0 3] $tune]
        } elseif {$tune >= [lindex $pairs end 0]} {
            lappend table [line_at [lrange $pairs end-3 end] $tune]
        } else {
            foreach a [lrange $pairs 0 end-1] b [lrange $pairs 1 end] {
                lassign $a t0 f0
                lassign $b t1 f1
                if {$tune <= $t1 && $t1 > $t0} {
                    lappend table [expr {$f0 + ($f1 - $f0) * ($tune - $t0) / ($t1 - $t0)}]
                    break
                }
            }
        }
    }
    return $table
}

proc loop_linear::line_at {pairs x} {
    set count [llength $pairs]
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach pair $pairs {
        lassign $pair xi yi
        set sx [expr {$sx + $xi}]
        set sy [expr {$sy + $yi}]
        set sxx [expr {$sxx + $xi * $xi}]
        set sxy [expr {$sxy + $xi * $yi}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "loop_linear::line_at: pairs share one tune"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    return [expr {($sy - $slope * $sx) / $count + $slope * $x}]
}

# Time after a step until every later cycle lies within a relative band of the target frequency
# edges are rising-edge times. The result is counted from step, and a run still outside the band at its
# last cycle is an error.
proc loop_linear::settle_time {edges step target band} {
    if {[llength $edges] < 3} {
        error "loop_linear::settle_time: needs at least three edges, got [llength $edges]"
    }
    set last ""
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {![string is double -strict $a] || ![string is double -strict $b] || $b <= $a} {
            error "loop_linear::settle_time: edges do not rise in time at $a, $b"
        }
        if {$b < $step} {
            continue
        }
        set frequency [expr {1.0 / ($b - $a)}]
        if {abs($frequency / $target - 1.0) > $band} {
            set last $b
        }
    }
    if {[lindex $edges end] < $step} {
        error "loop_linear::settle_time: no edge after the step"
    }
    if {$last eq ""} {
        return 0.0
    }
    if {$last == [lindex $edges end]} {
        error "loop_linear::settle_time: still outside [expr {$band * 100}]% at the last edge"
    }
    return [expr {$last - $step}]
}

# First-order lag of a sampled signal, started settled at its first value
proc loop_linear::lag_samples {times values tau} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "loop_linear::lag_samples: needs as many times as values, at least two"
    }
    if {$tau <= 0} {
        error "loop_linear::lag_samples: time constant must be positive, got $tau"
    }
    set lagged [list [lindex $values 0]]
    set y [lindex $values 0]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] x0 [lrange $values 0 end-1] \
            x1 [lrange $values 1 end] {
        if {$t1 <= $t0} {
            error "loop_linear::lag_samples: times do not rise at $t0, $t1"
        }
        # Integrate exactly for an input that is linear between samples
        set decay [expr {exp(-($t1 - $t0) / $tau)}]
        set slope [expr {($x1 - $x0) / ($t1 - $t0)}]
        set y [expr {$x1 - $slope * $tau + ($y - $x0 + $slope * $tau) * $decay}]
        lappend lagged $y
    }
    return $lagged
}

# Gain shape of a ring behind its regulator from a tune step
# samples holds {time tune_change frequency_change} after the step. The frequency change is fitted as
# gain (share tune_change + (1 - share) lag(tune_change)), with the lag's time constant taken from a
# logarithmic grid by least squares. A step that never settles into that form is an error.
proc loop_linear::gain_shape {samples {fastest 2e-9} {slowest 2e-6}} {
    if {[llength $samples] < 10} {
        error "loop_linear::gain_shape: needs at least 10 samples, got [llength $samples]"
    }
    set times {}
    set tunes {}
    set changes {}
    foreach sample $samples {
        if {[llength $sample] != 3} {
            error "loop_linear::gain_shape: not a (time, tune change, frequency change) sample: \"$sample\""
        }
        foreach value $sample {
            if {![string is double -strict $value]} {
                error "loop_linear::gain_shape: not a number: \"$value\""
            }
        }
        lassign $sample time tune change
        lappend times $time
        lappend tunes $tune
        lappend changes $change
    }
    set best ""
    set count 240
    for {set index 0} {$index <= $count} {incr index} {
        set tau [expr {$fastest * ($slowest / $fastest) ** (double($index) / $count)}]
        set lagged [lag_samples $times $tunes $tau]

        # Fit change = a tune + b lagged tune
        set sxx 0.0
        set sxl 0.0
        set sll 0.0
        set sxy 0.0
        set sly 0.0
        foreach x $tunes l $lagged y $changes {
            set sxx [expr {$sxx + $x * $x}]
            set sxl [expr {$sxl + $x * $l}]
            set sll [expr {$sll + $l * $l}]
            set sxy [expr {$sxy + $x * $y}]
            set sly [expr {$sly + $l * $y}]
        }
        set determinant [expr {$sxx * $sll - $sxl * $sxl}]
        if {$determinant <= 1e-12 * $sxx * $sll} {
            continue
        }
        set a [expr {($sxy * $sll - $sly * $sxl) / $determinant}]
        set b [expr {($sly * $sxx - $sxy * $sxl) / $determinant}]
        if {$a + $b == 0} {
            continue
        }
        set share [expr {min(max($a / ($a + $b), 0.0), 1.0)}]
        set gain [expr {$a + $b}]
        set residual 0.0
        foreach x $tunes l $lagged y $changes {
            set residual [expr {$residual + ($y - $gain * ($share * $x + (1 - $share) * $l)) ** 2}]
        }
        if {$best eq "" || $residual < [dict get $best residual]} {
            set best [dict create share $share treg $tau gain $gain residual $residual]
        }
    }
    if {$best eq ""} {
        error "loop_linear::gain_shape: the tune change does not move"
    }
    return $best
}

# Settling time and overshoot of a phase error sampled at the reference edges
# The settled level is the mean of the last window errors. settle runs from the first edge to the edge
# after the last error that lies more than band from that level, and a run with such an error among its
# last window edges has not settled and is an error. overshoot is the largest distance past base on the
# side opposite to the first error, and swing the same past the settled level. Neither is below zero.
# extreme is the time from the first edge to the error farthest to that side, and reach the time to the
# first error within 5% of the overshoot from it, which a flat swing-back reaches much sooner.
proc loop_linear::step_response {times errors band window base} {
    if {[llength $times] != [llength $errors]} {
        error "loop_linear::step_response: needs as many times as errors"
    }
    foreach value [concat $times $errors [list $band $base]] {
        if {![string is double -strict $value] || [catch {expr {$value * 0.0 == 0.0}} finite] || !$finite} {
            error "loop_linear::step_response: not a number: \"$value\""
        }
    }
    if {![string is integer -strict $window] || $window < 1} {
        error "loop_linear::step_response: the window must be a whole number of edges from 1, got \"$window\""
    }
    if {[llength $errors] < $window + 2} {
        error "loop_linear::step_response: needs at least [expr {$window + 2}] errors, got [llength $errors]"
    }
    if {$band <= 0} {
        error "loop_linear::step_response: the band must be above zero, got $band"
    }

    # Settled level
    set sum 0.0
    foreach error [lrange $errors end-[expr {$window - 1}] end] {
        set sum [expr {$sum + $error}]
    }
    set level [expr {$sum / $window}]

    # Last error outside the band, and the extremes opposite to the first error
    set first [lindex $errors 0]
    if {abs($first - $level) <= $band} {
        error "loop_linear::step_response: the first error $first lies inside the band around $level"
    }
    set sign [expr {$first > $level ? 1.0 : -1.0}]
    set overshoot 0.0
    set swing 0.0
    set last 0
    set farthest 0
    set index 0
    foreach error $errors {
        set overshoot [expr {max($overshoot, -$sign * ($error - $base))}]
        set swing [expr {max($swing, -$sign * ($error - $level))}]
        if {-$sign * $error > -$sign * [lindex $errors $farthest]} {
            set farthest $index
        }
        if {abs($error - $level) > $band} {
            set last $index
        }
        incr index
    }
    if {$last >= [llength $errors] - $window} {
        error [format "loop_linear::step_response: an error lies %.4g outside the band around %.4g in the last %d edges" \
            [expr {abs([lindex $errors $last] - $level) - $band}] $level $window]
    }
    set settle [expr {[lindex $times $last+1] - [lindex $times 0]}]
    set extreme [expr {[lindex $times $farthest] - [lindex $times 0]}]
    set near [expr {-$sign * [lindex $errors $farthest] - 0.05 * $overshoot}]
    set index 0
    while {-$sign * [lindex $errors $index] < $near} {
        incr index
    }
    set reach [expr {[lindex $times $index] - [lindex $times 0]}]
    return [dict create first $first level $level settle $settle overshoot $overshoot swing $swing extreme $extreme \
        reach $reach]
}

# Phase error at which the pump's charge per reference cycle is zero
# charges maps each held error to the charge of one cycle, as pump_share takes them. The charge must rise
# with the error and change sign once, and the error is interpolated between the two errors around it.
proc loop_linear::static_error {charges} {
    if {[llength $charges] < 4 || [llength $charges] % 2} {
        error "loop_linear::static_error: needs at least two (error, charge) pairs, got \"$charges\""
    }
    foreach value $charges {
        if {![string is double -strict $value] || [catch {expr {$value * 0.0 == 0.0}} finite] || !$finite} {
            error "loop_linear::static_error: not a number: \"$value\""
        }
    }
    set errors [lsort -real -unique [dict keys $charges]]
    if {[llength $errors] != [dict size $charges]} {
        error "loop_linear::static_error: an error is given twice"
    }
    set found {}
    foreach low [lrange $errors 0 end-1] high [lrange $errors 1 end] {
        set q_low [dict get $charges $low]
        set q_high [dict get $charges $high]
        if {$q_high <= $q_low} {
            error "loop_linear::static_error: the charge does not rise from error $low to $high"
        }
        if {$q_low <= 0 && $q_high > 0} {
            lappend found [expr {$low - $q_low * ($high - $low) / ($q_high - $q_low)}]
        }
    }
    if {[llength $found] != 1} {
        error "loop_linear::static_error: the charge does not change sign inside the errors given"
    }
    return [lindex $found 0]
}

# Pump's charge into the loop filter, from charges per reference cycle at held phase errors
# charges maps each error (feedback edge after the reference edge is positive) to the pump's charge in
# one cycle, taken at 0 and at two errors of each sign. A pulse that moves tune also charges the closed
# switch's node, whose charge never reaches the filter. For a pulse of width w into R1 with C2 across and a
# node of capacitance c, the filter loses c Icp R1 (1 - exp(-w / (R1 (C2 + c)))). The difference between
# zero and the smaller error of one sign, against the pump's current, gives that switch's c, with the
# pulse widths lengthened by the overlap. The larger errors give the share of the wider pulses
# (up_wide_share, dn_wide_share) for comparison only, since the loop settles on pulses below 0.5 ns. The
# charge at zero error flows while both switches are closed for the detector's overlap.
proc loop_linear::pump_share {charges current r1 c2 overlap} {
    if {[llength $charges] != 10} {
        error "loop_linear::pump_share: needs five (error, charge) pairs, got \"$charges\""
    }
    foreach value [concat $charges [list $current $r1 $c2 $overlap]] {
        if {![string is double -strict $value] || [catch {expr {$value * 0.0 == 0.0}} finite] || !$finite} {
            error "loop_linear::pump_share: not a number: \"$value\""
        }
    }
    if {$current <= 0 || $r1 <= 0 || $c2 < 0 || $overlap <= 0} {
        error "loop_linear::pump_share: current, R1 and overlap must be positive and C2 not negative"
    }
    set errors [lsort -real -unique [dict keys $charges]]
    if {[llength $errors] != 5 || [lindex $errors 1] >= 0 || [lindex $errors 2] != 0
            || [lindex $errors 3] <= 0} {
        error "loop_linear::pump_share: needs zero and two errors of each sign, got $errors"
    }

    set result [dict create ioverlap [expr {[dict get $charges 0] / $overlap}]]
    foreach side {dn up} large [list [lindex $errors 0] [lindex $errors 4]] \
            small [list [lindex $errors 1] [lindex $errors 3]] {
        set slope [expr {([dict get $charges $small] - [dict get $charges 0]) / $small}]
        set share [expr {$slope / $current}]
        if {$share <= 0} {
            error "loop_linear::pump_share: the $side charge does not grow with the error"
        }
        set wide [expr {([dict get $charges $large] - [dict get $charges $small]) / ($large - $small) / $current}]
        if {$wide <= 0} {
            error "loop_linear::pump_share: the $side charge does not grow with the error"
        }

        # Bisect for the node's capacitance, whose loss rises with it towards c / (C2 + c)
        set narrow $overlap
        set wide_width [expr {abs($small) + $overlap}]
        set low 0.0
        set high [expr {1e3 * $c2 + 1e-12}]
        if {$share >= 1} {
            set high 0.0
        } elseif {1 - $share >= $high / ($c2 + $high)} {
            error "loop_linear::pump_share: a $side share of $share is beyond any node"
        }
        for {set step 0} {$step < 100} {incr step} {
            set c [expr {($low + $high) / 2}]
            set tau [expr {$r1 * ($c2 + $c)}]
            set loss [expr {$c * $r1 * (exp(-$narrow / $tau) - exp(-$wide_width / $tau)) / ($wide_width - $narrow)}]
            if {$loss > 1 - $share} {
                set high $c
            } else {
                set low $c
            }
        }
        dict set result c$side [expr {($low + $high) / 2}]
        dict set result ${side}_share $share
        dict set result ${side}_wide_share $wide
    }
    return $result
}
