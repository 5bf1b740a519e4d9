# Tile clock path bench
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib regulator.tcl]
source [file join [file dirname [info script]] lib tile.tcl]
source [file join [file dirname [info script]] .. scripts measure.tcl]

bench::setup
set vdd [bench::vdd]
set half [expr {$vdd / 2.0}]
set ftarget 500e6
set tune_middle 0.55
set tune_low 0.30
set tune_high 0.80
set step 0.015
set start 10e-9
set gate_start 24e-9
set toggle_count 20

# Find the band and tune for 500 MHz, each ring behind its regulator and tune path
lassign [bench::lock_point tile::ring_frequency $ftarget $tune_middle $tune_low $tune_high] band tune
puts "bench: tiles run in band $band at tune [format %.4f $tune] V"

# Tile buffer edges on a fine time step, behind the open gate and the ring of
# the chosen band, with the tile buffer on a supply of its own
# The gate's latch starts open, so the first ring cycle passes. The sixth
# edges are timed and the power averaged over the five cycles before them.
# The sixth fall comes about 6.4 periods in, so the run ends at seven.
set deck [bench::preamble "tile buffer edges"]
append deck [bench::include spice/ring.sp]
append deck ".options method=trap\n"
append deck "[tile::ring_lines $band $tune][tile::gate_open xgate]\n"
append deck "xgate ring_clk vdd gated vdd 0 clkgate\nxwgated gated 0 cparasitic c=3f\n"
append deck "vbuf vbuf 0 {vdd}\nxbuf gated clk vbuf 0 tilebuf\nxload clk 0 cparasitic c=200f\n"
append deck ".control\ntran 2p [expr {7.0 / $ftarget}] 0 2p\n"
append deck "meas tran rise trig v(clk) val=[expr {0.1 * $vdd}] rise=6 targ v(clk) val=[expr {0.9 * $vdd}] rise=6\n"
append deck "meas tran fall trig v(clk) val=[expr {0.9 * $vdd}] fall=6 targ v(clk) val=[expr {0.1 * $vdd}] fall=6\n"
append deck "meas tran cycle_start when v(clk)=$half rise=1\n"
append deck "meas tran cycle_end when v(clk)=$half rise=6\n"
append deck "meas tran current avg i(vbuf) from=\$&cycle_start to=\$&cycle_end\n"
append deck "let power = -current * $vdd\nprint rise fall power\n.endc\n.end\n"
puts "bench: tile buffer edges into 200 fF"
set log [bench::run tile_edges $deck]
set rise [bench::measure $log rise]
set fall [bench::measure $log fall]
set tilebuf_power [bench::measure $log power]

# Toggle times of tile 2's clk_en after its open stretch
# Gaps of 2.2 to 2.6 ns step the toggles through the clock's phase, and half
# of them last 2 ns longer, so some levels hold two ring cycles or more.
set toggles [tile::toggles $gate_start $toggle_count 12345 2e-9 2]
set stop [expr {ceil(([lindex $toggles end] + 6e-9) * 1e9) / 1e9}]
set finish [expr {$stop - 2e-9}]

# Three tiles on one broadcast, all on the master's ground
# Tiles 0 and 1 sit on a tile supply 15 mV up and 15 mV down, with their gates
# open. Tile 2 sits on the nominal supply, and its clk_en toggles after an open
# stretch. Each supply feeds its tile's regulator, level shifter, clock gate and
# tile buffer.
set deck [bench::preamble "tile clock path, three tiles"]
foreach file {spice/ring.sp spice/slave.sp} {
    append deck [bench::include $file]
}
append deck ".options method=trap\n"
append deck [tile::broadcast_lines $tune]
append deck [tile::band_lines $band]
append deck [tile::enable_lines gate clk_en2 1 $toggles]
set initial ".ic"
set guess ".nodeset"
foreach k {0 1 2} shift [list $step -$step 0] {
    set enable [expr {$k == 2 ? "clk_en2" : "vdd"}]
    append deck [tile::slave_lines $k [format %.4f [expr {$vdd + $shift}]] 0 $enable]
    lassign [tile::slave_start $k 0.85] ic nodeset
    append initial $ic
    append guess $nodeset
}
append deck "$initial\n$guess\n"
set waves {}
foreach k {0 1 2} {
    lappend waves v(xtile$k.outp) v(xtile$k.outn) v(xtile$k.ring_clk) v(clk$k) i(vtile$k)
}
lappend waves v(clk_en2)
append deck ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
append deck "tran 40p [format %.4g $stop] 0 40p\n"
append deck "rusage all\n"
append deck "wrdata [file join $bench::dir tiles.txt] [join $waves]\n"
append deck ".endc\n.end\n"
puts "bench: three tiles for [format %.0f [expr {$stop * 1e9}]] ns, tile 2 gated at [llength $toggles] times"
set log [bench::run tiles $deck]
if {![regexp -line {^Total analysis time \(seconds\) = (\S+)} $log -> tiles_cpu]} {
    bench::fail "no analysis time in the tiles log"
}

# Edges of each tile: the ring's differential crossings, the level shifter's
# output and the tile clock, each on its tile's own supply
if {[catch {
    set table [measure::read_table [file join $bench::dir tiles.txt]]
    set times [dict get $table time]
    foreach k {0 1 2} shift [list $step -$step 0] {
        set level [expr {($vdd + $shift) / 2.0}]
        set ring [measure::difference [dict get $table v(xtile$k.outp)] [dict get $table v(xtile$k.outn)]]
        foreach edge {rise fall} {
            set ring_edges($k,$edge) [measure::window [measure::crossings $times $ring 0 $edge] $start $finish]
            set shift_edges($k,$edge) [measure::crossings $times [dict get $table v(xtile$k.ring_clk)] $level $edge]
            set clock_edges($k,$edge) [measure::crossings $times [dict get $table v(clk$k)] $level $edge]
        }
        set period($k) [expr {1.0 / [measure::frequency $ring_edges($k,rise)]}]
    }
} message]} {
    bench::fail "tiles: $message"
}

# Path delay from the ring to the tile clock of the open tiles
# The delay is the level shifter's part plus the gate and buffer's part, each
# shorter than a period, so no edge pairs with the wrong cycle.
if {[catch {
    foreach k {0 1} {
        foreach edge {rise fall} {
            set shifter($k,$edge) [measure::mean [measure::edge_delays $ring_edges($k,$edge) $shift_edges($k,$edge) $period($k)]]
            set local [measure::window $shift_edges($k,$edge) $start $finish]
            set buffer($k,$edge) [measure::mean [measure::edge_delays $local $clock_edges($k,$edge) $period($k)]]
            set path($k,$edge) [expr {$shifter($k,$edge) + $buffer($k,$edge)}]
        }
    }
    foreach edge {rise fall} {
        set sensitivity($edge) [measure::supply_sensitivity $path(0,$edge) $path(1,$edge) [expr {2 * $step}]]
        puts "bench: the ring's ${edge} reaches the tile clock after [format %.1f [expr {$path(0,$edge) * 1e12}]] ps\
            with the supply 15 mV up and [format %.1f [expr {$path(1,$edge) * 1e12}]] ps 15 mV down\
            (level shifter [format %.1f [expr {$shifter(1,$edge) * 1e12}]] ps, gate and buffer [format %.1f [expr {$buffer(1,$edge) * 1e12}]] ps down)"
    }
    set worst [measure::worst_abs [list $sensitivity(rise) $sensitivity(fall)]]
} message]} {
    bench::fail "path delay: $message"
}

# Duty cycles of tile 2 over its open stretch, and of the open tiles
if {[catch {
    set duty [measure::duty_pct [measure::window $clock_edges(2,rise) $start $gate_start] \
        [measure::window $clock_edges(2,fall) $start $gate_start]]
    set shifter_duty [measure::duty_pct [measure::window $shift_edges(2,rise) $start $gate_start] \
        [measure::window $shift_edges(2,fall) $start $gate_start]]
    foreach k {0 1} {
        set open_duty($k) [measure::duty_pct [measure::window $clock_edges($k,rise) $start $finish] \
            [measure::window $clock_edges($k,fall) $start $finish]]
    }
} message]} {
    bench::fail "duty cycle: $message"
}
puts "bench: tile 2's clock is high [format %.2f $duty]% of its period, its level shifter's output [format %.2f $shifter_duty]%"

# Gated tile: its clock edges against the ring's while clk_en is high and low
# The ring's edges are the level shifter's output, which the gate passes.
# Each gated edge is traced to the ring edge that made it.
if {[catch {
    set ring_rises $shift_edges(2,rise)
    set gated_rises [measure::window $clock_edges(2,rise) $start $stop]
    set ring_period [expr {1.0 / [measure::frequency [measure::window $ring_rises $start $finish]]}]
    set sources [measure::gated_sources $ring_rises $gated_rises $ring_period]
    set enable [dict get $table v(clk_en2)]
    set intervals [measure::enable_intervals [measure::crossings $times $enable $half rise] \
        [measure::crossings $times $enable $half fall] 1 $start $finish]
    set pass_errors [measure::gate_pass_errors $ring_rises $sources $intervals]
    set stray [measure::gate_stray_edges $sources $intervals $ring_period]
    set lows 0
    set low_edges 0
    foreach interval $intervals {
        lassign $interval level t0 t1
        if {!$level} {
            incr lows
            incr low_edges [measure::count_between $sources $t0 $t1]
        }
    }
} message]} {
    bench::fail "gate counts: $message"
}
puts "bench: [llength $gated_rises] gated edges from [measure::count_between $ring_rises $start $finish] ring edges over [llength $intervals] levels of clk_en,\
    $low_edges of them in $lows low levels and $stray of those later than a ring period after clk_en fell"

# Every pulse of the gated clock against the ring's own high and low time
# Allow 10% for the duty-cycle change of the gate and tile buffer.
if {[catch {
    lassign [measure::pulse_widths [measure::window $shift_edges(2,rise) $start $finish] \
        [measure::window $shift_edges(2,fall) $start $finish]] ring_highs ring_lows
    lassign [measure::pulse_widths [measure::window $clock_edges(2,rise) $gate_start $stop] \
        [measure::window $clock_edges(2,fall) $gate_start $stop]] gated_highs gated_lows
    set high_time [measure::mean $ring_highs]
    set low_time [measure::mean $ring_lows]
    set short_pulses [expr {[measure::count_below $gated_highs [expr {0.9 * $high_time}]]
        + [measure::count_below $gated_lows [expr {0.9 * $low_time}]]}]
    set shortest [expr {min([measure::smallest $gated_highs] / $high_time, [measure::smallest $gated_lows] / $low_time)}]
} message]} {
    bench::fail "gate pulses: $message"
}

# Power of a tile, the mean of the two open tiles
if {[catch {
    set tile_power [expr {([measure::power $times [dict get $table i(vtile0)] [expr {$vdd + $step}] $start $finish]
        + [measure::power $times [dict get $table i(vtile1)] [expr {$vdd - $step}] $start $finish]) / 2.0}]
} message]} {
    bench::fail "tile power: $message"
}

# Report
bench::figure band $band %d
bench::figure tile_tune_v $tune %.4f
foreach k {0 1 2} {
    bench::figure tile${k}_mhz [expr {1e-6 / $period($k)}] %.3f
}
foreach edge {rise fall} {
    bench::figure path_${edge}_ps [expr {0.5e12 * ($path(0,$edge) + $path(1,$edge))}] %.1f
    bench::figure shifter_${edge}_ps [expr {0.5e12 * ($shifter(0,$edge) + $shifter(1,$edge))}] %.1f
    bench::figure buffer_${edge}_ps [expr {0.5e12 * ($buffer(0,$edge) + $buffer(1,$edge))}] %.1f
}
bench::figure supply_rise_ps_mv [expr {1e9 * $sensitivity(rise)}] %.4f
bench::figure supply_fall_ps_mv [expr {1e9 * $sensitivity(fall)}] %.4f
bench::figure supply_ps_mv [expr {1e9 * abs($worst)}] %.4f
bench::figure duty_pct $duty %.2f
bench::figure shifter_duty_pct $shifter_duty %.2f
bench::figure duty_up_pct $open_duty(0) %.2f
bench::figure duty_down_pct $open_duty(1) %.2f
bench::figure tilebuf_rise_ps [expr {1e12 * $rise}] %.1f
bench::figure tilebuf_fall_ps [expr {1e12 * $fall}] %.1f
bench::figure tilebuf_power_uw [expr {1e6 * $tilebuf_power}] %.1f
bench::figure tile_power_uw [expr {1e6 * $tile_power}] %.1f
bench::figure gate_toggles [llength $toggles] %d
bench::figure gate_pass_errors $pass_errors %d
bench::figure gate_stray_edges $stray %d
bench::figure gate_short_pulses $short_pulses %d
bench::figure gate_shortest_ratio $shortest %.3f
bench::figure tiles_cpu_s $tiles_cpu %.0f
