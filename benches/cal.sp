kinline-amp start-up calibration at the 1 GHz tone with the controller in d_cosim
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/coil.spice
.include netlist/gain_array.spice
.include netlist/bias.spice
.include netlist/sense_path.spice
.include netlist/kinline_analog.spice

.csparam vlogic={vddl}

* supplies ramp up in 50 ns, the ptat reference follows vcc
Vcc vcc 0 pwl(0 0 50n {vdd})
Vddl vddl 0 pwl(0 0 50n {vddl})
* the ptat source loses its current within 0.2 V of vcc, as a real one does
Bptat vcc iptat I=20u*(temper+273.15)/300.15*min(max((v(vcc)-v(iptat))/0.2, 0), 1)

* 1 GHz tone from 50 ohm, tone_peak at a matched in pin, so the source is twice that
.param tone_peak=0.05
Vsrc src 0 dc 0 sin(0 {2*tone_peak} 1e9)
Rsrc src pin_src 50
Cin pin_src in 100p
Cout out pout 100p
Rload pout 0 50

* 100 MHz clock with 50 ps edges, rising at 5 ns plus whole periods
Vclk clks 0 pulse(0 {vddl} 5n 50p 50p 4.95n 10n)
Rclk clks clk 50

* reset released 300 ns after both supplies are valid, range pin low
Vrst rsts 0 pwl(0 0 350n 0 350.05n {vddl})
Rrst rsts rst_n 50
Vrlo rlos 0 0
Rrlo rlos range_lo 50

* controller in d_cosim, explicit bridge edges
.model to_digital adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=20p t_fall=20p
.model kinline_cal d_cosim simulation="$ROOT/build/cosim/kinline_cal_cosim.so" delay=20p
Ain [range_lo cmp rst_n clk] [d_range_lo d_cmp d_rst_n d_clk] to_digital
Acal [d_range_lo d_cmp d_rst_n d_clk] [d_sense_on d_range_sel d_done d_code3 d_code2 d_code1 d_code0] kinline_cal
Aout [d_sense_on d_range_sel d_done d_code3 d_code2 d_code1 d_code0] [ctl_sense ctl_range done_raw ctl3 ctl2 ctl1 ctl0] to_analog
Xdone done done_raw vddl 0 sg13g2_buf_2
Xdone_load done_nc done vddl 0 sg13g2_inv_1

XDUT in out vcc vddl 0 iptat clk cmp ctl0 ctl1 ctl2 ctl3 ctl_range ctl_sense kinline_analog

.control
set num_threads=1
save in out done ctl0 ctl1 ctl2 ctl3 cmp
+ xdut.xarr.b1 xdut.xarr.b2 xdut.xarr.b3 xdut.xarr.b4
+ xdut.xarr.c1 xdut.xarr.c2 xdut.xarr.c3 xdut.xarr.c4
+ xdut.xarr.m1a xdut.xarr.m2a xdut.xarr.m3a xdut.xarr.m4a
+ xdut.xarr.m1b xdut.xarr.m2b xdut.xarr.m3b xdut.xarr.m4b
+ xdut.xarr.xcore.x1_e1 xdut.xarr.xcore.x2_e1 xdut.xarr.xcore.x3_e1 xdut.xarr.xcore.x4_e1
+ xdut.xarr.xcore.x1_b2 xdut.xarr.xcore.x2_b2 xdut.xarr.xcore.x3_b2 xdut.xarr.xcore.x4_b2
+ xdut.xarr.xcore.x1_b3 xdut.xarr.xcore.x2_b3 xdut.xarr.xcore.x3_b3 xdut.xarr.xcore.x4_b3
+ xdut.xarr.xcore.x1_c3 xdut.xarr.xcore.x2_c3 xdut.xarr.xcore.x3_c3 xdut.xarr.xcore.x4_c3
* Any event-driven instance in the circuit (the controller here) makes ngspice
* reject about a quarter of its steps at the default charge tolerance, and the
* gain at the tone then reads up to 0.1 dB low. chgtol of 1e-11 stops the
* rejections, the steps stay at 25 ps, and the figures agree with 10 ps steps
* within 0.002 dB at the four corners.
option chgtol=1e-11
tran 25p 730n 0 25p

* fundamental at 1 ghz over whole periods: before trim (reset, code 1000) and after done
let omega = 2*pi*1e9
let out_sin = v(out)*sin(omega*time)
let out_cos = v(out)*cos(omega*time)
let in_sin = v(in)*sin(omega*time)
let in_cos = v(in)*cos(omega*time)
meas tran pre_out_s integ out_sin from=300n to=340n
meas tran pre_out_c integ out_cos from=300n to=340n
meas tran pre_in_s integ in_sin from=300n to=340n
meas tran pre_in_c integ in_cos from=300n to=340n
meas tran end_out_s integ out_sin from=680n to=720n
meas tran end_out_c integ out_cos from=680n to=720n
meas tran end_in_s integ in_sin from=680n to=720n
meas tran end_in_c integ in_cos from=680n to=720n
let gain_pretrim = 10*log10((pre_out_s^2 + pre_out_c^2)/(pre_in_s^2 + pre_in_c^2))
let gain_final = 10*log10((end_out_s^2 + end_out_c^2)/(end_in_s^2 + end_in_c^2))
let vin_peak = sqrt(end_in_s^2 + end_in_c^2)/20n

* waveforms for the datasheet's calibration curve
set wr_singlescale
set wr_vecnames
wrdata cal_waveform.dat v(in) v(out) v(ctl0) v(ctl1) v(ctl2) v(ctl3) v(done)

* code at the end and cycles from reset release to done
let half = vlogic/2
meas tran bit0 find v(ctl0) at=725n
meas tran bit1 find v(ctl1) at=725n
meas tran bit2 find v(ctl2) at=725n
meas tran bit3 find v(ctl3) at=725n
let code = (bit3 gt half)*8 + (bit2 gt half)*4 + (bit1 gt half)*2 + (bit0 gt half)
meas tran done_time when v(done)=$&half rise=1
let cycles = ceil((done_time - 350n)/10n)

* largest junction voltages of the gain cells over the whole run, start-up included
let cell_vce_max = -1
let cell_vbc_max = -1
set vce_device = none
set vbc_device = none
foreach cell 1 2 3 4
  let q1_vce = vecmax(v(xdut.xarr.m{$cell}a) - v(xdut.xarr.xcore.x{$cell}_e1))
  let q2_vce = vecmax(v(xdut.xarr.c{$cell}) - v(xdut.xarr.m{$cell}b))
  let q3_vce = vecmax(v(xdut.xarr.xcore.x{$cell}_c3) - v(xdut.xarr.m{$cell}b))
  let q1_vbc = vecmax(v(xdut.xarr.b{$cell}) - v(xdut.xarr.m{$cell}a))
  let q2_vbc = vecmax(v(xdut.xarr.xcore.x{$cell}_b2) - v(xdut.xarr.c{$cell}))
  let q3_vbc = vecmax(v(xdut.xarr.xcore.x{$cell}_b3) - v(xdut.xarr.xcore.x{$cell}_c3))
  if q1_vce > cell_vce_max
    let cell_vce_max = q1_vce
    set vce_device = "Q1 of cell $cell"
  end
  if q2_vce > cell_vce_max
    let cell_vce_max = q2_vce
    set vce_device = "Q2 of cell $cell"
  end
  if q3_vce > cell_vce_max
    let cell_vce_max = q3_vce
    set vce_device = "Q3 of cell $cell"
  end
  if q1_vbc > cell_vbc_max
    let cell_vbc_max = q1_vbc
    set vbc_device = "Q1 of cell $cell"
  end
  if q2_vbc > cell_vbc_max
    let cell_vbc_max = q2_vbc
    set vbc_device = "Q2 of cell $cell"
  end
  if q3_vbc > cell_vbc_max
    let cell_vbc_max = q3_vbc
    set vbc_device = "Q3 of cell $cell"
  end
end
echo "largest V_CE of the cells at $vce_device, largest V_BC at $vbc_device"

show q : vbe vbc
echo "vin_peak_v = $&vin_peak"
echo "gain_pretrim_db = $&gain_pretrim"
echo "gain_db = $&gain_final"
echo "code = $&code"
echo "cycles = $&cycles"
echo "cell_vce_max_v = $&cell_vce_max"
echo "cell_vbc_max_v = $&cell_vbc_max"

* cpu time for the CI time table
shell python3 $ROOT/kinline/cputime.py --ngspice
.endc
.end
