v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core unit, 18/7 um: strong inversion (gm/I near 9 /V at 5 uA), the same unit as every output} -60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=7u
w=18u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=da}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {core unit, matched to M1} 360 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M2
l=7u
w=18u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 30 0 1 {name=l5 lab=db}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {10 kOhm lifts the M1 drain 50 mV above Vbe, toward the outputs' 0.65 V, and leaves the core saturated at ss, 1.14 V and -40 C, where Vbe is near 0.8 V} 780 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R6
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l9 lab=da}
C {devices/lab_pin.sym} 840 30 0 1 {name=l10 lab=na}
T {matched to R6} 1200 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=R7
w=0.5u
l=20u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l11 lab=db}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l12 lab=nb}
T {one emitter} 1620 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l13 lab=na}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l14 lab=na}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l16 lab=vss}
T {8 emitters, dVbe = VT ln 8} 2040 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=8
}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l17 lab=nc}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l18 lab=nc}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l20 lab=vss}
T {PTAT leg, R1/R0 = 6.4 tilts iref x R by -0.13 mV/K against the ring's own drift, the most that keeps vref inside 0.833 to 0.867 V at slow and fast} 2460 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 0 0 0 {name=R0
w=0.5u
l=60.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l21 lab=nb}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l22 lab=nc}
T {CTAT leg, 200 kOhm for a 5 uA core} 2880 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 0 0 0 {name=R1A
w=0.5u
l=388.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2940 -30 0 1 {name=l23 lab=na}
C {devices/lab_pin.sym} 2940 30 0 1 {name=l24 lab=vss}
T {matched to R1A} -60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=R1B
w=0.5u
l=388.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 290 0 1 {name=l25 lab=nb}
C {devices/lab_pin.sym} 0 350 0 1 {name=l26 lab=vss}
T {input pair, 4 um for gain, common mode at Vbe} 360 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 320 0 0 {name=M3
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 290 0 1 {name=l27 lab=nd}
C {devices/lab_pin.sym} 400 320 0 0 {name=l28 lab=nb}
C {devices/lab_pin.sym} 440 350 0 1 {name=l29 lab=ntail}
C {devices/lab_pin.sym} 440 320 0 1 {name=l30 lab=vss}
T {input pair, matched to M3} 780 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 320 0 0 {name=M4
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 290 0 1 {name=l31 lab=pg}
C {devices/lab_pin.sym} 820 320 0 0 {name=l32 lab=na}
C {devices/lab_pin.sym} 860 350 0 1 {name=l33 lab=ntail}
C {devices/lab_pin.sym} 860 320 0 1 {name=l34 lab=vss}
T {load, current density near M1 so nd sits at pg} 1200 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 320 0 0 {name=M5
l=4u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l35 lab=nd}
C {devices/lab_pin.sym} 1240 320 0 0 {name=l36 lab=nd}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1280 320 0 1 {name=l38 lab=vdd}
T {load, matched to M5} 1620 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 320 0 0 {name=M6
l=4u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 350 0 1 {name=l39 lab=pg}
C {devices/lab_pin.sym} 1660 320 0 0 {name=l40 lab=nd}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1700 320 0 1 {name=l42 lab=vdd}
T {tail, half of M8} 2040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=M7
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l43 lab=ntail}
C {devices/lab_pin.sym} 2080 320 0 0 {name=l44 lab=nbias}
C {devices/lab_pin.sym} 2120 350 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 2120 320 0 1 {name=l46 lab=vss}
T {tail reference, 2 um against mismatch} 2460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 320 0 0 {name=M8
l=2u
w=2u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 290 0 1 {name=l47 lab=nbias}
C {devices/lab_pin.sym} 2500 320 0 0 {name=l48 lab=nbias}
C {devices/lab_pin.sym} 2540 350 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 2540 320 0 1 {name=l50 lab=vss}
T {tail feed, fixed so the amplifier cannot latch with the core} 2880 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 320 0 0 {name=M9
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 350 0 1 {name=l51 lab=nbias}
C {devices/lab_pin.sym} 2920 320 0 0 {name=l52 lab=enb}
C {devices/lab_pin.sym} 2960 290 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2960 320 0 1 {name=l54 lab=vdd}
T {0.6 pF with the mirror gates sets the pole, tied to vdd so pg follows supply} -60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=C1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 610 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 0 670 0 1 {name=l56 lab=pg}
T {2 units, 10 uA. Pelgrom with the kit's 2.2 mV um and 0.33% um gives 0.17% between two outputs at 1 sigma} 360 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 640 0 0 {name=M10
l=7u
w=18u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 670 0 1 {name=l57 lab=iref0}
C {devices/lab_pin.sym} 400 640 0 0 {name=l58 lab=pg}
C {devices/lab_pin.sym} 440 610 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 440 640 0 1 {name=l60 lab=vdd}
T {2 units, 10 uA} 780 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 640 0 0 {name=M11
l=7u
w=18u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 670 0 1 {name=l61 lab=iref1}
C {devices/lab_pin.sym} 820 640 0 0 {name=l62 lab=pg}
C {devices/lab_pin.sym} 860 610 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 860 640 0 1 {name=l64 lab=vdd}
T {2 units, 10 uA} 1200 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 640 0 0 {name=M12
l=7u
w=18u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l65 lab=iref2}
C {devices/lab_pin.sym} 1240 640 0 0 {name=l66 lab=pg}
C {devices/lab_pin.sym} 1280 610 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1280 640 0 1 {name=l68 lab=vdd}
T {1 unit, 5 uA} 1620 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 640 0 0 {name=M13
l=7u
w=18u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l69 lab=icp}
C {devices/lab_pin.sym} 1660 640 0 0 {name=l70 lab=pg}
C {devices/lab_pin.sym} 1700 610 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1700 640 0 1 {name=l72 lab=vdd}
T {6 units, 30 uA for a stiff tap string} 2040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 640 0 0 {name=M14
l=7u
w=18u
ng=1
m=6
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 670 0 1 {name=l73 lab=vbg}
C {devices/lab_pin.sym} 2080 640 0 0 {name=l74 lab=pg}
C {devices/lab_pin.sym} 2120 610 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 2120 640 0 1 {name=l76 lab=vdd}
T {4.1 kOhm, 0.125 V a segment} 2460 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 640 0 0 {name=R2
w=0.5u
l=7.70u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2520 610 0 1 {name=l77 lab=vbg}
C {devices/lab_pin.sym} 2520 670 0 1 {name=l78 lab=taph}
T {4.1 kOhm} 2880 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 640 0 0 {name=R3
w=0.5u
l=7.70u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2940 610 0 1 {name=l79 lab=taph}
C {devices/lab_pin.sym} 2940 670 0 1 {name=l80 lab=tapm}
T {4.1 kOhm} -60 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=R4
w=0.5u
l=7.70u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 930 0 1 {name=l81 lab=tapm}
C {devices/lab_pin.sym} 0 990 0 1 {name=l82 lab=tapl}
T {13.9 kOhm, 0.425 V at the low tap} 360 870 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 960 0 0 {name=R5
w=0.5u
l=26.83u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 420 930 0 1 {name=l83 lab=tapl}
C {devices/lab_pin.sym} 420 990 0 1 {name=l84 lab=vss}
T {off: mirror gates to vdd, minimum length} 780 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 960 0 0 {name=M15
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 990 0 1 {name=l85 lab=pg}
C {devices/lab_pin.sym} 820 960 0 0 {name=l86 lab=en}
C {devices/lab_pin.sym} 860 930 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 860 960 0 1 {name=l88 lab=vdd}
T {off: tail to vss, minimum length} 1200 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 960 0 0 {name=M16
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 930 0 1 {name=l89 lab=nbias}
C {devices/lab_pin.sym} 1240 960 0 0 {name=l90 lab=enb}
C {devices/lab_pin.sym} 1280 990 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1280 960 0 1 {name=l92 lab=vss}
T {start-up pull-up, long L draws under 1 uA} 1620 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 960 0 0 {name=M17
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 990 0 1 {name=l93 lab=ns}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l94 lab=enb}
C {devices/lab_pin.sym} 1700 930 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1700 960 0 1 {name=l96 lab=vdd}
T {releases start-up once vbg is up} 2040 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 960 0 0 {name=M18
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l97 lab=ns}
C {devices/lab_pin.sym} 2080 960 0 0 {name=l98 lab=vbg}
C {devices/lab_pin.sym} 2120 990 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2120 960 0 1 {name=l100 lab=vss}
T {start-up kick on the mirror gates, 0.5/4 um so pg falls over about 1 us and the units' channel charge does not pull the core below ground at ss and -40 C} 2460 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 960 0 0 {name=M19
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 930 0 1 {name=l101 lab=pg}
C {devices/lab_pin.sym} 2500 960 0 0 {name=l102 lab=ns}
C {devices/lab_pin.sym} 2540 990 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2540 960 0 1 {name=l104 lab=vss}
T {off: start-up held low} 2880 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 960 0 0 {name=M20
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 930 0 1 {name=l105 lab=ns}
C {devices/lab_pin.sym} 2920 960 0 0 {name=l106 lab=enb}
C {devices/lab_pin.sym} 2960 990 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2960 960 0 1 {name=l108 lab=vss}
T {enable inverter, minimum size} -60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=M21
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l109 lab=enb}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l110 lab=en}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l112 lab=vdd}
T {enable inverter, minimum size} 360 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1280 0 0 {name=M22
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 1250 0 1 {name=l113 lab=enb}
C {devices/lab_pin.sym} 400 1280 0 0 {name=l114 lab=en}
C {devices/lab_pin.sym} 440 1310 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 440 1280 0 1 {name=l116 lab=vss}
T {select inverter, minimum size} 780 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1280 0 0 {name=M23
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1310 0 1 {name=l117 lab=p0b}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l118 lab=psel0}
C {devices/lab_pin.sym} 860 1250 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 860 1280 0 1 {name=l120 lab=vdd}
T {select inverter, minimum size} 1200 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1280 0 0 {name=M24
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 1250 0 1 {name=l121 lab=p0b}
C {devices/lab_pin.sym} 1240 1280 0 0 {name=l122 lab=psel0}
C {devices/lab_pin.sym} 1280 1310 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1280 1280 0 1 {name=l124 lab=vss}
T {select inverter, minimum size} 1620 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1280 0 0 {name=M25
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 1310 0 1 {name=l125 lab=p1b}
C {devices/lab_pin.sym} 1660 1280 0 0 {name=l126 lab=psel1}
C {devices/lab_pin.sym} 1700 1250 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1700 1280 0 1 {name=l128 lab=vdd}
T {select inverter, minimum size} 2040 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1280 0 0 {name=M26
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1250 0 1 {name=l129 lab=p1b}
C {devices/lab_pin.sym} 2080 1280 0 0 {name=l130 lab=psel1}
C {devices/lab_pin.sym} 2120 1310 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2120 1280 0 1 {name=l132 lab=vss}
T {low tap decode, minimum length} 2460 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1280 0 0 {name=M27
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 1310 0 1 {name=l133 lab=nl1}
C {devices/lab_pin.sym} 2500 1280 0 0 {name=l134 lab=psel0}
C {devices/lab_pin.sym} 2540 1250 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 2540 1280 0 1 {name=l136 lab=vdd}
T {low tap decode, minimum length} 2880 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1280 0 0 {name=M28
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 1310 0 1 {name=l137 lab=sell}
C {devices/lab_pin.sym} 2920 1280 0 0 {name=l138 lab=psel1}
C {devices/lab_pin.sym} 2960 1250 0 1 {name=l139 lab=nl1}
C {devices/lab_pin.sym} 2960 1280 0 1 {name=l140 lab=vdd}
T {low tap decode, minimum length} -60 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M29
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l141 lab=sell}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l142 lab=psel0}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l144 lab=vss}
T {low tap decode, minimum length} 360 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1600 0 0 {name=M30
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 1570 0 1 {name=l145 lab=sell}
C {devices/lab_pin.sym} 400 1600 0 0 {name=l146 lab=psel1}
C {devices/lab_pin.sym} 440 1630 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 440 1600 0 1 {name=l148 lab=vss}
T {mid tap decode, minimum length} 780 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1600 0 0 {name=M31
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1630 0 1 {name=l149 lab=nm1}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l150 lab=p0b}
C {devices/lab_pin.sym} 860 1570 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 860 1600 0 1 {name=l152 lab=vdd}
T {mid tap decode, minimum length} 1200 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1600 0 0 {name=M32
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 1630 0 1 {name=l153 lab=selm}
C {devices/lab_pin.sym} 1240 1600 0 0 {name=l154 lab=psel1}
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l155 lab=nm1}
C {devices/lab_pin.sym} 1280 1600 0 1 {name=l156 lab=vdd}
T {mid tap decode, minimum length} 1620 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1600 0 0 {name=M33
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 1570 0 1 {name=l157 lab=selm}
C {devices/lab_pin.sym} 1660 1600 0 0 {name=l158 lab=p0b}
C {devices/lab_pin.sym} 1700 1630 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1700 1600 0 1 {name=l160 lab=vss}
T {mid tap decode, minimum length} 2040 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1600 0 0 {name=M34
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1570 0 1 {name=l161 lab=selm}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l162 lab=psel1}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 2120 1600 0 1 {name=l164 lab=vss}
T {select inverter, minimum size} 2460 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1600 0 0 {name=M35
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 1630 0 1 {name=l165 lab=sellb}
C {devices/lab_pin.sym} 2500 1600 0 0 {name=l166 lab=sell}
C {devices/lab_pin.sym} 2540 1570 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 2540 1600 0 1 {name=l168 lab=vdd}
T {select inverter, minimum size} 2880 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1600 0 0 {name=M36
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 1570 0 1 {name=l169 lab=sellb}
C {devices/lab_pin.sym} 2920 1600 0 0 {name=l170 lab=sell}
C {devices/lab_pin.sym} 2960 1630 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 2960 1600 0 1 {name=l172 lab=vss}
T {select inverter, minimum size} -60 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=M37
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l173 lab=selmb}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l174 lab=selm}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l176 lab=vdd}
T {select inverter, minimum size} 360 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1920 0 0 {name=M38
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 1890 0 1 {name=l177 lab=selmb}
C {devices/lab_pin.sym} 400 1920 0 0 {name=l178 lab=selm}
C {devices/lab_pin.sym} 440 1950 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 440 1920 0 1 {name=l180 lab=vss}
T {low tap switch, wide for little overdrive at 1.14 V} 780 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1920 0 0 {name=M39
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 1890 0 1 {name=l181 lab=vpreset}
C {devices/lab_pin.sym} 820 1920 0 0 {name=l182 lab=sell}
C {devices/lab_pin.sym} 860 1950 0 1 {name=l183 lab=tapl}
C {devices/lab_pin.sym} 860 1920 0 1 {name=l184 lab=vss}
T {low tap switch, wide for little overdrive at 1.14 V} 1200 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1920 0 0 {name=M40
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 1950 0 1 {name=l185 lab=vpreset}
C {devices/lab_pin.sym} 1240 1920 0 0 {name=l186 lab=sellb}
C {devices/lab_pin.sym} 1280 1890 0 1 {name=l187 lab=tapl}
C {devices/lab_pin.sym} 1280 1920 0 1 {name=l188 lab=vdd}
T {mid tap switch, wide for little overdrive at 1.14 V} 1620 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1920 0 0 {name=M41
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 1890 0 1 {name=l189 lab=vpreset}
C {devices/lab_pin.sym} 1660 1920 0 0 {name=l190 lab=selm}
C {devices/lab_pin.sym} 1700 1950 0 1 {name=l191 lab=tapm}
C {devices/lab_pin.sym} 1700 1920 0 1 {name=l192 lab=vss}
T {mid tap switch, wide for little overdrive at 1.14 V} 2040 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1920 0 0 {name=M42
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 1950 0 1 {name=l193 lab=vpreset}
C {devices/lab_pin.sym} 2080 1920 0 0 {name=l194 lab=selmb}
C {devices/lab_pin.sym} 2120 1890 0 1 {name=l195 lab=tapm}
C {devices/lab_pin.sym} 2120 1920 0 1 {name=l196 lab=vdd}
T {high tap switch, wide for little overdrive at 1.14 V} 2460 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1920 0 0 {name=M43
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 1890 0 1 {name=l197 lab=vpreset}
C {devices/lab_pin.sym} 2500 1920 0 0 {name=l198 lab=psel1}
C {devices/lab_pin.sym} 2540 1950 0 1 {name=l199 lab=taph}
C {devices/lab_pin.sym} 2540 1920 0 1 {name=l200 lab=vss}
T {high tap switch, wide for little overdrive at 1.14 V} 2880 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1920 0 0 {name=M44
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2960 1950 0 1 {name=l201 lab=vpreset}
C {devices/lab_pin.sym} 2920 1920 0 0 {name=l202 lab=p1b}
C {devices/lab_pin.sym} 2960 1890 0 1 {name=l203 lab=taph}
C {devices/lab_pin.sym} 2960 1920 0 1 {name=l204 lab=vdd}
T {wire estimate} -60 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2240 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 2210 0 1 {name=l205 lab=pg}
C {devices/lab_pin.sym} 0 2270 0 1 {name=l206 lab=vss}
T {wire estimate} 360 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2240 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 420 2210 0 1 {name=l207 lab=na}
C {devices/lab_pin.sym} 420 2270 0 1 {name=l208 lab=vss}
T {wire estimate} 780 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2240 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 840 2210 0 1 {name=l209 lab=nb}
C {devices/lab_pin.sym} 840 2270 0 1 {name=l210 lab=vss}
T {wire estimate} 1200 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2240 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1260 2210 0 1 {name=l211 lab=vbg}
C {devices/lab_pin.sym} 1260 2270 0 1 {name=l212 lab=vss}
T {wire estimate} 1620 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2240 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1680 2210 0 1 {name=l213 lab=vpreset}
C {devices/lab_pin.sym} 1680 2270 0 1 {name=l214 lab=vss}
T {wire estimate} 2040 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2240 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2100 2210 0 1 {name=l215 lab=iref0}
C {devices/lab_pin.sym} 2100 2270 0 1 {name=l216 lab=vss}
T {wire estimate} 2460 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 2240 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2520 2210 0 1 {name=l217 lab=iref1}
C {devices/lab_pin.sym} 2520 2270 0 1 {name=l218 lab=vss}
T {wire estimate} 2880 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2940 2240 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2940 2210 0 1 {name=l219 lab=iref2}
C {devices/lab_pin.sym} 2940 2270 0 1 {name=l220 lab=vss}
T {wire estimate} -60 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2560 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 2530 0 1 {name=l221 lab=icp}
C {devices/lab_pin.sym} 0 2590 0 1 {name=l222 lab=vss}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=psel0}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=psel1}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=vpreset}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=icp}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=iref0}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=iref1}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=iref2}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=vss}
