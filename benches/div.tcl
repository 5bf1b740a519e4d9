# Divider bench
source [file join [file dirname [info script]] lib bench.tcl]
bench::setup

set ratios {5 6 7 8 9 10}
set moderate 500
set search {700 900 1200 1500 2000 2500 3000}

# Build one deck with a divider for each N, each behind its own clock buffer
proc deck {title mhz start cycles} {
    global ratios
    set period [expr {1e-6 / $mhz}]
    set edge [expr {min(100e-12, $period / 4)}]
    set high [expr {$period / 2 - $edge}]
    set last [lindex $ratios end]
    set vdd [bench::vdd]

    set text [bench::preamble "* $title"]
    append text [bench::include spice/div.sp]
    append text ".options method=trap\n"
    append text "vbuf buf 0 {vdd}\n"
    append text "vclk src 0 pulse(0 {vdd} [expr {$period / 4}] $edge $edge $high $period)\n"
    append text "vhigh code 0 {vdd}\n"

    set waves {}
    foreach n $ratios {
        # Stand in for the level shifter
        append text "rclk$n src in$n 1k\n"
        append text "xp1_$n mid$n in$n buf buf sg13_lv_pmos w=1u l=0.13u ng=1 m=1\n"
        append text "xn1_$n mid$n in$n 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\n"
        append text "xp2_$n clk$n mid$n buf buf sg13_lv_pmos w=4u l=0.13u ng=1 m=1\n"
        append text "xn2_$n clk$n mid$n 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1\n"

        # Tie the code through its driver resistance
        set code {}
        foreach bit {0 1 2 3} {
            set level [expr {($n >> $bit) & 1 ? "code" : "0"}]
            append text "rn${n}_$bit $level n${n}_$bit 1k\n"
            lappend code n${n}_$bit
        }
        append text "vdd$n vdd$n 0 {vdd}\n"
        append text "xdiv$n clk$n [join $code] out$n vdd$n 0 div\n"

        # Load with the PFD input and its wire
        append text "xcw$n out$n 0 cparasitic C=5f\n"
        append text "xpl$n pfd$n out$n vdd$n vdd$n sg13_lv_pmos w=1u l=0.13u ng=1 m=1\n"
        append text "xnl$n pfd$n out$n 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\n"
        lappend waves v(out$n)

        # Hold the counter at 1 for the operating point
        # With the flag low (worst) it wraps through 0 and takes 16 cycles to reach the reload.
        # With the flag high (loaded) the first clock edge reloads N and raises out.
        set flag [expr {$start eq "worst" ? $vdd : 0}]
        foreach bit {0 1 2 3} {
            set level [expr {$bit == 0 ? $vdd : 0}]
            append text ".ic v(xdiv$n.xbit$bit.state)=$level v(xdiv$n.xbit$bit.eval)=$vdd\n"
        }
        append text ".ic v(xdiv$n.xdetect.state)=$flag v(xdiv$n.xdetect.eval)=$vdd\n"
        append text ".ic v(xdiv$n.xout.state)=$vdd v(xdiv$n.xout.eval)=$vdd\n"
    }
    lappend waves v(clk$last)

    # Run and write the output and clock waves
    set stop [expr {$cycles * $period}]
    append text ".control\n"
    append text "tran [expr {$period / 50}] $stop 0 [expr {$period / 20}]\n"
    append text "set wr_singlescale\n"
    append text "wrdata [file join $bench::dir $title.txt] [join $waves]\n"

    # Average the supply of the largest ratio over one output period in steady state
    set from [expr {20 * $period}]
    set to [expr {$from + $last * $period}]
    if {$to < $stop} {
        append text "meas tran supply avg i(vdd$last) from=$from to=$to\n"
    }
    append text ".endc\n"
    append text ".end\n"
    return $text
}

# Return the rising crossings of every column of a wrdata file
proc crossings {path level} {
    set in [open $path r]
    set previous {}
    set edges {}
    while {[gets $in line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] < 2 || ![string is double -strict [lindex $values 0]]} {
            continue
        }
        if {$previous eq ""} {
            set edges [lrepeat [expr {[llength $values] - 1}] {}]
            set previous $values
            continue
        }
        set time [lindex $values 0]
        set before [lindex $previous 0]
        for {set column 1} {$column < [llength $values]} {incr column} {
            set low [lindex $previous $column]
            set now [lindex $values $column]
            if {$low < $level && $now >= $level} {
                set crossing [expr {$before + ($time - $before) * ($level - $low) / ($now - $low)}]
                set index [expr {$column - 1}]
                lset edges $index [concat [lindex $edges $index] $crossing]
            }
        }
        set previous $values
    }
    close $in
    return $edges
}

# Return input cycles per output cycle from the first three output edges, or nothing
proc ratio {times n period} {
    if {[llength $times] < 3} {
        return ""
    }
    for {set k 1} {$k < 3} {incr k} {
        set cycles [expr {([lindex $times $k] - [lindex $times [expr {$k - 1}]]) / $period}]
        if {abs($cycles - $n) > 0.1} {
            return ""
        }
    }
    return [expr {([lindex $times 2] - [lindex $times 0]) / 2 / $period}]
}

# Check every ratio at one input frequency
proc divides {mhz start cycles} {
    global ratios
    set title div_$mhz
    set log [bench::run $title [deck $title $mhz $start $cycles]]
    set edges [crossings [file join $bench::dir $title.txt] [expr {[bench::vdd] / 2}]]
    set clock [lindex $edges end]
    if {[llength $clock] < 10} {
        bench::fail "$title: the input clock does not toggle"
    }
    set period [expr {([lindex $clock end] - [lindex $clock 0]) / ([llength $clock] - 1)}]
    set result [dict create log $log good 1 first {}]
    foreach n $ratios times [lrange $edges 0 end-1] {
        set value [ratio $times $n $period]
        dict set result $n $value
        dict lappend result first [expr {[llength $times] ? round([lindex $times 0] / $period) : "none"}]
        if {$value eq ""} {
            dict set result good 0
        }
    }
    return $result
}

# Measure every ratio and the power at the moderate clock, from the slowest start
set result [divides $moderate worst 38]
puts "bench: first output edge after [dict get $result first] input cycles for N $ratios"
foreach n $ratios {
    set value [dict get $result $n]
    if {$value eq ""} {
        puts "bench: N $n divides wrong at $moderate MHz"
        set value 0
    }
    bench::figure div_ratio_n$n $value
}
set supply [bench::measure [dict get $result log] supply]
bench::figure div_power_uw [expr {-$supply * [bench::vdd] * 1e6}]

# Bisect the list for the highest clock that every ratio divides
set fmax 0
if {[dict get $result good]} {
    set fmax $moderate
    set low -1
    set high [llength $search]
    for {set step 0} {$step < 5 && $high - $low > 1} {incr step} {
        set middle [expr {($low + $high) / 2}]
        set mhz [lindex $search $middle]
        if {[dict get [divides $mhz loaded 22] good]} {
            puts "bench: $mhz MHz divides right"
            set low $middle
            set fmax $mhz
        } else {
            puts "bench: $mhz MHz divides wrong"
            set high $middle
        }
    }
}
bench::figure fmax_mhz $fmax
