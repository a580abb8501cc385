detector_step: code step at the out pin during the balanced tone

.include netlist/sense_path.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param amp_in = 0.05
.param balance = 3.162
.param excess = 0
.param step = 1

* supplies
vcc vcc 0 {vdd}
vdl vddl 0 {vddl}

* bias reference, 20 uA PTAT into a cascoded unit sink
bref vcc nbias i = 20u*(temper+273.15)/300.15
xr1 ref_mid nbias 0 0 sg13_hv_nmos w=4u l=2u ng=1
xr2 nbias ncas ref_mid 0 sg13_hv_nmos w=4u l=0.5u ng=1
bcas vcc ncas i = 10u*(temper+273.15)/300.15
xr3 ncas ncas 0 0 sg13_hv_nmos w=0.5u l=2u ng=1

* 50 mV tone into the in pin through 25 ohm, on the vbb level
bin src_in 0 v = 0.85 - 0.0014*(temper-27) + amp_in*sin(2*pi*1e9*time)
rin src_in in 25

* balanced out tone and a 4 LSB step of 48 mV with a 1 ns edge
vstep dcstep 0 pwl(0 0 60n 0 61n {0.048*step})
bout src_out 0 v = 2.2 + v(dcstep) + balance*amp_in*(1 + excess)*sin(2*pi*1e9*time)
rout src_out out 25

* 100 MHz clock through a series resistor and a kit buffer
vck ck_src 0 pulse(0 {vddl} 5n 50p 50p 4.95n 10n)
rck ck_src ck_in 100
xbuf clk ck_in vddl 0 sg13g2_buf_2

xsp in out clk cmp vcc vddl 0 nbias ncas sense_path

.control
set num_threads=1
option method=gear reltol=1e-3 abstol=1e-10

* detector change for a 1% larger out tone, without the step
alterparam excess = 0.01
alterparam step = 0
reset
save xsp.dip xsp.din xsp.dop xsp.don
tran 20p 60n
let vd = v(xsp.dop) - v(xsp.dip) + v(xsp.don) - v(xsp.din)
meas tran vd_plus avg vd from=40n to=60n
set vd_plus = "$&vd_plus"

* the step
alterparam excess = 0
alterparam step = 1
reset
save xsp.dip xsp.din xsp.dop xsp.don
tran 20p 120n
let vd = v(xsp.dop) - v(xsp.dip) + v(xsp.don) - v(xsp.din)
meas tran vd_0 avg vd from=40n to=60n
let per_pct = $vd_plus - vd_0
let per_pct_mv = per_pct*1000
echo "detector_mv_per_pct = $&per_pct_mv"
let excess_v = abs(vd - vd_0) - abs(per_pct)
meas tran excess_max max excess_v from=60n to=120n
let recover = 0
if excess_max > 0
  meas tran t_last when excess_v=0 fall=last from=60n to=120n
  let recover = (t_last - 60n)*1e9
end
echo "step_recover_ns = $&recover"
let step_peak = (excess_max + abs(per_pct))/abs(per_pct)
echo "step_peak_pct = $&step_peak"
.endc
.end
