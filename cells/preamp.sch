v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=pa}
C {ipin.sym} -400 60 0 0 {name=p2 lab=na}
C {ipin.sym} -400 120 0 0 {name=p3 lab=pb}
C {ipin.sym} -400 180 0 0 {name=p4 lab=nb}
C {opin.sym} -400 240 0 0 {name=p5 lab=lp}
C {opin.sym} -400 300 0 0 {name=p6 lab=ln}
C {iopin.sym} -400 360 0 0 {name=p7 lab=vcc}
C {iopin.sym} -400 420 0 0 {name=p8 lab=vss}
C {ipin.sym} -400 480 0 0 {name=p9 lab=nbias}
C {ipin.sym} -400 540 0 0 {name=p10 lab=ncas}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QAP1
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pa}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=ta}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {separate instances} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=QAP2
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=xn}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=pa}
C {lab_pin.sym} 260 30 0 0 {name=l7 sig_type=std_logic lab=ta}
C {lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {2 of 16} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=QAP3
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=xn}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=pa}
C {lab_pin.sym} 500 30 0 0 {name=l11 sig_type=std_logic lab=ta}
C {lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {3 of 16} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=QAP4
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 740 -30 0 0 {name=l13 sig_type=std_logic lab=xn}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=pa}
C {lab_pin.sym} 740 30 0 0 {name=l15 sig_type=std_logic lab=ta}
C {lab_pin.sym} 740 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {4 of 16} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=QAP5
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 980 -30 0 0 {name=l17 sig_type=std_logic lab=xn}
C {lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=pa}
C {lab_pin.sym} 980 30 0 0 {name=l19 sig_type=std_logic lab=ta}
C {lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {5 of 16} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QAP6
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {6 of 16} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 0 0 0 {name=QAP7
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1460 30 0 0 {name=l27 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1460 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {7 of 16} 1400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=QAP8
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1660 0 0 0 {name=l30 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1700 30 0 0 {name=l31 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1700 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {8 of 16} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=QAP9
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 230 0 0 {name=l33 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=pa}
C {lab_pin.sym} 20 290 0 0 {name=l35 sig_type=std_logic lab=ta}
C {lab_pin.sym} 20 260 0 0 {name=l36 sig_type=std_logic lab=vss}
T {9 of 16} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 260 0 0 {name=QAP10
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 260 230 0 0 {name=l37 sig_type=std_logic lab=xn}
C {lab_pin.sym} 220 260 0 0 {name=l38 sig_type=std_logic lab=pa}
C {lab_pin.sym} 260 290 0 0 {name=l39 sig_type=std_logic lab=ta}
C {lab_pin.sym} 260 260 0 0 {name=l40 sig_type=std_logic lab=vss}
T {10 of 16} 200 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 260 0 0 {name=QAP11
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 500 230 0 0 {name=l41 sig_type=std_logic lab=xn}
C {lab_pin.sym} 460 260 0 0 {name=l42 sig_type=std_logic lab=pa}
C {lab_pin.sym} 500 290 0 0 {name=l43 sig_type=std_logic lab=ta}
C {lab_pin.sym} 500 260 0 0 {name=l44 sig_type=std_logic lab=vss}
T {11 of 16} 440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 260 0 0 {name=QAP12
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 740 230 0 0 {name=l45 sig_type=std_logic lab=xn}
C {lab_pin.sym} 700 260 0 0 {name=l46 sig_type=std_logic lab=pa}
C {lab_pin.sym} 740 290 0 0 {name=l47 sig_type=std_logic lab=ta}
C {lab_pin.sym} 740 260 0 0 {name=l48 sig_type=std_logic lab=vss}
T {12 of 16} 680 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 260 0 0 {name=QAP13
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 980 230 0 0 {name=l49 sig_type=std_logic lab=xn}
C {lab_pin.sym} 940 260 0 0 {name=l50 sig_type=std_logic lab=pa}
C {lab_pin.sym} 980 290 0 0 {name=l51 sig_type=std_logic lab=ta}
C {lab_pin.sym} 980 260 0 0 {name=l52 sig_type=std_logic lab=vss}
T {13 of 16} 920 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 260 0 0 {name=QAP14
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1220 230 0 0 {name=l53 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1180 260 0 0 {name=l54 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1220 290 0 0 {name=l55 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1220 260 0 0 {name=l56 sig_type=std_logic lab=vss}
T {14 of 16} 1160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 260 0 0 {name=QAP15
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1460 230 0 0 {name=l57 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1420 260 0 0 {name=l58 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1460 290 0 0 {name=l59 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1460 260 0 0 {name=l60 sig_type=std_logic lab=vss}
T {15 of 16} 1400 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 260 0 0 {name=QAP16
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1700 230 0 0 {name=l61 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1660 260 0 0 {name=l62 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1700 290 0 0 {name=l63 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1700 260 0 0 {name=l64 sig_type=std_logic lab=vss}
T {16 of 16} 1640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=QAN1
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 490 0 0 {name=l65 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 520 0 0 {name=l66 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 550 0 0 {name=l67 sig_type=std_logic lab=ta}
C {lab_pin.sym} 20 520 0 0 {name=l68 sig_type=std_logic lab=vss}
T {1 of 16, in side} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 520 0 0 {name=QAN2
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 260 490 0 0 {name=l69 sig_type=std_logic lab=xp}
C {lab_pin.sym} 220 520 0 0 {name=l70 sig_type=std_logic lab=na}
C {lab_pin.sym} 260 550 0 0 {name=l71 sig_type=std_logic lab=ta}
C {lab_pin.sym} 260 520 0 0 {name=l72 sig_type=std_logic lab=vss}
T {2 of 16, in side} 200 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 520 0 0 {name=QAN3
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 500 490 0 0 {name=l73 sig_type=std_logic lab=xp}
C {lab_pin.sym} 460 520 0 0 {name=l74 sig_type=std_logic lab=na}
C {lab_pin.sym} 500 550 0 0 {name=l75 sig_type=std_logic lab=ta}
C {lab_pin.sym} 500 520 0 0 {name=l76 sig_type=std_logic lab=vss}
T {3 of 16, in side} 440 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 520 0 0 {name=QAN4
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 740 490 0 0 {name=l77 sig_type=std_logic lab=xp}
C {lab_pin.sym} 700 520 0 0 {name=l78 sig_type=std_logic lab=na}
C {lab_pin.sym} 740 550 0 0 {name=l79 sig_type=std_logic lab=ta}
C {lab_pin.sym} 740 520 0 0 {name=l80 sig_type=std_logic lab=vss}
T {4 of 16, in side} 680 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 520 0 0 {name=QAN5
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 980 490 0 0 {name=l81 sig_type=std_logic lab=xp}
C {lab_pin.sym} 940 520 0 0 {name=l82 sig_type=std_logic lab=na}
C {lab_pin.sym} 980 550 0 0 {name=l83 sig_type=std_logic lab=ta}
C {lab_pin.sym} 980 520 0 0 {name=l84 sig_type=std_logic lab=vss}
T {5 of 16, in side} 920 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 520 0 0 {name=QAN6
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1220 490 0 0 {name=l85 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1180 520 0 0 {name=l86 sig_type=std_logic lab=na}
C {lab_pin.sym} 1220 550 0 0 {name=l87 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1220 520 0 0 {name=l88 sig_type=std_logic lab=vss}
T {6 of 16, in side} 1160 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 520 0 0 {name=QAN7
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1460 490 0 0 {name=l89 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1420 520 0 0 {name=l90 sig_type=std_logic lab=na}
C {lab_pin.sym} 1460 550 0 0 {name=l91 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1460 520 0 0 {name=l92 sig_type=std_logic lab=vss}
T {7 of 16, in side} 1400 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 520 0 0 {name=QAN8
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1700 490 0 0 {name=l93 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1660 520 0 0 {name=l94 sig_type=std_logic lab=na}
C {lab_pin.sym} 1700 550 0 0 {name=l95 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1700 520 0 0 {name=l96 sig_type=std_logic lab=vss}
T {8 of 16, in side} 1640 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 780 0 0 {name=QAN9
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 750 0 0 {name=l97 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 780 0 0 {name=l98 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 810 0 0 {name=l99 sig_type=std_logic lab=ta}
C {lab_pin.sym} 20 780 0 0 {name=l100 sig_type=std_logic lab=vss}
T {9 of 16, in side} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 780 0 0 {name=QAN10
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 260 750 0 0 {name=l101 sig_type=std_logic lab=xp}
C {lab_pin.sym} 220 780 0 0 {name=l102 sig_type=std_logic lab=na}
C {lab_pin.sym} 260 810 0 0 {name=l103 sig_type=std_logic lab=ta}
C {lab_pin.sym} 260 780 0 0 {name=l104 sig_type=std_logic lab=vss}
T {10 of 16, in side} 200 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 780 0 0 {name=QAN11
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 500 750 0 0 {name=l105 sig_type=std_logic lab=xp}
C {lab_pin.sym} 460 780 0 0 {name=l106 sig_type=std_logic lab=na}
C {lab_pin.sym} 500 810 0 0 {name=l107 sig_type=std_logic lab=ta}
C {lab_pin.sym} 500 780 0 0 {name=l108 sig_type=std_logic lab=vss}
T {11 of 16, in side} 440 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 780 0 0 {name=QAN12
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 740 750 0 0 {name=l109 sig_type=std_logic lab=xp}
C {lab_pin.sym} 700 780 0 0 {name=l110 sig_type=std_logic lab=na}
C {lab_pin.sym} 740 810 0 0 {name=l111 sig_type=std_logic lab=ta}
C {lab_pin.sym} 740 780 0 0 {name=l112 sig_type=std_logic lab=vss}
T {12 of 16, in side} 680 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 780 0 0 {name=QAN13
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 980 750 0 0 {name=l113 sig_type=std_logic lab=xp}
C {lab_pin.sym} 940 780 0 0 {name=l114 sig_type=std_logic lab=na}
C {lab_pin.sym} 980 810 0 0 {name=l115 sig_type=std_logic lab=ta}
C {lab_pin.sym} 980 780 0 0 {name=l116 sig_type=std_logic lab=vss}
T {13 of 16, in side} 920 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 780 0 0 {name=QAN14
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1220 750 0 0 {name=l117 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1180 780 0 0 {name=l118 sig_type=std_logic lab=na}
C {lab_pin.sym} 1220 810 0 0 {name=l119 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1220 780 0 0 {name=l120 sig_type=std_logic lab=vss}
T {14 of 16, in side} 1160 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 780 0 0 {name=QAN15
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1460 750 0 0 {name=l121 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1420 780 0 0 {name=l122 sig_type=std_logic lab=na}
C {lab_pin.sym} 1460 810 0 0 {name=l123 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1460 780 0 0 {name=l124 sig_type=std_logic lab=vss}
T {15 of 16, in side} 1400 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 780 0 0 {name=QAN16
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1700 750 0 0 {name=l125 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1660 780 0 0 {name=l126 sig_type=std_logic lab=na}
C {lab_pin.sym} 1700 810 0 0 {name=l127 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1700 780 0 0 {name=l128 sig_type=std_logic lab=vss}
T {16 of 16, in side} 1640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1040 0 0 {name=QBP1
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 1010 0 0 {name=l129 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 1040 0 0 {name=l130 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 1070 0 0 {name=l131 sig_type=std_logic lab=tb}
C {lab_pin.sym} 20 1040 0 0 {name=l132 sig_type=std_logic lab=vss}
T {separate instances} -40 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 1040 0 0 {name=QBP2
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 260 1010 0 0 {name=l133 sig_type=std_logic lab=xn}
C {lab_pin.sym} 220 1040 0 0 {name=l134 sig_type=std_logic lab=pb}
C {lab_pin.sym} 260 1070 0 0 {name=l135 sig_type=std_logic lab=tb}
C {lab_pin.sym} 260 1040 0 0 {name=l136 sig_type=std_logic lab=vss}
T {2 of 16} 200 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 1040 0 0 {name=QBP3
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 500 1010 0 0 {name=l137 sig_type=std_logic lab=xn}
C {lab_pin.sym} 460 1040 0 0 {name=l138 sig_type=std_logic lab=pb}
C {lab_pin.sym} 500 1070 0 0 {name=l139 sig_type=std_logic lab=tb}
C {lab_pin.sym} 500 1040 0 0 {name=l140 sig_type=std_logic lab=vss}
T {3 of 16} 440 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 1040 0 0 {name=QBP4
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 740 1010 0 0 {name=l141 sig_type=std_logic lab=xn}
C {lab_pin.sym} 700 1040 0 0 {name=l142 sig_type=std_logic lab=pb}
C {lab_pin.sym} 740 1070 0 0 {name=l143 sig_type=std_logic lab=tb}
C {lab_pin.sym} 740 1040 0 0 {name=l144 sig_type=std_logic lab=vss}
T {4 of 16} 680 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 1040 0 0 {name=QBP5
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 980 1010 0 0 {name=l145 sig_type=std_logic lab=xn}
C {lab_pin.sym} 940 1040 0 0 {name=l146 sig_type=std_logic lab=pb}
C {lab_pin.sym} 980 1070 0 0 {name=l147 sig_type=std_logic lab=tb}
C {lab_pin.sym} 980 1040 0 0 {name=l148 sig_type=std_logic lab=vss}
T {5 of 16} 920 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1040 0 0 {name=QBP6
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1220 1010 0 0 {name=l149 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1180 1040 0 0 {name=l150 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 1070 0 0 {name=l151 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1220 1040 0 0 {name=l152 sig_type=std_logic lab=vss}
T {6 of 16} 1160 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 1040 0 0 {name=QBP7
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1460 1010 0 0 {name=l153 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1420 1040 0 0 {name=l154 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1460 1070 0 0 {name=l155 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1460 1040 0 0 {name=l156 sig_type=std_logic lab=vss}
T {7 of 16} 1400 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 1040 0 0 {name=QBP8
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1700 1010 0 0 {name=l157 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1660 1040 0 0 {name=l158 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1700 1070 0 0 {name=l159 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1700 1040 0 0 {name=l160 sig_type=std_logic lab=vss}
T {8 of 16} 1640 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1300 0 0 {name=QBP9
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 1270 0 0 {name=l161 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 1300 0 0 {name=l162 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 1330 0 0 {name=l163 sig_type=std_logic lab=tb}
C {lab_pin.sym} 20 1300 0 0 {name=l164 sig_type=std_logic lab=vss}
T {9 of 16} -40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 1300 0 0 {name=QBP10
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 260 1270 0 0 {name=l165 sig_type=std_logic lab=xn}
C {lab_pin.sym} 220 1300 0 0 {name=l166 sig_type=std_logic lab=pb}
C {lab_pin.sym} 260 1330 0 0 {name=l167 sig_type=std_logic lab=tb}
C {lab_pin.sym} 260 1300 0 0 {name=l168 sig_type=std_logic lab=vss}
T {10 of 16} 200 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 1300 0 0 {name=QBP11
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 500 1270 0 0 {name=l169 sig_type=std_logic lab=xn}
C {lab_pin.sym} 460 1300 0 0 {name=l170 sig_type=std_logic lab=pb}
C {lab_pin.sym} 500 1330 0 0 {name=l171 sig_type=std_logic lab=tb}
C {lab_pin.sym} 500 1300 0 0 {name=l172 sig_type=std_logic lab=vss}
T {11 of 16} 440 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 1300 0 0 {name=QBP12
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 740 1270 0 0 {name=l173 sig_type=std_logic lab=xn}
C {lab_pin.sym} 700 1300 0 0 {name=l174 sig_type=std_logic lab=pb}
C {lab_pin.sym} 740 1330 0 0 {name=l175 sig_type=std_logic lab=tb}
C {lab_pin.sym} 740 1300 0 0 {name=l176 sig_type=std_logic lab=vss}
T {12 of 16} 680 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 1300 0 0 {name=QBP13
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 980 1270 0 0 {name=l177 sig_type=std_logic lab=xn}
C {lab_pin.sym} 940 1300 0 0 {name=l178 sig_type=std_logic lab=pb}
C {lab_pin.sym} 980 1330 0 0 {name=l179 sig_type=std_logic lab=tb}
C {lab_pin.sym} 980 1300 0 0 {name=l180 sig_type=std_logic lab=vss}
T {13 of 16} 920 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1300 0 0 {name=QBP14
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1220 1270 0 0 {name=l181 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1180 1300 0 0 {name=l182 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 1330 0 0 {name=l183 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1220 1300 0 0 {name=l184 sig_type=std_logic lab=vss}
T {14 of 16} 1160 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 1300 0 0 {name=QBP15
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1460 1270 0 0 {name=l185 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1420 1300 0 0 {name=l186 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1460 1330 0 0 {name=l187 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1460 1300 0 0 {name=l188 sig_type=std_logic lab=vss}
T {15 of 16} 1400 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 1300 0 0 {name=QBP16
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1700 1270 0 0 {name=l189 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1660 1300 0 0 {name=l190 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1700 1330 0 0 {name=l191 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1700 1300 0 0 {name=l192 sig_type=std_logic lab=vss}
T {16 of 16} 1640 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1560 0 0 {name=QBN1
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 1530 0 0 {name=l193 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 1560 0 0 {name=l194 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 1590 0 0 {name=l195 sig_type=std_logic lab=tb}
C {lab_pin.sym} 20 1560 0 0 {name=l196 sig_type=std_logic lab=vss}
T {1 of 16, in side} -40 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 1560 0 0 {name=QBN2
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 260 1530 0 0 {name=l197 sig_type=std_logic lab=xp}
C {lab_pin.sym} 220 1560 0 0 {name=l198 sig_type=std_logic lab=nb}
C {lab_pin.sym} 260 1590 0 0 {name=l199 sig_type=std_logic lab=tb}
C {lab_pin.sym} 260 1560 0 0 {name=l200 sig_type=std_logic lab=vss}
T {2 of 16, in side} 200 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 1560 0 0 {name=QBN3
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 500 1530 0 0 {name=l201 sig_type=std_logic lab=xp}
C {lab_pin.sym} 460 1560 0 0 {name=l202 sig_type=std_logic lab=nb}
C {lab_pin.sym} 500 1590 0 0 {name=l203 sig_type=std_logic lab=tb}
C {lab_pin.sym} 500 1560 0 0 {name=l204 sig_type=std_logic lab=vss}
T {3 of 16, in side} 440 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 1560 0 0 {name=QBN4
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 740 1530 0 0 {name=l205 sig_type=std_logic lab=xp}
C {lab_pin.sym} 700 1560 0 0 {name=l206 sig_type=std_logic lab=nb}
C {lab_pin.sym} 740 1590 0 0 {name=l207 sig_type=std_logic lab=tb}
C {lab_pin.sym} 740 1560 0 0 {name=l208 sig_type=std_logic lab=vss}
T {4 of 16, in side} 680 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 1560 0 0 {name=QBN5
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 980 1530 0 0 {name=l209 sig_type=std_logic lab=xp}
C {lab_pin.sym} 940 1560 0 0 {name=l210 sig_type=std_logic lab=nb}
C {lab_pin.sym} 980 1590 0 0 {name=l211 sig_type=std_logic lab=tb}
C {lab_pin.sym} 980 1560 0 0 {name=l212 sig_type=std_logic lab=vss}
T {5 of 16, in side} 920 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1560 0 0 {name=QBN6
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1220 1530 0 0 {name=l213 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1180 1560 0 0 {name=l214 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 1590 0 0 {name=l215 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1220 1560 0 0 {name=l216 sig_type=std_logic lab=vss}
T {6 of 16, in side} 1160 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 1560 0 0 {name=QBN7
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1460 1530 0 0 {name=l217 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1420 1560 0 0 {name=l218 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1460 1590 0 0 {name=l219 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1460 1560 0 0 {name=l220 sig_type=std_logic lab=vss}
T {7 of 16, in side} 1400 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 1560 0 0 {name=QBN8
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1700 1530 0 0 {name=l221 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1660 1560 0 0 {name=l222 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1700 1590 0 0 {name=l223 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1700 1560 0 0 {name=l224 sig_type=std_logic lab=vss}
T {8 of 16, in side} 1640 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1820 0 0 {name=QBN9
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 1790 0 0 {name=l225 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 1820 0 0 {name=l226 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 1850 0 0 {name=l227 sig_type=std_logic lab=tb}
C {lab_pin.sym} 20 1820 0 0 {name=l228 sig_type=std_logic lab=vss}
T {9 of 16, in side} -40 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 1820 0 0 {name=QBN10
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 260 1790 0 0 {name=l229 sig_type=std_logic lab=xp}
C {lab_pin.sym} 220 1820 0 0 {name=l230 sig_type=std_logic lab=nb}
C {lab_pin.sym} 260 1850 0 0 {name=l231 sig_type=std_logic lab=tb}
C {lab_pin.sym} 260 1820 0 0 {name=l232 sig_type=std_logic lab=vss}
T {10 of 16, in side} 200 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 1820 0 0 {name=QBN11
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 500 1790 0 0 {name=l233 sig_type=std_logic lab=xp}
C {lab_pin.sym} 460 1820 0 0 {name=l234 sig_type=std_logic lab=nb}
C {lab_pin.sym} 500 1850 0 0 {name=l235 sig_type=std_logic lab=tb}
C {lab_pin.sym} 500 1820 0 0 {name=l236 sig_type=std_logic lab=vss}
T {11 of 16, in side} 440 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 1820 0 0 {name=QBN12
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 740 1790 0 0 {name=l237 sig_type=std_logic lab=xp}
C {lab_pin.sym} 700 1820 0 0 {name=l238 sig_type=std_logic lab=nb}
C {lab_pin.sym} 740 1850 0 0 {name=l239 sig_type=std_logic lab=tb}
C {lab_pin.sym} 740 1820 0 0 {name=l240 sig_type=std_logic lab=vss}
T {12 of 16, in side} 680 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 1820 0 0 {name=QBN13
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 980 1790 0 0 {name=l241 sig_type=std_logic lab=xp}
C {lab_pin.sym} 940 1820 0 0 {name=l242 sig_type=std_logic lab=nb}
C {lab_pin.sym} 980 1850 0 0 {name=l243 sig_type=std_logic lab=tb}
C {lab_pin.sym} 980 1820 0 0 {name=l244 sig_type=std_logic lab=vss}
T {13 of 16, in side} 920 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1820 0 0 {name=QBN14
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1220 1790 0 0 {name=l245 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1180 1820 0 0 {name=l246 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 1850 0 0 {name=l247 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1220 1820 0 0 {name=l248 sig_type=std_logic lab=vss}
T {14 of 16, in side} 1160 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 1820 0 0 {name=QBN15
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1460 1790 0 0 {name=l249 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1420 1820 0 0 {name=l250 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1460 1850 0 0 {name=l251 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1460 1820 0 0 {name=l252 sig_type=std_logic lab=vss}
T {15 of 16, in side} 1400 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 1820 0 0 {name=QBN16
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1700 1790 0 0 {name=l253 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1660 1820 0 0 {name=l254 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1700 1850 0 0 {name=l255 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1700 1820 0 0 {name=l256 sig_type=std_logic lab=vss}
T {16 of 16, in side} 1640 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=M1
l=0.500u
w=8.000u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l257 sig_type=std_logic lab=ta}
C {lab_pin.sym} -20 2080 0 0 {name=l258 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 20 2110 0 0 {name=l259 sig_type=std_logic lab=ma}
C {lab_pin.sym} 20 2080 0 0 {name=l260 sig_type=std_logic lab=vss}
T {cascode} -40 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 2080 0 0 {name=M2
l=2.000u
w=8.000u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 260 2050 0 0 {name=l261 sig_type=std_logic lab=ma}
C {lab_pin.sym} 220 2080 0 0 {name=l262 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 260 2110 0 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 2080 0 0 {name=l264 sig_type=std_logic lab=vss}
T {40 uA a pair} 200 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2080 0 0 {name=M3
l=0.500u
w=8.000u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 500 2050 0 0 {name=l265 sig_type=std_logic lab=tb}
C {lab_pin.sym} 460 2080 0 0 {name=l266 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 500 2110 0 0 {name=l267 sig_type=std_logic lab=mb}
C {lab_pin.sym} 500 2080 0 0 {name=l268 sig_type=std_logic lab=vss}
T {cascode} 440 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2080 0 0 {name=M4
l=2.000u
w=8.000u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 2050 0 0 {name=l269 sig_type=std_logic lab=mb}
C {lab_pin.sym} 700 2080 0 0 {name=l270 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 740 2110 0 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 2080 0 0 {name=l272 sig_type=std_logic lab=vss}
T {40 uA a pair} 680 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2080 0 0 {name=R1
w=2.000u
l=79.198u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 960 2050 0 0 {name=l273 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 960 2110 0 0 {name=l274 sig_type=std_logic lab=xp}
T {gain 8, keeps the latch window at every corner} 920 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2080 0 0 {name=R2
w=2.000u
l=79.198u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 2050 0 0 {name=l275 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1200 2110 0 0 {name=l276 sig_type=std_logic lab=xn}
T {equal to R1} 1160 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 2080 0 0 {name=R7
w=2.000u
l=115.461u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1440 2050 0 0 {name=l277 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1440 2110 0 0 {name=l278 sig_type=std_logic lab=cp}
T {keeps the follower V_CE under 1.6 V at fast_cold} 1400 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2080 0 0 {name=R8
w=2.000u
l=115.461u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1680 2050 0 0 {name=l279 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1680 2110 0 0 {name=l280 sig_type=std_logic lab=cn}
T {equal to R7} 1640 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2340 0 0 {name=Q1
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 2310 0 0 {name=l281 sig_type=std_logic lab=cp}
C {lab_pin.sym} -20 2340 0 0 {name=l282 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 2370 0 0 {name=l283 sig_type=std_logic lab=fp}
C {lab_pin.sym} 20 2340 0 0 {name=l284 sig_type=std_logic lab=vss}
T {follower} -40 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 2340 0 0 {name=Q2
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 260 2310 0 0 {name=l285 sig_type=std_logic lab=cn}
C {lab_pin.sym} 220 2340 0 0 {name=l286 sig_type=std_logic lab=xn}
C {lab_pin.sym} 260 2370 0 0 {name=l287 sig_type=std_logic lab=fn}
C {lab_pin.sym} 260 2340 0 0 {name=l288 sig_type=std_logic lab=vss}
T {follower} 200 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 2340 0 0 {name=R3
w=2.000u
l=221.933u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 480 2310 0 0 {name=l289 sig_type=std_logic lab=fp}
C {lab_pin.sym} 480 2370 0 0 {name=l290 sig_type=std_logic lab=lp}
T {latch inputs at 0.52 of the emitters} 440 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 2340 0 0 {name=R4
w=2.000u
l=240.450u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 720 2310 0 0 {name=l291 sig_type=std_logic lab=lp}
C {lab_pin.sym} 720 2370 0 0 {name=l292 sig_type=std_logic lab=vss}
T {about 20 uA in the follower} 680 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2340 0 0 {name=R5
w=2.000u
l=221.933u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 960 2310 0 0 {name=l293 sig_type=std_logic lab=fn}
C {lab_pin.sym} 960 2370 0 0 {name=l294 sig_type=std_logic lab=ln}
T {equal to R3} 920 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2340 0 0 {name=R6
w=2.000u
l=240.450u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 2310 0 0 {name=l295 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1200 2370 0 0 {name=l296 sig_type=std_logic lab=vss}
T {equal to R4} 1160 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 2340 0 0 {name=C1
model=cap_cmim
w=25.77u
l=25.77u
m=1
spiceprefix=X}
C {lab_pin.sym} 1440 2310 0 0 {name=l297 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1440 2370 0 0 {name=l298 sig_type=std_logic lab=vss}
T {absorbs the latch kickback} 1400 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 2340 0 0 {name=C2
model=cap_cmim
w=25.77u
l=25.77u
m=1
spiceprefix=X}
C {lab_pin.sym} 1680 2310 0 0 {name=l299 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1680 2370 0 0 {name=l300 sig_type=std_logic lab=vss}
T {equal to C1} 1640 2390 0 0 0.2 0.2 {}
