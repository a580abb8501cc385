kinline-amp noise figure at 10 GHz, high range, mid code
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

* 50 ohm source and load through the bench coupling capacitors
Vsrc src 0 dc 0 ac 1
Rsrc src pin_src 50
Cin pin_src in 100p
Cout out pout 100p
Rload pout 0 50

* controller outputs held by bench sources through 1 kohm
Vc0 c0s 0 0
Vc1 c1s 0 0
Vc2 c2s 0 0
Vc3 c3s 0 {vddl}
Vrg rgs 0 0
Rc0 c0s ctl0 1k
Rc1 c1s ctl1 1k
Rc2 c2s ctl2 1k
Rc3 c3s ctl3 1k
Rrg rgs ctlr 1k
Vclk clks 0 0
Rclk clks clk 1k

* absolute temperature, read back after the operating point
Btemp kelvin 0 V=temper+273.15

* a nodeset on the bias loop keeps the operating point from wandering off at slow_hot
.nodeset v(xdut.vbb)=0.83 v(xdut.xbias.xmir.iref)=1.7
XDUT in out vcc vddl 0 iptat clk cmp ctl0 ctl1 ctl2 ctl3 ctlr kinline_amp


.control
set num_threads=1
* klu gives wrong noise, so the sparse solver is used here
option sparse
let source = vector(2)
op
let source[0] = 4*1.380649e-23*v(kelvin)*50
noise v(pout) vsrc lin 1 10e9 10e9
setplot noise1
* source noise at the simulation temperature, referred to t0 = 290 k
let added_psd = inoise_spectrum^2 - source[0]
let nf = 10*log10(1 + added_psd/(4*1.380649e-23*290*50))
echo "nf_db = $&nf"
.endc
.end
