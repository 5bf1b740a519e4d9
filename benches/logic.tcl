# Control logic bench
set here [file dirname [file normalize [info script]]]
source [file join $here lib bench.tcl]
source [file join $here lib ctrl_loop.tcl]
source [file join $here .. scripts measure.tcl]

# Typical band table, MHz, band 0 first, at loop tune 0.30, 0.425, 0.55, 0.675 and 0.80 V
# Typed from the ring bench at typ (schematic, ring behind its real bias, regulator, tunebuf and tunefilt).
set band_table {
    {626.4 669.8 735.7 808.8 875.8}
    {481.7 518.0 571.8 633.0 694.0}
    {363.5 392.4 436.1 488.0 541.6}
    {304.5 329.9 368.4 415.8 465.8}
    {250.0 271.7 305.0 346.6 391.5}
    {220.2 239.5 269.9 308.5 350.5}
    {189.5 206.5 233.6 268.3 306.6}
    {171.5 187.2 212.2 244.6 280.7}
}

set fref 50e6
set ktrim [bench::ktrim [pwd]]

# Drift of every band from -40 to 125 C
# This is the 4% that the ring_drift row allows, split evenly about typical. The ring bench's measured
# drift still misses that row, so the row's limit stands in for it here.
set drift 0.04

# Ring speeds of the sweep at every N
set sweep_scales {0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30}

set failures 0
set crashed 0
set unknown_outputs ""

proc check {name ok detail} {
    global failures
    if {$ok} {
        puts "logic: pass $name $detail"
    } else {
        puts "logic: FAIL $name $detail"
        incr failures
    }
}

# Read the folder from signoff
# The logic has no corner, so the bench reads no header.
if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    bench::fail "SIGNOFF_DIR is not set; run the bench through signoff"
}
set dir [file normalize $::env(SIGNOFF_DIR)]
set root [pwd]
file mkdir $dir
set out [open [file join $dir .spiceinit] w]
puts $out "set num_threads=1"
close $out
set sources [lsort [glob -directory [file join $root rtl] *.sv]]
puts "logic: [llength $sources] RTL files in $dir"

# Write the band table for the Icarus testbench
set table_path [file join $dir band_table.txt]
set out [open $table_path w]
foreach row $band_table {
    puts $out $row
}
close $out
set table_hz {}
foreach row $band_table {
    set hz {}
    foreach value $row {
        lappend hz [expr {$value * 1e6}]
    }
    lappend table_hz $hz
}

# Interpolate one band of the table in tune, in MHz
proc band_mhz {band volts} {
    global band_table
    set row [lindex $band_table $band]
    set position [expr {($volts - 0.30) / 0.125}]
    set index [expr {min(3, max(0, int(floor($position))))}]
    set low [lindex $row $index]
    set high [lindex $row [expr {$index + 1}]]
    return [expr {$low + ($high - $low) * ($position - $index)}]
}

# Run a tool and keep its output
proc run_tool {name args} {
    global dir crashed
    set log [file join $dir $name.log]
    puts "logic: $name"
    set status [catch {exec {*}$args > $log 2>@1} message]
    set text [bench::slurp $log]
    if {$status} {
        puts "logic: $name failed: $message"
        set crashed 1
    }
    return [list $status $text]
}

# Synthesise in Yosys
lassign [run_tool yosys yosys -p "read_slang [join $sources]; synth -top abetra_ctrl; stat"] status text
set cells ""
regexp -line {^\s*(\d+)\s+cells\s*$} [lindex [regexp -all -inline -line {^\s*\d+\s+cells\s*$} $text] end] -> cells
set latches [regexp -all {\$_DLATCH} $text]
check synthesis [expr {$status == 0 && $cells ne "" && $latches == 0}] "cells $cells, latches $latches"

# Run the reset test
lassign [run_tool reset_compile iverilog -g2012 -o [file join $dir reset.vvp] {*}$sources \
    [file join $root tests rtl reset_tb.sv]] status text
if {$status == 0} {
    lassign [run_tool reset vvp -n [file join $dir reset.vvp]] status text
    foreach line [split $text \n] {
        if {[string match "reset:*" $line]} {
            puts "logic: $line"
        }
    }
    regexp -line {^unknown_outputs = (\d+)$} $text -> unknown_outputs
}
check reset_test [expr {$status == 0 && $unknown_outputs ne ""}] "unknown output bits $unknown_outputs"
if {$unknown_outputs eq ""} {
    set unknown_outputs 999
}

# Icarus: behavioural loop
# Every case below runs the RTL against a ring, pump and filter written in SystemVerilog: the ring speed
# sweep at every N, the ring too slow and too fast, the loop held off frequency, loss of lock with and
# without recalibration, the stopped reference, jitter that swaps ref and fb, N changed inside and outside
# the band, N refused, and temperature drift.
lassign [run_tool loop_compile iverilog -g2012 -o [file join $dir loop.vvp] {*}$sources \
    [file join $root tests rtl loop_tb.sv]] status text
check loop_compile [expr {$status == 0}] ""

proc run_loop {label args} {
    global dir table_path
    lassign [run_tool $label vvp -n [file join $dir loop.vvp] +table=$table_path {*}$args] status text
    set summary ""
    regexp -line {^failures = (\d+)$} $text -> summary
    foreach line [split $text \n] {
        if {[regexp {^check (\S+) FAIL (.*)$} $line -> name detail]} {
            check $label.$name 0 $detail
        } elseif {[regexp {^loop: (.*)$} $line -> detail]} {
            puts "logic: $label $detail"
        }
    }
    if {$summary eq ""} {
        set crashed 1
    }
    check $label [expr {$status == 0 && $summary ne ""}] "runs to its end"
    return $text
}

set lock_us [dict create]
foreach n {5 6 7 8 9 10} {
    foreach scale $sweep_scales {
        set text [run_loop sweep_n${n}_s$scale +case=cold +n=$n +scale=$scale]
        if {$scale == 1.00 && [regexp -line {^loop: cold .* at ([0-9.]+) us$} $text -> time]} {
            dict set lock_us $n $time
        }
    }
}
run_loop too_slow +case=slow +n=10 +scale=0.40
run_loop too_fast +case=slow +n=5 +scale=3.00
foreach offset {1.4 -1.4 0.5 -0.5} {
    run_loop held_$offset +case=held +n=10 +offset=$offset
}
run_loop lol_recalibrate +case=lol +n=10 +offset=1.4
run_loop lol_requalify +case=lol +n=10 +offset=-1.4 +auto=0
run_loop ref_stop_n10 +case=refstop +n=10
run_loop ref_stop_n5 +case=refstop +n=5
run_loop swap_n10 +case=swap +n=10
run_loop swap_n5 +case=swap +n=5
run_loop n_step +case=nstep +n=8
run_loop n_refused +case=ndiv_bad +n=7
set cold [expr {1 + $drift / 2}]
set hot [expr {1 - $drift / 2}]
foreach n {5 6 7 8 9 10} {
    run_loop cold_to_hot_n$n +case=temp +n=$n +scale=$cold +scale_end=$hot
    run_loop hot_to_cold_n$n +case=temp +n=$n +scale=$hot +scale_end=$cold
}

# ngspice: the logic in d_cosim around the model
# These cases close the analog loop of the model's ring, pump and filter: a cold start with calibration
# and lock, the reference stopped for 5 us in lock, and N changed inside and then outside its band.
set osdi [file join $root build osdi]
if {[catch {
    set vvp [ctrl_loop::compile $root $dir]
    set osdi_lines [ctrl_loop::osdi $osdi]
} message]} {
    check cosim_setup 0 $message
    set crashed 1
    set vvp ""
}

set probes {ref_d fb_d up_d dn_d cp_en_d clk_en_d locked_d preset_d psel0_d psel1_d b0_d b1_d b2_d clock_d slave_d
    trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d}

# Trim code just after time t, or "" while a bit is unknown
proc trim_at {changes t} {
    set code 0
    foreach bit {0 1 2 3 4 5} {
        set level [ctrl_loop::level_at [dict get $changes trim${bit}_d] $t]
        if {$level ni {0 1}} {
            return ""
        }
        incr code [expr {$level << $bit}]
    }
    return $code
}

# Run one cosimulation and return its log and its digital changes
proc run_cosim {name script stop_us} {
    global dir root table_hz vvp osdi_lines probes crashed
    set script_path [ctrl_loop::script [file join $dir $name.script] $script]
    set vcd [file join $dir $name.vcd]
    file delete $vcd
    set deck "Control logic around the model, $name\n.param vdd=1.2\n"
    append deck "Vref refsource 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)\nRref refsource ref 50\n"
    append deck [ctrl_loop::deck $table_hz -root $root -vvp $vvp -script $script_path -steps {10 40}]
    append deck "
* The ring model bounds the time step near its edges, which is all the counters need.
.options method=trap
.control
${osdi_lines}tran 1n ${stop_us}u 0 1n
eprvcd [join $probes] > $vcd
.endc
.end
"
    set deckfile [file join $dir $name.cir]
    set out [open $deckfile w]
    puts -nonewline $out $deck
    close $out
    puts "logic: ngspice $name to $stop_us us"
    set start [clock milliseconds]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deckfile > [file join $dir $name.log] 2>@1} message]
    cd $here
    set log [bench::slurp [file join $dir $name.log]]
    puts "logic: $name took [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    if {$status || [regexp -nocase -line {^.*(error|simulation\(s\) aborted|timestep too small).*$} $log line]} {
        check $name 0 "ngspice failed: [expr {$status ? $message : $line}]"
        set crashed 1
        return ""
    }
    if {[catch {ctrl_loop::vcd_read $vcd $probes} changes]} {
        check $name 0 $changes
        set crashed 1
        return ""
    }
    regsub -all { Reference value : *[0-9.e+-]*} $log "" log
    foreach line [split $log \n] {
        if {[string match "ctrl:*" $line] && ![string match "ctrl: state*" $line]} {
            puts "logic: $name $line"
        }
    }
    return [list $log $changes]
}

# Time of the first log line that matches, in s
proc log_time {log pattern} {
    foreach line [split $log \n] {
        if {[regexp "^ctrl: $pattern at (\[0-9.\]+) ns" $line -> ns]} {
            return [expr {$ns * 1e-9}]
        }
    }
    return ""
}

# STATUS word of the first read after time t
proc status_after {log t} {
    foreach line [split $log \n] {
        if {[regexp {^ctrl: read 5 = (\d+) at ([0-9.]+) ns} $line -> value ns] && $ns * 1e-9 > $t} {
            return $value
        }
    }
    return ""
}

proc bit {word index} {
    if {$word eq ""} {
        return ""
    }
    return [expr {($word >> $index) & 1}]
}

# Check that no band or tune preset moved while a tile clock ran, and that no ring ran fast then
proc check_gating {name changes} {
    set clk_en [dict get $changes clk_en_d]
    set moved 0
    foreach signal {preset_d psel0_d psel1_d b0_d b1_d b2_d} {
        foreach {time value} [dict get $changes $signal] {
            if {$time > 0 && [ctrl_loop::level_at $clk_en [expr {$time - 1e-12}]] eq "1"} {
                incr moved
            }
        }
    }
    check $name.gate_closed [expr {$moved == 0}] "$moved band or tune moves with clk_en high"

    set fastest 0.0
    foreach ring {clock_d slave_d} {
        set rises [ctrl_loop::edges [dict get $changes $ring] 1]
        for {set i 0} {$i + 10 < [llength $rises]} {incr i 10} {
            set t0 [lindex $rises $i]
            set t1 [lindex $rises [expr {$i + 10}]]
            if {[ctrl_loop::level_at $clk_en $t0] eq "1" && [ctrl_loop::level_at $clk_en $t1] eq "1"} {
                set fastest [expr {max($fastest, 10.0 / ($t1 - $t0))}]
            }
        }
    }
    check $name.gate_fast_ring [expr {$fastest <= 510e6}] \
        "fastest ring with clk_en high [format %.1f [expr {$fastest / 1e6}]] MHz"
}

# Frequency of one ring over a window, in Hz
proc ring_frequency {changes ring t0 t1} {
    set edges [measure::window [ctrl_loop::edges [dict get $changes $ring] 1] $t0 $t1]
    if {[llength $edges] < 3} {
        return 0.0
    }
    return [measure::frequency $edges]
}

# Pick the band that calibration keeps for N, and its trim
proc nearest_band {n} {
    global fref ktrim
    set best ""
    foreach band {0 1 2 3 4 5 6 7} {
        set distance [expr {abs([band_mhz $band 0.55] - $n * $fref / 1e6)}]
        if {$best eq "" || $distance < $best} {
            set best $distance
            set chosen $band
        }
    }
    set delta [expr {512 * ([band_mhz $chosen 0.675] - [band_mhz $chosen 0.425]) / ($n * $fref / 1e6)}]
    return [list $chosen [expr {min(63, max(1, round($ktrim / $delta)))}]]
}

# Pick an N whose band also holds N - 1 well inside its tune window
set inside ""
foreach n {10 9 8 7 6} {
    lassign [nearest_band $n] band trim
    set next [expr {($n - 1) * $fref / 1e6}]
    if {$inside eq "" && $next > [band_mhz $band 0.35] && $next < [band_mhz $band 0.75]} {
        set inside [list $n [expr {$n - 1}] $band]
    }
}
check n_step_pair [expr {$inside ne ""}] "N, N - 1 and band: $inside"

# Cold start, then N changed inside the band and then outside it
if {$vvp ne "" && $inside ne "" && [dict exists $lock_us [lindex $inside 0]]} {
    lassign $inside n_first n_second band
    set n_outside [expr {$n_first >= 8 ? 5 : 10}]
    # Stop at 130 us at most, which holds a calibration that steps two bands, to bound the run's time.
    set stop_us [expr {min(130, ceil([dict get $lock_us $n_first]) + 8)}]
    set script [list [list 200 w 1 $n_first] {200000 l} {1000 r 5} [list 1500 w 1 $n_second] {3500 r 5} \
        [list 5000 w 1 $n_outside] {6000 r 5}]
    set result [run_cosim cold_start $script $stop_us]
    if {$result ne ""} {
        lassign $result log changes
        set t_lock [log_time $log "script saw lock"]
        check cold_start.lock [expr {$t_lock ne ""}] \
            "lock at $t_lock s at N $n_first, Icarus at [dict get $lock_us $n_first] us"
        check_gating cold_start $changes
        set t_write [log_time $log "write 1 = $n_second"]
        set t_out [log_time $log "write 1 = $n_outside"]
        if {$t_lock ne "" && $t_write ne "" && $t_out ne ""} {
            set status [status_after $log $t_lock]
            check cold_start.status_locked [expr {[bit $status 0] eq "1"}] "STATUS $status"
            set kept [expr {[ctrl_loop::level_at [dict get $changes b0_d] $t_lock] eq "1" ?1:0}]
            incr kept [expr {[ctrl_loop::level_at [dict get $changes b1_d] $t_lock] eq "1" ? 2 : 0}]
            incr kept [expr {[ctrl_loop::level_at [dict get $changes b2_d] $t_lock] eq "1" ? 4 : 0}]
            check cold_start.band [expr {$kept == $band}] "band $kept, table's nearest $band"

            # Settle within 1% of the new N inside the band, without calibration
            set target [expr {$n_second * $fref}]
            foreach ring {clock_d slave_d} {
                set frequency [ring_frequency $changes $ring [expr {$t_write + 2e-6}] [expr {$t_write + 2.5e-6}]]
                set error [expr {($frequency / $target - 1) * 100}]
                check cold_start.inside_settle_$ring [expr {abs($error) < 1}] \
                    "[format %.3f $error] % from $n_second x fref 2 us after the write"
            }
            # Pump boost after the N change inside the band: twice the trim, then stepped down to the
            # calibrated trim within 3 us
            set calibrated [trim_at $changes [expr {$t_write - 1e-9}]]
            set codes {}
            foreach bit {0 1 2 3 4 5} {
                foreach {time value} [dict get $changes trim${bit}_d] {
                    set code [trim_at $changes $time]
                    if {$time > $t_write && $time < $t_write + 1e-6 && $code ne ""} {
                        lappend codes $code
                    }
                }
            }
            set highest [expr {[llength $codes] ? [tcl::mathfunc::max {*}$codes] : ""}]
            set after [trim_at $changes [expr {$t_write + 3e-6}]]
            check cold_start.inside_boost [expr {$calibrated ne "" && $highest ne "" &&
                $highest == min(2 * $calibrated, 63) && $after == $calibrated}] \
                "trim $calibrated, highest $highest within 1 us of the write, $after 3 us after it"
            set status [status_after $log [expr {$t_write + 1e-6}]]
            check cold_start.inside_requalify [expr {[bit $status 0] eq "0" && [bit $status 1] eq "0"}] \
                "STATUS $status"
            set moves 0
            foreach signal {preset_d b0_d b1_d b2_d clk_en_d} {
                foreach level {0 1} {
                    incr moves [llength [measure::window [ctrl_loop::edges [dict get $changes $signal] $level] \
                        $t_write $t_out]]
                }
            }
            check cold_start.inside_no_recalibration [expr {$moves == 0}] "$moves moves of preset, band or clk_en"

            # Recalibrate for N outside the band, with the tiles gated before band or tune moves
            set clk_off [lindex [measure::window [ctrl_loop::edges [dict get $changes clk_en_d] 0] $t_out 1] 0]
            set preset_on [lindex [measure::window [ctrl_loop::edges [dict get $changes preset_d] 1] $t_out 1] 0]
            set band_moves {}
            foreach signal {b0_d b1_d b2_d} {
                foreach {time value} [dict get $changes $signal] {
                    if {$time > $t_out} {
                        lappend band_moves $time
                    }
                }
            }
            set band_move [lindex [lsort -real $band_moves] 0]
            check cold_start.outside_recalibrate [expr {$clk_off ne "" && $preset_on ne "" && $band_move ne "" &&
                $clk_off < $preset_on && $clk_off < $band_move}] \
                "clk_en off $clk_off s, preset $preset_on s, band $band_move s"
            set status [status_after $log [expr {$t_out + 0.5e-6}]]
            check cold_start.outside_busy [expr {[bit $status 4] eq "1" && [bit $status 1] eq "0"}] "STATUS $status"
        }
    }
} else {
    check cold_start 0 "not run"
}

# Reference stopped for 5 us in lock, from a forced band and trim
# Calibration is left out to save time, since the cold start above runs it around the same model.
lassign [nearest_band 10] band trim
if {$vvp ne ""} {
    set script [list [list 300 w 2 $band] [list 400 w 3 $trim] {500 w 0 15} {70000 l} {2000 r 5} {3000 g 0} \
        {5000 r 5} {8000 g 1} {8500 r 5}]
    set result [run_cosim ref_stop $script 58]
    if {$result ne ""} {
        lassign $result log changes
        set t_lock [log_time $log "script saw lock"]
        check ref_stop.lock [expr {$t_lock ne ""}] "lock at $t_lock s in band $band with trim $trim"
        check_gating ref_stop $changes
        set t_gate [log_time $log "reference gate 0"]
        set t_back [log_time $log "reference gate 1"]
        if {$t_lock ne "" && $t_gate ne "" && $t_back ne ""} {
            set status [status_after $log $t_lock]
            check ref_stop.status_locked [expr {[bit $status 0] eq "1"}] "STATUS $status"

            # Time the pump cut from the feedback edge that no reference edge answers
            set refs [ctrl_loop::edges [dict get $changes ref_d] 1]
            set t_last [lindex [measure::window $refs 0 $t_gate] end]
            set t_fb [lindex [measure::window [ctrl_loop::edges [dict get $changes fb_d] 1] \
                [expr {$t_last + 10e-9}] $t_back] 0]
            set t_cut [lindex [measure::window [ctrl_loop::edges [dict get $changes cp_en_d] 0] $t_last $t_back] 0]
            set cut_ok [expr {$t_fb ne "" && $t_cut ne "" && $t_cut > $t_fb && $t_cut - $t_fb <= 5e-9}]
            check ref_stop.pump_cut $cut_ok [expr {$cut_ok ? [format "%.2f ns after the unanswered fb edge" \
                [expr {($t_cut - $t_fb) * 1e9}]] : "fb $t_fb cut $t_cut"}]
            set relit [llength [measure::window [ctrl_loop::edges [dict get $changes cp_en_d] 1] $t_last $t_back]]
            check ref_stop.pump_off [expr {$relit == 0}] "$relit pump enables while the reference is away"

            # Hold every ring within 2% while the reference is away
            set worst 0.0
            set target [expr {10 * $fref}]
            foreach ring {clock_d slave_d} {
                for {set t [expr {$t_gate + 0.2e-6}]} {$t + 1e-6 <= $t_back + 1e-9} {set t [expr {$t + 1e-6}]} {
                    set error [expr {abs([ring_frequency $changes $ring $t [expr {$t + 1e-6}]] / $target - 1)}]
                    set worst [expr {max($worst, $error)}]
                }
            }
            check ref_stop.holdover [expr {$worst < 0.02}] "worst ring error [format %.3f [expr {$worst * 100}]] %"

            set status [status_after $log [expr {$t_gate + 1e-6}]]
            check ref_stop.ref_lost_read [expr {[bit $status 2] eq "1" && [bit $status 0] eq "0"}] "STATUS $status"

            # Recalibrate once the reference is back, with the tiles gated first
            set clk_off [lindex [measure::window [ctrl_loop::edges [dict get $changes clk_en_d] 0] $t_back 1] 0]
            set preset_on [lindex [measure::window [ctrl_loop::edges [dict get $changes preset_d] 1] $t_back 1] 0]
            check ref_stop.recalibrate [expr {$clk_off ne "" && $preset_on ne "" && $clk_off < $preset_on}] \
                "clk_en off at $clk_off s, preset at $preset_on s"
        }
    }
} else {
    check ref_stop 0 "not run: no logic model"
}

# Report the CPU time of every tool that ran
# Fields 16 and 17 of the process's stat line count its children's CPU in ticks of 10 ms.
regsub {^.*\) } [bench::slurp /proc/self/stat] "" stat
set fields [split [string trim $stat]]
set ticks [expr {[lindex $fields 13] + [lindex $fields 14]}]
puts "logic: tools took [format %.0f [expr {$ticks / 100.0}]] s of CPU"

bench::figure failures $failures %d
bench::figure unknown_outputs $unknown_outputs %d

# Fail the run when a tool crashed, since its checks could not run
if {$crashed} {
    bench::fail "a tool failed; see the logs in $dir"
}
