v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tune broadcast buffer} -400 -900 0 0 0.2 0.2 {}
T {The OTA forces tune across RTB through MP0. A source follower drives the gates of MP0 and the 17 outputs, so the OTA's dominant pole sits on CC and does not move with the gate load. Each output lands on a tunefilt resistor equal to RTB, so the outputs copy tune into every tile.} -400 -860 0 0 0.2 0.2 {}
T {The bias is a beta multiplier, so the pair's gm follows 1/R like RTB does and the loop's crossover moves about half as much over the corners as with a resistor-set bias.} -400 -800 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -740 0 0 {name=p1 lab=tune}
C {devices/opin.sym} -400 -710 0 0 {name=p2 lab=itune0}
C {devices/opin.sym} -400 -680 0 0 {name=p3 lab=itune1}
C {devices/opin.sym} -400 -650 0 0 {name=p4 lab=itune2}
C {devices/opin.sym} -400 -620 0 0 {name=p5 lab=itune3}
C {devices/opin.sym} -400 -590 0 0 {name=p6 lab=itune4}
C {devices/opin.sym} -400 -560 0 0 {name=p7 lab=itune5}
C {devices/opin.sym} -400 -530 0 0 {name=p8 lab=itune6}
C {devices/opin.sym} -400 -500 0 0 {name=p9 lab=itune7}
C {devices/opin.sym} -400 -470 0 0 {name=p10 lab=itune8}
C {devices/opin.sym} -400 -440 0 0 {name=p11 lab=itune9}
C {devices/opin.sym} -400 -410 0 0 {name=p12 lab=itune10}
C {devices/opin.sym} -400 -380 0 0 {name=p13 lab=itune11}
C {devices/opin.sym} -400 -350 0 0 {name=p14 lab=itune12}
C {devices/opin.sym} -400 -320 0 0 {name=p15 lab=itune13}
C {devices/opin.sym} -400 -290 0 0 {name=p16 lab=itune14}
C {devices/opin.sym} -400 -260 0 0 {name=p17 lab=itune15}
C {devices/opin.sym} -400 -230 0 0 {name=p18 lab=itune16}
C {devices/ipin.sym} -400 -200 0 0 {name=p19 lab=en}
C {devices/iopin.sym} -400 -170 0 0 {name=p20 lab=vdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p21 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPB
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=pb}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=pb}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {bias diode, unit of the fold sources} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -300 0 0 {name=RB1
w=0.5u
l=140u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 lab=pb}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l6 lab=cb}
T {drop of about 0.15 to 0.2 V sets the fold source headroom, and cb also biases both cascodes} 80 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNEN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l7 lab=cb}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l8 lab=en}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l9 lab=mult}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l10 lab=vss}
T {en low stops the bias and the OTA} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNK
l=1u
w=8u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l11 lab=mult}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l12 lab=nb}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l13 lab=degen}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l14 lab=vss}
T {four units against MNB, weak inversion so that the current is n kT/q ln 4 / RK} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 0 0 0 {name=RK
w=0.5u
l=55u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l15 lab=degen}
C {devices/lab_pin.sym} 20 30 0 1 {name=l16 lab=vss}
T {sets about 2 uA at typical} 80 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -400 0 0 {name=MPB2
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -430 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l18 lab=pb}
C {devices/lab_pin.sym} -180 -370 0 1 {name=l19 lab=nb}
C {devices/lab_pin.sym} -180 -400 0 1 {name=l20 lab=vdd}
T {copies the diode current into MNB} -260 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=MNB
l=1u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l21 lab=nb}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l22 lab=nb}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l24 lab=vss}
T {tail reference, unit device} -260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 100 0 0 {name=MPST
l=20u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 70 0 1 {name=l25 lab=en}
C {devices/lab_pin.sym} -220 100 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -180 130 0 1 {name=l27 lab=start}
C {devices/lab_pin.sym} -180 100 0 1 {name=l28 lab=vdd}
T {start-up: a weak pull-up, off with en} -260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MNST1
l=1u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 170 0 1 {name=l29 lab=start}
C {devices/lab_pin.sym} -220 200 0 0 {name=l30 lab=nb}
C {devices/lab_pin.sym} -180 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} -180 200 0 1 {name=l32 lab=vss}
T {pulls start low once nb carries the bias} -260 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNST
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l33 lab=pb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=start}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 lab=nb}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=vss}
T {kicks current into MNB while the bias is off} 60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNT
l=1u
w=8u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 70 0 1 {name=l37 lab=tail}
C {devices/lab_pin.sym} 380 100 0 0 {name=l38 lab=nb}
C {devices/lab_pin.sym} 420 130 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 100 0 1 {name=l40 lab=vss}
T {three units, so one side never takes more than its fold source} 460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l41 lab=f1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l42 lab=x}
C {devices/lab_pin.sym} 420 30 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 420 0 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l45 lab=f2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l46 lab=tune}
C {devices/lab_pin.sym} 620 30 0 1 {name=l47 lab=tail}
C {devices/lab_pin.sym} 620 0 0 1 {name=l48 lab=vss}
T {NMOS pair runs in weak inversion to work from tune = 0.30 V. Small, to keep node x light} 460 -10 0 0 0.2 0.2 {}
T {the loop filter sees this gate only} 660 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MPS1
l=2u
w=4u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l50 lab=pb}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l51 lab=f1}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPS2
l=2u
w=4u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l54 lab=pb}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l55 lab=f2}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l56 lab=vdd}
T {four units against three in the tail} 460 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPC1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l57 lab=f1}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l58 lab=cb}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l59 lab=a1}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPC2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l61 lab=f2}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l62 lab=cb}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l63 lab=amp}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MNC1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l65 lab=a1}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l66 lab=cb}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l67 lab=m1}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MNC2
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l69 lab=amp}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l70 lab=cb}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l71 lab=m2}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l72 lab=vss}
T {cascoded to cut the systematic offset. With a1 near amp the offset stays within 3.5 mV at every corner} 460 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MNM1
l=2u
w=3.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l73 lab=m1}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l74 lab=a1}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MNM2
l=2u
w=3.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l77 lab=m2}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l78 lab=a1}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l80 lab=vss}
T {3.5 um wide, so that a1 sits near amp, where the follower holds it} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 -100 0 0 {name=RZ
w=2u
l=24u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l81 lab=amp}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l82 lab=zero}
C {sg13g2_pr/cap_cmim.sym} 820 0 0 0 {name=CC
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l83 lab=zero}
C {devices/lab_pin.sym} 820 30 0 1 {name=l84 lab=vss}
T {CC sets the crossover at 17 to 48 MHz over the window at typical, and RZ puts a zero under the follower's and MP0's drain poles, so the loop keeps at least 45 degrees of phase margin at every corner} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=MPENA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 120 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 780 150 0 0 {name=l86 lab=en}
C {devices/lab_pin.sym} 820 180 0 1 {name=l87 lab=amp}
C {devices/lab_pin.sym} 820 150 0 1 {name=l88 lab=vdd}
T {en low pulls amp to vdd, so the follower is off} 860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MPF
l=0.25u
w=400u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l89 lab=g}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l90 lab=amp}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l92 lab=g}
T {source follower for the 18 mirror gates, 5.2 pF. Wide for weak inversion, so amp sits about 0.4 V below g where the OTA's output cascodes still work. Body on its source for the same reason} 1160 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -250 0 0 {name=MPFB
l=0.5u
w=4u
ng=1
m=30
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l94 lab=pb}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l95 lab=g}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l96 lab=vdd}
T {160 to 220 uA, so the follower's pole lies above 110 MHz} 1160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 150 0 0 {name=MPEN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l98 lab=en}
C {devices/lab_pin.sym} 1120 180 0 1 {name=l99 lab=g}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l100 lab=vdd}
T {en low pulls the mirror gate to vdd} 1160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -600 0 0 {name=MP0
l=0.8u
w=56u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -630 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l102 lab=g}
C {devices/lab_pin.sym} 1720 -570 0 1 {name=l103 lab=d0}
C {devices/lab_pin.sym} 1720 -600 0 1 {name=l104 lab=vdd}
T {W/L of 70 for a low saturation voltage at 53 uA, 0.8 um long for the output resistance that keeps a tile's ground offset off its current. Shorter or wider devices gain headroom at the top of the window but lose that resistance (Design failures, Tune broadcast). Identical to the outputs} 1760 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -450 0 0 {name=MP1
l=0.8u
w=56u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -480 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1680 -450 0 0 {name=l106 lab=g}
C {devices/lab_pin.sym} 1720 -420 0 1 {name=l107 lab=itune0}
C {devices/lab_pin.sym} 1720 -450 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -450 0 0 {name=MP2
l=0.8u
w=56u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -480 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1880 -450 0 0 {name=l110 lab=g}
C {devices/lab_pin.sym} 1920 -420 0 1 {name=l111 lab=itune1}
C {devices/lab_pin.sym} 1920 -450 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -450 0 0 {name=MP3
l=0.8u
w=56u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -480 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2080 -450 0 0 {name=l114 lab=g}
C {devices/lab_pin.sym} 2120 -420 0 1 {name=l115 lab=itune2}
C {devices/lab_pin.sym} 2120 -450 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -450 0 0 {name=MP4
l=0.8u
w=56u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -480 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2280 -450 0 0 {name=l118 lab=g}
C {devices/lab_pin.sym} 2320 -420 0 1 {name=l119 lab=itune3}
C {devices/lab_pin.sym} 2320 -450 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -450 0 0 {name=MP5
l=0.8u
w=56u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -480 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 2480 -450 0 0 {name=l122 lab=g}
C {devices/lab_pin.sym} 2520 -420 0 1 {name=l123 lab=itune4}
C {devices/lab_pin.sym} 2520 -450 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -450 0 0 {name=MP6
l=0.8u
w=56u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -480 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2680 -450 0 0 {name=l126 lab=g}
C {devices/lab_pin.sym} 2720 -420 0 1 {name=l127 lab=itune5}
C {devices/lab_pin.sym} 2720 -450 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=MP7
l=0.8u
w=56u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l130 lab=g}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l131 lab=itune6}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -300 0 0 {name=MP8
l=0.8u
w=56u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l134 lab=g}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l135 lab=itune7}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MP9
l=0.8u
w=56u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l138 lab=g}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l139 lab=itune8}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 0 {name=MP10
l=0.8u
w=56u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l142 lab=g}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=l143 lab=itune9}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -300 0 0 {name=MP11
l=0.8u
w=56u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -330 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l146 lab=g}
C {devices/lab_pin.sym} 2520 -270 0 1 {name=l147 lab=itune10}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=MP12
l=0.8u
w=56u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l150 lab=g}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l151 lab=itune11}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -150 0 0 {name=MP13
l=0.8u
w=56u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -180 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l154 lab=g}
C {devices/lab_pin.sym} 1720 -120 0 1 {name=l155 lab=itune12}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -150 0 0 {name=MP14
l=0.8u
w=56u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -180 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1880 -150 0 0 {name=l158 lab=g}
C {devices/lab_pin.sym} 1920 -120 0 1 {name=l159 lab=itune13}
C {devices/lab_pin.sym} 1920 -150 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -150 0 0 {name=MP15
l=0.8u
w=56u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -180 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 2080 -150 0 0 {name=l162 lab=g}
C {devices/lab_pin.sym} 2120 -120 0 1 {name=l163 lab=itune14}
C {devices/lab_pin.sym} 2120 -150 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -150 0 0 {name=MP16
l=0.8u
w=56u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -180 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 2280 -150 0 0 {name=l166 lab=g}
C {devices/lab_pin.sym} 2320 -120 0 1 {name=l167 lab=itune15}
C {devices/lab_pin.sym} 2320 -150 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -150 0 0 {name=MP17
l=0.8u
w=56u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -180 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 2480 -150 0 0 {name=l170 lab=g}
C {devices/lab_pin.sym} 2520 -120 0 1 {name=l171 lab=itune16}
C {devices/lab_pin.sym} 2520 -150 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RS
w=3u
l=33u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l173 lab=d0}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l174 lab=x}
T {Raises MP0's drain by I x RS, so at the top of the window it sits where the outputs sit on a tunefilt raised by its vreg share (about 0.15 V). 0.19 of RTB, set from the copy errors of every corner at 0.80 V} 1560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 150 0 0 {name=RTB
w=3u
l=174u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1500 120 0 1 {name=l175 lab=x}
C {devices/lab_pin.sym} 1500 180 0 1 {name=l176 lab=vss}
T {15 kOhm, 53 uA at tune = 0.80 V at typ. Same width as the tunefilt resistor} 1560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 100 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1700 70 0 1 {name=l177 lab=g}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 100 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1800 70 0 1 {name=l179 lab=x}
C {devices/lab_pin.sym} 1800 130 0 1 {name=l180 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 100 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1900 70 0 1 {name=l181 lab=tune}
C {devices/lab_pin.sym} 1900 130 0 1 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 100 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2000 70 0 1 {name=l183 lab=amp}
C {devices/lab_pin.sym} 2000 130 0 1 {name=l184 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 250 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l185 lab=itune0}
C {devices/lab_pin.sym} 1700 280 0 1 {name=l186 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 250 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1800 220 0 1 {name=l187 lab=itune1}
C {devices/lab_pin.sym} 1800 280 0 1 {name=l188 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 250 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1900 220 0 1 {name=l189 lab=itune2}
C {devices/lab_pin.sym} 1900 280 0 1 {name=l190 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 250 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2000 220 0 1 {name=l191 lab=itune3}
C {devices/lab_pin.sym} 2000 280 0 1 {name=l192 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 250 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2100 220 0 1 {name=l193 lab=itune4}
C {devices/lab_pin.sym} 2100 280 0 1 {name=l194 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 250 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2200 220 0 1 {name=l195 lab=itune5}
C {devices/lab_pin.sym} 2200 280 0 1 {name=l196 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 250 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2300 220 0 1 {name=l197 lab=itune6}
C {devices/lab_pin.sym} 2300 280 0 1 {name=l198 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 250 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2400 220 0 1 {name=l199 lab=itune7}
C {devices/lab_pin.sym} 2400 280 0 1 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2500 250 0 0 {name=CW13 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2500 220 0 1 {name=l201 lab=itune8}
C {devices/lab_pin.sym} 2500 280 0 1 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 350 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1700 320 0 1 {name=l203 lab=itune9}
C {devices/lab_pin.sym} 1700 380 0 1 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 350 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1800 320 0 1 {name=l205 lab=itune10}
C {devices/lab_pin.sym} 1800 380 0 1 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 350 0 0 {name=CW16 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1900 320 0 1 {name=l207 lab=itune11}
C {devices/lab_pin.sym} 1900 380 0 1 {name=l208 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 350 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2000 320 0 1 {name=l209 lab=itune12}
C {devices/lab_pin.sym} 2000 380 0 1 {name=l210 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 350 0 0 {name=CW18 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2100 320 0 1 {name=l211 lab=itune13}
C {devices/lab_pin.sym} 2100 380 0 1 {name=l212 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 350 0 0 {name=CW19 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2200 320 0 1 {name=l213 lab=itune14}
C {devices/lab_pin.sym} 2200 380 0 1 {name=l214 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 350 0 0 {name=CW20 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2300 320 0 1 {name=l215 lab=itune15}
C {devices/lab_pin.sym} 2300 380 0 1 {name=l216 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 350 0 0 {name=CW21 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2400 320 0 1 {name=l217 lab=itune16}
C {devices/lab_pin.sym} 2400 380 0 1 {name=l218 lab=vss}
