# Detector, pump and filter
source [file join [file dirname [info script]] lib bench.tcl]

bench::setup
set vdd [bench::vdd]

# Bench settings
set period 20e-9
set source_ohms 1k
set preset_ohms 30k
set offsets {2e-9 6e-9 -2e-9 -6e-9}
set group 3
set out_levels {0.30 0.40 0.50 0.55 0.60 0.70 0.80}
set out_nominal 0.55

# Supplies, stimulus sources and the stand-in for the bias block's icp output
proc common {title trim en} {
    set deck [bench::preamble $title]
    append deck ".options method=trap\n"
    append deck "vdd vdd 0 {vdd}\n"
    append deck "vbias vddb 0 {vdd}\n"
    append deck "iref bref 0 5u\n"
    append deck "xmb1 bref bref vddb vddb sg13_lv_pmos w=4u l=8u ng=1 m=1\n"
    append deck "xmb2 icp bref vddb vddb sg13_lv_pmos w=4u l=8u ng=1 m=1\n"
    set bits {}
    foreach bit {0 1 2 3 4 5} {
        lappend bits [expr {($trim >> $bit) & 1 ? "vdd" : "0"}]
    }
    set enable [expr {$en ? "vdd" : "0"}]
    append deck "xpfd ref fb up upb dn dnb vdd 0 pfd\n"
    append deck "xcp up upb dn dnb [join $bits] $enable icp out vdd 0 cp\n"
    return $deck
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

# Feedback edges offset from the reference, in groups of equal offset
proc offset_source {offsets cycles} {
    global source_ohms period
    set points {0 0}
    set cycle 0
    foreach offset $offsets {
        for {set k 0} {$k < $cycles} {incr k} {
            set edge [expr {5e-9 + $cycle * $period + $offset}]
            set high "{vdd}"
            foreach {time level} [list $edge 0 [expr {$edge + 100e-12}] $high \
                [expr {$edge + $period / 2}] $high [expr {$edge + $period / 2 + 100e-12}] 0] {
                lappend points [format %.6g $time] $level
            }
            incr cycle
        }
    }
    return "vfb fbs 0 pwl([join $points])\nrfb fbs fb $source_ohms\n"
}

# Charge a cycle at four phase offsets, out held by a source
proc gain_deck {trim level} {
    global period offsets group
    set deck [common "pump gain trim $trim out $level" $trim 1]
    append deck [clock_source ref 1]
    append deck [offset_source [concat 0 $offsets] $group]
    append deck "vout out 0 $level\n"
    set cycles [expr {$group * ([llength $offsets] + 1)}]
    append deck ".tran 50p [expr {5e-9 + $cycles * $period}]\n"
    set index 1
    foreach offset $offsets {
        set last [expr {($index + 1) * $group - 1}]
        set from [expr {5e-9 + $last * $period - 8e-9}]
        set to [expr {$from + $period}]
        append deck ".meas tran q$index integ i(vout) from=$from to=$to\n"
        incr index
    }
    append deck ".end\n"
    return $deck
}

# Up and dn currents in uA from the charge slope against offset
proc pump_gain {trim level} {
    global offsets
    set name gain_t${trim}_[string map {. p} $level]
    set log [bench::run $name [gain_deck $trim $level]]
    foreach k {1 2 3 4} {
        set q($k) [bench::measure $log q$k]
    }
    set span [expr {[lindex $offsets 1] - [lindex $offsets 0]}]
    set up [expr {($q(2) - $q(1)) / $span * 1e6}]
    set dn [expr {($q(3) - $q(4)) / $span * 1e6}]
    return [list $up $dn]
}

# Aligned edges at lock, out held by a source
proc lock_deck {level} {
    global period
    set deck [common "pump at lock out $level" 17 1]
    append deck [clock_source ref 1]
    append deck [clock_source fb 1]
    append deck "vout out 0 $level\n"
    set cycle 8
    set from [expr {$cycle * $period}]
    set to [expr {($cycle + 1) * $period}]
    set edge [expr {$from + 4e-9}]
    append deck ".tran 10p [expr {$to + 1e-9}]\n"
    append deck ".meas tran charge integ i(vout) from=$from to=$to\n"
    append deck ".meas tran supply avg i(vdd) from=$from to=$to\n"
    foreach node {up dn upb dnb} {
        append deck ".meas tran ${node}_rise when v($node)={vdd/2} rise=1 td=$edge\n"
        append deck ".meas tran ${node}_fall when v($node)={vdd/2} fall=1 td=$edge\n"
    }
    append deck ".end\n"
    return $deck
}

# Preset from the bias tap, pump disabled, then released
proc preset_deck {} {
    global preset_ohms source_ohms
    set deck [common "filter preset" 17 0]
    append deck [clock_source ref 0]
    append deck [clock_source fb 0]
    append deck "xlpf out preset vpreset 0 lpf\n"
    append deck "vtap taps 0 0.55\nrtap taps vpreset $preset_ohms\n"
    append deck "vpre pres 0 pwl(0 0 100n 0 100.1n {vdd} 10.1u {vdd} 10.1001u 0)\n"
    append deck "rpre pres preset $source_ohms\n"
    append deck ".ic v(out)=0.3 v(xlpf.zero)=0.3\n"
    append deck ".tran 1n 12u\n"
    append deck ".meas tran settled find v(out) at=10.1u\n"
    append deck ".meas tran reach when v(out)=0.545 rise=1\n"
    append deck ".meas tran released find v(out) at=11u\n"
    append deck ".meas tran later find v(out) at=12u\n"
    append deck ".end\n"
    return $deck
}

# Currents against out at trim 17
puts "pump: gain against out at trim 17"
set worst 0
foreach level $out_levels {
    lassign [pump_gain 17 $level] up dn
    set mismatch [expr {200 * abs($up - $dn) / ($up + $dn)}]
    puts [format "pump: out %.2f V up %.3f uA dn %.3f uA mismatch %.2f %%" $level $up $dn $mismatch]
    set worst [expr {max($worst, $mismatch)}]
    if {$level == $out_nominal} {
        set icp_up $up
        set icp_dn $dn
    }
}
bench::figure icp_up_ua $icp_up
bench::figure icp_dn_ua $icp_dn
bench::figure mismatch_max_pct $worst

# Trim ends
foreach trim {1 63} {
    puts "pump: trim $trim"
    lassign [pump_gain $trim $out_nominal] up dn
    puts [format "pump: trim %d up %.3f uA dn %.3f uA" $trim $up $dn]
    bench::figure icp_ua_trim$trim [expr {($up + $dn) / 2}]
}

# Lock with aligned edges
set icp [expr {($icp_up + $icp_dn) / 2}]
foreach level {0.30 0.55 0.80} {
    puts "pump: lock at out $level V"
    set log [bench::run lock_[string map {. p} $level] [lock_deck $level]]
    set charge [expr {[bench::measure $log charge] * 1e15}]
    puts [format "pump: out %.2f V net charge %.3f fC a cycle" $level $charge]
    if {$level == $out_nominal} {
        set overlap [expr {min([bench::measure $log up_fall], [bench::measure $log dn_fall]) \
            - max([bench::measure $log up_rise], [bench::measure $log dn_rise])}]
        set skew 0
        foreach {a b} {up_rise upb_fall up_fall upb_rise dn_rise dnb_fall dn_fall dnb_rise} {
            set skew [expr {max($skew, abs([bench::measure $log $a] - [bench::measure $log $b]))}]
        }
        set power [expr {-[bench::measure $log supply] * $vdd * 1e6}]
        bench::figure reset_pulse_ps [expr {$overlap * 1e12}]
        bench::figure complement_skew_ps [expr {$skew * 1e12}]
        bench::figure net_charge_fc $charge
        bench::figure static_offset_ps [expr {$charge / $icp * 1e3}]
        bench::figure power_uw $power
    } elseif {$level < $out_nominal} {
        bench::figure net_charge_low_fc $charge
    } else {
        bench::figure net_charge_high_fc $charge
    }
}

# Preset and release
puts "pump: preset from 0.55 V through $preset_ohms"
set log [bench::run preset [preset_deck]]
set settled [bench::measure $log settled]
bench::figure preset_tune_v $settled
bench::figure preset_reach_us [expr {([bench::measure $log reach] - 100e-9) * 1e6}]
bench::figure release_step_mv [expr {([bench::measure $log released] - $settled) * 1e3}]
bench::figure hold_drift_mv_us [expr {([bench::measure $log later] - [bench::measure $log released]) * 1e3}]
