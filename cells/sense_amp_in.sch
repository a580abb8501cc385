v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sense_amp with longer loads, every other device must stay equal to it} -400 -80 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=sig}
C {opin.sym} -400 60 0 0 {name=p2 lab=outp}
C {opin.sym} -400 120 0 0 {name=p3 lab=outn}
C {iopin.sym} -400 180 0 0 {name=p4 lab=vcc}
C {iopin.sym} -400 240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=36.46u
l=36.46u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=sig}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=b1}
T {corner 8 MHz with R3} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C2
model=cap_cmim
w=36.46u
l=36.46u
m=1
spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l3 sig_type=std_logic lab=b2}
C {lab_pin.sym} 240 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {AC ground on the reference base} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C3
model=cap_cmim
w=36.46u
l=36.46u
m=1
spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=vb}
C {lab_pin.sym} 480 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {bias decoupling} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R1
w=2.000u
l=51.861u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l7 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 720 30 0 0 {name=l8 sig_type=std_logic lab=vb}
T {bases at 0.74 vcc} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R2
w=2.000u
l=148.103u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l9 sig_type=std_logic lab=vb}
C {lab_pin.sym} 960 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {5 kohm Thevenin with R1} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R3
w=2.000u
l=76.884u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1200 30 0 0 {name=l12 sig_type=std_logic lab=b1}
T {10 kohm, light load on the sense node} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R4
w=2.000u
l=76.884u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l13 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1440 30 0 0 {name=l14 sig_type=std_logic lab=b2}
T {equal to R3} 1400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=Q1
model="npn13G2"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l15 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1660 0 0 0 {name=l16 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1700 30 0 0 {name=l17 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1700 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {1 of 8, separate instances average re and C} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q2
model="npn13G2"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 260 0 0 {name=l20 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 290 0 0 {name=l21 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 260 0 0 {name=l22 sig_type=std_logic lab=vss}
T {2 of 8, separate instances average re and C} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 260 0 0 {name=Q3
model="npn13G2"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 260 230 0 0 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 260 0 0 {name=l24 sig_type=std_logic lab=b1}
C {lab_pin.sym} 260 290 0 0 {name=l25 sig_type=std_logic lab=e1}
C {lab_pin.sym} 260 260 0 0 {name=l26 sig_type=std_logic lab=vss}
T {3 of 8, separate instances average re and C} 200 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 260 0 0 {name=Q4
model="npn13G2"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 500 230 0 0 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 460 260 0 0 {name=l28 sig_type=std_logic lab=b1}
C {lab_pin.sym} 500 290 0 0 {name=l29 sig_type=std_logic lab=e1}
C {lab_pin.sym} 500 260 0 0 {name=l30 sig_type=std_logic lab=vss}
T {4 of 8, separate instances average re and C} 440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 260 0 0 {name=Q5
model="npn13G2"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 740 230 0 0 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} 700 260 0 0 {name=l32 sig_type=std_logic lab=b1}
C {lab_pin.sym} 740 290 0 0 {name=l33 sig_type=std_logic lab=e1}
C {lab_pin.sym} 740 260 0 0 {name=l34 sig_type=std_logic lab=vss}
T {5 of 8, separate instances average re and C} 680 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 260 0 0 {name=Q6
model="npn13G2"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 980 230 0 0 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} 940 260 0 0 {name=l36 sig_type=std_logic lab=b1}
C {lab_pin.sym} 980 290 0 0 {name=l37 sig_type=std_logic lab=e1}
C {lab_pin.sym} 980 260 0 0 {name=l38 sig_type=std_logic lab=vss}
T {6 of 8, separate instances average re and C} 920 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 260 0 0 {name=Q7
model="npn13G2"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1220 230 0 0 {name=l39 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 260 0 0 {name=l40 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 290 0 0 {name=l41 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1220 260 0 0 {name=l42 sig_type=std_logic lab=vss}
T {7 of 8, separate instances average re and C} 1160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 260 0 0 {name=Q8
model="npn13G2"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1460 230 0 0 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1420 260 0 0 {name=l44 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1460 290 0 0 {name=l45 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1460 260 0 0 {name=l46 sig_type=std_logic lab=vss}
T {8 of 8, separate instances average re and C} 1400 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1680 260 0 0 {name=Q9
model="npn13G2"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1700 230 0 0 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1660 260 0 0 {name=l48 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1700 290 0 0 {name=l49 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1700 260 0 0 {name=l50 sig_type=std_logic lab=vss}
T {1 of 8, reference side} 1640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=Q10
model="npn13G2"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 490 0 0 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 520 0 0 {name=l52 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 550 0 0 {name=l53 sig_type=std_logic lab=e2}
C {lab_pin.sym} 20 520 0 0 {name=l54 sig_type=std_logic lab=vss}
T {2 of 8, reference side} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 520 0 0 {name=Q11
model="npn13G2"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 260 490 0 0 {name=l55 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 520 0 0 {name=l56 sig_type=std_logic lab=b2}
C {lab_pin.sym} 260 550 0 0 {name=l57 sig_type=std_logic lab=e2}
C {lab_pin.sym} 260 520 0 0 {name=l58 sig_type=std_logic lab=vss}
T {3 of 8, reference side} 200 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 520 0 0 {name=Q12
model="npn13G2"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 500 490 0 0 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} 460 520 0 0 {name=l60 sig_type=std_logic lab=b2}
C {lab_pin.sym} 500 550 0 0 {name=l61 sig_type=std_logic lab=e2}
C {lab_pin.sym} 500 520 0 0 {name=l62 sig_type=std_logic lab=vss}
T {4 of 8, reference side} 440 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 520 0 0 {name=Q13
model="npn13G2"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 740 490 0 0 {name=l63 sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 520 0 0 {name=l64 sig_type=std_logic lab=b2}
C {lab_pin.sym} 740 550 0 0 {name=l65 sig_type=std_logic lab=e2}
C {lab_pin.sym} 740 520 0 0 {name=l66 sig_type=std_logic lab=vss}
T {5 of 8, reference side} 680 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 520 0 0 {name=Q14
model="npn13G2"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 980 490 0 0 {name=l67 sig_type=std_logic lab=outp}
C {lab_pin.sym} 940 520 0 0 {name=l68 sig_type=std_logic lab=b2}
C {lab_pin.sym} 980 550 0 0 {name=l69 sig_type=std_logic lab=e2}
C {lab_pin.sym} 980 520 0 0 {name=l70 sig_type=std_logic lab=vss}
T {6 of 8, reference side} 920 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 520 0 0 {name=Q15
model="npn13G2"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1220 490 0 0 {name=l71 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 520 0 0 {name=l72 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1220 550 0 0 {name=l73 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1220 520 0 0 {name=l74 sig_type=std_logic lab=vss}
T {7 of 8, reference side} 1160 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 520 0 0 {name=Q16
model="npn13G2"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1460 490 0 0 {name=l75 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1420 520 0 0 {name=l76 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1460 550 0 0 {name=l77 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1460 520 0 0 {name=l78 sig_type=std_logic lab=vss}
T {8 of 8, reference side} 1400 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 520 0 0 {name=R5
w=40.000u
l=0.500u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1680 490 0 0 {name=l79 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1680 550 0 0 {name=l80 sig_type=std_logic lab=tail}
T {5 ohm, averaged re and Re set the loop with 2/gm} 1640 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R6
w=40.000u
l=0.500u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 750 0 0 {name=l81 sig_type=std_logic lab=e2}
C {lab_pin.sym} 0 810 0 0 {name=l82 sig_type=std_logic lab=tail}
T {equal to R5} -40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 780 0 0 {name=R7
w=14.000u
l=14.000u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 240 750 0 0 {name=l83 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 240 810 0 0 {name=l84 sig_type=std_logic lab=outn}
T {6% longer than in sense_amp, 4.1% more gain, so the flip sits half a trim step above 10 dB} 200 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 780 0 0 {name=R8
w=14.000u
l=14.000u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 480 750 0 0 {name=l85 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 480 810 0 0 {name=l86 sig_type=std_logic lab=outp}
T {equal to R7, 14 um wide for matching} 440 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 780 0 0 {name=R9 w=10u l=12.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 750 0 0 {name=l87 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 810 0 0 {name=l89 sig_type=std_logic lab=vss}
T {330 ohm tail, 3 mA at tt. A resistor because 1200 um of sink gate on nbias took 600 ns to charge at power-up} 740 830 0 0 0.2 0.2 {}
