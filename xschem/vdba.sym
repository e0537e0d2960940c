v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 -80 60 -60 60 {}
L 4 60 60 80 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=p dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=n dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=z dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=w dir=out}
B 5 -82.5 57.5 -77.5 62.5 {name=itail dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=ibuf dir=in}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 80 0 0 0.2 0.2 {}
T {p} -55 -50 0 0 0.2 0.2 {}
T {n} -55 -10 0 0 0.2 0.2 {}
T {z} 55 -50 0 1 0.2 0.2 {}
T {w} 55 -10 0 1 0.2 0.2 {}
T {itail} -55 50 0 0 0.2 0.2 {}
T {ibuf} 55 50 0 1 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.25 0.25 {}
T {@name} -30 20 0 0 0.2 0.2 {}
