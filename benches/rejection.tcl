# Regulator rejection bench
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib regulator.tcl]
source [file join [file dirname [info script]] .. scripts measure.tcl]

bench::setup

# Find the lock point near 500 MHz
lassign [bench::lock_point regulator::fixed_frequency 500e6 0.55 0.30 0.80] band tune
puts "bench: regulator loaded by band $band at tune [format %.4f $tune] V"

# Start vreg and the pass gate at their running values
set initial [regulator::running_state reg_start \
    [regulator::regulated_circuit "regulator start with the ring running" $band $tune "vdd vddr 0 {vdd}"] {vreg vring}]

# Put 10 mV tones on the tile supply
set rejection [regulator::rejection $band $tune $initial]

# Report the figures
bench::figure band $band %d
bench::figure tune_v $tune %.4f
dict for {label decibels} $rejection {
    bench::figure psrr_${label}mhz_db $decibels
}
