# Bias generator bench
source [file join [file dirname [info script]] lib bench.tcl]

bench::setup

# Build the deck
set deck [bench::preamble "bias generator with its loads"]
append deck {
.options method=trap

* supplies, the bias block on its own source
vbias vddb 0 {vdd}
vregs vddr 0 {vdd}

* enable at 0.2 us, off again at 31 us
ven enraw 0 pwl(0 0 0.2u 0 0.2001u {vdd} 31u {vdd} 31.0001u 0)
ren enraw en 1k

* tap select: psel 0 until 10 us, 1 until 20 us, then 2
vp0 p0raw 0 pwl(0 0 10u 0 10.0001u {vdd} 20u {vdd} 20.0001u 0)
vp1 p1raw 0 pwl(0 0 20u 0 20.0001u {vdd})
rp0 p0raw psel0 1k
rp1 p1raw psel1 1k

xbias en psel0 psel1 vpreset icp i0 i1 i2 vddb 0 bias

* each iref into its own regulator with a resistive ring estimate
vm0 i0 iref0 0
vm1 i1 iref1 0
vm2 i2 iref2 0
xreg0 en iref0 vreg0 vddr 0 reg
xreg1 en iref1 vreg1 vddr 0 reg
xreg2 en iref2 vreg2 vddr 0 reg
xload0 vreg0 0 0 rppd w=10u l=23.1u
xload1 vreg1 0 0 rppd w=10u l=23.1u
xload2 vreg2 0 0 rppd w=10u l=23.1u

* icp into a copy of the pump's input diode
vmc icp icpd 0
xpump icpd icpd 0 0 sg13_lv_nmos w=1u l=8u m=5

* vpreset through a copy of the filter's preset switch into 42 pF
vsw preset 0 {vdd}
xpreset lpf preset vpreset 0 sg13_lv_nmos w=4u l=0.13u
xc1 lpf 0 cap_cmim w=167.3u l=167.3u

.control
tran 5n 32u 0 20n
meas tran vbg avg v(xbias.vbg) from=9u to=10u
meas tran iref0 avg i(vm0) from=9u to=10u
meas tran iref1 avg i(vm1) from=9u to=10u
meas tran iref2 avg i(vm2) from=9u to=10u
meas tran icp avg i(vmc) from=9u to=10u
meas tran vref avg v(xreg0.vref) from=9u to=10u
meas tran ibias avg i(vbias) from=9u to=10u
meas tran vlow find v(lpf) at=9.99u
meas tran vmid find v(lpf) at=19.99u
meas tran vhigh find v(lpf) at=29.99u
meas tran start when v(xbias.vbg)=0.7 rise=1
let settle = 0.01*abs(vhigh - vmid)
let error = abs(v(lpf) - vhigh)
meas tran settled when error=settle fall=last
meas tran ioff avg i(vbias) from=31.8u to=32u
.endc
.end
}

# Run it
set log [bench::run bias $deck]
foreach name {vbg iref0 iref1 iref2 icp vref ibias vlow vmid vhigh start settled ioff} {
    set value($name) [bench::measure $log $name]
}
set vdd [bench::vdd]
puts "bench: vbg above 0.7 V [format %.2f [expr {($value(start) - 0.2e-6) * 1e6}]] us after enable"
puts "bench: supply current with en low [format %.3f [expr {-$value(ioff) * 1e6}]] uA"

# Report the figures
bench::figure vbg_v $value(vbg)
bench::figure iref0_ua [expr {$value(iref0) * 1e6}]
bench::figure iref1_ua [expr {$value(iref1) * 1e6}]
bench::figure iref2_ua [expr {$value(iref2) * 1e6}]
bench::figure icp_ua [expr {$value(icp) * 1e6}]
bench::figure vtap_low_v $value(vlow)
bench::figure vtap_mid_v $value(vmid)
bench::figure vtap_high_v $value(vhigh)
bench::figure vref_v $value(vref)
bench::figure preset_settle_us [expr {($value(settled) - 20e-6) * 1e6}]
bench::figure bias_power_uw [expr {-$value(ibias) * $vdd * 1e6}]
