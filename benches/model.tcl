# Loop model bench
set here [file dirname [file normalize [info script]]]
source [file join $here lib bench.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts loop_linear.tcl]

bench::setup
set vdd [bench::vdd]
set half [expr {$vdd / 2.0}]
set vreg 0.85

# Model runs: N held, stepped by one, then stepped back
set nstep_lock 0.6e-6
set nstep_run 2.4e-6
set nstep_band 0.01

# Ring steps in a cycle and at its rising edge for the N steps
# A cycle step must stay shorter than the ring model's edge window (0.07 of a cycle), or an edge is
# stepped over and placed up to a whole step late. At 10 steps a cycle that jitter kept the tile outside
# 1%, and at 25 the settling times stay within a reference cycle of those at 50.
set nstep_steps {25 150}

# Fit the blocks, every band
set fit_bands {4 5 6 7}
source [file join $here lib fit.tcl]

# Take the pump boost after an N change from the control logic's sequencer
set sequencer [file join $bench::root rtl abetra_seq.sv]
set sequencer_text [bench::slurp $sequencer]
foreach {name variable} {BOOST_CYCLES boost_cycles STEP_CYCLES step_cycles} {
    if {![regexp "$name\\s*=\\s*(\[0-9\]+)" $sequencer_text -> $variable]} {
        bench::fail "no $name in $sequencer"
    }
}

# Trim schedule of an N change at time start, as the sequencer applies it
# The trim is doubled, held to 63, for boost_cycles and then stepped down by one every step_cycles, until
# the schedule's end.
proc boost_schedule {trim start end} {
    global boost_cycles step_cycles tref
    set extra [expr {$trim >= 32 ? 63 - $trim : $trim}]
    set schedule [list $start [expr {$trim + $extra}]]
    set time [expr {$start + $boost_cycles * $tref}]
    while {$extra > 0 && $time < $end} {
        incr extra -1
        lappend schedule $time [expr {$trim + $extra}]
        set time [expr {$time + $step_cycles * $tref}]
    }
    return $schedule
}

# Linear loop over every band and N that the band reaches
set delay [expr {$tref / 2 + $detector_delay}]
set bw_min 1e99
set bw_max 0
set pm_min 1e99
set points 0
for {set band 0} {$band < 8} {incr band} {
    foreach n $divides {
        set target [expr {$n * $fref}]
        set tune [loop_linear::table_tune $table($band) $target]
        if {$tune eq ""} {
            continue
        }
        set trim [dict get [calibration_trim $band $n] trim]
        set kvco [loop_linear::table_slope $table($band) $tune]
        set result [loop_linear::analyse -kvco $kvco -n $n -icp [expr {$unit * $trim}] -r1 $r1 -c1 $c1 -c2 $c2 \
            -tau $lag_master -share $share -treg $treg -delay $delay]
        set bandwidth [dict get $result bandwidth]
        set margin [dict get $result margin]
        puts [format "bench: band %d N %2d tune %.3f V Kvco %.0f MHz/V trim %2d: bandwidth %.3f MHz, margin %.1f deg" \
            $band $n $tune [expr {$kvco / 1e6}] $trim [expr {$bandwidth / 1e6}] $margin]
        set bw_min [expr {min($bw_min, $bandwidth)}]
        set bw_max [expr {max($bw_max, $bandwidth)}]
        set pm_min [expr {min($pm_min, $margin)}]
        incr points
    }
}
if {$points == 0} {
    bench::fail "no band reaches any N"
}

# Pick the band that calibration keeps for N, and the neighbours of N in it
proc calibrated_band {n} {
    global table fref
    set best ""
    set best_distance 1e9
    for {set band 0} {$band < 8} {incr band} {
        set distance [expr {abs(log([loop_linear::table_frequency $table($band) 0.55] / ($n * $fref)))}]
        if {$distance < $best_distance && [loop_linear::table_tune $table($band) [expr {$n * $fref}]] ne ""} {
            set best_distance $distance
            set best $band
        }
    }
    return $best
}

# Settling time, or the whole run where the tile never settles
proc settle_or_run {edges step target} {
    global nstep_band nstep_run
    if {[catch {loop_linear::settle_time $edges $step $target $nstep_band} time]} {
        if {![string match "*still outside*" $time]} {
            bench::fail $time
        }
        puts "bench: $time, so the run's length stands as the settling time"
        return $nstep_run
    }
    return $time
}

puts "bench: N steps on the model"
set nstep_decks {}
set steps {}
foreach n [lrange $divides 0 end-1] {
    set next [expr {$n + 1}]
    set band [calibrated_band $n]
    if {$band eq "" || [loop_linear::table_tune $table($band) [expr {$next * $fref}]] eq ""} {
        set band [calibrated_band $next]
    }
    if {$band eq "" || [loop_linear::table_tune $table($band) [expr {$n * $fref}]] eq ""
            || [loop_linear::table_tune $table($band) [expr {$next * $fref}]] eq ""} {
        puts "bench: no band holds both N $n and N $next, so that step stays out"
        continue
    }
    set tune [loop_linear::table_tune $table($band) [expr {$n * $fref}]]
    set trim [dict get [calibration_trim $band $n] trim]
    set schedule [list 0 $n $nstep_lock $next [expr {$nstep_lock + $nstep_run}] $n]
    set stop [expr {$nstep_lock + 2 * $nstep_run}]

    # Boost the trim after each change of N, as the sequencer does when it applies an N inside the band
    set trims [concat [list 0 $trim] [boost_schedule $trim $nstep_lock [expr {$nstep_lock + $nstep_run}]] \
        [boost_schedule $trim [expr {$nstep_lock + $nstep_run}] $stop]]
    set deck [model_deck nstep_$n $band $tune $trims $schedule $stop 6e-9 0 5e-9 $nstep_steps]

    # Integrate the N steps with gear
    # Where the filter shows no series branch, the pump's fitted switch capacitances reach about 200 pF, and
    # trap then rings on their charge term and creeps in femtosecond steps. Gear kept the worst settling time
    # at every corner and moved single steps by at most one reference cycle.
    regsub -all {method=trap} $deck {method=gear} deck
    if {![string match "*method=gear*" $deck]} {
        bench::fail "nstep_$n: the model deck does not set gear"
    }
    lappend nstep_decks [list nstep_$n $deck]
    lappend steps [list $n $next $band]
}

# Cold start from reset at every N, with the control logic in d_cosim
# Each run stops at lock, and a run still unlocked at cold_stop counts as a failed start.
# The lock time is measured only where locked rose, because a failed measure reads as a failed run.
# The master takes 4 steps a cycle, near its edges too, and the slave is left out, because the only
# figures are the lock flag and its time.
proc cold_deck {name n vvp osdi_lines} {
    global vdd tref table r1 c1 c2 unit lag_master share treg tap cold_stop preset_fit
    set rows [lmap band {0 1 2 3 4 5 6 7} {set table($band)}]
    set script [ctrl_loop::script [file join $bench::dir $name.script] \
        [list [list 200 w 1 $n] [list [expr {int($cold_stop * 1e9) - 1000}] l]]]
    set deck "Cold start at N $n\n.param vdd=$vdd\n"
    append deck [ctrl_loop::reference $tref 5e-9 100e-12]
    append deck [ctrl_loop::deck $rows -root $bench::root -vvp $vvp -script $script -steps {4 4} -slave 0 \
        -r1 $r1 -c1 $c1 -c2 $c2 -unit $unit -tau $lag_master -share $share -treg $treg \
        -taps [list $tap(0) $tap(1) $tap(2)] -ron 1 \
        -tap_r [lmap name {low mid high} {expr {[dict get $preset_fit tau_$name] / $c1}}]]
    append deck ".options method=trap\n.control\n$osdi_lines"
    append deck "stop when v(locked) > [expr {$vdd / 2}]\n"
    append deck "tran 1n $cold_stop 0 1n\n"
    append deck "let lock_peak = vecmax(v(locked))\n"
    append deck "if lock_peak > [expr {$vdd / 2}]\n"
    append deck "meas tran lock_time when v(locked)=[expr {$vdd / 2}] rise=1\n"
    append deck "end\n.endc\n.end\n"
    return $deck
}

# Bound the cold starts just past the lock that the sequencer's counts give
# Calibration takes about 36 us, acquisition 384 reference cycles and lock qualification two windows of 1024,
# so a start locks near 85.3 us. A later lock needs at least one more lock window of 1024 reference cycles
# (20.5 us), so it would also have failed a bound of 100 us.
set cold_stop 88e-6
set start_failures ""
set cold_decks {}
source [file join $here lib ctrl_loop.tcl]
if {[catch {
    set vvp [ctrl_loop::compile $bench::root [file join $bench::dir logic]]
    set osdi_lines [ctrl_loop::osdi $osdi]
} message]} {
    puts "bench: the control logic does not build ($message), so no cold start is run"
} else {
    puts "bench: cold starts on the model"
    set cold_decks [lmap n $divides {list cold_$n [cold_deck cold_$n $n $vvp $osdi_lines]}]
}

# Run the cold starts and the N steps together, the longer cold starts first
set logs [run_decks [concat $cold_decks $nstep_decks]]

# Settling of each N step
set nstep_worst 0.0
foreach step $steps {
    lassign $step n next band
    set data [measure::read_table [file join $bench::dir nstep_$n.txt]]
    set edges [measure::crossings [dict get $data time] [dict get $data tilep] 0.425 rise]
    set middle [expr {$nstep_lock + $nstep_run}]
    set up [settle_or_run [measure::window $edges 0 $middle] $nstep_lock [expr {$next * $fref}]]
    set down [settle_or_run $edges $middle [expr {$n * $fref}]]
    puts [format "bench: band %d N %d to %d settles in %.3f us, back in %.3f us" $band $n $next \
        [expr {$up * 1e6}] [expr {$down * 1e6}]]
    set nstep_worst [expr {max($nstep_worst, $up, $down)}]
}
if {[llength $steps] == 0} {
    bench::fail "no N step could be run"
}

# Lock of each cold start
if {[llength $cold_decks] > 0} {
    set start_failures 0
    foreach n $divides {
        if {[regexp -line {^\s*lock_time\s*=\s*(\S+)} [dict get $logs cold_$n] -> time]} {
            puts [format "bench: N %d locks %.1f us after reset" $n [expr {$time * 1e6}]]
        } else {
            puts "bench: N $n is not locked [expr {$cold_stop * 1e6}] us after reset"
            incr start_failures
        }
    }
}

# Fitted parameters
bench::figure unit_ua [expr {$unit * 1e6}] %.4f
bench::figure pump_mismatch_pct $worst_mismatch %.2f
bench::figure pump_linearity_pct $worst_linearity %.2f
bench::figure r1_kohm [expr {$r1 / 1e3}] %.3f
bench::figure c1_pf [expr {$c1 * 1e12}] %.3f
bench::figure c2_pf [expr {$c2 * 1e12}] %.3f
bench::figure tap_low_v $tap_low %.4f
bench::figure tap_high_v $tap_high %.4f
bench::figure preset_share [dict get $preset_fit share] %.4f
bench::figure preset_tau_low_us [expr {[dict get $preset_fit tau_low] * 1e6}] %.3f
bench::figure preset_tau_high_us [expr {[dict get $preset_fit tau_high] * 1e6}] %.3f
bench::figure tune_gain $gain_master %.4f
bench::figure tune_lag_ns [expr {$lag_master * 1e9}] %.2f
bench::figure tile_lag_ns [expr {$lag_tile * 1e9}] %.2f
bench::figure detector_delay_ps [expr {$detector_delay * 1e12}] %.0f
bench::figure reset_overlap_ps [expr {$overlap * 1e12}] %.0f
bench::figure divider_delay_ps [expr {$divider_delay * 1e12}] %.0f
bench::figure step_gain_mhz_v [expr {$step_gain / 1e6}] %.1f
bench::figure regulator_share $share %.3f
bench::figure regulator_tau_ns [expr {$treg * 1e9}] %.0f

# Rows
bench::figure bw_min_mhz [expr {$bw_min / 1e6}] %.3f
bench::figure bw_max_mhz [expr {$bw_max / 1e6}] %.3f
bench::figure pm_min_deg $pm_min %.1f
bench::figure nstep_settle_us [expr {$nstep_worst * 1e6}] %.3f
if {$start_failures ne ""} {
    bench::figure start_failures $start_failures %d
}
