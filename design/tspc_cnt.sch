v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=t}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=tb}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=ld}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=ldb}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=n}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=clk}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=q}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=qb}
C {devices/opin.sym} -300 320 0 0 {name=p9 lab=tn}
C {devices/opin.sym} -300 360 0 0 {name=p10 lab=tnb}
C {devices/iopin.sym} -300 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -300 440 0 0 {name=p12 lab=vss}
T {code inverter, static input so near minimum} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M13
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=n}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=nb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {code inverter} 340 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M14
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=nb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=n}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {toggle path n, passes q when t is high} 640 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M15
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=xb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=t}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=q}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {toggle path p, wider for equal on-resistance} 940 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M16
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=q}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=tb}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=xb}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {hold path n, passes qb when t is low} 40 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M17
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 190 0 1 {name=l17 lab=xb}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=tb}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 lab=qb}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=vss}
T {hold path p} 340 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 220 0 0 {name=M18
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 190 0 1 {name=l21 lab=qb}
C {devices/lab_pin.sym} 280 220 0 0 {name=l22 lab=t}
C {devices/lab_pin.sym} 320 250 0 1 {name=l23 lab=xb}
C {devices/lab_pin.sym} 320 220 0 1 {name=l24 lab=vdd}
T {load path n, passes the code while ld is high} 640 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=M19
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 190 0 1 {name=l25 lab=db}
C {devices/lab_pin.sym} 580 220 0 0 {name=l26 lab=ld}
C {devices/lab_pin.sym} 620 250 0 1 {name=l27 lab=nb}
C {devices/lab_pin.sym} 620 220 0 1 {name=l28 lab=vss}
T {load path p} 940 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 220 0 0 {name=M20
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 190 0 1 {name=l29 lab=nb}
C {devices/lab_pin.sym} 880 220 0 0 {name=l30 lab=ldb}
C {devices/lab_pin.sym} 920 250 0 1 {name=l31 lab=db}
C {devices/lab_pin.sym} 920 220 0 1 {name=l32 lab=vdd}
T {count path n} 40 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M21
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 410 0 1 {name=l33 lab=db}
C {devices/lab_pin.sym} -20 440 0 0 {name=l34 lab=ldb}
C {devices/lab_pin.sym} 20 470 0 1 {name=l35 lab=xb}
C {devices/lab_pin.sym} 20 440 0 1 {name=l36 lab=vss}
T {count path p} 340 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 440 0 0 {name=M22
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 410 0 1 {name=l37 lab=xb}
C {devices/lab_pin.sym} 280 440 0 0 {name=l38 lab=ld}
C {devices/lab_pin.sym} 320 470 0 1 {name=l39 lab=db}
C {devices/lab_pin.sym} 320 440 0 1 {name=l40 lab=vdd}
T {input pull-up, wide since it is stacked} 640 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 440 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 410 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 580 440 0 0 {name=l42 lab=db}
C {devices/lab_pin.sym} 620 470 0 1 {name=l43 lab=mid1}
C {devices/lab_pin.sym} 620 440 0 1 {name=l44 lab=vdd}
T {clocked pull-up, matches M1} 940 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 440 0 0 {name=M2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 410 0 1 {name=l45 lab=mid1}
C {devices/lab_pin.sym} 880 440 0 0 {name=l46 lab=clk}
C {devices/lab_pin.sym} 920 470 0 1 {name=l47 lab=hold}
C {devices/lab_pin.sym} 920 440 0 1 {name=l48 lab=vdd}
T {input pull-down, single device} 40 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 630 0 1 {name=l49 lab=hold}
C {devices/lab_pin.sym} -20 660 0 0 {name=l50 lab=db}
C {devices/lab_pin.sym} 20 690 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 660 0 1 {name=l52 lab=vss}
T {precharge, sized to refill eval in half a fast cycle} 340 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 660 0 0 {name=M5
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 630 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 280 660 0 0 {name=l54 lab=clk}
C {devices/lab_pin.sym} 320 690 0 1 {name=l55 lab=eval}
C {devices/lab_pin.sym} 320 660 0 1 {name=l56 lab=vdd}
T {evaluate, wide so eval falls before stage three glitches} 640 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=M6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 630 0 1 {name=l57 lab=eval}
C {devices/lab_pin.sym} 580 660 0 0 {name=l58 lab=hold}
C {devices/lab_pin.sym} 620 690 0 1 {name=l59 lab=foot2}
C {devices/lab_pin.sym} 620 660 0 1 {name=l60 lab=vss}
T {clocked foot, as wide as M6} 940 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 660 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 630 0 1 {name=l61 lab=foot2}
C {devices/lab_pin.sym} 880 660 0 0 {name=l62 lab=clk}
C {devices/lab_pin.sym} 920 690 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 920 660 0 1 {name=l64 lab=vss}
T {output pull-up, twice the stacked n} 40 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 850 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 880 0 0 {name=l66 lab=eval}
C {devices/lab_pin.sym} 20 910 0 1 {name=l67 lab=state}
C {devices/lab_pin.sym} 20 880 0 1 {name=l68 lab=vdd}
T {clocked pull-down, narrow to keep the output glitch small} 340 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 880 0 0 {name=M9
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 850 0 1 {name=l69 lab=state}
C {devices/lab_pin.sym} 280 880 0 0 {name=l70 lab=clk}
C {devices/lab_pin.sym} 320 910 0 1 {name=l71 lab=foot3}
C {devices/lab_pin.sym} 320 880 0 1 {name=l72 lab=vss}
T {pull-down, narrow like M9} 640 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=M10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 850 0 1 {name=l73 lab=foot3}
C {devices/lab_pin.sym} 580 880 0 0 {name=l74 lab=eval}
C {devices/lab_pin.sym} 620 910 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 620 880 0 1 {name=l76 lab=vss}
T {qb buffer, drives two pass gates, a NAND and the wire} 940 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 880 0 0 {name=M11
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 850 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 880 880 0 0 {name=l78 lab=state}
C {devices/lab_pin.sym} 920 910 0 1 {name=l79 lab=qb}
C {devices/lab_pin.sym} 920 880 0 1 {name=l80 lab=vdd}
T {qb buffer} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M12
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l81 lab=qb}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l82 lab=state}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l84 lab=vss}
T {q buffer, drives two pass gates and the wire} 340 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=M23
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l86 lab=qb}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l87 lab=q}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l88 lab=vdd}
T {q buffer} 640 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=M24
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l89 lab=q}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l90 lab=qb}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l92 lab=vss}
T {borrow NAND pull-up} 940 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1100 0 0 {name=M25
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l94 lab=t}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l95 lab=tnb}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l96 lab=vdd}
T {borrow NAND pull-up} 40 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=M26
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l98 lab=qb}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l99 lab=tnb}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l100 lab=vdd}
T {borrow NAND stack, doubled for the series pair} 340 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1320 0 0 {name=M27
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 1290 0 1 {name=l101 lab=tnb}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l102 lab=t}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l103 lab=mid4}
C {devices/lab_pin.sym} 320 1320 0 1 {name=l104 lab=vss}
T {borrow NAND stack} 640 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1320 0 0 {name=M28
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1290 0 1 {name=l105 lab=mid4}
C {devices/lab_pin.sym} 580 1320 0 0 {name=l106 lab=qb}
C {devices/lab_pin.sym} 620 1350 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 620 1320 0 1 {name=l108 lab=vss}
T {borrow inverter, drives the next bit} 940 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1320 0 0 {name=M29
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1290 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 880 1320 0 0 {name=l110 lab=tnb}
C {devices/lab_pin.sym} 920 1350 0 1 {name=l111 lab=tn}
C {devices/lab_pin.sym} 920 1320 0 1 {name=l112 lab=vdd}
T {borrow inverter} 40 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=M30
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l113 lab=tn}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l114 lab=tnb}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l116 lab=vss}
T {clock wire to this cell} 340 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 1540 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 300 1510 0 1 {name=l117 lab=clk}
C {devices/lab_pin.sym} 300 1570 0 1 {name=l118 lab=vss}
T {wire to the detector and the next bit} 640 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 1540 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 600 1510 0 1 {name=l119 lab=q}
C {devices/lab_pin.sym} 600 1570 0 1 {name=l120 lab=vss}
T {wire to the detector and the next bit} 940 1480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1540 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 900 1510 0 1 {name=l121 lab=qb}
C {devices/lab_pin.sym} 900 1570 0 1 {name=l122 lab=vss}
T {borrow wire to the next bit} 40 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1760 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l123 lab=tn}
C {devices/lab_pin.sym} 0 1790 0 1 {name=l124 lab=vss}
T {borrow wire to the next bit} 340 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 1760 0 0 {name=C5 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 300 1730 0 1 {name=l125 lab=tnb}
C {devices/lab_pin.sym} 300 1790 0 1 {name=l126 lab=vss}
