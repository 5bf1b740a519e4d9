# Ring regulator bench
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib regulator.tcl]
source [file join [file dirname [info script]] .. scripts measure.tcl]

bench::setup
set vdd [bench::vdd]
set ftarget 500e6
set tune_middle 0.55
set tune_low 0.30
set tune_high 0.80

# Find the lock point near 500 MHz
lassign [bench::lock_point regulator::fixed_frequency $ftarget $tune_middle $tune_low $tune_high] band tune
puts "bench: regulator loaded by band $band at tune [format %.4f $tune] V"

# Measure the ring's mean supply current on a fixed supply
# The level shifter's vreg side counts too, since both hang on vreg in the regulated decks.
# The searches on 0.85 V bound the run's length, which leaves room for the
# 1 to 2% that 10 mV of supply moves the ring.
proc ring_current {band tune supply} {
    set name supply_b${band}_[string map {. p} [format %.3f $supply]]
    set stop [regulator::ring_stop $regulator::runs $band $tune 11 $regulator::search_longest]
    set deck [bench::preamble "ring supply current, band $band, supply $supply V"]
    append deck [bench::include spice/ring.sp]
    append deck ".options method=trap\nvdd vddr 0 {vdd}\nvreg vreg 0 $supply\n"
    append deck [regulator::ring_lines $band $tune vreg]
    append deck ".control\ntran 20p [format %.4g $stop] 0 20p\n"
    append deck "meas tran t_first when v(clk)=[expr {[bench::vdd] / 2.0}] rise=3\n"
    append deck "meas tran t_last when v(clk)=[expr {[bench::vdd] / 2.0}] rise=11\n"
    append deck "meas tran iring avg i(vreg) from=t_first to=t_last\n"
    append deck "let idraw = -iring\nprint idraw\n.endc\n.end\n"
    set current [bench::measure [bench::run $name $deck] idraw]
    puts "bench: ring draws [format %.4f [expr {$current * 1e3}]] mA at $supply V"
    return $current
}

# Take the ring's incremental supply resistance from 0.84 and 0.86 V
set supply_low 0.84
set supply_high 0.86
set ring_resistance [measure::supply_resistance $supply_low [ring_current $band $tune $supply_low] \
    $supply_high [ring_current $band $tune $supply_high]]
puts "bench: ring incremental supply resistance [format %.1f $ring_resistance] Ohm"

# Start vreg and the pass gate at their running values
set initial [regulator::running_state reg_start \
    [regulator::regulated_circuit "regulator start with the ring running" $band $tune "vdd vddr 0 {vdd}"] {vreg vring}]

# Step 200 uA out of vreg at 40 ns and follow it for 200 ns
# The step kicks the reference filter too. vreg recovers from that with 150
# to 200 ns, part of which the span covers, so the impedance at 0.1 MHz
# reads a few percent high. From the running state vreg's mean over 20 to
# 40 ns and over 20 to 60 ns agree to 5 uV. The supply current still
# settles before 20 ns, which reads the regulator's own current 2% low at
# typ over 10 to 30 ns. The run takes 80 ps steps and trtol 14 instead of
# 40 ps and 7, which moved the impedances by at most 1.0% and the
# regulator's power by 1.3% at typ in two thirds of the time.
set step_current 200e-6
set step_time 40e-9
set step_stop 240e-9
set before "from=[expr {$step_time - 20e-9}] to=$step_time"
set deck [regulator::regulated_circuit "regulator output impedance with the ring running" $band $tune "vdd vddr 0 {vdd}"]
append deck $initial ".options trtol=14\n"
append deck "istep vreg 0 pulse(0 $step_current $step_time 1n 1n 2u 4u)\n.control\ntran 80p $step_stop 0 80p\n"
append deck "meas tran vbefore avg v(vreg) $before\n"
append deck "meas tran vafter avg v(vreg) from=[expr {$step_stop - 50e-9}] to=$step_stop\n"
append deck "meas tran iring avg i(vmload) $before\n"
append deck "meas tran isupply avg i(vdd) $before\n"
append deck "meas tran ishift avg i(vmshift) $before\n"
append deck "let shifted = v(vreg) - vbefore\n"
append deck "let since = time - [expr {$step_time + 0.5e-9}]\n"
foreach {label hertz} {01 1e5 1 1e6 10 1e7} {
    set omega [expr {2.0 * acos(-1) * $hertz}]
    append deck "let c$label = shifted * cos($omega * since)\n"
    append deck "let s$label = shifted * sin($omega * since)\n"
    append deck "meas tran ic$label integ c$label from=[expr {$step_time + 0.5e-9}] to=$step_stop\n"
    append deck "meas tran is$label integ s$label from=[expr {$step_time + 0.5e-9}] to=$step_stop\n"
}
append deck ".endc\n.end\n"
set log [bench::run reg_step $deck]
foreach name {vbefore vafter iring isupply ishift ic01 is01 ic1 is1 ic10 is10} {
    set value($name) [bench::measure $log $name]
}

# Turn the step response into impedance
set span [expr {$step_stop - $step_time - 0.5e-9}]
set settled [expr {$value(vafter) - $value(vbefore)}]
foreach {label hertz} {01 1e5 1 1e6 10 1e7} {
    set omega [expr {2.0 * acos(-1) * $hertz}]
    set zout($label) [measure::step_impedance $step_current $settled $span $omega $value(ic$label) $value(is$label)]
}
set quiescent [expr {-$value(isupply) - $value(iring) - $value(ishift)}]
puts "bench: ring and level shifter draw [format %.3f [expr {$value(iring) * 1e3}]] mA"
puts "bench: vreg moves [format %.2f [expr {$settled * 1e3}]] mV for the [format %.0f [expr {$step_current * 1e6}]] uA step"

# Put 10 mV tones on the tile supply at the corner's own temperature
# The rejection bench judges -40 and 125 C at every corner, which leaves 27 C at typ.
set rejection [regulator::rejection $band $tune $initial]

# Step the tile supply by 50 mV at 40 ns with a 1 ns edge and follow vreg for 360 ns
# vreg is averaged over each ring cycle, so that the ring's own ripple does not count. Its final
# value is the mean of the last 40 ns, which must agree within 0.1 mV with the 40 ns that end 100 ns
# earlier, or the run is too short to judge the settling.
set supply_step 50e-3
set supply_step_time 40e-9
set supply_step_stop 400e-9
set settle_band 0.2e-3
set supply_high [expr {$vdd + $supply_step}]
set supply "vdd vddr 0 pwl(0 $vdd $supply_step_time $vdd [expr {$supply_step_time + 1e-9}] $supply_high)"
set deck [regulator::regulated_circuit "regulator after a tile supply step" $band $tune $supply]
append deck $initial ".options trtol=14\n"
append deck ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
append deck "tran 80p $supply_step_stop 0 80p\n"
append deck "wrdata [file join $bench::dir supply_step.txt] v(vreg) v(clk)\n.endc\n.end\n"
bench::run reg_supply_step $deck
set table [measure::read_table [file join $bench::dir supply_step.txt]]
set times [dict get $table time]
set edges [measure::crossings $times [dict get $table v(clk)] [expr {$vdd / 2.0}] rise]
set means [regulator::cycle_means $times [dict get $table v(vreg)] $edges]
set step_before [regulator::window_mean $means 0 $supply_step_time]
set step_final [regulator::window_mean $means [expr {$supply_step_stop - 40e-9}] $supply_step_stop]
set step_earlier [regulator::window_mean $means [expr {$supply_step_stop - 140e-9}] [expr {$supply_step_stop - 100e-9}]]
if {abs($step_final - $step_earlier) > 0.5 * $settle_band} {
    bench::fail "vreg still moves [format %.3f [expr {($step_final - $step_earlier) * 1e3}]] mV\
        over the last 100 ns of the supply step run, too long a tail to judge"
}
set step_settle [regulator::settle_time $means $step_final $settle_band $supply_step_time]
puts "bench: vreg [format %.5f $step_before] V before the supply step, [format %.5f $step_final] V after,\
    within [format %.1f [expr {$settle_band * 1e3}]] mV [format %.1f [expr {$step_settle * 1e9}]] ns after the step"

# Report the figures
bench::figure band $band %d
bench::figure tune_v $tune %.4f
bench::figure ring_ma [expr {$value(iring) * 1e3}]
bench::figure vreg_v $value(vbefore)
bench::figure zout_100khz_ohm $zout(01)
bench::figure zout_1mhz_ohm $zout(1)
bench::figure zout_10mhz_ohm $zout(10)
bench::figure ring_rinc_ohm $ring_resistance
bench::figure zout_ratio [measure::impedance_ratio [list $zout(01) $zout(1) $zout(10)] $ring_resistance 0.1]
dict for {label decibels} $rejection {
    bench::figure psrr_${label}mhz_db $decibels
}
bench::figure psrr_min_db [tcl::mathfunc::min {*}[dict values $rejection]]
bench::figure step_settle_ns [expr {$step_settle * 1e9}]
bench::figure step_shift_mv [expr {($step_final - $step_before) * 1e3}]
bench::figure reg_power_uw [expr {$quiescent * $vdd * 1e6}]
