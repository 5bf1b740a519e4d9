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
