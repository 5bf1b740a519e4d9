v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tile clock buffer} -400 -560 0 0 0.2 0.2 {}
T {Two inverters drive the 200 fF tile clock, so that only three stages on vdd lie between the level shifter's output device and the tile, and the clock's delay moves little with the tile supply.} -400 -520 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -440 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -410 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -380 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -350 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 lab=n1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=vdd}
T {taper of about two into the last stage. PMOS 2.2x for equal edges} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN1
l=0.13u
w=9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 1 {name=l5 lab=n1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 420 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MP2
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l11 lab=out}
C {devices/lab_pin.sym} 820 200 0 1 {name=l12 lab=vdd}
T {sized for 50 to 80 ps edges into 200 fF} 860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN2
l=0.13u
w=18u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l14 lab=n1}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 200 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1600 170 0 1 {name=l17 lab=n1}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 200 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2000 170 0 1 {name=l19 lab=out}
C {devices/lab_pin.sym} 2000 230 0 1 {name=l20 lab=vss}
