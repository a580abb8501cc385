kinline-amp gain core S-parameters between the lumped lines, both ranges, codes 0 and 15
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/coil.spice
.include netlist/gain_array.spice
.include netlist/bias.spice
.include build/cells/trim_dac.spice
.include build/cells/casc_bias.spice
.include build/cells/range_switch.spice

* supplies and ptat reference, as in the shared fixture
Vcc vcc 0 {vdd}
Vddl vddl 0 {vddl}
Bptat vcc iptat I=20u*(temper+273.15)/300.15*min(max((v(vcc)-v(iptat))/0.2, 0), 1)

* controller outputs held by bench sources through 1 kohm, buffered by kit cells as at the top level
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

* bias blocks and the gain array around the core
.nodeset v(vbb)=0.83 v(iref)=1.7
XBIAS iptat code0 code1 code2 code3 range_sel iref idac vbb vcas vsw nbias ncas vcc vddl 0 vq bias
XARR in out vbb iref idac nbias ncas vcas vsw vcc 0 vq gain_array

* ports behind the bench coupling capacitors
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
Cin p1 in 100p
Cout out p2 100p

* codes are set by alterparam and reset, because an operating point started
* from the previous code failed to converge at slow_hot
.param bit0=0 bit1=0 bit2=0 bit3=0 low_range=0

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
    wrs2p core_range{$range}_code{$code}.s2p
    destroy
  end
end

* cpu time for the CI time table
shell python3 $ROOT/kinline/cputime.py --ngspice
.endc
.end
