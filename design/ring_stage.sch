v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay stage} -400 -480 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=tune}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vreg}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=vg}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1
l=0.13u
w=26u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vreg}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=xp}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vreg}
T {pull-up, sized with the pull-down for band 0's top speed at ss with 1.14 V, hot and cold} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M2
l=0.26u
w=20u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l5 lab=xp}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 lab=tune}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l7 lab=outp}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 lab=vss}
T {tuned half of the gate, twice minimum length against flicker; wider loads the output more than it speeds the top band} 60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3
l=0.26u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=xp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=outp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vreg}
T {fixed half of the gate, always on; as narrow as keeps its share of a rising edge above 10% at the top of band 0, for tuning} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M4
l=0.13u
w=35u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 120 0 1 {name=l13 lab=outp}
C {devices/lab_pin.sym} -20 150 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 20 180 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l16 lab=vss}
T {pull-down, untuned; wide because the falling edge sets half the period} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M5
l=0.13u
w=26u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l17 lab=vreg}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l19 lab=xq}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l20 lab=vreg}
T {as M1} 660 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=M6
l=0.26u
w=20u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l21 lab=xq}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l22 lab=tune}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l23 lab=outn}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l24 lab=vss}
T {as M2} 660 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M7
l=0.26u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l25 lab=xq}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 620 30 0 1 {name=l27 lab=outn}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 lab=vreg}
T {as M3} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=M8
l=0.13u
w=35u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 120 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} 580 150 0 0 {name=l30 lab=inn}
C {devices/lab_pin.sym} 620 180 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 150 0 1 {name=l32 lab=vss}
T {as M4} 660 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M9
l=0.13u
w=26u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l33 lab=vreg}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l34 lab=outn}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l35 lab=outp}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l36 lab=vreg}
T {cross-coupled pull-up; wide for the top band, which it reaches without the gate, at the cost of tuning} 1260 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=M10
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l37 lab=outp}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l38 lab=outn}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l40 lab=vss}
T {cross-coupled pull-down; narrow, since it fights every rising edge} 1260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M11
l=0.13u
w=26u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l41 lab=vreg}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l42 lab=outp}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l43 lab=outn}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l44 lab=vreg}
T {as M9} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=M12
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l45 lab=outn}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l46 lab=outp}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l48 lab=vss}
T {as M10} 1260 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 -300 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l49 lab=outp}
C {devices/lab_pin.sym} 1800 -270 0 1 {name=l50 lab=vss}
T {wire to next stage, banks and level shifter} 1840 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 -150 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1800 -180 0 1 {name=l51 lab=outn}
C {devices/lab_pin.sym} 1800 -120 0 1 {name=l52 lab=vss}
T {as C1} 1840 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l53 lab=xp}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l54 lab=vss}
T {short link between pull-up and gate} 1840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 150 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1800 120 0 1 {name=l55 lab=xq}
C {devices/lab_pin.sym} 1800 180 0 1 {name=l56 lab=vss}
T {as C3} 1840 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 -300 0 0 {name=C5
model=cap_cmim
w=9u
l=9u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2400 -330 0 1 {name=l57 lab=outp}
C {devices/lab_pin.sym} 2400 -270 0 1 {name=l58 lab=dp}
T {drift load: the stage runs faster when hot because its thresholds fall, so this capacitor hangs on the output through M13, which conducts more as its own threshold falls, hot or at a fast corner} 2440 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -150 0 0 {name=M13
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -180 0 1 {name=l59 lab=dp}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l60 lab=vg}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l62 lab=vss}
T {gate at vg, near its threshold, so its conductance follows the threshold} 2460 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -300 0 0 {name=C6
model=cap_cmim
w=9u
l=9u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3000 -330 0 1 {name=l63 lab=outn}
C {devices/lab_pin.sym} 3000 -270 0 1 {name=l64 lab=dn}
T {as C5} 3040 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -150 0 0 {name=M14
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -180 0 1 {name=l65 lab=dn}
C {devices/lab_pin.sym} 2980 -150 0 0 {name=l66 lab=vg}
C {devices/lab_pin.sym} 3020 -120 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 3020 -150 0 1 {name=l68 lab=vss}
T {as M13} 3060 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 100 0 0 {name=R1
w=0.5u
l=83.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2400 70 0 1 {name=l69 lab=vreg}
C {devices/lab_pin.sym} 2400 130 0 1 {name=l70 lab=vg}
T {vg at 0.575 of vreg (0.49 V at typical), shared with the banks; the four stages dividers sit in parallel} 2440 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 250 0 0 {name=R2
w=0.5u
l=113u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2400 220 0 1 {name=l71 lab=vg}
C {devices/lab_pin.sym} 2400 280 0 1 {name=l72 lab=vss}
T {high enough that the four dividers draw about 34 uA} 2440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 100 0 0 {name=C7
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3000 70 0 1 {name=l73 lab=vg}
C {devices/lab_pin.sym} 3000 130 0 1 {name=l74 lab=vss}
T {holds vg against the coupling of the drift devices} 3040 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 250 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 3000 220 0 1 {name=l75 lab=dp}
C {devices/lab_pin.sym} 3000 280 0 1 {name=l76 lab=vss}
T {short link to the drift devices} 3040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3300 250 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 3300 220 0 1 {name=l77 lab=dn}
C {devices/lab_pin.sym} 3300 280 0 1 {name=l78 lab=vss}
T {as C8} 3340 230 0 0 0.2 0.2 {}
