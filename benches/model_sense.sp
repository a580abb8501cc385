kinline-amp model parameters: load of the sense path on the in and out pins, 0.1 to 20 GHz, mid code
* run by kinline.model_bench in its run folder, beside the corner's header.spice and cells.spice
.include header.spice
.include cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/coil.spice
.include netlist/gain_array.spice
.include netlist/bias.spice
.include netlist/sense_path.spice

* supplies and ptat reference, as in the shared fixture
Vcc vcc 0 {vdd}
Vddl vddl 0 {vddl}
Bptat vcc iptat I=20u*(temper+273.15)/300.15*min(max((v(vcc)-v(iptat))/0.2, 0), 1)

* code 1000, clock stopped, sense path asleep as after done; the core sets vbb,
* its taps biased through 1 H
.param low_range=0
.nodeset v(vbb)=0.83 v(iref)=1.7
XBIAS iptat 0 0 0 vddl range_sel iref idac vbb vcas vsw nbias ncas vcc vddl 0 vq bias
Vrg range_sel 0 {low_range*vddl}
XCORE b1 b2 b3 b4 c1 c2 c3 c4 m1a m2a m3a m4a m1b m2b m3b m4b
+ vbb iref idac nbias ncas vcas vsw vcc 0 vq gain_core
XLM1 m1a m1b coil l={l_m}
XLM2 m2a m2b coil l={l_m}
XLM3 m3a m3b coil l={l_m}
XLM4 m4a m4b coil l={l_m}
Lb1 vbb b1 1
Lb2 vbb b2 1
Lb3 vbb b3 1
Lb4 vbb b4 1
Lc1 vcc c1 1
Lc2 vcc c2 1
Lc3 vcc c3 1
Lc4 vcc c4 1
Vclk clk 0 0
XSENSE pin pout clk cmp vcc vddl 0 nbias ncas 0 sense_path

* pins at their line's bias through 1 H, driven through 1 mF
Lin vbb pin 1
Lout vcc pout 1
Cin pin pdrive 1m
Cout pout podrive 1m
Vin pdrive 0 dc 0 ac 1
Vout podrive 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
if $?range = 0
  set range = 0
end
alterparam low_range = $range
reset
ac lin 200 0.1e9 20e9
let y_in = -i(vin)/v(pin)
let y_out = -i(vout)/v(pout)
wrdata sense_range{$range}.dat y_in y_out

* cpu time for the CI time table
shell python3 $ROOT/kinline/cputime.py --ngspice
.endc
.end
