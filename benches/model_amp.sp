kinline-amp model reference: the whole amplifier, 0.1 to 20 GHz, codes 0 to 15, either range
* run by kinline.model_bench in its run folder, beside the corner's header.spice and cells.spice
.include header.spice
.include cells.spice
.include benches/fixture.spice

* 50 ohm source and load through the bench coupling capacitors
Vsrc src 0 dc 0 ac 1
Rsrc src pin_src 50
Cin pin_src in 100p
Cout out pout 100p
Rload pout 0 50

* sense path asleep, as after done
.param bit0=0 bit1=0 bit2=0 bit3=0 low_range=0 sense_on=0
Vclk clks 0 0
Rclk clks clk 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the range comes from the command line (-D range=1), high by default
if $?range = 0
  set range = 0
end
alterparam low_range = $range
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
  ac lin 200 0.1e9 20e9
  let s21 = 2*v(pout)
  let vin = v(in)
  wrdata amp_range{$range}_code{$&code}.dat s21 vin
  setplot const
  destroy all
  let code = code + 1
end

* cpu time for the CI time table
shell python3 $ROOT/kinline/cputime.py --ngspice
.endc
.end
