# Tune step behind the regulator
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib regulator.tcl]

bench::setup
set vdd [bench::vdd]
set half [expr {$vdd / 2.0}]
set ftarget 500e6
set tune_middle 0.55
set tune_low 0.30
set tune_high 0.80
set step 10e-3
set step_time 100e-9
set stop 550e-9

# Tune path of the master: tunebuf with its two broadcast outputs loaded by tunefilt copies
# The copies standing for the tiles' filters hang on the master's vreg, which puts 7 uA more on it.
proc tune_lines {tune supply} {
    set lines "vtune tune 0 $tune\n"
    append lines "xtunebuf tune itune0 itune1 itune2 vdd vdd 0 tunebuf\n"
    append lines "xtunefilt itune0 ring_tune $supply 0 tunefilt\n"
    append lines "xtile1 itune1 tile_tune1 $supply 0 tunefilt\n"
    append lines "xtile2 itune2 tile_tune2 $supply 0 tunefilt\n"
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

# Find the ring's frequency through the tune path on a fixed 0.85 V supply
proc ring_frequency {band tune} {
    global half
    set name search_b${band}_[string map {. p} [format %.4f $tune]]
    set deck [bench::preamble "tune path and ring search, band $band, tune $tune"]
    append deck [bench::include spice/ring.sp]
    append deck ".options method=trap\nvdd vdd 0 {vdd}\nvreg vreg 0 0.85\n"
    append deck [tune_lines $tune vreg]
    append deck [ring_lines $band vreg]
    append deck ".control\ntran 20p 45n 0 20p\n"
    append deck "meas tran t_first when v(clk)=$half rise=3\n"
    append deck "meas tran t_last when v(clk)=$half rise=11\n"
    append deck "let freq = 8 / (t_last - t_first)\nprint freq\n.endc\n.end\n"
    set freq [bench::measure [bench::run $name $deck] freq]
    puts "bench: band $band at tune [format %.4f $tune] V runs at [format %.1f [expr {$freq / 1e6}]] MHz"
    return $freq
}

# Find the lock point near 500 MHz
lassign [bench::lock_point ring_frequency $ftarget $tune_middle $tune_low $tune_high] band tune
puts "bench: step from band $band at tune [format %.4f $tune] V"

# Bias, regulator, tune path and ring, with tune given as a source line
proc step_circuit {title band tune_source} {
    global tune
    set deck [bench::preamble $title]
    append deck [bench::include spice/ring.sp]
    append deck ".options method=trap\nvdd vdd 0 {vdd}\n"
    append deck [regulator::bias_lines vdd]
    append deck "xreg vdd iref vreg vdd 0 reg\n"
    append deck [string map [list "vtune tune 0 $tune" "vtune tune 0 $tune_source"] [tune_lines $tune vreg]]
    append deck [ring_lines $band vreg]
    append deck [regulator::bias_start]
    return $deck
}

# Start vreg and the pass gate at their running values
set initial [regulator::running_state tunestep_start [step_circuit "tune path start behind the regulator" $band $tune] {vreg}]

# Build the step deck, 10 mV on tune at 100 ns
set deck [step_circuit "tune step behind the regulator" $band \
    "pwl(0 $tune $step_time $tune [expr {$step_time + 1e-9}] [expr {$tune + $step}])"]
append deck $initial
append deck ".control\ntran 40p $stop 0 40p\n"

# Time ten or twenty cycles in each window
set windows [list before [expr {$step_time - 45e-9}] 20 \
        at50 [expr {$step_time + 40e-9}] 10 \
        at300 [expr {$step_time + 290e-9}] 10 \
        settled [expr {$stop - 45e-9}] 20]
foreach {label start cycles} $windows {
    append deck "meas tran ${label}_first when v(clk)=$half rise=1 td=$start\n"
    append deck "meas tran ${label}_last when v(clk)=$half rise=[expr {$cycles + 1}] td=$start\n"
    append deck "let ${label}_freq = $cycles / (${label}_last - ${label}_first)\n"
    append deck "print ${label}_freq\n"
}
append deck "meas tran vreg_before avg v(vreg) from=[expr {$step_time - 45e-9}] to=$step_time\n"
append deck "meas tran vreg_at50 avg v(vreg) from=[expr {$step_time + 40e-9}] to=[expr {$step_time + 60e-9}]\n"
append deck "meas tran vreg_settled avg v(vreg) from=[expr {$stop - 45e-9}] to=$stop\n"
append deck "meas tran tune_before avg v(ring_tune) from=[expr {$step_time - 45e-9}] to=$step_time\n"
append deck "meas tran tune_at50 avg v(ring_tune) from=[expr {$step_time + 40e-9}] to=[expr {$step_time + 60e-9}]\n"
append deck "meas tran tune_settled avg v(ring_tune) from=[expr {$stop - 45e-9}] to=$stop\n"
append deck ".endc\n.end\n"

# Run the step
set log [bench::run tunestep $deck]
foreach label {before at50 at300 settled} {
    set freq($label) [bench::measure $log ${label}_freq]
    puts "bench: $label the ring runs at [format %.3f [expr {$freq($label) / 1e6}]] MHz"
}
foreach name {vreg_before vreg_at50 vreg_settled tune_before tune_at50 tune_settled} {
    set value($name) [bench::measure $log $name]
}
set change [expr {$freq(settled) - $freq(before)}]
if {$change == 0} {
    bench::fail "the ring does not move with tune"
}
puts "bench: vreg [format %.2f [expr {($value(vreg_at50) - $value(vreg_before)) * 1e3}]] mV off 50 ns after the step, [format %.2f [expr {($value(vreg_settled) - $value(vreg_before)) * 1e3}]] mV once settled"

set tune_share [expr {($value(tune_at50) - $value(tune_before)) / ($value(tune_settled) - $value(tune_before))}]
puts "bench: the ring's own tune node is at [format %.3f $tune_share] of its settled step 50 ns after the step"

# Report the figures
bench::figure band $band %d
bench::figure tune_v $tune %.4f
bench::figure freq_mhz [expr {$freq(before) / 1e6}]
bench::figure share_50ns [expr {($freq(at50) - $freq(before)) / $change}]
bench::figure tune_share_50ns $tune_share
bench::figure share_300ns [expr {($freq(at300) - $freq(before)) / $change}]
bench::figure kvco_mhz_v [expr {$change / $step / 1e6}] %.1f
