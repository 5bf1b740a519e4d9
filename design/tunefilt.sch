v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tune filter} -400 -300 0 0 0.2 0.2 {}
T {RF and CF sit in parallel on in. The short RO makes out a separate node for the ring's tune gates.} -400 -260 0 0 0.2 0.2 {}
T {same w and l as RTB in tunebuf, so out follows tune} 60 40 0 0 0.2 0.2 {}
T {about 10 ns with RF and the wire and drain loads} 360 -10 0 0 0.2 0.2 {}
T {about 0.5 kOhm} 660 -60 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -170 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RF
w=1u
l=174u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CF
model=cap_cmim
w=11.1u
l=11.1u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l3 lab=in}
C {devices/lab_pin.sym} 300 30 0 1 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=RO
w=1u
l=2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l5 lab=in}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l6 lab=out}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l7 lab=in}
C {devices/lab_pin.sym} 800 30 0 1 {name=l8 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 900 30 0 1 {name=l10 lab=vss}
