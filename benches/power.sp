kinline-amp power, code 15, high range, clock running, tone on
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/coil.spice
.include netlist/gain_array.spice
.include netlist/bias.spice
.include netlist/sense_path.spice
.include netlist/kinline_amp.spice

* supplies and ptat reference
Vcc vcc 0 {vdd}
Vddl vddl 0 {vddl}
* the ptat source loses its current within 0.2 V of vcc, as a real one does
Bptat vcc iptat I=20u*(temper+273.15)/300.15*min(max((v(vcc)-v(iptat))/0.2, 0), 1)

* 50 mV peak at the matched in pin, 1 GHz, from 50 ohm
Vsrc src 0 dc 0 sin(0 0.1 1e9)
Rsrc src pin_src 50
Cin pin_src in 100p
Cout out pout 100p
Rload pout 0 50

* controller outputs held by bench sources through 1 kohm
Vc0 c0s 0 {vddl}
Vc1 c1s 0 {vddl}
Vc2 c2s 0 {vddl}
Vc3 c3s 0 {vddl}
Vrg rgs 0 0
Rc0 c0s ctl0 1k
Rc1 c1s ctl1 1k
Rc2 c2s ctl2 1k
Rc3 c3s ctl3 1k
Rrg rgs ctlr 1k
* 100 MHz clock with 50 ps edges through 50 ohm
Vclk clks 0 pulse(0 {vddl} 1n 50p 50p 4.95n 10n)
Rclk clks clk 50

XDUT in out vcc vddl 0 iptat clk cmp ctl0 ctl1 ctl2 ctl3 ctlr kinline_amp


.control
set num_threads=1
let vlogic = @vddl[dc]
let vanalog = @vcc[dc]
save vcc#branch vddl#branch
tran 20p 150n 0 50p
meas tran icc avg vcc#branch from=100n to=150n
meas tran iddl avg vddl#branch from=100n to=150n
let total = -(icc*vanalog + iddl*vlogic)*1000
let vcc_ma = -icc*1000
echo "vcc_ma = $&vcc_ma"
echo "total_mw = $&total"
.endc
.end
