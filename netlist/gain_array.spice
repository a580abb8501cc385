* four-cell distributed gain array with its base and collector lines

* interstage coil, leads from the core's pins included
.param l_m=100p

.subckt gain_array in out vbb iref idac nbias ncas vcas vsw vcc vss

* base line, 50 ohm with 69 fF a section
XLB0 in b1 coil l=86p
XLB1 b1 b2 coil l=172p
XLB2 b2 b3 coil l=172p
XLB3 b3 b4 coil l=172p
XLB4 b4 bt coil l=86p
* far-end base termination, AC ground through the vbb bypass
XRTB bt vbb vss rppd w=10e-6 l=1.65e-6 m=1 b=0

* collector line, padded in each cell to the base line's delay
* reverse termination carries the whole array current, so it is wide
XRTC vcc ct vss rppd w=20e-6 l=3.6e-6 m=1 b=0
XLC0 ct c1 coil l=86p
XLC1 c1 c2 coil l=172p
XLC2 c2 c3 coil l=172p
XLC3 c3 c4 coil l=172p
XLC4 c4 out coil l=86p

* drawn core: four cells and the bias mirror
XCORE b1 b2 b3 b4 c1 c2 c3 c4 m1a m2a m3a m4a m1b m2b m3b m4b
+ vbb iref idac nbias ncas vcas vsw vcc vss gain_core

* interstage coils of the bandwidth-enhanced cascode
XLM1 m1a m1b coil l={l_m}
XLM2 m2a m2b coil l={l_m}
XLM3 m3a m3b coil l={l_m}
XLM4 m4a m4b coil l={l_m}
.ends gain_array
