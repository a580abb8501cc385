.subckt sense_path in out clk cmp vcc vddl vss nbias ncas
xnet in out sin sout vss sense_network
xai sin aip ain vcc vss sense_amp_in
xao sout aop aon vcc vss sense_amp
xdip aip dip vcc vss peak_detector
xdin ain din vcc vss peak_detector
xdop aop dop vcc vss peak_detector
xdon aon don vcc vss peak_detector
xpre dop dip don din lp ln vcc vss nbias ncas preamp
xlat lp ln clk cmp vddl vss strongarm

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
