* kinline-amp analog top level: gain array, bias and sense path, with the
* controller outside; the macro kinline_amp (cells/kinline_amp.sym) is this
* and kinline_cal, as the cal bench connects them
* ctl_* are the controller outputs at vddl, buffered here by kit cells
.subckt kinline_analog in out vcc vddl gnd iptat clk cmp ctl_code0 ctl_code1 ctl_code2 ctl_code3 ctl_range ctl_sense

* controller outputs into the analog blocks
XBUF0 code0 ctl_code0 vddl gnd sg13g2_buf_2
XBUF1 code1 ctl_code1 vddl gnd sg13g2_buf_2
XBUF2 code2 ctl_code2 vddl gnd sg13g2_buf_2
XBUF3 code3 ctl_code3 vddl gnd sg13g2_buf_2
XBUFR range_sel ctl_range vddl gnd sg13g2_buf_2
XBUFS sense_on ctl_sense vddl gnd sg13g2_buf_2
XBUFK clk_buf clk vddl gnd sg13g2_buf_2

XBIAS iptat code0 code1 code2 code3 range_sel iref idac vbb vcas vsw nbias ncas vcc vddl gnd vq bias
XARR in out vbb iref idac nbias ncas vcas vsw vcc gnd vq gain_array
XSENSE in out clk_buf cmp vcc vddl gnd nbias ncas sense_on sense_path
.ends kinline_analog
