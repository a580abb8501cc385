kinline-amp noise figure at 10 GHz, high range, mid code
.include benches/fixture.spice

* 50 ohm source and load through the bench coupling capacitors
Vsrc src 0 dc 0 ac 1
Rsrc src pin_src 50
Cin pin_src in 100p
Cout out pout 100p
Rload pout 0 50

* code 1000, clock stopped, sense path asleep as after done
.param bit0=0 bit1=0 bit2=0 bit3=1 low_range=0 sense_on=0
Vclk clks 0 0
Rclk clks clk 1k

* absolute temperature, read back after the operating point
Btemp kelvin 0 V=temper+273.15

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

* cpu time for the CI time table
shell python3 $ROOT/kinline/cputime.py --ngspice
.endc
.end
