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
C {ipin.sym} -400 300 0 0 {name=p6 lab=en}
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
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=Q[1:8]
model="npn13G2"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l15 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1660 0 0 0 {name=l16 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1700 30 0 0 {name=l17 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1700 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {separate instances average re and C} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q[9:16]
model="npn13G2"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 260 0 0 {name=l20 sig_type=std_logic lab=b2}
C {lab_pin.sym} 20 290 0 0 {name=l21 sig_type=std_logic lab=e2}
C {lab_pin.sym} 20 260 0 0 {name=l22 sig_type=std_logic lab=vss}
T {reference side} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 260 0 0 {name=R5
w=40.000u
l=0.500u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 240 230 0 0 {name=l23 sig_type=std_logic lab=e1}
C {lab_pin.sym} 240 290 0 0 {name=l24 sig_type=std_logic lab=tail}
T {5 ohm, averaged re and Re set the loop with 2/gm} 200 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 260 0 0 {name=R6
w=40.000u
l=0.500u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 480 230 0 0 {name=l25 sig_type=std_logic lab=e2}
C {lab_pin.sym} 480 290 0 0 {name=l26 sig_type=std_logic lab=tail}
T {equal to R5} 440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 260 0 0 {name=R7
w=14.000u
l=14.000u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 720 230 0 0 {name=l27 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 720 290 0 0 {name=l28 sig_type=std_logic lab=outn}
T {6% longer than in sense_amp, 4.1% more gain, so the flip sits half a trim step above 10 dB} 680 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=R8
w=14.000u
l=14.000u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 960 230 0 0 {name=l29 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 960 290 0 0 {name=l30 sig_type=std_logic lab=outp}
T {equal to R7, 14 um wide for matching} 920 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 260 0 0 {name=R9 w=10u l=12.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 230 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1200 290 0 0 {name=l32 sig_type=std_logic lab=foot}
T {320 ohm tail, 330 ohm with the sleep switch, 3 mA at tt. A resistor because 1200 um of sink gate on nbias took 600 ns to charge at power-up} 1220 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 260 0 0 {name=S1 w=160u l=0.45u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l33 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1480 260 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 290 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 260 0 0 {name=l36 sig_type=std_logic lab=vss}
T {sleep switch, 10 ohm at tt and 7 to 15 ohm over the corners, so the tail current moves 1%. The bias divider and input network stay on asleep, so the pin impedance holds} 1540 310 0 0 0.2 0.2 {}
