v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {84 kOhm, same width as the bias core resistors so iref x R tracks vbg} -60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=0.5u
l=163u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=vss}
T {vref filter with C1, pole near 4 MHz} 360 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=R2
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3 lab=iref}
C {devices/lab_pin.sym} 420 30 0 1 {name=l4 lab=vref}
T {2 pF} 780 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C1
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l5 lab=vref}
C {devices/lab_pin.sym} 840 30 0 1 {name=l6 lab=vss}
T {input pair, 2 um for gain, vreg on the diode side} 1200 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M1
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l7 lab=nd}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l8 lab=vreg}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l9 lab=ntail}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l10 lab=vss}
T {input pair, matched to M1} 1620 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=M2
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l11 lab=pgate}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l12 lab=vref}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l13 lab=ntail}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l14 lab=vss}
T {load, wide enough to sit at the pass gate voltage for low offset} 2040 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M3
l=4u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l15 lab=nd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l16 lab=nd}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l18 lab=vdd}
T {load, matched to M3} 2460 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=M4
l=4u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l19 lab=pgate}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l20 lab=nd}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l22 lab=vdd}
T {tail, 1:1 with M6} 2880 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 0 0 0 {name=M5
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 -30 0 1 {name=l23 lab=ntail}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l24 lab=nbias}
C {devices/lab_pin.sym} 2960 30 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 2960 0 0 1 {name=l26 lab=vss}
T {tail reference, 2 um against mismatch} -60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M6
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 lab=nbias}
C {devices/lab_pin.sym} -20 320 0 0 {name=l28 lab=nbias}
C {devices/lab_pin.sym} 20 350 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l30 lab=vss}
T {long L sets about 8 uA} 360 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 320 0 0 {name=M7
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 350 0 1 {name=l31 lab=nbias}
C {devices/lab_pin.sym} 400 320 0 0 {name=l32 lab=enb}
C {devices/lab_pin.sym} 440 290 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 440 320 0 1 {name=l34 lab=vdd}
T {pass, 3200/2 um stays saturated with 0.29 V headroom, rds near 5.7 kOhm at slow} 780 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 320 0 0 {name=M8
l=2u
w=10u
ng=1
m=320
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 350 0 1 {name=l35 lab=vreg}
C {devices/lab_pin.sym} 820 320 0 0 {name=l36 lab=pgate}
C {devices/lab_pin.sym} 860 290 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 860 320 0 1 {name=l38 lab=vdd}
T {5.4 pF dominant pole, tied to vdd so the gate follows supply ripple} 1200 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 320 0 0 {name=C2
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1260 350 0 1 {name=l40 lab=pgate}
T {60 pF in six plates, at least 30 pF at bcs, sized for 20 dB at 20 MHz} 1620 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 320 0 0 {name=C3
model=cap_cmim
w=82u
l=82u
m=6
spiceprefix=X}
C {devices/lab_pin.sym} 1680 290 0 1 {name=l41 lab=vreg}
C {devices/lab_pin.sym} 1680 350 0 1 {name=l42 lab=vss}
T {8 uA bleed keeps the loop defined at light load} 2040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=M9
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l43 lab=vreg}
C {devices/lab_pin.sym} 2080 320 0 0 {name=l44 lab=nbias}
C {devices/lab_pin.sym} 2120 350 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 2120 320 0 1 {name=l46 lab=vss}
T {off: pass gate to vdd, minimum length} 2460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 320 0 0 {name=M10
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 350 0 1 {name=l47 lab=pgate}
C {devices/lab_pin.sym} 2500 320 0 0 {name=l48 lab=en}
C {devices/lab_pin.sym} 2540 290 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2540 320 0 1 {name=l50 lab=vdd}
T {off: tail to vss, minimum length} 2880 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 320 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 290 0 1 {name=l51 lab=nbias}
C {devices/lab_pin.sym} 2920 320 0 0 {name=l52 lab=enb}
C {devices/lab_pin.sym} 2960 350 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 2960 320 0 1 {name=l54 lab=vss}
T {enable inverter, minimum size} -60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 670 0 1 {name=l55 lab=enb}
C {devices/lab_pin.sym} -20 640 0 0 {name=l56 lab=en}
C {devices/lab_pin.sym} 20 610 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 20 640 0 1 {name=l58 lab=vdd}
T {enable inverter, minimum size} 360 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 640 0 0 {name=M13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 610 0 1 {name=l59 lab=enb}
C {devices/lab_pin.sym} 400 640 0 0 {name=l60 lab=en}
C {devices/lab_pin.sym} 440 670 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 440 640 0 1 {name=l62 lab=vss}
T {wire estimate} 780 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 640 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 840 610 0 1 {name=l63 lab=vreg}
C {devices/lab_pin.sym} 840 670 0 1 {name=l64 lab=vss}
T {wire estimate} 1200 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 640 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1260 610 0 1 {name=l65 lab=pgate}
C {devices/lab_pin.sym} 1260 670 0 1 {name=l66 lab=vss}
T {wire estimate} 1620 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 640 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1680 610 0 1 {name=l67 lab=iref}
C {devices/lab_pin.sym} 1680 670 0 1 {name=l68 lab=vss}
T {wire estimate} 2040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 640 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2100 610 0 1 {name=l69 lab=vref}
C {devices/lab_pin.sym} 2100 670 0 1 {name=l70 lab=vss}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=iref}
C {devices/opin.sym} -400 -520 0 0 {name=p3 lab=vreg}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=vss}
