# Preset steps of the trim counts
package require Tcl 8.6

namespace eval preset {
    variable tref 20e-9
    variable count_cycles 512
    variable start 1e-6
}

# Hold of each tap before its count, from the control logic's sequencer
proc preset::hold_cycles {root} {
    set sequencer [file join $root rtl abetra_seq.sv]
    if {![file readable $sequencer]
            || ![regexp {PRESET_CYCLES\s*=\s*([0-9]+)} [bench::slurp $sequencer] -> cycles]} {
        bench::fail "no PRESET_CYCLES in $sequencer"
    }
    return [scan $cycles %d]
}

# Times of the sequence: the low tap from start, its count, the high tap, its count, the middle tap
# The sequencer counts from the end of each hold, and takes the next tap in the cycle that ends a count.
proc preset::schedule {hold} {
    variable tref
    variable count_cycles
    variable start
    set low_count [expr {$start + $hold * $tref}]
    set high_start [expr {$low_count + $count_cycles * $tref}]
    set high_count [expr {$high_start + $hold * $tref}]
    set mid_start [expr {$high_count + $count_cycles * $tref}]
    set release [expr {$mid_start + $hold * $tref}]
    return [dict create low_start $start low_count $low_count high_start $high_start high_count $high_count \
        mid_start $mid_start release $release]
}

# Circuit of the preset path as the master holds it during calibration
# The bias block's taps reach the filter's preset switch through the tap buffer, the pump is off on the
# tune node, and the broadcast carries a tile leg on each of its 17 outputs. Each iref output ends in a
# regulator's reference string. psel0 and psel1 are the nodes or sources that the caller drives.
proc preset::circuit {} {
    set lines "vdd vdd 0 {vdd}\n"
    append lines "xbias vdd psel0 psel1 tap icp iref0 iref1 iref2 vdd 0 bias\n"
    foreach k {0 1 2} {
        append lines "xiref$k iref$k 0 0 rppd w=1e-6 l=245.05e-6 b=0\n"
    }
    append lines "vpre presetraw 0 {vdd}\nrpre presetraw preset 1k\n"
    append lines "xtapbuf tap vdd preset vpreset vdd 0 tapbuf\n"
    append lines "xlpf tune preset vpreset 0 lpf\n"
    append lines "xcp 0 vdd 0 vdd 0 0 0 0 0 0 0 icp tune vdd 0 cp\n"
    append lines [bench::tunebuf xtunebuf tune vdd vdd 0]
    append lines [bench::broadcast_load {} vdd]
    return $lines
}

# Deck of the settled taps: tune at DC with each select code
proc preset::tap_deck {} {
    set deck [bench::preamble "preset taps at DC"]
    append deck [bench::include spice/broadcast_load.sp]
    append deck "vp0 psel0 0 0\nvp1 psel1 0 0\n"
    append deck [preset::circuit]
    append deck ".control\n"
    foreach {name code} {low 0 mid 1 high 2} {
        append deck "alter vp0 dc = [expr {$code & 1 ? [bench::vdd] : 0}]\n"
        append deck "alter vp1 dc = [expr {$code & 2 ? [bench::vdd] : 0}]\n"
        append deck "op\nlet level = v(tune)\necho tap_$name = \$&level\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Deck of the steps from the middle tap, with the averages of tune over each count window
proc preset::step_deck {hold} {
    variable tref
    variable count_cycles
    set times [preset::schedule $hold]
    dict with times {}
    set vdd [bench::vdd]
    set edge 100e-12

    # Step psel as the sequencer does: middle, low, high, middle
    set p0 [list 0 $vdd $low_start $vdd [expr {$low_start + $edge}] 0 $mid_start 0 \
        [expr {$mid_start + $edge}] $vdd]
    set p1 [list 0 0 $high_start 0 [expr {$high_start + $edge}] $vdd $mid_start $vdd \
        [expr {$mid_start + $edge}] 0]
    set stop [expr {$release + 0.2e-6}]

    set deck [bench::preamble "preset steps with a hold of $hold reference cycles"]
    append deck [bench::include spice/broadcast_load.sp]
    append deck ".options method=trap\n"
    append deck "vp0 p0raw 0 pwl([join [lmap value $p0 {format %.6g $value}]])\nrp0 p0raw psel0 1k\n"
    append deck "vp1 p1raw 0 pwl([join [lmap value $p1 {format %.6g $value}]])\nrp1 p1raw psel1 1k\n"
    append deck [preset::circuit]
    append deck ".control\n"
    append deck "tran 2n [format %.6g $stop] 0 10n\n"
    foreach {name from} [list low $low_count high $high_count] {
        set to [expr {$from + $count_cycles * $tref}]
        append deck "meas tran count_$name avg v(tune) from=[format %.6g $from] to=[format %.6g $to]\n"
    }
    foreach {name at} [list low_start $low_start high_start $high_start mid_start $mid_start release $release] {
        append deck "meas tran at_$name find v(tune) at=[format %.6g $at]\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Share of the tap span that the count windows see, and the trim against its settled value
proc preset::share {taps counts} {
    set span [expr {[dict get $taps high] - [dict get $taps low]}]
    if {$span <= 0} {
        error "the high tap [dict get $taps high] V does not lie above the low tap [dict get $taps low] V"
    }
    set seen [expr {[dict get $counts high] - [dict get $counts low]}]
    set share [expr {$seen / $span}]
    if {$share <= 0} {
        error "the count windows see no span: [dict get $counts low] V low, [dict get $counts high] V high"
    }
    return $share
}

# Time constant of a first-order step from start to level whose average over a window matches average
# The window runs from hold to hold + width after the step. The average's distance from level falls as the
# time constant falls, so the constant is found by bisection in its logarithm between floor and ceiling.
# An average at the level, or past it, returns the floor.
proc preset::fit_tau {start level average hold width {floor 1e-9} {ceiling 1e-3}} {
    set step [expr {$start - $level}]
    if {$step == 0} {
        error "the step has no size"
    }
    set target [expr {($average - $level) / $step}]
    if {$target >= 1} {
        error "the window's average [format %.4f $average] V does not lie between the start and the level"
    }
    if {$target <= [preset::window_residue $floor $hold $width]} {
        return $floor
    }
    set low [expr {log($floor)}]
    set high [expr {log($ceiling)}]
    for {set pass 0} {$pass < 80} {incr pass} {
        set middle [expr {($low + $high) / 2}]
        if {[preset::window_residue [expr {exp($middle)}] $hold $width] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {exp(($low + $high) / 2)}]
}

# Mean of exp(-t / tau) over hold to hold + width
proc preset::window_residue {tau hold width} {
    return [expr {$tau / $width * exp(-$hold / $tau) * (1 - exp(-$width / $tau))}]
}

# Mean frequency of a ring over a count window, while tune moves from start toward level with tau
# frequency is a command that returns the ring's frequency at a tune. The window runs from hold to
# hold + width after the step, and the mean is taken over 200 slices of it.
proc preset::mean_frequency {frequency start level tau hold width} {
    set slices 200
    set sum 0.0
    for {set k 0} {$k < $slices} {incr k} {
        set time [expr {$hold + ($k + 0.5) * $width / $slices}]
        set tune [expr {$level + ($start - $level) * exp(-$time / $tau)}]
        set sum [expr {$sum + [{*}$frequency $tune]}]
    }
    return [expr {$sum / $slices}]
}

# Taps, count-window averages and first-order fits of the preset path from the two decks' logs
# Each step's time constant is the one whose average over its count window matches the transistors'.
# The middle tap's comes from the distance left at the release, after one hold.
proc preset::fit {taps_log steps_log hold} {
    variable tref
    variable count_cycles
    set width [expr {$count_cycles * $tref}]
    set hold_time [expr {$hold * $tref}]
    set result [dict create hold $hold]
    foreach name {low mid high} {
        dict set result tap_$name [bench::measure $taps_log tap_$name]
    }
    foreach name {count_low count_high at_low_start at_high_start at_mid_start at_release} {
        dict set result $name [bench::measure $steps_log $name]
    }
    dict with result {}
    if {[catch {preset::share [dict create low $tap_low high $tap_high] \
            [dict create low $count_low high $count_high]} share]} {
        error $share
    }
    dict set result share $share
    foreach {name start average} [list low $at_low_start $count_low high $at_high_start $count_high] {
        if {[catch {preset::fit_tau $start [set tap_$name] $average $hold_time $width} tau]} {
            error "$name tap: $tau"
        }
        dict set result tau_$name $tau
    }
    set residue [expr {($at_release - $tap_mid) / ($at_mid_start - $tap_mid)}]
    if {$residue <= 0} {
        dict set result tau_mid 1e-9
    } elseif {$residue >= 1} {
        error "tune at the release lies [format %.4f $at_release] V, no nearer the middle tap than at its start"
    } else {
        dict set result tau_mid [expr {-$hold_time / log($residue)}]
    }
    return $result
}

# Mean frequencies over the low and high count windows of a band, as the fitted preset path gives them
# The low step starts from the middle tap, and the high step from where the low count window ends.
proc preset::count_frequencies {frequency fit} {
    variable tref
    variable count_cycles
    set width [expr {$count_cycles * $tref}]
    set hold_time [expr {[dict get $fit hold] * $tref}]
    dict with fit {}
    set low [preset::mean_frequency $frequency $tap_mid $tap_low $tau_low $hold_time $width]
    set end_low [expr {$tap_low + ($tap_mid - $tap_low) * exp(-($hold_time + $width) / $tau_low)}]
    set high [preset::mean_frequency $frequency $end_low $tap_high $tau_high $hold_time $width]
    return [list $low $high]
}
