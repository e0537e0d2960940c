v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -80 {}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -100 0 0 0.2 0.2 {hcenter=true}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd dir=inout}
L 4 -100 -60 -80 -60 {}
T {vdd} -75 -72 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vss dir=inout}
L 4 -100 -30 -80 -30 {}
T {vss} -75 -42 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=iin dir=inout}
L 4 -100 0 -80 0 {}
T {iin} -75 -12 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vref dir=in}
L 4 -100 30 -80 30 {}
T {vref} -75 18 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 100 0 80 0 {}
T {out} 75 -12 0 1 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=ibias dir=in}
L 4 -100 60 -80 60 {}
T {ibias} -75 48 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=fb dir=in}
L 4 -100 90 -80 90 {}
T {fb} -75 78 0 0 0.2 0.2 {}
