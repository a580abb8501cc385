v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {kinline_amp.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -140 -60 0 0 {name=l1 lab=in}
C {lab_pin.sym} 140 -60 0 1 {name=l2 lab=out}
C {lab_pin.sym} -40 -100 1 1 {name=l3 lab=vcc}
C {lab_pin.sym} 40 -100 1 1 {name=l4 lab=vddl}
C {lab_pin.sym} 0 100 3 1 {name=l5 lab=gnd}
C {lab_pin.sym} -140 -30 0 0 {name=l6 lab=iptat}
C {lab_pin.sym} -140 10 0 0 {name=l7 lab=clk}
C {lab_pin.sym} -140 30 0 0 {name=l8 lab=rst_n}
C {lab_pin.sym} -140 50 0 0 {name=l9 lab=range_lo}
C {lab_pin.sym} 140 10 0 1 {name=l10 lab=done}
C {lab_pin.sym} 140 30 0 1 {name=l11 lab=code[3:0]}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -30 0 0 {name=p2 lab=iptat}
C {ipin.sym} -300 10 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 30 0 0 {name=p4 lab=rst_n}
C {ipin.sym} -300 50 0 0 {name=p5 lab=range_lo}
C {opin.sym} 300 -60 0 0 {name=p6 lab=out}
C {opin.sym} 300 10 0 0 {name=p7 lab=done}
C {opin.sym} 300 30 0 0 {name=p8 lab=code[3:0]}
C {iopin.sym} -300 -140 0 0 {name=p9 lab=vcc}
C {iopin.sym} -300 -120 0 0 {name=p10 lab=vddl}
C {iopin.sym} -300 140 0 0 {name=p11 lab=gnd}
