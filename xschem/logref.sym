v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -110 80 110 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout}
L 4 0 -150 0 -110 {}
T {vdd} 5 -105 0 0 0.2 0.2 {}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
L 4 0 110 0 150 {}
T {vss} 5 85 0 0 0.2 0.2 {}
B 5 117.5 -78.5 122.5 -73.5 {name=ibg_r dir=out}
L 4 80 -75 120 -75 {}
T {ibg_r} 75 -81 0 1 0.2 0.2 {}
B 5 117.5 -48.5 122.5 -43.5 {name=ibg_os dir=out}
L 4 80 -45 120 -45 {}
T {ibg_os} 75 -51 0 1 0.2 0.2 {}
B 5 117.5 -18.5 122.5 -13.5 {name=ibg_gc dir=out}
L 4 80 -15 120 -15 {}
T {ibg_gc} 75 -21 0 1 0.2 0.2 {}
B 5 117.5 12.5 122.5 17.5 {name=iptat_gc dir=out}
L 4 80 15 120 15 {}
T {iptat_gc} 75 9 0 1 0.2 0.2 {}
B 5 117.5 42.5 122.5 47.5 {name=ib_a1 dir=out}
L 4 80 45 120 45 {}
T {ib_a1} 75 39 0 1 0.2 0.2 {}
B 5 117.5 72.5 122.5 77.5 {name=ib_a2 dir=out}
L 4 80 75 120 75 {}
T {ib_a2} 75 69 0 1 0.2 0.2 {}
T {@symname} -70 -20 0 0 0.25 0.25 {}
T {@name} -70 10 0 0 0.25 0.25 {}
