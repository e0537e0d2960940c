v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 120 0 0 {name=p4 lab=trim0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=trim1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=trim2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=trim3}
C {iopin.sym} -400 280 0 0 {name=p8 lab=it1}
C {iopin.sym} -400 320 0 0 {name=p9 lab=it2}
C {iopin.sym} -400 360 0 0 {name=p10 lab=it3}
T {reference diode and tail sinks} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MD w=50u l=8u ng=25 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {25 fingers of 2/8 = I0; L 8u keeps a tail within 1 % over 0.3 V} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MF1 w=34.56u l=8u ng=16 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=it1}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {34.56/8 in 16 fingers of 2.16 (5 nm grid): fixed 0.6912 I0} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 120 0 0 {name=MB10 w=2.2u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 320 90 0 0 {name=l9 sig_type=std_logic lab=it1}
C {lab_pin.sym} 280 120 0 0 {name=l10 sig_type=std_logic lab=g0}
C {lab_pin.sym} 320 150 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 120 0 0 {name=l12 sig_type=std_logic lab=vss}
T {1 unit of 2.2/8 (0.044 I0): bit 0} 340 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 240 0 0 {name=MB11 w=4.4u l=8u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 320 210 0 0 {name=l13 sig_type=std_logic lab=it1}
C {lab_pin.sym} 280 240 0 0 {name=l14 sig_type=std_logic lab=g1}
C {lab_pin.sym} 320 270 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 240 0 0 {name=l16 sig_type=std_logic lab=vss}
T {2 units of 2.2/8 (0.044 I0): bit 1} 340 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 360 0 0 {name=MB12 w=8.8u l=8u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 320 330 0 0 {name=l17 sig_type=std_logic lab=it1}
C {lab_pin.sym} 280 360 0 0 {name=l18 sig_type=std_logic lab=g2}
C {lab_pin.sym} 320 390 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 360 0 0 {name=l20 sig_type=std_logic lab=vss}
T {4 units of 2.2/8 (0.044 I0): bit 2} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 480 0 0 {name=MB13 w=17.6u l=8u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 320 450 0 0 {name=l21 sig_type=std_logic lab=it1}
C {lab_pin.sym} 280 480 0 0 {name=l22 sig_type=std_logic lab=g3}
C {lab_pin.sym} 320 510 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 480 0 0 {name=l24 sig_type=std_logic lab=vss}
T {8 units of 2.2/8 (0.044 I0): bit 3} 340 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MF2 w=34.56u l=8u ng=16 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l25 sig_type=std_logic lab=it2}
C {lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=iref}
C {lab_pin.sym} 620 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {34.56/8 in 16 fingers of 2.16 (5 nm grid): fixed 0.6912 I0} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 120 0 0 {name=MB20 w=2.2u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 90 0 0 {name=l29 sig_type=std_logic lab=it2}
C {lab_pin.sym} 580 120 0 0 {name=l30 sig_type=std_logic lab=g0}
C {lab_pin.sym} 620 150 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 120 0 0 {name=l32 sig_type=std_logic lab=vss}
T {1 unit of 2.2/8 (0.044 I0): bit 0} 640 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 240 0 0 {name=MB21 w=4.4u l=8u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 210 0 0 {name=l33 sig_type=std_logic lab=it2}
C {lab_pin.sym} 580 240 0 0 {name=l34 sig_type=std_logic lab=g1}
C {lab_pin.sym} 620 270 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 240 0 0 {name=l36 sig_type=std_logic lab=vss}
T {2 units of 2.2/8 (0.044 I0): bit 1} 640 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 360 0 0 {name=MB22 w=8.8u l=8u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 330 0 0 {name=l37 sig_type=std_logic lab=it2}
C {lab_pin.sym} 580 360 0 0 {name=l38 sig_type=std_logic lab=g2}
C {lab_pin.sym} 620 390 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 360 0 0 {name=l40 sig_type=std_logic lab=vss}
T {4 units of 2.2/8 (0.044 I0): bit 2} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 480 0 0 {name=MB23 w=17.6u l=8u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 450 0 0 {name=l41 sig_type=std_logic lab=it2}
C {lab_pin.sym} 580 480 0 0 {name=l42 sig_type=std_logic lab=g3}
C {lab_pin.sym} 620 510 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 480 0 0 {name=l44 sig_type=std_logic lab=vss}
T {8 units of 2.2/8 (0.044 I0): bit 3} 640 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MF3 w=34.56u l=8u ng=16 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 -30 0 0 {name=l45 sig_type=std_logic lab=it3}
C {lab_pin.sym} 880 0 0 0 {name=l46 sig_type=std_logic lab=iref}
C {lab_pin.sym} 920 30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l48 sig_type=std_logic lab=vss}
T {34.56/8 in 16 fingers of 2.16 (5 nm grid): fixed 0.6912 I0} 940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 120 0 0 {name=MB30 w=2.2u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 90 0 0 {name=l49 sig_type=std_logic lab=it3}
C {lab_pin.sym} 880 120 0 0 {name=l50 sig_type=std_logic lab=g0}
C {lab_pin.sym} 920 150 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 120 0 0 {name=l52 sig_type=std_logic lab=vss}
T {1 unit of 2.2/8 (0.044 I0): bit 0} 940 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 240 0 0 {name=MB31 w=4.4u l=8u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 210 0 0 {name=l53 sig_type=std_logic lab=it3}
C {lab_pin.sym} 880 240 0 0 {name=l54 sig_type=std_logic lab=g1}
C {lab_pin.sym} 920 270 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 240 0 0 {name=l56 sig_type=std_logic lab=vss}
T {2 units of 2.2/8 (0.044 I0): bit 1} 940 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 360 0 0 {name=MB32 w=8.8u l=8u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 330 0 0 {name=l57 sig_type=std_logic lab=it3}
C {lab_pin.sym} 880 360 0 0 {name=l58 sig_type=std_logic lab=g2}
C {lab_pin.sym} 920 390 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 360 0 0 {name=l60 sig_type=std_logic lab=vss}
T {4 units of 2.2/8 (0.044 I0): bit 2} 940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 480 0 0 {name=MB33 w=17.6u l=8u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 450 0 0 {name=l61 sig_type=std_logic lab=it3}
C {lab_pin.sym} 880 480 0 0 {name=l62 sig_type=std_logic lab=g3}
C {lab_pin.sym} 920 510 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 480 0 0 {name=l64 sig_type=std_logic lab=vss}
T {8 units of 2.2/8 (0.044 I0): bit 3} 940 460 0 0 0.2 0.2 {}
T {gate switches: a bit's units take the diode's gate or vss; no switch in the tail path} 0 620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=MS0 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 690 0 0 {name=l65 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 720 0 0 {name=l66 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 20 750 0 0 {name=l67 sig_type=std_logic lab=g0}
C {lab_pin.sym} 20 720 0 0 {name=l68 sig_type=std_logic lab=vss}
T {pass: static, size free} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=MG0 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 810 0 0 {name=l69 sig_type=std_logic lab=g0}
C {lab_pin.sym} -20 840 0 0 {name=l70 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 20 870 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 840 0 0 {name=l72 sig_type=std_logic lab=vss}
T {holds an off bit at vss} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MIP0 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 990 0 0 {name=l73 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} -20 960 0 0 {name=l74 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 20 930 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1080 0 0 {name=MIN0 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1050 0 0 {name=l77 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} -20 1080 0 0 {name=l78 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 20 1110 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1080 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 720 0 0 {name=MS1 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 320 690 0 0 {name=l81 sig_type=std_logic lab=iref}
C {lab_pin.sym} 280 720 0 0 {name=l82 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 320 750 0 0 {name=l83 sig_type=std_logic lab=g1}
C {lab_pin.sym} 320 720 0 0 {name=l84 sig_type=std_logic lab=vss}
T {pass: static, size free} 340 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 840 0 0 {name=MG1 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 320 810 0 0 {name=l85 sig_type=std_logic lab=g1}
C {lab_pin.sym} 280 840 0 0 {name=l86 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 320 870 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 840 0 0 {name=l88 sig_type=std_logic lab=vss}
T {holds an off bit at vss} 340 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 960 0 0 {name=MIP1 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 320 990 0 0 {name=l89 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 280 960 0 0 {name=l90 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 320 930 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 960 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1080 0 0 {name=MIN1 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 320 1050 0 0 {name=l93 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 280 1080 0 0 {name=l94 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 320 1110 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1080 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 720 0 0 {name=MS2 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 690 0 0 {name=l97 sig_type=std_logic lab=iref}
C {lab_pin.sym} 580 720 0 0 {name=l98 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 620 750 0 0 {name=l99 sig_type=std_logic lab=g2}
C {lab_pin.sym} 620 720 0 0 {name=l100 sig_type=std_logic lab=vss}
T {pass: static, size free} 640 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 840 0 0 {name=MG2 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 810 0 0 {name=l101 sig_type=std_logic lab=g2}
C {lab_pin.sym} 580 840 0 0 {name=l102 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 620 870 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 840 0 0 {name=l104 sig_type=std_logic lab=vss}
T {holds an off bit at vss} 640 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 960 0 0 {name=MIP2 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 620 990 0 0 {name=l105 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 580 960 0 0 {name=l106 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 620 930 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 960 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1080 0 0 {name=MIN2 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 620 1050 0 0 {name=l109 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 580 1080 0 0 {name=l110 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 620 1110 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1080 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 720 0 0 {name=MS3 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 690 0 0 {name=l113 sig_type=std_logic lab=iref}
C {lab_pin.sym} 880 720 0 0 {name=l114 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 920 750 0 0 {name=l115 sig_type=std_logic lab=g3}
C {lab_pin.sym} 920 720 0 0 {name=l116 sig_type=std_logic lab=vss}
T {pass: static, size free} 940 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 840 0 0 {name=MG3 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 810 0 0 {name=l117 sig_type=std_logic lab=g3}
C {lab_pin.sym} 880 840 0 0 {name=l118 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 920 870 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 840 0 0 {name=l120 sig_type=std_logic lab=vss}
T {holds an off bit at vss} 940 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 960 0 0 {name=MIP3 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 920 990 0 0 {name=l121 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 880 960 0 0 {name=l122 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 920 930 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 960 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1080 0 0 {name=MIN3 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 920 1050 0 0 {name=l125 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 880 1080 0 0 {name=l126 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 920 1110 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1080 0 0 {name=l128 sig_type=std_logic lab=vss}
