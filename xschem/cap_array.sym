v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 180 -100 180 -100 -20 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=z1 dir=inout}
T {z1} 95 14 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=z2 dir=inout}
T {z2} 95 54 0 1 0.2 0.2 {}
L 4 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=z3 dir=inout}
T {z3} 95 94 0 1 0.2 0.2 {}
L 4 100 140 120 140 {}
B 5 117.5 137.5 122.5 142.5 {name=vss dir=inout}
T {vss} 95 134 0 1 0.2 0.2 {}
T {@symname} -40 -50 0 0 0.3 0.3 {}
T {@name} -40 -70 0 0 0.2 0.2 {}
