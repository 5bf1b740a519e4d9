# Behavioural loop bench
set here [file dirname [file normalize [info script]]]
source [file join $here lib bench.tcl]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts loop_linear.tcl]

# Set the budget point at typical
set fref 50e6
set ndiv 10
set icp 17e-6
set r1 12e3
set c1 40e-12
set c2 2e-12
set tau_tunefilt 10e-9
set f0 500e6
set kvco_magnitude 350e6
set v0 0.55
set vpreset 0.55
set vswing 0.85
set start_error 2e-9
set settle_band 100e-12
set stop_time 2.5e-6
set ref_delay 5e-9
set tunebuf_r 20e3

# Copy the fixed delays of the bridge, divider and reference models
set adc_delay 1e-12
set div_delay 60e-12
set ref_threshold_time 50e-12

# Compile every Verilog-A model that is missing or older than its source
proc compile_models {root} {
    set folder [file join $root build model]
    file mkdir $folder
    foreach source [lsort [glob -directory [file join $root model] *.va]] {
        set target [file join $folder [file rootname [file tail $source]].osdi]
        if {[file exists $target] && [file mtime $target] >= [file mtime $source]} {
            continue
        }
        puts "bench: openvaf [file tail $source]"
        if {[catch {exec openvaf $source -o $target 2>@1} message]} {
            bench::fail "openvaf [file tail $source] failed: $message"
        }
    }
    return $folder
}

# Place the ring's phase so that fb lags ref by start_error
# The ring keeps f0 until the preset is released, and count steers which of its rising edges gives the
# divider's first output edge.
proc start_state {} {
    global f0 ndiv ref_delay start_error adc_delay div_delay ref_threshold_time
    set ref_edge [expr {$ref_delay + $ref_threshold_time + $adc_delay}]
    set ring_edge [expr {$ref_edge + $start_error - $div_delay - $adc_delay}]
    set edges [expr {int(ceil($ring_edge * $f0))}]
    if {$edges < 1 || $edges > $ndiv} {
        bench::fail "start error [expr {$start_error * 1e9}] ns cannot be placed with N = $ndiv"
    }
    set phase0 [expr {$edges - $ring_edge * $f0}]
    set count [expr {($ndiv - $edges + 1) % $ndiv}]
    return [list $phase0 $count]
}

# Write the closed-loop deck for one sign of kvco
# A negative kvco swaps the pump's inputs, as the chip does with its up and dn wiring.
proc loop_deck {kvco models table} {
    global fref ndiv icp r1 c1 c2 tau_tunefilt f0 v0 vpreset vswing stop_time ref_delay tunebuf_r
    lassign [start_state] phase0 count
    set period [expr {1.0 / $fref}]
    if {$kvco > 0} {
        set pump "up dn"
    } else {
        set pump "dn up"
    }

    set deck [bench::preamble "Behavioural loop, kvco [format %g [expr {$kvco / 1e6}]] MHz/V"]
    append deck [bench::include model/pfd.sp]
    append deck [bench::include model/div.sp]
    append deck [bench::include model/bridges.sp]
    append deck "
* Reference and preset, released before the first reference edge
Vref refsource 0 PULSE(0 {vdd} $ref_delay 100p 100p [format %.6g [expr {$period / 2 - 100e-12}]] $period)
Rref refsource ref 50
Vpreset vpreset 0 $vpreset
Vrelease preset 0 PWL(0 {vdd} 2n {vdd} 2.1n 0)

* Detector and pump
Aref \[ref\] \[ref_d\] ref_to_logic
Xpfd ref_d fb_d up_d dn_d pfd_model
Apump \[up_d dn_d\] \[up dn\] logic_to_analog
Ncp $pump tune 0 cp_model
Nlpf tune preset vpreset 0 lpf_model

* Tune path and ring
Ntunebuf tune itune 0 tunebuf_model
Ntunefilt itune ringtune 0 tunefilt_model
Nring ringtune outp outn 0 ring_model

* Divider
Aclock \[outp\] \[clock_d\] ring_to_logic
Xdiv clock_d fb_d div_model n=$ndiv count=$count

* Edges for measurement
Aprobe \[ref_d fb_d\] \[refm fbm\] logic_to_analog

.model cp_model cp_ideal icp=$icp vlogic=1 vlow=0.05 vhigh={vdd-0.05}
.model lpf_model lpf_ideal r1=$r1 c1=$c1 c2=$c2 vlogic={vdd}
.model tunebuf_model tunebuf_ideal rconv=$tunebuf_r
.model tunefilt_model tunefilt_ideal rconv=$tunebuf_r tau=$tau_tunefilt
.model ring_model ring_vco f0=$f0 kvco=$kvco v0=$v0 vswing=$vswing phase0=$phase0

* The ring model bounds the time step itself, finer around its rising edge, so tran's step is left coarse.
.options method=trap
.control
"
    foreach model {ring cp lpf tunebuf tunefilt} {
        append deck "pre_osdi [file join $models $model.osdi]\n"
    }
    append deck "set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1n $stop_time
wrdata $table refm fbm outp
.endc
.end
"
    return $deck
}

# Measure lock from the edges of one run
proc lock_figures {table} {
    global fref ndiv settle_band vswing
    set data [measure::read_table $table]
    set times [dict get $data time]
    set ref [measure::crossings $times [dict get $data refm] 0.5 rise]
    set fb [measure::crossings $times [dict get $data fbm] 0.5 rise]
    set out [measure::crossings $times [dict get $data outp] [expr {0.5 * $vswing}] rise]
    if {[llength $ref] < 12} {
        error "only [llength $ref] reference edges"
    }

    # Take the phase error over the last ten reference cycles
    set errors [measure::phase_errors $ref $fb]
    set phase_error [expr {abs([measure::worst_abs [lrange $errors end-10 end]])}]

    # Take the output frequency over the same cycles
    set t0 [lindex $ref end-10]
    set t1 [lindex $ref end]
    set frequency [measure::frequency [measure::window $out $t0 $t1]]
    set freq_error [measure::freq_error_pct $frequency [expr {$ndiv * $fref}]]

    # Find the first reference edge after the last one outside the band
    set settled 0
    set index 0
    foreach error $errors {
        incr index
        if {abs($error) > $settle_band} {
            set settled $index
        }
    }
    if {$settled >= [llength $ref]} {
        error "phase error still outside [expr {$settle_band * 1e12}] ps at the last reference edge"
    }
    set settle [expr {[lindex $ref $settled] - [lindex $ref 0]}]
    return [list $phase_error $freq_error $settle [lindex $errors 0]]
}

bench::setup
set models [compile_models $bench::root]

# Analyse the linear loop at the budget point
set linear [loop_linear::analyse -kvco $kvco_magnitude -n $ndiv -icp $icp -r1 $r1 -c1 $c1 -c2 $c2 \
    -tau $tau_tunefilt]
puts [format "bench: linear loop crossover %.3f MHz, margin %.1f deg, bandwidth %.3f MHz, peaking %.2f dB" \
    [expr {[dict get $linear crossover] / 1e6}] [dict get $linear margin] \
    [expr {[dict get $linear bandwidth] / 1e6}] [dict get $linear peaking]]

# Close the loop at both signs of kvco
set worst_phase 0.0
set worst_freq 0.0
set worst_settle 0.0
foreach sign {1 -1} label {positive negative} {
    set kvco [expr {$sign * $kvco_magnitude}]
    set table [file join $bench::dir loop_$label.txt]
    file delete $table
    bench::run loop_$label [loop_deck $kvco $models $table]
    if {[catch {lock_figures $table} figures]} {
        bench::fail "loop_$label did not lock: $figures"
    }
    lassign $figures phase_error freq_error settle first_error
    puts [format "bench: kvco %s, start error %.0f ps, phase error %.1f ps, frequency error %.4f %%, settled after %.0f ns" \
        $label [expr {$first_error * 1e12}] [expr {$phase_error * 1e12}] $freq_error [expr {$settle * 1e9}]]
    set worst_phase [expr {max($worst_phase, $phase_error)}]
    if {abs($freq_error) > abs($worst_freq)} {
        set worst_freq $freq_error
    }
    set worst_settle [expr {max($worst_settle, $settle)}]
}

# Report the worse sign
bench::figure phase_error_ps [expr {$worst_phase * 1e12}]
bench::figure freq_error_pct $worst_freq
bench::figure settle_ns [expr {$worst_settle * 1e9}]
