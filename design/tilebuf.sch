v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tile clock buffer} -400 -500 0 0 0.2 0.2 {}
T {small first stage, about 3 fF on the level shifter} 60 -160 0 0 0.2 0.2 {}
T {taper of about 3.5} 460 -160 0 0 0.2 0.2 {}
T {sized for 50 to 80 ps edges into 200 fF. PMOS 2.25x for equal edges} 1260 -160 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -370 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 lab=n1}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MP2
l=0.13u
w=4.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l11 lab=n2}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 lab=n2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=n1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=MP3
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l18 lab=n2}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l19 lab=n3}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN3
l=0.13u
w=7u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l21 lab=n3}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 lab=n2}
C {devices/lab_pin.sym} 820 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=MP4
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l26 lab=n3}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN4
l=0.13u
w=18u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l30 lab=n3}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=CW1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l33 lab=n1}
C {devices/lab_pin.sym} 0 230 0 1 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 200 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 100 170 0 1 {name=l35 lab=n2}
C {devices/lab_pin.sym} 100 230 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 200 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 1 {name=l37 lab=n3}
C {devices/lab_pin.sym} 200 230 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 200 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 1 {name=l39 lab=out}
C {devices/lab_pin.sym} 300 230 0 1 {name=l40 lab=vss}
