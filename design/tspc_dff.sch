v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vss}
T {input pull-up, wide since it is stacked} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=mid1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {clocked pull-up, matches M1} 340 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=mid1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=hold}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {input pull-down, single device} 640 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=hold}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=d}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {precharge, sized to refill eval in half a fast cycle} 940 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M5
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=eval}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {evaluate, wide so eval falls before stage three glitches} 40 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 190 0 1 {name=l17 lab=eval}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=hold}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 lab=foot2}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=vss}
T {clocked foot, as wide as M6} 340 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 190 0 1 {name=l21 lab=foot2}
C {devices/lab_pin.sym} 280 220 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 320 250 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 220 0 1 {name=l24 lab=vss}
T {output pull-up, twice the stacked n} 640 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 190 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 580 220 0 0 {name=l26 lab=eval}
C {devices/lab_pin.sym} 620 250 0 1 {name=l27 lab=state}
C {devices/lab_pin.sym} 620 220 0 1 {name=l28 lab=vdd}
T {clocked pull-down, narrow to keep the output glitch small} 940 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=M9
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 190 0 1 {name=l29 lab=state}
C {devices/lab_pin.sym} 880 220 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 920 250 0 1 {name=l31 lab=foot3}
C {devices/lab_pin.sym} 920 220 0 1 {name=l32 lab=vss}
T {pull-down, narrow like M9} 40 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 410 0 1 {name=l33 lab=foot3}
C {devices/lab_pin.sym} -20 440 0 0 {name=l34 lab=eval}
C {devices/lab_pin.sym} 20 470 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 440 0 1 {name=l36 lab=vss}
T {output buffer for the 5 fF PFD input and wire} 340 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 440 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 410 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 280 440 0 0 {name=l38 lab=state}
C {devices/lab_pin.sym} 320 470 0 1 {name=l39 lab=q}
C {devices/lab_pin.sym} 320 440 0 1 {name=l40 lab=vdd}
T {output buffer, half the p width} 640 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=M12
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 410 0 1 {name=l41 lab=q}
C {devices/lab_pin.sym} 580 440 0 0 {name=l42 lab=state}
C {devices/lab_pin.sym} 620 470 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 620 440 0 1 {name=l44 lab=vss}
T {clock wire to this cell} 940 380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 440 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 900 410 0 1 {name=l45 lab=clk}
C {devices/lab_pin.sym} 900 470 0 1 {name=l46 lab=vss}
T {output wire} 40 600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 660 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 630 0 1 {name=l47 lab=q}
C {devices/lab_pin.sym} 0 690 0 1 {name=l48 lab=vss}
