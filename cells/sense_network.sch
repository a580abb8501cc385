v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=in}
C {iopin.sym} -400 60 0 0 {name=p2 lab=out}
C {opin.sym} -400 120 0 0 {name=p3 lab=sin}
C {opin.sym} -400 180 0 0 {name=p4 lab=sout}
C {iopin.sym} -400 240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=4.000u
l=6.269u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=sin}
T {R_top || R_bot seen from the pin} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R2
w=4.000u
l=19.575u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 240 -30 0 0 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 240 30 0 0 {name=l4 sig_type=std_logic lab=top}
T {trimmed for the coupling loss at 1 GHz} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C1
model=cap_cmim
w=18.20u
l=18.20u
m=1
spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} 480 30 0 0 {name=l6 sig_type=std_logic lab=sout}
T {out steps decay in 1 ns} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R3
w=4.000u
l=9.483u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l7 sig_type=std_logic lab=sout}
C {lab_pin.sym} 720 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1/3.162 with R2} 680 50 0 0 0.2 0.2 {}
