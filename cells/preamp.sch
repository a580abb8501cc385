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
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QAP[1:16]
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pa}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=ta}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {separate instances} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=QAN[1:16]
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=xp}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=na}
C {lab_pin.sym} 260 30 0 0 {name=l7 sig_type=std_logic lab=ta}
C {lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {in side} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=QBP[1:16]
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=xn}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 500 30 0 0 {name=l11 sig_type=std_logic lab=tb}
C {lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {separate instances} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=QBN[1:16]
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 740 -30 0 0 {name=l13 sig_type=std_logic lab=xp}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 740 30 0 0 {name=l15 sig_type=std_logic lab=tb}
C {lab_pin.sym} 740 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {in side} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M1
l=0.500u
w=8.000u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l17 sig_type=std_logic lab=ta}
C {lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 980 30 0 0 {name=l19 sig_type=std_logic lab=ma}
C {lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {cascode} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M2
l=2.000u
w=8.000u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {40 uA a pair} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=M3
l=0.500u
w=8.000u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l25 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1460 30 0 0 {name=l27 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1460 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {cascode} 1400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=M4
l=2.000u
w=8.000u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l29 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1660 0 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1700 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {40 uA a pair} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R1
w=2.000u
l=79.198u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 230 0 0 {name=l33 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 290 0 0 {name=l34 sig_type=std_logic lab=xp}
T {gain 8, keeps the latch window at every corner} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 260 0 0 {name=R2
w=2.000u
l=79.198u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 240 230 0 0 {name=l35 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 240 290 0 0 {name=l36 sig_type=std_logic lab=xn}
T {equal to R1} 200 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 260 0 0 {name=R7
w=2.000u
l=115.461u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 480 230 0 0 {name=l37 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 480 290 0 0 {name=l38 sig_type=std_logic lab=cp}
T {keeps the follower V_CE under 1.6 V at fast_cold} 440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 260 0 0 {name=R8
w=2.000u
l=115.461u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 720 230 0 0 {name=l39 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 720 290 0 0 {name=l40 sig_type=std_logic lab=cn}
T {equal to R7} 680 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 260 0 0 {name=Q1
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 980 230 0 0 {name=l41 sig_type=std_logic lab=cp}
C {lab_pin.sym} 940 260 0 0 {name=l42 sig_type=std_logic lab=xp}
C {lab_pin.sym} 980 290 0 0 {name=l43 sig_type=std_logic lab=fp}
C {lab_pin.sym} 980 260 0 0 {name=l44 sig_type=std_logic lab=vss}
T {follower} 920 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 260 0 0 {name=Q2
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1220 230 0 0 {name=l45 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1180 260 0 0 {name=l46 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1220 290 0 0 {name=l47 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1220 260 0 0 {name=l48 sig_type=std_logic lab=vss}
T {follower} 1160 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 260 0 0 {name=R3
w=2.000u
l=221.933u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1440 230 0 0 {name=l49 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1440 290 0 0 {name=l50 sig_type=std_logic lab=lp}
T {latch inputs at 0.52 of the emitters} 1400 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 260 0 0 {name=R4
w=2.000u
l=240.450u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1680 230 0 0 {name=l51 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1680 290 0 0 {name=l52 sig_type=std_logic lab=vss}
T {about 20 uA in the follower} 1640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R5
w=2.000u
l=221.933u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 490 0 0 {name=l53 sig_type=std_logic lab=fn}
C {lab_pin.sym} 0 550 0 0 {name=l54 sig_type=std_logic lab=ln}
T {equal to R3} -40 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 520 0 0 {name=R6
w=2.000u
l=240.450u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 240 490 0 0 {name=l55 sig_type=std_logic lab=ln}
C {lab_pin.sym} 240 550 0 0 {name=l56 sig_type=std_logic lab=vss}
T {equal to R4} 200 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 520 0 0 {name=C1
model=cap_cmim
w=25.77u
l=25.77u
m=1
spiceprefix=X}
C {lab_pin.sym} 480 490 0 0 {name=l57 sig_type=std_logic lab=lp}
C {lab_pin.sym} 480 550 0 0 {name=l58 sig_type=std_logic lab=vss}
T {absorbs the latch kickback} 440 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 520 0 0 {name=C2
model=cap_cmim
w=25.77u
l=25.77u
m=1
spiceprefix=X}
C {lab_pin.sym} 720 490 0 0 {name=l59 sig_type=std_logic lab=ln}
C {lab_pin.sym} 720 550 0 0 {name=l60 sig_type=std_logic lab=vss}
T {equal to C1} 680 570 0 0 0.2 0.2 {}
