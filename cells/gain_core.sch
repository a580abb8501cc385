v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=b1}
C {iopin.sym} -600 30 0 0 {name=p1 lab=b2}
C {iopin.sym} -600 60 0 0 {name=p2 lab=b3}
C {iopin.sym} -600 90 0 0 {name=p3 lab=b4}
C {iopin.sym} -600 120 0 0 {name=p4 lab=c1}
C {iopin.sym} -600 150 0 0 {name=p5 lab=c2}
C {iopin.sym} -600 180 0 0 {name=p6 lab=c3}
C {iopin.sym} -600 210 0 0 {name=p7 lab=c4}
C {iopin.sym} -600 240 0 0 {name=p8 lab=m1a}
C {iopin.sym} -600 270 0 0 {name=p9 lab=m2a}
C {iopin.sym} -600 300 0 0 {name=p10 lab=m3a}
C {iopin.sym} -600 330 0 0 {name=p11 lab=m4a}
C {iopin.sym} -600 360 0 0 {name=p12 lab=m1b}
C {iopin.sym} -600 390 0 0 {name=p13 lab=m2b}
C {iopin.sym} -600 420 0 0 {name=p14 lab=m3b}
C {iopin.sym} -600 450 0 0 {name=p15 lab=m4b}
C {iopin.sym} -600 480 0 0 {name=p16 lab=vbb}
C {iopin.sym} -600 510 0 0 {name=p17 lab=iref}
C {iopin.sym} -600 540 0 0 {name=p18 lab=idac}
C {iopin.sym} -600 570 0 0 {name=p19 lab=nbias}
C {iopin.sym} -600 600 0 0 {name=p20 lab=ncas}
C {iopin.sym} -600 630 0 0 {name=p21 lab=vcas}
C {iopin.sym} -600 660 0 0 {name=p22 lab=vsw}
C {iopin.sym} -600 690 0 0 {name=p23 lab=vcc}
C {iopin.sym} -600 720 0 0 {name=p24 lab=vss}
C {iopin.sym} -600 750 0 0 {name=p25 lab=vq}
C {gain_cell.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 0 0 0 {name=l10 lab=b1}
C {lab_pin.sym} -100 20 0 0 {name=l11 lab=c1}
C {lab_pin.sym} -100 40 0 0 {name=l12 lab=m1a}
C {lab_pin.sym} -100 60 0 0 {name=l13 lab=m1b}
C {lab_pin.sym} -100 80 0 0 {name=l14 lab=vcas}
C {lab_pin.sym} -100 100 0 0 {name=l15 lab=vsw}
C {lab_pin.sym} -100 120 0 0 {name=l16 lab=vq}
C {lab_pin.sym} -100 140 0 0 {name=l17 lab=vss}
C {gain_cell.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 300 0 0 0 {name=l20 lab=b2}
C {lab_pin.sym} 300 20 0 0 {name=l21 lab=c2}
C {lab_pin.sym} 300 40 0 0 {name=l22 lab=m2a}
C {lab_pin.sym} 300 60 0 0 {name=l23 lab=m2b}
C {lab_pin.sym} 300 80 0 0 {name=l24 lab=vcas}
C {lab_pin.sym} 300 100 0 0 {name=l25 lab=vsw}
C {lab_pin.sym} 300 120 0 0 {name=l26 lab=vq}
C {lab_pin.sym} 300 140 0 0 {name=l27 lab=vss}
C {gain_cell.sym} 800 0 0 0 {name=x3}
C {lab_pin.sym} 700 0 0 0 {name=l30 lab=b3}
C {lab_pin.sym} 700 20 0 0 {name=l31 lab=c3}
C {lab_pin.sym} 700 40 0 0 {name=l32 lab=m3a}
C {lab_pin.sym} 700 60 0 0 {name=l33 lab=m3b}
C {lab_pin.sym} 700 80 0 0 {name=l34 lab=vcas}
C {lab_pin.sym} 700 100 0 0 {name=l35 lab=vsw}
C {lab_pin.sym} 700 120 0 0 {name=l36 lab=vq}
C {lab_pin.sym} 700 140 0 0 {name=l37 lab=vss}
C {gain_cell.sym} 1200 0 0 0 {name=x4}
C {lab_pin.sym} 1100 0 0 0 {name=l40 lab=b4}
C {lab_pin.sym} 1100 20 0 0 {name=l41 lab=c4}
C {lab_pin.sym} 1100 40 0 0 {name=l42 lab=m4a}
C {lab_pin.sym} 1100 60 0 0 {name=l43 lab=m4b}
C {lab_pin.sym} 1100 80 0 0 {name=l44 lab=vcas}
C {lab_pin.sym} 1100 100 0 0 {name=l45 lab=vsw}
C {lab_pin.sym} 1100 120 0 0 {name=l46 lab=vq}
C {lab_pin.sym} 1100 140 0 0 {name=l47 lab=vss}
T {four cells at one pitch, each with its coil bay} 0 -60 0 0 0.2 0.2 {}
C {bias_mirror.sym} 0 300 0 0 {name=xmir}
C {lab_pin.sym} -100 300 0 0 {name=lm0 lab=iref}
C {lab_pin.sym} -100 320 0 0 {name=lm1 lab=idac}
C {lab_pin.sym} -100 340 0 0 {name=lm2 lab=vbb}
C {lab_pin.sym} -100 360 0 0 {name=lm3 lab=nbias}
C {lab_pin.sym} -100 380 0 0 {name=lm4 lab=ncas}
C {lab_pin.sym} -100 400 0 0 {name=lm5 lab=vcc}
C {lab_pin.sym} -100 420 0 0 {name=lm6 lab=vss}
T {replica in the Q1 row after the second cell} 0 260 0 0 0.2 0.2 {}
