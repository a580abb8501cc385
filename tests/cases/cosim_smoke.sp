kinline_cal search in Verilator d_cosim driving sg13g2 buffers

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vddl=1.2
.options method=gear reltol=1e-4
.csparam half={vddl/2}

vddl vddl 0 {vddl}

* clock, reset and range pin from the outside world
vclk clk_src 0 pulse(0 {vddl} 5n 20p 20p 4.98n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 50n 0 50.02n {vddl})
rrst rst_src rst_n 50
vrange range_src 0 {vddl}
rrange range_src range_lo 50

* comparator pattern for target code 0110: decisions 1, 0, 0, 1 at the edges
* of 115, 185, 255 and 325 ns, each held from just after the latch edge before
* and opposite on the edges either side
vcmp cmp_src 0 pwl(0 0 107n 0 107.1n {vddl} 117n {vddl} 117.1n 0 150n 0
+ 150.1n {vddl} 177n {vddl} 177.1n 0 187n 0 187.1n {vddl} 247n {vddl}
+ 247.1n 0 257n 0 257.1n {vddl} 290n {vddl} 290.1n 0 317n 0 317.1n {vddl}
+ 327n {vddl} 327.1n 0 360n 0 360.1n {vddl} 380n {vddl} 380.1n 0 400n 0)
rcmp cmp_src cmp 50

* bridges and controller
.model to_digital adc_bridge in_low={vddl/2} in_high={vddl/2}
+ rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2}
+ t_rise=20p t_fall=20p
.model kinline_cal d_cosim simulation="build/cosim/kinline_cal_cosim.so" delay=20p

ain [range_lo cmp rst_n clk] [d_range_lo d_cmp d_rst_n d_clk] to_digital
acal [d_range_lo d_cmp d_rst_n d_clk]
+ [d_sense_on d_range_sel d_done d_code3 d_code2 d_code1 d_code0] kinline_cal
aout [d_sense_on d_range_sel d_done d_code3 d_code2 d_code1 d_code0]
+ [a_sense_on a_range_sel a_done a_code3 a_code2 a_code1 a_code0] to_analog

* output buffers, each loaded by one gate
xbuf_sense sense_on a_sense_on vddl 0 sg13g2_buf_2
xbuf_range range_sel a_range_sel vddl 0 sg13g2_buf_2
xbuf_done done a_done vddl 0 sg13g2_buf_2
xbuf_code3 code3 a_code3 vddl 0 sg13g2_buf_2
xbuf_code2 code2 a_code2 vddl 0 sg13g2_buf_2
xbuf_code1 code1 a_code1 vddl 0 sg13g2_buf_2
xbuf_code0 code0 a_code0 vddl 0 sg13g2_buf_2
xload_sense nc_sense sense_on vddl 0 sg13g2_inv_1
xload_range nc_range range_sel vddl 0 sg13g2_inv_1
xload_done nc_done done vddl 0 sg13g2_inv_1
xload_code3 nc_code3 code3 vddl 0 sg13g2_inv_1
xload_code2 nc_code2 code2 vddl 0 sg13g2_inv_1
xload_code1 nc_code1 code1 vddl 0 sg13g2_inv_1
xload_code0 nc_code0 code0 vddl 0 sg13g2_inv_1

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1
save sense_on range_sel done code3 code2 code1 code0
tran 10p 400n

let code = (v(code3) gt half)*8 + (v(code2) gt half)*4
let code = code + (v(code1) gt half)*2 + (v(code0) gt half)

* code in reset, before the first decision, 3 ns after each decision and at the end
meas tran code_reset find code at=40n
meas tran code_start find code at=110n
meas tran code_bit3 find code at=118n
meas tran code_bit2 find code at=188n
meas tran code_bit1 find code at=258n
meas tran code_bit0 find code at=328n
meas tran code_final find code at=399n
meas tran range_before find v(range_sel) at=320n
meas tran done_before find v(done) at=320n
meas tran done_time when v(done)=$&half rise=1
meas tran sense_reset find v(sense_on) at=40n
meas tran sense_before find v(sense_on) at=320n
meas tran sense_final find v(sense_on) at=399n
meas tran sense_time when v(sense_on)=$&half fall=1
meas tran range_time when v(range_sel)=$&half rise=1

* the clock rises at 5 ns plus whole periods and reset is released at 50 ns
let done_cycle = ceil((done_time - 50n)/10n)
let failures = (code_reset ne 8) + (code_start ne 8) + (code_bit3 ne 4) + (code_bit2 ne 6)
let failures = failures + (code_bit1 ne 7) + (code_bit0 ne 6) + (code_final ne 6)
let failures = failures + (done_cycle ne 28) + (done_before gt half) + (range_before gt half)
let failures = failures + (abs(range_time - done_time) gt 0.2n)
let failures = failures + (sense_reset lt half) + (sense_before lt half) + (sense_final gt half)
let failures = failures + (abs(sense_time - done_time) gt 0.2n)
echo "code_sequence = $&code_reset $&code_start $&code_bit3 $&code_bit2 $&code_bit1 $&code_bit0"
echo "done_cycle = $&done_cycle"
echo "failures = $&failures"
.endc
.end
