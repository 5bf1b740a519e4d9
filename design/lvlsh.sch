v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level shifter} -400 -560 0 0 0.2 0.2 {}
T {The inputs switch a regulated pair whose cross-coupled inverters make a and ab change together at the fast falling edge of inp or inn, so both edges of out come from the same kind of ring edge and the duty cycle stays near 50%.} -400 -520 0 0 0.2 0.2 {}
T {Only the output stage runs on vdd. Its pull-down takes its gate from vreg, and the gate of its pull-up steps a fixed amount below vdd through C1, so neither current follows the tile supply and the delay of out moves little with vdd.} -400 -480 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vreg}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=vreg}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=vreg}
T {input inverter on vreg, 3 fF of ring load as before} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 380 200 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 420 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l8 lab=vss}
T {input pull-down} 460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 0 1 {name=l9 lab=vreg}
C {devices/lab_pin.sym} 780 200 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 820 230 0 1 {name=l11 lab=ab}
C {devices/lab_pin.sym} 820 200 0 1 {name=l12 lab=vreg}
T {as M1} 860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l13 lab=ab}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l16 lab=vss}
T {as M2} 1260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l17 lab=vreg}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l18 lab=ab}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l19 lab=a}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l20 lab=vreg}
T {weak cross-coupled pair: a and ab flip together on the first input to move, yet the pair adds little delay to the flip} 1660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l21 lab=a}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l22 lab=ab}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l24 lab=vss}
T {as M5} 2060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=M7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l25 lab=vreg}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l26 lab=a}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l27 lab=ab}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l28 lab=vreg}
T {as M5} 2460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=M8
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l29 lab=ab}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l30 lab=a}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l32 lab=vss}
T {as M5} 2860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 200 0 0 {name=M9
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l33 lab=vreg}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l34 lab=a}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l35 lab=b}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l36 lab=vreg}
T {first driver on vreg, its rise quick for the same reason as M14} 3260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=M10
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 170 0 1 {name=l37 lab=b}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l38 lab=a}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l40 lab=vss}
T {first driver pull-down} 3660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M11
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 1 {name=l41 lab=vreg}
C {devices/lab_pin.sym} -20 500 0 0 {name=l42 lab=ab}
C {devices/lab_pin.sym} 20 530 0 1 {name=l43 lab=bb}
C {devices/lab_pin.sym} 20 500 0 1 {name=l44 lab=vreg}
T {as M9, equal load on ab} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M12
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 470 0 1 {name=l45 lab=bb}
C {devices/lab_pin.sym} 380 500 0 0 {name=l46 lab=ab}
C {devices/lab_pin.sym} 420 530 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 420 500 0 1 {name=l48 lab=vss}
T {as M10} 460 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=M13
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 470 0 1 {name=l49 lab=vreg}
C {devices/lab_pin.sym} 780 500 0 0 {name=l50 lab=b}
C {devices/lab_pin.sym} 820 530 0 1 {name=l51 lab=c}
C {devices/lab_pin.sym} 820 500 0 1 {name=l52 lab=vreg}
T {drives M16 and C1 with sharp edges from the regulated supply, wide enough for a full swing at 1.2 GHz at slow} 860 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M14
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l53 lab=c}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l54 lab=b}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l56 lab=vss}
T {strong, so that c falls early and out rises early. This evens the duty cycle against the rise of out through C1, which is slower than its fall} 1260 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=M15
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l58 lab=g}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l59 lab=out}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l60 lab=vdd}
T {output pull-up. Its gate drive is a fixed 0.6 to 0.7 V at any vdd, so it is wide} 1660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=M16
l=0.13u
w=2.75u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l61 lab=out}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l62 lab=c}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l64 lab=vss}
T {output pull-down, gate on vreg levels. Its ratio to M15 sets the duty cycle} 2060 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 500 0 0 {name=C1
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2400 470 0 1 {name=l65 lab=g}
C {devices/lab_pin.sym} 2400 530 0 1 {name=l66 lab=c}
T {about four times the gate of M15, so g steps by most of vreg. Bottom plate on the driven node c} 2440 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 500 0 0 {name=M17
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 470 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l68 lab=b}
C {devices/lab_pin.sym} 2820 530 0 1 {name=l69 lab=k}
C {devices/lab_pin.sym} 2820 500 0 1 {name=l70 lab=vdd}
T {with M18 returns g to vdd while b and out are both low, that is after C1 has lifted g and before it pulls g down, so no edge of g is fought} 2860 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 500 0 0 {name=M18
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 470 0 1 {name=l71 lab=k}
C {devices/lab_pin.sym} 3180 500 0 0 {name=l72 lab=out}
C {devices/lab_pin.sym} 3220 530 0 1 {name=l73 lab=g}
C {devices/lab_pin.sym} 3220 500 0 1 {name=l74 lab=vdd}
T {as M17} 3260 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 500 0 0 {name=M19
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 470 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 3580 500 0 0 {name=l76 lab=out}
C {devices/lab_pin.sym} 3620 530 0 1 {name=l77 lab=h}
C {devices/lab_pin.sym} 3620 500 0 1 {name=l78 lab=vdd}
T {keeper inverter} 3660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M20
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l79 lab=h}
C {devices/lab_pin.sym} -20 800 0 0 {name=l80 lab=out}
C {devices/lab_pin.sym} 20 830 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l82 lab=vss}
T {keeper inverter} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M21
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 770 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 380 800 0 0 {name=l84 lab=h}
C {devices/lab_pin.sym} 420 830 0 1 {name=l85 lab=out}
C {devices/lab_pin.sym} 420 800 0 1 {name=l86 lab=vdd}
T {weak keeper, holds out when the ring stops and g has leaked back to vdd} 460 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M22
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 770 0 1 {name=l87 lab=out}
C {devices/lab_pin.sym} 780 800 0 0 {name=l88 lab=h}
C {devices/lab_pin.sym} 820 830 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 820 800 0 1 {name=l90 lab=vss}
T {as M21} 860 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 800 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l91 lab=out}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l92 lab=vss}
T {output wire} 1240 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 800 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 1600 770 0 1 {name=l93 lab=c}
C {devices/lab_pin.sym} 1600 830 0 1 {name=l94 lab=vss}
T {C1's bottom plate, a twentieth of its value} 1640 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 800 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2000 770 0 1 {name=l95 lab=g}
C {devices/lab_pin.sym} 2000 830 0 1 {name=l96 lab=vss}
T {short wire} 2040 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 800 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2400 770 0 1 {name=l97 lab=a}
C {devices/lab_pin.sym} 2400 830 0 1 {name=l98 lab=vss}
T {short internal wire} 2440 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 800 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2800 770 0 1 {name=l99 lab=ab}
C {devices/lab_pin.sym} 2800 830 0 1 {name=l100 lab=vss}
T {as C5} 2840 780 0 0 0.2 0.2 {}
