# Regulator start state

namespace eval regulator {}

# Find the running state of a regulator and its ring from a short run
# A ring started from its .ic state draws a different current than it does
# running, so the pass gate swings at the start and kicks the reference filter
# through the amplifier's gate capacitance. The filter then drifts for about a
# microsecond. Starting vreg and the pass gate at their running values avoids
# the kick. vreg is scaled back by the reference's own kick, since vreg follows
# the reference through the feedback divider.
# deck holds the circuit without a control block. The regulator is instance
# xreg, and nets lists every net that starts at vreg, vreg first. Returns the
# .ic line.
proc regulator::running_state {name deck nets} {
    append deck ".control\ntran 40p 80n 0 40p\n"
    append deck "meas tran vref_start find v(xreg.vref) at=0\n"
    append deck "meas tran vref_mean avg v(xreg.vref) from=50n to=80n\n"
    append deck "meas tran vreg_mean avg v([lindex $nets 0]) from=50n to=80n\n"
    append deck "meas tran pgate_mean avg v(xreg.pgate) from=50n to=80n\n"
    append deck ".endc\n.end\n"
    set log [bench::run $name $deck]
    foreach quantity {vref_start vref_mean vreg_mean pgate_mean} {
        set value($quantity) [bench::measure $log $quantity]
    }
    if {$value(vref_mean) <= 0} {
        bench::fail "$name: the reference is not up"
    }
    set vreg [expr {$value(vreg_mean) * $value(vref_start) / $value(vref_mean)}]
    puts "bench: running vreg [format %.5f $vreg] V and pass gate [format %.5f $value(pgate_mean)] V,\
        reference kicked by [format %.3f [expr {($value(vref_mean) - $value(vref_start)) * 1e3}]] mV"
    set line ".ic"
    foreach net $nets {
        append line " v($net)=[format %.6f $vreg]"
    }
    append line " v(xreg.pgate)=[format %.6f $value(pgate_mean)]\n"
    return $line
}

# Bias block feeding iref, with its spare outputs and the pump's icp loaded
proc regulator::bias_lines {supply} {
    set lines "xbias $supply 0 0 vpreset icp iref iref1 iref2 $supply 0 bias\n"
    append lines "xspare1 iref1 0 0 rppd w=1u l=320.45u\n"
    append lines "xspare2 iref2 0 0 rppd w=1u l=320.45u\n"
    append lines "vmc icp icpd 0\nxpump icpd icpd 0 0 sg13_lv_nmos w=1u l=8u m=5\n"
    return $lines
}

# Start values for the bias block
# They steer the bandgap's operating point, since gmin stepping alone meets a singular matrix at slow.
proc regulator::bias_start {} {
    return ".nodeset v(iref)=0.65 v(xbias.pg)=0.6 v(xbias.na)=0.6 v(xbias.nb)=0.6 v(xbias.nc)=0.53 v(xbias.vbg)=0.8 v(xbias.nd)=0.65 v(xbias.ntail)=0.3 v(xbias.nbias)=0.35\n"
}

# Length of a ring run that must hold a given number of rising edges
# known maps "band tune" to a frequency measured earlier on the same supply. A run in the same or a
# higher band code at the same or a lower tune is never faster than the new one, so the fastest of them
# bounds it from below. A run of the same band at a higher tune bounds it at 0.7 of its frequency,
# since no band's gain comes near that over the searches' tune steps. The run lasts 3 ns plus 1.1 times
# one cycle more than edges at that bound, and never longer than longest, which also serves when
# nothing is known.
proc regulator::ring_stop {known band tune edges longest} {
    foreach name {band tune edges longest} {
        if {![string is double -strict [set $name]] || [set $name] < 0} {
            error "regulator::ring_stop: $name is not a number: [set $name]"
        }
    }
    set bound 0.0
    dict for {key freq} $known {
        if {[llength $key] != 2 || ![string is double -strict $freq] || $freq <= 0} {
            error "regulator::ring_stop: garbled entry \"$key\" $freq"
        }
        lassign $key other_band other_tune
        if {$other_band >= $band && $other_tune <= $tune} {
            set bound [expr {max($bound, $freq)}]
        } elseif {$other_band == $band} {
            set bound [expr {max($bound, 0.7 * $freq)}]
        }
    }
    if {$bound == 0.0} {
        return $longest
    }
    set stop [expr {3e-9 + 1.1 * ($edges + 1) / $bound}]
    return [expr {min(ceil($stop * 1e9) / 1e9, $longest)}]
}

# Mean of a sampled waveform over each interval between successive edges
# The trapezoid rule weighs each sample by its time step, and the ends are interpolated, so a run
# with a variable step reads the same mean as a uniform one. Returns a flat list of each interval's
# end and mean.
proc regulator::cycle_means {times values edges} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "regulator::cycle_means: [llength $times] times against [llength $values] values"
    }
    if {[llength $edges] < 2} {
        error "regulator::cycle_means: needs at least two edges, got [llength $edges]"
    }
    foreach edge $edges {
        if {![string is double -strict $edge]} {
            error "regulator::cycle_means: edge is not a number: $edge"
        }
    }
    if {[lindex $edges 0] < [lindex $times 0] || [lindex $edges end] > [lindex $times end]} {
        error "regulator::cycle_means: edges run outside the samples"
    }

    # Walk the samples once, cutting the area at each edge
    set result {}
    set index 0
    set count [llength $times]
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        if {$stop <= $start} {
            error "regulator::cycle_means: edges do not advance at $start"
        }
        while {$index < $count - 2 && [lindex $times $index+1] <= $start} {
            incr index
        }
        set area 0.0
        set from $start
        set at $index
        while {$from < $stop} {
            set t0 [lindex $times $at]
            set t1 [lindex $times $at+1]
            set v0 [lindex $values $at]
            set v1 [lindex $values $at+1]
            if {$t1 <= $t0} {
                error "regulator::cycle_means: time does not advance at $t0"
            }
            set to [expr {min($t1, $stop)}]
            set va [expr {$v0 + ($v1 - $v0) * ($from - $t0) / ($t1 - $t0)}]
            set vb [expr {$v0 + ($v1 - $v0) * ($to - $t0) / ($t1 - $t0)}]
            set area [expr {$area + 0.5 * ($va + $vb) * ($to - $from)}]
            set from $to
            if {$from < $stop} {
                incr at
            }
        }
        lappend result $stop [expr {$area / ($stop - $start)}]
    }
    return $result
}

# Time after start until every later cycle mean stays within band of final
# means is a flat list of cycle ends and means. A cycle that ends after start and lies outside the
# band sets the time to its end, so a run that never leaves the band reads 0.
proc regulator::settle_time {means final band start} {
    foreach name {final band start} {
        if {![string is double -strict [set $name]]} {
            error "regulator::settle_time: $name is not a number: [set $name]"
        }
    }
    if {$band <= 0} {
        error "regulator::settle_time: band must be positive, got $band"
    }
    if {[llength $means] < 2 || [llength $means] % 2} {
        error "regulator::settle_time: garbled cycle means"
    }
    set last $start
    set after 0
    foreach {end mean} $means {
        if {$end <= $start} {
            continue
        }
        incr after
        if {abs($mean - $final) > $band} {
            set last $end
        }
    }
    if {$after == 0} {
        error "regulator::settle_time: no cycle ends after $start"
    }
    return [expr {$last - $start}]
}

# Mean of the cycle means that end inside a window
proc regulator::window_mean {means t0 t1} {
    set sum 0.0
    set count 0
    foreach {end mean} $means {
        if {$end >= $t0 && $end <= $t1} {
            set sum [expr {$sum + $mean}]
            incr count
        }
    }
    if {$count == 0} {
        error "regulator::window_mean: no cycle ends between $t0 and $t1"
    }
    return [expr {$sum / $count}]
}
