v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Preset tap buffer} -400 -560 0 0 0.2 0.2 {}
T {Unity-gain follower from the selected bias tap to the loop filter's preset switch, on only while preset and en are both high. Off, it passes the tap straight through, so the switch's drain stays at a tap.} -400 -520 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -440 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -410 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -400 -380 0 0 {name=p3 lab=preset}
C {devices/opin.sym} -400 -350 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -290 0 0 {name=p6 lab=vss}
T {enable NAND, minimum size} -60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MG1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=onb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {enable NAND, minimum size} 360 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MG2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=preset}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=onb}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {enable NAND, two in series} 780 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MG3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=onb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=ng1}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {enable NAND, two in series} 1200 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MG4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=ng1}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=preset}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {enable inverter, minimum size} 1620 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MG5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=onb}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 lab=on}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=vdd}
T {enable inverter, minimum size} 2040 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MG6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 lab=on}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=onb}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=vss}
T {reference switch, a few mV across it} 2460 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=MR1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l26 lab=onb}
C {devices/lab_pin.sym} 2540 30 0 1 {name=l27 lab=rtop}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l28 lab=vdd}
T {about 13 uA into M6 at typ; a tail from vdd is enough for a buffer that runs only during calibration} 2880 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 0 0 0 {name=RB
w=0.5u
l=160u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2940 -30 0 1 {name=l29 lab=rtop}
C {devices/lab_pin.sym} 2940 30 0 1 {name=l30 lab=nb}
T {tail reference, 1 um against mismatch} -60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M6
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 290 0 1 {name=l31 lab=nb}
C {devices/lab_pin.sym} -20 320 0 0 {name=l32 lab=nb}
C {devices/lab_pin.sym} 20 350 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 20 320 0 1 {name=l34 lab=vss}
T {off: tail gate to vss} 360 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 320 0 0 {name=MR2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 290 0 1 {name=l35 lab=nb}
C {devices/lab_pin.sym} 400 320 0 0 {name=l36 lab=onb}
C {devices/lab_pin.sym} 440 350 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 440 320 0 1 {name=l38 lab=vss}
T {tail, ten times M6 (130 uA at typ): slews 100 pF at about 1.3 V/us, so a 0.25 V tap step settles well inside the 32-cycle hold} 780 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 320 0 0 {name=M5
l=1u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 290 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 820 320 0 0 {name=l40 lab=nb}
C {devices/lab_pin.sym} 860 350 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 860 320 0 1 {name=l42 lab=vss}
T {input pair in weak inversion, 10 um fingers since wider fingers shift Vth: at the low tap (0.425 V) Vgs stays near 0.25 V and leaves the tail 0.15 V at slow and cold} 1200 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=M1
l=2u
w=160u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l43 lab=d1}
C {devices/lab_pin.sym} 1240 320 0 0 {name=l44 lab=in}
C {devices/lab_pin.sym} 1280 350 0 1 {name=l45 lab=tail}
C {devices/lab_pin.sym} 1280 320 0 1 {name=l46 lab=vss}
T {matched to M1, gate on the output for unity gain} 1620 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 320 0 0 {name=M2
l=2u
w=160u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l47 lab=out}
C {devices/lab_pin.sym} 1660 320 0 0 {name=l48 lab=out}
C {devices/lab_pin.sym} 1700 350 0 1 {name=l49 lab=tail}
C {devices/lab_pin.sym} 1700 320 0 1 {name=l50 lab=vss}
T {mirror, wide for a low Vgs so M1 keeps 0.2 V of Vds at the high tap and 1.14 V} 2040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 320 0 0 {name=M3
l=2u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 2080 320 0 0 {name=l52 lab=d1}
C {devices/lab_pin.sym} 2120 350 0 1 {name=l53 lab=d1}
C {devices/lab_pin.sym} 2120 320 0 1 {name=l54 lab=vdd}
T {matched to M3} 2460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 320 0 0 {name=M4
l=2u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 290 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2500 320 0 0 {name=l56 lab=d1}
C {devices/lab_pin.sym} 2540 350 0 1 {name=l57 lab=out}
C {devices/lab_pin.sym} 2540 320 0 1 {name=l58 lab=vdd}
T {0.15 pF holds the output pole below the mirror's while the preset switch opens} 2880 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2940 320 0 0 {name=CC
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2940 290 0 1 {name=l59 lab=out}
C {devices/lab_pin.sym} 2940 350 0 1 {name=l60 lab=vss}
T {bypass while off, so the switch's drain sits at the tap and the open switch keeps Vgs at -0.3 V or less} -60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MB1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 610 0 1 {name=l61 lab=out}
C {devices/lab_pin.sym} -20 640 0 0 {name=l62 lab=onb}
C {devices/lab_pin.sym} 20 670 0 1 {name=l63 lab=in}
C {devices/lab_pin.sym} 20 640 0 1 {name=l64 lab=vss}
T {bypass while off} 360 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 640 0 0 {name=MB2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 610 0 1 {name=l65 lab=in}
C {devices/lab_pin.sym} 400 640 0 0 {name=l66 lab=on}
C {devices/lab_pin.sym} 440 670 0 1 {name=l67 lab=out}
C {devices/lab_pin.sym} 440 640 0 1 {name=l68 lab=vdd}
T {wire to the preset switch} 780 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 640 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 840 610 0 1 {name=l69 lab=out}
C {devices/lab_pin.sym} 840 670 0 1 {name=l70 lab=vss}
T {tap wire} 1200 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 640 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1260 610 0 1 {name=l71 lab=in}
C {devices/lab_pin.sym} 1260 670 0 1 {name=l72 lab=vss}
T {wire estimate} 1620 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 640 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1680 610 0 1 {name=l73 lab=d1}
C {devices/lab_pin.sym} 1680 670 0 1 {name=l74 lab=vss}
T {wire estimate} 2040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 640 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2100 610 0 1 {name=l75 lab=tail}
C {devices/lab_pin.sym} 2100 670 0 1 {name=l76 lab=vss}
