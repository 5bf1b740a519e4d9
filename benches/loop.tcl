# Closed loop on transistors
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] .. scripts measure.tcl]

bench::setup
set vdd [bench::vdd]
set half [expr {$vdd / 2.0}]

# Loop settings
set fref 50e6
set divide 10
set ftarget [expr {$divide * $fref}]
set tref [expr {1.0 / $fref}]
set start_error 2e-9
set start_time 60e-9
set supply_settle 1.5e-6
set lock_cycles 110
set window_cycles 10
set vreg 0.85
set trim_reference 17
set kvco_reference 350e6
set tune_low 0.30
set tune_high 0.80
set tune_middle 0.55

# Tell the run's length in reference cycles, for the timing run
if {[info exists ::env(ABETRA_LOOP_CYCLES)]} {
    set lock_cycles $::env(ABETRA_LOOP_CYCLES)
}

# Ring with its level shifter, band and tune, kicked into its running mode
proc ring_lines {band tune} {
    global vreg
    set lines "vtune tune 0 $tune\n"
    foreach bit {0 1 2} {
        set level [expr {(($band >> $bit) & 1) ? "{vdd}" : "0"}]
        append lines "vb$bit b$bit 0 $level\n"
    }
    append lines "xring tune b0 b1 b2 outp outn vreg 0 ring\n"
    append lines "xlvlsh outp outn clk vreg vdd 0 lvlsh\n"
    append lines "xload clk 0 cparasitic c=5f\n"
    append lines ".ic v(xring.p1)=$vreg v(xring.n1)=0 v(xring.p2)=0 v(xring.n2)=$vreg"
    append lines " v(xring.p3)=$vreg v(xring.n3)=0 v(outp)=0 v(outn)=$vreg\n"
    return $lines
}

# Ring alone, as the master runs it, for the lock-point search
proc ring_deck {band tune} {
    global vreg
    set deck [bench::preamble "ring search, band $band, tune $tune"]
    append deck [bench::include spice/ring.sp]
    append deck ".options method=trap\n"
    append deck "vdd vdd 0 {vdd}\nvreg vreg 0 $vreg\n"
    append deck [ring_lines $band $tune]
    append deck ".control\ntran 20p 90n 0 20p\n"
    append deck "meas tran t_first when v(clk)=[expr {[bench::vdd] / 2.0}] rise=4\n"
    append deck "meas tran t_last when v(clk)=[expr {[bench::vdd] / 2.0}] rise=14\n"
    append deck "let freq = 10 / (t_last - t_first)\nprint freq\n.endc\n.end\n"
    return $deck
}

proc ring_frequency {band tune} {
    set name search_b${band}_[string map {. p} [format %.4f $tune]]
    set log [bench::run $name [ring_deck $band $tune]]
    set freq [bench::measure $log freq]
    puts "bench: band $band at tune [format %.4f $tune] V runs at [format %.1f [expr {$freq / 1e6}]] MHz"
    return $freq
}

# Pick the band whose middle lies nearest the target
set best_band -1
set best_distance 1e9
for {set band 0} {$band < 8} {incr band} {
    set freq [ring_frequency $band $tune_middle]
    set distance [expr {abs(log($freq / $ftarget))}]
    if {$distance < $best_distance} {
        set best_distance $distance
        set best_band $band
        set best_freq $freq
    }
    if {$freq < 0.7 * $ftarget} {
        break
    }
}
set band $best_band

# Find the lock tune by secant steps
set tune_a $tune_middle
set freq_a $best_freq
set tune_b [expr {$freq_a < $ftarget ? $tune_middle + 0.05 : $tune_middle - 0.05}]
set freq_b [ring_frequency $band $tune_b]
for {set step 0} {$step < 4} {incr step} {
    set slope [expr {($freq_b - $freq_a) / ($tune_b - $tune_a)}]
    if {$slope == 0} {
        bench::fail "band $band does not tune"
    }
    set tune_next [expr {$tune_b + ($ftarget - $freq_b) / $slope}]
    set tune_next [expr {min(max($tune_next, $tune_low), $tune_high)}]
    set tune_a $tune_b
    set freq_a $freq_b
    set tune_b $tune_next
    set freq_b [ring_frequency $band $tune_b]
    if {abs($freq_b / $ftarget - 1.0) < 0.002} {
        break
    }
}
set tune_lock $tune_b
set kvco [expr {($freq_b - $freq_a) / ($tune_b - $tune_a)}]
if {abs($tune_b - $tune_a) < 0.005} {
    set kvco [expr {([ring_frequency $band [expr {$tune_lock + 0.02}]] - $freq_b) / 0.02}]
}

# Trim holds Icp x Kvco / N at the reference point
set trim [expr {round($trim_reference * $kvco_reference / abs($kvco))}]
set trim [expr {min(max($trim, 1), 63)}]
bench::figure band $band %d
bench::figure tune_lock_v $tune_lock %.4f
bench::figure kvco_mhz_v [expr {$kvco / 1e6}] %.1f
bench::figure trim $trim %d

# Ring behind its regulator and bias, run until the regulator has settled
proc supply_deck {band tune stop} {
    global vreg
    set deck [bench::preamble "regulated ring, band $band, tune $tune"]
    append deck [bench::include spice/ring.sp]
    append deck ".options method=trap\n"
    append deck "vdd vdd 0 {vdd}\n"
    append deck "xbias vdd 0 0 vpreset icp iref0 iref1 iref2 vdd 0 bias\n"
    append deck "xicp icp 0 0 rppd w=0.5e-6 l=50e-6 b=0\n"
    append deck "xiref1 iref1 0 0 rppd w=0.5e-6 l=163e-6 b=0\n"
    append deck "xiref2 iref2 0 0 rppd w=0.5e-6 l=163e-6 b=0\n"
    append deck "xreg vdd iref0 vreg vdd 0 reg\n"
    append deck ".ic v(vreg)=$vreg\n"
    append deck [ring_lines $band $tune]
    append deck ".control\ntran 20p $stop 0 40p\n"
    foreach node {vreg xreg.pgate xreg.nd} {
        append deck "meas tran [string map {. _} $node] avg v($node) from=[expr {$stop - 20e-9}] to=$stop\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

set log [bench::run supply [supply_deck $band $tune_lock $supply_settle]]
foreach node {vreg xreg.pgate xreg.nd} {
    set supply($node) [bench::measure $log [string map {. _} $node]]
}
bench::figure vreg_v $supply(vreg) %.4f

# Whole loop: master, bias, tune broadcast and one tile
proc loop_deck {title band trim tune_lock ref_delay enable_delay stop start} {
    global tref divide vreg supply
    set deck [bench::preamble $title]
    foreach file {spice/ring.sp spice/div.sp spice/master.sp spice/slave.sp spice/abetra.sp} {
        append deck [bench::include $file]
    }
    append deck ".options method=trap\n"

    # Supply, reference and the controller's levels
    append deck "vdd vdd 0 {vdd}\n"
    if {$ref_delay >= 0} {
        set high [expr {$tref / 2.0 - 100e-12}]
        append deck "vref ref_source 0 pulse(0 {vdd} $ref_delay 100p 100p $high $tref)\n"
    } else {
        append deck "vref ref_source 0 0\n"
    }
    append deck "rref ref_source ref 50\n"
    append deck "ven cp_en_source 0 pulse(0 {vdd} $enable_delay 100p 100p 1 2)\n"
    append deck "ren cp_en_source cp_en 1k\n"
    foreach {name value} [list n0 [expr {$divide & 1}] n1 [expr {($divide >> 1) & 1}] \
            n2 [expr {($divide >> 2) & 1}] n3 [expr {($divide >> 3) & 1}] \
            b0 [expr {$band & 1}] b1 [expr {($band >> 1) & 1}] b2 [expr {($band >> 2) & 1}]] {
        set node($name) [expr {$value ? "vdd" : "0"}]
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        set node(trim$bit) [expr {($trim >> $bit) & 1 ? "vdd" : "0"}]
    }
    set ports ""
    foreach name {n0 n1 n2 n3 b0 b1 b2 trim0 trim1 trim2 trim3 trim4 trim5} {
        append ports " $node($name)"
    }
    append deck "xtop ref$ports 0 vdd 0 vdd cp_en fb tune clk_tile vdd 0 abetra\n"
    append deck "xtile_load clk_tile 0 cparasitic c=200f\n"

    # Start at the lock point with both rings running and their supplies up
    # The divider's dynamic nodes float at DC, so its start state is set too,
    # without which Newton's method finds no operating point for the loop.
    set initial ".ic v(tune)=$tune_lock v(xtop.xmaster.xlpf.zero)=$tune_lock"
    append initial " v(xtop.xmaster.ring_tune)=$tune_lock v(xtop.xtile1.ring_tune)=$tune_lock"
    set guess ""
    foreach ring {xtop.xmaster xtop.xtile1} {
        append initial " v($ring.vreg)=$supply(vreg)"
        set amplifier " v($ring.xreg.pgate)=$supply(xreg.pgate) v($ring.xreg.nd)=$supply(xreg.nd)"
        if {$start eq "hold"} {
            append initial $amplifier
        } else {
            append guess $amplifier
        }
        append initial " v($ring.xring.p1)=$vreg v($ring.xring.n1)=0 v($ring.xring.p2)=0 v($ring.xring.n2)=$vreg"
        append initial " v($ring.xring.p3)=$vreg v($ring.xring.n3)=0 v($ring.outp)=0 v($ring.outn)=$vreg"
    }
    # Start the divider at a count of 5 with its flag low, so its first edge
    # comes some cycles in and a reference edge can lead it
    set divider xtop.xmaster.xdiv
    foreach bit {0 1 2 3} {
        set level [expr {(5 >> $bit) & 1 ? [bench::vdd] : 0}]
        append initial " v($divider.xbit$bit.state)=$level v($divider.xbit$bit.eval)=[bench::vdd]"
    }
    append initial " v($divider.xdetect.state)=[bench::vdd] v($divider.xdetect.eval)=[bench::vdd]"
    append initial " v($divider.xout.state)=[bench::vdd] v($divider.xout.eval)=[bench::vdd]"

    # Clear both detector flags, whose keepers hold either state at DC
    set detector xtop.xmaster.xpfd
    append initial " v($detector.yu)=[bench::vdd] v($detector.qu)=0 v($detector.yd)=[bench::vdd] v($detector.qd)=0"
    append deck "$initial\n"
    if {$guess ne ""} {
        append deck ".nodeset$guess\n"
    }

    append deck ".save v(ref) v(fb) v(xtop.xmaster.clk) v(clk_tile) i(vdd) v(tune)\n"
    append deck ".control\n"
    append deck "set wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
    append deck "tran 20p $stop 0 40p\n"
    append deck "rusage all\n"
    append deck "wrdata [file join $bench::dir $title.txt] v(ref) v(fb) v(xtop.xmaster.clk) v(clk_tile) i(vdd) v(tune)\n"
    append deck "print length(time)\n"
    append deck ".endc\n.end\n"
    return $deck
}

proc read_run {title} {
    return [measure::read_table [file join $bench::dir $title.txt]]
}

proc run_statistic {log name} {
    if {![regexp -line "^$name = (\\S+)" $log -> value]} {
        bench::fail "no '$name' in the log"
    }
    return $value
}

# Find the free-running feedback phase before the reference starts
set probe_stop [expr {$start_time + 1.2 * $tref}]
# Hold the regulators' amplifiers at their running values for the operating
# point; where Newton's method then fails, take those values as a guess only.
set start hold
lassign [bench::attempt loop_probe [loop_deck loop_probe $band $trim $tune_lock -1 1 $probe_stop $start]] status log
if {$status ne "ok"} {
    puts "bench: no operating point with the regulators held, so they start from a guess"
    set start guess
    set log [bench::run loop_probe [loop_deck loop_probe $band $trim $tune_lock -1 1 $probe_stop $start]]
}
set table [read_run loop_probe]
set fb_edges [measure::crossings [dict get $table time] [dict get $table v(fb)] $half rise]
set fb_edges [measure::window $fb_edges $start_time $probe_stop]
if {[llength $fb_edges] < 1} {
    bench::fail "no feedback edge after [expr {$start_time * 1e9}] ns"
}
# Run the reference from the start, so the detector's state is that of a
# reference leading by the start error, and enable the pump just before it
set start_edge [expr {[lindex $fb_edges 0] - $start_error}]
set ref_delay [expr {fmod($start_edge, $tref)}]
set enable_delay [expr {$start_edge - 500e-12}]
puts "bench: pump enabled at [format %.3f [expr {$enable_delay * 1e9}]] ns"


# Run the closed loop until it has settled
set stop [expr {$start_edge + $lock_cycles * $tref + 1e-9}]
set log [bench::run loop [loop_deck loop $band $trim $tune_lock $ref_delay $enable_delay $stop $start]]
set table [read_run loop]
set times [dict get $table time]
set ref_edges [measure::crossings $times [dict get $table v(ref)] $half rise]
set ref_edges [measure::window $ref_edges [expr {$start_edge - 1e-9}] $stop]
set fb_edges [measure::crossings $times [dict get $table v(fb)] $half rise]
set master_edges [measure::crossings $times [dict get $table v(xtop.xmaster.clk)] $half rise]
set tile_edges [measure::crossings $times [dict get $table v(clk_tile)] $half rise]

# Last ten reference cycles
set window_end [lindex $ref_edges end]
set window_start [expr {$window_end - $window_cycles * $tref + 0.5e-9}]
set errors [measure::phase_errors [measure::window $ref_edges $window_start $window_end] $fb_edges]
set phase_error [measure::worst_abs $errors]
set static_phase [measure::mean $errors]
set master_freq [measure::frequency [measure::window $master_edges $window_start $window_end]]
set tile_freq [measure::frequency [measure::window $tile_edges $window_start $window_end]]
set power [measure::power $times [dict get $table i(vdd)] $vdd $window_start $window_end]

# Time from the start edge until the phase error stays within 100 ps
# A cycle slip leaves a reference edge with no feedback partner, which
# counts as unsettled.
set settle 0.0
set first_error ""
for {set index 0} {$index < [llength $ref_edges] - 1} {incr index} {
    set pair [lrange $ref_edges $index [expr {$index + 1}]]
    if {[catch {lindex [measure::phase_errors $pair $fb_edges] 0} error]} {
        set error 1.0
    }
    if {$first_error eq ""} {
        set first_error $error
    }
    if {abs($error) > 100e-12} {
        set settle [expr {[lindex $pair 0] - $start_edge}]
    }
}

bench::figure regulator_start_held [expr {$start eq "hold"}] %d
bench::figure phase_error_ps [expr {abs($phase_error) * 1e12}] %.1f
bench::figure freq_error_pct [expr {abs([measure::freq_error_pct $master_freq $ftarget])}] %.4f
bench::figure static_phase_ps [expr {abs($static_phase) * 1e12}] %.1f
bench::figure slave_error_pct [measure::freq_error_pct $tile_freq $master_freq] %.4f
bench::figure power_mw [expr {$power * 1e3}] %.3f
bench::figure settle_ns [expr {$settle * 1e9}] %.0f
bench::figure start_error_ps [expr {$first_error * 1e12}] %.0f
set seconds [run_statistic $log {Total analysis time \(seconds\)}]
set points [run_statistic $log {Accepted timepoints}]
bench::figure loop_cpu_s $seconds %.0f
bench::figure points_per_cycle [expr {$points * $tref / $divide / $stop}] %.0f
