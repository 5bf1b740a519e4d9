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

* each iref into its own regulator, unloaded, since the divider keeps it defined
vm0 i0 iref0 0
vm1 i1 iref1 0
vm2 i2 iref2 0
xreg0 en iref0 vreg0 vddr 0 reg
xreg1 en iref1 vreg1 vddr 0 reg
xreg2 en iref2 vreg2 vddr 0 reg

* icp into a copy of the pump's input diode
vmc icp icpd 0
xpump icpd icpd 0 0 sg13_lv_nmos w=1u l=8u m=14

* vpreset into a copy of the tap buffer's input device, its only load
xload vpreset 0 0 0 sg13_lv_nmos w=160u l=2u ng=16

.control
tran 5n 32u 0 20n
meas tran vbg avg v(xbias.vbg) from=9u to=10u
meas tran iref0 avg i(vm0) from=9u to=10u
meas tran iref1 avg i(vm1) from=9u to=10u
meas tran iref2 avg i(vm2) from=9u to=10u
meas tran icp avg i(vmc) from=9u to=10u
meas tran inode avg v(i0) from=9u to=10u
meas tran vref avg v(xreg0.vref) from=9u to=10u
meas tran vregmean avg v(vreg0) from=9u to=10u
meas tran fbmean avg v(xreg0.fb) from=9u to=10u
meas tran ibias avg i(vbias) from=9u to=10u
meas tran vlow find v(vpreset) at=9.99u
meas tran vmid find v(vpreset) at=19.99u
meas tran vhigh find v(vpreset) at=29.99u
meas tran start when v(xbias.vbg)=0.7 rise=1
meas tran ioff avg i(vbias) from=31.8u to=32u
.endc
.end
}

# Run it
set log [bench::run bias $deck]
foreach name {vbg iref0 iref1 iref2 icp inode vref vregmean fbmean ibias vlow vmid vhigh start ioff} {
    set value($name) [bench::measure $log $name]
}
set vdd [bench::vdd]
puts "bench: vbg above 0.7 V [format %.2f [expr {($value(start) - 0.2e-6) * 1e6}]] us after enable"
puts "bench: supply current with en low [format %.3f [expr {-$value(ioff) * 1e6}]] uA"

# Refer the regulator's reference to vreg through its feedback divider
set divider [expr {$value(vregmean) / $value(fbmean)}]
set vref [expr {$value(vref) * $divider}]
puts "bench: iref node [format %.4f $value(inode)] V, vref [format %.4f $value(vref)] V,\
    [format %.4f $vref] V at vreg through the divider of [format %.4f $divider]"

# Sweep temperature at this corner's process with the regulators unloaded
set deck [bench::preamble "bias generator over temperature"]
append deck {
vbias vddb 0 {vdd}
xbias vddb 0 0 vpreset icp i0 i1 i2 vddb 0 bias
vm0 i0 iref0 0
vm1 i1 iref1 0
vm2 i2 iref2 0
xreg0 vddb iref0 vreg0 vddb 0 reg
xreg1 vddb iref1 vreg1 vddb 0 reg
xreg2 vddb iref2 vreg2 vddb 0 reg
vmc icp icpd 0
xpump icpd icpd 0 0 sg13_lv_nmos w=1u l=8u m=14
.nodeset v(iref0)=0.65 v(iref1)=0.65 v(iref2)=0.65 v(vreg0)=0.85 v(vreg1)=0.85 v(vreg2)=0.85
.control
dc temp -40 125 165
let current = i(vm0)
let voltage = v(xreg0.vref) * v(vreg0) / v(xreg0.fb)
let cold_iref = current[0]
let hot_iref = current[1]
let cold_vref = voltage[0]
let hot_vref = voltage[1]
print cold_iref hot_iref cold_vref hot_vref
.endc
.end
}
set log [bench::run bias_temperature $deck]
foreach name {cold_iref hot_iref cold_vref hot_vref} {
    set value($name) [bench::measure $log $name]
}
puts "bench: iref [format %.3f [expr {$value(cold_iref) * 1e6}]] uA at -40 C, [format %.3f [expr {$value(hot_iref) * 1e6}]] uA at 125 C"
puts "bench: vref [format %.4f $value(cold_vref)] V at -40 C, [format %.4f $value(hot_vref)] V at 125 C"

# Read the iref outputs' headroom and output resistance from their operating points
# The outputs feed enabled regulators, and each operating point is solved at -40 C, at the
# corner's temperature and at 125 C. PSP reports vds and its saturation voltage vdss with the
# device's own sign, so the margin takes both as magnitudes.
set outputs {xm10 xm11 xm12}
set temperatures [lsort -real -unique [list -40 $::env(SIGNOFF_TEMP) 125]]
set deck [bench::preamble "bias outputs' operating points"]
append deck {
vbias vddb 0 {vdd}
xbias vddb 0 0 vpreset icp iref0 iref1 iref2 vddb 0 bias
xreg0 vddb iref0 vreg0 vddb 0 reg
xreg1 vddb iref1 vreg1 vddb 0 reg
xreg2 vddb iref2 vreg2 vddb 0 reg
vmc icp icpd 0
xpump icpd icpd 0 0 sg13_lv_nmos w=1u l=8u m=14
.nodeset v(iref0)=0.65 v(iref1)=0.65 v(iref2)=0.65 v(vreg0)=0.85 v(vreg1)=0.85 v(vreg2)=0.85
.control
}
foreach temperature $temperatures {
    set label [string map {- m} [format %.0f $temperature]]
    append deck "option temp=$temperature\nop\n"
    foreach device $outputs {
        set point "@n.xbias.$device.nsg13_lv_pmos"
        append deck "let margin_${device}_$label = abs($point\[vds\]) - abs($point\[vdss\])\n"
        append deck "let rout_${device}_$label = 1 / $point\[gds\]\n"
        append deck "print margin_${device}_$label rout_${device}_$label\n"
    }
}
append deck ".endc\n.end\n"
set log [bench::run bias_outputs $deck]
set margin_min ""
set rout_min ""
foreach temperature $temperatures {
    set label [string map {- m} [format %.0f $temperature]]
    foreach device $outputs {
        set margin [bench::measure $log margin_${device}_$label]
        set rout [bench::measure $log rout_${device}_$label]
        puts "bench: iref output $device at $temperature C: [format %.3f $margin] V above saturation,\
            [format %.2f [expr {$rout / 1e6}]] MOhm"
        if {$margin_min eq "" || $margin < $margin_min} {
            set margin_min $margin
        }
        if {$temperature == $::env(SIGNOFF_TEMP) && ($rout_min eq "" || $rout < $rout_min)} {
            set rout_min $rout
        }
    }
}

# Report the figures
bench::figure vbg_v $value(vbg)
bench::figure iref0_ua [expr {$value(iref0) * 1e6}]
bench::figure iref1_ua [expr {$value(iref1) * 1e6}]
bench::figure iref2_ua [expr {$value(iref2) * 1e6}]
bench::figure icp_ua [expr {$value(icp) * 1e6}]
bench::figure vtap_low_v $value(vlow)
bench::figure vtap_mid_v $value(vmid)
bench::figure vtap_high_v $value(vhigh)
bench::figure vref_v $vref
bench::figure iref_node_v $value(inode)
bench::figure iref_margin_v $margin_min
bench::figure iref_rout_mohm [expr {$rout_min / 1e6}]
bench::figure bias_power_uw [expr {-$value(ibias) * $vdd * 1e6}]
bench::figure iref_slope_ppm_k [expr {($value(hot_iref) - $value(cold_iref)) / 165.0 / $value(iref0) * 1e6}]
bench::figure vref_slope_uv_k [expr {($value(hot_vref) - $value(cold_vref)) / 165.0 * 1e6}]
