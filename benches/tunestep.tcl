# Tune step behind the regulator
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib regulator.tcl]
source [file join [file dirname [info script]] .. scripts measure.tcl]

bench::setup
set vdd [bench::vdd]
set half [expr {$vdd / 2.0}]
set ftarget 500e6
set tune_middle 0.55
set tune_low 0.30
set tune_high 0.80
set step 10e-3
set start_wait 55e-9
set step_time 100e-9
set at50 [expr {$step_time + 40e-9}]
set settled [expr {$step_time + 150e-9}]
set stop [expr {$settled + 50e-9}]

# Tune path of the master: tunebuf with every broadcast output loaded
# Two tunefilt copies stand for tiles' filters on the master's vreg, which puts 7 uA more on it: itune1's
# with its 1 mm wire and itune2's without, so that the wire's share of a tile's lag shows. The other 14
# outputs end in tile legs whose lift comes from vdd, which holds their mirrors nearer the supply than a
# tile's regulator would.
proc tune_lines {tune supply} {
    set lines "vtune tune 0 $tune\n"
    append lines [bench::tunebuf xtunebuf tune vdd vdd 0]
    append lines "xtunefilt itune0 ring_tune $supply 0 tunefilt\n"
    append lines "xtile1 itune1 tile_tune1 $supply 0 tunefilt\n"
    append lines "xwtile1 itune1 0 cparasitic c=150f\n"
    append lines "xtile2 itune2 tile_tune2 $supply 0 tunefilt\n"
    append lines [bench::broadcast_load {0 1 2} vdd]
    return $lines
}

# Ring with its level shifter, started from the latched-free running state
proc ring_lines {band supply} {
    set lines ""
    foreach bit {0 1 2} {
        set level [expr {(($band >> $bit) & 1) ? "{vdd}" : "0"}]
        append lines "vb$bit b$bit 0 $level\n"
    }
    append lines "xring ring_tune b0 b1 b2 outp outn $supply 0 ring\n"
    append lines "xlvlsh outp outn clk $supply vdd 0 lvlsh\n"
    append lines "xload clk 0 cparasitic c=5f\n"
    append lines ".ic v(xring.p1)=0.85 v(xring.n1)=0 v(xring.p2)=0 v(xring.n2)=0.85"
    append lines " v(xring.p3)=0.85 v(xring.n3)=0 v(outp)=0 v(outn)=0.85\n"
    return $lines
}

# Find the ring's frequency through the tune path on a fixed 0.85 V supply.
# The first run lasts 45 ns. Each later one lasts 12.5 periods of the slowest the ring can run
# after the previous search: its speed for a faster band or a higher tune, 1/1.45 of it for a
# slower band (adjacent bands lie up to 1.34 apart at 0.55 V), and 0.9 of that for a tune
# 0.05 V lower. That covers the eleventh rising edge, which the measure needs.
proc ring_frequency {band tune} {
    global half last_search
    set length 45e-9
    if {[info exists last_search]} {
        lassign $last_search last_band last_tune last_freq
        set slowest [expr {$band > $last_band ? $last_freq / 1.45 : $last_freq}]
        if {$tune < $last_tune} {
            set slowest [expr {0.9 * $slowest}]
        }
        set length [expr {min($length, 12.5 / $slowest)}]
    }
    set name search_b${band}_[string map {. p} [format %.4f $tune]]
    set deck [bench::preamble "tune path and ring search, band $band, tune $tune"]
    append deck [bench::include spice/ring.sp]
    append deck [bench::include spice/broadcast_load.sp]
    append deck ".options method=trap\nvdd vdd 0 {vdd}\nvreg vreg 0 0.85\n"
    append deck [tune_lines $tune vreg]
    append deck [ring_lines $band vreg]
    append deck ".control\ntran 20p [format %.4g $length] 0 20p\n"
    append deck "meas tran t_first when v(clk)=$half rise=3\n"
    append deck "meas tran t_last when v(clk)=$half rise=11\n"
    append deck "let freq = 8 / (t_last - t_first)\nprint freq\n.endc\n.end\n"
    set freq [bench::measure [bench::run $name $deck] freq]
    puts "bench: band $band at tune [format %.4f $tune] V runs at [format %.1f [expr {$freq / 1e6}]] MHz"
    set last_search [list $band $tune $freq]
    return $freq
}

# Find the lock point near 500 MHz
lassign [bench::lock_point ring_frequency $ftarget $tune_middle $tune_low $tune_high] band tune
puts "bench: step from band $band at tune [format %.4f $tune] V"

# Bias, regulator, tune path and ring, with tune given as a source line.
# Take reltol at 2e-3, which took about a fifth off a hand run of the step, all of whose 40 ps
# steps stay at the limit. It moved the ring before the step by 0.002% and its share 50 ns after
# the step by 0.010, within the 0.02 by which ten-cycle windows scatter.
proc step_circuit {title band tune_source} {
    global tune
    set deck [bench::preamble $title]
    append deck [bench::include spice/ring.sp]
    append deck [bench::include spice/broadcast_load.sp]
    append deck ".options method=trap reltol=2e-3\nvdd vdd 0 {vdd}\n"
    append deck [regulator::bias_lines vdd]
    append deck "xreg vdd iref vreg vdd 0 reg\n"
    append deck [string map [list "vtune tune 0 $tune" "vtune tune 0 $tune_source"] [tune_lines $tune vreg]]
    append deck [ring_lines $band vreg]
    append deck [regulator::bias_start]
    return $deck
}

# Start vreg and the pass gate at their running values
set initial [regulator::running_state tunestep_start [step_circuit "tune path start behind the regulator" $band $tune] {vreg}]

# Run the circuit from the running start and time each window's cycles from its start, which must
# end by its limit, with vreg and the ring's tune node averaged from its start to its end. Returns
# each window's frequency, vreg and tune. The edges come from the written clock, since ngspice's
# meas when ... td= can misplace an edge that falls between the first two time points after td.
proc run_windows {name deck windows stop {tune_file ""}} {
    global half initial
    set clock_file [file join $bench::dir ${name}_clk.txt]
    append deck $initial
    append deck ".control\ntran 40p [format %.4g $stop] 0 40p\n"
    append deck "set numdgt=12\nset wr_vecnames\nset wr_singlescale\nwrdata $clock_file v(clk)\n"
    if {$tune_file ne ""} {
        append deck "wrdata $tune_file v(tune) v(ring_tune) v(tile_tune1) v(tile_tune2)\n"
    }
    foreach {label from to cycles limit} $windows {
        append deck "meas tran vreg_$label avg v(vreg) from=[format %.4g $from] to=[format %.4g $to]\n"
        append deck "meas tran tune_$label avg v(ring_tune) from=[format %.4g $from] to=[format %.4g $to]\n"
    }
    append deck ".endc\n.end\n"
    set log [bench::run $name $deck]

    # Time each window's cycles
    if {[catch {
        set table [measure::read_table $clock_file]
        set rises [measure::crossings [dict get $table time] [dict get $table v(clk)] $half rise]
    } message]} {
        bench::fail "$name clock: $message"
    }
    set result {}
    foreach {label from to cycles limit} $windows {
        if {[catch {measure::cycle_edges $rises $from $cycles} edges]} {
            bench::fail "$name, window $label: $edges"
        }
        if {[lindex $edges end] > $limit} {
            bench::fail "$name, window $label: its $cycles cycles from [format %.1f [expr {$from * 1e9}]] ns end at [format %.2f [expr {[lindex $edges end] * 1e9}]] ns, after [format %.1f [expr {$limit * 1e9}]] ns"
        }
        dict set result $label [list [measure::frequency $edges] [bench::measure $log vreg_$label] [bench::measure $log tune_$label]]
    }
    return $result
}

# Time twenty cycles before the step, ten cycles 40 to 60 ns after it and twenty from 150 ns after it.
# By 150 ns the ring's own tune node has settled to within 0.1% of its step at typ and 0.2% at
# slow. What the ring still gains after that is the drift left from its start, about 0.2 MHz/us.
set deck [step_circuit "tune step behind the regulator" $band \
    "pwl(0 $tune $step_time $tune [expr {$step_time + 1e-9}] [expr {$tune + $step}])"]
set windows [list before $start_wait $step_time 20 $step_time \
    at50 $at50 [expr {$at50 + 20e-9}] 10 $stop \
    settled $settled $stop 20 $stop]
set tune_file [file join $bench::dir tunestep_tune.txt]
set measured [run_windows tunestep $deck $windows $stop $tune_file]

# Read the windows
foreach label {before at50 settled} {
    lassign [dict get $measured $label] freq($label) value(vreg_$label) value(tune_$label)
    puts "bench: $label the ring runs at [format %.3f [expr {$freq($label) / 1e6}]] MHz"
}
if {$freq(settled) == $freq(before)} {
    bench::fail "the ring does not move with tune"
}
puts "bench: vreg [format %.2f [expr {($value(vreg_at50) - $value(vreg_before)) * 1e3}]] mV off 50 ns after the step, [format %.2f [expr {($value(vreg_settled) - $value(vreg_before)) * 1e3}]] mV once settled"

set tune_share [measure::step_share $value(tune_before) $value(tune_at50) $value(tune_settled)]
puts "bench: the ring's own tune node is at [format %.3f $tune_share] of its settled step 50 ns after the step"

# Lag of the master ring's tune and of a tile's behind the loop's tune
# The tile filters drive no ring, so a tile's lag is the master's with the difference that its wire makes.
if {[catch {
    set table [measure::read_table $tune_file]
    set times [dict get $table time]
    foreach {label column} {master v(ring_tune) wired v(tile_tune1) bare v(tile_tune2)} {
        set lag($label) [measure::step_lag $times [dict get $table v(tune)] [dict get $table $column] \
            $start_wait $step_time $settled $stop]
    }
} message]} {
    bench::fail "tune lag: $message"
}
set lag(tile) [expr {$lag(master) + $lag(wired) - $lag(bare)}]
puts "bench: tune lags [format %.2f [expr {$lag(master) * 1e9}]] ns to the master ring and [format %.2f [expr {$lag(tile) * 1e9}]] ns to a tile"

# Report the figures
bench::figure band $band %d
bench::figure tune_v $tune %.4f
bench::figure freq_mhz [expr {$freq(before) / 1e6}]
bench::figure share_50ns [measure::step_share $freq(before) $freq(at50) $freq(settled)]
bench::figure tune_share_50ns $tune_share
bench::figure kvco_mhz_v [expr {($freq(settled) - $freq(before)) / $step / 1e6}] %.1f
bench::figure lag_master_ns [expr {$lag(master) * 1e9}] %.2f
bench::figure lag_tile_ns [expr {$lag(tile) * 1e9}] %.2f
