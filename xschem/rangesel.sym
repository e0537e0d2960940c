v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 140 -100 140 -100 -20 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=vdd dir=inout}
T {vdd} 95 14 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
T {vss} 95 54 0 1 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=range dir=in}
T {range} -95 14 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=a dir=inout}
T {a} -95 54 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=b dir=inout}
T {b} -95 94 0 0 0.2 0.2 {}
L 4 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=y dir=inout}
T {y} 95 94 0 1 0.2 0.2 {}
T {@symname} -40 -50 0 0 0.3 0.3 {}
T {@name} -40 -70 0 0 0.2 0.2 {}
