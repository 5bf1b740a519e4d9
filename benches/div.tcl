# Divider bench
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] .. scripts measure.tcl]
bench::setup

set ratios {5 6 7 8 9 10}
set moderate 500
set search {700 900 1200 1500 2000 2500 3000}
set vreg 0.85

# Input cycles before the first output edge, from each start
set lead [dict create worst 17 loaded 1]

# Build one deck with the divider for one N behind its own level shifter
# Each N runs in a deck of its own. The dividers share nothing but ideal sources, and a deck of six
# took 7.7 times as long as a deck of one. Each run stops one cycle after its third output edge.
proc deck {title mhz start n} {
    global vreg lead
    set period [expr {1e-6 / $mhz}]
    set edge [expr {min(100e-12, $period / 4)}]
    set high [expr {$period / 2 - $edge}]
    set cycles [expr {[dict get $lead $start] + 2 * $n + 1}]
    set vdd [bench::vdd]

    set text [bench::preamble "* $title"]
    append text [bench::include spice/div.sp]
    append text ".options method=trap\n"
    append text "vbuf buf 0 {vdd}\n"
    append text "vring ring 0 $vreg\n"

    # Differential clock of the ring's swing
    append text "vclkp srcp 0 pulse(0 $vreg [expr {$period / 4}] $edge $edge $high $period)\n"
    append text "vclkn srcn 0 pulse($vreg 0 [expr {$period / 4}] $edge $edge $high $period)\n"
    append text "vhigh code 0 {vdd}\n"

    # Level shifter behind the ring's output resistance, with the master's clock wire
    append text "rclkp srcp inp 1k\nrclkn srcn inn 1k\n"
    append text "xlvlsh inp inn clk ring buf 0 lvlsh\n"
    append text "xwclk clk 0 cparasitic C=5f\n"

    # Tie the code through its driver resistance
    set code {}
    foreach bit {0 1 2 3} {
        set level [expr {($n >> $bit) & 1 ? "code" : "0"}]
        append text "rn$bit $level n$bit 1k\n"
        lappend code n$bit
    }
    append text "vdiv vdiv 0 {vdd}\n"
    append text "xdiv clk [join $code] out vdiv 0 div\n"

    # Load with the PFD input and its wire
    append text "xcw out 0 cparasitic C=5f\n"
    append text "xpl pfd out vdiv vdiv sg13_lv_pmos w=1u l=0.13u ng=1 m=1\n"
    append text "xnl pfd out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\n"

    # Hold the counter at 1 for the operating point
    # With the flag low (worst) it wraps through 0 and takes 16 cycles to reach the reload.
    # With the flag high (loaded) the first clock edge reloads N and raises out.
    set flag [expr {$start eq "worst" ? $vdd : 0}]
    foreach bit {0 1 2 3} {
        set level [expr {$bit == 0 ? $vdd : 0}]
        append text ".ic v(xdiv.xbit$bit.state)=$level v(xdiv.xbit$bit.eval)=$vdd\n"
    }
    append text ".ic v(xdiv.xdetect.state)=$flag v(xdiv.xdetect.eval)=$vdd\n"
    append text ".ic v(xdiv.xout.state)=$vdd v(xdiv.xout.eval)=$vdd\n"

    # Run and write the output and clock waves
    set stop [expr {$cycles * $period}]
    append text ".control\n"
    append text "tran [expr {$period / 50}] $stop 0 [expr {$period / 20}]\n"
    append text "set wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
    append text "wrdata [file join $bench::dir $title.txt] v(out) v(clk)\n"

    # Average the supply of the largest ratio over one output period in steady state
    set from [expr {20 * $period}]
    set to [expr {$from + $n * $period}]
    if {$n == [lindex $::ratios end] && $to < $stop} {
        append text "meas tran supply avg i(vdiv) from=$from to=$to\n"
    }
    append text ".endc\n"
    append text ".end\n"
    return $text
}

# Check one N at one input frequency
proc divides_one {mhz start n} {
    set title div_${mhz}_n$n
    set log [bench::run $title [deck $title $mhz $start $n]]
    set table [measure::read_table [file join $bench::dir $title.txt]]
    set times [dict get $table time]
    set level [expr {[bench::vdd] / 2}]
    set edges [measure::crossings $times [dict get $table v(out)] $level rise]
    set clock [measure::crossings $times [dict get $table v(clk)] $level rise]
    set result [dict create log $log ratio "" first none]

    # Above its own speed the level shifter stops toggling, which fails the
    # search step like a wrong ratio, but never the moderate clock
    if {[llength $clock] < 10} {
        if {$mhz == $::moderate} {
            bench::fail "$title: the level shifter's output does not toggle"
        }
        puts "bench: $title: the level shifter's output does not toggle"
        return $result
    }
    set period [expr {([lindex $clock end] - [lindex $clock 0]) / ([llength $clock] - 1)}]
    dict set result ratio [measure::division_ratio $edges $n $period]
    if {[llength $edges]} {
        dict set result first [expr {round([lindex $edges 0] / $period)}]
    }
    return $result
}

# Check every N at one input frequency
# A search step stops at the first N that fails, since the step has then failed.
proc divides {mhz start {stop_on_fail 1}} {
    global ratios
    set result [dict create good 1 first {}]
    foreach n $ratios {
        set one [divides_one $mhz $start $n]
        dict set result $n [dict get $one ratio]
        dict set result log$n [dict get $one log]
        dict lappend result first [dict get $one first]
        if {[dict get $one ratio] eq ""} {
            dict set result good 0
            if {$stop_on_fail} {
                break
            }
        }
    }
    return $result
}

# Measure every ratio and the power at the moderate clock, from the slowest start
set result [divides $moderate worst 0]
puts "bench: first output edge after [dict get $result first] input cycles for N $ratios"
foreach n $ratios {
    set value [dict get $result $n]
    if {$value eq ""} {
        puts "bench: N $n divides wrong at $moderate MHz"
        set value 0
    }
    bench::figure div_ratio_n$n $value
}
set last [lindex $ratios end]
set supply [bench::measure [dict get $result log$last] supply]
bench::figure div_power_uw [expr {-$supply * [bench::vdd] * 1e6}]

# Walk down the list to the highest clock that every N divides
# A failing step costs one short run of N 5, and a passing one all six, so only one step passes.
set fmax 0
if {[dict get $result good]} {
    set fmax $moderate
    foreach mhz [lsort -integer -decreasing $search] {
        if {[dict get [divides $mhz loaded] good]} {
            puts "bench: $mhz MHz divides right"
            set fmax $mhz
            break
        }
        puts "bench: $mhz MHz divides wrong"
    }
}
bench::figure fmax_mhz $fmax
