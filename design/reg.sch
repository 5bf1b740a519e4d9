v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one unit above the tap puts the iref node near 0.65 V, the bias core's drain voltage at 27 C, and leaves the bias output 0.25 V above its saturation voltage at slow} -60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1A
w=1u
l=18.85u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=tap}
T {vref = iref x 59 kOhm, 12 units of 1 um for matching, tap at 0.6 V for the input pair} 360 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=R1B
w=1u
l=226.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3 lab=tap}
C {devices/lab_pin.sym} 420 30 0 1 {name=l4 lab=vss}
T {reference filter with C1 and R1B behind it, pole near 0.2 MHz} 780 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R2
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l5 lab=tap}
C {devices/lab_pin.sym} 840 30 0 1 {name=l6 lab=vref}
T {10 pF: a supply step moves the pass gate with vdd, and the input pair's gate capacitance then kicks vref by only 0.1 mV, which decays with 0.8 us} 1200 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=C1
model=cap_cmim
w=80u
l=80u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l7 lab=vref}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l8 lab=vss}
T {divider, 5 and 12 units of the same kind as R1B, so vreg = vref x 17/12 tracks} 1620 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RD1
w=1u
l=94.25u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l9 lab=vreg}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l10 lab=fb}
T {10 uA through the divider is the bleed at light load} 2040 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RD2
w=1u
l=226.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l11 lab=fb}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l12 lab=vss}
T {0.6 pF lifts the divider toward unity gain above 10 MHz} 2460 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 0 0 0 {name=CF
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l13 lab=vreg}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l14 lab=fb}
T {input pair near weak inversion, 0.6 V common mode leaves the pair 0.25 V at slow} 2880 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 0 0 0 {name=M1
l=0.35u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 -30 0 1 {name=l15 lab=nd}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l16 lab=fb}
C {devices/lab_pin.sym} 2960 30 0 1 {name=l17 lab=ntail}
C {devices/lab_pin.sym} 2960 0 0 1 {name=l18 lab=vss}
T {input pair, matched to M1} -60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M2
l=0.35u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 lab=pgate}
C {devices/lab_pin.sym} -20 320 0 0 {name=l20 lab=vref}
C {devices/lab_pin.sym} 20 350 0 1 {name=l21 lab=ntail}
C {devices/lab_pin.sym} 20 320 0 1 {name=l22 lab=vss}
T {load, ties pgate to vdd so the pass gate follows ripple} 360 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 320 0 0 {name=M3
l=0.5u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 290 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 400 320 0 0 {name=l24 lab=nd}
C {devices/lab_pin.sym} 440 350 0 1 {name=l25 lab=nd}
C {devices/lab_pin.sym} 440 320 0 1 {name=l26 lab=vdd}
T {load, matched to M3} 780 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 320 0 0 {name=M4
l=0.5u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 290 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 820 320 0 0 {name=l28 lab=nd}
C {devices/lab_pin.sym} 860 350 0 1 {name=l29 lab=pgate}
C {devices/lab_pin.sym} 860 320 0 1 {name=l30 lab=vdd}
T {tail resistor: vref, made from iref, less the pair's Vgs across 3 kOhm sets about 100 uA at every sign-off corner, with no path from the tile supply and no slow node} 1200 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 320 0 0 {name=RT
w=2u
l=23u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l31 lab=ntail}
C {devices/lab_pin.sym} 1260 350 0 1 {name=l32 lab=nsw}
T {off: tail open, wide so it drops under 5 mV} 1620 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 320 0 0 {name=M5
l=0.13u
w=20u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l33 lab=nsw}
C {devices/lab_pin.sym} 1660 320 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 1700 350 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1700 320 0 1 {name=l36 lab=vss}
T {pass, 0.15 um for a small gate, in moderate inversion (Vsg near 0.5 V) so it stays saturated with 0.29 V at slow} -60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M8
l=0.15u
w=10u
ng=1
m=28
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 610 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} -20 640 0 0 {name=l48 lab=pgate}
C {devices/lab_pin.sym} 20 670 0 1 {name=l49 lab=vreg}
C {devices/lab_pin.sym} 20 640 0 1 {name=l50 lab=vdd}
T {0.22 pF helps the pass gate follow vdd. Kept small because more gate load slows the loop and lifts Zout near 10 MHz} 360 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 640 0 0 {name=CG
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 420 610 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 420 670 0 1 {name=l52 lab=pgate}
T {output capacitor, about 1 nF of gate oxide for the ring's current pulses} 780 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 640 0 0 {name=MC
l=10u
w=10u
ng=1
m=800
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 610 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 820 640 0 0 {name=l54 lab=vreg}
C {devices/lab_pin.sym} 860 670 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 860 640 0 1 {name=l56 lab=vss}
T {about 30 Ohm damps the loop's peak near 10 MHz} 1200 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 640 0 0 {name=RS
w=10u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1260 610 0 1 {name=l57 lab=vreg}
C {devices/lab_pin.sym} 1260 670 0 1 {name=l58 lab=snub}
T {damping capacitor, about 370 pF} 1620 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 640 0 0 {name=MS
l=10u
w=10u
ng=1
m=300
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 610 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1660 640 0 0 {name=l60 lab=snub}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1700 640 0 1 {name=l62 lab=vss}
T {off: pass gate to vdd} 2040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 640 0 0 {name=M10
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 610 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2080 640 0 0 {name=l64 lab=en}
C {devices/lab_pin.sym} 2120 670 0 1 {name=l65 lab=pgate}
C {devices/lab_pin.sym} 2120 640 0 1 {name=l66 lab=vdd}
T {wire estimate} 360 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 960 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 1 {name=l79 lab=vreg}
C {devices/lab_pin.sym} 420 990 0 1 {name=l80 lab=vss}
T {wire estimate} 780 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 960 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 840 930 0 1 {name=l81 lab=pgate}
C {devices/lab_pin.sym} 840 990 0 1 {name=l82 lab=vss}
T {wire estimate} 1200 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 960 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1260 930 0 1 {name=l83 lab=iref}
C {devices/lab_pin.sym} 1260 990 0 1 {name=l84 lab=vss}
T {wire estimate} 1620 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 960 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1680 930 0 1 {name=l85 lab=vref}
C {devices/lab_pin.sym} 1680 990 0 1 {name=l86 lab=vss}
T {wire estimate} 2040 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 960 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2100 930 0 1 {name=l87 lab=fb}
C {devices/lab_pin.sym} 2100 990 0 1 {name=l88 lab=vss}
T {wire estimate} 2460 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 960 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2520 930 0 1 {name=l89 lab=nd}
C {devices/lab_pin.sym} 2520 990 0 1 {name=l90 lab=vss}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=iref}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=vreg}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=vss}
