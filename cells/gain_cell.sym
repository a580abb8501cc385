v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 160 80 160 {}
L 4 -80 -20 -80 160 {}
L 4 80 -20 80 160 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=base dir=inout}
L 4 -100 0 -80 0 {}
T {base} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=coll dir=inout}
L 4 -100 20 -80 20 {}
T {coll} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=lm_a dir=inout}
L 4 -100 40 -80 40 {}
T {lm_a} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=lm_b dir=inout}
L 4 -100 60 -80 60 {}
T {lm_b} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vcas dir=inout}
L 4 -100 80 -80 80 {}
T {vcas} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vsw dir=inout}
L 4 -100 100 -80 100 {}
T {vsw} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vq dir=inout}
L 4 -100 120 -80 120 {}
T {vq} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vss dir=inout}
L 4 -100 140 -80 140 {}
T {vss} -75 134 0 0 0.15 0.15 {}
T {@symname} -60 165 0 0 0.2 0.2 {}
T {@name} 85 -20 0 0 0.2 0.2 {}
