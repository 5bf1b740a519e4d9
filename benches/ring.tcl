# Ring oscillator bench
source [file join [file dirname [info script]] lib bench.tcl]

bench::setup
set vdd [bench::vdd]
set vreg 0.85
set tunes {0.30 0.80}
set bands {0 1 2 3 4 5 6 7}

# Estimate the typical frequency, which sizes time steps and run length
proc expected_mhz {band tune} {
    set top [expr {765.0 / (1.0 + 0.267 * $band)}]
    return [expr {$top / (1.0 + 0.5 * (0.80 - $tune) / 0.5)}]
}

# Build one deck: ring, its level shifter and the divider's clock input
proc deck {title band tune initial tstop tmax measures} {
    global vdd vreg
    set text [bench::preamble $title]
    append text [bench::include spice/ring.sp]
    append text ".options method=trap\n"
    append text "vdd vdd 0 {vdd}\n"
    append text "vreg vreg 0 $vreg\n"
    append text "vshift vshift 0 $vreg\n"
    append text "vtune tune_source 0 $tune\n"
    append text "rtune tune_source tune 10k\n"
    append text "xfilter tune 0 cap_cmim w=25u l=25u m=1\n"
    foreach bit {0 1 2} {
        set level [expr {(($band >> $bit) & 1) ? $vdd : 0.0}]
        append text "vb$bit b${bit}_source 0 $level\n"
        append text "rb$bit b${bit}_source b$bit 1k\n"
    }
    append text "xring tune b0 b1 b2 outp outn vreg 0 ring\n"
    append text "xshift outp outn clk vshift vdd 0 lvlsh\n"
    append text "xload clk 0 cparasitic C=5f\n"
    append text "$initial\n"
    append text ".control\n"
    append text "tran [format %.3g [expr {$tmax / 2}]] [format %.4g $tstop] 0 [format %.3g $tmax]\n"
    append text $measures
    append text ".endc\n"
    append text ".end\n"
    return $text
}

# Kick from a running snapshot whose wrap disagrees
set kick ".ic v(xring.p1)=$vreg v(xring.n1)=0 v(xring.p2)=0 v(xring.n2)=$vreg v(xring.p3)=$vreg v(xring.n3)=0 v(outp)=0 v(outn)=$vreg"
# Hold every stage in the common-mode latch
set latched ".ic v(xring.p1)=0 v(xring.n1)=0 v(xring.p2)=$vreg v(xring.n2)=$vreg v(xring.p3)=0 v(xring.n3)=0 v(outp)=$vreg v(outn)=$vreg"

# Sweep every band at both ends of the tune window
set half [expr {$vdd / 2.0}]
foreach band $bands {
    foreach tune $tunes {
        set expected [expr {[expected_mhz $band $tune] * 1e6}]
        set tmax [expr {1.0 / (50.0 * 1.4 * $expected)}]
        set tstop [expr {17.0 / (0.65 * $expected)}]
        set measures ""
        append measures "meas tran t_first when v(clk)=$half rise=4\n"
        append measures "meas tran t_last when v(clk)=$half rise=14\n"
        append measures "let freq_mhz = 10 / (t_last - t_first) / 1e6\n"
        append measures "print freq_mhz\n"
        append measures "meas tran i_ring avg i(vreg) from=\$&t_first to=\$&t_last\n"
        append measures "meas tran i_shift_reg avg i(vshift) from=\$&t_first to=\$&t_last\n"
        append measures "meas tran i_shift_dd avg i(vdd) from=\$&t_first to=\$&t_last\n"
        set name band${band}_tune[string map {. p} $tune]
        set log [bench::run $name [deck $name $band $tune $kick $tstop $tmax $measures]]
        set freq($band,$tune) [bench::measure $log freq_mhz]
        set current($band,$tune) [expr {-[bench::measure $log i_ring]}]
        set shift($band,$tune) [expr {-$vreg * [bench::measure $log i_shift_reg] - $vdd * [bench::measure $log i_shift_dd]}]
        puts "bench: band $band tune $tune V runs at [format %.1f $freq($band,$tune)] MHz"
    }
}

# Find band ends and gain
set low [lindex $tunes 0]
set high [lindex $tunes 1]
foreach band $bands {
    set a $freq($band,$low)
    set b $freq($band,$high)
    set lo($band) [expr {min($a, $b)}]
    set hi($band) [expr {max($a, $b)}]
    set kvco($band) [expr {($b - $a) / ($high - $low)}]
}
set f_min [tcl::mathfunc::min {*}[lmap band $bands {set lo($band)}]]
set f_max [tcl::mathfunc::max {*}[lmap band $bands {set hi($band)}]]

# Overlap of band k (faster) and band k+1 (slower), in percent of the faster band's low end:
# (f_hi of the slower band - f_lo of the faster band) / f_lo of the faster band x 100
set overlap_min ""
foreach band [lrange $bands 0 end-1] {
    set slower [expr {$band + 1}]
    set overlap [expr {($hi($slower) - $lo($band)) / $lo($band) * 100.0}]
    if {$overlap_min eq "" || $overlap < $overlap_min} {
        set overlap_min $overlap
    }
}

# Pick the run nearest 500 MHz for power
set nearest ""
foreach band $bands {
    foreach tune $tunes {
        set distance [expr {abs($freq($band,$tune) - 500.0)}]
        if {$nearest eq "" || $distance < $best} {
            set best $distance
            set nearest [list $band $tune]
        }
    }
}
lassign $nearest power_band power_tune
puts "bench: power taken at band $power_band tune $power_tune V"

# Start from the latched state: fastest band at the strong end, slowest band at both ends.
# Nothing seeds the differential mode on purpose: once the common-mode latch lets go, solver
# rounding starts it within a few ns, so a ring still latched at 100 ns holds a true DC state.
set failures 0
foreach {band tune} {0 0.80 7 0.80 7 0.30} {
    set expected [expr {[expected_mhz $band $tune] * 1e6}]
    set tmax [expr {1.0 / (50.0 * 1.4 * $expected)}]
    set measures "let difference = v(outp) - v(outn)\nmeas tran swing pp difference from=90n to=100n\n"
    set name latch_band${band}_tune[string map {. p} $tune]
    set log [bench::run $name [deck $name $band $tune $latched 100e-9 $tmax $measures]]
    set swing [bench::measure $log swing]
    if {$swing < $vreg} {
        incr failures
        puts "bench: band $band tune $tune V still latched after 100 ns, swing [format %.3f $swing] V"
    } else {
        puts "bench: band $band tune $tune V left the latched state, swing [format %.3f $swing] V"
    }
}

# Print figures
bench::figure f_min_mhz $f_min
bench::figure f_max_mhz $f_max
bench::figure overlap_min_pct $overlap_min
foreach band $bands {
    bench::figure band${band}_f_lo_mhz $lo($band)
    bench::figure band${band}_f_hi_mhz $hi($band)
    bench::figure band${band}_kvco_mhz_v $kvco($band)
}
bench::figure ring_power_uw [expr {$vreg * $current($power_band,$power_tune) * 1e6}]
bench::figure ring_power_freq_mhz $freq($power_band,$power_tune)
bench::figure lvlsh_power_uw [expr {$shift($power_band,$power_tune) * 1e6}]
bench::figure latch_start_failures $failures %d
