v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=tune}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vreg}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
T {Delay stage} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1
l=0.18u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vreg}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=outp}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vreg}
T {main pull-up, L 0.18u: longest that keeps band 0 near 750 MHz, against flicker} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M2
l=0.18u
w=15u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l5 lab=outp}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l7 lab=foot}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 lab=vss}
T {main pull-down, starved through the foot} 60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M3
l=0.18u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l9 lab=vreg}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l11 lab=outn}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l12 lab=vreg}
T {as M1} 460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M4
l=0.18u
w=15u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l13 lab=outn}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l15 lab=foot}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l16 lab=vss}
T {as M2} 460 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M5
l=0.18u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l17 lab=vreg}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l18 lab=outn}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l19 lab=outp}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l20 lab=vreg}
T {cross-coupled pull-up, 0.5 of main: breaks the common-mode latch with 1.5x margin at slow, still switches at the slow end} 860 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=M6
l=0.18u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l21 lab=outp}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l22 lab=outn}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l24 lab=vss}
T {cross-coupled pull-down, 0.5 of main, returns to vss} 860 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M7
l=0.18u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l25 lab=vreg}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l26 lab=outp}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l27 lab=outn}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l28 lab=vreg}
T {as M5} 1260 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=M8
l=0.18u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l30 lab=outp}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l32 lab=vss}
T {as M6} 1260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M9
l=0.13u
w=25u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 1 {name=l33 lab=foot}
C {devices/lab_pin.sym} -20 100 0 0 {name=l34 lab=tune}
C {devices/lab_pin.sym} 20 130 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l36 lab=vss}
T {NMOS half of the transmission gate on tune, wide so 0.3 to 0.8 V spans the band} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M10
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 70 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 380 100 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 420 130 0 1 {name=l39 lab=foot}
C {devices/lab_pin.sym} 420 100 0 1 {name=l40 lab=foot}
T {PMOS half of the transmission gate, gate on vss: conducts only if the foot passes |Vtp|, bounding the starving} 460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M11
l=0.13u
w=4.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 70 0 1 {name=l41 lab=foot}
C {devices/lab_pin.sym} 780 100 0 0 {name=l42 lab=vreg}
C {devices/lab_pin.sym} 820 130 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 100 0 1 {name=l44 lab=vss}
T {always on, sets the slow end of each band (1.5 to 1 tuning)} 860 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 100 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 70 0 1 {name=l45 lab=outp}
C {devices/lab_pin.sym} 1200 130 0 1 {name=l46 lab=vss}
T {wire to next stage, bank and level shifter} 1240 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1350 100 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1350 70 0 1 {name=l47 lab=outn}
C {devices/lab_pin.sym} 1350 130 0 1 {name=l48 lab=vss}
T {as C1} 1390 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 100 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1500 70 0 1 {name=l49 lab=foot}
C {devices/lab_pin.sym} 1500 130 0 1 {name=l50 lab=vss}
T {foot wire across the stage} 1540 80 0 0 0.2 0.2 {}
