v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=range_sel}
C {lab_pin.sym} -340 0 0 0 {name=l1 sig_type=std_logic lab=range_sel}
C {opin.sym} -400 40 0 0 {name=p2 lab=vsw}
C {lab_pin.sym} -340 40 0 0 {name=l2 sig_type=std_logic lab=vsw}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vcas}
C {lab_pin.sym} -340 80 0 0 {name=l3 sig_type=std_logic lab=vcas}
C {ipin.sym} -400 120 0 0 {name=p4 lab=voff}
C {lab_pin.sym} -340 120 0 0 {name=l4 sig_type=std_logic lab=voff}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vcc}
C {lab_pin.sym} -340 160 0 0 {name=l5 sig_type=std_logic lab=vcc}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vddl}
C {lab_pin.sym} -340 200 0 0 {name=l6 sig_type=std_logic lab=vddl}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {opin.sym} -400 280 0 0 {name=p8 lab=vq}
C {lab_pin.sym} -340 240 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=In w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l8 sig_type=std_logic lab=selb}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=range_sel}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Ip w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l12 sig_type=std_logic lab=selb}
C {lab_pin.sym} 280 0 0 0 {name=l13 sig_type=std_logic lab=range_sel}
C {lab_pin.sym} 320 -30 0 0 {name=l14 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 320 0 0 0 {name=l15 sig_type=std_logic lab=vddl}
T {input inverter at vddl} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=N1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l16 sig_type=std_logic lab=lo}
C {lab_pin.sym} 580 0 0 0 {name=l17 sig_type=std_logic lab=range_sel}
C {lab_pin.sym} 620 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {wide, wins against the pmos at 1.08 V gate drive} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=N2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l20 sig_type=std_logic lab=hi}
C {lab_pin.sym} 880 0 0 0 {name=l21 sig_type=std_logic lab=selb}
C {lab_pin.sym} 920 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=P1 w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l24 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1180 0 0 0 {name=l25 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1220 -30 0 0 {name=l26 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1220 0 0 0 {name=l27 sig_type=std_logic lab=vcc}
T {weak cross-coupled load} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=P2 w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l28 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1480 0 0 0 {name=l29 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1520 -30 0 0 {name=l30 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1520 0 0 0 {name=l31 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=Sc w=200u l=0.45u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l32 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 1780 0 0 0 {name=l33 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1820 -30 0 0 {name=l34 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1820 0 0 0 {name=l35 sig_type=std_logic lab=vcas}
T {vcas to vsw in the low range, 200 um for under 100 ohm, own well on vcas} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=So w=200u l=0.45u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l36 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 2080 0 0 0 {name=l37 sig_type=std_logic lab=hi}
C {lab_pin.sym} 2120 -30 0 0 {name=l38 sig_type=std_logic lab=voff}
C {lab_pin.sym} 2120 0 0 0 {name=l39 sig_type=std_logic lab=vsw}
T {voff to vsw in the high range, own well on vsw, because a well on vcc leaves it too weak} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=Sq w=300u l=0.45u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l40 sig_type=std_logic lab=vq}
C {lab_pin.sym} 2380 0 0 0 {name=l41 sig_type=std_logic lab=lo}
C {lab_pin.sym} 2420 -30 0 0 {name=l42 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2420 0 0 0 {name=l43 sig_type=std_logic lab=vcc}
T {vq to vcc in the low range, where the four Q3 draw up to 7 mA: 300 um for about 30 ohm at 2.375 V} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 0 0 0 {name=Rqt w=1e-6 l=11.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 -30 0 0 {name=l44 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2700 30 0 0 {name=l45 sig_type=std_logic lab=vq}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=Rqb w=1e-6 l=65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l46 sig_type=std_logic lab=vq}
C {lab_pin.sym} 2800 30 0 0 {name=l47 sig_type=std_logic lab=vss}
T {3 k over 17 k: vq at 0.85 vcc in the high range for 0.13 mA, where the four bleeds of 2.2 k to ground took 4 mA} 2840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 0 0 0 {name=Cq model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 -30 0 0 {name=l48 sig_type=std_logic lab=vq}
C {lab_pin.sym} 2900 30 0 0 {name=l49 sig_type=std_logic lab=vss}
