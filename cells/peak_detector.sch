v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 60 0 0 {name=p2 lab=out}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vcc}
C {iopin.sym} -400 180 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=36.46u
l=36.46u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=b}
T {2 pF, 0.9 of the signal reaches the bases. 20 ns with the divider, so the bases recover from the wake step in about 100 ns} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=R1
w=4.000u
l=170.927u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 240 -30 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 240 30 0 0 {name=l4 sig_type=std_logic lab=b}
T {bases at 0.90 vcc} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=R2
w=2.000u
l=771.268u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 480 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {10 kohm Thevenin, large area for matching} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=Q[1:16]
model="npn13G2 selft=0"
spiceprefix=X
Nx=1}
C {lab_pin.sym} 740 -30 0 0 {name=l7 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 700 0 0 0 {name=l8 sig_type=std_logic lab=b}
C {lab_pin.sym} 740 30 0 0 {name=l9 sig_type=std_logic lab=hold}
C {lab_pin.sym} 740 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {followers, separate instances average VBE} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C2
model=cap_cmim
w=36.46u
l=36.46u
m=1
spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l11 sig_type=std_logic lab=hold}
C {lab_pin.sym} 960 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2 pF hold, 5 mV ripple} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R3
w=1.000u
l=618.806u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1200 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {10 uA discharge, resistor for matching} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R4
w=2.000u
l=24.419u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l15 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1440 30 0 0 {name=l16 sig_type=std_logic lab=out}
T {50 MHz filter} 1400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=C3
model=cap_cmim
w=25.77u
l=25.77u
m=1
spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 1680 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {filter capacitor} 1640 50 0 0 0.2 0.2 {}
