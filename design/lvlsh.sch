v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=vreg}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
T {Level shifter} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vreg}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vreg}
T {input buffer on vreg: small ring load, sharp edges into the latch} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 lab=vss}
T {input buffer pull-down, 3 fF ring load per input} 60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l9 lab=vreg}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l11 lab=ab}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l12 lab=vreg}
T {as M1} 460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l13 lab=ab}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l16 lab=vss}
T {as M2} 460 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 120 0 1 {name=l17 lab=x}
C {devices/lab_pin.sym} -20 150 0 0 {name=l18 lab=ab}
C {devices/lab_pin.sym} 20 180 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l20 lab=vss}
T {latch pull-down, full vreg drive} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=M6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 120 0 1 {name=l21 lab=xb}
C {devices/lab_pin.sym} 380 150 0 0 {name=l22 lab=a}
C {devices/lab_pin.sym} 420 180 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 150 0 1 {name=l24 lab=vss}
T {as M5} 460 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l25 lab=y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l26 lab=ab}
C {devices/lab_pin.sym} 20 30 0 1 {name=l27 lab=x}
C {devices/lab_pin.sym} 20 0 0 1 {name=l28 lab=vdd}
T {series PMOS weakens the pull-up while its side pulls down} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l29 lab=yb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l30 lab=a}
C {devices/lab_pin.sym} 420 30 0 1 {name=l31 lab=xb}
C {devices/lab_pin.sym} 420 0 0 1 {name=l32 lab=vdd}
T {as M7} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l34 lab=xb}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l35 lab=y}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l36 lab=vdd}
T {cross-coupled pull-up on vdd} 60 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -450 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l38 lab=x}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l39 lab=yb}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l40 lab=vdd}
T {as M9} 460 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M11
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l42 lab=x}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l43 lab=out}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l44 lab=vdd}
T {output inverter, NMOS-heavy to trim the latch rise delay out of the duty} 860 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=M12
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l45 lab=out}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l46 lab=x}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l48 lab=vss}
T {output pull-down} 860 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M13
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l50 lab=xb}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l51 lab=outb}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l52 lab=vdd}
T {dummy, balances the latch load} 1260 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=M14
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l53 lab=outb}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l54 lab=xb}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l56 lab=vss}
T {as M12} 1260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 100 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 1 {name=l57 lab=out}
C {devices/lab_pin.sym} 800 130 0 1 {name=l58 lab=vss}
T {output wire} 840 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 100 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l59 lab=a}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l60 lab=vss}
T {short internal wire} 1040 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 100 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1100 70 0 1 {name=l61 lab=ab}
C {devices/lab_pin.sym} 1100 130 0 1 {name=l62 lab=vss}
T {as C2} 1140 80 0 0 0.2 0.2 {}
