# Bench support
package require Tcl 8.6

namespace eval bench {
    variable dir ""
    variable header ""
    variable netlist ""
    variable root ""
}

# Read the corner from the environment
proc bench::setup {} {
    variable dir
    variable header
    variable netlist
    variable root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            bench::fail "$name is not set; run the bench through signoff"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set root [pwd]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            bench::fail "cannot read $path"
        }
    }
    bench::write_spiceinit $dir
    puts "bench: corner $::env(SIGNOFF_CORNER) in $dir"
}

proc bench::corner {} {
    return $::env(SIGNOFF_CORNER)
}

proc bench::vdd {} {
    return $::env(SIGNOFF_VDD)
}

# Write the kit's models and one thread into the run folder
proc bench::write_spiceinit {folder} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set out [open [file join $folder .spiceinit] w]
    puts $out "set num_threads=1"
    puts $out "set ngbehavior=hsa"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $out "osdi '[file join $kit osdi $model.osdi]'"
    }
    close $out
}

# Lines that every deck starts with
proc bench::preamble {title} {
    variable header
    variable netlist
    variable root
    set text "$title\n"
    append text ".include $header\n"
    append text ".include $netlist\n"
    return $text
}

# Include one of the project's SPICE files
proc bench::include {relative} {
    variable root
    set path [file join $root $relative]
    if {![file readable $path]} {
        bench::fail "cannot read $path"
    }
    return ".include $path\n"
}

# Run one deck in batch mode and return its log
proc bench::run {name deck} {
    lassign [bench::attempt $name $deck] status log
    if {$status ne "ok"} {
        bench::fail $status
    }
    return $log
}

# Run one deck and return its status ("ok" or the reason it failed) and log
proc bench::attempt {name deck} {
    variable dir
    set deckfile [file join $dir $name.cir]
    set logfile [file join $dir $name.log]
    set out [open $deckfile w]
    puts -nonewline $out $deck
    close $out
    puts "bench: ngspice $name"
    set start [clock milliseconds]
    set status [catch {exec ngspice -b $deckfile >& $logfile} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set log [bench::slurp $logfile]
    if {$status} {
        return [list "ngspice $name failed: $message" $log]
    }
    set problem [bench::log_problem $name $log]
    if {$problem ne ""} {
        return [list $problem $log]
    }
    foreach line [regexp -nocase -all -inline -line {^.*singular matrix.*$} $log] {
        puts "bench: $name: gmin stepping got past a warning: [string trim $line]"
    }
    puts "bench: $name took [format %.1f $seconds] s"
    return [list ok $log]
}

# Return the first error line of a run's log, or nothing
# A singular matrix that gmin stepping gets past is only a warning: the run goes on from the
# operating point that gmin stepping finds, and bench::attempt prints the warning.
proc bench::log_problem {name log} {
    foreach pattern {{Error} {error:} {Timestep too small} {singular matrix} {simulation\(s\) aborted} {no such vector}} {
        foreach line [regexp -nocase -all -inline -line "^.*$pattern.*\$" $log] {
            if {![bench::gmin_warning $line]} {
                return "ngspice $name: $line"
            }
        }
    }
    return ""
}

# Tell a singular-matrix warning that gmin stepping got past from an error
# A Verilog-A model's debug print can share the warning's line, since ngspice writes the two to different
# streams.
proc bench::gmin_warning {line} {
    return [regexp -nocase {^(OSDI\(debug\) \S*)?warning: singular matrix} $line]
}

# Read one measure printed as "name = value" from a log
proc bench::measure {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value]} {
        bench::fail "measure $name is missing"
    }
    if {![string is double -strict $value]} {
        bench::fail "measure $name is not a number: $value"
    }
    return $value
}

# Trim constant from the control logic's KTRIM register at reset
proc bench::ktrim {root} {
    set registers [file join $root rtl abetra_regs.sv]
    if {![file readable $registers]
            || ![regexp {KTRIM_RESET\s*=\s*12'd([0-9]+)} [bench::slurp $registers] -> ktrim]} {
        bench::fail "no KTRIM_RESET in $registers"
    }
    return [scan $ktrim %d]
}

proc bench::slurp {path} {
    if {![file readable $path]} {
        bench::fail "cannot read $path"
    }
    set in [open $path r]
    set text [read $in]
    close $in
    return $text
}

# Find the band and tune at which a ring runs at the target
# measure is a command that takes a band and a tune and returns the ring's frequency.
proc bench::lock_point {measure ftarget tune_middle tune_low tune_high} {

    # Walk from band 2 toward the target until two neighbouring bands bracket it
    set code 2
    set freq($code) [{*}$measure $code $tune_middle]
    set direction [expr {$freq($code) > $ftarget ? 1 : -1}]
    set band -1
    for {set count 0} {$count < 7} {incr count} {
        set next [expr {$code + $direction}]
        if {$next < 0 || $next > 7} {
            set band $code
            break
        }
        set freq($next) [{*}$measure $next $tune_middle]
        if {($freq($next) - $ftarget) * ($freq($code) - $ftarget) <= 0} {
            set band [expr {abs(log($freq($next) / $ftarget)) < abs(log($freq($code) / $ftarget)) ? $next : $code}]
            break
        }
        set code $next
    }
    if {$band < 0} {
        bench::fail "no pair of bands brackets [expr {$ftarget / 1e6}] MHz at tune $tune_middle V"
    }

    # Move tune by one secant step toward the target
    set tune_a $tune_middle
    set freq_a $freq($band)
    set tune_b [expr {$freq_a < $ftarget ? $tune_middle + 0.05 : $tune_middle - 0.05}]
    set freq_b [{*}$measure $band $tune_b]
    if {$freq_b != $freq_a} {
        set tune_next [expr {$tune_b + ($ftarget - $freq_b) * ($tune_b - $tune_a) / ($freq_b - $freq_a)}]
        set tune_b [expr {min(max($tune_next, $tune_low), $tune_high)}]
    }
    return [list $band $tune_b]
}

# Outputs of the tunebuf: itune0 for the master and one for each of 16 tiles
proc bench::tune_outputs {} {
    set outputs {}
    for {set k 0} {$k <= 16} {incr k} {
        lappend outputs itune$k
    }
    return $outputs
}

# Tunebuf instance with all its outputs on the nets itune0 to itune16
proc bench::tunebuf {name tune en vdd vss} {
    return "$name $tune [join [bench::tune_outputs]] $en $vdd $vss tunebuf\n"
}

# Tile legs from spice/broadcast_load.sp on every tunebuf output that a deck does not use
# used lists the output numbers that the deck loads itself, and supply is the net that feeds the
# legs' tune filter lift.
proc bench::broadcast_load {used supply} {
    set lines ""
    for {set k 0} {$k <= 16} {incr k} {
        if {$k ni $used} {
            append lines "xleg$k itune$k $supply 0 tile_leg\n"
        }
    }
    return $lines
}

# Print a figure for signoff
proc bench::figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

proc bench::fail {message} {
    puts stderr "bench: $message"
    exit 1
}
