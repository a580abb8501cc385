* supplies, ptat reference, controller outputs and the device, shared by the
* small-signal and power benches; each bench sets bit0 to bit3, low_range and
* sense_on, and adds its clock, source and load
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/coil.spice
.include netlist/gain_array.spice
.include netlist/bias.spice
.include netlist/sense_path.spice
.include netlist/kinline_analog.spice

* supplies and ptat reference
Vcc vcc 0 {vdd}
Vddl vddl 0 {vddl}
* the ptat source loses its current within 0.2 V of vcc, as a real one does
Bptat vcc iptat I=20u*(temper+273.15)/300.15*min(max((v(vcc)-v(iptat))/0.2, 0), 1)

* controller outputs held by bench sources through 1 kohm
Vc0 c0s 0 {bit0*vddl}
Vc1 c1s 0 {bit1*vddl}
Vc2 c2s 0 {bit2*vddl}
Vc3 c3s 0 {bit3*vddl}
Vrg rgs 0 {low_range*vddl}
Vso sos 0 {sense_on*vddl}
Rc0 c0s ctl0 1k
Rc1 c1s ctl1 1k
Rc2 c2s ctl2 1k
Rc3 c3s ctl3 1k
Rrg rgs ctlr 1k
Rso sos ctls 1k

* a nodeset on the bias loop keeps the operating point from wandering off at
* slow_hot. Without the one on iptat the trim sweep's operating point at code 9
* failed at slow transistors with fast passives, with iptat at nan.
.nodeset v(xdut.vbb)=0.83 v(xdut.iref)=1.7 v(iptat)=1.2
XDUT in out vcc vddl 0 iptat clk cmp ctl0 ctl1 ctl2 ctl3 ctlr ctls kinline_analog
