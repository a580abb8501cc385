detector: wake and balance ramp of the sense path

.include netlist/sense_path.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param amp_in = 0.05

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
vain src_in ac_in dc 0 ac 1
rin ac_in in 25

* out pin tone held 7% below 10 dB while the sense path wakes at 10 ns,
* stepped at 350 ns by 4 LSB of dc (48 mV with a 1 ns edge) for the code-step
* case, then ramped from 410 ns to +7% and back at 1% in 20 ns. The flips lie
* about 2.5% either side of the ratio at which the two sides balance (the
* latch's and the detectors' hysteresis), so the ramp spans the row's 4%, that
* 2.5% and 0.5% of margin, and no more, because this run is repeated for every
* mismatch sample. vcentre is set below from the pins' loading, so that the
* ramp is centred on a pin amplitude ratio of 3.162.
vmod mod 0 pwl(0 -0.07 410n -0.07 690n 0.07 970n -0.07)
vstep dcstep 0 pwl(0 0 350n 0 351n 0.048)
vcentre centre 0 dc 3.162
bout src_out 0 v = 2.2 + v(dcstep) + v(centre)*amp_in*(1 + v(mod))*sin(2*pi*1e9*time)
vaout src_out ac_out dc 0 ac 1
rout ac_out out 25

* 100 MHz clock through a series resistor and a kit buffer
vck ck_src 0 pulse(0 {vddl} 5n 50p 50p 4.95n 10n)
rck ck_src ck_in 100
xbuf clk ck_in vddl 0 sg13g2_buf_2

* the transient starts asleep and sense_on rises at 10 ns through a kit buffer;
* the pin loading below is taken awake, from the dc value
vso so_src 0 dc {vddl} pwl(0 0 10n 0 10.05n {vddl})
rso so_src so_in 100
xbuf_so sense_on so_in vddl 0 sg13g2_buf_2

xsp in out clk cmp vcc vddl 0 nbias ncas sense_on sense_path

.control
set num_threads=1
* abstol=1e-10 stops a timestep failure on the vddl branch at slow_hot.
* reltol=1e-3 gave the same error_pct as 1e-4 there, in 10% less CPU time.
option method=gear reltol=1e-3 abstol=1e-10

* pin loading at 1 GHz
* The two pins load their 25 ohm sources differently, so the source ratio is
* 3.162 over the pins' ratio, and a flip at pct percent of the source ramp is a
* pin amplitude ratio of 3.162 (1 + pct/100).
ac lin 1 1e9 1e9
let g_in = mag(v(in))
let g_out = mag(v(out))
let ratio_pin = g_out/g_in
let centre = 3.162/ratio_pin
let pin_err = (ratio_pin - 1)*100
echo "pin_ratio_error_pct = $&pin_err"
alter vcentre dc = $&centre

* wake, code step and balance ramp in one transient
save cmp vddl sense_on xsp.lp xsp.ln xsp.dip xsp.din xsp.dop xsp.don vcc
+ xsp.aip xsp.ain xsp.aop xsp.aon xsp.xai.b1 xsp.xai.b2 xsp.xai.e1 xsp.xai.e2 xsp.xao.b1 xsp.xao.b2 xsp.xao.e1 xsp.xao.e2
+ xsp.xdip.b xsp.xdin.b xsp.xdop.b xsp.xdon.b xsp.xdip.hold xsp.xdin.hold xsp.xdop.hold xsp.xdon.hold
+ xsp.xpre.xp xsp.xpre.xn xsp.xpre.ta xsp.xpre.tb xsp.xpre.fp xsp.xpre.fn xsp.xpre.cp xsp.xpre.cn
* 80 ps steps: over the 30 mismatch samples at tt, 21 gave the error_pct of
* 40 ps steps with the code step in a transient of its own to 0.002%, and 9
* moved by one clock decision (0.25%), for 44% less CPU time a sample
tran 80p 970n
meas tran vdl_v find v(vddl) at=50n
let vth = 0.5*vdl_v
meas tran q_start find v(cmp) at=408n
meas tran q_top find v(cmp) at=688n
meas tran t_up when v(cmp)=vth rise=1 from=410n to=690n
meas tran t_down when v(cmp)=vth fall=1 from=690n to=970n
if (q_start > vth) or (q_top < vth)
  echo "error: no flip within the ramp, 7% either side of 10 dB at the pins"
  quit 1
end
let pct_up = -7 + (t_up - 410n)/20n
let pct_down = 7 - (t_down - 690n)/20n
let error = (pct_up + pct_down)/2
let flip_ratio = 3.162*(1 + error/100)
echo "error_pct = $&error"
echo "flip_ratio = $&flip_ratio"
echo "flip_up_pct = $&pct_up"
echo "flip_down_pct = $&pct_down"

meas tran lat_lo_p min v(xsp.lp) from=410n to=970n
meas tran lat_lo_n min v(xsp.ln) from=410n to=970n
meas tran lat_hi_p max v(xsp.lp) from=410n to=970n
meas tran lat_hi_n max v(xsp.ln) from=410n to=970n
let lat_min = min(lat_lo_p, lat_lo_n)
let lat_max = max(lat_hi_p, lat_hi_n)
echo "lat_min_v = $&lat_min"
echo "lat_max_v = $&lat_max"

* largest V_CE and V_BC of every npn13G2 group
let vce = vecmax(v(xsp.ain) - v(xsp.xai.e1))
let vce = max(vce, vecmax(v(xsp.aip) - v(xsp.xai.e2)))
let vce = max(vce, vecmax(v(xsp.aon) - v(xsp.xao.e1)))
let vce = max(vce, vecmax(v(xsp.aop) - v(xsp.xao.e2)))
let vce = max(vce, vecmax(v(vcc) - v(xsp.xdip.hold)))
let vce = max(vce, vecmax(v(vcc) - v(xsp.xdin.hold)))
let vce = max(vce, vecmax(v(vcc) - v(xsp.xdop.hold)))
let vce = max(vce, vecmax(v(vcc) - v(xsp.xdon.hold)))
let vce = max(vce, vecmax(v(xsp.xpre.xn) - v(xsp.xpre.ta)))
let vce = max(vce, vecmax(v(xsp.xpre.xp) - v(xsp.xpre.ta)))
let vce = max(vce, vecmax(v(xsp.xpre.xn) - v(xsp.xpre.tb)))
let vce = max(vce, vecmax(v(xsp.xpre.xp) - v(xsp.xpre.tb)))
let vce = max(vce, vecmax(v(xsp.xpre.cp) - v(xsp.xpre.fp)))
let vce = max(vce, vecmax(v(xsp.xpre.cn) - v(xsp.xpre.fn)))
let vbc = vecmax(v(xsp.xai.b1) - v(xsp.ain))
let vbc = max(vbc, vecmax(v(xsp.xai.b2) - v(xsp.aip)))
let vbc = max(vbc, vecmax(v(xsp.xao.b1) - v(xsp.aon)))
let vbc = max(vbc, vecmax(v(xsp.xao.b2) - v(xsp.aop)))
let vbc = max(vbc, vecmax(v(xsp.xdip.b) - v(vcc)))
let vbc = max(vbc, vecmax(v(xsp.xdin.b) - v(vcc)))
let vbc = max(vbc, vecmax(v(xsp.xdop.b) - v(vcc)))
let vbc = max(vbc, vecmax(v(xsp.xdon.b) - v(vcc)))
let vbc = max(vbc, vecmax(v(xsp.dop) - v(xsp.xpre.xn)))
let vbc = max(vbc, vecmax(v(xsp.dip) - v(xsp.xpre.xp)))
let vbc = max(vbc, vecmax(v(xsp.don) - v(xsp.xpre.xn)))
let vbc = max(vbc, vecmax(v(xsp.din) - v(xsp.xpre.xp)))
let vbc = max(vbc, vecmax(v(xsp.xpre.xp) - v(xsp.xpre.cp)))
let vbc = max(vbc, vecmax(v(xsp.xpre.xn) - v(xsp.xpre.cn)))
echo "vce_max_v = $&vce"
echo "vbc_max_v = $&vbc"

* detector slope on the linear part of the ramp
let vd = v(xsp.dop) - v(xsp.dip) + v(xsp.don) - v(xsp.din)
meas tran vd_a find vd at=450n
meas tran vd_b find vd at=590n
let per_pct = (vd_b - vd_a)/7
let per_pct_mv = per_pct*1000
echo "detector_mv_per_pct = $&per_pct_mv"

* code step 7% below 10 dB
meas tran vd_0 avg vd from=330n to=350n
let excess_v = abs(vd - vd_0) - abs(per_pct)
meas tran excess_max max excess_v from=350n to=410n
let recover = 0
if excess_max > 0
  meas tran t_last when excess_v=0 fall=last from=350n to=410n
  let recover = (t_last - 350n)*1e9
end
echo "step_recover_ns = $&recover"
let step_peak = (excess_max + abs(per_pct))/abs(per_pct)
echo "step_peak_pct = $&step_peak"

* wake: the latch input difference just before each clock edge, in percent
* of the balance through its slope on the ramp, against its mean over the
* last four edges before the code step
let lat = v(xsp.lp) - v(xsp.ln)
meas tran lat_a find lat at=444.8n
meas tran lat_b find lat at=594.8n
let lat_per_pct = (lat_b - lat_a)/7.5
meas tran t_wake when v(sense_on)=vth rise=1
let edges = vector(34)
let samples = vector(34)
let edge = 0
while edge < 34
  let t_edge = 14.8n + 10n*edge
  meas tran lat_k find lat at=$&t_edge
  let edges[edge] = t_edge
  let samples[edge] = lat_k
  let edge = edge + 1
end
let settled = mean(samples[30,33])
let wake_err = (samples - settled)/lat_per_pct
let spread = vecmax(abs(wake_err[30,33]))
let wake = edges[33] - t_wake
let edge = 33
while edge >= 0
  if abs(wake_err[edge]) > 0.25
    break
  end
  let wake = edges[edge] - t_wake
  let edge = edge - 1
end
let wake_ns = wake*1e9
let lat_mv_pct = lat_per_pct*1000
echo "latch_mv_per_pct = $&lat_mv_pct"
echo "wake_settle_spread_pct = $&spread"
echo "wake_ns = $&wake_ns"

* cpu time for the CI time table
shell python3 $ROOT/kinline/cputime.py --ngspice
.endc
.end
