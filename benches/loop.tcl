# Closed loop on transistors
set here [file dirname [file normalize [info script]]]
source [file join $here lib bench.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts loop_linear.tcl]

# Read N from the command line
set divide 10
if {[llength $argv] > 1} {
    bench::fail "usage: tclsh benches/loop.tcl ?N?"
}
if {[llength $argv] == 1} {
    set divide [lindex $argv 0]
}
if {![string is integer -strict $divide] || $divide < 5 || $divide > 10} {
    bench::fail "N must be a whole number from 5 to 10, not '$divide'"
}

bench::setup
set vdd [bench::vdd]
set half [expr {$vdd / 2.0}]
set vreg 0.85

# Pick the form of the run
# The settling run is the default. ABETRA_LOOP_FORM=lock asks for the two-run form, which a corner also
# falls back to where its settling run would pass most_cpu seconds.
set form settle
if {[info exists ::env(ABETRA_LOOP_FORM)]} {
    set form $::env(ABETRA_LOOP_FORM)
}
if {$form ni {lock settle}} {
    bench::fail "ABETRA_LOOP_FORM must be lock or settle, not '$form'"
}
puts "bench: N = $divide, $form form asked"

# Fit the model at this corner for the target, in the bands that the lock band is picked from
set fit_bands {}
set target_frequency [expr {$divide * 50e6}]
set fit_divide $divide
source [file join $here lib fit.tcl]
set ports [dict merge $ports [read_ports [file join $bench::root spice/abetra.sp]]]
if {abs($target_frequency - $divide * $fref) > 1.0} {
    bench::fail "the target [expr {$target_frequency / 1e6}] MHz is not N times the reference"
}

# Loop settings
set ftarget $target_frequency
set settle_error 2e-9
set lock_error 200e-12
set start_time 150e-9
set probe_periods 3
set freq_tolerance 0.02
set most_corrections 2
set window_cycles 10
set sign_cycles 5
set settle_band 100e-12
set model_cycles 110
set least_cycles 25
set extra_cycles 10
set most_cpu 1800
set reference_rise 100e-12

# Lock point and trim as calibration sets them
set band $step_band
set tune_lock [loop_linear::table_tune $table($band) $ftarget]
if {$tune_lock eq ""} {
    bench::fail "band $band does not reach [expr {$ftarget / 1e6}] MHz inside the tune window"
}
set kvco [loop_linear::table_slope $table($band) $tune_lock]
set calibration [calibration_trim $band $divide]
set trim [dict get $calibration trim]
bench::figure band $band %d
bench::figure tune_lock_v $tune_lock %.4f
bench::figure kvco_mhz_v [expr {$kvco / 1e6}] %.1f
bench::figure count_difference [dict get $calibration difference] %d
bench::figure trim $trim %d
bench::figure charge_trim $charge_trim %d
bench::figure vreg_v [dict get $regulator_state vreg] %.4f

# Find the pump's static error
# It is the phase error at which the pump's charge per cycle is zero.
if {[catch {loop_linear::static_error $charges} pump_static]} {
    bench::fail "pump charge: $pump_static"
}
bench::figure pump_static_ps [expr {$pump_static * 1e12}] %.1f

# Take each reference edge's phase error
# The last edge of a run may come before its feedback edge, so it is left out.
proc edge_errors {ref_edges fb_edges} {
    set times [lrange $ref_edges 0 end-1]
    return [list $times [measure::phase_errors $times $fb_edges]]
}

# Measure the step over the first count cycles
proc step_response {times errors count} {
    global settle_band window_cycles pump_static
    if {[llength $errors] < $count} {
        error "[llength $errors] reference cycles, not $count"
    }
    return [loop_linear::step_response [lrange $times 0 $count-1] [lrange $errors 0 $count-1] $settle_band \
        $window_cycles $pump_static]
}

# Whole loop: master, bias, tune broadcast and one tile
# The reference, its one clearing edge and the pump's enable are held off by a delay of 1 s, and the run
# sets them while it is paused.
proc loop_deck {title band trim tune start} {
    global tref divide vreg regulator_state vdd
    set deck [bench::preamble $title]
    foreach file {spice/ring.sp spice/div.sp spice/master.sp spice/slave.sp spice/broadcast_load.sp spice/abetra.sp} {
        append deck [bench::include $file]
    }
    append deck ".options method=trap\n"

    # Supply, reference and the controller's levels
    append deck "vdd vdd 0 {vdd}\n"
    set high [expr {$tref / 2.0 - 100e-12}]
    append deck "vref ref_source ref_clear pulse(0 {vdd} 1 100p 100p $high $tref)\n"
    append deck "vclear ref_clear 0 pulse(0 {vdd} 1 100p 100p 1n 2)\n"
    append deck "rref ref_source ref 50\n"
    append deck "ven cp_en_source 0 pulse(0 {vdd} 1 100p 100p 1 2)\n"
    append deck "ren cp_en_source cp_en 1k\n"
    set mapping [dict create ref ref preset 0 psel0 0 psel1 0 en vdd clk_en vdd cp_en cp_en fb fb tune tune \
        clk_tile clk_tile vdd vdd vss 0]
    foreach bit {0 1 2 3} {
        dict set mapping n$bit [expr {($divide >> $bit) & 1 ? "vdd" : "0"}]
    }
    foreach bit {0 1 2} {
        dict set mapping b$bit [expr {($band >> $bit) & 1 ? "vdd" : "0"}]
    }
    foreach bit {0 1 2 3 4 5} {
        dict set mapping trim$bit [expr {($trim >> $bit) & 1 ? "vdd" : "0"}]
    }
    append deck [instance xtop abetra $mapping]
    append deck "xtile_load clk_tile 0 cparasitic c=200f\n"

    # Start at the lock point with both rings running and their supplies up
    # The divider's dynamic nodes float at DC, so its start state is set too, without which Newton's
    # method finds no operating point for the loop.
    set initial ".ic v(tune)=$tune v(xtop.xmaster.xlpf.zero)=$tune"
    set guess ""
    foreach ring {xtop.xmaster xtop.xtile1} {
        append initial " v($ring.vreg)=[dict get $regulator_state vreg]"
        set amplifier ""
        dict for {node value} $regulator_state {
            if {$node ne "vreg"} {
                append amplifier " v($ring.xreg.$node)=$value"
            }
        }
        if {$start eq "hold"} {
            append initial $amplifier
        } else {
            append guess $amplifier
        }
        append initial " v($ring.xring.p1)=$vreg v($ring.xring.n1)=0 v($ring.xring.p2)=0 v($ring.xring.n2)=$vreg"
        append initial " v($ring.xring.p3)=$vreg v($ring.xring.n3)=0 v($ring.outp)=0 v($ring.outn)=$vreg"
    }

    # Start the divider at a count of 5 with its flag low, so its first edge comes some cycles in and a
    # reference edge can lead it
    set divider xtop.xmaster.xdiv
    foreach bit {0 1 2 3} {
        set level [expr {(5 >> $bit) & 1 ? $vdd : 0}]
        append initial " v($divider.xbit$bit.state)=$level v($divider.xbit$bit.eval)=$vdd"
    }
    append initial " v($divider.xdetect.state)=$vdd v($divider.xdetect.eval)=$vdd"
    append initial " v($divider.xout.state)=$vdd v($divider.xout.eval)=$vdd"

    # Clear both detector flags, whose keepers hold either state at DC
    set detector xtop.xmaster.xpfd
    append initial " v($detector.yu)=$vdd v($detector.qu)=0 v($detector.yd)=$vdd v($detector.qd)=0"
    append deck "$initial\n"
    if {$guess ne ""} {
        append deck ".nodeset$guess\n"
    }

    append deck ".save v(ref) v(fb) v(xtop.xmaster.clk) v(clk_tile) i(vdd) v(tune)\n"
    append deck ".end\n"
    return $deck
}

# Start ngspice on a deck in pipe mode, for a run that is steered while it is paused
# Its output is copied to the log through the event loop, so a deck started with launch ends on time
# beside it.
proc session_open {name deck} {
    set deckfile [write_deck $name $deck]
    puts "bench: ngspice $name, steered"
    set channel [open |[list ngspice -p $deckfile 2>@1] r+]
    set log [open [file join $bench::dir $name.log] w]
    fconfigure $channel -blocking 0 -buffering line -translation binary
    fconfigure $log -translation binary
    set ::session_text($name) ""
    set ::session_ended($name) 0
    fileevent $channel readable [list session_output $name $channel $log]
    return [list $name $channel [clock milliseconds]]
}

proc session_output {name channel log} {
    set text [read $channel]
    puts -nonewline $log $text
    append ::session_text($name) $text
    if {[eof $channel]} {
        fileevent $channel readable {}
        close $log
        set ::session_ended($name) 1
    }
    set ::session_changed $name
}

# Send one command and return its output, or fail where ngspice reports a problem
# Every command is followed by an echo of a marker, whose line tells that the command is done.
proc session_command {session command} {
    lassign $session name channel
    set ::session_text($name) ""
    puts $channel $command
    puts $channel "echo session_done"
    flush $channel
    while {![regexp -line -indices {^session_done\s*$} $::session_text($name) marker]} {
        if {$::session_ended($name)} {
            error "ngspice $name ended during '$command'"
        }
        vwait ::session_changed
    }
    set text [string range $::session_text($name) 0 [lindex $marker 0]-1]
    set problem [bench::log_problem $name $text]
    if {$problem ne ""} {
        error $problem
    }
    return $text
}

# Quit ngspice and wait for the end of its output
proc session_close {session} {
    lassign $session name channel start
    puts $channel quit
    flush $channel
    while {!$::session_ended($name)} {
        vwait ::session_changed
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        error "ngspice $name failed: $message"
    }
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

# Rising edges of the feedback and the master ring's clock up to a pause
proc paused_edges {session file} {
    global half
    session_command $session "wrdata $file v(fb) v(xtop.xmaster.clk)"
    set table [measure::read_table $file]
    set times [dict get $table time]
    return [list [measure::crossings $times [dict get $table v(fb)] $half rise] \
        [measure::crossings $times [dict get $table v(xtop.xmaster.clk)] $half rise] [lindex $times end]]
}

proc read_run {title} {
    return [measure::read_table [file join $bench::dir $title.txt]]
}

# Print the CPU seconds of the bench and the ngspice runs it has waited for
# The kernel counts them in clock ticks in the fields after the process's state.
proc print_bench_cpu {} {
    if {[catch {
        set channel [open /proc/self/stat r]
        set stat [read $channel]
        close $channel
        set ticks [exec getconf CLK_TCK]
    } message]} {
        bench::fail "no CPU time of the bench: $message"
    }
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    set total 0
    foreach index {11 12 13 14} {
        incr total [lindex $fields $index]
    }
    bench::figure bench_cpu_s [expr {double($total) / $ticks}] %.0f
}

# Read an ngspice statistic's last value
# A paused run prints each statistic more than once.
proc run_statistic {log name} {
    set values [regexp -all -inline -line "^$name = (\\S+)" $log]
    if {[llength $values] == 0} {
        bench::fail "no '$name' in the log"
    }
    return [lindex $values end]
}

# Run the whole loop open until just before the pump is enabled
# The run pauses twice. At the first pause, at start_time or just after a feedback edge that came too
# soon after it, one reference edge clears the detector's down flag, which the feedback edges have set
# with the reference off. The second pause comes just before the pump's enable, where the free-running
# frequency is read over the last three divider periods, whose ring cycles repeat a pattern of about
# 4 ps that a window of another length reads as up to 0.03% of frequency at slow. Either the start tune
# is then moved and the run started again, or the reference and the enable are set and the same run goes
# on as the closed loop. Hold the regulators' inner nodes at their running values for the operating
# point, and where Newton's method then fails, take those values as a guess only. The ring's drift loads
# are capacitors behind NMOS devices whose coupled nodes find their running level over the first 50 to
# 60 ns, and at typical the ring still moved by 0.04% from 66 to 86 ns, so the first pause comes at
# 150 ns and the loop starts near 170 ns.
proc loop_to_enable {title tune start} {
    global band trim start_time settle_error divide run_bound vdd
    set session [session_open $title [loop_deck $title $band $trim $tune $start]]
    if {[catch {
        foreach command {"set wr_singlescale" "set wr_vecnames" "option numdgt=12"} {
            session_command $session $command
        }
        session_command $session "stop when time > $start_time"
        session_command $session "tran 20p $run_bound 0 40p"
        lassign [paused_edges $session [file join $bench::dir ${title}_first.txt]] fb clock paused

        # Go on past a feedback edge that leaves no room for the clearing edge and the start error
        # Its divider period depends on the ring's speed, so at a target other than 500 MHz the next edge
        # can fall anywhere after the pause.
        set next [lock_start::next_feedback $fb $clock $divide]
        for {set wait 0} {$next < $paused + $settle_error + 3e-9} {incr wait} {
            if {$wait == 2} {
                error [format "the feedback edge at %.3f ns still comes too soon after the pause at %.3f ns" \
                    [expr {$next * 1e9}] [expr {$paused * 1e9}]]
            }
            session_command $session "delete all"
            session_command $session [format "stop when time > %.6g" [expr {$next + 0.5e-9}]]
            session_command $session resume
            lassign [paused_edges $session [file join $bench::dir ${title}_first.txt]] fb clock paused
            set next [lock_start::next_feedback $fb $clock $divide]
        }

        # Clear the down flag and pause again before the enable
        session_command $session [format {alter @vclear[pulse] = [ 0 %s %.6g 100p 100p 1n 2 ]} $vdd \
            [expr {$paused + 300e-12}]]
        session_command $session "delete all"
        session_command $session [format "stop when time > %.6g" [expr {$next - $settle_error - 1.5e-9}]]
        session_command $session resume
        lassign [paused_edges $session [file join $bench::dir ${title}_second.txt]] fb clock paused
        set usage [session_command $session "rusage all"]
    } message]} {
        catch {session_close $session}
        return [list $message]
    }
    return [list ok $session $fb $clock $paused $usage]
}

set start hold
set probes {}
set run_bound 2e-6

# Start from the gain-shape run's steady point
# The ramp tables run about 1.5% off the steady ring at typical, while the gain-shape run holds the
# lock band at a tune near the lock tune before its step, so one correction from there usually lands
# inside the tolerance.
set slope $kvco
if {$step_gain > 0} {
    set slope $step_gain
    set tune_start [expr {$step_tune + ($ftarget - $f_before) / $slope}]
} else {
    set tune_start $tune_lock
}
puts [format "bench: start tune %.4f V from %.2f MHz at %.3f V in the gain-shape run" $tune_start \
    [expr {$f_before / 1e6}] $step_tune]
for {set attempt 0} {$attempt <= $most_corrections} {incr attempt} {
    set title loop$attempt
    set result [loop_to_enable $title $tune_start $start]
    if {[lindex $result 0] ne "ok" && $attempt == 0} {
        puts "bench: no operating point with the regulators held, so they start from a guess"
        set start guess
        set result [loop_to_enable $title $tune_start $start]
    }
    lassign $result status session fb_edges master_edges paused usage
    if {$status ne "ok"} {
        bench::fail $status
    }
    # Read the frequency over the last three divider periods
    # One period of 20 ns read the same ring up to 0.01% apart at windows 4 ns apart, since each edge is
    # placed within about 2 ps, and 0.01% at the start moves the swing-back by about 20 ps.
    set last_freq [lock_start::ring_frequency $master_edges $divide]
    set probe_freq [lock_start::ring_frequency $master_edges [expr {$probe_periods * $divide}]]
    set offset [measure::freq_error_pct $probe_freq $ftarget]
    puts [format "bench: master ring at %.3f MHz with tune %.4f V, %+.4f%%, %+.4f%% over its last %d cycles" \
        [expr {$probe_freq / 1e6}] $tune_start $offset [measure::freq_error_pct $last_freq $ftarget] $divide]
    lappend probes $tune_start $probe_freq

    # Move the start tune onto the target frequency
    # The tolerance is tight because 0.02% of frequency error moves the feedback edge by 40 ps over ten
    # cycles, a fifth of the lock form's start error, which the sign check must see fall. The correction
    # takes the gain-shape run's slope, and once two runs exist, the measured one.
    if {abs($offset) < $freq_tolerance || $attempt == $most_corrections} {
        break
    }
    puts "bench: $title stopped at [format %.3f [expr {$paused * 1e9}]] ns after [session_close $session] s"
    if {[llength $probes] >= 4} {
        lassign [lrange $probes end-3 end] tune_a freq_a tune_b freq_b
        if {$tune_b != $tune_a && ($freq_b - $freq_a) / ($tune_b - $tune_a) > 0} {
            set slope [expr {($freq_b - $freq_a) / ($tune_b - $tune_a)}]
        }
    }
    set tune_start [expr {$tune_start + ($ftarget - $probe_freq) / $slope}]
}
bench::figure tune_start_v $tune_start %.4f
bench::figure probe_freq_error_pct $offset %.4f

# Read the open run's CPU rate
set open_cpu [run_statistic $usage {Transient analysis time}]
set cpu_rate [expr {$open_cpu / $paused}]
puts [format "bench: open run %.1f ns in %.0f s of CPU, %.2f s a simulated ns" [expr {$paused * 1e9}] $open_cpu \
    [expr {$cpu_rate * 1e-9}]]

# Model from the 2 ns step, which also sets the transistor run's length
# The reference crosses mid-supply at 5 ns, the first feedback edge comes 2 ns after it, and the pump is
# enabled 0.5 ns before that reference edge, as in the transistor run. The model's ring starts at the
# frequency that the master ring ran at before the enable, since 0.01% of frequency at the start moves
# the swing-back by about 20 ps. The transistor run waits for it.
set model_tune [loop_linear::table_tune $table($band) $probe_freq]
if {$model_tune eq ""} {
    bench::fail "band $band does not reach [expr {$probe_freq / 1e6}] MHz inside the tune window"
}
set model_edge 5e-9
set model_stop [expr {$model_edge + $model_cycles * $tref + 1e-9}]
set model_text [model_deck model_step $band $model_tune $trim [list 0 $divide] $model_stop \
    [expr {$model_edge + $settle_error}] [expr {$model_edge - 500e-12}] [expr {$model_edge - $reference_rise / 2.0}]]
run_decks [list [list model_step $model_text]]
bench::figure model_tune_v $model_tune %.5f

# Measure the model's own run
set data [measure::read_table [file join $bench::dir model_step.txt]]
set model_refs [measure::crossings [dict get $data time] [dict get $data refm] 0.5 rise]
set model_fbs [measure::crossings [dict get $data time] [dict get $data fbm] 0.5 rise]
if {[catch {edge_errors $model_refs $model_fbs} result]} {
    bench::fail "model phase step: $result"
}
lassign $result model_times model_errors
if {[catch {step_response $model_times $model_errors [llength $model_errors]} model_long]} {
    bench::fail "model phase step: $model_long"
}
puts [format "bench: model over %d cycles settles within %.0f ps of %.1f ps after %.0f ns, swings back to within 5%% of its farthest at %.0f ns" \
    [llength $model_errors] [expr {$settle_band * 1e12}] [expr {[dict get $model_long level] * 1e12}] \
    [expr {[dict get $model_long settle] * 1e9}] [expr {[dict get $model_long reach] * 1e9}]]

# Size the settling run
# The run holds the model's settling with a margin and then ten cycles, and also the model's swing-back
# to within 5% of its farthest with ten cycles after it, since the overshoot is read there. The swing-back
# is flat near its farthest point, so waiting for that point itself would add about 15 cycles.
set run_cycles [expr {max($least_cycles, int(ceil(1.3 * [dict get $model_long settle] / $tref)) + $window_cycles + 3,
    int(ceil([dict get $model_long reach] / $tref)) + $window_cycles)}]
set most_cycles [expr {int(($most_cpu - $open_cpu) / ($cpu_rate * $tref))}]
set estimate [expr {$open_cpu + $cpu_rate * ($run_cycles * $tref + 1e-9)}]
bench::figure loop_cpu_estimate_s $estimate %.0f
if {$form eq "settle" && $run_cycles > $most_cycles} {
    puts [format "bench: the settling run of %d cycles would take about %.0f s of CPU, over %d s, so this corner keeps the lock form" \
        $run_cycles $estimate $most_cpu]
    set form lock
}
if {$form eq "lock"} {
    set run_cycles $window_cycles
    set start_error $lock_error
} else {
    set start_error $settle_error
}
bench::figure settle_form [expr {$form eq "settle"}] %d
puts "bench: the transistor loop runs $run_cycles reference cycles in the $form form"

# Set the reference so that its mid-supply crossing leads the next feedback edge by the start error, and
# enable the pump just before it
# The pulse crosses mid-supply half its rise after its start.
if {[catch {lock_start::next_feedback $fb_edges $master_edges $divide} next]} {
    bench::fail "start edge: $next"
}
set start_edge [expr {$next - $start_error}]
set ref_delay [expr {fmod($start_edge - $reference_rise / 2.0, $tref)}]
set enable_delay [expr {$start_edge - 500e-12}]
if {$enable_delay <= $paused || $start_edge - $paused > 5e-9} {
    bench::fail [format "the pause at %.3f ns does not lie just before the pump's enable at %.3f ns" \
        [expr {$paused * 1e9}] [expr {$enable_delay * 1e9}]]
}
puts "bench: pump enabled at [format %.3f [expr {$enable_delay * 1e9}]] ns"

# Read the closed run so far
proc read_closed {stop} {
    global half start_edge
    set run [measure::read_table [file join $bench::dir loop.txt]]
    set times [dict get $run time]
    set refs [measure::window [measure::crossings $times [dict get $run v(ref)] $half rise] \
        [expr {$start_edge - 1e-9}] $stop]
    set fbs [measure::crossings $times [dict get $run v(fb)] $half rise]
    return [list $run $times $refs $fbs]
}

# Run the closed loop on from the pause
# A transistor loop that has not settled before its last ten cycles runs on by extra_cycles, as long as
# the CPU bound allows.
set stop [expr {$start_edge + $run_cycles * $tref + 1e-9}]
set high [expr {$tref / 2.0 - 100e-12}]
set vectors "v(ref) v(fb) v(xtop.xmaster.clk) v(clk_tile) i(vdd) v(tune)"
if {[catch {
    session_command $session [format {alter @vref[pulse] = [ 0 %s %.9g 100p 100p %.9g %.9g ]} $vdd $ref_delay \
        $high $tref]
    session_command $session [format {alter @ven[pulse] = [ 0 %s %.9g 100p 100p 1 2 ]} $vdd $enable_delay]
    while 1 {
        session_command $session "delete all"
        session_command $session [format "stop when time > %.9g" $stop]
        session_command $session resume
        session_command $session "wrdata [file join $bench::dir loop.txt] $vectors"
        if {$form eq "lock"} {
            break
        }
        lassign [read_closed $stop] run times ref_edges fb_edges
        lassign [edge_errors $ref_edges $fb_edges] transistor_times transistor_errors
        if {![catch {step_response $transistor_times $transistor_errors $run_cycles} transistor]} {
            break
        }
        if {$run_cycles + $extra_cycles > $most_cycles} {
            error "transistor loop after $run_cycles cycles: $transistor"
        }
        puts "bench: the transistor loop has not settled after $run_cycles cycles ($transistor), so it runs on"
        incr run_cycles $extra_cycles
        set stop [expr {$start_edge + $run_cycles * $tref + 1e-9}]
    }
    session_command $session "rusage all"
    session_command $session "print length(time)"
    set seconds [session_close $session]
} message]} {
    bench::fail "closed loop: $message"
}
set log [bench::slurp [file join $bench::dir $title.log]]
set problem [bench::log_problem $title $log]
if {$problem ne ""} {
    bench::fail $problem
}
puts "bench: $title took [format %.1f $seconds] s"
lassign [read_closed $stop] run times ref_edges fb_edges
set master_edges [measure::crossings $times [dict get $run v(xtop.xmaster.clk)] $half rise]
set tile_edges [measure::crossings $times [dict get $run v(clk_tile)] $half rise]
if {[catch {edge_errors $ref_edges $fb_edges} result]} {
    bench::fail "closed loop: $result"
}
lassign $result transistor_times transistor_errors
if {[llength $transistor_errors] != $run_cycles} {
    bench::fail "[llength $transistor_errors] reference edges in the closed run, not $run_cycles"
}
set seconds [run_statistic $log {Total analysis time \(seconds\)}]
set points [run_statistic $log {Accepted timepoints}]

# Take the lock figures from the last ten cycles
set window_errors [lrange $transistor_errors end-[expr {$window_cycles - 1}] end]
set window_start [lindex $ref_edges end-$window_cycles]
set window_end [lindex $ref_edges end]
set phase_error [measure::worst_abs $window_errors]
set static_phase [measure::mean $window_errors]
set master_freq [measure::frequency [measure::window $master_edges $window_start $window_end]]
set tile_freq [measure::frequency [measure::window $tile_edges $window_start $window_end]]
set power [measure::power $times [dict get $run i(vdd)] $vdd $window_start $window_end]

# Count the feedback edges of the last ten cycles, and check the correction's sign over the first cycles
# Take the tune in the quiet nanosecond before the reference edge that ends the checked cycles, where C2
# has settled onto C1. A mean over the whole cycle holds R1's drop during that cycle's pulse, which
# follows the last error against the pump's own offset, not the correction stored since the start.
set count_error [measure::count_error $fb_edges [expr {$window_start - $tref / 2.0}] \
    [expr {$window_start + ($window_cycles - 0.5) * $tref}] $window_cycles]
set checked [expr {$form eq "lock" ? $window_cycles : $sign_cycles}]
set check_end [lindex $ref_edges $checked]
set tune_before [measure::sample_mean $times [dict get $run v(tune)] [expr {$enable_delay - 1e-9}] $enable_delay]
set tune_after [measure::sample_mean $times [dict get $run v(tune)] [expr {$check_end - 1.5e-9}] \
    [expr {$check_end - 0.5e-9}]]
set sign_errors [measure::correction_sign_errors [lrange $transistor_errors 0 $checked-1] $tune_before \
    $tune_after $kvco]
puts [format "bench: phase error %.0f ps at the first edge, %.0f ps at edge %d, tune moved %.2f mV by then" \
    [expr {[lindex $transistor_errors 0] * 1e12}] [expr {[lindex $transistor_errors $checked-1] * 1e12}] \
    $checked [expr {($tune_after - $tune_before) * 1e3}]]

bench::figure regulator_start_held [expr {$start eq "hold"}] %d
bench::figure phase_error_ps [expr {abs($phase_error) * 1e12}] %.1f
bench::figure freq_error_pct [expr {abs([measure::freq_error_pct $master_freq $ftarget])}] %.4f
bench::figure static_phase_ps [expr {abs($static_phase) * 1e12}] %.1f
bench::figure slave_error_pct [measure::freq_error_pct $tile_freq $master_freq] %.4f
bench::figure power_mw [expr {$power * 1e3}] %.3f
bench::figure start_error_ps [expr {[lindex $transistor_errors 0] * 1e12}] %.0f
bench::figure tune_change_mv [expr {($tune_after - $tune_before) * 1e3}] %.3f
bench::figure count_error $count_error %d
bench::figure correction_sign_errors $sign_errors %d
bench::figure loop_cpu_s $seconds %.0f
bench::figure points_per_cycle [expr {$points * $tref / $divide / $stop}] %.0f
bench::figure model_settle_long_ns [expr {[dict get $model_long settle] * 1e9}] %.0f
bench::figure model_overshoot_long_ps [expr {[dict get $model_long overshoot] * 1e12}] %.1f
if {$form eq "lock"} {
    bench::figure end_error_ps [expr {[lindex $transistor_errors end] * 1e12}] %.0f
    puts "bench: lock form, so the model is not compared with the transistors"
    print_bench_cpu
    return
}

# Compare settling and overshoot with the model over the same cycles
if {[catch {step_response $model_times $model_errors $run_cycles} model]} {
    bench::fail "model over $run_cycles cycles: $model"
}
foreach {name scale unit} {first 1e12 ps level 1e12 ps settle 1e9 ns overshoot 1e12 ps swing 1e12 ps extreme 1e9 ns} {
    puts [format "bench: %-9s transistors %8.1f %s, model %8.1f %s" $name \
        [expr {[dict get $transistor $name] * $scale}] $unit [expr {[dict get $model $name] * $scale}] $unit]
}
bench::figure settle_ns [expr {[dict get $transistor settle] * 1e9}] %.0f
bench::figure overshoot_ps [expr {[dict get $transistor overshoot] * 1e12}] %.1f
bench::figure settled_level_ps [expr {[dict get $transistor level] * 1e12}] %.1f
bench::figure swing_ps [expr {[dict get $transistor swing] * 1e12}] %.1f
bench::figure model_settle_ns [expr {[dict get $model settle] * 1e9}] %.0f
bench::figure model_overshoot_ps [expr {[dict get $model overshoot] * 1e12}] %.1f
bench::figure model_level_ps [expr {[dict get $model level] * 1e12}] %.1f
bench::figure model_swing_ps [expr {[dict get $model swing] * 1e12}] %.1f
foreach name {settle overshoot} {
    set measured [dict get $transistor $name]
    if {$measured <= 0} {
        puts "bench: the transistor loop's $name is not above zero, so the model cannot be compared with it"
        continue
    }
    bench::figure ${name}_error_pct [expr {100.0 * abs([dict get $model $name] - $measured) / $measured}] %.1f
}
print_bench_cpu
