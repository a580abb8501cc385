v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=lm_a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=base}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=e1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {common emitter, Nx=8 halves re, so x and the trim steps vary less over corners} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 120 0 0 {name=RE w=69e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=e1}
C {lab_pin.sym} 20 150 0 0 {name=l6 lab=vss}
T {2.9 ohm: x = gm (Re + re) near 0.3 at the mid code} 40 110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -330 0 0 {name=l7 lab=coll}
C {lab_pin.sym} -20 -300 0 0 {name=l8 lab=b2}
C {lab_pin.sym} 20 -270 0 0 {name=l9 lab=lm_b}
C {lab_pin.sym} 20 -300 0 0 {name=l10 lab=vss}
T {cascode to the line, two instances of Nx=2} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -300 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 220 -330 0 0 {name=l11 lab=coll}
C {lab_pin.sym} 180 -300 0 0 {name=l12 lab=b2}
C {lab_pin.sym} 220 -270 0 0 {name=l13 lab=lm_b}
C {lab_pin.sym} 220 -300 0 0 {name=l14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 -300 0 0 {name=Q3A model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 520 -330 0 0 {name=l15 lab=c3}
C {lab_pin.sym} 480 -300 0 0 {name=l16 lab=b3}
C {lab_pin.sym} 520 -270 0 0 {name=l17 lab=lm_b}
C {lab_pin.sym} 520 -300 0 0 {name=l18 lab=vss}
T {steering pair, same area as Q2, so the low range diverts half} 560 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 -300 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 720 -330 0 0 {name=l19 lab=c3}
C {lab_pin.sym} 680 -300 0 0 {name=l20 lab=b3}
C {lab_pin.sym} 720 -270 0 0 {name=l21 lab=lm_b}
C {lab_pin.sym} 720 -300 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} -200 -450 0 0 {name=RB2 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -480 0 0 {name=l23 lab=vcas}
C {lab_pin.sym} -200 -420 0 0 {name=l24 lab=b2}
T {base stopper, 165 ohm} -180 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -450 0 0 {name=CB2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -480 0 0 {name=l25 lab=b2}
C {lab_pin.sym} -100 -420 0 0 {name=l26 lab=vss}
T {local base bypass, 1 pF} -80 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -450 0 0 {name=RB3 w=1e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -480 0 0 {name=l27 lab=vsw}
C {lab_pin.sym} 400 -420 0 0 {name=l28 lab=b3}
T {base stopper, 165 ohm} 420 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -450 0 0 {name=CB3 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -480 0 0 {name=l29 lab=b3}
C {lab_pin.sym} 500 -420 0 0 {name=l30 lab=vss}
T {local base bypass, 1 pF} 520 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -450 0 0 {name=RC3 w=2e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -480 0 0 {name=l31 lab=vq}
C {lab_pin.sym} 900 -420 0 0 {name=l32 lab=c3}
T {300 ohm keeps Q3 V_CE near 1.4 V in the low range. vq is vcc in the low range and 0.85 vcc in the high range, which holds Q3 under 1.6 V while it is off} 920 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -550 0 0 {name=CPAD model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -580 0 0 {name=l33 lab=coll}
C {lab_pin.sym} 300 -520 0 0 {name=l34 lab=vss}
T {collector padding, 49 fF, matches the tap delay to the base line} 320 -560 0 0 0.2 0.2 {}
C {iopin.sym} -600 -600 0 0 {name=p0 lab=base}
C {iopin.sym} -600 -570 0 0 {name=p1 lab=coll}
C {iopin.sym} -600 -540 0 0 {name=p2 lab=lm_a}
C {iopin.sym} -600 -510 0 0 {name=p3 lab=lm_b}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=vcas}
C {iopin.sym} -600 -450 0 0 {name=p5 lab=vsw}
C {iopin.sym} -600 -420 0 0 {name=p6 lab=vq}
C {iopin.sym} -600 -390 0 0 {name=p7 lab=vss}
