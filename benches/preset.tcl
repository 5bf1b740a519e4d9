# Preset step bench
set here [file dirname [file normalize [info script]]]
source [file join $here lib bench.tcl]
source [file join $here lib preset.tcl]

bench::setup
set hold [preset::hold_cycles $bench::root]
puts "bench: hold of $hold reference cycles before each count of $preset::count_cycles"

# Step the taps as calibration does, and read the settled taps
# The tunebuf's compensation resistor ends in a capacitor, so its inner node has no path at DC and
# ngspice warns of a singular matrix that gmin stepping gets past, which bench::run takes as a warning.
set taps_log [bench::run preset_taps [preset::tap_deck]]
set steps_log [bench::run preset_steps [preset::step_deck $hold]]
if {[catch {preset::fit $taps_log $steps_log $hold} fit]} {
    bench::fail $fit
}
dict with fit {}
puts [format "bench: taps settle at %.4f, %.4f and %.4f V" $tap_low $tap_mid $tap_high]
puts [format "bench: tune averages %.4f V over the low count and %.4f V over the high count" $count_low $count_high]
puts [format "bench: first-order fits of %.3f, %.3f and %.3f us at the low, high and middle taps" \
    [expr {$tau_low * 1e6}] [expr {$tau_high * 1e6}] [expr {$tau_mid * 1e6}]]

# Report the figures
bench::figure tap_low_v $tap_low
bench::figure tap_mid_v $tap_mid
bench::figure tap_high_v $tap_high
bench::figure count_low_v $count_low
bench::figure count_high_v $count_high
bench::figure release_error_mv [expr {($at_release - $tap_mid) * 1e3}] %.2f
bench::figure tau_low_us [expr {$tau_low * 1e6}] %.3f
bench::figure tau_high_us [expr {$tau_high * 1e6}] %.3f
bench::figure tau_mid_us [expr {$tau_mid * 1e6}] %.3f
bench::figure count_share $share %.4f
bench::figure trim_ratio [expr {1.0 / $share}] %.4f
