kinline-amp power, code 15, high range, clock running, tone on, sense path awake and asleep
.include benches/fixture.spice
.param bit0=1 bit1=1 bit2=1 bit3=1 low_range=0 sense_on=1

* 50 mV peak at the matched in pin, 1 GHz, from 50 ohm
Vsrc src 0 dc 0 sin(0 0.1 1e9)
Rsrc src pin_src 50
Cin pin_src in 100p
Cout out pout 100p
Rload pout 0 50

* 100 MHz clock with 50 ps edges through 50 ohm
Vclk clks 0 pulse(0 {vddl} 1n 50p 50p 4.95n 10n)
Rclk clks clk 50

.control
set num_threads=1
let vlogic = @vddl[dc]
let vanalog = @vcc[dc]
save vcc#branch vddl#branch

* sense path awake, as during calibration
tran 20p 150n 0 50p
meas tran icc avg vcc#branch from=100n to=150n
meas tran iddl avg vddl#branch from=100n to=150n
let total = -(icc*vanalog + iddl*vlogic)*1000
let vcc_ma = -icc*1000
echo "vcc_ma = $&vcc_ma"
echo "total_mw = $&total"

* asleep after done, from its own operating point
alterparam sense_on = 0
reset
tran 20p 150n 0 50p
meas tran icc_op avg vcc#branch from=100n to=150n
meas tran iddl_op avg vddl#branch from=100n to=150n
let operating = -(icc_op*vanalog + iddl_op*vlogic)*1000
let vcc_op_ma = -icc_op*1000
echo "vcc_operating_ma = $&vcc_op_ma"
echo "operating_mw = $&operating"

* cpu time for the CI time table
shell python3 $ROOT/kinline/cputime.py --ngspice
.endc
.end
