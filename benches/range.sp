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
Bptat vcc iptat I=20u*(temper+273.15)/300.15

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
Vc3 c3s 0 0
Vrg rgs 0 0
Rc0 c0s ctl0 1k
Rc1 c1s ctl1 1k
Rc2 c2s ctl2 1k
Rc3 c3s ctl3 1k
Rrg rgs ctlr 1k
Vclk clks 0 0
Rclk clks clk 1k

XDUT in out vcc vddl 0 iptat clk cmp ctl0 ctl1 ctl2 ctl3 ctlr kinline_amp

.control
set num_threads=1
let vlogic = @vddl[dc]
let vanalog = @vcc[dc]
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
  let v0 = (code - 2*floor(code/2))*vlogic
  let v1 = (floor(code/2) - 2*floor(code/4))*vlogic
  let v2 = (floor(code/4) - 2*floor(code/8))*vlogic
  let v3 = floor(code/8)*vlogic
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  alter vc3 dc = $&v3

  alter vrg dc = 0
  op
  show q : vbe vbc
  ac lin 1 1e9 1e9
  let highs[index] = db(mag(v(out)/v(in)))

  let vlow = vlogic
  alter vrg dc = $&vlow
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
