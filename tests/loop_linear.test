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

cleanupTests
