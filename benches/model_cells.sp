kinline-amp model parameters: one gain cell inside the core, 0.1 to 20 GHz, codes 0 to 15, either range
* run by kinline.model_bench in its run folder, beside the corner's header.spice and cells.spice
.include header.spice
.include cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/coil.spice
.include netlist/gain_array.spice
.include netlist/bias.spice

* supplies and ptat reference, as in the shared fixture
Vcc vcc 0 {vdd}
Vddl vddl 0 {vddl}
Bptat vcc iptat I=20u*(temper+273.15)/300.15*min(max((v(vcc)-v(iptat))/0.2, 0), 1)

* controller outputs held by bench sources, buffered by kit cells as at the top level
.param bit0=0 bit1=0 bit2=0 bit3=1 low_range=0
Vc0 c0s 0 {bit0*vddl}
Vc1 c1s 0 {bit1*vddl}
Vc2 c2s 0 {bit2*vddl}
Vc3 c3s 0 {bit3*vddl}
Vrg rgs 0 {low_range*vddl}
Rc0 c0s ctl0 1k
Rc1 c1s ctl1 1k
Rc2 c2s ctl2 1k
Rc3 c3s ctl3 1k
Rrg rgs ctlr 1k
XBUF0 code0 ctl0 vddl 0 sg13g2_buf_2
XBUF1 code1 ctl1 vddl 0 sg13g2_buf_2
XBUF2 code2 ctl2 vddl 0 sg13g2_buf_2
XBUF3 code3 ctl3 vddl 0 sg13g2_buf_2
XBUFR range_sel ctlr vddl 0 sg13g2_buf_2

* bias blocks, the core and its interstage coils, as in the gain array
.nodeset v(vbb)=0.83 v(iref)=1.7
XBIAS iptat code0 code1 code2 code3 range_sel iref idac vbb vcas vsw nbias ncas vcc vddl 0 vq bias
XCORE b1 b2 b3 b4 c1 c2 c3 c4 m1a m2a m3a m4a m1b m2b m3b m4b
+ vbb iref idac nbias ncas vcas vsw vcc 0 vq gain_core
XLM1 m1a m1b coil l={l_m}
XLM2 m2a m2b coil l={l_m}
XLM3 m3a m3b coil l={l_m}
XLM4 m4a m4b coil l={l_m}
XRM1 m1a m1b 0 rsil w=1e-6 l=3e-6 m=1 b=0
XRM2 m2a m2b 0 rsil w=1e-6 l=3e-6 m=1 b=0
XRM3 m3a m3b 0 rsil w=1e-6 l=3e-6 m=1 b=0
XRM4 m4a m4b 0 rsil w=1e-6 l=3e-6 m=1 b=0

* tap bias through 1 H from vbb and from a copy of the reverse termination,
* so the cells sit at the gain array's operating point
XRTC vcc ct 0 rppd w=20e-6 l=3.6e-6 m=1 b=0
Lb1 vbb b1 1
Lb2 vbb b2 1
Lb3 vbb b3 1
Lb4 vbb b4 1
Lc1 ct c1 1
Lc2 ct c2 1
Lc3 ct c3 1
Lc4 ct c4 1

* cell 2 between two ports; the base port has a noiseless 25 ohm, the line seen both ways.
* The ports are coupled by 1 mF: 1 F rounded every tap capacitance to about 0.2 fF
* and scattered the group delay between codes
Cpb b2 pb 1m
Rpb pb pbs 25 noisy=0
Vb pbs 0 dc 0 ac 1
Cpc c2 pc 1m
Vc pc 0 dc 0 ac 0
Hout nout 0 Vc 1

* the other cells' taps end in 50 ohm
Ctb1 b1 tb1 1m
Ctb3 b3 tb3 1m
Ctb4 b4 tb4 1m
Ctc1 c1 tc1 1m
Ctc3 c3 tc3 1m
Ctc4 c4 tc4 1m
Rtb1 tb1 0 50 noisy=0
Rtb3 tb3 0 50 noisy=0
Rtb4 tb4 0 50 noisy=0
Rtc1 tc1 0 50 noisy=0
Rtc3 tc3 0 50 noisy=0
Rtc4 tc4 0 50 noisy=0

* the base termination's return as in the gain array, and its impedance
XRISO vt vbb 0 rppd w=10e-6 l=0.885e-6 m=1 b=0
XCT 0 vt 0 0 sg13_lv_nmos w=100u l=10u ng=10 m=16 as=34p ad=34p ps=212u pd=212u
Ivbb 0 vt dc 0 ac 0

* the two terminations' own geometry, for their resistance at this corner
XRTBP tbp 0 0 rppd w=10e-6 l=1.65e-6 m=1 b=0
XRTCP tcp 0 0 rppd w=20e-6 l=3.6e-6 m=1 b=0
Vtbp tbp 0 0.1
Vtcp tcp 0 0.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the range comes from the command line (-D range=1), high by default
if $?range = 0
  set range = 0
end
alterparam low_range = $range
option sparse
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

  * base driven, collector shorted
  alter @vb[acmag] = 1
  alter @vc[acmag] = 0
  alter @ivbb[acmag] = 0
  ac lin 200 0.1e9 20e9
  let vb_b = v(b2)
  let vc_b = v(c2)
  let ib_b = -i(vb)
  let ic_b = -i(vc)
  wrdata base_range{$range}_code{$&code}.dat vb_b vc_b ib_b ic_b

  * collector driven, base port shorted
  alter @vb[acmag] = 0
  alter @vc[acmag] = 1
  ac lin 200 0.1e9 20e9
  let vb_c = v(b2)
  let vc_c = v(c2)
  let ib_c = -i(vb)
  let ic_c = -i(vc)
  wrdata collector_range{$range}_code{$&code}.dat vb_c vc_c ib_c ic_c

  * terminations, vbb and noise change little with the code, so the mid code stands for all
  if code = 8
    op
    let r_tb = 0.1/(-i(vtbp))
    let r_tc = 0.1/(-i(vtcp))
    echo "r_tb $&r_tb r_tc $&r_tc" > terminations_range{$range}.txt

    * termination return driven by 1 A
    alter @vc[acmag] = 0
    alter @ivbb[acmag] = 1
    ac lin 200 0.1e9 20e9
    let z_vbb = v(vt)
    wrdata vbb_range{$range}.dat z_vbb

    * collector noise current with the base on 25 ohm, at 10 ghz
    alter @ivbb[acmag] = 0
    alter @vb[acmag] = 1
    noise v(nout) vb lin 1 10e9 10e9
    let in_out = onoise_spectrum
    echo "noise $&in_out" >> terminations_range{$range}.txt
  end
  setplot const
  destroy all
  let code = code + 1
end

* cpu time for the CI time table
shell python3 $ROOT/kinline/cputime.py --ngspice
.endc
.end
