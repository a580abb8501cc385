v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=iptat}
C {lab_pin.sym} -340 0 0 0 {name=l1 sig_type=std_logic lab=iptat}
C {ipin.sym} -400 40 0 0 {name=p2 lab=code0}
C {lab_pin.sym} -340 40 0 0 {name=l2 sig_type=std_logic lab=code0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=code1}
C {lab_pin.sym} -340 80 0 0 {name=l3 sig_type=std_logic lab=code1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=code2}
C {lab_pin.sym} -340 120 0 0 {name=l4 sig_type=std_logic lab=code2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=code3}
C {lab_pin.sym} -340 160 0 0 {name=l5 sig_type=std_logic lab=code3}
C {iopin.sym} -400 200 0 0 {name=p6 lab=idac}
C {lab_pin.sym} -340 200 0 0 {name=l6 sig_type=std_logic lab=idac}
C {iopin.sym} -400 240 0 0 {name=p7 lab=iref}
C {lab_pin.sym} -340 240 0 0 {name=l7 sig_type=std_logic lab=iref}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vbb}
C {lab_pin.sym} -340 280 0 0 {name=l8 sig_type=std_logic lab=vbb}
C {opin.sym} -400 320 0 0 {name=p9 lab=nbias}
C {lab_pin.sym} -340 320 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {opin.sym} -400 360 0 0 {name=p10 lab=ncas}
C {lab_pin.sym} -340 360 0 0 {name=l10 sig_type=std_logic lab=ncas}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vcc}
C {lab_pin.sym} -340 400 0 0 {name=l11 sig_type=std_logic lab=vcc}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vddl}
C {lab_pin.sym} -340 440 0 0 {name=l12 sig_type=std_logic lab=vddl}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
C {lab_pin.sym} -340 480 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mr w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l14 sig_type=std_logic lab=rd}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 20 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l17 sig_type=std_logic lab=vss}
T {reference, two 10 uA units} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=Mrc w=4u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l18 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 280 0 0 0 {name=l19 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 320 30 0 0 {name=l20 sig_type=std_logic lab=rd}
C {lab_pin.sym} 320 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {cascode, sets the same VDS as every sink} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rf w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l22 sig_type=std_logic lab=iptat}
C {lab_pin.sym} 600 30 0 0 {name=l23 sig_type=std_logic lab=nbias}
T {5 kohm, isolates the diode from gate kicks} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Cf model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 900 30 0 0 {name=l25 sig_type=std_logic lab=vss}
T {0.6 pF, nbias filter} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=Mp w=2u l=2u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l26 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1180 0 0 0 {name=l27 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 30 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l29 sig_type=std_logic lab=vss}
T {five units, 50 uA into the pmos mirror} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=Pd w=40u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l30 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1480 0 0 0 {name=l31 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1520 -30 0 0 {name=l32 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1520 0 0 0 {name=l33 sig_type=std_logic lab=vcc}
T {wide for low VSG, iref headroom at 2.375 V} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=Pi w=6u l=1u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l34 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1780 0 0 0 {name=l35 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1820 -30 0 0 {name=l36 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1820 0 0 0 {name=l37 sig_type=std_logic lab=vcc}
T {0.75 x, 40 uA at tt, the PTAT part of the replica current} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=Pc w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l38 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 2080 0 0 0 {name=l39 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2120 -30 0 0 {name=l40 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2120 0 0 0 {name=l41 sig_type=std_logic lab=vcc}
T {10 uA into the cascode bias diode} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=Mc w=0.8u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l42 sig_type=std_logic lab=ncas}
C {lab_pin.sym} -20 200 0 0 {name=l43 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 20 230 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l45 sig_type=std_logic lab=vss}
T {weak diode, sinks keep 0.6 V compliance at slow_hot} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=Cc model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l46 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 300 230 0 0 {name=l47 sig_type=std_logic lab=vss}
T {0.15 pF, ncas filter} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M0 w=1.05u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l48 sig_type=std_logic lab=d0}
C {lab_pin.sym} 580 200 0 0 {name=l49 sig_type=std_logic lab=nlsb}
C {lab_pin.sym} 620 230 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l51 sig_type=std_logic lab=vss}
T {1 x I_LSB, never switched} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=M0c w=1.05u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l52 sig_type=std_logic lab=x0}
C {lab_pin.sym} 880 200 0 0 {name=l53 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 920 230 0 0 {name=l54 sig_type=std_logic lab=d0}
C {lab_pin.sym} 920 200 0 0 {name=l55 sig_type=std_logic lab=vss}
T {cascode} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=S0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l56 sig_type=std_logic lab=idac}
C {lab_pin.sym} 1180 200 0 0 {name=l57 sig_type=std_logic lab=gon0}
C {lab_pin.sym} 1220 170 0 0 {name=l58 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1220 200 0 0 {name=l59 sig_type=std_logic lab=vbb}
T {steers the bit into idac, small for low charge injection} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=D0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l60 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1480 200 0 0 {name=l61 sig_type=std_logic lab=goff0}
C {lab_pin.sym} 1520 170 0 0 {name=l62 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1520 200 0 0 {name=l63 sig_type=std_logic lab=vbb}
T {dumps the bit into vbb, so the helper current stays constant} 1540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=In0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l64 sig_type=std_logic lab=gon0}
C {lab_pin.sym} 1780 200 0 0 {name=l65 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1820 230 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=Ip0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l68 sig_type=std_logic lab=gon0}
C {lab_pin.sym} 2080 200 0 0 {name=l69 sig_type=std_logic lab=code0}
C {lab_pin.sym} 2120 170 0 0 {name=l70 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 2120 200 0 0 {name=l71 sig_type=std_logic lab=vddl}
T {fast inverters, every bit steers at the same instant} 2140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Jn0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l72 sig_type=std_logic lab=goff0}
C {lab_pin.sym} -20 400 0 0 {name=l73 sig_type=std_logic lab=gon0}
C {lab_pin.sym} 20 430 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=Jp0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l76 sig_type=std_logic lab=goff0}
C {lab_pin.sym} 280 400 0 0 {name=l77 sig_type=std_logic lab=gon0}
C {lab_pin.sym} 320 370 0 0 {name=l78 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 320 400 0 0 {name=l79 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=M1 w=1.05u l=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l80 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 400 0 0 {name=l81 sig_type=std_logic lab=nlsb}
C {lab_pin.sym} 620 430 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l83 sig_type=std_logic lab=vss}
T {2 x I_LSB, never switched} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=M1c w=1.05u l=0.5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l84 sig_type=std_logic lab=x1}
C {lab_pin.sym} 880 400 0 0 {name=l85 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 920 430 0 0 {name=l86 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 400 0 0 {name=l87 sig_type=std_logic lab=vss}
T {cascode} 940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=S1 w=0.5u l=0.13u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l88 sig_type=std_logic lab=idac}
C {lab_pin.sym} 1180 400 0 0 {name=l89 sig_type=std_logic lab=gon1}
C {lab_pin.sym} 1220 370 0 0 {name=l90 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1220 400 0 0 {name=l91 sig_type=std_logic lab=vbb}
T {steers the bit into idac, small for low charge injection} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=D1 w=0.5u l=0.13u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l92 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1480 400 0 0 {name=l93 sig_type=std_logic lab=goff1}
C {lab_pin.sym} 1520 370 0 0 {name=l94 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1520 400 0 0 {name=l95 sig_type=std_logic lab=vbb}
T {dumps the bit into vbb, so the helper current stays constant} 1540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=In1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l96 sig_type=std_logic lab=gon1}
C {lab_pin.sym} 1780 400 0 0 {name=l97 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1820 430 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=Ip1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=l100 sig_type=std_logic lab=gon1}
C {lab_pin.sym} 2080 400 0 0 {name=l101 sig_type=std_logic lab=code1}
C {lab_pin.sym} 2120 370 0 0 {name=l102 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 2120 400 0 0 {name=l103 sig_type=std_logic lab=vddl}
T {fast inverters, every bit steers at the same instant} 2140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Jn1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l104 sig_type=std_logic lab=goff1}
C {lab_pin.sym} -20 600 0 0 {name=l105 sig_type=std_logic lab=gon1}
C {lab_pin.sym} 20 630 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=Jp1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l108 sig_type=std_logic lab=goff1}
C {lab_pin.sym} 280 600 0 0 {name=l109 sig_type=std_logic lab=gon1}
C {lab_pin.sym} 320 570 0 0 {name=l110 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 320 600 0 0 {name=l111 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=M2 w=1.05u l=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l112 sig_type=std_logic lab=d2}
C {lab_pin.sym} 580 600 0 0 {name=l113 sig_type=std_logic lab=nlsb}
C {lab_pin.sym} 620 630 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l115 sig_type=std_logic lab=vss}
T {4 x I_LSB, never switched} 640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=M2c w=1.05u l=0.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l116 sig_type=std_logic lab=x2}
C {lab_pin.sym} 880 600 0 0 {name=l117 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 920 630 0 0 {name=l118 sig_type=std_logic lab=d2}
C {lab_pin.sym} 920 600 0 0 {name=l119 sig_type=std_logic lab=vss}
T {cascode} 940 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=S2 w=0.5u l=0.13u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l120 sig_type=std_logic lab=idac}
C {lab_pin.sym} 1180 600 0 0 {name=l121 sig_type=std_logic lab=gon2}
C {lab_pin.sym} 1220 570 0 0 {name=l122 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1220 600 0 0 {name=l123 sig_type=std_logic lab=vbb}
T {steers the bit into idac, small for low charge injection} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=D2 w=0.5u l=0.13u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l124 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1480 600 0 0 {name=l125 sig_type=std_logic lab=goff2}
C {lab_pin.sym} 1520 570 0 0 {name=l126 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1520 600 0 0 {name=l127 sig_type=std_logic lab=vbb}
T {dumps the bit into vbb, so the helper current stays constant} 1540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=In2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l128 sig_type=std_logic lab=gon2}
C {lab_pin.sym} 1780 600 0 0 {name=l129 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1820 630 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l131 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=Ip2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l132 sig_type=std_logic lab=gon2}
C {lab_pin.sym} 2080 600 0 0 {name=l133 sig_type=std_logic lab=code2}
C {lab_pin.sym} 2120 570 0 0 {name=l134 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 2120 600 0 0 {name=l135 sig_type=std_logic lab=vddl}
T {fast inverters, every bit steers at the same instant} 2140 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Jn2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l136 sig_type=std_logic lab=goff2}
C {lab_pin.sym} -20 800 0 0 {name=l137 sig_type=std_logic lab=gon2}
C {lab_pin.sym} 20 830 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l139 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=Jp2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 0 {name=l140 sig_type=std_logic lab=goff2}
C {lab_pin.sym} 280 800 0 0 {name=l141 sig_type=std_logic lab=gon2}
C {lab_pin.sym} 320 770 0 0 {name=l142 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 320 800 0 0 {name=l143 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=M3 w=1.05u l=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l144 sig_type=std_logic lab=d3}
C {lab_pin.sym} 580 800 0 0 {name=l145 sig_type=std_logic lab=nlsb}
C {lab_pin.sym} 620 830 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l147 sig_type=std_logic lab=vss}
T {8 x I_LSB, never switched} 640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 800 0 0 {name=M3c w=1.05u l=0.5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l148 sig_type=std_logic lab=x3}
C {lab_pin.sym} 880 800 0 0 {name=l149 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 920 830 0 0 {name=l150 sig_type=std_logic lab=d3}
C {lab_pin.sym} 920 800 0 0 {name=l151 sig_type=std_logic lab=vss}
T {cascode} 940 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=S3 w=0.5u l=0.13u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l152 sig_type=std_logic lab=idac}
C {lab_pin.sym} 1180 800 0 0 {name=l153 sig_type=std_logic lab=gon3}
C {lab_pin.sym} 1220 770 0 0 {name=l154 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1220 800 0 0 {name=l155 sig_type=std_logic lab=vbb}
T {steers the bit into idac, small for low charge injection} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=D3 w=0.5u l=0.13u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 0 {name=l156 sig_type=std_logic lab=vbb}
C {lab_pin.sym} 1480 800 0 0 {name=l157 sig_type=std_logic lab=goff3}
C {lab_pin.sym} 1520 770 0 0 {name=l158 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1520 800 0 0 {name=l159 sig_type=std_logic lab=vbb}
T {dumps the bit into vbb, so the helper current stays constant} 1540 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=In3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l160 sig_type=std_logic lab=gon3}
C {lab_pin.sym} 1780 800 0 0 {name=l161 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1820 830 0 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l163 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=Ip3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 830 0 0 {name=l164 sig_type=std_logic lab=gon3}
C {lab_pin.sym} 2080 800 0 0 {name=l165 sig_type=std_logic lab=code3}
C {lab_pin.sym} 2120 770 0 0 {name=l166 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 2120 800 0 0 {name=l167 sig_type=std_logic lab=vddl}
T {fast inverters, every bit steers at the same instant} 2140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Jn3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l168 sig_type=std_logic lab=goff3}
C {lab_pin.sym} -20 1000 0 0 {name=l169 sig_type=std_logic lab=gon3}
C {lab_pin.sym} 20 1030 0 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l171 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=Jp3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l172 sig_type=std_logic lab=goff3}
C {lab_pin.sym} 280 1000 0 0 {name=l173 sig_type=std_logic lab=gon3}
C {lab_pin.sym} 320 970 0 0 {name=l174 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 320 1000 0 0 {name=l175 sig_type=std_logic lab=vddl}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=Qa model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1170 0 0 {name=l200 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 1200 0 0 {name=l201 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 1230 0 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l203 sig_type=std_logic lab=vss}
T {LSB reference: Qa and the seven Qb take equal currents,} 40 1240 0 0 0.2 0.2 {}
T {so ne sits VT ln 7 above vss and Rx carries a current that goes as T over rppd} 40 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1200 0 0 {name=Qb[1:7] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1170 0 0 {name=l204 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 1200 0 0 {name=l205 sig_type=std_logic lab=na}
C {lab_pin.sym} 320 1230 0 0 {name=l206 sig_type=std_logic lab=ne}
C {lab_pin.sym} 320 1200 0 0 {name=l207 sig_type=std_logic lab=vss}
T {seven separate devices, so the area ratio is 7 whatever the mismatch draw} 340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=Rx[1:12] w=2u l=1.74u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l236 sig_type=std_logic lab=ne,rx[1..11]}
C {lab_pin.sym} 0 1430 0 0 {name=l237 sig_type=std_logic lab=rx[1..11],vss}
T {Rx: twelve segments drawn as Rsh of the bias mirror, so the vbb step, I_LSB Rsh, is about VT ln 7 / 36 whatever rppd and its temperature do} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=Pb w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l260 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 1600 0 0 {name=l261 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 1570 0 0 {name=l262 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 1600 0 0 {name=l263 sig_type=std_logic lab=vcc}
T {long, so VDS differences move the ratio little} 40 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1600 0 0 {name=Pa w=8u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1630 0 0 {name=l264 sig_type=std_logic lab=na}
C {lab_pin.sym} 280 1600 0 0 {name=l265 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 1570 0 0 {name=l266 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 320 1600 0 0 {name=l267 sig_type=std_logic lab=vcc}
T {gives Qa the current of the Qb} 340 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1600 0 0 {name=Pn w=8.1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1630 0 0 {name=l268 sig_type=std_logic lab=ng}
C {lab_pin.sym} 580 1600 0 0 {name=l269 sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 1570 0 0 {name=l270 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 1600 0 0 {name=l271 sig_type=std_logic lab=vcc}
T {copy into the unit diode, 1.25% wider to centre the trim rows over corners and crossings} 640 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1600 0 0 {name=Mn w=1.05u l=2u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l276 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1180 1600 0 0 {name=l277 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1220 1630 0 0 {name=l278 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l279 sig_type=std_logic lab=vss}
T {three units: I_LSB is a third of the core current} 1240 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1600 0 0 {name=Mnc w=1.05u l=0.5u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l280 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1480 1600 0 0 {name=l281 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1520 1630 0 0 {name=l282 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1520 1600 0 0 {name=l283 sig_type=std_logic lab=vss}
T {cascode, the same VDS as every sink} 1540 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1600 0 0 {name=Rf2 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1570 0 0 {name=l284 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1800 1630 0 0 {name=l285 sig_type=std_logic lab=nlsb}
T {5 kohm, isolates the diode from gate kicks} 1840 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1600 0 0 {name=Cf2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 0 {name=l286 sig_type=std_logic lab=nlsb}
C {lab_pin.sym} 2100 1630 0 0 {name=l287 sig_type=std_logic lab=vss}
T {0.6 pF, nlsb filter} 2140 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=Pst w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l300 sig_type=std_logic lab=st}
C {lab_pin.sym} -20 1800 0 0 {name=l301 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 1770 0 0 {name=l302 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 1800 0 0 {name=l303 sig_type=std_logic lab=vcc}
T {start-up: about 1.25 uA, a 1/40 copy of the PTAT mirror, pulls st up while the core is off} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1800 0 0 {name=Mst w=1.05u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 0 {name=l304 sig_type=std_logic lab=st}
C {lab_pin.sym} 280 1800 0 0 {name=l305 sig_type=std_logic lab=nlsb}
C {lab_pin.sym} 320 1830 0 0 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1800 0 0 {name=l307 sig_type=std_logic lab=vss}
T {one unit, about 5 uA once the core runs, holds st near vss} 340 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1800 0 0 {name=Ms w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l308 sig_type=std_logic lab=nb}
C {lab_pin.sym} 580 1800 0 0 {name=l309 sig_type=std_logic lab=st}
C {lab_pin.sym} 620 1830 0 0 {name=l310 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1800 0 0 {name=l311 sig_type=std_logic lab=vss}
T {pulls the pmos gates down until the core runs, then is off} 640 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=Mq w=1.05u l=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l312 sig_type=std_logic lab=dq}
C {lab_pin.sym} -20 2000 0 0 {name=l313 sig_type=std_logic lab=nlsb}
C {lab_pin.sym} 20 2030 0 0 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l315 sig_type=std_logic lab=vss}
T {eight units of the reference, never switched} 40 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2000 0 0 {name=Mqc w=1.05u l=0.5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1970 0 0 {name=l316 sig_type=std_logic lab=pq}
C {lab_pin.sym} 280 2000 0 0 {name=l317 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 320 2030 0 0 {name=l318 sig_type=std_logic lab=dq}
C {lab_pin.sym} 320 2000 0 0 {name=l319 sig_type=std_logic lab=vss}
T {cascode} 340 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2000 0 0 {name=Pq w=8u l=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2030 0 0 {name=l320 sig_type=std_logic lab=pq}
C {lab_pin.sym} 580 2000 0 0 {name=l321 sig_type=std_logic lab=pq}
C {lab_pin.sym} 620 1970 0 0 {name=l322 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 2000 0 0 {name=l323 sig_type=std_logic lab=vcc}
T {diode of the copy, fed from nlsb: ten copies hung on nb slowed the reference's settling past 300 ns, where the gain before trim is read} 640 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2000 0 0 {name=Pr w=8u l=1u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2030 0 0 {name=l324 sig_type=std_logic lab=iref}
C {lab_pin.sym} 880 2000 0 0 {name=l325 sig_type=std_logic lab=pq}
C {lab_pin.sym} 920 1970 0 0 {name=l326 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 920 2000 0 0 {name=l327 sig_type=std_logic lab=vcc}
T {4 x, 0.17 mA of the 0.22 mA replica current at tt. It goes as T over rppd, so the cells' current falls where rppd, and with it R_TC and the gain, rises} 940 2040 0 0 0.2 0.2 {}
