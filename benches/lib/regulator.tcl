# Regulator and ring decks

namespace eval regulator {
    variable runs [dict create]
    variable search_longest 60e-9
}

# Ring with its level shifter on a given supply net
# Tune comes straight from a source standing for the tune filter's output. The level shifter's
# upper supply is the net vddr, behind the current meter vmshift.
proc regulator::ring_lines {band tune supply} {
    set lines "vtune tune 0 $tune\n"
    foreach bit {0 1 2} {
        set level [expr {(($band >> $bit) & 1) ? "{vdd}" : "0"}]
        append lines "vb$bit b$bit 0 $level\n"
    }
    append lines "xring tune b0 b1 b2 outp outn $supply 0 ring\n"
    append lines "vmshift vddr vddshift 0\n"
    append lines "xlvlsh outp outn clk $supply vddshift 0 lvlsh\n"
    append lines "xload clk 0 cparasitic c=5f\n"
    append lines ".ic v(xring.p1)=0.85 v(xring.n1)=0 v(xring.p2)=0 v(xring.n2)=0.85"
    append lines " v(xring.p3)=0.85 v(xring.n3)=0 v(outp)=0 v(outn)=0.85\n"
    return $lines
}

# Frequency of a ring from its rising clock edges first to last
# circuit holds every line of the deck but the ring's own file. Each run ends once the last edge
# is past, as far as the runs before it bound the ring's frequency, and lasts at most longest.
# Every frequency found goes into runs, keyed by band and tune.
proc regulator::ring_frequency {name title circuit clock first last longest band tune} {
    variable runs
    set half [expr {[bench::vdd] / 2.0}]
    set stop [regulator::ring_stop $runs $band $tune $last $longest]
    set deck [bench::preamble $title]
    append deck [bench::include spice/ring.sp]
    append deck ".options method=trap\n$circuit"
    append deck ".control\ntran 20p [format %.4g $stop] 0 20p\n"
    append deck "meas tran t_first when v($clock)=$half rise=$first\n"
    append deck "meas tran t_last when v($clock)=$half rise=$last\n"
    append deck "let freq = [expr {$last - $first}] / (t_last - t_first)\nprint freq\n.endc\n.end\n"
    set freq [bench::measure [bench::run $name $deck] freq]
    dict set runs [list $band $tune] $freq
    puts "bench: band $band at tune [format %.4f $tune] V runs at [format %.1f [expr {$freq / 1e6}]] MHz\
        in a run of [format %.0f [expr {$stop * 1e9}]] ns"
    return $freq
}

# Frequency of a ring and its level shifter on a fixed 0.85 V supply
# The eleventh rising edge ends the run. A run lasts at most 60 ns, because band 2 at 0.55 V runs at
# 231 MHz at ss, 1.14 V and -40 C, where its eleventh rising edge comes at 45.4 ns.
proc regulator::fixed_frequency {band tune} {
    variable search_longest
    set circuit "vdd vddr 0 {vdd}\nvreg vreg 0 0.85\n[regulator::ring_lines $band $tune vreg]"
    return [regulator::ring_frequency search_b${band}_[string map {. p} [format %.4f $tune]] \
        "ring search, band $band, tune $tune" $circuit clk 3 11 $search_longest $band $tune]
}

# Regulator fed by the bias block, the ring and level shifter behind a current meter
proc regulator::regulated_circuit {title band tune supply_line} {
    set deck [bench::preamble $title]
    append deck [bench::include spice/ring.sp]
    append deck ".options method=trap\n"
    append deck "vbias vddb 0 {vdd}\n$supply_line\n"
    append deck [regulator::bias_lines vddb]
    append deck "xreg vddb iref vreg vddr 0 reg\n"
    append deck "vmload vreg vring 0\n"
    append deck [regulator::ring_lines $band $tune vring]
    append deck [regulator::bias_start]
    return $deck
}

# Rejection of 10 mV tones at 5, 20 and 50 MHz on the tile supply from 20 ns
# The window holds whole periods of every tone and starts 40 ns after them.
# The window's mean comes off first, so that no part of the 0.85 V level
# leaks into the sums. The sums average the ripple over many ring cycles,
# so the run takes 80 ps steps and trtol 14 instead of 40 ps and 7, which
# moved the rejection by at most 0.2 dB at typ in three quarters of the time.
# initial is the running state's .ic line. Returns each tone's frequency in
# MHz with its rejection in dB.
proc regulator::rejection {band tune initial} {
    set ripple 10e-3
    set tone_start 20e-9
    set tones {5 5e6 20 2e7 50 5e7}
    set sources ""
    set index 0
    foreach {label hertz} $tones {
        append sources "vripple$label vtone$index vtone[expr {$index + 1}] sin(0 $ripple $hertz $tone_start 0 0)\n"
        incr index
    }
    set supply "vdd vtone0 0 {vdd}\n$sources"
    set supply [string map [list "vtone$index " "vddr "] $supply]
    set window_start 60e-9
    set window_stop 260e-9
    set deck [regulator::regulated_circuit "regulator rejection with the ring running" $band $tune $supply]
    append deck $initial ".options trtol=14\n"
    append deck ".control\ntran 80p $window_stop 0 80p\n"
    append deck "meas tran vmean avg v(vreg) from=$window_start to=$window_stop\n"
    foreach {label hertz} $tones {
        set omega [expr {2.0 * acos(-1) * $hertz}]
        append deck "let rc$label = (v(vreg) - vmean) * cos($omega * (time - $tone_start))\n"
        append deck "let rs$label = (v(vreg) - vmean) * sin($omega * (time - $tone_start))\n"
        append deck "meas tran ripc$label integ rc$label from=$window_start to=$window_stop\n"
        append deck "meas tran rips$label integ rs$label from=$window_start to=$window_stop\n"
    }
    append deck ".endc\n.end\n"
    set log [bench::run reg_ripple $deck]
    set window [expr {$window_stop - $window_start}]
    set rejection [dict create]
    foreach {label hertz} $tones {
        set amplitude [measure::tone_amplitude [bench::measure $log ripc$label] [bench::measure $log rips$label] $window]
        dict set rejection $label [expr {20.0 * log10($ripple / $amplitude)}]
        puts "bench: vreg ripple at $label MHz [format %.3f [expr {$amplitude * 1e3}]] mV amplitude"
    }
    return $rejection
}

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

# Loads on the bias block's spare iref outputs
# Each is the regulator's reference string, R1A and R1B in series, so that
# a spare output sits where a regulator holds its iref node.
proc regulator::spare_loads {outputs} {
    set lines ""
    set index 1
    foreach output $outputs {
        append lines "xspare$index $output 0 0 rppd w=1u l=245.05u\n"
        incr index
    }
    return $lines
}

# Bias block feeding iref, with its spare outputs and the pump's icp loaded
proc regulator::bias_lines {supply} {
    set lines "xbias $supply 0 0 vpreset icp iref iref1 iref2 $supply 0 bias\n"
    append lines [regulator::spare_loads {iref1 iref2}]
    append lines "vmc icp icpd 0\nxpump icpd icpd 0 0 sg13_lv_nmos w=1u l=8u m=14\n"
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
