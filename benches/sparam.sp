kinline-amp S-parameters, 0.1 to 60 GHz, both ranges, codes 0 and 15
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/coil.spice
.include netlist/gain_array.spice
.include netlist/bias.spice
.include netlist/sense_path.spice
.include netlist/kinline_amp.spice

* supplies and ptat reference
Vcc vcc 0 {vdd}
Vddl vddl 0 {vddl}
Bptat vcc iptat I=20u*(temper+273.15)/300.15

* ports behind the bench coupling capacitors
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
Cin p1 in 100p
Cout out p2 100p

* controller outputs held by bench sources through 1 kohm
Vc0 c0s 0 0
Vc1 c1s 0 0
Vc2 c2s 0 0
Vc3 c3s 0 0
Vrg rgs 0 0
Rc0 c0s ctl0 1k
Rc1 c1s ctl1 1k
Rc2 c2s ctl2 1k
Rc3 c3s ctl3 1k
Rrg rgs ctlr 1k
Vclk clks 0 0
Rclk clks clk 1k

XDUT in out vcc vddl 0 iptat clk cmp ctl0 ctl1 ctl2 ctl3 ctlr kinline_amp


.control
set num_threads=1
let vlogic = @vddl[dc]
let vanalog = @vcc[dc]
let Rbase = 50
let vhigh = vlogic
foreach range 0 1
  foreach code 0 15
    if $code = 15
      alter vc0 dc = $&vhigh
      alter vc1 dc = $&vhigh
      alter vc2 dc = $&vhigh
      alter vc3 dc = $&vhigh
    else
      alter vc0 dc = 0
      alter vc1 dc = 0
      alter vc2 dc = 0
      alter vc3 dc = 0
    end
    if $range = 1
      alter vrg dc = $&vhigh
    else
      alter vrg dc = 0
    end
    sp dec 40 0.1e9 70e9
    wrs2p sparam_range{$range}_code{$code}.s2p
    destroy
  end
end
.endc
.end
