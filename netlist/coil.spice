* lumped coil model for the line and interstage inductors
.subckt coil a b l=100p
* series loss for q = 12 at 20 ghz, held constant over frequency
.param rs={2*3.14159265*20e9*l/12}
* end capacitance: 2 ff of pad and via plus 10 ff per nh of winding
.param cend={2f+l*1e-5}
L1 a mid {l}
R1 mid b {rs}
C1 a 0 {cend}
C2 b 0 {cend}
.ends coil
