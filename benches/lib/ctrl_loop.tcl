# Model loop around the control logic
package require Tcl 8.6

namespace eval ctrl_loop {
    variable models {ring cp lpf}
}

# Compile abetra_ctrl and its host for d_cosim into folder, and return the vvp path
proc ctrl_loop::compile {root folder} {
    file mkdir $folder
    set target [file join $folder ctrl.vvp]
    set sources [lsort [glob -directory [file join $root rtl] *.sv]]
    lappend sources [file join $root model ctrl_cosim.sv]
    puts "ctrl_loop: iverilog [llength $sources] files"
    if {[catch {exec iverilog -g2012 -s ctrl_cosim -o $target {*}$sources 2>@1} message]} {
        if {![file exists $target]} {
            error "iverilog failed: $message"
        }
    }
    return $target
}

# Lines for the control block of a deck that loads the compiled models
proc ctrl_loop::osdi {folder} {
    variable models
    set text ""
    foreach model $models {
        set path [file join $folder $model.osdi]
        if {![file readable $path]} {
            error "cannot read $path; build the models first"
        }
        append text "pre_osdi $path\n"
    }
    return $text
}

# Netlist of the loop around the logic
# Options set the model's parameters (-unit is the pump's unit current, -taps the preset taps, -tap_r the
# resistance from each tap to C1 and -ron the filter's own preset switch, -steps the
# ring's steps in a cycle and near its edge, -slave_steps the same for the slave, -slave 0 leaves the
# slave out); -include lists the files of model/ that the netlist includes, empty where the caller's deck
# already has them.
# table holds eight rows, band 0 first, of the ring's frequency in Hz at tune 0.30, 0.425, 0.55, 0.675
# and 0.80 V. The reference is the analog node ref, which the caller drives. The loop's nodes are tune,
# outp (master ring), slavep (one slave), fb_d, up_d, dn_d, and the logic's outputs as supply-level nodes
# bias_en, psel0, psel1, preset, cp_en, b0..b2, trim0..trim5, clk_en and locked. Digital copies of
# these end in _d, and clock_d and slave_d are the two rings' outputs.
proc ctrl_loop::deck {table args} {
    set options [dict create -root [pwd] -vvp "" -script "" -scale 1 -slave_scale 1 -r1 12e3 -c1 40e-12 \
        -c2 2e-12 -unit 1e-6 -vswing 0.85 -tunebuf_r 20e3 -tau 10e-9 -share 1 -treg 100e-9 \
        -taps {0.425 0.55 0.675} -tap_r {2e3 2e3 2e3} -ron 1e3 -steps {100 1000} -slave_steps {10 10} -slave 1 \
        -include {pfd.sp div.sp bridges.sp}]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    dict with options {}
    if {${-vvp} eq ""} {
        error "-vvp is required"
    }

    # Check and write the band table
    if {[llength $table] != 8} {
        error "band table has [llength $table] rows, not 8"
    }
    set frequencies ""
    set band 0
    foreach row $table {
        if {[llength $row] != 5} {
            error "band $band has [llength $row] points, not 5"
        }
        set point 0
        foreach value $row {
            if {![string is double -strict $value] || $value <= 0} {
                error "band $band point $point is not a frequency: $value"
            }
            append frequencies " f${band}_$point=[format %.6g $value]"
            incr point
        }
        incr band
    }

    set arguments "\"${-vvp}\""
    if {${-script} ne ""} {
        append arguments " \"+script:${-script}\""
    }
    lassign ${-taps} vlow vmid vhigh
    lassign ${-tap_r} rlow rmid rhigh
    lassign ${-steps} steps edge_steps
    lassign ${-slave_steps} slave_steps slave_edge_steps

    # One slave on its own tune copy, unless left out
    set slave_title ""
    set slave_ring ""
    set slave_bridge ""
    set slave_model ""
    if {${-slave}} {
        set slave_title ", and one slave"
        set slave_ring [ctrl_loop::tune_copy 1 slavetune ${-tunebuf_r} ${-tau}]
        append slave_ring "Nslave slavetune b0 b1 b2 slavep slaven 0 ctrl_slave\n"
        set slave_bridge "Aslave \[slavep\] \[slave_d\] ctrl_ring_bridge\n"
        set slave_model ".model ctrl_slave ring_vco$frequencies\n"
        append slave_model "+ scale=[expr {${-scale} * ${-slave_scale}}] vlogic={vdd} vswing=${-vswing} phase0=0.37\n"
        append slave_model "+ steps=$slave_steps edge_steps=$slave_edge_steps share=${-share} treg=${-treg}\n"
    }

    set text ""
    foreach model ${-include} {
        set path [file join ${-root} model $model]
        if {![file readable $path]} {
            error "cannot read $path"
        }
        append text ".include $path\n"
    }
    append text "
* Control logic in Icarus, with its host
* The bridges into the logic have one threshold, because a bridge with a band between in_low and in_high
* puts out an unknown level for a step, and Icarus takes 0 to x and x to 1 as two rising edges. The
* host's script can hold the reference low, which stands for a reference lost outside the chip.
Aref \[ref\] \[ref_free_d\] ctrl_ref_bridge
Agate \[ref_free_d ref_gate_d\] ref_d ctrl_gate
Actrl \[ref_d fb_d up_d dn_d\] \[bias_en_d psel1_d psel0_d preset_d cp_en_d b2_d b1_d b0_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d n3_d n2_d n1_d n0_d clk_en_d locked_d ref_gate_d\] ctrl_logic
.model ctrl_gate d_and(rise_delay=1p fall_delay=1p input_load=0)
.model ctrl_ref_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model ctrl_ring_bridge adc_bridge(in_low=[expr {${-vswing} / 2}] in_high=[expr {${-vswing} / 2}]
+ rise_delay=1p fall_delay=1p)
.model ctrl_logic d_cosim simulation=\"ivlng\" sim_args=\[$arguments\]
Acodes \[bias_en_d psel0_d psel1_d preset_d cp_en_d b0_d b1_d b2_d trim0_d trim1_d trim2_d trim3_d
+ trim4_d trim5_d clk_en_d locked_d\] \[bias_en psel0 psel1 preset cp_en b0 b1 b2 trim0 trim1 trim2 trim3
+ trim4 trim5 clk_en locked\] logic_to_supply

* Detector, pump, filter and preset taps
* cp_en gates the pump's switch drives, as in the transistor pump, so that the detector's pulses before the
* release place no time points in the pump's inputs.
Xpfd ref_d fb_d up_d dn_d pfd_model
Aupgate \[up_d cp_en_d\] up_gated_d ctrl_gate
Adngate \[dn_d cp_en_d\] dn_gated_d ctrl_gate
Apump \[up_gated_d dn_gated_d\] \[up dn\] logic_to_supply
Ncp up dn cp_en trim0 trim1 trim2 trim3 trim4 trim5 tune 0 ctrl_cp
Nlpf tune preset vpreset 0 ctrl_lpf
Btaps taplevel 0 V=v(psel1) > vdd/2 ? $vhigh : (v(psel0) > vdd/2 ? $vmid : $vlow)
Btapr taplevel vpreset I=(v(taplevel)-v(vpreset))/(v(psel1) > vdd/2 ? $rhigh : (v(psel0) > vdd/2 ? $rmid : $rlow))

* Master ring behind its tune copy$slave_title
[ctrl_loop::tune_copy {} ringtune ${-tunebuf_r} ${-tau}]Nring ringtune b0 b1 b2 outp outn 0 ctrl_ring
$slave_ring
* Divider with N from the logic
Aclock \[outp\] \[clock_d\] ctrl_ring_bridge
${slave_bridge}Xdiv clock_d n0_d n1_d n2_d n3_d fb_d div_prog

.model ctrl_cp cp_model unit=${-unit} vlogic={vdd}
.model ctrl_lpf lpf_model r1=${-r1} c1=${-c1} c2=${-c2} ron=${-ron} vlogic={vdd}
.model ctrl_ring ring_vco$frequencies
+ scale=${-scale} vlogic={vdd} vswing=${-vswing} steps=$steps edge_steps=$edge_steps share=${-share} treg=${-treg}
$slave_model"
    return $text
}

# Drive node ref through 50 Ohm with ramps that rise at delay and fall half a period later
# A pulse source breaks the time step at all four corners of each cycle, and the steps that grow back after
# each break took a third of a cold start's time points. The ramps are written as a function of time
# instead, and Vedges places one time point 1 ps after each crossing of the middle level, where the bridge
# into the logic switches. The caller's deck sets vdd.
proc ctrl_loop::reference {period delay ramp} {
    set half [expr {$period / 2.0}]
    set place "(time-$delay-$period*floor((time-$delay)/$period))"
    set rise "min(max($place/$ramp,0),1)"
    set fall "min(max(($place-$half)/$ramp,0),1)"
    set text "Bref refsource 0 V=vdd*($rise-$fall)\n"
    append text "Vedges edges 0 pwl(0 0 $half 0 $period 0) r=0 td=[format %.6g [expr {$delay + $ramp / 2 + 1e-12}]]\n"
    append text "Rref refsource ref 50\n"
    return $text
}

# Write the tune buffer output and tune filter of one ring as SPICE elements
# They follow the equations of tunebuf_ideal and tunefilt_ideal, as Btaps follows taps_model. ngspice
# opens an OpenMP region for every OSDI device type on each Newton iteration, which took about a quarter of
# a cold start's CPU time for these three linear blocks.
proc ctrl_loop::tune_copy {suffix out rconv tau} {
    set text "Gtunebuf$suffix itune$suffix 0 tune 0 [format %.12g [expr {-1.0 / $rconv}]]\n"
    append text "Rtunefilt$suffix itune$suffix 0 [format %.12g $rconv]\n"
    append text "Ctunefilt$suffix itune$suffix 0 [format %.12g [expr {double($tau) / $rconv}]]\n"
    append text "Etunefilt$suffix $out 0 itune$suffix 0 1\n"
    return $text
}

# Lines of a timed host script: each item is {time_ns r address} or {time_ns w address data}
proc ctrl_loop::script {path items} {
    set out [open $path w]
    foreach item $items {
        puts $out $item
    }
    close $out
    return $path
}

# Read the changes of some signals from a VCD file
# Returns a dict from each signal name to a flat list of time (s) and value pairs.
proc ctrl_loop::vcd_read {path names} {
    if {![file readable $path]} {
        error "ctrl_loop::vcd_read: cannot read $path"
    }
    set in [open $path r]
    set text [read $in]
    close $in

    set scale ""
    set codes [dict create]
    set changes [dict create]
    set time ""
    set header 1
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$header} {
            if {[regexp {^\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end$} $line -> count unit]} {
                set scale [expr {$count * [dict get {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]}]
            } elseif {[regexp {^\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end$} $line -> code name]} {
                dict set codes $code $name
            } elseif {[string match {$enddefinitions*} $line]} {
                set header 0
            }
            continue
        }
        if {[regexp {^#(\d+)$} $line -> stamp]} {
            if {$scale eq ""} {
                error "ctrl_loop::vcd_read: $path has no timescale"
            }
            set time [expr {$stamp * $scale}]
        } elseif {[regexp {^([01xXzZ])(\S+)$} $line -> value code]} {
            if {![dict exists $codes $code]} {
                error "ctrl_loop::vcd_read: $path changes an undeclared signal $code"
            }
            if {$time eq ""} {
                set time 0.0
            }
            dict lappend changes [dict get $codes $code] $time [string tolower $value]
        } elseif {![regexp {^\$(dumpvars|end|comment)} $line]} {
            error "ctrl_loop::vcd_read: $path has a line that is not a change: $line"
        }
    }
    if {$header} {
        error "ctrl_loop::vcd_read: $path has no end of definitions"
    }
    set result [dict create]
    foreach name $names {
        if {[lsearch -exact [dict values $codes] $name] < 0} {
            error "ctrl_loop::vcd_read: $path has no signal $name"
        }
        set list {}
        if {[dict exists $changes $name]} {
            set list [dict get $changes $name]
        }
        dict set result $name $list
    }
    return $result
}

# Times at which one signal's changes reach a level, 1 for rising and 0 for falling
proc ctrl_loop::edges {changes level} {
    set result {}
    set previous ""
    foreach {time value} $changes {
        if {$value eq $level && $previous ne "" && $previous ne $level} {
            lappend result $time
        }
        set previous $value
    }
    return $result
}

# Level of one signal just after time t (x before its first change)
proc ctrl_loop::level_at {changes t} {
    set level x
    foreach {time value} $changes {
        if {$time > $t} {
            break
        }
        set level $value
    }
    return $level
}
