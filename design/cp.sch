v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=trim0}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=trim1}
C {devices/ipin.sym} -300 180 0 0 {name=p7 lab=trim2}
C {devices/ipin.sym} -300 210 0 0 {name=p8 lab=trim3}
C {devices/ipin.sym} -300 240 0 0 {name=p9 lab=trim4}
C {devices/ipin.sym} -300 270 0 0 {name=p10 lab=trim5}
C {devices/ipin.sym} -300 300 0 0 {name=p11 lab=en}
C {devices/ipin.sym} -300 330 0 0 {name=p12 lab=icp}
C {devices/iopin.sym} -300 360 0 0 {name=p13 lab=out}
C {devices/iopin.sym} -300 390 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -300 420 0 0 {name=p15 lab=vss}
T {current-steering charge pump, binary trim, dummy held by an OTA} -300 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mnref
l=8u
w=1u
ng=1
m=14
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=icp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=icp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 lab=nsref}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {14 units, so one unit carries about 0.39 uA of the bias's 5 uA, which with the filter's 23.4 kOhm centres the trimmed bandwidth between 1 and 3 MHz; long channel for output resistance} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=Mnrefs
l=0.13u
w=1u
ng=1
m=14
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 170 0 1 {name=l5 lab=nsref}
C {devices/lab_pin.sym} 300 200 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 340 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 200 0 1 {name=l8 lab=vss}
T {always on, copies the drop of the trim switches} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=Mnfeed
l=8u
w=0.95u
ng=1
m=5
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 170 0 1 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 620 200 0 0 {name=l10 lab=icp}
C {devices/lab_pin.sym} 660 230 0 1 {name=l11 lab=nsfeed}
C {devices/lab_pin.sym} 660 200 0 1 {name=l12 lab=vss}
T {feeds the pmos diode, 5% narrow because its drain sits higher than the pump sinks} 680 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=Mnfeeds
l=0.13u
w=1u
ng=1
m=5
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 170 0 1 {name=l13 lab=nsfeed}
C {devices/lab_pin.sym} 940 200 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 980 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 980 200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 200 0 0 {name=Mpref
l=4u
w=8u
ng=1
m=5
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l17 lab=psref}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l18 lab=pbias}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l19 lab=pbias}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l20 lab=vdd}
T {pmos diode, five units, fed five nmos units' current} 1320 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=Mprefs
l=0.13u
w=2u
ng=1
m=5
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l23 lab=psref}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l24 lab=vdd}
T {always on, copies the trim switch} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 200 0 0 {name=Mi0n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l25 lab=trim0b}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l26 lab=trim0}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l28 lab=vss}
T {trim bit inverter} 1960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 200 0 0 {name=Mi0p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 170 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l30 lab=trim0}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l31 lab=trim0b}
C {devices/lab_pin.sym} 2260 200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=Mn0
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 390 0 1 {name=l33 lab=pd}
C {devices/lab_pin.sym} -20 420 0 0 {name=l34 lab=icp}
C {devices/lab_pin.sym} 20 450 0 1 {name=l35 lab=ns0}
C {devices/lab_pin.sym} 20 420 0 1 {name=l36 lab=vss}
T {dn source, 1 units} 40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 420 0 0 {name=Mnt0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 390 0 1 {name=l37 lab=ns0}
C {devices/lab_pin.sym} 300 420 0 0 {name=l38 lab=trim0}
C {devices/lab_pin.sym} 340 450 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 340 420 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 420 0 0 {name=Mp0
l=4u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 390 0 1 {name=l41 lab=ps0}
C {devices/lab_pin.sym} 620 420 0 0 {name=l42 lab=pbias}
C {devices/lab_pin.sym} 660 450 0 1 {name=l43 lab=pu}
C {devices/lab_pin.sym} 660 420 0 1 {name=l44 lab=vdd}
T {up source, 1 units} 680 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 420 0 0 {name=Mpt0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 390 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 940 420 0 0 {name=l46 lab=trim0b}
C {devices/lab_pin.sym} 980 450 0 1 {name=l47 lab=ps0}
C {devices/lab_pin.sym} 980 420 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 420 0 0 {name=Mi1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 390 0 1 {name=l49 lab=trim1b}
C {devices/lab_pin.sym} 1260 420 0 0 {name=l50 lab=trim1}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1300 420 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 420 0 0 {name=Mi1p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 390 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1580 420 0 0 {name=l54 lab=trim1}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l55 lab=trim1b}
C {devices/lab_pin.sym} 1620 420 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 420 0 0 {name=Mn1
l=8u
w=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 390 0 1 {name=l57 lab=pd}
C {devices/lab_pin.sym} 1900 420 0 0 {name=l58 lab=icp}
C {devices/lab_pin.sym} 1940 450 0 1 {name=l59 lab=ns1}
C {devices/lab_pin.sym} 1940 420 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 420 0 0 {name=Mnt1
l=0.13u
w=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 390 0 1 {name=l61 lab=ns1}
C {devices/lab_pin.sym} 2220 420 0 0 {name=l62 lab=trim1}
C {devices/lab_pin.sym} 2260 450 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2260 420 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=Mp1
l=4u
w=8u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 610 0 1 {name=l65 lab=ps1}
C {devices/lab_pin.sym} -20 640 0 0 {name=l66 lab=pbias}
C {devices/lab_pin.sym} 20 670 0 1 {name=l67 lab=pu}
C {devices/lab_pin.sym} 20 640 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 640 0 0 {name=Mpt1
l=0.13u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 610 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 300 640 0 0 {name=l70 lab=trim1b}
C {devices/lab_pin.sym} 340 670 0 1 {name=l71 lab=ps1}
C {devices/lab_pin.sym} 340 640 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 640 0 0 {name=Mi2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 610 0 1 {name=l73 lab=trim2b}
C {devices/lab_pin.sym} 620 640 0 0 {name=l74 lab=trim2}
C {devices/lab_pin.sym} 660 670 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 660 640 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 640 0 0 {name=Mi2p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 610 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 940 640 0 0 {name=l78 lab=trim2}
C {devices/lab_pin.sym} 980 670 0 1 {name=l79 lab=trim2b}
C {devices/lab_pin.sym} 980 640 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 640 0 0 {name=Mn2
l=8u
w=1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 610 0 1 {name=l81 lab=pd}
C {devices/lab_pin.sym} 1260 640 0 0 {name=l82 lab=icp}
C {devices/lab_pin.sym} 1300 670 0 1 {name=l83 lab=ns2}
C {devices/lab_pin.sym} 1300 640 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 640 0 0 {name=Mnt2
l=0.13u
w=1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 610 0 1 {name=l85 lab=ns2}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l86 lab=trim2}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1620 640 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 640 0 0 {name=Mp2
l=4u
w=8u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 610 0 1 {name=l89 lab=ps2}
C {devices/lab_pin.sym} 1900 640 0 0 {name=l90 lab=pbias}
C {devices/lab_pin.sym} 1940 670 0 1 {name=l91 lab=pu}
C {devices/lab_pin.sym} 1940 640 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 640 0 0 {name=Mpt2
l=0.13u
w=2u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 610 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2220 640 0 0 {name=l94 lab=trim2b}
C {devices/lab_pin.sym} 2260 670 0 1 {name=l95 lab=ps2}
C {devices/lab_pin.sym} 2260 640 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=Mi3n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 830 0 1 {name=l97 lab=trim3b}
C {devices/lab_pin.sym} -20 860 0 0 {name=l98 lab=trim3}
C {devices/lab_pin.sym} 20 890 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 860 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 860 0 0 {name=Mi3p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 830 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 300 860 0 0 {name=l102 lab=trim3}
C {devices/lab_pin.sym} 340 890 0 1 {name=l103 lab=trim3b}
C {devices/lab_pin.sym} 340 860 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 860 0 0 {name=Mn3
l=8u
w=1u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 830 0 1 {name=l105 lab=pd}
C {devices/lab_pin.sym} 620 860 0 0 {name=l106 lab=icp}
C {devices/lab_pin.sym} 660 890 0 1 {name=l107 lab=ns3}
C {devices/lab_pin.sym} 660 860 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 860 0 0 {name=Mnt3
l=0.13u
w=1u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 830 0 1 {name=l109 lab=ns3}
C {devices/lab_pin.sym} 940 860 0 0 {name=l110 lab=trim3}
C {devices/lab_pin.sym} 980 890 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 980 860 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 860 0 0 {name=Mp3
l=4u
w=8u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l113 lab=ps3}
C {devices/lab_pin.sym} 1260 860 0 0 {name=l114 lab=pbias}
C {devices/lab_pin.sym} 1300 890 0 1 {name=l115 lab=pu}
C {devices/lab_pin.sym} 1300 860 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 860 0 0 {name=Mpt3
l=0.13u
w=2u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1580 860 0 0 {name=l118 lab=trim3b}
C {devices/lab_pin.sym} 1620 890 0 1 {name=l119 lab=ps3}
C {devices/lab_pin.sym} 1620 860 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 860 0 0 {name=Mi4n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 830 0 1 {name=l121 lab=trim4b}
C {devices/lab_pin.sym} 1900 860 0 0 {name=l122 lab=trim4}
C {devices/lab_pin.sym} 1940 890 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1940 860 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 860 0 0 {name=Mi4p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 830 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2220 860 0 0 {name=l126 lab=trim4}
C {devices/lab_pin.sym} 2260 890 0 1 {name=l127 lab=trim4b}
C {devices/lab_pin.sym} 2260 860 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=Mn4
l=8u
w=1u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l129 lab=pd}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l130 lab=icp}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l131 lab=ns4}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1080 0 0 {name=Mnt4
l=0.13u
w=1u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 1050 0 1 {name=l133 lab=ns4}
C {devices/lab_pin.sym} 300 1080 0 0 {name=l134 lab=trim4}
C {devices/lab_pin.sym} 340 1110 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 340 1080 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1080 0 0 {name=Mp4
l=4u
w=8u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 1050 0 1 {name=l137 lab=ps4}
C {devices/lab_pin.sym} 620 1080 0 0 {name=l138 lab=pbias}
C {devices/lab_pin.sym} 660 1110 0 1 {name=l139 lab=pu}
C {devices/lab_pin.sym} 660 1080 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1080 0 0 {name=Mpt4
l=0.13u
w=2u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 1050 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 940 1080 0 0 {name=l142 lab=trim4b}
C {devices/lab_pin.sym} 980 1110 0 1 {name=l143 lab=ps4}
C {devices/lab_pin.sym} 980 1080 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1080 0 0 {name=Mi5n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 1050 0 1 {name=l145 lab=trim5b}
C {devices/lab_pin.sym} 1260 1080 0 0 {name=l146 lab=trim5}
C {devices/lab_pin.sym} 1300 1110 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1300 1080 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1080 0 0 {name=Mi5p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1050 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 1580 1080 0 0 {name=l150 lab=trim5}
C {devices/lab_pin.sym} 1620 1110 0 1 {name=l151 lab=trim5b}
C {devices/lab_pin.sym} 1620 1080 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1080 0 0 {name=Mn5
l=8u
w=1u
ng=1
m=32
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 1050 0 1 {name=l153 lab=pd}
C {devices/lab_pin.sym} 1900 1080 0 0 {name=l154 lab=icp}
C {devices/lab_pin.sym} 1940 1110 0 1 {name=l155 lab=ns5}
C {devices/lab_pin.sym} 1940 1080 0 1 {name=l156 lab=vss}
T {dn source, 32 units} 1960 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1080 0 0 {name=Mnt5
l=0.13u
w=1u
ng=1
m=32
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 1050 0 1 {name=l157 lab=ns5}
C {devices/lab_pin.sym} 2220 1080 0 0 {name=l158 lab=trim5}
C {devices/lab_pin.sym} 2260 1110 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2260 1080 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=Mp5
l=4u
w=8u
ng=1
m=32
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l161 lab=ps5}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l162 lab=pbias}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l163 lab=pu}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l164 lab=vdd}
T {up source, 32 units} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1300 0 0 {name=Mpt5
l=0.13u
w=2u
ng=1
m=32
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 1270 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 300 1300 0 0 {name=l166 lab=trim5b}
C {devices/lab_pin.sym} 340 1330 0 1 {name=l167 lab=ps5}
C {devices/lab_pin.sym} 340 1300 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1300 0 0 {name=Menn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 1270 0 1 {name=l169 lab=enb}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l170 lab=en}
C {devices/lab_pin.sym} 660 1330 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 660 1300 0 1 {name=l172 lab=vss}
T {enable inverter} 680 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1300 0 0 {name=Menp
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 1270 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 940 1300 0 0 {name=l174 lab=en}
C {devices/lab_pin.sym} 980 1330 0 1 {name=l175 lab=enb}
C {devices/lab_pin.sym} 980 1300 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1300 0 0 {name=Mpso
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 1270 0 1 {name=l177 lab=pu}
C {devices/lab_pin.sym} 1260 1300 0 0 {name=l178 lab=upbg}
C {devices/lab_pin.sym} 1300 1330 0 1 {name=l179 lab=out}
C {devices/lab_pin.sym} 1300 1300 0 1 {name=l180 lab=vdd}
T {steers up to out, the only switch in the path to out} 1320 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1300 0 0 {name=Mpsd
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 1270 0 1 {name=l185 lab=pu}
C {devices/lab_pin.sym} 1900 1300 0 0 {name=l186 lab=upg}
C {devices/lab_pin.sym} 1940 1330 0 1 {name=l187 lab=dum}
C {devices/lab_pin.sym} 1940 1300 0 1 {name=l188 lab=vdd}
T {steers up to the dummy} 1960 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1520 0 0 {name=Mnso
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 1490 0 1 {name=l197 lab=out}
C {devices/lab_pin.sym} 300 1520 0 0 {name=l198 lab=dng}
C {devices/lab_pin.sym} 340 1550 0 1 {name=l199 lab=pd}
C {devices/lab_pin.sym} 340 1520 0 1 {name=l200 lab=vss}
T {steers dn to out} 360 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1520 0 0 {name=Mnsd
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 1490 0 1 {name=l205 lab=dum}
C {devices/lab_pin.sym} 940 1520 0 0 {name=l206 lab=dnbg}
C {devices/lab_pin.sym} 980 1550 0 1 {name=l207 lab=pd}
C {devices/lab_pin.sym} 980 1520 0 1 {name=l208 lab=vss}
T {steers dn to the dummy} 1000 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1520 0 0 {name=Mota1
l=8u
w=1u
ng=1
m=31
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 1490 0 1 {name=l217 lab=ontail}
C {devices/lab_pin.sym} 1900 1520 0 0 {name=l218 lab=icp}
C {devices/lab_pin.sym} 1940 1550 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1940 1520 0 1 {name=l220 lab=vss}
T {fixed part of the nmos half tail, 31 units (12 uA) so the dummy settles within a reference cycle} 1960 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1520 0 0 {name=Mota6
l=4u
w=8u
ng=1
m=31
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 1490 0 1 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 2220 1520 0 0 {name=l222 lab=pbias}
C {devices/lab_pin.sym} 2260 1550 0 1 {name=l223 lab=optail}
C {devices/lab_pin.sym} 2260 1520 0 1 {name=l224 lab=vdd}
T {fixed part of the pmos half tail, 31 units as the nmos half} 2280 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1740 0 0 {name=Mtn0
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l225 lab=ontail}
C {devices/lab_pin.sym} -20 1740 0 0 {name=l226 lab=icp}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l227 lab=tns0}
C {devices/lab_pin.sym} 20 1740 0 1 {name=l228 lab=vss}
T {tail grows by a whole unit with each trim unit, so the OTA can carry a whole pump current} 40 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1740 0 0 {name=Mtnt0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 1710 0 1 {name=l229 lab=tns0}
C {devices/lab_pin.sym} 300 1740 0 0 {name=l230 lab=trim0}
C {devices/lab_pin.sym} 340 1770 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 340 1740 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1740 0 0 {name=Mtp0
l=4u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 1710 0 1 {name=l233 lab=tps0}
C {devices/lab_pin.sym} 620 1740 0 0 {name=l234 lab=pbias}
C {devices/lab_pin.sym} 660 1770 0 1 {name=l235 lab=optail}
C {devices/lab_pin.sym} 660 1740 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1740 0 0 {name=Mtpt0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 1710 0 1 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 940 1740 0 0 {name=l238 lab=trim0b}
C {devices/lab_pin.sym} 980 1770 0 1 {name=l239 lab=tps0}
C {devices/lab_pin.sym} 980 1740 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1740 0 0 {name=Mtn1
l=8u
w=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 1710 0 1 {name=l241 lab=ontail}
C {devices/lab_pin.sym} 1260 1740 0 0 {name=l242 lab=icp}
C {devices/lab_pin.sym} 1300 1770 0 1 {name=l243 lab=tns1}
C {devices/lab_pin.sym} 1300 1740 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1740 0 0 {name=Mtnt1
l=0.13u
w=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1710 0 1 {name=l245 lab=tns1}
C {devices/lab_pin.sym} 1580 1740 0 0 {name=l246 lab=trim1}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 1620 1740 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1740 0 0 {name=Mtp1
l=4u
w=8u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 1710 0 1 {name=l249 lab=tps1}
C {devices/lab_pin.sym} 1900 1740 0 0 {name=l250 lab=pbias}
C {devices/lab_pin.sym} 1940 1770 0 1 {name=l251 lab=optail}
C {devices/lab_pin.sym} 1940 1740 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1740 0 0 {name=Mtpt1
l=0.13u
w=2u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 1710 0 1 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 2220 1740 0 0 {name=l254 lab=trim1b}
C {devices/lab_pin.sym} 2260 1770 0 1 {name=l255 lab=tps1}
C {devices/lab_pin.sym} 2260 1740 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1960 0 0 {name=Mtn2
l=8u
w=1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l257 lab=ontail}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l258 lab=icp}
C {devices/lab_pin.sym} 20 1990 0 1 {name=l259 lab=tns2}
C {devices/lab_pin.sym} 20 1960 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1960 0 0 {name=Mtnt2
l=0.13u
w=1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 1930 0 1 {name=l261 lab=tns2}
C {devices/lab_pin.sym} 300 1960 0 0 {name=l262 lab=trim2}
C {devices/lab_pin.sym} 340 1990 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 340 1960 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1960 0 0 {name=Mtp2
l=4u
w=8u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 1930 0 1 {name=l265 lab=tps2}
C {devices/lab_pin.sym} 620 1960 0 0 {name=l266 lab=pbias}
C {devices/lab_pin.sym} 660 1990 0 1 {name=l267 lab=optail}
C {devices/lab_pin.sym} 660 1960 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1960 0 0 {name=Mtpt2
l=0.13u
w=2u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 1930 0 1 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 940 1960 0 0 {name=l270 lab=trim2b}
C {devices/lab_pin.sym} 980 1990 0 1 {name=l271 lab=tps2}
C {devices/lab_pin.sym} 980 1960 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1960 0 0 {name=Mtn3
l=8u
w=1u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 1930 0 1 {name=l273 lab=ontail}
C {devices/lab_pin.sym} 1260 1960 0 0 {name=l274 lab=icp}
C {devices/lab_pin.sym} 1300 1990 0 1 {name=l275 lab=tns3}
C {devices/lab_pin.sym} 1300 1960 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1960 0 0 {name=Mtnt3
l=0.13u
w=1u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1930 0 1 {name=l277 lab=tns3}
C {devices/lab_pin.sym} 1580 1960 0 0 {name=l278 lab=trim3}
C {devices/lab_pin.sym} 1620 1990 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 1620 1960 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1960 0 0 {name=Mtp3
l=4u
w=8u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 1930 0 1 {name=l281 lab=tps3}
C {devices/lab_pin.sym} 1900 1960 0 0 {name=l282 lab=pbias}
C {devices/lab_pin.sym} 1940 1990 0 1 {name=l283 lab=optail}
C {devices/lab_pin.sym} 1940 1960 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1960 0 0 {name=Mtpt3
l=0.13u
w=2u
ng=1
m=8
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 1930 0 1 {name=l285 lab=vdd}
C {devices/lab_pin.sym} 2220 1960 0 0 {name=l286 lab=trim3b}
C {devices/lab_pin.sym} 2260 1990 0 1 {name=l287 lab=tps3}
C {devices/lab_pin.sym} 2260 1960 0 1 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2180 0 0 {name=Mtn4
l=8u
w=1u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l289 lab=ontail}
C {devices/lab_pin.sym} -20 2180 0 0 {name=l290 lab=icp}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l291 lab=tns4}
C {devices/lab_pin.sym} 20 2180 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2180 0 0 {name=Mtnt4
l=0.13u
w=1u
ng=1
m=16
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 2150 0 1 {name=l293 lab=tns4}
C {devices/lab_pin.sym} 300 2180 0 0 {name=l294 lab=trim4}
C {devices/lab_pin.sym} 340 2210 0 1 {name=l295 lab=vss}
C {devices/lab_pin.sym} 340 2180 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2180 0 0 {name=Mtp4
l=4u
w=8u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 2150 0 1 {name=l297 lab=tps4}
C {devices/lab_pin.sym} 620 2180 0 0 {name=l298 lab=pbias}
C {devices/lab_pin.sym} 660 2210 0 1 {name=l299 lab=optail}
C {devices/lab_pin.sym} 660 2180 0 1 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2180 0 0 {name=Mtpt4
l=0.13u
w=2u
ng=1
m=16
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 2150 0 1 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 940 2180 0 0 {name=l302 lab=trim4b}
C {devices/lab_pin.sym} 980 2210 0 1 {name=l303 lab=tps4}
C {devices/lab_pin.sym} 980 2180 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2180 0 0 {name=Mtn5
l=8u
w=1u
ng=1
m=32
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 2150 0 1 {name=l305 lab=ontail}
C {devices/lab_pin.sym} 1260 2180 0 0 {name=l306 lab=icp}
C {devices/lab_pin.sym} 1300 2210 0 1 {name=l307 lab=tns5}
C {devices/lab_pin.sym} 1300 2180 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2180 0 0 {name=Mtnt5
l=0.13u
w=1u
ng=1
m=32
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 2150 0 1 {name=l309 lab=tns5}
C {devices/lab_pin.sym} 1580 2180 0 0 {name=l310 lab=trim5}
C {devices/lab_pin.sym} 1620 2210 0 1 {name=l311 lab=vss}
C {devices/lab_pin.sym} 1620 2180 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2180 0 0 {name=Mtp5
l=4u
w=8u
ng=1
m=32
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 2150 0 1 {name=l313 lab=tps5}
C {devices/lab_pin.sym} 1900 2180 0 0 {name=l314 lab=pbias}
C {devices/lab_pin.sym} 1940 2210 0 1 {name=l315 lab=optail}
C {devices/lab_pin.sym} 1940 2180 0 1 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 2180 0 0 {name=Mtpt5
l=0.13u
w=2u
ng=1
m=32
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 2150 0 1 {name=l317 lab=vdd}
C {devices/lab_pin.sym} 2220 2180 0 0 {name=l318 lab=trim5b}
C {devices/lab_pin.sym} 2260 2210 0 1 {name=l319 lab=tps5}
C {devices/lab_pin.sym} 2260 2180 0 1 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=Mota2
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l321 lab=onleft}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l322 lab=out}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l323 lab=ontail}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l324 lab=vss}
T {wide pair, weak inversion down to 0.3 V} 40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2400 0 0 {name=Mota3
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 2370 0 1 {name=l325 lab=dum}
C {devices/lab_pin.sym} 300 2400 0 0 {name=l326 lab=dum}
C {devices/lab_pin.sym} 340 2430 0 1 {name=l327 lab=ontail}
C {devices/lab_pin.sym} 340 2400 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2400 0 0 {name=Mota4
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 2370 0 1 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 620 2400 0 0 {name=l330 lab=onleft}
C {devices/lab_pin.sym} 660 2430 0 1 {name=l331 lab=onleft}
C {devices/lab_pin.sym} 660 2400 0 1 {name=l332 lab=vdd}
T {mirror load} 680 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2400 0 0 {name=Mota5
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 2370 0 1 {name=l333 lab=vdd}
C {devices/lab_pin.sym} 940 2400 0 0 {name=l334 lab=onleft}
C {devices/lab_pin.sym} 980 2430 0 1 {name=l335 lab=dum}
C {devices/lab_pin.sym} 980 2400 0 1 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2400 0 0 {name=Mota7
l=1u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 2370 0 1 {name=l337 lab=optail}
C {devices/lab_pin.sym} 1260 2400 0 0 {name=l338 lab=out}
C {devices/lab_pin.sym} 1300 2430 0 1 {name=l339 lab=opleft}
C {devices/lab_pin.sym} 1300 2400 0 1 {name=l340 lab=vdd}
T {pmos pair covers the low end} 1320 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=Mota8
l=1u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l341 lab=optail}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l342 lab=dum}
C {devices/lab_pin.sym} 1620 2430 0 1 {name=l343 lab=dum}
C {devices/lab_pin.sym} 1620 2400 0 1 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2400 0 0 {name=Mota9
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 2370 0 1 {name=l345 lab=opleft}
C {devices/lab_pin.sym} 1900 2400 0 0 {name=l346 lab=opleft}
C {devices/lab_pin.sym} 1940 2430 0 1 {name=l347 lab=vss}
C {devices/lab_pin.sym} 1940 2400 0 1 {name=l348 lab=vss}
T {mirror load} 1960 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2400 0 0 {name=Mota10
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 2370 0 1 {name=l349 lab=dum}
C {devices/lab_pin.sym} 2220 2400 0 0 {name=l350 lab=opleft}
C {devices/lab_pin.sym} 2260 2430 0 1 {name=l351 lab=vss}
C {devices/lab_pin.sym} 2260 2400 0 1 {name=l352 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2620 0 0 {name=Cdum
model=cap_cmim
w=26u
l=26u
m=2
spiceprefix=X}
C {devices/lab_pin.sym} 0 2590 0 1 {name=l353 lab=dum}
C {devices/lab_pin.sym} 0 2650 0 1 {name=l354 lab=vss}
T {about 2 pF in two plates; more slows the recovery at low trims more than it saves at high ones} 40 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 2620 0 0 {name=Cw1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 320 2590 0 1 {name=l355 lab=out}
C {devices/lab_pin.sym} 320 2650 0 1 {name=l356 lab=vss}
T {output wire} 360 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 2620 0 0 {name=Cw2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 640 2590 0 1 {name=l357 lab=pu}
C {devices/lab_pin.sym} 640 2650 0 1 {name=l358 lab=vss}
T {source bus} 680 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 2620 0 0 {name=Cw3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 960 2590 0 1 {name=l359 lab=pd}
C {devices/lab_pin.sym} 960 2650 0 1 {name=l360 lab=vss}
T {sink bus} 1000 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 2620 0 0 {name=Cw4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1280 2590 0 1 {name=l361 lab=icp}
C {devices/lab_pin.sym} 1280 2650 0 1 {name=l362 lab=vss}
T {bias line} 1320 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2620 0 0 {name=Cw5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1600 2590 0 1 {name=l363 lab=pbias}
C {devices/lab_pin.sym} 1600 2650 0 1 {name=l364 lab=vss}
T {bias line} 1640 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 2620 0 0 {name=Cw6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1920 2590 0 1 {name=l365 lab=up}
C {devices/lab_pin.sym} 1920 2650 0 1 {name=l366 lab=vss}
T {switch drive} 1960 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 2620 0 0 {name=Cw7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2240 2590 0 1 {name=l367 lab=upb}
C {devices/lab_pin.sym} 2240 2650 0 1 {name=l368 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2840 0 0 {name=Cw8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 2810 0 1 {name=l369 lab=dn}
C {devices/lab_pin.sym} 0 2870 0 1 {name=l370 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 2840 0 0 {name=Cw9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 320 2810 0 1 {name=l371 lab=dnb}
C {devices/lab_pin.sym} 320 2870 0 1 {name=l372 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3100 0 0 {name=Mgu1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3070 0 1 {name=l373 lab=vdd}
C {devices/lab_pin.sym} -20 3100 0 0 {name=l374 lab=up}
C {devices/lab_pin.sym} 20 3130 0 1 {name=l375 lab=upbg}
C {devices/lab_pin.sym} 20 3100 0 1 {name=l376 lab=vdd}
T {nand of up and en drives the switch to out, so no enable switch sits in series with out} 40 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 3100 0 0 {name=Mgu2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 3070 0 1 {name=l377 lab=vdd}
C {devices/lab_pin.sym} 300 3100 0 0 {name=l378 lab=en}
C {devices/lab_pin.sym} 340 3130 0 1 {name=l379 lab=upbg}
C {devices/lab_pin.sym} 340 3100 0 1 {name=l380 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3100 0 0 {name=Mgu3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 3070 0 1 {name=l381 lab=upbg}
C {devices/lab_pin.sym} 620 3100 0 0 {name=l382 lab=up}
C {devices/lab_pin.sym} 660 3130 0 1 {name=l383 lab=gua}
C {devices/lab_pin.sym} 660 3100 0 1 {name=l384 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3100 0 0 {name=Mgu4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 3070 0 1 {name=l385 lab=gua}
C {devices/lab_pin.sym} 940 3100 0 0 {name=l386 lab=en}
C {devices/lab_pin.sym} 980 3130 0 1 {name=l387 lab=vss}
C {devices/lab_pin.sym} 980 3100 0 1 {name=l388 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 3100 0 0 {name=Mgu5
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 3070 0 1 {name=l389 lab=vdd}
C {devices/lab_pin.sym} 1260 3100 0 0 {name=l390 lab=enb}
C {devices/lab_pin.sym} 1300 3130 0 1 {name=l391 lab=gub}
C {devices/lab_pin.sym} 1300 3100 0 1 {name=l392 lab=vdd}
T {nor of upb and enb drives the switch to the dummy, one gate as the nand} 1320 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3100 0 0 {name=Mgu6
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 3070 0 1 {name=l393 lab=gub}
C {devices/lab_pin.sym} 1580 3100 0 0 {name=l394 lab=upb}
C {devices/lab_pin.sym} 1620 3130 0 1 {name=l395 lab=upg}
C {devices/lab_pin.sym} 1620 3100 0 1 {name=l396 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 3100 0 0 {name=Mgu7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 3070 0 1 {name=l397 lab=upg}
C {devices/lab_pin.sym} 1900 3100 0 0 {name=l398 lab=upb}
C {devices/lab_pin.sym} 1940 3130 0 1 {name=l399 lab=vss}
C {devices/lab_pin.sym} 1940 3100 0 1 {name=l400 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 3100 0 0 {name=Mgu8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 3070 0 1 {name=l401 lab=upg}
C {devices/lab_pin.sym} 2220 3100 0 0 {name=l402 lab=enb}
C {devices/lab_pin.sym} 2260 3130 0 1 {name=l403 lab=vss}
C {devices/lab_pin.sym} 2260 3100 0 1 {name=l404 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3320 0 0 {name=Mgd1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3290 0 1 {name=l405 lab=dng}
C {devices/lab_pin.sym} -20 3320 0 0 {name=l406 lab=dnb}
C {devices/lab_pin.sym} 20 3350 0 1 {name=l407 lab=vss}
C {devices/lab_pin.sym} 20 3320 0 1 {name=l408 lab=vss}
T {nor of dnb and enb drives the dn switch to out} 40 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3320 0 0 {name=Mgd2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 3290 0 1 {name=l409 lab=dng}
C {devices/lab_pin.sym} 300 3320 0 0 {name=l410 lab=enb}
C {devices/lab_pin.sym} 340 3350 0 1 {name=l411 lab=vss}
C {devices/lab_pin.sym} 340 3320 0 1 {name=l412 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 3320 0 0 {name=Mgd3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 3290 0 1 {name=l413 lab=vdd}
C {devices/lab_pin.sym} 620 3320 0 0 {name=l414 lab=enb}
C {devices/lab_pin.sym} 660 3350 0 1 {name=l415 lab=gdb}
C {devices/lab_pin.sym} 660 3320 0 1 {name=l416 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3320 0 0 {name=Mgd4
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 3290 0 1 {name=l417 lab=gdb}
C {devices/lab_pin.sym} 940 3320 0 0 {name=l418 lab=dnb}
C {devices/lab_pin.sym} 980 3350 0 1 {name=l419 lab=dng}
C {devices/lab_pin.sym} 980 3320 0 1 {name=l420 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 3320 0 0 {name=Mgd5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 3290 0 1 {name=l421 lab=vdd}
C {devices/lab_pin.sym} 1260 3320 0 0 {name=l422 lab=dn}
C {devices/lab_pin.sym} 1300 3350 0 1 {name=l423 lab=dnbg}
C {devices/lab_pin.sym} 1300 3320 0 1 {name=l424 lab=vdd}
T {nand of dn and en drives the dn switch to the dummy} 1320 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3320 0 0 {name=Mgd6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 3290 0 1 {name=l425 lab=vdd}
C {devices/lab_pin.sym} 1580 3320 0 0 {name=l426 lab=en}
C {devices/lab_pin.sym} 1620 3350 0 1 {name=l427 lab=dnbg}
C {devices/lab_pin.sym} 1620 3320 0 1 {name=l428 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 3320 0 0 {name=Mgd7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 3290 0 1 {name=l429 lab=dnbg}
C {devices/lab_pin.sym} 1900 3320 0 0 {name=l430 lab=dn}
C {devices/lab_pin.sym} 1940 3350 0 1 {name=l431 lab=gda}
C {devices/lab_pin.sym} 1940 3320 0 1 {name=l432 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 3320 0 0 {name=Mgd8
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 3290 0 1 {name=l433 lab=gda}
C {devices/lab_pin.sym} 2220 3320 0 0 {name=l434 lab=en}
C {devices/lab_pin.sym} 2260 3350 0 1 {name=l435 lab=vss}
C {devices/lab_pin.sym} 2260 3320 0 1 {name=l436 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3540 0 0 {name=Cw10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 3510 0 1 {name=l437 lab=upbg}
C {devices/lab_pin.sym} 0 3570 0 1 {name=l438 lab=vss}
T {gated switch drive} 40 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 3540 0 0 {name=Cw11 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 320 3510 0 1 {name=l439 lab=upg}
C {devices/lab_pin.sym} 320 3570 0 1 {name=l440 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 3540 0 0 {name=Cw12 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 640 3510 0 1 {name=l441 lab=dng}
C {devices/lab_pin.sym} 640 3570 0 1 {name=l442 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 3540 0 0 {name=Cw13 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 960 3510 0 1 {name=l443 lab=dnbg}
C {devices/lab_pin.sym} 960 3570 0 1 {name=l444 lab=vss}
