# Tune broadcast, tile clock and clock gate bench
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib regulator.tcl]
source [file join [file dirname [info script]] .. scripts measure.tcl]

bench::setup
set vdd [bench::vdd]
set vreg 0.85
set ftarget 500e6
set tune_middle 0.55
set levels {0.30 0.425 0.55 0.675 0.80}
set offsets {0 0.01 -0.01}

# Shared broadcast netlist: tune through the loop filter's R1 into the
# buffer, each output into a tunefilt and regulator against its own ground
# The regulators' nodes are set near their running values, because from zero
# the first Newton step at slow meets a singular matrix in a reference resistor.
set broadcast {
vdd vdd 0 {vdd}
vtb vtb 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vtune source 0 dc 0.55 ac 1
rtune source tune 12k
xbuf tune itune0 itune1 itune2 en vtb 0 tunebuf
xbias vdd 0 0 vpreset icp iref0 iref1 iref2 vdd 0 bias
xicp icp 0 0 rppd w=0.5e-6 l=50e-6 b=0
vground0 ground0 0 0
vground1 ground1 0 0.01
vground2 ground2 0 -0.01
vsense0 itune0 in0 0
vsense1 itune1 in1 0
vsense2 itune2 in2 0
xreg0 vdd iref0 vreg0 vdd ground0 reg
xreg1 vdd iref1 vreg1 vdd ground1 reg
xreg2 vdd iref2 vreg2 vdd ground2 reg
xfilt0 in0 out0 vreg0 ground0 tunefilt
xfilt1 in1 out1 vreg1 ground1 tunefilt
xfilt2 in2 out2 vreg2 ground2 tunefilt
xring0 out0 ground0 cparasitic C=20f
xring1 out1 ground1 cparasitic C=20f
xring2 out2 ground2 cparasitic C=20f
.nodeset v(iref0)=0.84 v(iref1)=0.85 v(iref2)=0.83 v(vreg0)=0.85 v(vreg1)=0.86 v(vreg2)=0.84
}

# Run each static point and the disabled state in a deck of its own, with
# the bandwidth at the points that report it. An operating point started
# from the previous one passes through a singular matrix in the bandgap,
# which the bench rightly counts as a failure.
# The copy error is the tune that each output would make in a tunefilt
# matched to RTB, so an offset that a tunefilt adds on purpose stays out of it.
proc static_deck {level bandwidth} {
    global broadcast
    set deck [bench::preamble "tune broadcast at $level V"]
    append deck [string map [list "dc 0.55 ac 1" "dc $level ac 1"] $broadcast]
    append deck {.control
op
let reference = @n.xbuf.xmp0.nsg13_lv_pmos[ids]
let copy0 = v(xbuf.x) * i(vsense0) / reference - v(tune)
let copy1 = v(xbuf.x) * i(vsense1) / reference - v(tune)
let copy2 = v(xbuf.x) * i(vsense2) / reference - v(tune)
let rout = (v(ground1) - v(ground2)) / (i(vsense2) - i(vsense1))
let shift = v(out0) - v(tune)
let current0 = i(vsense0)
let current1 = i(vsense1)
let current2 = i(vsense2)
let headroom = v(vtb) - v(itune1)
let power = -i(vtb) * v(vtb)
print copy0 copy1 copy2 rout shift current0 current1 current2 headroom power
}
    if {$bandwidth} {
        append deck {ac dec 20 100k 1g
let response = mag(i(vsense0) / v(tune))
let gain = db(response / response[0])
meas ac bandwidth when gain=-3
}
    }
    append deck ".endc\n.end\n"
    return $deck
}

set copies {}
set bandwidth_levels {0.30 0.55 0.80}
foreach level $levels {
    set section [bench::run tune_[string map {. p} $level] [static_deck $level [expr {$level in $bandwidth_levels}]]]
    set errors {}
    set currents {}
    foreach k {0 1 2} {
        lappend errors [bench::measure $section copy$k]
        lappend currents [bench::measure $section current$k]
    }
    set copy($level) [measure::worst_abs $errors]
    lappend copies $copy($level)
    set current($level) $currents
    set rout($level) [bench::measure $section rout]
    set shift($level) [bench::measure $section shift]
    set headroom($level) [bench::measure $section headroom]
    set power($level) [bench::measure $section power]
    if {$level in $bandwidth_levels} {
        set bandwidth($level) [bench::measure $section bandwidth]
    }
    puts "bench: tune $level V copied to within [format %.2f [expr {1e3 * $copy($level)}]] mV,\
        output resistance [format %.2f [expr {1e-6 * $rout($level)}]] MOhm at [format %.3f $headroom($level)] V across the mirror"
}

# Disable the buffer
set deck [bench::preamble "tune broadcast disabled"]
append deck [string map {"ven enable 0 {vdd}" "ven enable 0 0"} $broadcast]
append deck {.control
op
let offcurrent = i(vsense0) + i(vsense1) + i(vsense2)
print offcurrent
.endc
.end
}
set offcurrent [bench::measure [bench::run tune_off $deck] offcurrent]

# Spread of the three outputs at mid-range
set low [measure::smallest $current(0.55)]
set high [tcl::mathfunc::max {*}$current(0.55)]
set mean [measure::mean $current(0.55)]
if {$mean <= 0} {
    bench::fail "no output current at mid-range"
}
set spread [expr {100.0 * ($high - $low) / $mean}]

# Step tune by 30 mV and fit the filter's time constant
# The filter is first order, so tau * dv = integral of (R * di - dv) over the step.
# The deck starts from its operating point, so the step needs no wait.
set deck [bench::preamble "tune broadcast, step"]
append deck [string map {"dc 0.55 ac 1" "pwl(0 0.55 50n 0.55 50.1n 0.58)"} $broadcast]
append deck {
.options method=trap
.control
tran 0.2n 200n
meas tran vbefore avg v(out0) from=10n to=49n
meas tran ibefore avg i(vsense0) from=10n to=49n
meas tran vafter avg v(out0) from=150n to=200n
meas tran iafter avg i(vsense0) from=150n to=200n
let resistance = (vafter - vbefore) / (iafter - ibefore)
let residue = resistance * (i(vsense0) - ibefore) - (v(out0) - vbefore)
meas tran area integ residue from=49n to=200n
let tau = area / (vafter - vbefore)
print resistance tau
.endc
.end
}
puts "bench: tune step of 30 mV"
set log [bench::run tune_step $deck]
set tau [bench::measure $log tau]

# Ring alone at a fixed vreg, for the choice of band and tune
# Each run ends once its fourteenth rising edge is past, as far as the runs
# before it bound the ring's frequency.
set ring_runs [dict create]
proc ring_frequency {band tune} {
    global vreg ring_runs
    set name ring_b${band}_[string map {. p} [format %.4f $tune]]
    set stop [regulator::ring_stop $ring_runs $band $tune 14 60e-9]
    set deck [bench::preamble "ring, band $band, tune $tune"]
    append deck [bench::include spice/ring.sp]
    append deck ".options method=trap\n"
    append deck "vdd vdd 0 {vdd}\nvreg vreg 0 $vreg\nvtune tune 0 $tune\n"
    foreach bit {0 1 2} {
        append deck "vb$bit b$bit 0 [expr {(($band >> $bit) & 1) ? "{vdd}" : "0"}]\n"
    }
    append deck "xring tune b0 b1 b2 outp outn vreg 0 ring\n"
    append deck "xlvlsh outp outn clk vreg vdd 0 lvlsh\n"
    append deck "xload clk 0 cparasitic c=5f\n"
    append deck ".ic v(xring.p1)=$vreg v(xring.n1)=0 v(xring.p2)=0 v(xring.n2)=$vreg"
    append deck " v(xring.p3)=$vreg v(xring.n3)=0 v(outp)=0 v(outn)=$vreg\n"
    append deck ".control\ntran 20p [format %.4g $stop] 0 20p\n"
    append deck "meas tran t_first when v(clk)=[expr {[bench::vdd] / 2.0}] rise=4\n"
    append deck "meas tran t_last when v(clk)=[expr {[bench::vdd] / 2.0}] rise=14\n"
    append deck "let freq = 10 / (t_last - t_first)\nprint freq\n.endc\n.end\n"
    set freq [bench::measure [bench::run $name $deck] freq]
    dict set ring_runs [list $band $tune] $freq
    puts "bench: band $band at tune [format %.3f $tune] V runs at [format %.1f [expr {$freq / 1e6}]] MHz\
        in a run of [format %.0f [expr {$stop * 1e9}]] ns"
    return $freq
}

# Tune that the ring sees for a tune of the loop, from the tunefilt's own shift
proc ring_tune {tune} {
    global levels shift
    set below [lindex $levels 0]
    foreach level $levels {
        if {$level <= $tune} {
            set below $level
        } else {
            set fraction [expr {($tune - $below) / ($level - $below)}]
            return [expr {$tune + $shift($below) + $fraction * ($shift($level) - $shift($below))}]
        }
    }
    return [expr {$tune + $shift($below)}]
}

# Walk from band 2 at mid tune until two neighbouring bands bracket the target
# Frequency falls from band 0 to band 7, so the nearest band is one of the pair.
set code 2
set visited [dict create $code [ring_frequency $code [ring_tune $tune_middle]]]
set direction [expr {[dict get $visited $code] > $ftarget ? 1 : -1}]
for {set count 0} {$count < 7} {incr count} {
    set next [expr {$code + $direction}]
    if {$next < 0 || $next > 7} {
        break
    }
    dict set visited $next [ring_frequency $next [ring_tune $tune_middle]]
    if {([dict get $visited $next] - $ftarget) * ([dict get $visited $code] - $ftarget) <= 0} {
        break
    }
    set code $next
}

# Pick the nearest band, then one secant step
set best_band -1
set best_distance 1e9
dict for {band freq} $visited {
    set distance [expr {abs(log($freq / $ftarget))}]
    if {$distance < $best_distance} {
        set best_distance $distance
        set best_band $band
        set best_freq $freq
    }
}
set band $best_band
set tune_try [expr {$best_freq < $ftarget ? $tune_middle + 0.1 : $tune_middle - 0.1}]
set freq_try [ring_frequency $band [ring_tune $tune_try]]
set slope [expr {($freq_try - $best_freq) / ($tune_try - $tune_middle)}]
if {$slope <= 0} {
    bench::fail "band $band does not tune"
}
set tune_run [expr {$tune_middle + ($ftarget - $best_freq) / $slope}]
set tune_run [expr {min(max($tune_run, 0.30), 0.80)}]
puts "bench: tiles run in band $band at tune [format %.3f $tune_run] V"

# Tile buffer edges on a fine time step, driven through the open gate from
# the level shifter and ring of the chosen band
set deck [bench::preamble "tile buffer edges"]
append deck [bench::include spice/ring.sp]
append deck ".options method=trap\n"
append deck "vdd vdd 0 {vdd}\nvreg vreg 0 $vreg\nvtune tune 0 [format %.4f [ring_tune $tune_run]]\n"
foreach bit {0 1 2} {
    append deck "vb$bit b$bit 0 [expr {(($band >> $bit) & 1) ? "{vdd}" : "0"}]\n"
}
append deck "xring tune b0 b1 b2 outp outn vreg 0 ring\n"
append deck "xlvlsh outp outn ring_clk vreg vdd 0 lvlsh\nxwring ring_clk 0 cparasitic c=5f\n"
append deck "xgate ring_clk vdd gated vdd 0 clkgate\nxwgated gated 0 cparasitic c=3f\n"
append deck "vbuf vbuf 0 {vdd}\nxbuf gated clk vbuf 0 tilebuf\nxload clk 0 cparasitic c=200f\n"
append deck ".ic v(xring.p1)=$vreg v(xring.n1)=0 v(xring.p2)=0 v(xring.n2)=$vreg"
append deck " v(xring.p3)=$vreg v(xring.n3)=0 v(outp)=0 v(outn)=$vreg\n"

# Time the sixth edges and average the power over five whole cycles before them
# The sixth fall comes about 6.4 periods in, so the run ends at seven.
append deck ".control\ntran 2p [expr {7.0 / $ftarget}] 0 2p\n"
append deck "meas tran rise trig v(clk) val=[expr {0.1 * $vdd}] rise=6 targ v(clk) val=[expr {0.9 * $vdd}] rise=6\n"
append deck "meas tran fall trig v(clk) val=[expr {0.9 * $vdd}] fall=6 targ v(clk) val=[expr {0.1 * $vdd}] fall=6\n"
append deck "meas tran cycle_start when v(clk)=[expr {$vdd / 2.0}] rise=1\n"
append deck "meas tran cycle_end when v(clk)=[expr {$vdd / 2.0}] rise=6\n"
append deck "meas tran current avg i(vbuf) from=\$&cycle_start to=\$&cycle_end\n"
append deck "let power = -current * [bench::vdd]\nprint rise fall power\n.endc\n.end\n"
puts "bench: tile buffer edges into 200 fF"
set log [bench::run tile_edges $deck]
set rise [bench::measure $log rise]
set fall [bench::measure $log fall]
set tilebuf_power [bench::measure $log power]

# Toggle times of the gated tile's clk_en, from a fixed-seed generator
# Gaps of 2.2 to 2.6 ns are each longer than a clock period at every corner
# and step the toggles through the clock's phase by 0.2 to 0.6 ns, so that
# 26 toggles leave no phase gap larger than an eighth of a period.
set gate_start 15e-9
set seed 12345
set toggles {}
set time $gate_start
set level 1
set pwl "0 $vdd [format %.4g $time] $vdd"
for {set count 0} {$count < 26} {incr count} {
    set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
    set time [expr {$time + 2.2e-9 + 0.4e-9 * $seed / 2147483648.0}]
    set level [expr {1 - $level}]
    lappend toggles $time
    append pwl " [format %.6g $time] [expr {$level ? 0 : $vdd}] [format %.6g [expr {$time + 100e-12}]] [expr {$level ? $vdd : 0}]"
}
set stop [expr {ceil(($time + 6e-9) * 1e9) / 1e9}]

# Three tiles on one broadcast, tile 0 on the master's ground and tiles 1
# and 2 at +10 and -10 mV. Tile 1's clock gate toggles.
# Each tile's supply rides on its own ground, so the offset reaches the ring
# only through the broadcast currents. The supply itself is held to the
# ripple row.
set deck [bench::preamble "tune broadcast into three tiles"]
foreach file {spice/ring.sp spice/slave.sp} {
    append deck [bench::include $file]
}
append deck ".options method=trap\n"
append deck "vdd vdd 0 {vdd}\n"
append deck "vtune source 0 $tune_run\nrtune source tune 12k\n"
append deck "xbuf tune itune0 itune1 itune2 vdd vdd 0 tunebuf\n"
append deck "xbias vdd 0 0 vpreset icp iref0 iref1 iref2 vdd 0 bias\n"
append deck "xicp icp 0 0 rppd w=0.5e-6 l=50e-6 b=0\n"
foreach bit {0 1 2} {
    append deck "vb$bit b$bit 0 [expr {(($band >> $bit) & 1) ? "{vdd}" : "0"}]\n"
}
append deck "ven1 gate_source 0 pwl($pwl)\nrgate gate_source clk_en1 1k\n"
append deck "xwgate clk_en1 0 cparasitic c=150f\n"
set initial ".ic"
set guess ".nodeset"
foreach k {0 1 2} offset $offsets {
    set enable [expr {$k == 1 ? "clk_en1" : "vdd"}]
    append deck "vground$k ground$k 0 $offset\n"
    append deck "vtile$k vdd$k ground$k {vdd}\n"
    append deck "xtile$k itune$k iref$k b0 b1 b2 vdd $enable clk$k vdd$k ground$k slave\n"
    append deck "xwitune$k itune$k 0 cparasitic c=150f\nxwiref$k iref$k 0 cparasitic c=150f\n"
    append deck "xload$k clk$k ground$k cparasitic c=200f\n"
    set high [format %.4f [expr {$vreg + $offset}]]
    set low [format %.4f $offset]
    append guess " v(xtile$k.vreg)=$high"
    append initial " v(xtile$k.xring.p1)=$high v(xtile$k.xring.n1)=$low"
    append initial " v(xtile$k.xring.p2)=$low v(xtile$k.xring.n2)=$high v(xtile$k.xring.p3)=$high"
    append initial " v(xtile$k.xring.n3)=$low v(xtile$k.outp)=$low v(xtile$k.outn)=$high"
}

# Let each regulator find its own operating point
# Forcing vreg with .ic swings the pass gate at the start, which kicks the
# regulator's reference filter and leaves the tiles drifting for a microsecond.
append deck "$initial\n$guess\n"
set waves {v(xtile0.ring_clk) v(xtile1.ring_clk) v(xtile2.ring_clk) v(clk0) v(clk1) i(vtile0)}
append deck ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
append deck "tran 40p [format %.4g $stop] 0 40p\n"
append deck "rusage all\n"
append deck "wrdata [file join $bench::dir tiles.txt] [join $waves]\n"
append deck ".endc\n.end\n"
puts "bench: three tiles for [format %.0f [expr {$stop * 1e9}]] ns, tile 1 gated at [llength $toggles] times"
set log [bench::run tiles $deck]
if {![regexp -line {^Total analysis time \(seconds\) = (\S+)} $log -> tiles_cpu]} {
    bench::fail "no analysis time in the tiles log"
}

# Ring frequency of each tile from its level shifter, on its own ground
set table [measure::read_table [file join $bench::dir tiles.txt]]
set times [dict get $table time]
set half [expr {$vdd / 2.0}]
set from 35e-9
foreach k {0 1 2} offset $offsets {
    set edges [measure::crossings $times [dict get $table v(xtile$k.ring_clk)] [expr {$half + $offset}] rise]
    set ring_freq($k) [measure::frequency [measure::window $edges $from $stop]]
}
set shifts [list [measure::freq_error_pct $ring_freq(1) $ring_freq(0)] [measure::freq_error_pct $ring_freq(2) $ring_freq(0)]]
puts "bench: tiles run at [format %.3f [expr {$ring_freq(0) / 1e6}]], [format %.3f [expr {$ring_freq(1) / 1e6}]]\
    and [format %.3f [expr {$ring_freq(2) / 1e6}]] MHz"

# Open gate: clk0 carries every ring cycle
# Each clock edge trails its ring edge by less than a period, so the clock
# edges are counted from the first ring edge to one period past the last.
set ring_edges [measure::window [measure::crossings $times [dict get $table v(xtile0.ring_clk)] $half rise] $from [expr {$stop - 5e-9}]]
set ring_period [expr {1.0 / [measure::frequency $ring_edges]}]
set clock_edges [measure::window [measure::crossings $times [dict get $table v(clk0)] $half rise] \
    [lindex $ring_edges 0] [expr {[lindex $ring_edges end] + $ring_period}]]
set missing [expr {abs([llength $ring_edges] - [llength $clock_edges])}]
set tile_freq [measure::frequency $clock_edges]
set tile_power [measure::power $times [dict get $table i(vtile0)] $vdd $from $stop]

# Gated tile: every pulse on clk1 against the ring's own high and low time
set level1 [expr {$half + 0.01}]
set ring_wave [dict get $table v(xtile1.ring_clk)]
set ring_rises [measure::window [measure::crossings $times $ring_wave $level1 rise] $from $stop]
set ring_falls [measure::window [measure::crossings $times $ring_wave $level1 fall] $from $stop]
lassign [measure::pulse_widths $ring_rises $ring_falls] ring_highs ring_lows
set clock_wave [dict get $table v(clk1)]
set gated_rises [measure::window [measure::crossings $times $clock_wave $level1 rise] $gate_start $stop]
set gated_falls [measure::window [measure::crossings $times $clock_wave $level1 fall] $gate_start $stop]
lassign [measure::pulse_widths $gated_rises $gated_falls] gated_highs gated_lows
set high_time [measure::mean $ring_highs]
set low_time [measure::mean $ring_lows]
# Allow 10% for the duty-cycle change of the gate and tile buffer
set short_pulses [expr {[measure::count_below $gated_highs [expr {0.9 * $high_time}]]
    + [measure::count_below $gated_lows [expr {0.9 * $low_time}]]}]
set shortest [expr {min([measure::smallest $gated_highs] / $high_time, [measure::smallest $gated_lows] / $low_time)}]
puts "bench: [llength $gated_highs] high and [llength $gated_lows] low pulses on the gated clock,\
    ring high [format %.1f [expr {$high_time * 1e12}]] ps and low [format %.1f [expr {$low_time * 1e12}]] ps"

# Report
foreach level $levels {
    bench::figure copy_error_mv_[string map {. p} $level] [expr {1e3 * $copy($level)}]
    bench::figure rout_mohm_[string map {. p} $level] [expr {1e-6 * $rout($level)}]
}
bench::figure copy_error_mv [expr {1e3 * abs([measure::worst_abs $copies])}]
bench::figure mirror_headroom_v $headroom(0.80) %.3f
bench::figure itune_ua_high [expr {1e6 * [tcl::mathfunc::max {*}$current(0.80)]}]
bench::figure mirror_spread_pct $spread
bench::figure tunefilt_tau_ns [expr {1e9 * $tau}]
bench::figure tunebuf_power_uw [expr {1e6 * $power(0.55)}]
bench::figure tunebuf_power_high_uw [expr {1e6 * $power(0.80)}]
foreach level $bandwidth_levels {
    bench::figure tunebuf_bw_mhz_[string map {. p} $level] [expr {1e-6 * $bandwidth($level)}]
}
bench::figure itune_off_na [expr {1e9 * $offcurrent}]
bench::figure band $band %d
bench::figure tile_tune_v $tune_run %.4f
bench::figure ring_tune_v [ring_tune $tune_run] %.4f
bench::figure tile_mhz [expr {$ring_freq(0) / 1e6}] %.3f
bench::figure ground_shift_up_pct [lindex $shifts 0] %.4f
bench::figure ground_shift_down_pct [lindex $shifts 1] %.4f
bench::figure ground_shift_pct [expr {abs([measure::worst_abs $shifts])}] %.4f
bench::figure tilebuf_rise_ps [expr {1e12 * $rise}] %.1f
bench::figure tilebuf_fall_ps [expr {1e12 * $fall}] %.1f
bench::figure tilebuf_power_uw [expr {1e6 * $tilebuf_power}] %.1f
bench::figure tile_clock_mhz [expr {$tile_freq / 1e6}] %.3f
bench::figure gate_missing_pulses $missing %d
bench::figure tile_power_uw [expr {1e6 * $tile_power}] %.1f
bench::figure gate_toggles [llength $toggles] %d
bench::figure gate_short_pulses $short_pulses %d
bench::figure gate_shortest_ratio $shortest %.3f
bench::figure tiles_cpu_s $tiles_cpu %.0f
