# Tile decks

namespace eval tile {}

# Band code as three sources
proc tile::band_lines {band} {
    set lines ""
    foreach bit {0 1 2} {
        append lines "vb$bit b$bit 0 [expr {(($band >> $bit) & 1) ? "{vdd}" : "0"}]\n"
    }
    return $lines
}

# Start values of a running ring, inside instance prefix, on a ground of offset volts
proc tile::ring_start {prefix outp outn vreg {offset 0}} {
    set high [format %.4f [expr {$vreg + $offset}]]
    set low [format %.4f $offset]
    set line ""
    append line " v($prefix.p1)=$high v($prefix.n1)=$low v($prefix.p2)=$low v($prefix.n2)=$high"
    append line " v($prefix.p3)=$high v($prefix.n3)=$low v($outp)=$low v($outn)=$high"
    return $line
}

# Start values of an open clock gate's latch
# A static latch holds either state at the operating point, and one that
# starts closed swallows the first ring cycle.
proc tile::gate_open {prefix} {
    set high [format %.4f [bench::vdd]]
    return " v($prefix.d)=$high v($prefix.q)=$high v($prefix.qb)=0"
}

# Tune path of a tile: the loop's tune through tunebuf and tunefilt
# The tunebuf's other outputs end in tile legs, as the other tiles' filters.
proc tile::tune_path_lines {tune} {
    set lines [bench::include spice/broadcast_load.sp]
    append lines "vtune tune 0 $tune\n"
    append lines [bench::tunebuf xtunebuf tune vdd vdd 0]
    append lines "xtunefilt itune0 ring_tune vreg 0 tunefilt\n"
    append lines [bench::broadcast_load {0} vreg]
    return $lines
}

# A tile ring behind its regulator, bias and tune path, with its level shifter
proc tile::ring_lines {band tune} {
    set lines "vdd vdd 0 {vdd}\n"
    append lines [regulator::bias_lines vdd]
    append lines "xreg vdd iref vreg vdd 0 reg\n"
    append lines [tile::tune_path_lines $tune]
    append lines [tile::band_lines $band]
    append lines "xring ring_tune b0 b1 b2 outp outn vreg 0 ring\n"
    append lines "xlvlsh outp outn ring_clk vreg vdd 0 lvlsh\nxwring ring_clk 0 cparasitic c=5f\n"
    append lines [regulator::bias_start]
    append lines ".nodeset v(vreg)=0.85\n.ic[tile::ring_start xring outp outn 0.85]"
    return $lines
}

# Frequency of a tile ring behind its regulator and tune path
# Each run lasts at most 45 ns and ends once its eleventh rising edge is past.
proc tile::ring_frequency {band tune} {
    return [regulator::ring_frequency search_b${band}_[string map {. p} [format %.4f $tune]] \
        "tile ring search, band $band, tune $tune" "[tile::ring_lines $band $tune]\n" ring_clk 3 11 45e-9 $band $tune]
}

# Times at which a tile's clk_en toggles, from a fixed-seed generator
# Each gap is 2.2 to 2.6 ns, plus a whole number of steps of extra from 0 to
# extras - 1. The first part steps the toggles through the clock's phase, and
# the extra makes some levels last several periods.
proc tile::toggles {start count seed extra extras} {
    set toggles {}
    set time $start
    for {set index 0} {$index < $count} {incr index} {
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set fraction [expr {$seed / 2147483648.0}]
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set steps [expr {($seed >> 16) % $extras}]
        set time [expr {$time + 2.2e-9 + 0.4e-9 * $fraction + $steps * $extra}]
        lappend toggles $time
    }
    return $toggles
}

# Source of a clk_en that starts at level (0 or 1) and toggles at the given
# times with 100 ps edges, through 1 kOhm and 150 fF of wire
proc tile::enable_lines {name node level toggles} {
    set vdd [bench::vdd]
    set pwl "0 [expr {$level ? $vdd : 0}]"
    foreach time $toggles {
        append pwl " [format %.6g $time] [expr {$level ? $vdd : 0}]"
        set level [expr {1 - $level}]
        append pwl " [format %.6g [expr {$time + 100e-12}]] [expr {$level ? $vdd : 0}]"
    }
    set lines "v$name ${name}_source 0 pwl($pwl)\n"
    append lines "r$name ${name}_source $node 1k\n"
    append lines "xw$name $node 0 cparasitic c=150f\n"
    return $lines
}

# Broadcast of tune and iref to three tiles from the tunebuf and bias block
# The other 14 tunebuf outputs end in tile legs.
# tune stands at the loop filter's node behind R1.
proc tile::broadcast_lines {tune} {
    set lines "vdd vdd 0 {vdd}\n"
    append lines "vtune source 0 $tune\nrtune source tune 12k\n"
    append lines [bench::include spice/broadcast_load.sp]
    append lines [bench::tunebuf xbuf tune vdd vdd 0]
    append lines [bench::broadcast_load {0 1 2} vdd]
    append lines "xbias vdd 0 0 vpreset icp iref0 iref1 iref2 vdd 0 bias\n"
    append lines "xicp icp icp 0 0 sg13_lv_nmos w=1u l=8u m=14\n"
    return $lines
}

# One slave tile k on its own supply and ground, its clock into 200 fF
proc tile::slave_lines {k supply ground enable} {
    set lines "vtile$k vdd$k $ground $supply\n"
    append lines "xtile$k itune$k iref$k b0 b1 b2 vdd $enable clk$k vdd$k $ground slave\n"
    append lines "xwitune$k itune$k 0 cparasitic c=150f\nxwiref$k iref$k 0 cparasitic c=150f\n"
    append lines "xload$k clk$k $ground cparasitic c=200f\n"
    return $lines
}

# Start values of slave k: its ring running and its vreg near its running value
# Returns an .ic part and a .nodeset part. Each regulator then finds its own
# operating point, since forcing vreg with .ic swings the pass gate at the
# start, which kicks the regulator's reference filter.
proc tile::slave_start {k vreg {offset 0}} {
    set ic [tile::ring_start xtile$k.xring xtile$k.outp xtile$k.outn $vreg $offset]
    set nodeset " v(xtile$k.vreg)=[format %.4f [expr {$vreg + $offset}]]"
    return [list $ic $nodeset]
}
