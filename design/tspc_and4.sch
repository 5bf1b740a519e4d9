v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=c}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=d}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=q}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=qb}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=vss}
T {NAND4 pull-up, merged into stage one} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M31
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=mid1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {NAND4 pull-up, merged into stage one} 340 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M32
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=mid1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {NAND4 pull-up, merged into stage one} 640 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M33
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=c}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=mid1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {NAND4 pull-up, merged into stage one} 940 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M34
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=d}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=mid1}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {clocked pull-up} 40 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 190 0 1 {name=l17 lab=mid1}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=clk}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 lab=hold}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=vdd}
T {NAND4 stack, wide for four in series} 340 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=M35
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 190 0 1 {name=l21 lab=hold}
C {devices/lab_pin.sym} 280 220 0 0 {name=l22 lab=a}
C {devices/lab_pin.sym} 320 250 0 1 {name=l23 lab=mid5}
C {devices/lab_pin.sym} 320 220 0 1 {name=l24 lab=vss}
T {NAND4 stack} 640 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=M36
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 190 0 1 {name=l25 lab=mid5}
C {devices/lab_pin.sym} 580 220 0 0 {name=l26 lab=b}
C {devices/lab_pin.sym} 620 250 0 1 {name=l27 lab=mid6}
C {devices/lab_pin.sym} 620 220 0 1 {name=l28 lab=vss}
T {NAND4 stack} 940 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=M37
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 190 0 1 {name=l29 lab=mid6}
C {devices/lab_pin.sym} 880 220 0 0 {name=l30 lab=c}
C {devices/lab_pin.sym} 920 250 0 1 {name=l31 lab=mid7}
C {devices/lab_pin.sym} 920 220 0 1 {name=l32 lab=vss}
T {NAND4 stack} 40 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M38
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 410 0 1 {name=l33 lab=mid7}
C {devices/lab_pin.sym} -20 440 0 0 {name=l34 lab=d}
C {devices/lab_pin.sym} 20 470 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 440 0 1 {name=l36 lab=vss}
T {precharge, sized to refill eval in half a fast cycle} 340 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 440 0 0 {name=M5
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 410 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 280 440 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 320 470 0 1 {name=l39 lab=eval}
C {devices/lab_pin.sym} 320 440 0 1 {name=l40 lab=vdd}
T {evaluate, wide so eval falls before stage three glitches} 640 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=M6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 410 0 1 {name=l41 lab=eval}
C {devices/lab_pin.sym} 580 440 0 0 {name=l42 lab=hold}
C {devices/lab_pin.sym} 620 470 0 1 {name=l43 lab=foot2}
C {devices/lab_pin.sym} 620 440 0 1 {name=l44 lab=vss}
T {clocked foot, as wide as M6} 940 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 440 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 410 0 1 {name=l45 lab=foot2}
C {devices/lab_pin.sym} 880 440 0 0 {name=l46 lab=clk}
C {devices/lab_pin.sym} 920 470 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 440 0 1 {name=l48 lab=vss}
T {output pull-up, twice the stacked n} 40 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 630 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 660 0 0 {name=l50 lab=eval}
C {devices/lab_pin.sym} 20 690 0 1 {name=l51 lab=state}
C {devices/lab_pin.sym} 20 660 0 1 {name=l52 lab=vdd}
T {clocked pull-down, narrow to keep the output glitch small} 340 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 660 0 0 {name=M9
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 630 0 1 {name=l53 lab=state}
C {devices/lab_pin.sym} 280 660 0 0 {name=l54 lab=clk}
C {devices/lab_pin.sym} 320 690 0 1 {name=l55 lab=foot3}
C {devices/lab_pin.sym} 320 660 0 1 {name=l56 lab=vss}
T {pull-down, narrow like M9} 640 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=M10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 630 0 1 {name=l57 lab=foot3}
C {devices/lab_pin.sym} 580 660 0 0 {name=l58 lab=eval}
C {devices/lab_pin.sym} 620 690 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 620 660 0 1 {name=l60 lab=vss}
T {ld driver, fans out to eight pass gates and a flip-flop} 940 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 660 0 0 {name=M11
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 630 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 880 660 0 0 {name=l62 lab=state}
C {devices/lab_pin.sym} 920 690 0 1 {name=l63 lab=q}
C {devices/lab_pin.sym} 920 660 0 1 {name=l64 lab=vdd}
T {ld driver} 40 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M12
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 850 0 1 {name=l65 lab=q}
C {devices/lab_pin.sym} -20 880 0 0 {name=l66 lab=state}
C {devices/lab_pin.sym} 20 910 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 880 0 1 {name=l68 lab=vss}
T {ldb driver, eight pass gates} 340 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 880 0 0 {name=M23
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 850 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 280 880 0 0 {name=l70 lab=q}
C {devices/lab_pin.sym} 320 910 0 1 {name=l71 lab=qb}
C {devices/lab_pin.sym} 320 880 0 1 {name=l72 lab=vdd}
T {ldb driver} 640 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=M24
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 850 0 1 {name=l73 lab=qb}
C {devices/lab_pin.sym} 580 880 0 0 {name=l74 lab=q}
C {devices/lab_pin.sym} 620 910 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 620 880 0 1 {name=l76 lab=vss}
T {clock wire to this cell} 940 820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 880 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 900 850 0 1 {name=l77 lab=clk}
C {devices/lab_pin.sym} 900 910 0 1 {name=l78 lab=vss}
T {ld wire across four counter bits} 40 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l79 lab=q}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l80 lab=vss}
T {ldb wire across four counter bits} 340 1040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 1100 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l81 lab=qb}
C {devices/lab_pin.sym} 300 1130 0 1 {name=l82 lab=vss}
