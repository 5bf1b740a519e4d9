# Ring regulator bench
source [file join [file dirname [info script]] lib bench.tcl]

bench::setup
set vdd [bench::vdd]

# Estimate the ring as a static rppd and an rppd switched at 500 MHz, about 1.4 mA in all
set load {
xstatic vload 0 0 rppd w=10u l=46.3u
vclk clkraw 0 pulse(0 {vdd} 1u 100p 100p 0.9n 2n)
rclk clkraw clk 100
xswitched vload ring 0 rppd w=10u l=20.9u
xswitch ring clk 0 0 sg13_lv_nmos w=10u l=0.13u
}

# Build the transient deck with a load step at 1 us and 30 mV pp at 20 MHz on vdd from 3 us
set deck [bench::preamble "regulator with a ring load and supply ripple"]
append deck {
.options method=trap
vdd vdd 0 dc {vdd} sin({vdd} 15m 20e6 3u 0 0)
vmeter vdd vddr 0
xbias vdd 0 0 vpreset icp iref iref1 iref2 vdd 0 bias
xspare1 iref1 0 0 rppd w=0.5u l=163u
xspare2 iref2 0 0 rppd w=0.5u l=163u
vmc icp icpd 0
xpump icpd icpd 0 0 sg13_lv_nmos w=1u l=8u m=5
xreg vdd iref vreg vddr 0 reg
}
append deck $load
append deck {
vmload vreg vload 0
.control
tran 10p 5u 0 50p
meas tran before avg v(vreg) from=0.8u to=1u
meas tran droop min v(vreg) from=1u to=2u
meas tran recovered avg v(vreg) from=1.9u to=2u
meas tran vfinal avg v(vreg) from=2.8u to=3u
meas tran iload avg i(vmload) from=2.8u to=3u
let phase = 2*pi*20e6*(time - 3u)
let inphase = v(vreg)*sin(phase)
let quadrature = v(vreg)*cos(phase)
meas tran si integ inphase from=4.8u to=5u
meas tran sq integ quadrature from=4.8u to=5u
let ripple = 2*sqrt(si^2 + sq^2)/200n
print ripple
.endc
.end
}

# Run the transient
set log [bench::run reg_tran $deck]
foreach name {before droop recovered vfinal iload si sq} {
    set value($name) [bench::measure $log $name]
}
set ripple [expr {2.0 * hypot($value(si), $value(sq)) / 200e-9}]
puts "bench: load [format %.3f [expr {$value(iload) * 1e3}]] mA, droop at the step [format %.1f [expr {($value(before) - $value(droop)) * 1e3}]] mV"
puts "bench: 1 us after the step vreg is [format %.2f [expr {($value(recovered) - $value(vfinal)) * 1e3}]] mV off its final value"
puts "bench: vreg ripple at 20 MHz [format %.3f [expr {$ripple * 1e3}]] mV amplitude"

# Build the dropout deck, keeping the bias on its own supply so the ramp shows the regulator alone
set deck [bench::preamble "regulator dropout and quiescent power"]
append deck {
.options method=trap
vbias vddb 0 {vdd}
vdd vddr 0 pwl(0 {vdd} 2u {vdd} 62u 0.9)
xbias vddb 0 0 vpreset icp iref iref1 iref2 vddb 0 bias
xspare1 iref1 0 0 rppd w=0.5u l=163u
xspare2 iref2 0 0 rppd w=0.5u l=163u
vmc icp icpd 0
xpump icpd icpd 0 0 sg13_lv_nmos w=1u l=8u m=5
xreg vddb iref vreg vddr 0 reg
vmload vreg vload 0
xload vload 0 0 rppd w=10u l=23.1u
.control
op
let vnominal = v(vreg)
let target = 0.99*v(vreg)
set target = $&target
let quiescent = -i(vdd) - i(vmload)
print vnominal quiescent
* ramp vdd down slowly, about 4 mV/us, well inside the loop bandwidth
tran 20n 62u 0 50n
meas tran vdrop find v(vddr) when v(vreg)=$target fall=1
.endc
.end
}

# Run the ramp
set log [bench::run reg_dropout $deck]
foreach name {vnominal quiescent vdrop} {
    set value($name) [bench::measure $log $name]
}
set dropout [expr {$value(vdrop) - 0.99 * $value(vnominal)}]

# Report the figures
bench::figure vreg_v $value(vfinal)
bench::figure dropout_mv [expr {$dropout * 1e3}]
bench::figure psrr_20mhz_db [expr {20.0 * log10(15e-3 / $ripple)}]
bench::figure reg_power_uw [expr {$value(quiescent) * $vdd * 1e6}]
