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

# Read option-value pairs into a dict and check each value
# kvco may carry either sign, since the pump's connection follows it, and the loop uses its magnitude.
proc loop_linear::parse {caller arguments names} {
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
            c2 - tau {
                if {$value < 0} {
                    error "loop_linear::$caller: -$name is negative: $value"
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

# Open-loop gain G(s) = Icp/(2 pi) Z(s) (2 pi Kvco)/s 1/N 1/(1 + s tau)
proc loop_linear::open_loop {loop frequency} {
    variable pi
    dict with loop {}
    set s [list 0.0 [expr {2 * $pi * $frequency}]]
    set detector [expr {$icp / (2 * $pi)}]
    set oscillator [cdiv [list [expr {2 * $pi * $kvco}] 0.0] $s]
    set tunefilt [cdiv {1 0} [cadd {1 0} [cscale $s $tau]]]
    set gain [cmul [cscale [impedance $loop $s] $detector] $oscillator]
    return [cmul [cscale $gain [expr {1.0 / $n}]] $tunefilt]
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
    set loop [parse analyse $args {kvco n icp r1 c1 c2 tau}]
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
