.subckt bias iptat code0 code1 code2 code3 range_sel iref idac vbb vcas vsw nbias ncas vcc vddl vss vq
XDAC iptat code0 code1 code2 code3 idac iref vbb nbias ncas vcc vddl vss trim_dac
XCAS vcas voff vcc vss casc_bias
XRSW range_sel vsw vcas voff vcc vddl vss vq range_switch
.ends bias
