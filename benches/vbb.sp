vbb code-step response of the bias loop with the gain array as its load
.include netlist/coil.spice
.include netlist/gain_array.spice
.include netlist/bias.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and ptat reference
Vcc vcc 0 pwl(0 0 100n {vdd})
Vl vddl 0 pwl(0 0 100n {vddl})
* the ptat source loses its current within 0.2 V of vcc, as a real one does
Bpt vcc iptat I=20u*(temper+273.15)/300.15*min(max((v(vcc)-v(iptat))/0.2, 0), 1)

* code 0111, then 1000 at 0.45 us and 0100 at 0.675 us, through kit buffers
Vb0 b0 0 pwl(0 0 100n {vddl} 0.45u {vddl} 0.4501u 0)
Vb1 b1 0 pwl(0 0 100n {vddl} 0.45u {vddl} 0.4501u 0)
Vb2 b2 0 pwl(0 0 100n {vddl} 0.45u {vddl} 0.4501u 0 0.675u 0 0.6751u {vddl})
Vb3 b3 0 pwl(0 0 0.45u 0 0.4501u {vddl} 0.675u {vddl} 0.6751u 0)
Vr rs 0 0
Rb0 b0 a0 50
Rb1 b1 a1 50
Rb2 b2 a2 50
Rb3 b3 a3 50
Rr rs ar 50
XU0 code0 a0 vddl 0 sg13g2_buf_2
XU1 code1 a1 vddl 0 sg13g2_buf_2
XU2 code2 a2 vddl 0 sg13g2_buf_2
XU3 code3 a3 vddl 0 sg13g2_buf_2
XUR range_sel ar vddl 0 sg13g2_buf_2

* bias and its load
XBIAS iptat code0 code1 code2 code3 range_sel iref idac vbb vcas vsw nbias ncas vcc vddl 0 vq bias
XARR in out vbb iref idac nbias ncas vcas vsw vcc 0 vq gain_array

* 50 ohm source and load, ac-coupled
Cin in src 100p
Rsrc src 0 50
Cout out load 100p
Rload load 0 50

.control
set num_threads=1
option method=gear reltol=1e-4
* steps of at most 100 ps: the truncation error control resolves the code
* step's edges, and steps held at 20 ps gave the same overshoot within 0.03%
* and settling within 0.01 ns at the four corners
tran 20p 0.9u 0 100p

* bias device stress after the supplies are valid
let vce_rep = v(xarr.xcore.xmir_rc) - v(xarr.xcore.xmir_re)
let vce_hlp = v(xarr.xcore.xmir_hc) - v(vbb)
let vbc_rep = v(idac) - v(xarr.xcore.xmir_rc)
let vbc_hlp = v(iref) - v(xarr.xcore.xmir_hc)
meas tran vce_rep_max max vce_rep from=300n to=0.9u
meas tran vce_hlp_max max vce_hlp from=300n to=0.9u
meas tran vbc_rep_max max vbc_rep from=300n to=0.9u
meas tran vbc_hlp_max max vbc_hlp from=300n to=0.9u
let vce_max_v = max(vce_rep_max, vce_hlp_max)
let vbc_max_v = max(vbc_rep_max, vbc_hlp_max)
meas tran x0_min min v(xbias.xdac.x0) from=300n to=0.9u
meas tran x3_min min v(xbias.xdac.x3) from=300n to=0.9u
let dac_x_min_v = min(x0_min, x3_min)

* settled levels
meas tran v7 avg v(vbb) from=0.4u to=0.45u
meas tran v8 avg v(vbb) from=0.625u to=0.675u
meas tran v4 avg v(vbb) from=0.85u to=0.9u
meas tran p7 avg v(in) from=0.4u to=0.45u
meas tran p8 avg v(in) from=0.625u to=0.675u
meas tran p4 avg v(in) from=0.85u to=0.9u
meas tran e8 avg v(xarr.xcore.x1_e1) from=0.625u to=0.675u
meas tran vcas_v avg v(vcas) from=0.625u to=0.675u
meas tran voff_v avg v(xbias.voff) from=0.625u to=0.675u
meas tran vsw_v avg v(vsw) from=0.625u to=0.675u

* overshoot of each step
meas tran vmax1 max v(vbb) from=0.45u to=0.675u
meas tran vmin2 min v(vbb) from=0.675u to=0.9u
let up = v8 - v7
let down = v8 - v4
let over_up = 100*(vmax1 - v8)/up
let over_down = 100*(v4 - vmin2)/down
let overshoot_pct = max(over_up, over_down)

* settling at the in pin, from the last crossing of the 10% band
let in_up = p8 - 0.1*(p8 - p7)
let in_down = p4 + 0.1*(p8 - p4)
meas tran t_up when v(in)=in_up cross=last from=0.45u to=0.675u
meas tran t_down when v(in)=in_down cross=last from=0.675u to=0.9u
let settle_up = (t_up - 0.45u)*1e9
let settle_down = (t_down - 0.675u)*1e9
let settle_ns = max(settle_up, settle_down)
let vbb_up = v8 - 0.1*up
let vbb_down = v4 + 0.1*down
meas tran u_up when v(vbb)=vbb_up cross=last from=0.45u to=0.675u
meas tran u_down when v(vbb)=vbb_down cross=last from=0.675u to=0.9u
let vbb_settle_ns = max((u_up - 0.45u)*1e9, (u_down - 0.675u)*1e9)

let vbb_v = v8
let lsb_mv = 1e3*(up + down)/5
* the emitter current of one q1 over its nominal 2.9 ohm re
let ic_q1_ma = 1e3*e8/2.90

echo "overshoot_pct = $&overshoot_pct"
echo "settle_ns = $&settle_ns"
echo "vbb_settle_ns = $&vbb_settle_ns"
echo "vbb_v = $&vbb_v"
echo "lsb_mv = $&lsb_mv"
echo "ic_q1_ma = $&ic_q1_ma"
echo "vce_max_v = $&vce_max_v"
echo "vbc_max_v = $&vbc_max_v"
echo "vcas_v = $&vcas_v"
echo "voff_v = $&voff_v"
echo "vsw_v = $&vsw_v"
echo "dac_x_min_v = $&dac_x_min_v"

* cpu time for the CI time table
shell python3 $ROOT/kinline/cputime.py --ngspice
.endc
.end
