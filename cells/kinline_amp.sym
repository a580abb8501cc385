v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* kinline_amp is netlist/kinline_analog.spice with the kinline_cal controller, as in benches/cal.sp"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 -120 80 120 80 {}
L 4 -120 -80 -120 80 {}
L 4 120 -80 120 80 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=in dir=in}
L 4 -140 -60 -120 -60 {}
T {in} -115 -66 0 0 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=out dir=out}
L 4 120 -60 140 -60 {}
T {out} 115 -66 0 1 0.2 0.2 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vcc dir=inout}
L 4 -40 -100 -40 -80 {}
T {vcc} -40 -76 0 0 0.2 0.2 {hcenter=true}
B 5 37.5 -102.5 42.5 -97.5 {name=vddl dir=inout}
L 4 40 -100 40 -80 {}
T {vddl} 40 -76 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 97.5 2.5 102.5 {name=gnd dir=inout}
L 4 0 80 0 100 {}
T {gnd} 0 62 0 0 0.2 0.2 {hcenter=true}
B 5 -142.5 -32.5 -137.5 -27.5 {name=iptat dir=in}
L 4 -140 -30 -120 -30 {}
T {iptat} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=clk dir=in}
L 4 -140 10 -120 10 {}
T {clk} -115 4 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=rst_n dir=in}
L 4 -140 30 -120 30 {}
T {rst_n} -115 24 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=range_lo dir=in}
L 4 -140 50 -120 50 {}
T {range_lo} -115 44 0 0 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=done dir=out}
L 4 120 10 140 10 {}
T {done} 115 4 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=code[3:0] dir=out}
L 4 120 30 140 30 {bus=true}
T {code[3:0]} 115 24 0 1 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 0 0 0 0.2 0.2 {hcenter=true}
