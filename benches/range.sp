kinline-amp range step at 1 GHz, codes 0, 8 and 15, and the gain step when the sense path sleeps
.include benches/fixture.spice

* 50 ohm source and load through the bench coupling capacitors
Vsrc src 0 dc 0 ac 1
Rsrc src pin_src 50
Cin pin_src in 100p
Cout out pout 100p
Rload pout 0 50

* codes are set by alterparam and reset, because an operating point started
* from the previous code failed to converge at slow_hot
.param bit0=0 bit1=0 bit2=0 bit3=0 low_range=0 sense_on=0
Vclk clks 0 0
Rclk clks clk 1k

.control
set num_threads=1
let codes = vector(3)
let codes[0] = 0
let codes[1] = 8
let codes[2] = 15
let deltas = vector(3)
let highs = vector(3)
let lows = vector(3)
let steps = vector(3)
let awake = vector(3)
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
  alterparam sense_on = 1
  reset
  op
  show q : vbe vbc
  ac lin 1 1e9 1e9
  let awake[index] = db(mag(v(out)/v(in)))

  alterparam sense_on = 0
  reset
  op
  show q : vbe vbc
  ac lin 1 1e9 1e9
  let highs[index] = db(mag(v(out)/v(in)))
  let steps[index] = abs(highs[index] - awake[index])

  alterparam low_range = 1
  reset
  op
  show q : vbe vbc
  ac lin 1 1e9 1e9
  let lows[index] = db(mag(v(out)/v(in)))

  let deltas[index] = highs[index] - lows[index]
  let index = index + 1
end
print codes highs lows deltas steps
let delta_min = vecmin(deltas)
let delta_max = vecmax(deltas)
let mode_step = vecmax(steps)
echo "delta_min_db = $&delta_min"
echo "delta_max_db = $&delta_max"
echo "mode_step_db = $&mode_step"

* cpu time for the CI time table
shell python3 $ROOT/kinline/cputime.py --ngspice
.endc
.end
