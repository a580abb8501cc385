v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=sense_on}
C {lab_pin.sym} -340 0 0 0 {name=l1 sig_type=std_logic lab=sense_on}
C {opin.sym} -400 40 0 0 {name=p2 lab=en}
C {lab_pin.sym} -340 40 0 0 {name=l2 sig_type=std_logic lab=en}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vcc}
C {lab_pin.sym} -340 80 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vddl}
C {lab_pin.sym} -340 120 0 0 {name=l4 sig_type=std_logic lab=vddl}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {lab_pin.sym} -340 160 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=In w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l6 sig_type=std_logic lab=senb}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=sense_on}
C {lab_pin.sym} 20 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Ip w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l10 sig_type=std_logic lab=senb}
C {lab_pin.sym} 280 0 0 0 {name=l11 sig_type=std_logic lab=sense_on}
C {lab_pin.sym} 320 -30 0 0 {name=l12 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 320 0 0 0 {name=l13 sig_type=std_logic lab=vddl}
T {input inverter at vddl} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=N1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l14 sig_type=std_logic lab=lo}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=sense_on}
C {lab_pin.sym} 620 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l17 sig_type=std_logic lab=vss}
T {wins against the pmos at 1.08 V gate drive} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=N2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l18 sig_type=std_logic lab=hi}
C {lab_pin.sym} 880 0 0 0 {name=l19 sig_type=std_logic lab=senb}
C {lab_pin.sym} 920 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=P1 w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l22 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1180 0 0 0 {name=l23 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1220 -30 0 0 {name=l24 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1220 0 0 0 {name=l25 sig_type=std_logic lab=vcc}
T {weak cross-coupled load} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=P2 w=0.5u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l26 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1480 0 0 0 {name=l27 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1520 -30 0 0 {name=l28 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1520 0 0 0 {name=l29 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=Pd w=8u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 1780 0 0 0 {name=l31 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1820 -30 0 0 {name=l32 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1820 0 0 0 {name=l33 sig_type=std_logic lab=vcc}
T {drives the 0.7 pF of the two tail switches within 1 ns} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=Nd w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 2080 0 0 0 {name=l35 sig_type=std_logic lab=lo}
C {lab_pin.sym} 2120 30 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l37 sig_type=std_logic lab=vss}
