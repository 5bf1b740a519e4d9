v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=tune}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=preset}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=vpreset}
C {devices/iopin.sym} -300 90 0 0 {name=p4 lab=vss}
T {loop filter with preset switch} -300 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1
w=0.5u
l=45.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 170 0 1 {name=l1 lab=tune}
C {devices/lab_pin.sym} 0 230 0 1 {name=l2 lab=zero}
T {R1 23.4 kOhm with the pump's 0.39 uA unit, so the zero sits about 22 times below crossover with C1 kept at 100 pF; 0.5 um wide as the bias resistors that set the pump current, so Icp x R1 holds over corners} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C1
model=cap_cmim
w=129.1u
l=129.1u
m=4
spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 1 {name=l3 lab=zero}
C {devices/lab_pin.sym} 400 230 0 1 {name=l4 lab=vss}
T {C1 100 pF in four plates at 1.5 fF/um2} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=C2
model=cap_cmim
w=22.36u
l=22.36u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l5 lab=tune}
C {devices/lab_pin.sym} 800 230 0 1 {name=l6 lab=vss}
T {C2 0.75 pF, the pump, buffer and wire add about 0.15 pF; at 0.5 pF the pump's pulses moved single ring cycles at fast by over 1% while an N step's phase error decayed} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=Mpre
l=0.13u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 390 0 1 {name=l7 lab=zero}
C {devices/lab_pin.sym} -20 420 0 0 {name=l8 lab=preset}
C {devices/lab_pin.sym} 20 450 0 1 {name=l9 lab=vpreset}
C {devices/lab_pin.sym} 20 420 0 1 {name=l10 lab=vss}
T {preset switch on C1, so the preset does not wait on R1 x C1 (2.3 us); nmos alone since the cell has no vdd, so its gate drive at the high tap is only about 0.45 V at slow: 80 um in 10 um fingers lets the tap buffer settle C1 within 0.2 us there; off with both ends at 0.3 V or more, it leaks under 0.3 nA at ff and 125 C} 40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 420 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 400 390 0 1 {name=l11 lab=tune}
C {devices/lab_pin.sym} 400 450 0 1 {name=l12 lab=vss}
T {tune wire to the pump and the buffer} 440 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 420 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 800 390 0 1 {name=l13 lab=zero}
C {devices/lab_pin.sym} 800 450 0 1 {name=l14 lab=vss}
T {R1 to C1} 840 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=Cw3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 610 0 1 {name=l15 lab=vpreset}
C {devices/lab_pin.sym} 0 670 0 1 {name=l16 lab=vss}
T {preset tap wire} 40 680 0 0 0.2 0.2 {}
