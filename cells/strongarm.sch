v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 60 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 120 0 0 {name=p3 lab=clk}
C {opin.sym} -400 180 0 0 {name=p4 lab=q}
C {iopin.sym} -400 240 0 0 {name=p5 lab=vddl}
C {iopin.sym} -400 300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.130u
w=4.000u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {tail switch, evaluates on clk high} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=M2
l=0.500u
w=16.000u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=a1}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 260 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 260 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input pair, 8 um2 for offset} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M3
l=0.500u
w=16.000u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=a2}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 500 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {matches M2} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M4
l=0.130u
w=2.000u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l13 sig_type=std_logic lab=o1}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=o2}
C {lab_pin.sym} 740 30 0 0 {name=l15 sig_type=std_logic lab=a1}
C {lab_pin.sym} 740 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {regeneration} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M5
l=0.130u
w=2.000u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l17 sig_type=std_logic lab=o2}
C {lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=o1}
C {lab_pin.sym} 980 30 0 0 {name=l19 sig_type=std_logic lab=a2}
C {lab_pin.sym} 980 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {regeneration} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M6
l=0.130u
w=2.000u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l21 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1220 -30 0 0 {name=l23 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vddl}
T {regeneration} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=M7
l=0.130u
w=2.000u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1460 30 0 0 {name=l25 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1460 -30 0 0 {name=l27 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1460 0 0 0 {name=l28 sig_type=std_logic lab=vddl}
T {regeneration} 1400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M8
l=0.130u
w=1.000u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l29 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1660 0 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1700 -30 0 0 {name=l31 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 1700 0 0 0 {name=l32 sig_type=std_logic lab=vddl}
T {reset} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M9
l=0.130u
w=1.000u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l33 sig_type=std_logic lab=o2}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 20 260 0 0 {name=l36 sig_type=std_logic lab=vddl}
T {reset} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 260 0 0 {name=M10
l=0.130u
w=1.000u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 260 290 0 0 {name=l37 sig_type=std_logic lab=a1}
C {lab_pin.sym} 220 260 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 260 230 0 0 {name=l39 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 260 260 0 0 {name=l40 sig_type=std_logic lab=vddl}
T {clears the input-pair drains} 200 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 260 0 0 {name=M11
l=0.130u
w=1.000u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 500 290 0 0 {name=l41 sig_type=std_logic lab=a2}
C {lab_pin.sym} 460 260 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 500 230 0 0 {name=l43 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 500 260 0 0 {name=l44 sig_type=std_logic lab=vddl}
T {clears the input-pair drains} 440 310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 720 260 0 0 {name=x1 VDD=vddl VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 660 240 0 0 {name=l45 sig_type=std_logic lab=o1}
C {lab_pin.sym} 660 280 0 0 {name=l46 sig_type=std_logic lab=qb}
C {lab_pin.sym} 780 260 0 0 {name=l47 sig_type=std_logic lab=q}
T {SR latch holds q through reset} 680 310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 960 260 0 0 {name=x2 VDD=vddl VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 900 240 0 0 {name=l48 sig_type=std_logic lab=o2}
C {lab_pin.sym} 900 280 0 0 {name=l49 sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 260 0 0 {name=l50 sig_type=std_logic lab=qb}
T {q high when inp wins} 920 310 0 0 0.2 0.2 {}
