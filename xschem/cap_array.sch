v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=z1}
C {iopin.sym} -300 40 0 0 {name=p2 lab=z2}
C {iopin.sym} -300 80 0 0 {name=p3 lab=z3}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
T {unit cap_cmim 25 x 25 um (0.94 pF); bottom plates at vss; 33:16:8 units, 31.07 / 15.06 / 7.53 pF: a filter run of the vdba at 10 uA, tt, put 2.0 MHz at 30.08 / 15.04 / 7.52 pF; the 24 + 24 pair's excess phase predistorts C1 by +2.4 %, nearer one unit (+3.1 %) than none} 0 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=25u l=25u m=33 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=z1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
T {33 units} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=C2 w=25u l=25u m=16 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 250 -30 0 0 {name=l3 sig_type=std_logic lab=z2}
C {lab_pin.sym} 250 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {16 units} 290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C3 w=25u l=25u m=8 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l5 sig_type=std_logic lab=z3}
C {lab_pin.sym} 500 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {8 units} 540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 0 0 0 {name=Cdum w=25u l=25u m=33 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 750 -30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {the dummy ring around the 8 x 7 array less its unit on C1, both plates at vss} 790 -20 0 0 0.2 0.2 {}
