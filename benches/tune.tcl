# Tune broadcast bench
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
# buffer, three outputs into a tunefilt and regulator against its own ground
# The regulators' nodes are set near their running values, because from zero
# the first Newton step at slow meets a singular matrix in a reference resistor.
# The other 14 outputs end in tile legs on the regulator of ground 0, which
# gives them a tile's lift.
set broadcast "[bench::include spice/broadcast_load.sp][bench::tunebuf xbuf tune en vtb 0][bench::broadcast_load {0 1 2} vreg0]"
append broadcast {
vdd vdd 0 {vdd}
vtb vtb 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vtune source 0 dc 0.55 ac 1
rtune source tune 12k
xbias vdd 0 0 vpreset icp iref0 iref1 iref2 vdd 0 bias
xicp icp icp 0 0 sg13_lv_nmos w=1u l=8u m=14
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
.nodeset v(iref0)=0.65 v(iref1)=0.66 v(iref2)=0.64 v(vreg0)=0.85 v(vreg1)=0.86 v(vreg2)=0.84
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
    # Print each output mirror's drain voltage above its saturation voltage
    for {set k 0} {$k <= 16} {incr k} {
        append deck "let margin$k = @n.xbuf.xmp[expr {$k + 1}].nsg13_lv_pmos\[vsat\]\nprint margin$k\n"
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
    set margins {}
    for {set k 0} {$k <= 16} {incr k} {
        lappend margins [bench::measure $section margin$k]
    }
    set margin($level) [measure::smallest $margins]
    set current($level) $currents
    set rout($level) [bench::measure $section rout]
    set shift($level) [bench::measure $section shift]
    set headroom($level) [bench::measure $section headroom]
    set power($level) [bench::measure $section power]
    if {$level in $bandwidth_levels} {
        set bandwidth($level) [bench::measure $section bandwidth]
    }
    puts "bench: tune $level V copied to within [format %.2f [expr {1e3 * $copy($level)}]] mV,\
        output resistance [format %.2f [expr {1e-6 * $rout($level)}]] MOhm at [format %.3f $headroom($level)] V across the mirror,\
        [format %.3f $margin($level)] V above saturation at least"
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

# Ring alone at a fixed vreg, for the choice of band
# Each run lasts at most 60 ns and ends once its fourteenth rising edge is past.
proc ring_frequency {band tune} {
    global vreg
    set circuit "vdd vddr 0 {vdd}\nvreg vreg 0 $vreg\n[regulator::ring_lines $band $tune vreg]"
    return [regulator::ring_frequency ring_b${band}_[string map {. p} [format %.4f $tune]] \
        "ring, band $band, tune $tune" $circuit clk 4 14 60e-9 $band $tune]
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

# Pick the nearest band
set band -1
set best_distance 1e9
dict for {code freq} $visited {
    set distance [expr {abs(log($freq / $ftarget))}]
    if {$distance < $best_distance} {
        set best_distance $distance
        set band $code
    }
}
puts "bench: tiles run in band $band"

# Four tiles on one broadcast at one loop tune: tile 0 on the master's ground, tiles 1 and 2 at +10
# and -10 mV, and tile 3 on the master's ground again but started half a cycle apart, so that its
# difference from tile 0 shows the run's own error. Tile 3 takes its iref from a second bias block,
# since one has three outputs. Each tile's supply rides on its own ground, so the offset reaches the
# ring only through the broadcast currents. The supply itself is held to the ripple row.
# Take 20 ps steps. With 40 ps the tiles off the master's ground read 0.04% fast against tile 0 and
# the shifts came out -0.032% and +0.073%, while 20, 10 and 5 ps (and 40 ps at a tenth of the relative
# tolerance) agree within 0.01% at -0.10% and +0.09 to +0.10% (Design failures, Tune broadcast to 16
# tiles). Tiles 0 and 3 agreed within 0.003% at every one of these steps, so the sum of the two shifts is
# printed as well, which showed the 40 ps error. At slow the sum reads about 0.04% at 20 ps and at a
# tenth of the tolerance alike, from the iref path's own curvature. Each run stops after 28 ns, 10 ns of
# start and about nine cycles.
set tile_offsets {0 0.01 -0.01 0}
set tile_step 20e-12
set count_from 10e-9
set tile_stop 28e-9
proc tiles_deck {tune} {
    global band vreg tile_offsets tile_step tile_stop
    set deck [bench::preamble "tune broadcast into four tiles at $tune V"]
    foreach file {spice/ring.sp spice/slave.sp spice/broadcast_load.sp} {
        append deck [bench::include $file]
    }
    append deck ".options method=trap\n"
    append deck "vdd vdd 0 {vdd}\n"
    append deck "vtune source 0 $tune\nrtune source tune 12k\n"
    append deck [bench::tunebuf xbuf tune vdd vdd 0]
    append deck [bench::broadcast_load {0 1 2 3} vdd]
    append deck "xbias vdd 0 0 vpreset icp iref0 iref1 iref2 vdd 0 bias\n"
    append deck "xicp icp icp 0 0 sg13_lv_nmos w=1u l=8u m=14\n"
    append deck "xbias3 vdd 0 0 vpreset3 icp3 iref3 spare1 spare2 vdd 0 bias\n"
    append deck "xicp3 icp3 icp3 0 0 sg13_lv_nmos w=1u l=8u m=14\n"
    append deck [regulator::spare_loads {spare1 spare2}]
    foreach bit {0 1 2} {
        append deck "vb$bit b$bit 0 [expr {(($band >> $bit) & 1) ? "{vdd}" : "0"}]\n"
    }
    set initial ".ic"
    set guess ".nodeset"
    foreach k {0 1 2 3} offset $tile_offsets {
        append deck "vground$k ground$k 0 $offset\n"
        append deck "vtile$k vdd$k ground$k {vdd}\n"
        append deck "xtile$k itune$k iref$k b0 b1 b2 vdd vdd clk$k vdd$k ground$k slave\n"
        append deck "xwitune$k itune$k 0 cparasitic c=150f\nxwiref$k iref$k 0 cparasitic c=150f\n"
        append deck "xload$k clk$k ground$k cparasitic c=200f\n"
        set high [format %.4f [expr {$vreg + $offset}]]
        set low [format %.4f $offset]
        if {$k == 3} {
            lassign [list $high $low] low high
        }
        append guess " v(xtile$k.vreg)=[format %.4f [expr {$vreg + $offset}]]"
        append initial " v(xtile$k.xring.p1)=$high v(xtile$k.xring.n1)=$low"
        append initial " v(xtile$k.xring.p2)=$low v(xtile$k.xring.n2)=$high v(xtile$k.xring.p3)=$high"
        append initial " v(xtile$k.xring.n3)=$low v(xtile$k.outp)=$low v(xtile$k.outn)=$high"
    }

    # Let each regulator find its own operating point
    # Forcing vreg with .ic swings the pass gate at the start, which kicks the
    # regulator's reference filter and leaves the tiles drifting for a microsecond.
    append deck "$initial\n$guess\n"
    set name tiles_[string map {. p} $tune]
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
    append deck "tran $tile_step $tile_stop 0 $tile_step\n"
    append deck "rusage all\n"
    set waves [lmap k {0 1 2 3} {format v(xtile%d.ring_clk) $k}]
    foreach k {0 1 2} {
        lappend waves v(xtile$k.ring_tune) v(xtile$k.vreg)
    }
    append deck "wrdata [file join $bench::dir $name.txt] [join $waves]\n"
    append deck ".endc\n.end\n"
    return [list $name $deck]
}

# Run the tiles at three loop tunes across the window
set tile_tunes {0.35 0.55 0.75}
set tiles_cpu 0.0
set half [expr {$vdd / 2.0}]
foreach tune $tile_tunes {
    lassign [tiles_deck $tune] name deck
    puts "bench: four tiles at $tune V for [format %.0f [expr {$tile_stop * 1e9}]] ns"
    set log [bench::run $name $deck]
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)} $log -> seconds]} {
        bench::fail "no analysis time in the $name log"
    }
    set tiles_cpu [expr {$tiles_cpu + $seconds}]

    # Ring frequency of each tile from its level shifter, on its own ground, over one window
    # The tiles still settle from their start, so every tile is timed over the same span up to the
    # earliest last edge, from the phase between edges.
    if {[catch {
        set table [measure::read_table [file join $bench::dir $name.txt]]
        set times [dict get $table time]
        foreach k {0 1 2 3} offset $tile_offsets {
            set edges($k) [measure::crossings $times [dict get $table v(xtile$k.ring_clk)] [expr {$half + $offset}] rise]
        }
        set count_to [tcl::mathfunc::min {*}[lmap k {0 1 2 3} {lindex $edges($k) end}]]
        foreach k {0 1 2 3} {
            set tile_freq($k) [measure::window_frequency $edges($k) $count_from $count_to]
        }
    } message]} {
        bench::fail "$name: $message"
    }
    set shift_up($tune) [measure::freq_error_pct $tile_freq(1) $tile_freq(0)]
    set shift_down($tune) [measure::freq_error_pct $tile_freq(2) $tile_freq(0)]
    set agreement($tune) [measure::freq_error_pct $tile_freq(3) $tile_freq(0)]
    set tile_mhz($tune) [expr {$tile_freq(0) / 1e6}]

    # Split each offset tile's ring tune and vreg from tile 0's, each against its own ground
    foreach k {0 1 2} offset [lrange $tile_offsets 0 2] {
        foreach node {ring_tune vreg} {
            set settled($k,$node) [expr {[measure::time_mean $times [dict get $table v(xtile$k.$node)] $count_from $count_to] - $offset}]
        }
    }
    foreach k {1 2} {
        puts [format "bench: at %s V tile %d's ring tune is %+.3f mV and its vreg %+.3f mV off tile 0's" $tune $k \
            [expr {1e3 * ($settled($k,ring_tune) - $settled(0,ring_tune))}] [expr {1e3 * ($settled($k,vreg) - $settled(0,vreg))}]]
    }
    puts "bench: at $tune V the tiles run at [join [lmap k {0 1 2 3} {format %.3f [expr {$tile_freq($k) / 1e6}]}] {, }] MHz"
}
set shifts [concat [lmap tune $tile_tunes {set shift_up($tune)}] [lmap tune $tile_tunes {set shift_down($tune)}]]
set agreements [lmap tune $tile_tunes {set agreement($tune)}]
set asymmetries [lmap tune $tile_tunes {expr {$shift_up($tune) + $shift_down($tune)}}]

# Report
foreach level $levels {
    bench::figure copy_error_mv_[string map {. p} $level] [expr {1e3 * $copy($level)}]
    bench::figure rout_mohm_[string map {. p} $level] [expr {1e-6 * $rout($level)}]
    bench::figure mirror_margin_v_[string map {. p} $level] $margin($level) %.4f
}
bench::figure copy_error_mv [expr {1e3 * abs([measure::worst_abs $copies])}]
bench::figure mirror_headroom_v $headroom(0.80) %.3f
bench::figure mirror_margin_v [measure::smallest [lmap level $levels {set margin($level)}]] %.4f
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
foreach tune $tile_tunes {
    set suffix [string map {. p} $tune]
    bench::figure tile_mhz_$suffix $tile_mhz($tune) %.3f
    bench::figure ground_shift_up_pct_$suffix $shift_up($tune) %.4f
    bench::figure ground_shift_down_pct_$suffix $shift_down($tune) %.4f
    bench::figure tile_agreement_pct_$suffix $agreement($tune) %.4f
}
bench::figure ground_shift_pct [expr {abs([measure::worst_abs $shifts])}] %.4f
bench::figure tile_agreement_pct [expr {abs([measure::worst_abs $agreements])}] %.4f
bench::figure ground_shift_asymmetry_pct [expr {abs([measure::worst_abs $asymmetries])}] %.4f
bench::figure tiles_cpu_s $tiles_cpu %.0f
