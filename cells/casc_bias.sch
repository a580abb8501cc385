v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=vcas}
C {lab_pin.sym} -340 0 0 0 {name=l1 sig_type=std_logic lab=vcas}
C {opin.sym} -400 40 0 0 {name=p2 lab=voff}
C {lab_pin.sym} -340 40 0 0 {name=l2 sig_type=std_logic lab=voff}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vcc}
C {lab_pin.sym} -340 80 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {lab_pin.sym} -340 120 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2u l=10.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l5 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 30 0 0 {name=l6 sig_type=std_logic lab=vcas}
T {1.4 kohm, vcas at 0.72 vcc} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R2 w=2u l=4.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l7 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 300 30 0 0 {name=l8 sig_type=std_logic lab=voff}
T {0.66 kohm, voff 0.33 V below vcas at 2.5 V} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3 w=2u l=22.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=voff}
C {lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {2.94 kohm, 0.5 mA in the divider} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l11 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 900 30 0 0 {name=l12 sig_type=std_logic lab=vcc}
T {5 pF to vcc, so vcas follows a supply ramp instead of lagging it} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=voff}
C {lab_pin.sym} 1200 30 0 0 {name=l14 sig_type=std_logic lab=vcc}
T {5 pF to vcc, likewise} 1240 40 0 0 0.2 0.2 {}
