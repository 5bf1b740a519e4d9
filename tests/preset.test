# Preset step tests
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches lib bench.tcl]
source [file join $root benches lib preset.tcl]

# Raise an error instead of leaving the process, so a failed read can be tested
proc bench::fail {message} {
    error $message
}

customMatch numbers numbers_match
proc numbers_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {abs($a - $e) > 1e-6 * max(abs($e), 1e-12)} {
            return 0
        }
    }
    return 1
}

# Average of a first-order step over a window, written out
proc step_average {start level tau hold width} {
    return [expr {$level + ($start - $level) * $tau / $width * exp(-$hold / $tau) * (1 - exp(-$width / $tau))}]
}

# Ring whose frequency rises linearly with tune
proc ring_line {tune} {
    return [expr {300e6 + 400e6 * $tune}]
}

puts "preset.test: window residue and time constant"

test residue-known {1 us against a 0.64 us hold and a 10.24 us window} -match numbers -body {
    preset::window_residue 1e-6 0.64e-6 10.24e-6
} -result 0.0514916

test fit-down {a step down from the middle tap gives back its 1.5 us} -match numbers -body {
    preset::fit_tau 0.55 0.425 [step_average 0.55 0.425 1.5e-6 0.64e-6 10.24e-6] 0.64e-6 10.24e-6
} -result 1.5e-6

test fit-up {a step up to the high tap gives back its 0.3 us} -match numbers -body {
    preset::fit_tau 0.43 0.675 [step_average 0.43 0.675 0.3e-6 0.64e-6 10.24e-6] 0.64e-6 10.24e-6
} -result 0.3e-6

test fit-hold {the same average with twice the hold needs a longer time constant} -body {
    set average [step_average 0.43 0.675 0.3e-6 0.64e-6 10.24e-6]
    expr {[preset::fit_tau 0.43 0.675 $average 1.28e-6 10.24e-6] > 0.4e-6}
} -result 1

test fit-settled {an average at the tap returns the floor} -match numbers -body {
    preset::fit_tau 0.43 0.675 0.675 0.64e-6 10.24e-6
} -result 1e-9

test fit-past-start {an average beyond the step's start fails} -body {
    preset::fit_tau 0.55 0.425 0.56 0.64e-6 10.24e-6
} -returnCodes error -match glob -result "*does not lie between*"

test fit-no-step {a step of no size fails} -body {
    preset::fit_tau 0.55 0.55 0.55 0.64e-6 10.24e-6
} -returnCodes error -match glob -result "*no size*"

test fit-garbled {a word for the average fails} -body {
    preset::fit_tau 0.55 0.425 low 0.64e-6 10.24e-6
} -returnCodes error -match glob -result "*"

puts "preset.test: share of the span"

test share-known {counts 0.43 and 0.61 V against taps 0.425 and 0.675 V} -match numbers -body {
    preset::share {low 0.425 high 0.675} {low 0.43 high 0.61}
} -result 0.72

test share-swapped-taps {taps given high below low fail} -body {
    preset::share {low 0.675 high 0.425} {low 0.43 high 0.61}
} -returnCodes error -match glob -result "*does not lie above*"

test share-swapped-counts {counts that fall from low to high fail} -body {
    preset::share {low 0.425 high 0.675} {low 0.61 high 0.43}
} -returnCodes error -match glob -result "*no span*"

test share-missing {a missing count fails} -body {
    preset::share {low 0.425 high 0.675} {low 0.43}
} -returnCodes error -match glob -result "*high*"

puts "preset.test: counted frequencies"

test mean-line {a linear ring's mean is its frequency at the step's mean tune} -body {
    set mean [preset::mean_frequency ring_line 0.55 0.425 1e-6 0.64e-6 10.24e-6]
    set expected [ring_line [step_average 0.55 0.425 1e-6 0.64e-6 10.24e-6]]
    expr {abs($mean / $expected - 1) < 1e-5}
} -result 1

test mean-settled {a fast path gives the frequency at the tap} -match numbers -body {
    preset::mean_frequency ring_line 0.55 0.425 1e-9 0.64e-6 10.24e-6
} -result 470e6

test counts-settled {fast taps count the settled taps' frequencies} -match numbers -body {
    preset::count_frequencies ring_line {hold 32 tap_low 0.425 tap_mid 0.55 tap_high 0.675 tau_low 1e-9
        tau_mid 1e-9 tau_high 1e-9}
} -result {470e6 570e6}

test counts-slow {slow taps shrink the counted difference as their window averages do} -body {
    set fit {hold 32 tap_low 0.425 tap_mid 0.55 tap_high 0.675 tau_low 1.5e-6 tau_mid 2e-6 tau_high 2.4e-6}
    lassign [preset::count_frequencies ring_line $fit] low high
    set low_tune [step_average 0.55 0.425 1.5e-6 0.64e-6 10.24e-6]
    set end_low [expr {0.425 + 0.125 * exp(-10.88e-6 / 1.5e-6)}]
    set high_tune [step_average $end_low 0.675 2.4e-6 0.64e-6 10.24e-6]
    list [expr {abs($low / [ring_line $low_tune] - 1) < 1e-5}] [expr {abs($high / [ring_line $high_tune] - 1) < 1e-5}] \
        [expr {($high - $low) / 100e6 < 0.8}]
} -result {1 1 1}

puts "preset.test: fit from the logs"

# Logs as ngspice prints the measures, for a path of 1.2 and 2 us and a release 0.5 hold-lengths out
proc steps_log {} {
    set low [step_average 0.55 0.425 1.2e-6 0.64e-6 10.24e-6]
    set end_low [expr {0.425 + 0.125 * exp(-10.88e-6 / 1.2e-6)}]
    set high [step_average $end_low 0.675 2e-6 0.64e-6 10.24e-6]
    set release [expr {0.55 + 0.125 * exp(-1)}]
    return "count_low = $low\ncount_high = $high\nat_low_start = 0.55\nat_high_start = $end_low\nat_mid_start = 0.675\nat_release = $release\n"
}
set taps_log "tap_low = 0.425\ntap_mid = 0.55\ntap_high = 0.675\n"

test fit-logs {the fits give back the path's time constants} -match numbers -body {
    set fit [preset::fit $taps_log [steps_log] 32]
    list [dict get $fit tau_low] [dict get $fit tau_high] [dict get $fit tau_mid]
} -result {1.2e-6 2e-6 0.64e-6}

test fit-logs-share {the share is the window averages' difference over the taps'} -body {
    set fit [preset::fit $taps_log [steps_log] 32]
    expr {abs([dict get $fit share] - ([dict get $fit count_high] - [dict get $fit count_low]) / 0.25) < 1e-12
        && [dict get $fit share] < 0.9}
} -result 1

test fit-logs-missing {a missing measure fails} -body {
    preset::fit $taps_log [string map {count_high count_hi} [steps_log]] 32
} -returnCodes error -match glob -result "*count_high is missing*"

test fit-logs-garbled {a garbled tap fails} -body {
    preset::fit [string map {0.675 0.6x75} $taps_log] [steps_log] 32
} -returnCodes error -match glob -result "*tap_high*"

test fit-logs-release-away {a release further from the middle tap than its start fails} -body {
    preset::fit $taps_log [regsub -line {^at_release = .*$} [steps_log] {at_release = 0.70}] 32
} -returnCodes error -match glob -result "*release*"

puts "preset.test: hold from the sequencer"

test hold-sequencer {the sequencer's hold is read} -body {
    string is integer -strict [preset::hold_cycles $root]
} -result 1

test hold-missing {a folder without the sequencer fails} -body {
    preset::hold_cycles [file join $here cases]
} -returnCodes error -match glob -result "*no PRESET_CYCLES*"

cleanupTests
