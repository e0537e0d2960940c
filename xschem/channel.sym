v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path channel.sym]]/../spice/channel.spice])"
}
V {}
S {}
E {}
L 4 -120 -130 120 -130 {}
L 4 120 -130 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -130 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -155 0 0 0.2 0.2 {hcenter=true}
B 5 -142.5 -102.5 -137.5 -97.5 {name=vdd dir=inout}
L 4 -140 -100 -120 -100 {}
T {vdd} -115 -112 0 0 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=vss dir=inout}
L 4 -140 -70 -120 -70 {}
T {vss} -115 -82 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=iin dir=inout}
L 4 -140 -20 -120 -20 {}
T {iin} -115 -32 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=vref dir=in}
L 4 -140 10 -120 10 {}
T {vref} -115 -2 0 0 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=out dir=out}
L 4 140 -20 120 -20 {}
T {out} 115 -32 0 1 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=trim0 dir=in}
L 4 -140 60 -120 60 {}
T {trim0} -115 48 0 0 0.2 0.2 {}
B 5 -142.5 87.5 -137.5 92.5 {name=trim1 dir=in}
L 4 -140 90 -120 90 {}
T {trim1} -115 78 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=trim2 dir=in}
L 4 -140 120 -120 120 {}
T {trim2} -115 108 0 0 0.2 0.2 {}
B 5 -142.5 147.5 -137.5 152.5 {name=trim3 dir=in}
L 4 -140 150 -120 150 {}
T {trim3} -115 138 0 0 0.2 0.2 {}
