# Tests of the logic bench's VCD reader
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests] {*}$argv
source [file join $root benches lib ctrl_loop.tcl]

# Compare numbers to a part in a billion
proc numbers {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got]} {
            return 0
        }
        if {abs($got - $want) > 1e-9 * max(abs($want), abs($got)) + 1e-21} {
            return 0
        }
    }
    return 1
}
customMatch numbers numbers

set vcd [file join $cases ctrl_edges.vcd]

test vcd-rising-ref "rising reference edges in seconds" -match numbers -body {
    set changes [ctrl_loop::vcd_read $vcd {ref_d fb_d cp_en_d}]
    ctrl_loop::edges [dict get $changes ref_d] 1
} -result {5e-9 25e-9}

test vcd-falling-fb "falling feedback edges are not the rising ones" -match numbers -body {
    set changes [ctrl_loop::vcd_read $vcd {fb_d}]
    ctrl_loop::edges [dict get $changes fb_d] 0
} -result {9e-9 29e-9}

test vcd-rising-fb "rising feedback edges lag the reference by 2 ns" -match numbers -body {
    set changes [ctrl_loop::vcd_read $vcd {ref_d fb_d}]
    set lags {}
    foreach ref [ctrl_loop::edges [dict get $changes ref_d] 1] fb [ctrl_loop::edges [dict get $changes fb_d] 1] {
        lappend lags [expr {$fb - $ref}]
    }
    set lags
} -result {2e-9 2e-9}

test vcd-start-level "a level held from the start is no edge" -match numbers -body {
    set changes [ctrl_loop::vcd_read $vcd {cp_en_d}]
    concat [llength [ctrl_loop::edges [dict get $changes cp_en_d] 1]] [ctrl_loop::edges [dict get $changes cp_en_d] 0]
} -result {0 26.5e-9}

test vcd-level-order "levels before and after a fall" -body {
    set changes [ctrl_loop::vcd_read $vcd {cp_en_d}]
    list [ctrl_loop::level_at [dict get $changes cp_en_d] 26e-9] [ctrl_loop::level_at [dict get $changes cp_en_d] 27e-9]
} -result {1 0}

test vcd-missing-file "a missing file fails" -body {
    ctrl_loop::vcd_read [file join $cases no_such.vcd] {ref_d}
} -returnCodes error -match glob -result "*cannot read*"

test vcd-missing-signal "a missing signal fails" -body {
    ctrl_loop::vcd_read $vcd {ref_d clk_en_d}
} -returnCodes error -match glob -result "*no signal clk_en_d*"

test vcd-garbled "a garbled line fails" -body {
    ctrl_loop::vcd_read [file join $cases ctrl_garbled.vcd] {ref_d}
} -returnCodes error -match glob -result "*not a change*"

test table-short "a band table with a missing band fails" -body {
    ctrl_loop::deck [lrepeat 7 {1e8 2e8 3e8 4e8 5e8}] -vvp ctrl.vvp
} -returnCodes error -match glob -result "*7 rows*"

test table-garbled "a band table with a word for a frequency fails" -body {
    ctrl_loop::deck [lreplace [lrepeat 8 {1e8 2e8 3e8 4e8 5e8}] 3 3 {1e8 2e8 fast 4e8 5e8}] -vvp ctrl.vvp
} -returnCodes error -match glob -result "*band 3 point 2*"

# Steps in the model card of one ring
proc ring_steps {text card} {
    set joined [string map {"\n+" " "} $text]
    if {![regexp -line "^\\.model $card ring_vco.* steps=(\\S+) edge_steps=(\\S+)" $joined -> steps edge]} {
        return "no card $card"
    }
    return [list $steps $edge]
}

test deck-slave-steps "the slave's steps reach the slave's card and not the master's" -body {
    set text [ctrl_loop::deck [lrepeat 8 {1e8 2e8 3e8 4e8 5e8}] -vvp ctrl.vvp -root $root -steps {5 20} \
        -slave_steps {4 10}]
    list [ring_steps $text ctrl_ring] [ring_steps $text ctrl_slave]
} -result {{5 20} {4 10}}

test deck-slave-default "the slave keeps 10 steps a cycle unless told" -body {
    set text [ctrl_loop::deck [lrepeat 8 {1e8 2e8 3e8 4e8 5e8}] -vvp ctrl.vvp -root $root -steps {10 40}]
    list [ring_steps $text ctrl_ring] [ring_steps $text ctrl_slave]
} -result {{10 40} {10 10}}

test deck-no-slave "-slave 0 drops the slave's ring, tune copy and bridge and keeps the master's ring" -body {
    set text [ctrl_loop::deck [lrepeat 8 {1e8 2e8 3e8 4e8 5e8}] -vvp ctrl.vvp -root $root -steps {5 20} \
        -slave 0]
    list [ring_steps $text ctrl_ring] [ring_steps $text ctrl_slave] [regexp -nocase {slave|itune1} $text]
} -result {{5 20} {no card ctrl_slave} 0}

puts "ctrl_loop.test: tune copy and taps"

# Value of one element line's last field
proc element_value {text name} {
    if {![regexp -line "^$name \\S+ \\S+(?: \\S+ \\S+)? (\\S+)\$" $text -> value]} {
        return "no element $name"
    }
    return $value
}

test tune-copy-values "the tune copy converts through rconv and lags by tau" -match numbers -body {
    set text [ctrl_loop::deck [lrepeat 8 {1e8 2e8 3e8 4e8 5e8}] -vvp ctrl.vvp -root $root -tunebuf_r 20e3 \
        -tau 16e-9 -slave 0]
    list [element_value $text Gtunebuf] [element_value $text Rtunefilt] [element_value $text Ctunefilt] \
        [element_value $text Etunefilt]
} -result {-5e-05 20000 8e-13 1}

test tune-copy-slave "the slave gets a tune copy of its own, from tune to slavetune" -body {
    set text [ctrl_loop::deck [lrepeat 8 {1e8 2e8 3e8 4e8 5e8}] -vvp ctrl.vvp -root $root]
    list [regexp -line {^Gtunebuf1 itune1 0 tune 0 } $text] [regexp -line {^Etunefilt1 slavetune 0 itune1 0 1$} $text] \
        [regexp -line {^Etunefilt ringtune 0 itune 0 1$} $text]
} -result {1 1 1}

test taps-order "code 0 picks the low tap, code 1 the middle one, codes 2 and 3 the high one" -body {
    set text [ctrl_loop::deck [lrepeat 8 {1e8 2e8 3e8 4e8 5e8}] -vvp ctrl.vvp -root $root -taps {0.41 0.52 0.66}]
    regexp -line {^Btaps taplevel 0 V=(.*)$} $text -> expression
    set levels {}
    foreach {psel0 psel1} {0 0 1.2 0 0 1.2 1.2 1.2} {
        set vdd 1.2
        set formula [string map [list v(psel0) $psel0 v(psel1) $psel1 vdd \$vdd] $expression]
        lappend levels [expr $formula]
    }
    set levels
} -result {0.41 0.52 0.66 0.66}

test taps-resistance "each code draws on its own tap's path to C1, and the filter's switch takes -ron" -body {
    set text [ctrl_loop::deck [lrepeat 8 {1e8 2e8 3e8 4e8 5e8}] -vvp ctrl.vvp -root $root -taps {0.41 0.52 0.66} \
        -tap_r {100 300 900} -ron 1]
    regexp -line {^Btapr taplevel vpreset I=\(v\(taplevel\)-v\(vpreset\)\)/(.*)$} $text -> expression
    set paths {}
    foreach {psel0 psel1} {0 0 1.2 0 0 1.2 1.2 1.2} {
        set vdd 1.2
        set formula [string map [list v(psel0) $psel0 v(psel1) $psel1 vdd \$vdd] $expression]
        lappend paths [expr $formula]
    }
    list $paths [regexp -line {^\.model ctrl_lpf lpf_model .* ron=1 } $text]
} -result {{100 300 900 900} 1}

test deck-pump-gated "the pump's switch drives pass through cp_en, and the logic still reads the detector" -body {
    set text [ctrl_loop::deck [lrepeat 8 {1e8 2e8 3e8 4e8 5e8}] -vvp ctrl.vvp -root $root]
    list [regexp -line {^Aupgate \[up_d cp_en_d\] up_gated_d ctrl_gate$} $text] \
        [regexp -line {^Adngate \[dn_d cp_en_d\] dn_gated_d ctrl_gate$} $text] \
        [regexp -line {^Apump \[up_gated_d dn_gated_d\] \[up dn\] logic_to_supply$} $text] \
        [regexp {Actrl \[ref_d fb_d up_d dn_d\]} $text]
} -result {1 1 1 1}

puts "ctrl_loop.test: reference"

# Level of the reference source at one time, with vdd at 1.2 V
proc reference_level {text time} {
    if {![regexp -line {^Bref refsource 0 V=(.*)$} $text -> formula]} {
        error "no Bref"
    }
    return [expr [string map [list time $time vdd 1.2] $formula]]
}

test reference-levels "ramps rise from 5 ns and fall from 15 ns over 100 ps, every 20 ns" -match numbers -body {
    set text [ctrl_loop::reference 20e-9 5e-9 100e-12]
    lmap time {0 4.9e-9 5.05e-9 5.1e-9 10e-9 15.05e-9 16e-9 25.025e-9 35.075e-9} {reference_level $text $time}
} -result {0 0 0.6 1.2 1.2 0.6 0 0.3 0.3}

test reference-edges "Vedges breaks the step 1 ps after each middle crossing" -match numbers -body {
    set text [ctrl_loop::reference 20e-9 5e-9 100e-12]
    regexp -line {^Vedges edges 0 pwl\(([^)]*)\) r=0 td=(\S+)$} $text -> points delay
    concat $points $delay
} -result {0 0 10e-9 0 20e-9 0 5.051e-9}

test reference-load "the source drives ref through 50 Ohm" -body {
    regexp -line {^Rref refsource ref 50$} [ctrl_loop::reference 20e-9 5e-9 100e-12]
} -result 1

cleanupTests
