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
    return ".nodeset v(iref)=0.84 v(xbias.pg)=0.6 v(xbias.na)=0.6 v(xbias.nb)=0.6 v(xbias.nc)=0.53 v(xbias.vbg)=0.8 v(xbias.nd)=0.65 v(xbias.ntail)=0.3 v(xbias.nbias)=0.35\n"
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
