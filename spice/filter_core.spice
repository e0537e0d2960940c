* three vdba stages with every n on out, and the 4:2:1 capacitor array; drawn by layout/filter_core.tcl,
* so its wiring comes from the extraction
.subckt filter_core vdd vss vin out it1 it2 it3 ib_buf1 ib_buf2 ib_buf3
x1 vdd vss vin out z1 w1 it1 ib_buf1 vdba
x2 vdd vss w1 out z2 w2 it2 ib_buf2 vdba
x3 vdd vss w2 out z3 out it3 ib_buf3 vdba
xcap z1 z2 z3 vss cap_array

* clamps to out: while out charges from 0 V at power-up, vin (1.87 V under 300 uA of light), w1
* and w2 run ahead of it; each nmos diode holds its stage's off side within about a threshold
* (reverse VEB of VDBA1's n side, VCE of VDBA2's n side). Off in use: vgs 0, vsb 1.2 V or more.
xclamp vin vin out vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xclamp1 w1 w1 out vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
xclamp2 w2 w2 out vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1

.ends filter_core
