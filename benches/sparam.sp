kinline-amp S-parameters, 0.1 to 70.8 GHz, both ranges, codes 0 and 15
.include benches/fixture.spice

* ports behind the bench coupling capacitors
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
Cin p1 in 100p
Cout out p2 100p

* codes are set by alterparam and reset, because an operating point started
* from the previous code failed to converge at slow_hot. The sense path is
* asleep, as after done, the only state in which the low range exists.
.param bit0=0 bit1=0 bit2=0 bit3=0 low_range=0 sense_on=0
Vclk clks 0 0
Rclk clks clk 1k

.control
set num_threads=1
let Rbase = 50
foreach range 0 1
  foreach code 0 15
    let bit = $code/15
    alterparam bit0 = $&bit
    alterparam bit1 = $&bit
    alterparam bit2 = $&bit
    alterparam bit3 = $&bit
    alterparam low_range = $range
    reset
    sp dec 40 0.1e9 71e9
    wrs2p sparam_range{$range}_code{$code}.s2p
    destroy
  end
end

* cpu time for the CI time table
shell python3 $ROOT/kinline/cputime.py --ngspice
.endc
.end
