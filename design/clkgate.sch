v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tile clock gate} -400 -560 0 0 0.2 0.2 {}
T {The clock passes from in to out through one transmission gate. A latch holds en, open only for a short window after each falling edge of in, which five inverters from in time.} -400 -520 0 0 0.2 0.2 {}
T {The latch has therefore closed long before in rises, so the pass gate changes state only while in and out are low, and every output pulse is a whole pulse of in. A change of en reaches out within one period of in.} -400 -480 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=en}
C {devices/opin.sym} -400 -340 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 lab=w1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=vdd}
T {delay line of five small inverters, the inner three 0.3 um long. The window opens about 0.1 ns after in falls and lasts 0.17 to 0.36 ns over the corners, so it has closed long before in rises} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 1 {name=l5 lab=w1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 420 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MP2
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l10 lab=w1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l11 lab=w2}
C {devices/lab_pin.sym} 820 200 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN2
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l13 lab=w2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l14 lab=w1}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MP3
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l18 lab=w2}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l19 lab=w3}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MN3
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l21 lab=w3}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l22 lab=w2}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MP4
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l26 lab=w3}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l27 lab=w4}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MN4
l=0.3u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l29 lab=w4}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l30 lab=w3}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 200 0 0 {name=MP5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l34 lab=w4}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l35 lab=late}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=MN5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 170 0 1 {name=l37 lab=late}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l38 lab=w4}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l42 lab=in}
C {devices/lab_pin.sym} 20 530 0 1 {name=l43 lab=o1}
C {devices/lab_pin.sym} 20 500 0 1 {name=l44 lab=vdd}
T {NOR of in and late: open from the fall of in until late falls} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MP7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 470 0 1 {name=l45 lab=o1}
C {devices/lab_pin.sym} 380 500 0 0 {name=l46 lab=late}
C {devices/lab_pin.sym} 420 530 0 1 {name=l47 lab=open}
C {devices/lab_pin.sym} 420 500 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MN6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 470 0 1 {name=l49 lab=open}
C {devices/lab_pin.sym} 780 500 0 0 {name=l50 lab=in}
C {devices/lab_pin.sym} 820 530 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 500 0 1 {name=l52 lab=vss}
T {in high closes the window at once} 860 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MN7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l53 lab=open}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l54 lab=late}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MP8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l58 lab=open}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l59 lab=openb}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l60 lab=vdd}
T {window inverter} 1660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=MN8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l61 lab=openb}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l62 lab=open}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MP9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 470 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l66 lab=en}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l67 lab=en1}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l68 lab=vdd}
T {sharpens the edge of en from its long wire, so d never sits midway as the latch closes} 2460 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 500 0 0 {name=MN9
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 470 0 1 {name=l69 lab=en1}
C {devices/lab_pin.sym} 2780 500 0 0 {name=l70 lab=en}
C {devices/lab_pin.sym} 2820 530 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2820 500 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 500 0 0 {name=MP10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 470 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 3180 500 0 0 {name=l74 lab=en1}
C {devices/lab_pin.sym} 3220 530 0 1 {name=l75 lab=enbuf}
C {devices/lab_pin.sym} 3220 500 0 1 {name=l76 lab=vdd}
T {as MP9} 3260 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 500 0 0 {name=MN10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 470 0 1 {name=l77 lab=enbuf}
C {devices/lab_pin.sym} 3580 500 0 0 {name=l78 lab=en1}
C {devices/lab_pin.sym} 3620 530 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 3620 500 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l81 lab=enbuf}
C {devices/lab_pin.sym} -20 800 0 0 {name=l82 lab=openb}
C {devices/lab_pin.sym} 20 830 0 1 {name=l83 lab=d}
C {devices/lab_pin.sym} 20 800 0 1 {name=l84 lab=vdd}
T {pass gate into the latch} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MN11
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 770 0 1 {name=l85 lab=d}
C {devices/lab_pin.sym} 380 800 0 0 {name=l86 lab=open}
C {devices/lab_pin.sym} 420 830 0 1 {name=l87 lab=enbuf}
C {devices/lab_pin.sym} 420 800 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MP12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 770 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 780 800 0 0 {name=l90 lab=d}
C {devices/lab_pin.sym} 820 830 0 1 {name=l91 lab=qb}
C {devices/lab_pin.sym} 820 800 0 1 {name=l92 lab=vdd}
T {latch} 860 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MN12
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l93 lab=qb}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l94 lab=d}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MP13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l98 lab=qb}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l99 lab=q}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MN13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l101 lab=q}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l102 lab=qb}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MP14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l105 lab=q}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l106 lab=open}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l107 lab=d}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l108 lab=vdd}
T {feedback pass gate, as strong as the input gate for fast regeneration} 2460 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MN14
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 770 0 1 {name=l109 lab=d}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l110 lab=openb}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l111 lab=q}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 800 0 0 {name=MP15
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 770 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 3180 800 0 0 {name=l114 lab=q}
C {devices/lab_pin.sym} 3220 830 0 1 {name=l115 lab=tp}
C {devices/lab_pin.sym} 3220 800 0 1 {name=l116 lab=vdd}
T {drives the gate of MP17 and MN18} 3260 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 800 0 0 {name=MN15
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 770 0 1 {name=l117 lab=tp}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l118 lab=q}
C {devices/lab_pin.sym} 3620 830 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 3620 800 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MP16
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l122 lab=tp}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l123 lab=tn}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l124 lab=vdd}
T {drives the gate of MN17} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MN16
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l125 lab=tn}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l126 lab=tp}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MN17
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l129 lab=out}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l130 lab=tn}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l131 lab=in}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l132 lab=vss}
T {pass gate, wide for a short RC into the tile buffer's 29 um input} 860 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MP17
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l133 lab=in}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l134 lab=tp}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l135 lab=out}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l136 lab=vdd}
T {as MN17, twice as wide for equal edges} 1260 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=MN18
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l137 lab=out}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l138 lab=tp}
C {devices/lab_pin.sym} 1620 1130 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=l140 lab=vss}
T {holds out low while the gate is closed} 1660 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1100 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2000 1070 0 1 {name=l141 lab=d}
C {devices/lab_pin.sym} 2000 1130 0 1 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1100 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2400 1070 0 1 {name=l143 lab=q}
C {devices/lab_pin.sym} 2400 1130 0 1 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 1100 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2800 1070 0 1 {name=l145 lab=open}
C {devices/lab_pin.sym} 2800 1130 0 1 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3200 1100 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 3200 1070 0 1 {name=l147 lab=late}
C {devices/lab_pin.sym} 3200 1130 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 1100 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 3600 1070 0 1 {name=l149 lab=enbuf}
C {devices/lab_pin.sym} 3600 1130 0 1 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 1 {name=l151 lab=tn}
C {devices/lab_pin.sym} 0 1430 0 1 {name=l152 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1400 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 400 1370 0 1 {name=l153 lab=tp}
C {devices/lab_pin.sym} 400 1430 0 1 {name=l154 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1400 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 1370 0 1 {name=l155 lab=out}
C {devices/lab_pin.sym} 800 1430 0 1 {name=l156 lab=vss}
