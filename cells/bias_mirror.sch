v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=iref}
C {lab_pin.sym} -340 0 0 0 {name=l1 sig_type=std_logic lab=iref}
C {iopin.sym} -400 40 0 0 {name=p2 lab=idac}
C {lab_pin.sym} -340 40 0 0 {name=l2 sig_type=std_logic lab=idac}
C {opin.sym} -400 80 0 0 {name=p3 lab=vbb}
C {lab_pin.sym} -340 80 0 0 {name=l3 sig_type=std_logic lab=vbb}
C {ipin.sym} -400 120 0 0 {name=p4 lab=nbias}
C {lab_pin.sym} -340 120 0 0 {name=l4 sig_type=std_logic lab=nbias}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ncas}
C {lab_pin.sym} -340 160 0 0 {name=l5 sig_type=std_logic lab=ncas}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vcc}
C {lab_pin.sym} -340 200 0 0 {name=l6 sig_type=std_logic lab=vcc}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {lab_pin.sym} -340 240 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qr model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 0 {name=l8 sig_type=std_logic lab=rc}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=idac}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=re}
C {lab_pin.sym} 20 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {replica, Nx 2 at a quarter of the Q1 current} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=Re w=17.25u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l12 sig_type=std_logic lab=re}
C {lab_pin.sym} 300 30 0 0 {name=l13 sig_type=std_logic lab=vss}
T {11.6 ohm, four Re, same rppd length as Re} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rsh w=2u l=1.74u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l14 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 600 30 0 0 {name=l15 sig_type=std_logic lab=idac}
T {R_SH 260 ohm, 1.3 mV a 5 uA LSB} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=Rc w=1u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l16 sig_type=std_logic lab=iref}
C {lab_pin.sym} 900 30 0 0 {name=l17 sig_type=std_logic lab=rc}
T {2 kohm, holds the replica VCE under 1.6 V cold} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Qh model="npn13G2 selft=0" spiceprefix=X Nx=4}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 sig_type=std_logic lab=hc}
C {lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1220 30 0 0 {name=l20 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1220 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {beta helper, Nx 4 for its 2 mA, selft 0 because it starts from zero current} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=Rhc w=4u l=2.94u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l22 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1500 30 0 0 {name=l23 sig_type=std_logic lab=hc}
T {200 ohm, holds the helper VCE under 1.6 V hot at 2.625 V} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=Chc model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l24 sig_type=std_logic lab=hc}
C {lab_pin.sym} 1800 30 0 0 {name=l25 sig_type=std_logic lab=vss}
T {1.35 pF} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=Cb model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l26 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2100 30 0 0 {name=l27 sig_type=std_logic lab=vss}
T {5.4 pF, dominant pole of the helper loop, well under the vbb pole of the 20 pF} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 200 0 0 {name=CvA model=cap_cmim w=66.5u l=66.5u m=1 spiceprefix=X}
C {lab_pin.sym} -200 170 0 0 {name=l28 sig_type=std_logic lab=vbb}
C {lab_pin.sym} -200 230 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -100 200 0 0 {name=CvB model=cap_cmim w=66.5u l=66.5u m=1 spiceprefix=X}
C {lab_pin.sym} -100 170 0 0 {name=l38 sig_type=std_logic lab=vbb}
C {lab_pin.sym} -100 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CvC model=cap_cmim w=66.5u l=66.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l40 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 0 230 0 0 {name=l41 sig_type=std_logic lab=vss}
T {20 pF in three devices under the MIM area limit, AC ground of the base-line termination down to 0.5 GHz} -200 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=Md w=20u l=2u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l30 sig_type=std_logic lab=pdx}
C {lab_pin.sym} 280 200 0 0 {name=l31 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 230 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l33 sig_type=std_logic lab=vss}
T {0.3 mA pull-down, lets vbb fall as fast as it rises. Three wide fingers, as drawn, so the extraction carries three devices} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=Mdc w=20u l=0.5u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l34 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 580 200 0 0 {name=l35 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 620 230 0 0 {name=l36 sig_type=std_logic lab=pdx}
C {lab_pin.sym} 620 200 0 0 {name=l37 sig_type=std_logic lab=vss}
T {cascode, three fingers as drawn} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=Rpd w=2u l=3.71u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 0 {name=l60 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 900 230 0 0 {name=l61 sig_type=std_logic lab=vss}
T {500 ohm: 1.7 mA in the helper puts its output near 15 ohm, the base-line termination sees it} 940 240 0 0 0.2 0.2 {}
