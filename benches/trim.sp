kinline-amp trim sweep, high range, codes 0 to 15 at 1 GHz
.include benches/fixture.spice

* 50 ohm source and load through the bench coupling capacitors
Vsrc src 0 dc 0 ac 1
Rsrc src pin_src 50
Cin pin_src in 100p
Cout out pout 100p
Rload pout 0 50

* codes are set by alterparam and reset, because an operating point started
* from the previous code failed to converge at slow_hot. The sense path is
* awake, as the search sees the codes.
.param bit0=0 bit1=0 bit2=0 bit3=0 low_range=0 sense_on=1
Vclk clks 0 0
Rclk clks clk 1k

* model emitter resistance of an Nx=8 npn13G2 at this corner and temperature
Bre re_probe 0 V=7.13*(4/8)*vbic_re*pow((temper+273.15)/300.15, -0.42)

.control
set num_threads=1
let gains = vector(16)
let mid = vector(4)
let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  alterparam bit3 = $&bit3
  reset
  op
  if code = 8
    let mid[0] = @q.xdut.xarr.xcore.x1_xq1.qnpn13g2[ic]
    let mid[1] = @q.xdut.xarr.xcore.x1_xq1.qnpn13g2[gm]
    let mid[2] = v(xdut.xarr.xcore.x1_e1)/(mid[0] + @q.xdut.xarr.xcore.x1_xq1.qnpn13g2[ib])
    let mid[3] = v(re_probe)
  end
  ac lin 1 1e9 1e9
  let gains[code] = db(mag(v(out)/v(in)))
  let code = code + 1
  destroy all
end
let span_up = gains[15] - gains[8]
let span_down = gains[8] - gains[0]
let steps = abs(gains[1,15] - gains[0,14])
let step_max = vecmax(steps)
let gm_re = mid[1]*(mid[2] + mid[3])
let gain_mid = gains[8]
let re_ext = mid[2]
print gains
echo "gain_mid_db = $&gain_mid"
echo "re_ohm = $&re_ext"
let ic_mid_ma = mid[0]*1000
echo "ic_mid_ma = $&ic_mid_ma"
echo "span_up_db = $&span_up"
echo "span_down_db = $&span_down"
echo "step_max_db = $&step_max"
echo "gm_re_mid = $&gm_re"

* cpu time for the CI time table
shell python3 $ROOT/kinline/cputime.py --ngspice
.endc
.end
