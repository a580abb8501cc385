* four-cell distributed gain array with its base and collector lines

* interstage coil, leads from the core's pins included
.param l_m=100p

.subckt gain_array in out vbb iref idac nbias ncas vcas vsw vcc vss vq

* base line, 240 pH sections over about 75 fF of tap
* The lines sit above the 50 ohm terminations on purpose. rppd rises 10% at the slow
* corners while the taps' capacitance grows, so terminations matched at tt tilt the
* gain down 1.5 dB at 18 GHz there and up at the fast corners. With 240 pH in place
* of 172 pH the two tilts are about equal and opposite.
XLB0 in b1 coil l=120p
XLB1 b1 b2 coil l=240p
XLB2 b2 b3 coil l=240p
XLB3 b3 b4 coil l=240p
XLB4 b4 bt coil l=120p
* far-end base termination, returned to its own bypass and fed from vbb through 30 ohm
XRTB bt vt vss rppd w=10e-6 l=1.65e-6 m=1 b=0

* termination return, 200 pF of thin-oxide gate at eight times the density of cap_cmim,
* within 8 ohm of ground from 0.1 GHz up. Behind 30 ohm the bias loop sees a resistor.
* Behind 20 ohm the code step overshot 9.9% at slow_cold.
XRISO vt vbb vss rppd w=10e-6 l=0.885e-6 m=1 b=0
XCT vss vt vss vss sg13_lv_nmos w=100u l=10u ng=10 m=16 as=34p ad=34p ps=212u pd=212u

* collector line, padded in each cell to the base line's delay
* reverse termination carries the whole array current, so it is wide
XRTC vcc ct vss rppd w=20e-6 l=3.6e-6 m=1 b=0
XLC0 ct c1 coil l=120p
XLC1 c1 c2 coil l=240p
XLC2 c2 c3 coil l=240p
XLC3 c3 c4 coil l=240p
XLC4 c4 out coil l=120p

* drawn core: four cells and the bias mirror
XCORE b1 b2 b3 b4 c1 c2 c3 c4 m1a m2a m3a m4a m1b m2b m3b m4b
+ vbb iref idac nbias ncas vcas vsw vcc vss vq gain_core

* interstage coils of the bandwidth-enhanced cascode
XLM1 m1a m1b coil l={l_m}
XLM2 m2a m2b coil l={l_m}
XLM3 m3a m3b coil l={l_m}
XLM4 m4a m4b coil l={l_m}

* interstage damping in rsil, 21 ohm at fast_cold where the coil peaks with the
* cascode node, 30 ohm at tt and 38 ohm at slow_hot
XRM1 m1a m1b vss rsil w=1e-6 l=3e-6 m=1 b=0
XRM2 m2a m2b vss rsil w=1e-6 l=3e-6 m=1 b=0
XRM3 m3a m3b vss rsil w=1e-6 l=3e-6 m=1 b=0
XRM4 m4a m4b vss rsil w=1e-6 l=3e-6 m=1 b=0
.ends gain_array
