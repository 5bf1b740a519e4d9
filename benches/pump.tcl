# Detector, pump and filter
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts loop_linear.tcl]

bench::setup
set vdd [bench::vdd]
set cpu_start [clock milliseconds]

# Bench settings
set period 20e-9
set source_ohms 1k
set offsets {2e-9 6e-9 -2e-9 -6e-9}
set group 2
set levels {0.30 0.425 0.55 0.675 0.80}
set level_nominal 0.55
set lock_levels {0.30 0.55 0.80}
set filter_cycle 2
set gain_step 1n
set edge_step 200p
set preset_step 50n

# Take the trim constant from the control logic's KTRIM register at reset
set ktrim [bench::ktrim $bench::root]

# Calibration constants of the loop design
set taps {0.425 0.675}
set trim_cycles 512
set fref 50e6
set kvco_range {150e6 450e6}
set n_range {5 10}
set kvco_nominal 377e6
set n_nominal 10

# Find the trims in use
lassign $kvco_range kvco_low kvco_high
lassign $n_range n_low n_high
proc trim_for {kvco n} {
    global taps trim_cycles fref ktrim
    set low [expr {$n * $fref}]
    set high [expr {$low + $kvco * ([lindex $taps 1] - [lindex $taps 0])}]
    return [dict get [loop_linear::trim -low $low -high $high -n $n -fref $fref -ktrim $ktrim \
        -cycles $trim_cycles] trim]
}
set trim_low [trim_for $kvco_high $n_low]
set trim_high [trim_for $kvco_low $n_high]
set trim_nominal [trim_for $kvco_nominal $n_nominal]
puts "pump: KTRIM $ktrim, trims $trim_low to $trim_high in use, $trim_nominal at the nominal point"

# Bias block with a regulator on each iref, trim bits and enable
# The gain and enable runs end each iref in the regulator's reference divider (R1A and R1B) instead,
# which is the regulator's whole DC load on iref. The gain runs' charges agree with whole regulators
# to six digits and the enable runs' to 0.1%, at about 30% less CPU.
# Start the operating point with gmin stepping. Newton from the plain start fails on the bias
# block in nearly every deck and costs about 100 iterations before gmin stepping takes over.
proc common {title trim en {regulators on}} {
    global source_ohms
    set deck [bench::preamble $title]
    append deck ".options noopiter\n"
    append deck "vdd vdd 0 {vdd}\n"
    append deck "vbias vddb 0 {vdd}\n"
    append deck "vsel1 psel0 0 {vdd}\nvsel2 psel1 0 0\n"
    append deck "xbias vddb psel0 psel1 vpreset icp iref0 iref1 iref2 vddb 0 bias\n"
    if {$regulators eq "on"} {
        append deck "vregs vddr 0 {vdd}\n"
        foreach k {0 1 2} {
            append deck "xreg$k vddr iref$k vreg$k vddr 0 reg\n"
        }
    } else {
        foreach k {0 1 2} {
            append deck "xdivider${k}a iref$k tap$k 0 rppd w=1u l=94.25u\n"
            append deck "xdivider${k}b tap$k 0 0 rppd w=1u l=226.2u\n"
        }
    }
    foreach bit {0 1 2 3 4 5} {
        set level [expr {($trim >> $bit) & 1 ? "{vdd}" : "0"}]
        append deck "vtrim$bit trim$bit 0 dc $level\n"
    }
    append deck "xpfd ref fb up upb dn dnb vdd 0 pfd\n"
    append deck "xcp up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim5 en icp out vdd 0 cp\n"
    if {$en eq "on"} {
        append deck "ven ens 0 {vdd}\n"
    } else {
        append deck "ven ens 0 $en\n"
    }
    append deck "ren ens en $source_ohms\n"
    return $deck
}

# Tune buffer on the filter node, three outputs into tune filters beside regulators and the other 14
# into tile legs
proc tune_load {} {
    set lines [bench::include spice/broadcast_load.sp]
    append lines [bench::tunebuf xtunebuf out vdd vdd 0]
    foreach k {0 1 2} {
        append lines "xtunefilt$k itune$k ring_tune$k vreg$k 0 tunefilt\n"
    }
    append lines [bench::broadcast_load {0 1 2} vdd]
    return $lines
}

# Start with both detector flags cleared
proc clear_flags {} {
    global vdd
    return ".ic v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.yu)=$vdd v(xpfd.yd)=$vdd\n"
}

# A clock on one input, the other input held low
proc clock_source {name running} {
    global source_ohms period
    if {$running} {
        set half [expr {$period / 2 - 100e-12}]
        set line "v$name ${name}s 0 pulse(0 {vdd} 5n 100p 100p $half $period)\n"
    } else {
        set line "v$name ${name}s 0 0\n"
    }
    append line "r$name ${name}s $name $source_ohms\n"
    return $line
}

# Single edges on one input at the given times, each high for 3 ns
proc edge_source {name edges} {
    global source_ohms
    set points {0 0}
    set high "{vdd}"
    foreach edge $edges {
        foreach {time level} [list $edge 0 [expr {$edge + 100e-12}] $high \
            [expr {$edge + 3e-9}] $high [expr {$edge + 3.1e-9}] 0] {
            lappend points [format %.6g $time] $level
        }
    }
    return "v$name ${name}s 0 pwl([join $points])\nr$name ${name}s $name $source_ohms\n"
}

# Feedback edges offset from the reference, one offset for each cycle
# Each feedback pulse falls with the reference, so that both falling edges share one pair of
# breakpoints and every cycle has the same falling edges whatever its offset. At slow a cycle's
# charge still moves by up to 0.6 fC with where the falling edges sit (Design failures, Bench run
# time).
proc offset_source {offsets} {
    global source_ohms period
    set points {0 0}
    set cycle 0
    foreach offset $offsets {
        set edge [expr {5e-9 + $cycle * $period + $offset}]
        set fall [expr {5e-9 + $cycle * $period + $period / 2}]
        set high "{vdd}"
        foreach {time level} [list $edge 0 [expr {$edge + 100e-12}] $high \
            $fall $high [expr {$fall + 100e-12}] 0] {
            lappend points [format %.6g $time] $level
        }
        incr cycle
    }
    return "vfb fbs 0 pwl([join $points])\nrfb fbs fb $source_ohms\n"
}

# Charge a cycle at four phase offsets after an aligned cycle, out held by a source
# Each offset runs for a group of cycles and the last one is measured. The aligned cycle gives the
# net charge at lock.
# Use gear with trtol=3 here. Trap rings on the held output's current, and with 100 ps steps the
# mismatch read from the charge slopes was up to two points away from a 20 ps run.
# Every point of trim and out runs in one ngspice process, each from its own operating point.
# The trim inputs and out are altered between the runs, which gives the charges of separate decks
# to six digits and reads the netlist once.
proc gain_deck {points} {
    global period offsets group gain_step vdd
    lassign [lindex $points 0] trim level
    set deck [common "pump gain at [llength $points] points of trim and out" $trim on off]
    append deck ".options method=gear trtol=3\n"
    append deck [clock_source ref 1]
    set sequence 0
    foreach offset $offsets {
        lappend sequence {*}[lrepeat $group $offset]
    }
    append deck [offset_source $sequence]
    append deck "vout out 0 $level\n"
    append deck [clear_flags]
    set last [expr {[llength $sequence] - 1}]
    set stop [expr {5e-9 + $last * $period + 12e-9}]

    append deck ".control\nsave vout#branch\n"
    set point 0
    foreach pair $points {
        lassign $pair trim level
        if {$point > 0} {
            foreach bit {0 1 2 3 4 5} {
                append deck "alter vtrim$bit dc=[expr {($trim >> $bit) & 1 ? $vdd : 0}]\n"
            }
            append deck "alter vout dc=$level\n"
        }
        append deck "tran 100p $stop 0 $gain_step\n"
        append deck "meas tran lock_$point integ i(vout) from=0 to=$period\n"
        set index 1
        foreach offset $offsets {
            set from [expr {5e-9 + $index * $group * $period - 8e-9}]
            append deck "meas tran q${index}_$point integ i(vout) from=$from to=[expr {$from + $period}]\n"
            incr index
        }
        append deck "destroy all\n"
        incr point
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Up and dn currents and the net charge of an aligned cycle at each point of trim and out
proc pump_gains {points} {
    global offsets
    set log [bench::run gain [gain_deck $points]]
    set results {}
    set point 0
    foreach pair $points {
        lassign $pair trim level
        set charges {}
        foreach k {1 2 3 4} {
            lappend charges [bench::measure $log q${k}_$point]
        }
        if {[catch {measure::pump_currents $offsets $charges} currents]} {
            bench::fail "trim $trim, out $level V: $currents"
        }
        lassign $currents up dn
        lappend results [list [expr {$up * 1e6}] [expr {$dn * 1e6}] \
            [expr {[bench::measure $log lock_$point] * 1e15}]]
        incr point
    }
    return $results
}

# Aligned edges at lock into the filter and the tune buffer, preset released first
# Use trap with trtol=1 here, which places the detector's edges as 5 ps steps do. The default
# trtol with 100 ps steps read the reset pulse 20 ps long.
proc filter_lock_deck {} {
    global period trim_nominal filter_cycle edge_step
    set deck [common "pump at lock into the filter" $trim_nominal on]
    append deck ".options method=trap trtol=1\n"
    append deck [clock_source ref 1]
    append deck [clock_source fb 1]
    append deck "xlpf out preset vpreset 0 lpf\n"
    append deck [tune_load]
    append deck "vpre pres 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)\nrpre pres preset 1k\n"
    append deck [clear_flags]
    set from [expr {$filter_cycle * $period}]
    set to [expr {$from + $period}]
    set edge [expr {$from + 4e-9}]
    append deck ".tran 20p [expr {$to + 1e-9}] 0 $edge_step\n"
    append deck ".meas tran supply avg i(vdd) from=$from to=$to\n"
    append deck ".meas tran tune_max max v(out) from=$from to=$to\n"
    append deck ".meas tran tune_min min v(out) from=$from to=$to\n"
    append deck ".meas tran ring_max max v(ring_tune0) from=$from to=$to\n"
    append deck ".meas tran ring_min min v(ring_tune0) from=$from to=$to\n"
    foreach node {up dn upb dnb} {
        append deck ".meas tran ${node}_rise when v($node)={vdd/2} rise=1 td=$edge\n"
        append deck ".meas tran ${node}_fall when v($node)={vdd/2} fall=1 td=$edge\n"
    }
    append deck ".end\n"
    return $deck
}

# Pump on from a held detector flag, then en pulled low
proc enable_deck {trim state} {
    global vdd source_ohms edge_step
    set edge 5e-9
    set fall 25e-9
    set deck [common "pump turned off by en, $state" $trim \
        "pwl(0 {vdd} [format %.6g $fall] {vdd} [format %.6g [expr {$fall + 100e-12}]] 0)" off]
    append deck ".options method=trap trtol=1\n"
    if {$state eq "up"} {
        append deck [edge_source ref [list $edge]]
        append deck [clock_source fb 0]
    } else {
        append deck [clock_source ref 0]
        append deck [edge_source fb [list $edge]]
    }
    append deck "vout out 0 0.55\n"
    append deck [clear_flags]
    append deck ".tran 20p [format %.6g [expr {$fall + 40e-9}]] 0 $edge_step\n"
    append deck ".control\nrun\n"
    append deck "meas tran on avg i(vout) from=[format %.6g [expr {$edge + 10e-9}]]\
        to=[format %.6g [expr {$fall - 2e-9}]]\n"
    append deck "meas tran released when v(en)=[expr {$vdd / 2}] fall=1\n"
    append deck "let stop = released + 20e-9\n"
    append deck "meas tran charge integ i(vout) from=\$&released to=\$&stop\n"
    append deck "meas tran after avg i(vout) from=[format %.6g [expr {$fall + 30e-9}]]\
        to=[format %.6g [expr {$fall + 40e-9}]]\n"
    append deck ".endc\n.end\n"
    return $deck
}

# Preset from the bias block's middle tap through the tap buffer, pump disabled, then released
proc preset_deck {} {
    global source_ohms trim_nominal preset_step
    set deck [string map {"psel1 vpreset icp" "psel1 tap icp"} [common "filter preset" $trim_nominal 0]]
    append deck "xtapbuf tap vddb preset vpreset vddb 0 tapbuf\n"
    append deck ".options method=gear\n"
    append deck [clock_source ref 0]
    append deck [clock_source fb 0]
    append deck "xlpf out preset vpreset 0 lpf\n"
    append deck [tune_load]
    append deck "vpre pres 0 pwl(0 0 100n 0 100.1n {vdd} 10.1u {vdd} 10.1001u 0)\n"
    append deck "rpre pres preset $source_ohms\n"
    append deck ".ic v(out)=0.3 v(xlpf.zero)=0.3\n"
    append deck ".tran 1n 12u 0 $preset_step\n"
    append deck ".meas tran tap find v(vpreset) at=10.1u\n"
    append deck ".meas tran settled find v(out) at=10.1u\n"
    append deck ".meas tran released find v(out) at=11u\n"
    append deck ".meas tran later find v(out) at=12u\n"
    append deck ".end\n"
    return $deck
}

# Currents at the ends of the tune window for each trim, the whole window at the nominal trim
set trims [measure::trims_to_check $trim_low $trim_nominal $trim_high]
puts "pump: trims checked $trims"
set points {}
foreach trim $trims {
    set sweep [expr {$trim == $trim_nominal ? $levels : [list [lindex $levels 0] [lindex $levels end]]}]
    foreach level $sweep {
        lappend points [list $trim $level]
    }
}
puts "pump: gain runs at [llength $points] points of trim and out"
set rows {}
foreach pair $points result [pump_gains $points] {
    lassign $pair trim level
    lassign $result up dn lock
    if {$up <= 0 || $dn <= 0} {
        bench::fail "pump current has the wrong sign at trim $trim, out $level V: up $up uA dn $dn uA"
    }
    lappend rows [list $trim $level $up $dn]
    dict set current $trim $level [list $up $dn]
    dict set locked $trim $level $lock
    puts [format "pump: trim %2d out %.3f V up %7.3f uA dn %7.3f uA mismatch %5.2f %%" \
        $trim $level $up $dn [measure::mismatch_pct $up $dn]]
}
lassign [measure::worst_mismatch $rows] worst worst_trim worst_level

bench::figure trim_low $trim_low %d
bench::figure trim_high $trim_high %d
bench::figure trim_nominal $trim_nominal %d
bench::figure mismatch_max_pct $worst
bench::figure mismatch_trim $worst_trim %d
bench::figure mismatch_tune_v $worst_level %.3f
foreach {name trim} [list low $trim_low nominal $trim_nominal high $trim_high] {
    foreach {end level} [list low [lindex $levels 0] high [lindex $levels end]] {
        lassign [dict get $current $trim $level] up dn
        bench::figure icp_up_ua_${name}_$end $up
        bench::figure icp_dn_ua_${name}_$end $dn
    }
}
lassign [dict get $current $trim_nominal $level_nominal] icp_up icp_dn
bench::figure icp_up_ua $icp_up
bench::figure icp_dn_ua $icp_dn

# Net charge at lock, from the aligned cycle that opens each gain run at the nominal trim
set icp [expr {($icp_up + $icp_dn) / 2}]
foreach level $lock_levels {
    set charge [dict get $locked $trim_nominal $level]
    puts [format "pump: out %.2f V net charge %.3f fC a cycle" $level $charge]
    if {$level == $level_nominal} {
        bench::figure net_charge_fc $charge
        bench::figure static_offset_ps [expr {$charge / $icp * 1e3}]
    } elseif {$level < $level_nominal} {
        bench::figure net_charge_low_fc $charge
    } else {
        bench::figure net_charge_high_fc $charge
    }
}

# Lock into the filter and the tune buffer
puts "pump: lock into the loop filter and tune buffer"
set log [bench::run lock_filter [filter_lock_deck]]
set overlap [expr {min([bench::measure $log up_fall], [bench::measure $log dn_fall]) \
    - max([bench::measure $log up_rise], [bench::measure $log dn_rise])}]
set skew 0
foreach {a b} {up_rise upb_fall up_fall upb_rise dn_rise dnb_fall dn_fall dnb_rise} {
    set skew [expr {max($skew, abs([bench::measure $log $a] - [bench::measure $log $b]))}]
}
bench::figure reset_pulse_ps [expr {$overlap * 1e12}]
bench::figure complement_skew_ps [expr {$skew * 1e12}]
bench::figure power_uw [expr {-[bench::measure $log supply] * $vdd * 1e6}]
bench::figure tune_ripple_mv [expr {([bench::measure $log tune_max] - [bench::measure $log tune_min]) * 1e3}]
bench::figure ring_tune_ripple_mv \
    [expr {([bench::measure $log ring_max] - [bench::measure $log ring_min]) * 1e3}]

# Turn-off delay from en
set slowest 0
foreach trim [list $trim_low $trim_high] {
    foreach state {up dn} {
        puts "pump: en falls with $state on at trim $trim"
        set log [bench::run enable_${state}_t$trim [enable_deck $trim $state]]
        set on [bench::measure $log on]
        set delay [expr {[bench::measure $log charge] / $on * 1e9}]
        set after [expr {abs([bench::measure $log after] / $on) * 100}]
        puts [format "pump: %s %.3f uA, charge after en falls worth %.2f ns of it, %.3f %% left after 30 ns" \
            $state [expr {abs($on) * 1e6}] $delay $after]
        set slowest [expr {max($slowest, $delay)}]
    }
}
bench::figure enable_off_ns $slowest

# Preset and release
puts "pump: preset from the bias block's middle tap"
set log [bench::run preset [preset_deck]]
set settled [bench::measure $log settled]
bench::figure preset_tap_v [bench::measure $log tap]
bench::figure preset_tune_v $settled
bench::figure release_step_mv [expr {([bench::measure $log released] - $settled) * 1e3}]
bench::figure hold_drift_mv_us [expr {([bench::measure $log later] - [bench::measure $log released]) * 1e3}]

puts [format "pump: bench took %.0f s" [expr {([clock milliseconds] - $cpu_start) / 1000.0}]]
