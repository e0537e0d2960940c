v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=range}
C {iopin.sym} -400 120 0 0 {name=p4 lab=a}
C {iopin.sym} -400 160 0 0 {name=p5 lab=b}
C {iopin.sym} -400 200 0 0 {name=p6 lab=y}
T {two inverters on range: rb = not range, r = range; the pin sees one small gate,} 0 -160 0 0 0.3 0.3 {}
T {and both switches' gates are driven to the rails from inside the block} 0 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MI1P w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=rb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=range}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MI1N w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=rb}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=range}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l8 sig_type=std_logic lab=vss}
T {static logic, size free: minimum L; no static current at the rails} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MI2P w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 420 30 0 1 {name=l9 sig_type=std_logic lab=r}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=rb}
C {lab_pin.sym} 420 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 120 0 0 {name=MI2N w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 420 90 0 1 {name=l13 sig_type=std_logic lab=r}
C {lab_pin.sym} 380 120 0 0 {name=l14 sig_type=std_logic lab=rb}
C {lab_pin.sym} 420 150 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 120 0 1 {name=l16 sig_type=std_logic lab=vss}
T {as MI1: r follows range} 440 -20 0 0 0.2 0.2 {}
T {transmission gates: range low (0 V) joins a to y, range high (vdd) joins b to y} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MAN w=6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 390 0 1 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 420 0 0 {name=l18 sig_type=std_logic lab=rb}
C {lab_pin.sym} 20 450 0 1 {name=l19 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 420 0 1 {name=l20 sig_type=std_logic lab=vss}
T {6/0.45, bulk at vss (body effect taken, no isolbox): carries the gate over the window;} 40 400 0 0 0.2 0.2 {}
T {the gate's Ron at most 1.02 kOhm over 1.15..1.55 V (ss, 105 C; rangesel_ron) against 2 kOhm} 40 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 540 0 0 {name=MAP w=6u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 570 0 1 {name=l21 sig_type=std_logic lab=y}
C {lab_pin.sym} -20 540 0 0 {name=l22 sig_type=std_logic lab=r}
C {lab_pin.sym} 20 510 0 1 {name=l23 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 540 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {6/0.4, nwell at vdd: off below ~1.2 V at ss, -40 C; keeps the gate at 1.67 kOhm} 40 520 0 0 0.2 0.2 {}
T {in a's 1.87 V overload (ss, 105 C), where the nmos alone gives 5.1 kOhm} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 420 0 0 {name=MBN w=6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 390 0 1 {name=l25 sig_type=std_logic lab=b}
C {lab_pin.sym} 580 420 0 0 {name=l26 sig_type=std_logic lab=r}
C {lab_pin.sym} 620 450 0 1 {name=l27 sig_type=std_logic lab=y}
C {lab_pin.sym} 620 420 0 1 {name=l28 sig_type=std_logic lab=vss}
T {as MAN, for b} 640 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 540 0 0 {name=MBP w=6u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 620 570 0 1 {name=l29 sig_type=std_logic lab=y}
C {lab_pin.sym} 580 540 0 0 {name=l30 sig_type=std_logic lab=rb}
C {lab_pin.sym} 620 510 0 1 {name=l31 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 540 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {as MAP, for b} 640 520 0 0 0.2 0.2 {}
T {single fingers (ng=1): a multi-finger sg13_hv device once stopped Newton in a deck of this project;
about 41 fF on the selected input (y's side included), 6 fF on the other, 20 fF on y} 0 660 0 0 0.2 0.2 {}
