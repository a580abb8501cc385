.subckt sense_path in out clk cmp vcc vddl vss nbias ncas sense_on
xnet in out sin sout vss sense_network
xai sin aip ain vcc vss en sense_amp
xao sout aop aon vcc vss en sense_amp
xdip aip dip vcc vss peak_detector
xdin ain din vcc vss peak_detector
xdop aop dop vcc vss peak_detector
xdon aon don vcc vss peak_detector
xpre dop dip don din lp ln vcc vss nbias ncas preamp
xlat lp ln clk_latch cmp vddl vss strongarm

* sleep: the sense amplifiers' tail switches, driven at vcc, and the latch clock
* stopped low between edges
xen sense_on en vcc vddl vss sense_enable
xgate clk_latch clk sense_on vddl vss sg13g2_lgcp_1

* estimated wire loads
xw1 sin vss cparasitic C=10f
xw2 sout vss cparasitic C=10f
xw3 aip vss cparasitic C=8f
xw4 ain vss cparasitic C=8f
xw5 aop vss cparasitic C=8f
xw6 aon vss cparasitic C=8f
xw7 lp vss cparasitic C=5f
xw8 ln vss cparasitic C=5f
.ends
