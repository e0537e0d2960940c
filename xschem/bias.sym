v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -90 80 90 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout}
L 4 0 -130 0 -90 {}
T {vdd} 5 -85 0 0 0.2 0.2 {}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
L 4 0 90 0 130 {}
T {vss} 5 65 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=iref_dac dir=out}
L 4 80 -60 120 -60 {}
T {iref_dac} 75 -66 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=ib_tia dir=out}
L 4 80 -30 120 -30 {}
T {ib_tia} 75 -36 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=ib_buf1 dir=out}
L 4 80 0 120 0 {}
T {ib_buf1} 75 -6 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=ib_buf2 dir=out}
L 4 80 30 120 30 {}
T {ib_buf2} 75 24 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=ib_buf3 dir=out}
L 4 80 60 120 60 {}
T {ib_buf3} 75 54 0 1 0.2 0.2 {}
T {@symname} -70 -20 0 0 0.25 0.25 {}
T {@name} -70 10 0 0 0.25 0.25 {}
