# Block fits for the loop model
source [file join [file dirname [file normalize [info script]]] lock_start.tcl]
source [file join [file dirname [file normalize [info script]]] preset.tcl]

# Loop settings
set fref 50e6
set tref [expr {1.0 / $fref}]
set divides {5 6 7 8 9 10}
set trim_cycles 512

# Target of the lock band, and the N whose trim the pump's charge run takes
# A bench may set either before it sources this file. The model bench keeps 500 MHz and N = 10.
if {![info exists target_frequency]} {
    set target_frequency 500e6
}
if {![info exists fit_divide]} {
    set fit_divide [lindex $divides end]
}

# Take the trim constant from the control logic's KTRIM register at reset
set ktrim [bench::ktrim $bench::root]

# Ring runs: hold, then a tune ramp over the window and a little beyond
set ramp_hold 25e-9
set ramp_time 90e-9
set ramp_from 0.28
set ramp_to 0.82
set ramp_lead 10e-9
set ramp_tail 25e-9

# Band runs at 0.55 V, from the latched ring
# Each band's frequency is read over the last 20 ns of a 50 ns run, within 0.5% of a 200 ns run, which is
# enough to pick the lock band. Band 1's regulator state there starts every later ring run, and lies up
# to 1.6 mV from its value after 200 ns (at fast), which the holds of the later runs take out. Band 4
# runs below 430 MHz at 0.55 V at every corner, so bands 0 to 3 serve a target from 430 MHz up, and a
# lower target runs every band. Bands 4 to 7 run for 80 ns, since 20 ns holds only four cycles below
# 200 MHz.
set choice_tune 0.55
set choice_time 50e-9
set choice_from 30e-9
set choice_slow_time 80e-9
if {$target_frequency >= 430e6} {
    set choice_bands {0 1 2 3}
} else {
    set choice_bands {0 1 2 3 4 5 6 7}
}

# Regulator nodes that every ring run leaves to its operating point
# The reference divider and its filter follow iref at DC. Copied from a run in which they had not yet
# settled, they pull the ring by about 0.1% over the next microsecond, a drift that the loop then has to
# correct as if it were a disturbance.
set reference_nodes {tap vref}

# Gain-shape run: a tune step on the band nearest the target, held first while the regulator settles from
# band 1's load
# The ring settles within 50 ns at fast, and its frequency before the step is read from 60 to 110 ns.
# The run after the step is not shortened, because with the time constant at the fit's 2 ns floor the
# share rises as the window shrinks (0.10, 0.23 and 0.37 at 300, 250 and 200 ns on one run at typical).
set step_hold 120e-9
set step_size 0.02
set step_after 300e-9

# Check the compiled models
set osdi [file join $bench::root build osdi]
foreach model {ring cp lpf taps tunebuf tunefilt} {
    if {![file readable [file join $osdi $model.osdi]]} {
        bench::fail "missing [file join $osdi $model.osdi]; run make models"
    }
}

# Write a deck into the run folder and return its path
proc write_deck {name deck} {
    set deckfile [file join $bench::dir $name.cir]
    set out [open $deckfile w]
    puts -nonewline $out $deck
    close $out
    return $deckfile
}

# Start a deck in the background and return its job
# ngspice's output comes back through the pipe and is copied to the log, so the end of the pipe tells
# when the run is over.
proc launch {name deck} {
    set deckfile [write_deck $name $deck]
    puts "bench: ngspice $name"
    set channel [open |[list ngspice -b $deckfile 2>@1] r]
    set log [open [file join $bench::dir $name.log] w]
    fconfigure $channel -blocking 0 -translation binary
    fconfigure $log -translation binary
    fileevent $channel readable [list deck_output $name $channel $log]
    return [list $name $channel [clock milliseconds]]
}

# Copy a run's output to its log, and mark the run done at the end of its pipe
proc deck_output {name channel log} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status $message
    }
    close $log
    set ::deck_end($name) [clock milliseconds]
    set ::deck_done($name) $status
    set ::deck_finished $name
}

# Check one finished run's log
proc collect {job} {
    lassign $job name channel start
    if {$::deck_done($name) ne "ok"} {
        bench::fail "ngspice $name failed: $::deck_done($name)"
    }
    set log [bench::slurp [file join $bench::dir $name.log]]
    set problem [bench::log_problem $name $log]
    if {$problem ne ""} {
        bench::fail $problem
    }
    puts "bench: $name took [format %.1f [expr {($::deck_end($name) - $start) / 1000.0}]] s"
    return $log
}

# Count the cores that no running process holds
# The fourth field of /proc/loadavg counts the processes that can run now, this one among them.
proc idle_cores {} {
    if {[catch {exec nproc --all} cores] || [catch {open /proc/loadavg r} channel]} {
        return 0
    }
    set load [read $channel]
    close $channel
    if {![regexp {^\S+ \S+ \S+ (\d+)/} $load -> running]} {
        return 0
    }
    return [expr {$cores - ($running - 1)}]
}

# Most decks at once: ABETRA_JOBS where it is set, else the cores
proc deck_limit {} {
    if {[info exists ::env(ABETRA_JOBS)] && [string is integer -strict $::env(ABETRA_JOBS)]
            && $::env(ABETRA_JOBS) > 0} {
        return $::env(ABETRA_JOBS)
    }
    if {[catch {exec nproc --all} cores] || ![string is integer -strict $cores] || $cores < 1} {
        return 2
    }
    return $cores
}

# Run decks two at a time, and more while cores stand idle, up to deck_limit
# A new deck starts as soon as a run ends, and the logs come back in the order of the decks. Once every
# deck named in ready has ended, the command more is called, and the decks it returns run next.
proc run_decks {decks {ready {}} {more {}}} {
    set limit [deck_limit]
    set least [expr {min(2, $limit)}]
    set waiting $decks
    set running [dict create]
    set logs [dict create]
    foreach deck $decks {
        dict set logs [lindex $deck 0] ""
    }
    set called [expr {$more eq ""}]
    while {[llength $waiting] > 0 || [dict size $running] > 0} {
        set idle [idle_cores]
        while {[llength $waiting] > 0 && [dict size $running] < $limit
                && ([dict size $running] < $least || $idle > 0)} {
            if {[dict size $running] >= $least} {
                incr idle -1
            }
            set job [launch {*}[lindex $waiting 0]]
            set waiting [lrange $waiting 1 end]
            dict set running [lindex $job 0] $job
        }
        vwait ::deck_finished
        foreach name [dict keys $running] {
            if {[info exists ::deck_done($name)]} {
                dict set logs $name [collect [dict get $running $name]]
                dict unset running $name
                unset ::deck_done($name)
            }
        }

        # Queue the decks that wait on others
        if {!$called && [all_ended $logs $ready]} {
            set called 1
            set extra [uplevel #0 $more]
            foreach deck $extra {
                dict set logs [lindex $deck 0] ""
            }
            set waiting [concat $extra $waiting]
        }
    }
    return $logs
}

# Tell whether every named deck has its log
proc all_ended {logs names} {
    foreach name $names {
        if {![dict exists $logs $name] || [dict get $logs $name] eq ""} {
            return 0
        }
    }
    return 1
}

# Wait for a deck started with launch, and return its log
proc finish_deck {job} {
    set name [lindex $job 0]
    while {![info exists ::deck_done($name)]} {
        vwait ::deck_finished
    }
    set log [collect $job]
    unset ::deck_done($name)
    return $log
}

# Run one deck while those started with launch go on, and return its status and log as bench::attempt does
# Waiting in the event loop lets a deck beside it end on time, where a blocking exec would hold its end
# back and lengthen its time in the log.
proc attempt_deck {name deck} {
    lassign [launch $name $deck] name channel start
    while {![info exists ::deck_done($name)]} {
        vwait ::deck_finished
    }
    set status $::deck_done($name)
    unset ::deck_done($name)
    set log [bench::slurp [file join $bench::dir $name.log]]
    if {$status ne "ok"} {
        return [list "ngspice $name failed: $status" $log]
    }
    set problem [bench::log_problem $name $log]
    if {$problem ne ""} {
        return [list $problem $log]
    }
    puts "bench: $name took [format %.1f [expr {($::deck_end($name) - $start) / 1000.0}]] s"
    return [list ok $log]
}

# Read each subcircuit's ports from a netlist
proc read_ports {path} {
    set ports [dict create]
    set text [string map {"\n+" " "} [bench::slurp $path]]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
            dict set ports [string tolower $name] [lsearch -all -inline -not -regexp $rest {=}]
        }
    }
    return $ports
}
set ports [read_ports $bench::netlist]
foreach file {spice/ring.sp spice/div.sp} {
    set ports [dict merge $ports [read_ports [file join $bench::root $file]]]
}

# Instance line with its nodes given by port name
# The ports are read from the netlist, so a cell that gains or reorders a port is still wired by name.
proc instance {name cell mapping} {
    if {![dict exists $::ports $cell]} {
        bench::fail "no subcircuit $cell in the netlists"
    }
    set nodes {}
    foreach port [dict get $::ports $cell] {
        if {![dict exists $mapping $port]} {
            bench::fail "$name: no node for port $port of $cell"
        }
        lappend nodes [dict get $mapping $port]
    }
    return "$name [join $nodes] $cell\n"
}

# Internal nodes of a leaf cell, read from the netlist
proc internal_nodes {cell} {
    set text [string map {"\n+" " "} [bench::slurp $bench::netlist]]
    set inside 0
    set nodes {}
    foreach line [split [string tolower $text] \n] {
        if {[regexp {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
            continue
        }
        if {!$inside || [regexp {^\s*(\*|\.|$)} $line]} {
            if {[regexp {^\s*\.ends} $line]} {
                set inside 0
            }
            continue
        }
        set fields [lsearch -all -inline -not -regexp [lrange $line 1 end] {=}]
        foreach node [lrange $fields 0 end-1] {
            if {$node ni [dict get $::ports $cell] && $node ne "0" && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    if {[llength $nodes] == 0} {
        bench::fail "no internal nodes found for $cell"
    }
    return $nodes
}

proc level {bit} {
    return [expr {$bit ? "{vdd}" : "0"}]
}

# Bias with its outputs loaded as in the master
# Each spare iref output ends in a regulator's reference string (R1A and R1B), where it sits in a tile.
proc bias_lines {psel0 psel1} {
    set lines [instance xbias bias [dict create en vdd psel0 $psel0 psel1 $psel1 vpreset vpreset icp icp \
        iref0 iref0 iref1 iref1 iref2 iref2 vdd vdd vss 0]]
    append lines "xiref1 iref1 0 0 rppd w=1e-6 l=245.05e-6 b=0\n"
    append lines "xiref2 iref2 0 0 rppd w=1e-6 l=245.05e-6 b=0\n"
    return $lines
}

# Tune broadcast with a tune filter on three outputs and tile legs on the other 14
# The first tile's filter has its 1 mm wire and the second's none, so that the wire's share of the
# tile's lag shows. The legs' lift comes from vdd.
proc tune_lines {} {
    set mapping [dict create tune tune en vdd vdd vdd vss 0]
    foreach output [bench::tune_outputs] {
        dict set mapping $output $output
    }
    set lines [bench::include spice/broadcast_load.sp]
    append lines [instance xtunebuf tunebuf $mapping]
    foreach {name in out} {xtf0 itune0 ring_tune xtf1 itune1 tile1_tune xtf2 itune2 tile2_tune} {
        append lines [instance $name tunefilt [dict create in $in out $out vreg vreg vss 0]]
    }
    append lines "xw1 itune1 0 cparasitic c=150f\n"
    append lines [bench::broadcast_load {0 1 2} vdd]
    return $lines
}

# Taps and pump current against trim, at DC
proc pump_deck {trims} {
    set deck [bench::preamble "pump current"]
    append deck "vdd vdd 0 {vdd}\n"
    append deck "vpsel0 psel0 0 0\nvpsel1 psel1 0 0\n"
    append deck [bias_lines psel0 psel1]
    append deck [instance xlpf lpf {tune out preset 0 vpreset vpreset vss 0}]
    foreach node {up upb dn dnb t0 t1 t2 t3 t4 t5} {
        append deck "v$node $node 0 0\n"
    }
    append deck [instance xcp cp {up up upb upb dn dn dnb dnb trim0 t0 trim1 t1 trim2 t2 trim3 t3 trim4 t4
        trim5 t5 en vdd icp icp out out vdd vdd vss 0}]
    append deck "vout out 0 0.55\n"
    append deck ".control\n"
    foreach trim $trims {
        foreach bit {0 1 2 3 4 5} {
            append deck "alter vt$bit dc = [expr {($trim >> $bit) & 1 ? [bench::vdd] : 0}]\n"
        }
        foreach {side on} {up {up dnb} dn {upb dn}} {
            foreach node {up upb dn dnb} {
                set value [expr {$node in $on ? [bench::vdd] : 0}]
                append deck "alter v$node dc = $value\n"
            }
            append deck "op\nlet current = i(vout)\necho ${side}_$trim = \$&current\n"
        }
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Filter admittance at 1 kHz, 1 MHz and 100 MHz
proc filter_deck {} {
    set deck [bench::preamble "loop filter impedance"]
    append deck "vpre vpreset 0 0.55\n"
    append deck [instance xlpf lpf {tune tune preset 0 vpreset vpreset vss 0}]
    append deck "vac tune 0 dc 0.55 ac 1\n"
    append deck ".control\nac dec 1 1e3 1e8\n"
    foreach {index name} {0 1k 3 1meg 5 100meg} {
        append deck "let yr = real(-i(vac)\[$index\])\nlet yi = imag(-i(vac)\[$index\])\n"
        append deck "let fr = real(frequency\[$index\])\n"
        append deck "echo f_$name = \$&fr\necho yr_$name = \$&yr\necho yi_$name = \$&yi\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Detector delays with the pump behind it
proc detector_deck {} {
    global tref
    set deck [bench::preamble "detector delays"]
    append deck ".options method=trap\n"
    append deck "vdd vdd 0 {vdd}\n"
    set high [expr {$tref / 2.0 - 100e-12}]
    append deck "vref refs 0 pulse(0 {vdd} 5n 100p 100p $high $tref)\nrref refs ref 1k\n"
    append deck "vfb fbs 0 pulse(0 {vdd} 6n 100p 100p $high $tref)\nrfb fbs fb 1k\n"
    append deck [bias_lines 0 0]
    append deck [instance xpfd pfd {ref ref fb fb up up upb upb dn dn dnb dnb vdd vdd vss 0}]
    append deck [instance xcp cp {up up upb upb dn dn dnb dnb trim0 0 trim1 0 trim2 0 trim3 0 trim4 vdd
        trim5 0 en vdd icp icp out out vdd vdd vss 0}]
    append deck "vout out 0 0.55\n"
    set top [bench::vdd]
    append deck ".ic v(xpfd.yu)=$top v(xpfd.qu)=0 v(xpfd.yd)=$top v(xpfd.qd)=0\n"
    append deck ".control\ntran 10p 30n 0 20p\n"
    set mid [expr {$top / 2.0}]
    foreach {name node edge} {ref_at ref rise up_rise up rise dn_rise dn rise up_fall up fall} {
        append deck "meas tran $name when v($node)=$mid $edge=1 td=14n\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Pump charge per reference cycle into the filter, at phase errors held for three cycles each
# The pump drives the filter and the tune buffer at the lock tune, as in the master, through a 0 V source
# that reads its charge. Feedback edges lag (positive error) or lead the reference edges.
set charge_errors {2e-9 0.5e-9 0 -0.5e-9 -2e-9}
set charge_repeats 3
proc charge_deck {tune trim} {
    global tref charge_errors charge_repeats
    set top [bench::vdd]
    set deck [bench::preamble "pump charge at $tune V, trim $trim"]

    # Use gear with a tight trtol, which lets the steps grow between the pulses
    # Trap needs 20 ps steps all through the run here. Against trap at 10 ps, gear with trtol=1 and steps
    # of up to 200 ps reads each cycle's charge within 0.8% and the aligned cycle's within 0.06 fC, at a
    # third of the CPU time. Trap at 50 or 100 ps read the 0.5 ns errors up to 8% off.
    append deck ".options method=gear trtol=1\n"
    append deck "vdd vdd 0 {vdd}\n"

    # Reference, and feedback edges at the error of each cycle
    set first 10e-9
    set high [expr {$tref / 2.0 - 100e-12}]
    append deck "vref refs 0 pulse(0 {vdd} $first 100p 100p $high $tref)\nrref refs ref 50\n"
    set points {0 0}
    set cycle 0
    foreach error $charge_errors {
        for {set repeat 0} {$repeat < $charge_repeats} {incr repeat} {
            set edge [expr {$first + $cycle * $tref + $error}]
            foreach {offset level} [list 0 0 100e-12 $top [expr {100e-12 + $high}] $top [expr {200e-12 + $high}] 0] {
                lappend points [format %.6g [expr {$edge + $offset}]] $level
            }
            incr cycle
        }
    }
    append deck "vfb fbs 0 pwl([join $points])\nrfb fbs fb 50\n"

    # Detector, pump, filter and tune buffer
    append deck [bias_lines 0 0]
    append deck [instance xreg reg {en vdd iref iref0 vreg vreg vdd vdd vss 0}]
    append deck [instance xpfd pfd {ref ref fb fb up up upb upb dn dn dnb dnb vdd vdd vss 0}]
    set mapping {up up upb upb dn dn dnb dnb en vdd icp icp out out vdd vdd vss 0}
    foreach bit {0 1 2 3 4 5} {
        lappend mapping trim$bit [expr {($trim >> $bit) & 1 ? "vdd" : "0"}]
    }
    append deck [instance xcp cp $mapping]
    append deck "vcharge out tune 0\n"
    append deck [instance xlpf lpf {tune tune preset 0 vpreset vpreset vss 0}]
    append deck "xwtune tune 0 cparasitic c=10f\n"
    append deck [tune_lines]
    append deck ".ic v(tune)=$tune v(xlpf.zero)=$tune v(xpfd.yu)=$top v(xpfd.qu)=0 v(xpfd.yd)=$top v(xpfd.qd)=0\n"

    # Charge at the start of each cycle, 4 ns ahead of its reference edge
    set stop [expr {$first + $cycle * $tref}]
    append deck ".control\ntran 20p $stop 0 200p\nlet charge = integ(i(vcharge))\n"
    for {set index 0} {$index <= $cycle} {incr index} {
        set at [expr {$first + $index * $tref - 4e-9}]
        append deck "meas tran charge_$index find charge at=[format %.6g $at]\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Charge of the last cycle at each error, as a dict of error and charge
proc cycle_charges {log} {
    global charge_errors charge_repeats
    set charges [dict create]
    set index 0
    foreach error $charge_errors {
        incr index $charge_repeats
        set charge [expr {[bench::measure $log charge_$index] - [bench::measure $log charge_[expr {$index - 1}]]}]
        dict set charges $error $charge
    }
    return $charges
}

# Divider behind the level shifter, at N = 5
proc divider_deck {} {
    set deck [bench::preamble "divider delay"]
    append deck [bench::include spice/div.sp]
    append deck ".options method=trap\n"
    append deck "vdd vdd 0 {vdd}\nvring vring 0 0.85\n"
    append deck "vinp inps 0 pulse(0 0.85 1n 100p 100p 0.9n 2n)\nrinp inps inp 100\n"
    append deck "vinn inns 0 pulse(0.85 0 1n 100p 100p 0.9n 2n)\nrinn inns inn 100\n"
    append deck [instance xlvlsh lvlsh {inp inp inn inn out clk vreg vring vdd vdd vss 0}]
    append deck [instance xdiv div {clk clk n0 vdd n1 0 n2 vdd n3 0 out divout vdd vdd vss 0}]
    append deck "xwdiv divout 0 cparasitic c=10f\n"
    set top [bench::vdd]
    set initial ".ic"
    foreach bit {0 1 2 3} {
        append initial " v(xdiv.xbit$bit.state)=[expr {(5 >> $bit) & 1 ? $top : 0}] v(xdiv.xbit$bit.eval)=$top"
    }
    append initial " v(xdiv.xdetect.state)=$top v(xdiv.xdetect.eval)=$top"
    append initial " v(xdiv.xout.state)=$top v(xdiv.xout.eval)=$top"
    append deck "$initial\n"
    append deck ".control\ntran 10p 24n 0 20p\n"
    append deck "meas tran fbdiv_at when v(divout)=[expr {$top / 2.0}] rise=1 td=12n\n"
    append deck "let search = fbdiv_at - 2n\n"
    append deck "meas tran in_at when v(inp)=0.425 rise=1 td=\$&search\n"
    append deck ".endc\n.end\n"
    return $deck
}

# Tune path at DC
proc map_deck {} {
    set deck [bench::preamble "tune path at DC"]
    append deck "vdd vdd 0 {vdd}\nvtune tune 0 0.55\n"
    append deck [bias_lines 0 0]
    append deck [instance xreg reg {en vdd iref iref0 vreg vreg vdd vdd vss 0}]
    append deck [tune_lines]
    append deck ".control\ndc vtune 0.25 0.85 0.025\n"
    append deck "set wr_singlescale\nset wr_vecnames\noption numdgt=8\n"
    append deck "wrdata [file join $bench::dir map.txt] v(ring_tune) v(tile1_tune) v(tile2_tune)\n"
    append deck ".endc\n.end\n"
    return $deck
}

# Ring behind its regulator and bias, tune through the tune path
proc ring_deck {name band tune_source stop {measures ""}} {
    global vreg
    set deck [bench::preamble "ring $name, band $band"]
    append deck [bench::include spice/ring.sp]
    append deck ".options method=trap\n"
    append deck "vdd vdd 0 {vdd}\n"
    append deck [bias_lines 0 0]
    append deck "xicp icp icp 0 0 sg13_lv_nmos w=1u l=8u m=14\n"
    append deck [instance xreg reg {en vdd iref iref0 vreg vreg vdd vdd vss 0}]
    append deck "vtune tune 0 $tune_source\n"
    append deck [tune_lines]
    foreach bit {0 1 2} {
        append deck "vb$bit b$bit 0 [level [expr {($band >> $bit) & 1}]]\n"
    }
    append deck [instance xring ring {tune ring_tune b0 b0 b1 b1 b2 b2 outp outp outn outn vreg vreg vss 0}]
    append deck [instance xlvlsh lvlsh {inp outp inn outn out clk vreg vreg vdd vdd vss 0}]
    append deck "xload clk 0 cparasitic c=5f\n"
    append deck ".ic v(xring.p1)=$vreg v(xring.n1)=0 v(xring.p2)=0 v(xring.n2)=$vreg"
    append deck " v(xring.p3)=$vreg v(xring.n3)=0 v(outp)=0 v(outn)=$vreg"
    if {[info exists ::regulator_start]} {
        dict for {node value} $::regulator_start {
            append deck [expr {$node eq "vreg" ? " v(vreg)=$value" : " v(xreg.$node)=$value"}]
        }
    } else {
        append deck " v(vreg)=$vreg"
    }
    append deck "\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    append deck "tran 20p $stop 0 40p\n"
    append deck $measures
    append deck "wrdata [file join $bench::dir $name.txt] v(clk) v(tune) v(ring_tune) v(tile1_tune) v(vreg) v(tile2_tune)\n"
    append deck ".endc\n.end\n"
    return $deck
}

proc ramp_deck {band} {
    global ramp_hold ramp_time ramp_from ramp_to ramp_tail
    set stop [expr {$ramp_hold + $ramp_time + $ramp_tail}]
    set source "pwl(0 $ramp_from $ramp_hold $ramp_from [expr {$ramp_hold + $ramp_time}] $ramp_to)"
    return [list ramp_b$band [ring_deck ramp_b$band $band $source $stop]]
}

proc step_deck {band tune} {
    global step_hold step_size step_after
    set stop [expr {$step_hold + $step_after}]
    set top [expr {$tune + $step_size}]
    set source "pwl(0 $tune $step_hold $tune [expr {$step_hold + 1e-9}] $top)"

    # Keep the regulator's state before the step, from which the loop bench starts its regulators
    set measures [state_measures [expr {$step_hold - 21e-9}] [expr {$step_hold - 1e-9}]]
    return [list step_b$band [ring_deck step_b$band $band $source $stop $measures]]
}

# Ring of one band at the middle tap's tune, started from its latched state
# Band 1's run also keeps its regulator's state, from which every later ring run starts, because a
# regulator started at the latched ring's operating point takes tens of ns to recover from the ring's load.
proc choice_deck {band} {
    global choice_tune choice_time choice_from
    set measures ""
    if {$band == 1} {
        set measures [state_measures $choice_from $choice_time]
    }
    return [list choice_b$band [ring_deck choice_b$band $band $choice_tune [choice_stop $band] $measures]]
}

proc choice_stop {band} {
    global choice_time choice_slow_time
    return [expr {$band < 4 ? $choice_time : $choice_slow_time}]
}

# Steady frequency of a band run over its last cycles
proc choice_frequency {band} {
    global choice_from half
    set table [measure::read_table [file join $bench::dir choice_b$band.txt]]
    set edges [measure::crossings [dict get $table time] [dict get $table v(clk)] $half rise]
    set edges [measure::window $edges $choice_from [choice_stop $band]]
    if {[llength $edges] < 4} {
        bench::fail "choice_b$band: only [llength $edges] clk edges after [expr {$choice_from * 1e9}] ns"
    }
    return [measure::frequency $edges]
}

# Averages of the regulator's nodes over a window
proc state_measures {from to} {
    set measures ""
    foreach node [concat vreg [lmap node [internal_nodes reg] {string cat xreg. $node}]] {
        append measures "meas tran state_[string map {. _} $node] avg v($node) from=$from to=$to\n"
    }
    return $measures
}

proc regulator_state {log} {
    set nodes [internal_nodes reg]
    foreach node $::reference_nodes {
        if {$node ni $nodes} {
            bench::fail "no reference node $node in reg"
        }
    }
    set state [dict create]
    foreach node $nodes {
        if {$node ni $::reference_nodes} {
            dict set state $node [bench::measure $log state_xreg_$node]
        }
    }
    dict set state vreg [bench::measure $log state_vreg]
    return $state
}

# Cycle frequencies of clk with the tune path's voltages at each cycle's middle
proc cycles {name from} {
    set table [measure::read_table [file join $bench::dir $name.txt]]
    set times [dict get $table time]
    set edges [measure::window [measure::crossings $times [dict get $table v(clk)] $::half rise] $from 1]
    if {[llength $edges] < 10} {
        bench::fail "$name: only [llength $edges] clk edges after [expr {$from * 1e9}] ns"
    }
    set rows {}
    set index 0
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        set middle [expr {($a + $b) / 2}]
        while {[lindex $times $index+1] < $middle} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set row [list $middle [expr {1.0 / ($b - $a)}]]
        foreach column {v(tune) v(ring_tune) v(tile1_tune) v(vreg) v(tile2_tune)} {
            set v0 [lindex [dict get $table $column] $index]
            set v1 [lindex [dict get $table $column] $index+1]
            lappend row [expr {$v0 + ($v1 - $v0) * ($middle - $t0) / ($t1 - $t0)}]
        }
        lappend rows $row
    }
    return $rows
}

# Fitted blocks at this corner
puts "bench: fitting the blocks at corner [bench::corner]"
set trims {1 2 4 8 16 32 63}
set decks [lmap band $choice_bands {choice_deck $band}]
set preset_hold [preset::hold_cycles $bench::root]
lappend decks [list pump [pump_deck $trims]] [list detector [detector_deck]] [list filter [filter_deck]] \
    [list divider [divider_deck]] [list map [map_deck]] [list preset_taps [preset::tap_deck]] \
    [list preset_steps [preset::step_deck $preset_hold]]
set logs [run_decks $decks]
set regulator_start [regulator_state [dict get $logs choice_b1]]
puts [format "bench: regulator settles at %.4f V behind band 1 at %.2f V" [dict get $regulator_start vreg] \
    $choice_tune]

# Preset taps and the preset path, stepped as calibration steps them
if {[catch {preset::fit [dict get $logs preset_taps] [dict get $logs preset_steps] $preset_hold} preset_fit]} {
    bench::fail "preset: $preset_fit"
}
set tap_low [dict get $preset_fit tap_low]
set tap_high [dict get $preset_fit tap_high]
set tap(0) $tap_low
set tap(1) [dict get $preset_fit tap_mid]
set tap(2) $tap_high
puts [format "bench: taps settle at %.4f, %.4f and %.4f V; the count windows see %.4f of their span" $tap(0) \
    $tap(1) $tap(2) [dict get $preset_fit share]]
puts [format "bench: preset path fits of %.3f, %.3f and %.3f us at the low, middle and high taps" \
    [expr {[dict get $preset_fit tau_low] * 1e6}] [expr {[dict get $preset_fit tau_mid] * 1e6}] \
    [expr {[dict get $preset_fit tau_high] * 1e6}]]

# Trim that calibration gives a band at divide n
# The counts see tune on its way to each tap along the fitted preset path, not the settled taps.
proc calibration_trim {band n} {
    global table preset_fit fref ktrim trim_cycles
    lassign [preset::count_frequencies [list loop_linear::table_frequency $table($band)] $preset_fit] low high
    return [loop_linear::trim -low $low -high $high -n $n -fref $fref -ktrim $ktrim -cycles $trim_cycles]
}

# Pump unit current, a line through zero
set log [dict get $logs pump]
set sum_ti 0.0
set sum_tt 0.0
set worst_mismatch 0.0
foreach trim $trims {
    set up [bench::measure $log up_$trim]
    set dn [bench::measure $log dn_$trim]
    if {$up <= 0 || $dn >= 0} {
        bench::fail "pump at trim $trim: up $up A and dn $dn A have the wrong sign"
    }
    set icp [expr {($up - $dn) / 2}]
    set sum_ti [expr {$sum_ti + $trim * $icp}]
    set sum_tt [expr {$sum_tt + $trim * $trim}]
    set worst_mismatch [expr {max($worst_mismatch, abs($up + $dn) / $icp * 50)}]
    puts [format "bench: trim %2d up %.3f uA dn %.3f uA" $trim [expr {$up * 1e6}] [expr {-$dn * 1e6}]]
}
set unit [expr {$sum_ti / $sum_tt}]
set worst_linearity 0.0
foreach trim $trims {
    set icp [expr {([bench::measure $log up_$trim] - [bench::measure $log dn_$trim]) / 2}]
    set worst_linearity [expr {max($worst_linearity, abs($icp / ($unit * $trim) - 1) * 100)}]
}

# Filter from its admittance
set log [dict get $logs filter]
foreach name {1k 1meg 100meg} {
    set omega($name) [expr {2 * acos(-1) * [bench::measure $log f_$name]}]
    set admittance($name) [list [bench::measure $log yr_$name] [bench::measure $log yi_$name]]
}
set c_total [expr {[lindex $admittance(1k) 1] / $omega(1k)}]
set c2 [expr {[lindex $admittance(100meg) 1] / $omega(100meg)}]
for {set pass 0} {$pass < 3} {incr pass} {
    set branch [loop_linear::cdiv {1 0} [loop_linear::cadd $admittance(1meg) [list 0 [expr {-$omega(1meg) * $c2}]]]]
    set r1 [lindex $branch 0]
    set c1 [expr {-1.0 / ($omega(1meg) * [lindex $branch 1])}]
    set rest [loop_linear::cdiv {1 0} [list $r1 [expr {-1.0 / ($omega(100meg) * $c1)}]]]
    set c2 [expr {([lindex $admittance(100meg) 1] - [lindex $rest 1]) / $omega(100meg)}]
}
if {$c_total <= 0} {
    bench::fail "filter shows no capacitance at 1 kHz"
}

# Take a filter without a series R1 and C1 branch as C2 alone, which leaves the loop no zero
if {$r1 <= 1 || $c1 <= 1e-15 || $c1 > $c_total || $c2 < 0} {
    puts [format "bench: the filter shows no series branch (R1 %.3g Ohm, C1 %.3g F), so C2 takes all %.3g F" \
        $r1 $c1 $c_total]
    set r1 1.0
    set c1 1e-15
    set c2 $c_total
}

# Detector and divider delays
set log [dict get $logs detector]
set detector_delay [expr {[bench::measure $log up_rise] - [bench::measure $log ref_at]}]
set overlap [expr {[bench::measure $log up_fall] - [bench::measure $log dn_rise]}]
set reset_delay [expr {max($overlap - 30e-12, 1e-12)}]
set log [dict get $logs divider]
set divider_delay [expr {[bench::measure $log fbdiv_at] - [bench::measure $log in_at]}]
if {$detector_delay <= 0 || $divider_delay <= 0 || $overlap <= 0} {
    bench::fail "delays out of order: detector $detector_delay, overlap $overlap, divider $divider_delay"
}

# Tune path at DC
set map [measure::read_table [file join $bench::dir map.txt]]
set map_tune [dict get $map v-sweep]
set map_ring [dict get $map v(ring_tune)]
set map_tile [dict get $map v(tile1_tune)]

# Loop tune that the tune path maps onto a voltage at one of its outputs
proc mapped_tune {column value} {
    global map map_tune
    set outputs [dict get $map $column]
    foreach t0 [lrange $map_tune 0 end-1] t1 [lrange $map_tune 1 end] \
            r0 [lrange $outputs 0 end-1] r1 [lrange $outputs 1 end] {
        if {$value <= $r1 || $t1 == [lindex $map_tune end]} {
            return [expr {$t0 + ($t1 - $t0) * ($value - $r0) / ($r1 - $r0)}]
        }
    }
}

proc ring_tune_to_tune {value} {
    return [mapped_tune v(ring_tune) $value]
}

set gain_master [expr {([lindex $map_ring end-4] - [lindex $map_ring 4]) / ([lindex $map_tune end-4] - [lindex $map_tune 4])}]
set gain_tile [expr {([lindex $map_tile end-4] - [lindex $map_tile 4]) / ([lindex $map_tune end-4] - [lindex $map_tune 4])}]
puts [format "bench: tune path gain %.4f to the master ring, %.4f to a tile, ring tune %.4f V at 0.55 V" \
    $gain_master $gain_tile [lindex $map_ring [lsearch -real $map_tune 0.55]]]

# Ring frequency against tune, every band
# Each cycle's frequency is paired with the loop tune that the tune path maps onto the ring's tune at
# that cycle, which takes out the tune filter's lag, so the ramp can be fast.
proc band_pairs {name} {
    global ramp_hold ramp_lead
    set pairs {}
    foreach row [cycles $name [expr {$ramp_hold - $ramp_lead}]] {
        lassign $row time frequency tune ring_tune tile_tune supply
        lappend pairs [list [ring_tune_to_tune $ring_tune] $frequency]
    }
    return $pairs
}

# Lag of the tune path on the ramp, from each output's distance behind the mapped loop tune
# The tile's lag is the master's with the difference that its wire makes, since the ramp's tile
# filters drive no ring.
proc ramp_lag {name} {
    global ramp_hold ramp_time ramp_from ramp_to
    set rate [expr {($ramp_to - $ramp_from) / $ramp_time}]
    set master {}
    set wired {}
    set bare {}
    foreach row [cycles $name $ramp_hold] {
        lassign $row time frequency tune ring_tune tile1_tune supply tile2_tune
        if {$time < $ramp_hold + 0.3 * $ramp_time || $time > $ramp_hold + 0.9 * $ramp_time} {
            continue
        }
        lappend master [expr {($tune - [mapped_tune v(ring_tune) $ring_tune]) / $rate}]
        lappend wired [expr {($tune - [mapped_tune v(tile1_tune) $tile1_tune]) / $rate}]
        lappend bare [expr {($tune - [mapped_tune v(tile2_tune) $tile2_tune]) / $rate}]
    }
    set lag [measure::mean $master]
    return [list $lag [expr {$lag + [measure::mean $wired] - [measure::mean $bare]}]]
}

# Pick the band nearest the target at the middle tap's tune for the gain-shape run, as calibration picks it
# The pick is checked against the tables of the bands that were not run at 0.55 V, where they are fitted.
set choices [dict create]
foreach band $choice_bands {
    dict set choices $band [choice_frequency $band]
}
set step_band [lock_start::nearest_band $choices $target_frequency]
puts [format "bench: bands %s at %s V: %s MHz, band %d nearest %.0f MHz" [join $choice_bands {, }] $choice_tune \
    [join [lmap band $choice_bands {format %.1f [expr {[dict get $choices $band] / 1e6}]}] { }] $step_band \
    [expr {$target_frequency / 1e6}]]

# Ramp the lock band alone where the other bands are not fitted
if {[llength $fit_bands] > 0} {
    set others [lsort -unique -integer [concat $choice_bands $fit_bands]]
    set ramp_bands [concat $step_band [lsearch -all -inline -not $others $step_band]]
} else {
    set ramp_bands [list $step_band]
}
puts "bench: ring against tune in bands [lsort -integer $ramp_bands]"

# Table of a ramp without the regulator's lag taken out
proc raw_table {band} {
    global table
    set table($band) [loop_linear::table_from_pairs [band_pairs ramp_b$band]]
    return $table($band)
}

proc step_run {band} {
    global table step_band step_tune charge_trim fit_divide
    global target_frequency
    set step_band $band
    raw_table $step_band
    set step_tune [loop_linear::table_tune $table($step_band) $target_frequency]
    if {$step_tune eq ""} {
        set step_tune 0.55
    }
    set step_tune [format %.3f [expr {min(max($step_tune, 0.35), 0.75)}]]

    # Run the pump's charge at the same tune and at the trim that calibration gives the band at fit_divide
    set charge_trim [dict get [calibration_trim $step_band $fit_divide] trim]
    return [list [step_deck $step_band $step_tune] [list charge [charge_deck $step_tune $charge_trim]]]
}

# Start the gain-shape run once the lock band has been ramped, beside the other bands
set decks [lmap band $ramp_bands {ramp_deck $band}]
set logs [run_decks $decks [list ramp_b$step_band] [list step_run $step_band]]
set nearest $step_band
set nearest_distance [expr {abs(log([dict get $choices $step_band] / $target_frequency))}]
foreach band [lsearch -all -inline -not -regexp $fit_bands "^([join $choice_bands |])\$"] {
    set distance [expr {abs(log([loop_linear::table_frequency [raw_table $band] $choice_tune] / $target_frequency))}]
    if {$distance < $nearest_distance} {
        set nearest $band
        set nearest_distance $distance
    }
}
if {$nearest != $step_band} {
    puts [format "bench: band %d lies nearer %.0f MHz than band %d, so the gain-shape run is repeated" $nearest \
        [expr {$target_frequency / 1e6}] $step_band]
    set logs [dict merge $logs [run_decks [step_run $nearest]]]
}
set regulator_state [regulator_state [dict get $logs step_b$step_band]]
lassign [ramp_lag ramp_b$step_band] lag_master lag_tile

# Gain shape from the step
# Each cycle's frequency change is paired with the change of loop tune that the ring's tune shows, so
# the tune path's own lag drops out and only the ring's lag behind its own tune is fitted.
set samples {}
set before {}
foreach row [cycles step_b$step_band 20e-9] {
    lassign $row time frequency tune ring_tune
    set since [expr {$time - $step_hold}]
    if {$since < -10e-9 && $since > -60e-9} {
        lappend before [list $frequency [ring_tune_to_tune $ring_tune]]
    } elseif {$since > 0} {
        lappend samples [list $since [ring_tune_to_tune $ring_tune] $frequency]
    }
}
if {[llength $before] < 5} {
    bench::fail "step run has only [llength $before] cycles before its step"
}
set f_before [measure::mean [lmap pair $before {lindex $pair 0}]]
set x_before [measure::mean [lmap pair $before {lindex $pair 1}]]
set samples [lmap sample $samples {
    lassign $sample since x frequency
    list $since [expr {$x - $x_before}] [expr {$frequency - $f_before}]
}]
set shape [loop_linear::gain_shape $samples 2e-9 [expr {2 * $step_after}]]
set share [dict get $shape share]
set treg [dict get $shape treg]
set step_gain [dict get $shape gain]
puts [format "bench: band %d step at %.3f V from %.1f MHz: %.0f MHz/V, %.0f%% at once, the rest with %.0f ns" \
    $step_band $step_tune [expr {$f_before / 1e6}] [expr {$step_gain / 1e6}] [expr {$share * 100}] \
    [expr {$treg * 1e9}]]

# Pump's charge into the filter against its current at DC
set charges [cycle_charges [dict get $logs charge]]
if {[catch {loop_linear::pump_share $charges [expr {$unit * $charge_trim}] $r1 $c2 $overlap} pump_share]} {
    bench::fail "pump charge: $pump_share"
}
set cup [dict get $pump_share cup]
set cdn [dict get $pump_share cdn]
set ioverlap [dict get $pump_share ioverlap]
puts [format "bench: pump at trim %d and %.3f V: up %.1f%% and dn %.1f%% of its DC charge below 0.5 ns, %.1f%% and %.1f%% from 0.5 to 2 ns, %.3f fC at zero error" \
    $charge_trim $step_tune [expr {[dict get $pump_share up_share] * 100}] \
    [expr {[dict get $pump_share dn_share] * 100}] [expr {[dict get $pump_share up_wide_share] * 100}] \
    [expr {[dict get $pump_share dn_wide_share] * 100}] [expr {[dict get $charges 0] * 1e15}]]
puts [format "bench: switch nodes %.1f fF up and %.1f fF dn, %.3f uA while both are closed" [expr {$cup * 1e15}] \
    [expr {$cdn * 1e15}] [expr {$ioverlap * 1e6}]]

# Table of every band run, with the regulator's lag taken out of each ramp
foreach band [lsort -integer $ramp_bands] {
    set times {}
    set tunes {}
    set frequencies {}
    foreach row [cycles ramp_b$band [expr {$ramp_hold - $ramp_lead}]] {
        lassign $row time frequency tune ring_tune
        lappend times $time
        lappend tunes [ring_tune_to_tune $ring_tune]
        lappend frequencies $frequency
    }
    set lagged [loop_linear::lag_samples $times $tunes $treg]
    set corrected [lmap x $tunes l $lagged f $frequencies {list [expr {$share * $x + (1 - $share) * $l}] $f}]
    set table($band) [loop_linear::table_from_pairs $corrected]
    puts "bench: band $band at 0.30 to 0.80 V: [join [lmap f $table($band) {format %.1f [expr {$f / 1e6}]}] { }] MHz"
}

# Sources of a code's bits, named by prefix, from a schedule of times and codes
proc code_sources {prefix width schedule} {
    set lines ""
    for {set bit 0} {$bit < $width} {incr bit} {
        set points {}
        set previous ""
        foreach {time code} $schedule {
            set value [expr {($code >> $bit) & 1}]
            if {$previous ne ""} {
                lappend points [format %.6g $time] $previous [format %.6g [expr {$time + 100e-12}]] $value
            } else {
                lappend points 0 $value
            }
            set previous $value
        }
        append lines "v$prefix$bit $prefix$bit 0 pwl([join $points])\n"
    }
    return $lines
}

# Model deck with a master and one tile
# schedule lists times and divider ratios, from time zero. The first feedback edge comes at first_fb,
# and the pump is enabled at enable (from the start when enable is zero). trim is one code or a schedule
# of times and codes like schedule. ring_steps gives the rings' time steps in a cycle and near the rising
# edge.
proc model_deck {name band tune trim schedule stop first_fb enable {ref_delay 5e-9} {ring_steps {50 1000}}} {
    global fref tref unit r1 c1 c2 lag_master lag_tile share treg table detector_delay reset_delay
    global divider_delay osdi vdd cup cdn ioverlap
    set f_start [loop_linear::table_frequency $table($band) $tune]

    # Place the ring's phase and the divider's count for the first feedback edge
    set lead [expr {$first_fb - $divider_delay}]
    set edges [expr {int(ceil($lead * $f_start))}]
    set phase0 [expr {$edges - $lead * $f_start}]
    if {$edges < 1 || $edges > 15} {
        bench::fail "$name: the first feedback edge at [expr {$first_fb * 1e9}] ns cannot be placed"
    }

    set deck "$name, band $band, tune $tune, trim $trim\n"
    append deck ".param vdd=$vdd\n"
    foreach file {model/pfd.sp model/div.sp model/bridges.sp} {
        append deck [bench::include $file]
    }

    # Give each reference edge a corner at the bridge's threshold
    # The bridge sees a crossing only at the next time point, which can lie a whole ring step later, so
    # the 100 ps edges of a pulse source reached the detector up to 40 ps late, by an amount that crept
    # with the ring's phase.
    set high [expr {$tref / 2.0 - 100e-12}]
    set points [list 0 0]
    foreach {offset level} [list 0 0 50e-12 [expr {$vdd / 2.0}] 100e-12 $vdd [expr {100e-12 + $high}] $vdd \
            [expr {150e-12 + $high}] [expr {$vdd / 2.0}] [expr {200e-12 + $high}] 0 $tref 0] {
        lappend points [format %.6g [expr {$ref_delay + $offset}]] $level
    }
    append deck "vref refs 0 pwl([join $points] r=[format %.6g $ref_delay])\nrref refs ref 50\n"
    append deck "vpreset vpreset 0 $tune\nvrelease preset 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)\n"
    if {$enable > 0} {
        append deck "ven en 0 pwl(0 0 $enable 0 [expr {$enable + 100e-12}] 1)\n"
    } else {
        append deck "ven en 0 1\n"
    }
    if {[llength $trim] == 1} {
        set trim [list 0 $trim]
    }
    append deck [code_sources t 6 $trim]
    foreach bit {0 1 2} {
        append deck "vb$bit b$bit 0 [expr {($band >> $bit) & 1}]\n"
    }

    # Divider code from the schedule
    append deck [code_sources n 4 $schedule]
    append deck "Anbits \[n0 n1 n2 n3\] \[n0d n1d n2d n3d\] code_to_logic\n"
    append deck ".model code_to_logic adc_bridge(in_low=0.49 in_high=0.51 rise_delay=1p fall_delay=1p)\n"

    # Loop
    append deck "Aref \[ref\] \[ref_d\] ref_to_logic\n"
    append deck "Xpfd ref_d fb_d up_d dn_d pfd_model delay=$detector_delay reset=$reset_delay\n"
    append deck "Apump \[up_d dn_d\] \[up dn\] logic_to_analog\n"
    append deck "Ncp up dn en t0 t1 t2 t3 t4 t5 tune 0 pump\n"
    append deck "Nlpf tune preset vpreset 0 filter\n"
    append deck "Nbuf tune itune 0 buffer\nNfilt itune ring_tune 0 master_filter\n"
    append deck "Nring ring_tune b0 b1 b2 outp outn 0 master_ring\n"
    append deck "Nbuf1 tune itune1 0 buffer\nNfilt1 itune1 tile_tune 0 tile_filter\n"
    append deck "Ntile tile_tune b0 b1 b2 tilep tilen 0 tile_ring\n"
    append deck "Aclock \[outp\] \[clock_d\] ring_to_logic\n"
    append deck "Xdiv clock_d n0d n1d n2d n3d fb_d div_prog delay=$divider_delay start=$edges\n"
    append deck "Aprobe \[ref_d fb_d\] \[refm fbm\] logic_to_analog\n"

    # Fitted models
    append deck ".model pump cp_model unit=$unit vlogic=1 vlow=0.05 vhigh={vdd-0.05} cup=$cup cdn=$cdn"
    append deck " ioverlap=$ioverlap\n"
    append deck ".model filter lpf_model r1=$r1 c1=$c1 c2=$c2 vlogic={vdd}\n"
    append deck ".model buffer tunebuf_ideal rconv=20e3\n"
    append deck ".model master_filter tunefilt_ideal rconv=20e3 tau=$lag_master\n"
    append deck ".model tile_filter tunefilt_ideal rconv=20e3 tau=$lag_tile\n"
    set parameters ""
    for {set b 0} {$b < 8} {incr b} {
        set row [expr {[info exists table($b)] ? $table($b) : $table($band)}]
        foreach k {0 1 2 3 4} f $row {
            append parameters " f${b}_$k=[format %.6g $f]"
        }
    }
    lassign $ring_steps steps edge_steps
    set common "vlogic=1 vswing=0.85 share=$share treg=$treg steps=$steps edge_steps=$edge_steps"
    append deck ".model master_ring ring_vco$parameters $common phase0=$phase0\n"
    append deck ".model tile_ring ring_vco$parameters $common\n"

    append deck ".options method=trap\n.control\n"
    foreach model {ring cp lpf tunebuf tunefilt} {
        append deck "pre_osdi [file join $osdi $model.osdi]\n"
    }
    append deck "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    append deck "tran 1n $stop\n"
    append deck "wrdata [file join $bench::dir $name.txt] refm fbm outp tilep tune\n"
    append deck ".endc\n.end\n"
    return $deck
}
