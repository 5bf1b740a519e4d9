# Ring oscillator bench
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib regulator.tcl]
source [file join [file dirname [info script]] .. scripts measure.tcl]

bench::setup
set vdd [bench::vdd]
set corner [bench::corner]
set bands {0 1 2 3 4 5 6 7}
set tunes {0.30 0.425 0.55 0.675 0.80}
set cycles 2
set skip 2
set supply_periods 3

# Scale typical speed to the corner
# A corner outside the sign-off three (a crossing of the corner ranges) takes the scale of the
# sign-off corner with its transistors. The ring's drift over temperature is small enough to leave out.
proc corner_scale {} {
    set known {typ 1.0 slow 0.80 fast 1.35}
    if {[dict exists $known [bench::corner]]} {
        return [dict get $known [bench::corner]]
    }
    set reference {tt 1.0 ss 0.80 ff 1.35}
    if {![dict exists $reference $::env(SIGNOFF_PROCESS)]} {
        bench::fail "no speed estimate for process $::env(SIGNOFF_PROCESS)"
    }
    return [dict get $reference $::env(SIGNOFF_PROCESS)]
}

# Estimate the frequency in MHz, which sizes time steps and run lengths only
proc expected_mhz {band tune} {
    set scale [corner_scale]
    set top [expr {870.0 * $scale / (1.0 + 0.33 * $band)}]
    return [expr {$top * (0.70 + 0.30 * pow(($tune - 0.30) / 0.50, 1.3))}]
}

# Write the common part of a deck: bias, regulator, tune path, ring, level shifter and tile buffer.
# The loop-filter node is a source; the tunebuf's 16 tile outputs end in tile legs.
proc deck_body {title band_source tune_source {temp ""}} {
    global vdd
    set text [bench::preamble $title]
    append text [bench::include spice/ring.sp]
    append text [bench::include spice/broadcast_load.sp]
    if {$temp ne ""} {
        append text ".temp $temp\n"
    }
    # Take reltol at 2e-3 and trtol at 10, which save 14 to 29% of the Newton iterations. Against the
    # defaults they moved the band frequencies by at most 0.3%, less than the regulator's start
    # leaves in a point's first cycles (up to 0.6% against a ring run for ten cycles).
    append text ".options method=trap reltol=2e-3 trtol=10\n"
    append text "vdd vdd 0 $vdd\n"
    append text "ven en_source 0 $vdd\n"
    append text "ren en_source en 1k\n"
    append text "xbias en 0 0 vpreset icp iref0 iref1 iref2 vdd 0 bias\n"
    append text [regulator::spare_loads {iref1 iref2}]
    append text "xpump icp icp 0 0 sg13_lv_nmos w=1u l=8u m=14\n"
    append text "xreg en iref0 vreg vdd 0 reg\n"
    append text "vmring vreg vring 0\n"
    append text "vmshift vreg vshift 0\n"
    append text "vloop loop 0 $tune_source\n"
    append text [bench::tunebuf xtunebuf loop en vdd 0]
    append text "xtunefilt itune0 tune vreg 0 tunefilt\n"
    append text [bench::broadcast_load {0} vdd]
    foreach bit {0 1 2} {
        append text "vb$bit b${bit}_source 0 [lindex $band_source $bit]\n"
        append text "rb$bit b${bit}_source b$bit 1k\n"
    }
    append text "xring tune b0 b1 b2 outp outn vring 0 ring\n"
    append text "vmshiftdd vdd vddshift 0\n"
    append text "xshift outp outn clk vshift vddshift 0 lvlsh\n"
    append text "xbuffer clk clk_tile vdd 0 tilebuf\n"
    append text "xwclk clk 0 cparasitic c=5f\n"
    append text "xtileload clk_tile 0 cparasitic c=200f\n"
    return $text
}

# Give each band bit its level
proc band_levels {band} {
    global vdd
    return [lmap bit {0 1 2} {expr {(($band >> $bit) & 1) ? $vdd : 0.0}}]
}

# Measure frequency, supply currents and the gate halves' charge over cycles after the start.
# Every name carries the point's suffix, because a failed measure keeps its old value.
proc point_measures {suffix} {
    global vdd cycles skip
    set half [expr {$vdd / 2.0}]
    set text ""
    append text "meas tran ta$suffix when v(clk)=$half rise=$skip\n"
    append text "meas tran tb$suffix when v(clk)=$half rise=[expr {$skip + $cycles}]\n"
    append text "let freq$suffix = $cycles / (tb$suffix - ta$suffix) / 1e6\n"
    append text "print freq$suffix\n"
    foreach {name kind signal} {
        iring avg i(vmring)
        vring avg v(vring)
        tuned avg v(tune)
        ishift avg i(vmshift)
        ishiftdd avg i(vmshiftdd)
        qn integ charge_n
        qp integ charge_p
    } {
        append text "meas tran $name$suffix $kind $signal from=\$&ta$suffix to=\$&tb$suffix\n"
    }
    return $text
}

# Run decks two at a time, each as soon as a slot is free, and return their logs in order.
# A deck named in tolerant may exit with an error, which its caller then judges.
proc run_decks {names decks {tolerant {}}} {
    global jobs_running job_status
    foreach name $names deck $decks {
        set out [open [file join $bench::dir $name.cir] w]
        puts -nonewline $out $deck
        close $out
    }
    set queue $names
    set jobs_running 0
    while {[llength $queue] > 0 || $jobs_running > 0} {
        while {$jobs_running < 2 && [llength $queue] > 0} {
            set queue [lassign $queue name]
            # Keep sh as ngspice's parent, holding the pipe until the run ends. An exec'd ngspice
            # redirects the pipe away at once, so its end of file came at the start, and the blocking
            # close then stalled the event loop, and the other slot, until that run was over.
            set script "cd '$bench::dir' && ngspice -b $name.cir > $name.log 2>&1"
            set channel [open "|[list sh -c $script]" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list job_finished $channel $name [clock milliseconds]]
            incr jobs_running
        }
        vwait jobs_running
    }
    set logs {}
    foreach name $names {
        if {$job_status($name) ne "0" && $name ni $tolerant} {
            bench::fail "ngspice $name exited with $job_status($name)"
        }
        lappend logs [bench::slurp [file join $bench::dir $name.log]]
    }
    return $logs
}

# Record one deck's exit status once its pipe closes
proc job_finished {channel name start} {
    global jobs_running job_status
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set job_status($name) 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set job_status($name) [lindex $code 2]
        } else {
            set job_status($name) $message
        }
    }
    puts "bench: $name took [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    incr jobs_running -1
}

# Fail on any error that ngspice reports in a log
proc check_log {name log} {
    foreach pattern {{Error} {error:} {Timestep too small} {singular matrix} {simulation\(s\) aborted} {no such vector}} {
        if {[regexp -nocase -line "^.*$pattern.*\$" $log line]} {
            bench::fail "ngspice $name: $line"
        }
    }
}

# Save only what the measures use. The charge is taken through each half of stage 2's p-side
# gate while its pull-up is on.
set probes "save clk vring tune xring.p1 vmring#branch vmshift#branch vmshiftdd#branch"
append probes " @n.xring.x2.xm2.nsg13_lv_nmos\[ids\] @n.xring.x2.xm3.nsg13_lv_pmos\[ids\]\n"
set charges "let pulling = v(xring.p1) lt v(vring) / 2\n"
append charges "let charge_n = @n.xring.x2.xm2.nsg13_lv_nmos\[ids\] * pulling\n"
append charges "let charge_p = @n.xring.x2.xm3.nsg13_lv_pmos\[ids\] * pulling\n"

# Hold the ring in its common-mode state for the operating point, with the first stage a little
# apart so that it starts at once. There it draws about twice its running current. From the
# all-equal state or from a running snapshot it draws too little, and vreg then recovers for
# microseconds, because the regulator slews slowly from light load.
set ring_nodes {xring.p1 xring.n1 xring.p2 xring.n2 xring.p3 xring.n3 outp outn}
proc start_state {} {
    global ring_nodes
    set text ".ic"
    foreach node $ring_nodes level {0.61 0.57 0.09 0.09 0.59 0.59 0.09 0.09} {
        append text " v($node)=$level"
    }
    return "$text\n"
}

# Name a temperature, with the empty one at 27 C
proc temp_name {temp} {
    return [expr {$temp eq "" ? 27 : $temp}]
}

# Solve the starting operating point at every temperature and tune that a deck starts from, as
# a transient of one step from the common-mode state. Its node voltages go into those decks as
# .nodeset lines, which take each transient's operating point from about 540 Newton iterations
# to about ten. They only guide Newton's method, so every deck still solves its own operating
# point. A nodeset from another tune does not converge, so each tune has its own.
# The operating points go straight to gmin stepping. At -40 C the drift loads' coupled nodes reach
# vss only through devices near their threshold, and a plain first Newton step there met a singular
# matrix or not depending on the order in which the netlist names its nodes.
proc solve_nodesets {cases} {
    global nodesets ring_nodes
    set names {}
    set decks {}
    dict for {temp levels} $cases {
        set text [deck_body "ring operating points at [temp_name $temp] C" [band_levels 0] [lindex $levels 0] $temp]
        append text [start_state]
        append text ".options noopiter\n"
        append text ".control\nsave vring\n"
        foreach tune $levels {
            append text "alter vloop dc = $tune\necho operating point at tune $tune\ntran 1p 1p\n"
        }
        append text ".endc\n.end\n"
        lappend names op_temp[temp_name $temp]
        lappend decks $text
    }
    foreach temp [dict keys $cases] name $names log [run_decks $names $decks] {
        check_log $name $log
        foreach tune [dict get $cases $temp] {
            if {![regexp "operating point at tune $tune\n.*?Initial Transient Solution\n(.*?)\nNo. of Data Rows" $log -> section]} {
                bench::fail "no operating point at [temp_name $temp] C and tune $tune V"
            }
            set lines {}
            foreach {- node value} [regexp -all -inline -line {^([a-z][a-z0-9_.]*)\s+(\S+)$} $section] {
                if {[string is double -strict $value] && $node ni $ring_nodes} {
                    lappend lines "+ v($node)=$value"
                }
            }
            if {[llength $lines] < 50} {
                bench::fail "the operating point at [temp_name $temp] C and tune $tune V gave only [llength $lines] node voltages"
            }
            set nodesets($temp,$tune) ".nodeset\n[join $lines \n]\n"
        }
    }
}

# Speed of each band against band 0 at typ and 0.80 V, which sizes the later points' runs only
# The estimate's band steps erred by up to 13% (band 4 to band 3), and its step from band 1 to band 0
# was 6% too large at 0.80 V, which cut band 0's run short at that tune at typ and fast, so that it ran
# again in a deck of its own. At 0.30 V each of these steps is as large or at most 0.1% smaller.
set band_speed {1.0 0.7959 0.6136 0.5246 0.3973 0.3548 0.3068 0.2810}

# Write a deck that runs its points one after another, each with a transient of its own. The
# first point runs for the estimate with a margin. Each later point runs for the previous point's
# measured period scaled by the ratio of the two bands' speeds, with 10% to spare.
proc sweep_deck {title points temp {stretch 1.0}} {
    global probes charges cycles skip nodesets band_speed
    lassign [lindex $points 0] band tune
    set text [deck_body $title [band_levels $band] $tune $temp]
    # Points at another temperature take start values solved at that temperature where there are
    # some. The 27 C values alone left the operating point at -40 C singular at times.
    if {[info exists nodesets($temp,$tune)]} {
        append text $nodesets($temp,$tune)
    } else {
        append text $nodesets(,$tune)
    }
    append text [start_state]
    append text ".control\n$probes"
    set index 0
    set periods [expr {$skip + $cycles + 0.3}]
    foreach point $points {
        lassign $point band tune
        set expected [expr {1e6 * [expected_mhz $band $tune]}]
        set tmax [expr {1.0 / (50.0 * $expected)}]
        if {$index == 0} {
            set tstop [format %.4g [expr {1.3 * $stretch * $periods / $expected}]]
        } else {
            foreach bit {0 1 2} level [band_levels $band] old [band_levels $last_band] {
                if {$level != $old} {
                    append text "alter vb$bit dc = $level\n"
                }
            }
            if {$tune != $last_tune} {
                append text "alter vloop dc = $tune\n"
            }
            set ratio [format %.4f [expr {[lindex $band_speed $band] / [lindex $band_speed $last_band]}]]
            append text "let stop$index = 1.1 * $periods / (freq[expr {$index - 1}] * $ratio) / 1e6\n"
            set tstop "\$&stop$index"
        }
        append text "tran [format %.3g [expr {$tmax / 2}]] $tstop 0 [format %.3g $tmax]\n"
        append text $charges
        append text [point_measures $index]
        set last_band $band
        set last_tune $tune
        incr index
    }
    append text ".endc\n.end\n"
    return $text
}

# Read the measures of one point from a sweep's log, or return nothing if any is missing
proc read_point {log index} {
    set values {}
    foreach name {freq iring vring tuned ishift ishiftdd qn qp} {
        if {![regexp -line "^\\s*$name$index\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            return {}
        }
        dict set values $name $value
    }
    return $values
}

# Run sweeps of points and store each point's measures in measured(band,tune,temp). When a band
# runs slower than the estimate said, as it can with a band bit that is wired wrong, its transient
# ends before the last edge, ngspice exits with 1, and every later point in that deck is lost.
# Those points then run again in a deck of their own, with a first transient 1.6 times longer
# in each round.
# The log up to the first lost point must be free of errors.
proc run_sweeps {sweeps} {
    global measured job_status
    set names {}
    set decks {}
    dict for {name sweep} $sweeps {
        lassign $sweep title points temp
        lappend names $name
        lappend decks [sweep_deck $title $points $temp]
    }
    set logs [run_decks $names $decks $names]
    for {set round 1} {$round <= 3} {incr round} {
        set again {}
        foreach name $names log $logs {
            lassign [dict get $sweeps $name] title points temp
            set index 0
            foreach point $points {
                set values [read_point $log $index]
                if {$values eq ""} {
                    break
                }
                lassign $point band tune
                set measured($band,$tune,$temp) $values
                incr index
            }
            if {$index == [llength $points]} {
                if {$job_status($name) ne "0"} {
                    bench::fail "ngspice $name exited with $job_status($name)"
                }
                check_log $name $log
                continue
            }
            if {$job_status($name) ni {0 1}} {
                bench::fail "ngspice $name exited with $job_status($name)"
            }
            set first_error [regexp -inline -indices -line {^.*Error.*$} $log]
            check_log $name [string range $log 0 [expr {$first_error eq "" ? "end" : [lindex $first_error 0 0] - 1}]]
            if {![regexp -line "^Error: measure\\s+t\[ab\]$index\\s.*out of interval" $log]} {
                bench::fail "ngspice $name: point $index has no measures"
            }
            puts "bench: $name ended before the last edge of point $index, running the rest again"
            dict set again ${name}_again$round [list "$title, again" [lrange $points $index end] $temp]
        }
        if {[dict size $again] == 0} {
            return
        }
        set sweeps $again
        set names [dict keys $again]
        set logs [run_decks $names [lmap name $names {
            lassign [dict get $again $name] title points temp
            sweep_deck $title $points $temp [expr {pow(1.6, $round)}]
        }] $names]
    }
    bench::fail "points still missing after three runs: [join [dict keys $again] {, }]"
}

# Start from the latched state: fastest band at the strong end, slowest band at both ends.
# Nothing seeds the differential mode on purpose: once the common-mode latch lets go, solver
# rounding starts it within a few ns, so a ring still latched at 40 ns holds a true DC state.
# Each start first runs for 20 ns and is judged over its last 10 ns. A ring that swings fully
# there has left the latched state within 40 ns, so only a start still latched at 20 ns runs
# again for the whole 40 ns and is judged over 30 to 40 ns.
set latch_cases {0 0.80 7 0.80 7 0.30}
proc latch_deck {band tune stop} {
    global nodesets
    set vreg_start 0.85
    set expected [expr {1e6 * [expected_mhz $band $tune]}]
    set tmax [expr {1.0 / (25.0 * $expected)}]
    set text [deck_body "ring band $band at tune $tune V from the latched state" [band_levels $band] $tune]
    append text $nodesets(,$tune)
    append text ".ic v(xring.p1)=0 v(xring.n1)=0 v(xring.p2)=$vreg_start v(xring.n2)=$vreg_start v(xring.p3)=0 v(xring.n3)=0 v(outp)=$vreg_start v(outn)=$vreg_start\n"
    append text ".control\nsave outp outn vring\n"
    append text "tran [format %.3g [expr {$tmax / 2}]] ${stop}n 0 [format %.3g $tmax]\n"
    append text "let difference = v(outp) - v(outn)\n"
    append text "meas tran swing pp difference from=[expr {$stop - 10}]n to=${stop}n\n"
    append text "meas tran vlatch avg v(vring) from=[expr {$stop - 10}]n to=${stop}n\n"
    append text ".endc\n.end\n"
    return $text
}

# Name a latched start's deck
proc latch_name {band tune stop} {
    return latch_band${band}_tune[string map {. p} $tune]_${stop}ns
}

# Solve the operating points at 27 C, and at typical also at -40 C for the cold drift points. The
# hot drift points start from the 27 C values, which took them half the time of values solved at
# 125 C.
set drift_temps {-40 125}
set drift_tunes {0.30 0.425 0.675 0.80}
set cases [dict create "" $tunes]
if {$corner eq "typ"} {
    dict set cases -40 $drift_tunes
}
solve_nodesets $cases

# Sweep every band at each tune, slowest band first
set sweeps {}
set sweep_bands [lsort -integer -decreasing $bands]
foreach tune $tunes {
    dict set sweeps tune[string map {. p} $tune] [list "ring bands 7 to 0 at tune $tune V" [lmap band $sweep_bands {list $band $tune}] ""]
}

# Sweep every band at the trim taps and the window's ends at -40 and 125 C, at typical only
if {$corner eq "typ"} {
    foreach temp $drift_temps {
        foreach tune $drift_tunes {
            dict set sweeps drift_temp${temp}_tune[string map {. p} $tune] [list "ring bands 7 to 0 at tune $tune V and $temp C" [lmap band $sweep_bands {list $band $tune}] $temp]
        }
    }
}
run_sweeps $sweeps

# Read each point
foreach band $bands {
    foreach tune $tunes {
        set values $measured($band,$tune,)
        set freq($band,$tune) [dict get $values freq]
        set iring($band,$tune) [dict get $values iring]
        set vring($band,$tune) [dict get $values vring]
        set ringtune($band,$tune) [dict get $values tuned]
        set shift($band,$tune) [expr {$vring($band,$tune) * [dict get $values ishift] + $vdd * [dict get $values ishiftdd]}]
        set qn [dict get $values qn]
        set qp [dict get $values qp]
        if {$qn + $qp <= 0} {
            bench::fail "band $band tune $tune V: no charge through the gate"
        }
        set share_n($band,$tune) [expr {100.0 * $qn / ($qn + $qp)}]
        set share_p($band,$tune) [expr {100.0 * $qp / ($qn + $qp)}]
        puts "bench: band $band tune $tune V (ring [format %.3f $ringtune($band,$tune)] V, vreg [format %.4f $vring($band,$tune)] V) runs at [format %.1f $freq($band,$tune)] MHz, gate shares n [format %.1f $share_n($band,$tune)]% p [format %.1f $share_p($band,$tune)]%"
    }
}

# Find band ends, local gains and their ratio
set low [lindex $tunes 0]
set high [lindex $tunes end]
set kvco_in_max ""
set kvco_in_min ""
set ratio_max ""
foreach band $bands {
    set points [lmap tune $tunes {set freq($band,$tune)}]
    set lo($band) [tcl::mathfunc::min {*}$points]
    set hi($band) [tcl::mathfunc::max {*}$points]
    set kvco($band) [expr {($freq($band,$high) - $freq($band,$low)) / ($high - $low)}]
    set gains [measure::local_gains $tunes $points]
    set inside [measure::gains_in_range $tunes $points 250.0 500.0]
    if {[llength $inside] == 2} {
        lassign $inside band_max band_min
        if {$kvco_in_max eq "" || $band_max > $kvco_in_max} {
            set kvco_in_max $band_max
        }
        if {$kvco_in_min eq "" || $band_min < $kvco_in_min} {
            set kvco_in_min $band_min
        }
    }
    set gain_lo [tcl::mathfunc::min {*}$gains]
    set gain_hi [tcl::mathfunc::max {*}$gains]
    if {$gain_lo <= 0} {
        bench::fail "band $band: frequency does not rise over the whole tune window"
    }
    set ratio($band) [expr {$gain_hi / $gain_lo}]
    set gainlist($band) $gains
    if {$ratio_max eq "" || $ratio($band) > $ratio_max} {
        set ratio_max $ratio($band)
    }
    puts "bench: band $band local gains [join [lmap gain $gains {format %.0f $gain}] { }] MHz/V, ratio [format %.2f $ratio($band)]"
}
if {$kvco_in_max eq ""} {
    bench::fail "no band's curve lies inside 250 to 500 MHz"
}
set f_min [tcl::mathfunc::min {*}[lmap band $bands {set lo($band)}]]
set f_max [tcl::mathfunc::max {*}[lmap band $bands {set hi($band)}]]

# Find the smallest share of either gate half at both ends of the window
set share_min ""
foreach band $bands {
    foreach tune [list $low $high] {
        foreach value [list $share_n($band,$tune) $share_p($band,$tune)] {
            if {$share_min eq "" || $value < $share_min} {
                set share_min $value
            }
        }
    }
}

# Overlap of each band with the next slower one, in percent of the faster band's lowest frequency
set overlap_min [measure::band_overlap [lmap band $bands {set lo($band)}] [lmap band $bands {set hi($band)}]]

# Pick the point nearest 500 MHz for power and supply resistance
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

# Step the ring's supply by 10 mV in series with the regulator to find its incremental
# resistance. The step is a measurement stimulus; the regulator still sets the operating point.
set expected [expr {1e6 * $freq($power_band,$power_tune)}]
set tmax [expr {1.0 / (50.0 * $expected)}]
set hold [expr {$supply_periods / $expected}]
set step_at [expr {6e-9 + 2 * $hold}]
set tstop [expr {$step_at + 3 * $hold}]
set text [deck_body "ring supply resistance" [band_levels $power_band] $power_tune]
append text $nodesets(,$power_tune)
append text [start_state]
set text [string map [list "vmring vreg vring 0\n" "vmring vreg vring pwl(0 0 [format %.4g $step_at] 0 [format %.4g [expr {$step_at + 1e-9}]] -0.01)\n"] $text]
append text ".control\nsave vring vmring#branch\n"
append text "tran [format %.3g [expr {$tmax / 2}]] [format %.4g $tstop] 0 [format %.3g $tmax]\n"
set before_from [expr {$step_at - $hold}]
set after_from [expr {$tstop - $hold}]
append text "meas tran i_before avg i(vmring) from=[format %.4g $before_from] to=[format %.4g $step_at]\n"
append text "meas tran v_before avg v(vring) from=[format %.4g $before_from] to=[format %.4g $step_at]\n"
append text "meas tran i_after avg i(vmring) from=[format %.4g $after_from] to=[format %.4g $tstop]\n"
append text "meas tran v_after avg v(vring) from=[format %.4g $after_from] to=[format %.4g $tstop]\n"
append text ".endc\n.end\n"
set supply_deck $text

# Measure the bank's switched units at 700 MHz, the top band's speed. The cell's admittance with
# one band bit on is taken against all bits off, so the difference is that bit's capacitors in
# series with their switches. vg sits at vss, which holds the drift shares off.
set q_freq 700e6
set text [bench::preamble "band bank admittance at 700 MHz"]
append text "vnode node 0 dc [format %.4g [expr {$vdd / 2.0}]] ac 1\n"
foreach bit {0 1 2} {
    append text "vb$bit b$bit 0 0\n"
}
append text "xbank node b0 b1 b2 0 0 band_bank\n"
append text ".control\n"
foreach state {off 0 1 2} {
    foreach bit {0 1 2} {
        append text "alter vb$bit dc = [expr {$state eq $bit ? $vdd : 0.0}]\n"
    }
    append text "ac lin 1 $q_freq $q_freq\n"
    append text "let yre_$state = real(-vnode#branch)\nlet yim_$state = imag(-vnode#branch)\n"
    append text "print yre_$state yim_$state\n"
}
append text ".endc\n.end\n"
set q_deck $text

# Run the supply step beside the short latched starts
set names [list supply bank_q]
set decks [list $supply_deck $q_deck]
foreach {band tune} $latch_cases {
    lappend names [latch_name $band $tune 20]
    lappend decks [latch_deck $band $tune 20]
}
set logs [dict create]
foreach name $names log [run_decks $names $decks] {
    check_log $name $log
    dict set logs $name $log
}

# Read the supply step
set log [dict get $logs supply]
set delta_v [expr {[bench::measure $log v_after] - [bench::measure $log v_before]}]
set delta_i [expr {[bench::measure $log i_after] - [bench::measure $log i_before]}]
if {$delta_i == 0} {
    bench::fail "the supply step moved no current"
}
set supply_resistance [expr {$delta_v / $delta_i}]
puts "bench: ring supply resistance [format %.0f $supply_resistance] Ohm from [format %.2f [expr {$delta_v * 1e3}]] mV and [format %.1f [expr {$delta_i * 1e6}]] uA"

# Read the bank's quality factor, the smallest of the three band bits
set log [dict get $logs bank_q]
set admittance_off [list [bench::measure $log yre_off] [bench::measure $log yim_off]]
set q_min ""
foreach bit {0 1 2} {
    set q [measure::switch_q $admittance_off [list [bench::measure $log yre_$bit] [bench::measure $log yim_$bit]]]
    puts "bench: band bit $bit switch Q [format %.2f $q] at [format %.0f [expr {$q_freq / 1e6}]] MHz"
    if {$q_min eq "" || $q < $q_min} {
        set q_min $q
    }
}

# Run the whole 40 ns for every start still latched at 20 ns
set names {}
set decks {}
foreach {band tune} $latch_cases {
    set log [dict get $logs [latch_name $band $tune 20]]
    if {[bench::measure $log swing] < [bench::measure $log vlatch]} {
        puts "bench: band $band tune $tune V still latched at 20 ns, running it for 40 ns"
        lappend names [latch_name $band $tune 40]
        lappend decks [latch_deck $band $tune 40]
    }
}
if {[llength $names] > 0} {
    foreach name $names log [run_decks $names $decks] {
        check_log $name $log
        dict set logs $name $log
    }
}

# Read the latched starts
set failures 0
foreach {band tune} $latch_cases {
    set stop 20
    if {[dict exists $logs [latch_name $band $tune 40]]} {
        set stop 40
    }
    set log [dict get $logs [latch_name $band $tune $stop]]
    set swing [bench::measure $log swing]
    set vlatch [bench::measure $log vlatch]
    if {$swing < $vlatch} {
        incr failures
        puts "bench: band $band tune $tune V still latched after 40 ns, swing [format %.3f $swing] V"
    } else {
        puts "bench: band $band tune $tune V left the latched state by $stop ns, swing [format %.3f $swing] V"
    }
}

# Read the drift: each point's change from -40 to 125 C at fixed tune, against 27 C
if {$corner eq "typ"} {
    set points {}
    set colds {}
    set hots {}
    set references {}
    foreach band $bands {
        foreach tune $drift_tunes {
            set cold [dict get $measured($band,$tune,-40) freq]
            set hot [dict get $measured($band,$tune,125) freq]
            lappend points [list $band $tune]
            lappend colds $cold
            lappend hots $hot
            lappend references $freq($band,$tune)
            puts "bench: band $band at $tune V runs at [format %.1f $cold] MHz at -40 C and [format %.1f $hot] MHz at 125 C, drift [format %.1f [expr {100.0 * ($hot - $cold) / $freq($band,$tune)}]]%"
        }
    }
    lassign [measure::largest_drift $colds $hots $references] drift_max where
    lassign [lindex $points $where] drift_band drift_tune
    puts "bench: largest drift [format %.1f $drift_max]% in band $drift_band at $drift_tune V"
}

# Write the band table
set table [open [file join $bench::dir band_table.txt] w]
puts $table "# corner $corner: band, frequency in MHz at loop tune [join $tunes { }] V, local gains in MHz/V"
foreach band $bands {
    puts $table "$band [join [lmap tune $tunes {format %.1f $freq($band,$tune)}] { }] [join [lmap gain $gainlist($band) {format %.0f $gain}] { }]"
}
close $table

# Print figures
bench::figure f_min_mhz $f_min
bench::figure f_max_mhz $f_max
bench::figure top_band_mhz $hi(0)
bench::figure overlap_min_pct $overlap_min
foreach band $bands {
    bench::figure band${band}_f_lo_mhz $lo($band)
    bench::figure band${band}_f_hi_mhz $hi($band)
    bench::figure band${band}_kvco_mhz_v $kvco($band)
    bench::figure band${band}_gain_ratio $ratio($band)
}
bench::figure kvco_max_mhz_v $kvco_in_max
bench::figure kvco_min_mhz_v $kvco_in_min
bench::figure gain_ratio_max $ratio_max
bench::figure gate_share_min_pct $share_min
bench::figure ring_power_uw [expr {$vring($power_band,$power_tune) * $iring($power_band,$power_tune) * 1e6}]
bench::figure ring_power_freq_mhz $freq($power_band,$power_tune)
bench::figure lvlsh_power_uw [expr {$shift($power_band,$power_tune) * 1e6}]
bench::figure supply_resistance_ohm $supply_resistance
bench::figure latch_start_failures $failures %d
bench::figure bank_q_min $q_min
if {$corner eq "typ"} {
    bench::figure drift_max_pct $drift_max
}
