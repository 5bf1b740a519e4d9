# Tune broadcast and tile buffer bench
source [file join [file dirname [info script]] lib bench.tcl]

bench::setup

# Return the entry of largest magnitude, keeping its sign
proc worst {values} {
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# Shared broadcast netlist: tune through the loop filter's R1, three
# tunefilt loads, each with an estimate of one ring's tune gates
set broadcast {
vdd vdd 0 {vdd}
vtb vtb 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vtune source 0 dc 0.55 ac 1
rtune source tune 12k
xbuf tune itune0 itune1 itune2 en vtb 0 tunebuf
vsense0 itune0 in0 0
vsense1 itune1 in1 0
vsense2 itune2 in2 0
xfilt0 in0 out0 0 tunefilt
xfilt1 in1 out1 0 tunefilt
xfilt2 in2 out2 0 tunefilt
xring0 out0 0 cparasitic C=20f
xring1 out1 0 cparasitic C=20f
xring2 out2 0 cparasitic C=20f
}

# Run the static points, the bandwidth and the disabled state
set deck [bench::preamble "tune broadcast, static"]
append deck $broadcast
append deck {
.control
set levels = ( 0.30 0.55 0.80 )
foreach level $levels
  alter vtune dc=$level
  op
  let deviation0 = v(out0) - v(tune)
  let deviation1 = v(out1) - v(tune)
  let deviation2 = v(out2) - v(tune)
  let current0 = i(vsense0)
  let current1 = i(vsense1)
  let current2 = i(vsense2)
  let power = -i(vtb) * v(vtb)
  echo point $level
  print deviation0 deviation1 deviation2 current0 current1 current2 power
  ac dec 20 100k 1g
  let response = mag(i(vsense0) / v(tune))
  let gain = db(response / response[0])
  meas ac bandwidth when gain=-3
end
alter ven dc=0
op
let offcurrent = i(vsense0) + i(vsense1) + i(vsense2)
print offcurrent
.endc
.end
}
puts "bench: static points at tune 0.30, 0.55 and 0.80 V"
set log [bench::run tune_static $deck]

# Split the log at the three points
set sections [lrange [split [string map [list "point " \x01] $log] \x01] 1 end]
if {[llength $sections] != 3} {
    bench::fail "expected three static points, found [llength $sections]"
}
set tags {low mid high}
foreach tag $tags section $sections {
    set errors {}
    set currents {}
    foreach k {0 1 2} {
        lappend errors [bench::measure $section deviation$k]
        lappend currents [bench::measure $section current$k]
    }
    set error($tag) [worst $errors]
    set current($tag) $currents
    set power($tag) [bench::measure $section power]
    set bandwidth($tag) [bench::measure $section bandwidth]
}
set offcurrent [bench::measure [lindex $sections end] offcurrent]

# Spread of the three outputs at mid-range
set low [tcl::mathfunc::min {*}$current(mid)]
set high [tcl::mathfunc::max {*}$current(mid)]
set mean [expr {([tcl::mathop::+ {*}$current(mid)]) / 3.0}]
if {$mean <= 0} {
    bench::fail "no output current at mid-range"
}
set spread [expr {100.0 * ($high - $low) / $mean}]

# Step tune by 30 mV and fit the filter's time constant
# The filter is first order, so tau * dv = integral of (R * di - dv) over the step.
set deck [bench::preamble "tune broadcast, step"]
append deck [string map {"dc 0.55 ac 1" "pwl(0 0.55 200n 0.55 200.1n 0.58)"} $broadcast]
append deck {
.options method=trap
.control
tran 0.05n 500n
meas tran vbefore avg v(out0) from=150n to=199n
meas tran ibefore avg i(vsense0) from=150n to=199n
meas tran vafter avg v(out0) from=450n to=500n
meas tran iafter avg i(vsense0) from=450n to=500n
let resistance = (vafter - vbefore) / (iafter - ibefore)
let residue = resistance * (i(vsense0) - ibefore) - (v(out0) - vbefore)
meas tran area integ residue from=199n to=500n
let tau = area / (vafter - vbefore)
print resistance tau
.endc
.end
}
puts "bench: tune step of 30 mV"
set log [bench::run tune_step $deck]
set tau [bench::measure $log tau]

# Drive the tile buffer at 500 MHz into the tile clock load
set deck [bench::preamble "tile clock buffer"]
append deck {
vbuf vbuf 0 {vdd}
vclock clock 0 pulse(0 {vdd} 0.2n 100p 100p 0.9n 2n)
rclock clock in 1k
xbuf in out vbuf 0 tilebuf
xload out 0 cparasitic C=200f
.options method=trap
.control
tran 2p 12n
let supply = v(vbuf)[0]
let lower = 0.1 * supply
let upper = 0.9 * supply
meas tran rise trig v(out) val=$&lower rise=4 targ v(out) val=$&upper rise=4
meas tran fall trig v(out) val=$&upper fall=4 targ v(out) val=$&lower fall=4
meas tran current avg i(vbuf) from=4n to=12n
let power = -current * supply
print power
.endc
.end
}
puts "bench: tile buffer at 500 MHz"
set log [bench::run tilebuf $deck]
set rise [bench::measure $log rise]
set fall [bench::measure $log fall]
set tilepower [bench::measure $log power]

# Report
foreach tag $tags {
    bench::figure tune_error_mv_$tag [expr {1e3 * $error($tag)}]
}
bench::figure itune_ua_high [expr {1e6 * [tcl::mathfunc::max {*}$current(high)]}]
bench::figure mirror_spread_pct $spread
bench::figure tunefilt_tau_ns [expr {1e9 * $tau}]
bench::figure tunebuf_power_uw [expr {1e6 * $power(mid)}]
bench::figure tunebuf_power_high_uw [expr {1e6 * $power(high)}]
foreach tag $tags {
    bench::figure tunebuf_bw_mhz_$tag [expr {1e-6 * $bandwidth($tag)}]
}
bench::figure itune_off_na [expr {1e9 * $offcurrent}]
bench::figure tilebuf_rise_ps [expr {1e12 * $rise}]
bench::figure tilebuf_fall_ps [expr {1e12 * $fall}]
bench::figure tilebuf_power_uw [expr {1e6 * $tilepower}]
