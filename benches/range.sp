kinline-amp range step at 1 GHz, codes 0, 8 and 15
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
* codes are set by alterparam and reset, because an operating point started
* from the previous code failed to converge at slow_hot
.param bit0=0 bit1=0 bit2=0 bit3=0 low_range=0
Vc0 c0s 0 {bit0*vddl}
Vc1 c1s 0 {bit1*vddl}
Vc2 c2s 0 {bit2*vddl}
Vc3 c3s 0 {bit3*vddl}
Vrg rgs 0 {low_range*vddl}
Rc0 c0s ctl0 1k
Rc1 c1s ctl1 1k
Rc2 c2s ctl2 1k
Rc3 c3s ctl3 1k
Rrg rgs ctlr 1k
Vclk clks 0 0
Rclk clks clk 1k

* a nodeset on the bias loop keeps the operating point from wandering off at slow_hot
.nodeset v(xdut.vbb)=0.83 v(xdut.xbias.xmir.iref)=1.7
XDUT in out vcc vddl 0 iptat clk cmp ctl0 ctl1 ctl2 ctl3 ctlr kinline_amp

.control
set num_threads=1
let codes = vector(3)
let codes[0] = 0
let codes[1] = 8
let codes[2] = 15
let deltas = vector(3)
let highs = vector(3)
let lows = vector(3)
let index = 0
while index < 3
  let code = codes[index]
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  alterparam bit3 = $&bit3

  alterparam low_range = 0
  reset
  op
  show q : vbe vbc
  ac lin 1 1e9 1e9
  let highs[index] = db(mag(v(out)/v(in)))

  alterparam low_range = 1
  reset
  op
  show q : vbe vbc
  ac lin 1 1e9 1e9
  let lows[index] = db(mag(v(out)/v(in)))

  let deltas[index] = highs[index] - lows[index]
  let index = index + 1
end
print codes highs lows deltas
let delta_min = vecmin(deltas)
let delta_max = vecmax(deltas)
echo "delta_min_db = $&delta_min"
echo "delta_max_db = $&delta_max"
.endc
.end
