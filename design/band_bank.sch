v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Band capacitor bank} -400 -480 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=node}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=b0}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=b1}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=b2}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vg}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C1
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l1 lab=node}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l2 lab=mid0}
T {weight 1, about 0.85 of a weight-2 unit: band 0 tunes least, so its step to band 1 is cut} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -100 0 0 {name=M1
l=0.13u
w=4.1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l3 lab=mid0}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l4 lab=b0}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l6 lab=vss}
T {wide for a Q of at least 10 at 700 MHz at slow, counted with its off capacitance in band 0; two fingers share the drain} 40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=C2
model=cap_cmim
w=7.6u
l=7.6u
m=2
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l7 lab=node}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l8 lab=mid1}
T {weight 2} 440 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -100 0 0 {name=M2
l=0.13u
w=4.8u
ng=2
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l9 lab=mid1}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l10 lab=b1}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l12 lab=vss}
T {as M1, for the larger unit} 440 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=C3
model=cap_cmim
w=8.05u
l=8.05u
m=4
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l13 lab=node}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l14 lab=mid2}
T {weight 4, a little over binary, so band 7 starts below 250 MHz at fast while the step from band 3 to 4 keeps its overlap} 840 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -100 0 0 {name=M3
l=0.13u
w=5.2u
ng=2
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l15 lab=mid2}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l16 lab=b2}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 800 -100 0 1 {name=l18 lab=vss}
T {as M2} 840 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C4
model=cap_cmim
w=4.67u
l=4.67u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 70 0 1 {name=l19 lab=node}
C {devices/lab_pin.sym} 0 130 0 1 {name=l20 lab=dm0}
T {drift share of weight 1, switched with the band: the bank adds load when hot in proportion to its own, so the slow bands lose their drift as band 0 does. About 0.45 of the weight, since the bias already slows vreg when hot} 40 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 200 0 0 {name=M4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 0 170 0 1 {name=l21 lab=dm0}
C {devices/lab_pin.sym} -40 200 0 0 {name=l22 lab=b0}
C {devices/lab_pin.sym} 0 230 0 1 {name=l23 lab=dx0}
C {devices/lab_pin.sym} 0 200 0 1 {name=l24 lab=vss}
T {band switch of the drift share; its resistance adds to that of M7} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 350 0 0 {name=M7
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 0 320 0 1 {name=l25 lab=dx0}
C {devices/lab_pin.sym} -40 350 0 0 {name=l26 lab=vg}
C {devices/lab_pin.sym} 0 380 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 0 350 0 1 {name=l28 lab=vss}
T {gate at vg, near threshold, so the share couples more when hot} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=C5
model=cap_cmim
w=6.48u
l=6.48u
m=2
spiceprefix=X
}
C {devices/lab_pin.sym} 400 70 0 1 {name=l29 lab=node}
C {devices/lab_pin.sym} 400 130 0 1 {name=l30 lab=dm1}
T {drift share of weight 2, about 0.7 of it: bands 6 and 7 drift most, and its hot load takes band 7 at ff, 1.26 V and 125 C below 250 MHz with 3% to spare, while bands 2 and 3 stay inside the drift row} 440 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 200 0 0 {name=M5
l=0.13u
w=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 170 0 1 {name=l31 lab=dm1}
C {devices/lab_pin.sym} 360 200 0 0 {name=l32 lab=b1}
C {devices/lab_pin.sym} 400 230 0 1 {name=l33 lab=dx1}
C {devices/lab_pin.sym} 400 200 0 1 {name=l34 lab=vss}
T {as M4} 440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 350 0 0 {name=M8
l=0.13u
w=3.5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 320 0 1 {name=l35 lab=dx1}
C {devices/lab_pin.sym} 360 350 0 0 {name=l36 lab=vg}
C {devices/lab_pin.sym} 400 380 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 400 350 0 1 {name=l38 lab=vss}
T {as M7} 440 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=C6
model=cap_cmim
w=5.9u
l=5.9u
m=4
spiceprefix=X
}
C {devices/lab_pin.sym} 800 70 0 1 {name=l39 lab=node}
C {devices/lab_pin.sym} 800 130 0 1 {name=l40 lab=dm2}
T {drift share of weight 4, about half of it: more would take band 4 past the drift row at the top of the window} 840 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=M6
l=0.13u
w=1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 170 0 1 {name=l41 lab=dm2}
C {devices/lab_pin.sym} 760 200 0 0 {name=l42 lab=b2}
C {devices/lab_pin.sym} 800 230 0 1 {name=l43 lab=dx2}
C {devices/lab_pin.sym} 800 200 0 1 {name=l44 lab=vss}
T {as M4} 840 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 350 0 0 {name=M9
l=0.13u
w=4.7u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 320 0 1 {name=l45 lab=dx2}
C {devices/lab_pin.sym} 760 350 0 0 {name=l46 lab=vg}
C {devices/lab_pin.sym} 800 380 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 800 350 0 1 {name=l48 lab=vss}
T {as M8} 840 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M10
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l49 lab=dm0}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l50 lab=vg}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l52 lab=vss}
T {leaker: gives the drift share a DC path while its band switch is off, which a cold operating point needs} 1260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M11
l=4u
w=0.15u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l53 lab=dm1}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l54 lab=vg}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l56 lab=vss}
T {as M10} 1660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M12
l=4u
w=0.15u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l57 lab=dm2}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l58 lab=vg}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l60 lab=vss}
T {as M10} 2060 180 0 0 0.2 0.2 {}
