# Linear loop tests
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests] {*}$argv
source [file join $root scripts loop_linear.tcl]

set pi [expr {acos(-1)}]

# Return the expected value when the actual one is within a relative tolerance
proc near {actual expected tolerance} {
    if {![string is double -strict $actual]} {
        return $actual
    }
    if {abs($actual - $expected) > $tolerance * abs($expected)} {
        return $actual
    }
    return $expected
}

# Type-2 loop with R1 and C1 only
# With C2 = 0 and no tunefilt pole, G(s) = K (1 + s R1 C1) / s^2 with K = Icp Kvco / (N C1).
# |G| = 1 gives wc^2 = (K^2 tz^2 + sqrt(K^4 tz^4 + 4 K^2)) / 2, the margin is atan(wc tz), and the
# closed loop is second order with wn = sqrt(K) and zeta = tz wn / 2.
set hand {-kvco 100e6 -n 10 -icp 10e-6 -r1 10e3 -c1 100e-12 -c2 0 -tau 0}
set gain [expr {10e-6 * 100e6 / (10 * 100e-12)}]
set tz [expr {10e3 * 100e-12}]
set wc [expr {sqrt(($gain ** 2 * $tz ** 2 + sqrt($gain ** 4 * $tz ** 4 + 4 * $gain ** 2)) / 2)}]
set wn [expr {sqrt($gain)}]
set zeta [expr {$tz * $wn / 2}]
set spread [expr {1 + 2 * $zeta ** 2}]
set w3 [expr {$wn * sqrt($spread + sqrt($spread ** 2 + 1))}]
set hand_result [loop_linear::analyse {*}$hand]

test loop_linear-1.1 {crossover of the R1 C1 loop matches the closed form} -body {
    near [dict get $hand_result crossover] [expr {$wc / (2 * $pi)}] 1e-4
} -result [expr {$wc / (2 * $pi)}]

test loop_linear-1.2 {phase margin of the R1 C1 loop is atan(wc R1 C1)} -body {
    near [dict get $hand_result margin] [expr {atan($wc * $tz) * 180 / $pi}] 1e-4
} -result [expr {atan($wc * $tz) * 180 / $pi}]

test loop_linear-1.3 {closed-loop bandwidth of the R1 C1 loop matches the second-order form} -body {
    near [dict get $hand_result bandwidth] [expr {$w3 / (2 * $pi)}] 1e-4
} -result [expr {$w3 / (2 * $pi)}]

test loop_linear-1.4 {crossover of the R1 C1 loop is about 202 kHz} -body {
    near [dict get $hand_result crossover] 202.45e3 1e-3
} -result 202.45e3

test loop_linear-1.5 {a positive peaking from the zero} -body {
    expr {[dict get $hand_result peaking] > 0.5 && [dict get $hand_result peaking] < 6}
} -result 1

# Budget point with C2 and the tunefilt pole
set budget {-kvco 350e6 -n 10 -icp 17e-6 -r1 12e3 -c1 40e-12 -c2 2e-12 -tau 10e-9}
set budget_result [loop_linear::analyse {*}$budget]

test loop_linear-2.1 {budget crossover is 1.1 MHz} -body {
    near [dict get $budget_result crossover] 1.1e6 0.03
} -result 1.1e6

test loop_linear-2.2 {budget phase margin is 60 degrees} -body {
    near [dict get $budget_result margin] 60 0.02
} -result 60

test loop_linear-2.3 {budget closed-loop bandwidth is 1.7 MHz} -body {
    near [dict get $budget_result bandwidth] 1.7e6 0.05
} -result 1.7e6

test loop_linear-2.4 {budget peaking is 1.8 dB} -body {
    near [dict get $budget_result peaking] 1.8 0.05
} -result 1.8

test loop_linear-2.5 {C2 and the tunefilt pole take margin from the R1 C1 loop} -body {
    set bare [loop_linear::analyse -kvco 350e6 -n 10 -icp 17e-6 -r1 12e3 -c1 40e-12 -c2 0 -tau 0]
    set lost [expr {[dict get $bare margin] - [dict get $budget_result margin]}]
    expr {$lost > 10 && $lost < 16}
} -result 1

test loop_linear-2.6 {a negative kvco gives the same loop} -body {
    set flipped [loop_linear::analyse {*}[dict replace $budget -kvco -350e6]]
    near [dict get $flipped margin] [dict get $budget_result margin] 1e-12
} -result [dict get $budget_result margin]

# Icp suggestion
test loop_linear-3.1 {suggest_icp returns the budget Icp for the budget bandwidth} -body {
    set suggestion [loop_linear::suggest_icp -kvco 350e6 -n 10 -r1 12e3 -c1 40e-12 -c2 2e-12 -tau 10e-9 \
        -bandwidth [dict get $budget_result bandwidth] -margin 55]
    list [near [dict get $suggestion icp] 17e-6 1e-3] [dict get $suggestion met]
} -result {17e-6 1}

test loop_linear-3.2 {suggest_icp holds the margin when the bandwidth asks too much} -body {
    set suggestion [loop_linear::suggest_icp -kvco 350e6 -n 10 -r1 12e3 -c1 40e-12 -c2 2e-12 -tau 10e-9 \
        -bandwidth 10e6 -margin 55]
    list [near [dict get $suggestion margin] 55 1e-3] [dict get $suggestion met] \
        [expr {[dict get $suggestion bandwidth] < 10e6}]
} -result {55 0 1}

test loop_linear-3.3 {suggest_icp refuses a margin the filter cannot give} -body {
    loop_linear::suggest_icp -kvco 350e6 -n 10 -r1 12e3 -c1 40e-12 -c2 2e-12 -tau 10e-9 \
        -bandwidth 1e6 -margin 85
} -returnCodes error -match glob -result {*no Icp gives a phase margin of 85*}

# Garbled input
test loop_linear-4.1 {a value with a unit suffix is refused} -body {
    loop_linear::analyse {*}[dict replace $budget -icp 17uA]
} -returnCodes error -match glob -result {*-icp is not a decimal number*}

test loop_linear-4.8 {a hexadecimal or infinite value is refused} -body {
    list [catch {loop_linear::analyse {*}[dict replace $budget -r1 0x10]}] \
        [catch {loop_linear::analyse {*}[dict replace $budget -c2 Inf]}]
} -result {1 1}

test loop_linear-4.2 {a missing option is refused} -body {
    loop_linear::analyse {*}[dict remove $budget -tau]
} -returnCodes error -match glob -result {*-tau is missing*}

test loop_linear-4.3 {an unknown option is refused} -body {
    loop_linear::analyse {*}$budget -r2 1e3
} -returnCodes error -match glob -result {*unknown option "-r2"*}

test loop_linear-4.4 {a negative capacitor is refused} -body {
    loop_linear::analyse {*}[dict replace $budget -c1 -40e-12]
} -returnCodes error -match glob -result {*-c1 must be positive*}

test loop_linear-4.5 {a fractional divider ratio is refused} -body {
    loop_linear::analyse {*}[dict replace $budget -n 9.5]
} -returnCodes error -match glob -result {*-n must be a whole number*}

test loop_linear-4.6 {an option without a value is refused} -body {
    loop_linear::analyse {*}$budget -kvco
} -returnCodes error -match glob -result {*options come in pairs*}

test loop_linear-4.7 {a zero kvco is refused} -body {
    loop_linear::analyse {*}[dict replace $budget -kvco 0]
} -returnCodes error -match glob -result {*-kvco is zero*}

# Gain shape and delay
test loop_linear-5.1 {a delay takes omega T from the margin and leaves the crossover} -body {
    set delayed [loop_linear::analyse {*}$budget -delay 10e-9]
    set expected [expr {[dict get $budget_result margin] - 360 * [dict get $budget_result crossover] * 10e-9}]
    list [near [dict get $delayed crossover] [dict get $budget_result crossover] 1e-6] \
        [near [dict get $delayed margin] $expected 1e-4]
} -result [list [dict get $budget_result crossover] \
    [expr {[dict get $budget_result margin] - 360 * [dict get $budget_result crossover] * 10e-9}]]

test loop_linear-5.2 {half the gain behind a slow regulator is half the pump current} -body {
    set shaped [loop_linear::analyse {*}$budget -share 0.5 -treg 1]
    set halved [loop_linear::analyse {*}[dict replace $budget -icp 8.5e-6]]
    near [dict get $shaped crossover] [dict get $halved crossover] 1e-3
} -result [dict get [loop_linear::analyse {*}[dict replace $budget -icp 8.5e-6]] crossover]

test loop_linear-5.3 {a fast regulator leaves the loop as it is} -body {
    set shaped [loop_linear::analyse {*}$budget -share 0.3 -treg 1e-15]
    near [dict get $shaped margin] [dict get $budget_result margin] 1e-6
} -result [dict get $budget_result margin]

test loop_linear-5.4 {a share above one is refused} -body {
    loop_linear::analyse {*}$budget -share 1.5
} -returnCodes error -match glob -result {*-share must lie in 0 to 1*}

# Frequency tables
set line {400e6 462.5e6 525e6 587.5e6 650e6}

test loop_linear-6.1 {table frequency between points and beyond the top} -body {
    list [loop_linear::table_frequency $line 0.50] [loop_linear::table_frequency $line 0.90]
} -result {500000000.0 700000000.0}

test loop_linear-6.2 {table tune inverts the table and is empty outside the window} -body {
    list [format %.4f [loop_linear::table_tune $line 500e6]] [loop_linear::table_tune $line 700e6]
} -result {0.5000 {}}

test loop_linear-6.3 {a falling table is refused for tune} -body {
    loop_linear::table_tune [lreverse $line] 500e6
} -returnCodes error -match glob -result {*does not rise*}

test loop_linear-6.4 {a table with a missing point is refused} -body {
    loop_linear::table_frequency [lrange $line 0 3] 0.5
} -returnCodes error -match glob -result {*a table has 5 frequencies*}

# Pairs on the line f = 400 MHz + 500 MHz/V (tune - 0.30), given out of order
set pairs {}
foreach tune {0.70 0.35 0.60 0.40 0.75 0.45 0.55 0.50 0.65} {
    lappend pairs [list $tune [expr {400e6 + 500e6 * ($tune - 0.30)}]]
}

test loop_linear-6.5 {a table from pairs on a line, with both ends extended} -body {
    lmap value [loop_linear::table_from_pairs $pairs] {format %.4g $value}
} -result {4e+08 4.625e+08 5.25e+08 5.875e+08 6.5e+08}

test loop_linear-6.6 {a garbled pair is refused} -body {
    loop_linear::table_from_pairs [lreplace $pairs 2 2 {0.60 fast}]
} -returnCodes error -match glob -result {*not a (tune, frequency) pair*}

# Trim rule
test loop_linear-7.1 {trim from the tap counts at N = 10} -body {
    loop_linear::trim -low 450e6 -high 540e6 -n 10 -fref 50e6 -ktrim 1523 -cycles 512
} -result {trim 17 difference 92}

test loop_linear-7.2 {half the divider ratio doubles the count difference} -body {
    loop_linear::trim -low 450e6 -high 540e6 -n 5 -fref 50e6 -ktrim 1523 -cycles 512
} -result {trim 8 difference 184}

test loop_linear-7.3 {trim is held to 1 to 63} -body {
    list [dict get [loop_linear::trim -low 450e6 -high 540e6 -n 10 -fref 50e6 -ktrim 1e5 -cycles 512] trim] \
        [dict get [loop_linear::trim -low 450e6 -high 540e6 -n 10 -fref 50e6 -ktrim 1 -cycles 512] trim]
} -result {63 1}

test loop_linear-7.4 {swapped taps are refused} -body {
    loop_linear::trim -low 540e6 -high 450e6 -n 10 -fref 50e6 -ktrim 1523 -cycles 512
} -returnCodes error -match glob -result {*does not rise with tune*}

# Settling of a frequency 5% off that decays with 200 ns, from above and from below
proc decaying_edges {sign stop} {
    set edges {}
    set time -20e-9
    while {$time < $stop} {
        lappend edges $time
        set offset [expr {$time < 0 ? 0.0 : $sign * 0.05 * exp(-$time / 200e-9)}]
        set time [expr {$time + 1.0 / (500e6 * (1 + $offset))}]
    }
    return $edges
}
set settle_expected [expr {200e-9 * log(5)}]

test loop_linear-8.1 {settling into 1% from 5% above} -body {
    near [loop_linear::settle_time [decaying_edges 1 1e-6] 0 500e6 0.01] $settle_expected 0.02
} -result $settle_expected

test loop_linear-8.2 {settling into 1% from 5% below} -body {
    near [loop_linear::settle_time [decaying_edges -1 1e-6] 0 500e6 0.01] $settle_expected 0.02
} -result $settle_expected

test loop_linear-8.3 {a run that ends outside the band is an error} -body {
    loop_linear::settle_time [decaying_edges 1 200e-9] 0 500e6 0.01
} -returnCodes error -match glob -result {*still outside*}

test loop_linear-8.4 {edges out of order are refused} -body {
    loop_linear::settle_time {1e-9 3e-9 2e-9 4e-9} 0 500e6 0.01
} -returnCodes error -match glob -result {*do not rise in time*}

# Phase-step response of a second-order loop, sampled every 20 ns for 5 us, settling onto an offset
proc ringing_errors {start {offset 0}} {
    set times {}
    set errors {}
    for {set k 0} {$k < 250} {incr k} {
        set time [expr {$k * 20e-9}]
        lappend times $time
        lappend errors [expr {$offset + $start * exp(-$time / 400e-9) * cos(2 * acos(-1) * $time / 1.6e-6)}]
    }
    return [list $times $errors]
}

# The opposite lobe peaks where tan(w t) = -1/(w tau)
set omega [expr {2 * acos(-1) / 1.6e-6}]
set lobe_time [expr {(acos(-1) - atan(1.0 / ($omega * 400e-9))) / $omega}]
set lobe [expr {-2e-9 * exp(-$lobe_time / 400e-9) * cos($omega * $lobe_time)}]

puts "loop_linear.test: step response"

test loop_linear-9.1 {overshoot past the base is the first opposite lobe} -body {
    lassign [ringing_errors 2e-9 80e-12] times errors
    set result [loop_linear::step_response $times $errors 100e-12 10 80e-12]
    list [near [dict get $result overshoot] $lobe 0.02] [near [dict get $result swing] $lobe 0.02] \
        [near [dict get $result level] 80e-12 0.001]
} -result [list $lobe $lobe 80e-12]

test loop_linear-9.2 {a negative step gives the same settling and overshoot} -body {
    lassign [ringing_errors 2e-9] times errors
    set positive [loop_linear::step_response $times $errors 100e-12 10 0]
    lassign [ringing_errors -2e-9] times errors
    set negative [loop_linear::step_response $times $errors 100e-12 10 0]
    list [expr {[dict get $positive settle] == [dict get $negative settle]}] \
        [expr {[dict get $positive overshoot] == [dict get $negative overshoot]}] \
        [format %.3g [dict get $negative first]]
} -result {1 1 -2e-09}

test loop_linear-9.3 {settling ends after the last lobe more than 100 ps from the level} -body {
    lassign [ringing_errors 2e-9] times errors
    set settle [dict get [loop_linear::step_response $times $errors 100e-12 10 0] settle]
    expr {$settle > 0.9e-6 && $settle < 1.3e-6}
} -result 1

test loop_linear-9.4 {an offset of 80 ps moves neither the settling time nor the swing} -body {
    lassign [ringing_errors 2e-9] times errors
    set bare [loop_linear::step_response $times $errors 100e-12 10 0]
    lassign [ringing_errors 2e-9 80e-12] times errors
    set offset [loop_linear::step_response $times $errors 100e-12 10 80e-12]
    list [expr {[dict get $offset settle] == [dict get $bare settle]}] \
        [expr {abs([dict get $offset swing] - [dict get $bare swing]) < 1e-15}]
} -result {1 1}

test loop_linear-9.5 {the overshoot follows the base on either side of the level} -body {
    lassign [ringing_errors 2e-9 80e-12] times errors
    set above [loop_linear::step_response $times $errors 100e-12 10 110e-12]
    set below [loop_linear::step_response $times $errors 100e-12 10 50e-12]
    list [near [expr {[dict get $above overshoot] - [dict get $above swing]}] 30e-12 0.01] \
        [near [expr {[dict get $below swing] - [dict get $below overshoot]}] 30e-12 0.01]
} -result {30e-12 30e-12}

test loop_linear-9.11 {the extreme lies at the opposite lobe's sample, for either sign} -body {
    lassign [ringing_errors 2e-9] times errors
    set positive [loop_linear::step_response $times $errors 100e-12 10 0]
    lassign [ringing_errors -2e-9] times errors
    set negative [loop_linear::step_response $times $errors 100e-12 10 0]
    list [expr {abs([dict get $positive extreme] - $lobe_time) <= 10e-9}] \
        [expr {[dict get $positive extreme] == [dict get $negative extreme]}]
} -result {1 1}

test loop_linear-9.12 {a flat swing-back is reached at its first sample within 5% of the overshoot} -body {
    set errors {2e-9 1e-9 0 -40e-12 -97e-12 -99e-12 -100e-12 -100e-12 -99e-12 -98e-12}
    set errors [concat $errors [lrepeat 10 -90e-12]]
    set times {}
    for {set k 0} {$k < [llength $errors]} {incr k} {
        lappend times [expr {$k * 20e-9}]
    }
    set result [loop_linear::step_response $times $errors 100e-12 10 0]
    list [format %.0f [expr {[dict get $result reach] * 1e9}]] [format %.0f [expr {[dict get $result extreme] * 1e9}]] \
        [format %.0f [expr {[dict get $result overshoot] * 1e12}]]
} -result {80 120 100}

test loop_linear-9.6 {a base beyond the lobe gives no overshoot rather than a negative one} -body {
    lassign [ringing_errors 2e-9] times errors
    dict get [loop_linear::step_response $times $errors 100e-12 10 -1e-9] overshoot
} -result 0.0

test loop_linear-9.7 {a run that is still outside the band in its last ten edges is an error} -body {
    lassign [ringing_errors 2e-9] times errors
    loop_linear::step_response [lrange $times 0 25] [lrange $errors 0 25] 100e-12 10 0
} -returnCodes error -match glob -result {*outside the band*in the last 10 edges}

test loop_linear-9.8 {a garbled error is refused} -body {
    lassign [ringing_errors 2e-9] times errors
    loop_linear::step_response $times [lreplace $errors 3 3 nan] 100e-12 10 0
} -returnCodes error -match glob -result {*not a number*}

test loop_linear-9.9 {a missing error is refused} -body {
    lassign [ringing_errors 2e-9] times errors
    loop_linear::step_response $times [lrange $errors 1 end] 100e-12 10 0
} -returnCodes error -match glob -result {*as many times as errors*}

test loop_linear-9.10 {a run shorter than its window is refused} -body {
    loop_linear::step_response {0 1 2} {2e-9 1e-9 0} 100e-12 10 0
} -returnCodes error -match glob -result {*needs at least 12 errors*}

# Charges of a pump whose net charge is zero at a known error
proc offset_charges {static} {
    set charges [dict create]
    foreach error {2e-9 0.5e-9 0 -0.5e-9 -2e-9} {
        dict set charges $error [expr {4e-6 * ($error - $static)}]
    }
    return $charges
}

puts "loop_linear.test: static error"

test loop_linear-10.1 {a late static error is read between 0 and 0.5 ns} -body {
    near [loop_linear::static_error [offset_charges 79e-12]] 79e-12 1e-6
} -result 79e-12

test loop_linear-10.2 {an early static error is read below zero} -body {
    near [loop_linear::static_error [offset_charges -300e-12]] -300e-12 1e-6
} -result -300e-12

test loop_linear-10.3 {the order of the pairs does not change the result} -body {
    set charges [offset_charges 120e-12]
    set reversed [dict create]
    foreach error [lreverse [dict keys $charges]] {
        dict set reversed $error [dict get $charges $error]
    }
    expr {[loop_linear::static_error $charges] == [loop_linear::static_error $reversed]}
} -result 1

test loop_linear-10.4 {a charge that never changes sign is an error} -body {
    loop_linear::static_error [offset_charges -3e-9]
} -returnCodes error -match glob -result {*does not change sign*}

test loop_linear-10.5 {a charge that falls with the error is an error} -body {
    loop_linear::static_error {-5e-10 1e-15 0 -1e-15 5e-10 -3e-15}
} -returnCodes error -match glob -result {*does not rise*}

test loop_linear-10.6 {a garbled or missing charge is refused} -body {
    list [catch {loop_linear::static_error {-5e-10 x 5e-10 1e-15}} one] [catch {loop_linear::static_error {0 1e-15 5e-10}} two]
} -result {1 1}

# Gain shape behind a regulator, from a synthetic step with a 30 ns tune lag
proc shaped_step {share treg} {
    set times {}
    set tunes {}
    for {set k 0} {$k < 150} {incr k} {
        lappend times [expr {$k * 2e-9}]
        lappend tunes [expr {0.02 * (1 - exp(-$k * 2e-9 / 30e-9))}]
    }
    set lagged [loop_linear::lag_samples $times $tunes $treg]
    return [lmap t $times x $tunes l $lagged {list $t $x [expr {400e6 * ($share * $x + (1 - $share) * $l)}]}]
}

test loop_linear-10.1 {share, time constant and gain of a shaped step} -body {
    set shape [loop_linear::gain_shape [shaped_step 0.7 150e-9]]
    list [near [dict get $shape share] 0.7 0.01] [near [dict get $shape treg] 150e-9 0.05] \
        [near [dict get $shape gain] 400e6 0.01]
} -result {0.7 150e-9 400e6}

test loop_linear-10.2 {a ring with no regulator lag has a share of one} -body {
    near [dict get [loop_linear::gain_shape [shaped_step 1.0 150e-9]] share] 1.0 0.01
} -result 1.0

test loop_linear-10.3 {a garbled sample is refused} -body {
    loop_linear::gain_shape [lreplace [shaped_step 0.7 150e-9] 5 5 {1e-8 0.01}]
} -returnCodes error -match glob -result {*not a (time, tune change, frequency change) sample*}

# Pump charges per cycle from switch nodes of known capacitance and a known charge at zero error
proc pump_charges {cup cdn zero} {
    set charges {}
    foreach error {-2e-9 -0.5e-9 0 0.5e-9 2e-9} {
        set up [expr {max($error, 0) + 0.25e-9}]
        set dn [expr {max(-$error, 0) + 0.25e-9}]
        lappend charges $error [expr {[node_charge $up $cup] - [node_charge $dn $cdn] + $zero}]
    }
    return $charges
}

# Charge that a pulse of 20 uA into 10 kOhm and 0.5 pF leaves in the filter beside a switch node
proc node_charge {width node} {
    set tau [expr {10e3 * (0.5e-12 + $node)}]
    return [expr {20e-6 * $width - $node * 20e-6 * 10e3 * (1 - exp(-$width / $tau))}]
}

test loop_linear-11.1 {switch nodes and overlap current of a known pump} -body {
    set share [loop_linear::pump_share [pump_charges 0.2e-12 0.08e-12 -2e-15] 20e-6 10e3 0.5e-12 0.25e-9]
    set zero [expr {([node_charge 0.25e-9 0.2e-12] - [node_charge 0.25e-9 0.08e-12] - 2e-15) / 0.25e-9}]
    list [near [dict get $share cup] 0.2e-12 0.01] [near [dict get $share cdn] 0.08e-12 0.01] \
        [near [dict get $share ioverlap] $zero 1e-6] [format %.2f [expr {$zero * 1e6}]]
} -result [list 0.2e-12 0.08e-12 [expr {([node_charge 0.25e-9 0.2e-12] - [node_charge 0.25e-9 0.08e-12] - 2e-15) / 0.25e-9}] -10.91]

test loop_linear-11.2 {the larger node lands on its own side in either order} -body {
    set share [loop_linear::pump_share [pump_charges 0.05e-12 0.3e-12 1e-15] 20e-6 10e3 0.5e-12 0.25e-9]
    list [near [dict get $share cup] 0.05e-12 0.01] [near [dict get $share cdn] 0.3e-12 0.01] \
        [format %.3f [dict get $share up_share]] [format %.3f [dict get $share dn_share]] \
        [expr {[dict get $share dn_wide_share] > [dict get $share dn_share]}]
} -result {0.05e-12 0.3e-12 0.917 0.648 1}

test loop_linear-11.3 {a pump that delivers its whole charge has no node} -body {
    set share [loop_linear::pump_share [pump_charges 0 0 0] 20e-6 10e3 0.5e-12 0.25e-9]
    list [dict get $share cup] [dict get $share cdn] [dict get $share ioverlap]
} -result {0.0 0.0 0.0}

test loop_linear-11.4 {charges without the zero error are refused} -body {
    loop_linear::pump_share [lreplace [pump_charges 0.2e-12 0.08e-12 0] 4 5 1e-9 1e-15] 20e-6 10e3 0.5e-12 0.25e-9
} -returnCodes error -match glob -result {*needs zero and two errors of each sign*}

test loop_linear-11.5 {a garbled charge is refused} -body {
    loop_linear::pump_share [lreplace [pump_charges 0.2e-12 0.08e-12 0] 1 1 nan] 20e-6 10e3 0.5e-12 0.25e-9
} -returnCodes error -match glob -result {*not a number*}

test loop_linear-11.6 {a charge that falls with the error is refused} -body {
    set charges [pump_charges 0.2e-12 0.08e-12 0]
    dict set charges 2e-9 0.0
    loop_linear::pump_share $charges 20e-6 10e3 0.5e-12 0.25e-9
} -returnCodes error -match glob -result {*up charge does not grow*}

cleanupTests
