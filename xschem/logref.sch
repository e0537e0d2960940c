v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -1400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1400 -1360 0 0 {name=p2 lab=vss}
C {opin.sym} -1400 -1320 0 0 {name=p3 lab=ibg_r}
C {opin.sym} -1400 -1280 0 0 {name=p4 lab=ibg_os}
C {opin.sym} -1400 -1240 0 0 {name=p5 lab=ibg_gc}
C {opin.sym} -1400 -1200 0 0 {name=p6 lab=iptat_gc}
C {opin.sym} -1400 -1160 0 0 {name=p7 lab=ib_a1}
C {opin.sym} -1400 -1120 0 0 {name=p8 lab=ib_a2}
T {logref: I_BG = V_BG / R_a and I_PTAT = V_T ln 8 / R_b, about 1.0 uA each at tt, 27 C, every resistor a 1u x 106.5u rppd stripe} -1400 -1560 0 0 0.4 0.4 {}
T {I_PTAT: a dVBE cell, 4 against 32 npn13G2 (ratio 8), separate unit instances, equal collector currents from one pmos mirror;
I_BG: the VBE of Q3 across R_a (38 stripes) plus 0.4025 of I_PTAT, summed as currents in the diode MPv (a current-mode bandgap),
so V_BG = I_BG R_a = VBE + 0.4025 (R_a / R_b) dVBE, about 1.053 V and flat; R_a / R_b = 19 in like stripes.
Outputs: unit pmos 12u/27u with a 9u/2u cascode each; ibg_r, ibg_os, ibg_gc one I_BG unit, iptat_gc one I_PTAT unit, ib_a1 and ib_a2 two I_BG units.
No npn13G2 at zero bias and no npn dummies; every npn13G2 carries selft=0 (self-heating ~0.1 K; the thermal node stalls cold ramps).} -1400 -1520 0 0 0.25 0.25 {}
T {PTAT core (as the bias cell): Q1 4 units, Q2 32 units on one base line vb; M1 and M2 hold both collectors near vb} -400 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 0 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} -380 -30 0 1 {name=l1 sig_type=std_logic lab=vb}
C {lab_pin.sym} -420 0 0 0 {name=l2 sig_type=std_logic lab=vb}
C {lab_pin.sym} -380 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -280 0 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} -260 -30 0 1 {name=l5 sig_type=std_logic lab=vb}
C {lab_pin.sym} -300 0 0 0 {name=l6 sig_type=std_logic lab=vb}
C {lab_pin.sym} -260 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -260 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -160 0 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} -140 -30 0 1 {name=l9 sig_type=std_logic lab=vb}
C {lab_pin.sym} -180 0 0 0 {name=l10 sig_type=std_logic lab=vb}
C {lab_pin.sym} -140 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -40 0 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} -20 -30 0 1 {name=l13 sig_type=std_logic lab=vb}
C {lab_pin.sym} -60 0 0 0 {name=l14 sig_type=std_logic lab=vb}
C {lab_pin.sym} -20 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {q1: 4 units, diode, 0.25 uA each, VCE = VBE 0.51..0.75 V} -400 60 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 220 -30 0 1 {name=l17 sig_type=std_logic lab=c2}
C {lab_pin.sym} 180 0 0 0 {name=l18 sig_type=std_logic lab=vb}
C {lab_pin.sym} 220 30 0 1 {name=l19 sig_type=std_logic lab=eb}
C {lab_pin.sym} 220 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 340 -30 0 1 {name=l21 sig_type=std_logic lab=c2}
C {lab_pin.sym} 300 0 0 0 {name=l22 sig_type=std_logic lab=vb}
C {lab_pin.sym} 340 30 0 1 {name=l23 sig_type=std_logic lab=eb}
C {lab_pin.sym} 340 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 0 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 460 -30 0 1 {name=l25 sig_type=std_logic lab=c2}
C {lab_pin.sym} 420 0 0 0 {name=l26 sig_type=std_logic lab=vb}
C {lab_pin.sym} 460 30 0 1 {name=l27 sig_type=std_logic lab=eb}
C {lab_pin.sym} 460 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 0 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 580 -30 0 1 {name=l29 sig_type=std_logic lab=c2}
C {lab_pin.sym} 540 0 0 0 {name=l30 sig_type=std_logic lab=vb}
C {lab_pin.sym} 580 30 0 1 {name=l31 sig_type=std_logic lab=eb}
C {lab_pin.sym} 580 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 680 0 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 700 -30 0 1 {name=l33 sig_type=std_logic lab=c2}
C {lab_pin.sym} 660 0 0 0 {name=l34 sig_type=std_logic lab=vb}
C {lab_pin.sym} 700 30 0 1 {name=l35 sig_type=std_logic lab=eb}
C {lab_pin.sym} 700 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 820 -30 0 1 {name=l37 sig_type=std_logic lab=c2}
C {lab_pin.sym} 780 0 0 0 {name=l38 sig_type=std_logic lab=vb}
C {lab_pin.sym} 820 30 0 1 {name=l39 sig_type=std_logic lab=eb}
C {lab_pin.sym} 820 0 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 0 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 940 -30 0 1 {name=l41 sig_type=std_logic lab=c2}
C {lab_pin.sym} 900 0 0 0 {name=l42 sig_type=std_logic lab=vb}
C {lab_pin.sym} 940 30 0 1 {name=l43 sig_type=std_logic lab=eb}
C {lab_pin.sym} 940 0 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1060 -30 0 1 {name=l45 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1020 0 0 0 {name=l46 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1060 30 0 1 {name=l47 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1060 0 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 160 0 0 {name=Q2_9 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 220 130 0 1 {name=l49 sig_type=std_logic lab=c2}
C {lab_pin.sym} 180 160 0 0 {name=l50 sig_type=std_logic lab=vb}
C {lab_pin.sym} 220 190 0 1 {name=l51 sig_type=std_logic lab=eb}
C {lab_pin.sym} 220 160 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 160 0 0 {name=Q2_10 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 340 130 0 1 {name=l53 sig_type=std_logic lab=c2}
C {lab_pin.sym} 300 160 0 0 {name=l54 sig_type=std_logic lab=vb}
C {lab_pin.sym} 340 190 0 1 {name=l55 sig_type=std_logic lab=eb}
C {lab_pin.sym} 340 160 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 160 0 0 {name=Q2_11 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 460 130 0 1 {name=l57 sig_type=std_logic lab=c2}
C {lab_pin.sym} 420 160 0 0 {name=l58 sig_type=std_logic lab=vb}
C {lab_pin.sym} 460 190 0 1 {name=l59 sig_type=std_logic lab=eb}
C {lab_pin.sym} 460 160 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 160 0 0 {name=Q2_12 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 580 130 0 1 {name=l61 sig_type=std_logic lab=c2}
C {lab_pin.sym} 540 160 0 0 {name=l62 sig_type=std_logic lab=vb}
C {lab_pin.sym} 580 190 0 1 {name=l63 sig_type=std_logic lab=eb}
C {lab_pin.sym} 580 160 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 680 160 0 0 {name=Q2_13 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 700 130 0 1 {name=l65 sig_type=std_logic lab=c2}
C {lab_pin.sym} 660 160 0 0 {name=l66 sig_type=std_logic lab=vb}
C {lab_pin.sym} 700 190 0 1 {name=l67 sig_type=std_logic lab=eb}
C {lab_pin.sym} 700 160 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 160 0 0 {name=Q2_14 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 820 130 0 1 {name=l69 sig_type=std_logic lab=c2}
C {lab_pin.sym} 780 160 0 0 {name=l70 sig_type=std_logic lab=vb}
C {lab_pin.sym} 820 190 0 1 {name=l71 sig_type=std_logic lab=eb}
C {lab_pin.sym} 820 160 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 160 0 0 {name=Q2_15 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 940 130 0 1 {name=l73 sig_type=std_logic lab=c2}
C {lab_pin.sym} 900 160 0 0 {name=l74 sig_type=std_logic lab=vb}
C {lab_pin.sym} 940 190 0 1 {name=l75 sig_type=std_logic lab=eb}
C {lab_pin.sym} 940 160 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 160 0 0 {name=Q2_16 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1060 130 0 1 {name=l77 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1020 160 0 0 {name=l78 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1060 190 0 1 {name=l79 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1060 160 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 320 0 0 {name=Q2_17 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 220 290 0 1 {name=l81 sig_type=std_logic lab=c2}
C {lab_pin.sym} 180 320 0 0 {name=l82 sig_type=std_logic lab=vb}
C {lab_pin.sym} 220 350 0 1 {name=l83 sig_type=std_logic lab=eb}
C {lab_pin.sym} 220 320 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 320 0 0 {name=Q2_18 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 340 290 0 1 {name=l85 sig_type=std_logic lab=c2}
C {lab_pin.sym} 300 320 0 0 {name=l86 sig_type=std_logic lab=vb}
C {lab_pin.sym} 340 350 0 1 {name=l87 sig_type=std_logic lab=eb}
C {lab_pin.sym} 340 320 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 320 0 0 {name=Q2_19 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 460 290 0 1 {name=l89 sig_type=std_logic lab=c2}
C {lab_pin.sym} 420 320 0 0 {name=l90 sig_type=std_logic lab=vb}
C {lab_pin.sym} 460 350 0 1 {name=l91 sig_type=std_logic lab=eb}
C {lab_pin.sym} 460 320 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 320 0 0 {name=Q2_20 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 580 290 0 1 {name=l93 sig_type=std_logic lab=c2}
C {lab_pin.sym} 540 320 0 0 {name=l94 sig_type=std_logic lab=vb}
C {lab_pin.sym} 580 350 0 1 {name=l95 sig_type=std_logic lab=eb}
C {lab_pin.sym} 580 320 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 680 320 0 0 {name=Q2_21 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 700 290 0 1 {name=l97 sig_type=std_logic lab=c2}
C {lab_pin.sym} 660 320 0 0 {name=l98 sig_type=std_logic lab=vb}
C {lab_pin.sym} 700 350 0 1 {name=l99 sig_type=std_logic lab=eb}
C {lab_pin.sym} 700 320 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 320 0 0 {name=Q2_22 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 820 290 0 1 {name=l101 sig_type=std_logic lab=c2}
C {lab_pin.sym} 780 320 0 0 {name=l102 sig_type=std_logic lab=vb}
C {lab_pin.sym} 820 350 0 1 {name=l103 sig_type=std_logic lab=eb}
C {lab_pin.sym} 820 320 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 320 0 0 {name=Q2_23 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 940 290 0 1 {name=l105 sig_type=std_logic lab=c2}
C {lab_pin.sym} 900 320 0 0 {name=l106 sig_type=std_logic lab=vb}
C {lab_pin.sym} 940 350 0 1 {name=l107 sig_type=std_logic lab=eb}
C {lab_pin.sym} 940 320 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 320 0 0 {name=Q2_24 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1060 290 0 1 {name=l109 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1020 320 0 0 {name=l110 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1060 350 0 1 {name=l111 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1060 320 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 480 0 0 {name=Q2_25 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 220 450 0 1 {name=l113 sig_type=std_logic lab=c2}
C {lab_pin.sym} 180 480 0 0 {name=l114 sig_type=std_logic lab=vb}
C {lab_pin.sym} 220 510 0 1 {name=l115 sig_type=std_logic lab=eb}
C {lab_pin.sym} 220 480 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 320 480 0 0 {name=Q2_26 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 340 450 0 1 {name=l117 sig_type=std_logic lab=c2}
C {lab_pin.sym} 300 480 0 0 {name=l118 sig_type=std_logic lab=vb}
C {lab_pin.sym} 340 510 0 1 {name=l119 sig_type=std_logic lab=eb}
C {lab_pin.sym} 340 480 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 440 480 0 0 {name=Q2_27 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 460 450 0 1 {name=l121 sig_type=std_logic lab=c2}
C {lab_pin.sym} 420 480 0 0 {name=l122 sig_type=std_logic lab=vb}
C {lab_pin.sym} 460 510 0 1 {name=l123 sig_type=std_logic lab=eb}
C {lab_pin.sym} 460 480 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 560 480 0 0 {name=Q2_28 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 580 450 0 1 {name=l125 sig_type=std_logic lab=c2}
C {lab_pin.sym} 540 480 0 0 {name=l126 sig_type=std_logic lab=vb}
C {lab_pin.sym} 580 510 0 1 {name=l127 sig_type=std_logic lab=eb}
C {lab_pin.sym} 580 480 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 680 480 0 0 {name=Q2_29 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 700 450 0 1 {name=l129 sig_type=std_logic lab=c2}
C {lab_pin.sym} 660 480 0 0 {name=l130 sig_type=std_logic lab=vb}
C {lab_pin.sym} 700 510 0 1 {name=l131 sig_type=std_logic lab=eb}
C {lab_pin.sym} 700 480 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 480 0 0 {name=Q2_30 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 820 450 0 1 {name=l133 sig_type=std_logic lab=c2}
C {lab_pin.sym} 780 480 0 0 {name=l134 sig_type=std_logic lab=vb}
C {lab_pin.sym} 820 510 0 1 {name=l135 sig_type=std_logic lab=eb}
C {lab_pin.sym} 820 480 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 920 480 0 0 {name=Q2_31 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 940 450 0 1 {name=l137 sig_type=std_logic lab=c2}
C {lab_pin.sym} 900 480 0 0 {name=l138 sig_type=std_logic lab=vb}
C {lab_pin.sym} 940 510 0 1 {name=l139 sig_type=std_logic lab=eb}
C {lab_pin.sym} 940 480 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 480 0 0 {name=Q2_32 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1060 450 0 1 {name=l141 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1020 480 0 0 {name=l142 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1060 510 0 1 {name=l143 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1060 480 0 1 {name=l144 sig_type=std_logic lab=vss}
T {q2: 32 units, N = 8 per unit current; 31 nA each, VCE 0.44..0.71 V} 200 620 0 0 0.25 0.25 {}
T {4 against 32 and not 1 against 8: the kit draws 10 % area per instance, so dVBE spreads 0.106 V_T / sqrt(units a side);} 200 645 0 0 0.25 0.25 {}
T {4 + 32 units put ibg_gc / iptat_gc at 1.35 % (1 sigma, 30 samples, logref_ratio bench) against 2.9 % for a 1 + 8 variant} 200 670 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=RB1 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 1300 70 0 1 {name=l145 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1300 130 0 1 {name=l146 sig_type=std_logic lab=rb_1}
C {sg13g2_pr/rppd.sym} 1300 300 0 0 {name=RB2 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 1300 270 0 1 {name=l147 sig_type=std_logic lab=rb_1}
C {lab_pin.sym} 1300 330 0 1 {name=l148 sig_type=std_logic lab=vss}
T {r_b: 2 stripes 1u/106.5u, 54.9 k; I_PTAT = dVBE / R_b = 0.9995 uA at 27 C tt;} 1360 80 0 0 0.25 0.25 {}
T {the model's dVBE is NF (1 + TNF dT) V_T ln 8: 1.0195 V_T ln 8 at 27 C, 1.0097 at -40 C, 1.0318 at 105 C} 1360 105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -300 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=10u l=2u}
C {lab_pin.sym} -380 -330 0 1 {name=l149 sig_type=std_logic lab=g1}
C {lab_pin.sym} -420 -300 0 0 {name=l150 sig_type=std_logic lab=g1}
C {lab_pin.sym} -380 -270 0 1 {name=l151 sig_type=std_logic lab=vb}
C {lab_pin.sym} -380 -300 0 1 {name=l152 sig_type=std_logic lab=vss}
T {10u/2u diode, weak inversion: g1 = vb + VGS} -360 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -300 0 0 {name=M2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=10u l=2u}
C {lab_pin.sym} 220 -330 0 1 {name=l153 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 180 -300 0 0 {name=l154 sig_type=std_logic lab=g1}
C {lab_pin.sym} 220 -270 0 1 {name=l155 sig_type=std_logic lab=c2}
C {lab_pin.sym} 220 -300 0 1 {name=l156 sig_type=std_logic lab=vss}
T {as m1: c2 held near vb, so VCE(Q2) ~ VBE - dVBE} 240 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -800 0 0 {name=MPa model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=12u l=27u}
C {lab_pin.sym} -380 -830 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -800 0 0 {name=l158 sig_type=std_logic lab=vgp}
C {lab_pin.sym} -380 -770 0 1 {name=l159 sig_type=std_logic lab=sa}
C {lab_pin.sym} -380 -800 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -660 0 0 {name=MCa model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=9u l=2u}
C {lab_pin.sym} -380 -690 0 1 {name=l161 sig_type=std_logic lab=sa}
C {lab_pin.sym} -420 -660 0 0 {name=l162 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} -380 -630 0 1 {name=l163 sig_type=std_logic lab=g1}
C {lab_pin.sym} -380 -660 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -800 0 0 {name=MPb model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=12u l=27u}
C {lab_pin.sym} 220 -830 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -800 0 0 {name=l166 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 220 -770 0 1 {name=l167 sig_type=std_logic lab=sb}
C {lab_pin.sym} 220 -800 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -660 0 0 {name=MCb model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=9u l=2u}
C {lab_pin.sym} 220 -690 0 1 {name=l169 sig_type=std_logic lab=sb}
C {lab_pin.sym} 180 -660 0 0 {name=l170 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 220 -630 0 1 {name=l171 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 220 -660 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {core mirror: two output units (12u/27u, 324 um2, gm/Id 4.7: 0.12 % a device) with 9u/2u cascodes;} -400 -900 0 0 0.25 0.25 {}
T {its error d enters I_PTAT as d / ln 8} -400 -875 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 600 -300 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 -330 0 1 {name=l173 sig_type=std_logic lab=c5}
C {lab_pin.sym} 580 -300 0 0 {name=l174 sig_type=std_logic lab=vb}
C {lab_pin.sym} 620 -270 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -300 0 1 {name=l176 sig_type=std_logic lab=vss}
T {1 unit at I_PTAT / 4: the vcasp branch, VCE ~ VBE} 640 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -450 0 0 {name=M5 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2.5u l=2u}
C {lab_pin.sym} 620 -480 0 1 {name=l177 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 580 -450 0 0 {name=l178 sig_type=std_logic lab=g1}
C {lab_pin.sym} 620 -420 0 1 {name=l179 sig_type=std_logic lab=c5}
C {lab_pin.sym} 620 -450 0 1 {name=l180 sig_type=std_logic lab=vss}
T {m1 / 4 at I / 4: c5 near vb} 640 -490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -800 0 0 {name=MB model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=30u}
C {lab_pin.sym} 620 -830 0 1 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -800 0 0 {name=l182 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 620 -770 0 1 {name=l183 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 620 -800 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {1u/30u diode at 0.25 uA: vcasp ~ vdd - 1.4 V; each mirror unit's VDS 0.3..0.6 V} 640 -840 0 0 0.25 0.25 {}
T {start-up: injects into g1 only while the core mirror carries no current} -1400 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1400 -800 0 0 {name=MPs model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=6u l=27u}
C {lab_pin.sym} -1380 -830 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1420 -800 0 0 {name=l186 sig_type=std_logic lab=vgp}
C {lab_pin.sym} -1380 -770 0 1 {name=l187 sig_type=std_logic lab=ss}
C {lab_pin.sym} -1380 -800 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -1400 -660 0 0 {name=MCs model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4.5u l=2u}
C {lab_pin.sym} -1380 -690 0 1 {name=l189 sig_type=std_logic lab=ss}
C {lab_pin.sym} -1420 -660 0 0 {name=l190 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} -1380 -630 0 1 {name=l191 sig_type=std_logic lab=xs}
C {lab_pin.sym} -1380 -660 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {sense: half a unit; xs rises to vdd - 0.06 V once the mirror conducts} -1360 -840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1400 -450 0 0 {name=MPd model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=150u}
C {lab_pin.sym} -1380 -480 0 1 {name=l193 sig_type=std_logic lab=xs}
C {lab_pin.sym} -1420 -450 0 0 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1380 -420 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1380 -450 0 1 {name=l196 sig_type=std_logic lab=xs}
T {0.3u/150u pull-down, bulk on xs (no body effect): xs falls to |Vth| while the core is off; 0.11..0.30 uA standing, to vss} -1360 -490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1400 -300 0 0 {name=MS model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.5u l=10u}
C {lab_pin.sym} -1380 -330 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1420 -300 0 0 {name=l198 sig_type=std_logic lab=xs}
C {lab_pin.sym} -1380 -270 0 1 {name=l199 sig_type=std_logic lab=g1}
C {lab_pin.sym} -1380 -300 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {0.5u/10u injector: 0.7..1.6 uA into g1 in the ramp, under 10 nA by 6.7..9.5 us; at vdd - xs = 0.06 V it passes 5 fA (2.4 pA at ff, 105 C)} -1360 -340 0 0 0.25 0.25 {}
T {VBE loop: Q3 at I_PTAT / 4, its base vr held at VBE by the follower M3; R_a carries VBE / R_a, about 0.6 uA} 1800 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -800 0 0 {name=MPq model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=3u l=27u}
C {lab_pin.sym} 1820 -830 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -800 0 0 {name=l202 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1820 -770 0 1 {name=l203 sig_type=std_logic lab=sq}
C {lab_pin.sym} 1820 -800 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -660 0 0 {name=MCq model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2.25u l=2u}
C {lab_pin.sym} 1820 -690 0 1 {name=l205 sig_type=std_logic lab=sq}
C {lab_pin.sym} 1780 -660 0 0 {name=l206 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1820 -630 0 1 {name=l207 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1820 -660 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {a quarter unit by width: 0.25 uA into d3} 1840 -840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -450 0 0 {name=Mc3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2.5u l=2u}
C {lab_pin.sym} 1820 -480 0 1 {name=l209 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1780 -450 0 0 {name=l210 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1820 -420 0 1 {name=l211 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1820 -450 0 1 {name=l212 sig_type=std_logic lab=vss}
T {cascode at m1's current density: c3 near vb, VCE(Q3) ~ VBE} 1840 -490 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1800 -300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1820 -330 0 1 {name=l213 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1780 -300 0 0 {name=l214 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1820 -270 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -300 0 1 {name=l216 sig_type=std_logic lab=vss}
T {1 unit, 0.25 uA} 1840 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -450 0 0 {name=M3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=6u l=2u}
C {lab_pin.sym} 2220 -480 0 1 {name=l217 sig_type=std_logic lab=vgv}
C {lab_pin.sym} 2180 -450 0 0 {name=l218 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2220 -420 0 1 {name=l219 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2220 -450 0 1 {name=l220 sig_type=std_logic lab=vss}
T {follower into vr; d3 is the loop's one high-impedance node} 2240 -490 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -250 0 0 {name=CC model=cap_cmim spiceprefix=X m=1 w=18u l=18u}
C {lab_pin.sym} 2200 -280 0 1 {name=l221 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2200 -220 0 1 {name=l222 sig_type=std_logic lab=vss}
T {0.49 pF on d3: loop crossover 1.7..2.8 MHz, phase margin 81..84 deg over corners and -40 / 27 / 105 C} 2240 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -800 0 0 {name=MPv model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=12u l=27u}
C {lab_pin.sym} 2220 -830 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -800 0 0 {name=l224 sig_type=std_logic lab=vgv}
C {lab_pin.sym} 2220 -770 0 1 {name=l225 sig_type=std_logic lab=sv}
C {lab_pin.sym} 2220 -800 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -660 0 0 {name=MCv model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=9u l=2u}
C {lab_pin.sym} 2220 -690 0 1 {name=l227 sig_type=std_logic lab=sv}
C {lab_pin.sym} 2180 -660 0 0 {name=l228 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 2220 -630 0 1 {name=l229 sig_type=std_logic lab=vgv}
C {lab_pin.sym} 2220 -660 0 1 {name=l230 sig_type=std_logic lab=vdd}
T {I_BG reference: one unit, VBE / R_a from M3 plus 0.4025 I_PTAT from MNcc} 2240 -900 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=RA1 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 1800 170 0 1 {name=l231 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1800 230 0 1 {name=l232 sig_type=std_logic lab=rv_1}
C {sg13g2_pr/rppd.sym} 1900 200 0 0 {name=RA2 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 1900 170 0 1 {name=l233 sig_type=std_logic lab=rv_1}
C {lab_pin.sym} 1900 230 0 1 {name=l234 sig_type=std_logic lab=rv_2}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=RA3 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 2000 170 0 1 {name=l235 sig_type=std_logic lab=rv_2}
C {lab_pin.sym} 2000 230 0 1 {name=l236 sig_type=std_logic lab=rv_3}
C {sg13g2_pr/rppd.sym} 2100 200 0 0 {name=RA4 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 2100 170 0 1 {name=l237 sig_type=std_logic lab=rv_3}
C {lab_pin.sym} 2100 230 0 1 {name=l238 sig_type=std_logic lab=rv_4}
C {sg13g2_pr/rppd.sym} 2200 200 0 0 {name=RA5 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 2200 170 0 1 {name=l239 sig_type=std_logic lab=rv_4}
C {lab_pin.sym} 2200 230 0 1 {name=l240 sig_type=std_logic lab=rv_5}
C {sg13g2_pr/rppd.sym} 2300 200 0 0 {name=RA6 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 2300 170 0 1 {name=l241 sig_type=std_logic lab=rv_5}
C {lab_pin.sym} 2300 230 0 1 {name=l242 sig_type=std_logic lab=rv_6}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=RA7 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 2400 170 0 1 {name=l243 sig_type=std_logic lab=rv_6}
C {lab_pin.sym} 2400 230 0 1 {name=l244 sig_type=std_logic lab=rv_7}
C {sg13g2_pr/rppd.sym} 2500 200 0 0 {name=RA8 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 2500 170 0 1 {name=l245 sig_type=std_logic lab=rv_7}
C {lab_pin.sym} 2500 230 0 1 {name=l246 sig_type=std_logic lab=rv_8}
C {sg13g2_pr/rppd.sym} 2600 200 0 0 {name=RA9 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 2600 170 0 1 {name=l247 sig_type=std_logic lab=rv_8}
C {lab_pin.sym} 2600 230 0 1 {name=l248 sig_type=std_logic lab=rv_9}
C {sg13g2_pr/rppd.sym} 2700 200 0 0 {name=RA10 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 2700 170 0 1 {name=l249 sig_type=std_logic lab=rv_9}
C {lab_pin.sym} 2700 230 0 1 {name=l250 sig_type=std_logic lab=rv_10}
C {sg13g2_pr/rppd.sym} 2800 200 0 0 {name=RA11 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 2800 170 0 1 {name=l251 sig_type=std_logic lab=rv_10}
C {lab_pin.sym} 2800 230 0 1 {name=l252 sig_type=std_logic lab=rv_11}
C {sg13g2_pr/rppd.sym} 2900 200 0 0 {name=RA12 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 2900 170 0 1 {name=l253 sig_type=std_logic lab=rv_11}
C {lab_pin.sym} 2900 230 0 1 {name=l254 sig_type=std_logic lab=rv_12}
C {sg13g2_pr/rppd.sym} 3000 200 0 0 {name=RA13 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 3000 170 0 1 {name=l255 sig_type=std_logic lab=rv_12}
C {lab_pin.sym} 3000 230 0 1 {name=l256 sig_type=std_logic lab=rv_13}
C {sg13g2_pr/rppd.sym} 3100 200 0 0 {name=RA14 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 3100 170 0 1 {name=l257 sig_type=std_logic lab=rv_13}
C {lab_pin.sym} 3100 230 0 1 {name=l258 sig_type=std_logic lab=rv_14}
C {sg13g2_pr/rppd.sym} 3200 200 0 0 {name=RA15 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 3200 170 0 1 {name=l259 sig_type=std_logic lab=rv_14}
C {lab_pin.sym} 3200 230 0 1 {name=l260 sig_type=std_logic lab=rv_15}
C {sg13g2_pr/rppd.sym} 3300 200 0 0 {name=RA16 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 3300 170 0 1 {name=l261 sig_type=std_logic lab=rv_15}
C {lab_pin.sym} 3300 230 0 1 {name=l262 sig_type=std_logic lab=rv_16}
C {sg13g2_pr/rppd.sym} 3400 200 0 0 {name=RA17 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 3400 170 0 1 {name=l263 sig_type=std_logic lab=rv_16}
C {lab_pin.sym} 3400 230 0 1 {name=l264 sig_type=std_logic lab=rv_17}
C {sg13g2_pr/rppd.sym} 3500 200 0 0 {name=RA18 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 3500 170 0 1 {name=l265 sig_type=std_logic lab=rv_17}
C {lab_pin.sym} 3500 230 0 1 {name=l266 sig_type=std_logic lab=rv_18}
C {sg13g2_pr/rppd.sym} 3600 200 0 0 {name=RA19 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 3600 170 0 1 {name=l267 sig_type=std_logic lab=rv_18}
C {lab_pin.sym} 3600 230 0 1 {name=l268 sig_type=std_logic lab=rv_19}
C {sg13g2_pr/rppd.sym} 1800 360 0 0 {name=RA20 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 1800 330 0 1 {name=l269 sig_type=std_logic lab=rv_19}
C {lab_pin.sym} 1800 390 0 1 {name=l270 sig_type=std_logic lab=rv_20}
C {sg13g2_pr/rppd.sym} 1900 360 0 0 {name=RA21 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 1900 330 0 1 {name=l271 sig_type=std_logic lab=rv_20}
C {lab_pin.sym} 1900 390 0 1 {name=l272 sig_type=std_logic lab=rv_21}
C {sg13g2_pr/rppd.sym} 2000 360 0 0 {name=RA22 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 2000 330 0 1 {name=l273 sig_type=std_logic lab=rv_21}
C {lab_pin.sym} 2000 390 0 1 {name=l274 sig_type=std_logic lab=rv_22}
C {sg13g2_pr/rppd.sym} 2100 360 0 0 {name=RA23 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 2100 330 0 1 {name=l275 sig_type=std_logic lab=rv_22}
C {lab_pin.sym} 2100 390 0 1 {name=l276 sig_type=std_logic lab=rv_23}
C {sg13g2_pr/rppd.sym} 2200 360 0 0 {name=RA24 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 2200 330 0 1 {name=l277 sig_type=std_logic lab=rv_23}
C {lab_pin.sym} 2200 390 0 1 {name=l278 sig_type=std_logic lab=rv_24}
C {sg13g2_pr/rppd.sym} 2300 360 0 0 {name=RA25 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 2300 330 0 1 {name=l279 sig_type=std_logic lab=rv_24}
C {lab_pin.sym} 2300 390 0 1 {name=l280 sig_type=std_logic lab=rv_25}
C {sg13g2_pr/rppd.sym} 2400 360 0 0 {name=RA26 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 2400 330 0 1 {name=l281 sig_type=std_logic lab=rv_25}
C {lab_pin.sym} 2400 390 0 1 {name=l282 sig_type=std_logic lab=rv_26}
C {sg13g2_pr/rppd.sym} 2500 360 0 0 {name=RA27 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 2500 330 0 1 {name=l283 sig_type=std_logic lab=rv_26}
C {lab_pin.sym} 2500 390 0 1 {name=l284 sig_type=std_logic lab=rv_27}
C {sg13g2_pr/rppd.sym} 2600 360 0 0 {name=RA28 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 2600 330 0 1 {name=l285 sig_type=std_logic lab=rv_27}
C {lab_pin.sym} 2600 390 0 1 {name=l286 sig_type=std_logic lab=rv_28}
C {sg13g2_pr/rppd.sym} 2700 360 0 0 {name=RA29 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 2700 330 0 1 {name=l287 sig_type=std_logic lab=rv_28}
C {lab_pin.sym} 2700 390 0 1 {name=l288 sig_type=std_logic lab=rv_29}
C {sg13g2_pr/rppd.sym} 2800 360 0 0 {name=RA30 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 2800 330 0 1 {name=l289 sig_type=std_logic lab=rv_29}
C {lab_pin.sym} 2800 390 0 1 {name=l290 sig_type=std_logic lab=rv_30}
C {sg13g2_pr/rppd.sym} 2900 360 0 0 {name=RA31 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 2900 330 0 1 {name=l291 sig_type=std_logic lab=rv_30}
C {lab_pin.sym} 2900 390 0 1 {name=l292 sig_type=std_logic lab=rv_31}
C {sg13g2_pr/rppd.sym} 3000 360 0 0 {name=RA32 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 3000 330 0 1 {name=l293 sig_type=std_logic lab=rv_31}
C {lab_pin.sym} 3000 390 0 1 {name=l294 sig_type=std_logic lab=rv_32}
C {sg13g2_pr/rppd.sym} 3100 360 0 0 {name=RA33 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 3100 330 0 1 {name=l295 sig_type=std_logic lab=rv_32}
C {lab_pin.sym} 3100 390 0 1 {name=l296 sig_type=std_logic lab=rv_33}
C {sg13g2_pr/rppd.sym} 3200 360 0 0 {name=RA34 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 3200 330 0 1 {name=l297 sig_type=std_logic lab=rv_33}
C {lab_pin.sym} 3200 390 0 1 {name=l298 sig_type=std_logic lab=rv_34}
C {sg13g2_pr/rppd.sym} 3300 360 0 0 {name=RA35 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 3300 330 0 1 {name=l299 sig_type=std_logic lab=rv_34}
C {lab_pin.sym} 3300 390 0 1 {name=l300 sig_type=std_logic lab=rv_35}
C {sg13g2_pr/rppd.sym} 3400 360 0 0 {name=RA36 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 3400 330 0 1 {name=l301 sig_type=std_logic lab=rv_35}
C {lab_pin.sym} 3400 390 0 1 {name=l302 sig_type=std_logic lab=rv_36}
C {sg13g2_pr/rppd.sym} 3500 360 0 0 {name=RA37 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 3500 330 0 1 {name=l303 sig_type=std_logic lab=rv_36}
C {lab_pin.sym} 3500 390 0 1 {name=l304 sig_type=std_logic lab=rv_37}
C {sg13g2_pr/rppd.sym} 3600 360 0 0 {name=RA38 model=rppd spiceprefix=X body=vss m=1 w=1u l=106.5u b=0}
C {lab_pin.sym} 3600 330 0 1 {name=l305 sig_type=std_logic lab=rv_37}
C {lab_pin.sym} 3600 390 0 1 {name=l306 sig_type=std_logic lab=vss}
T {r_a: 38 stripes 1u/106.5u in series, 1.042 M at tt, 19 x r_b in like stripes} 1800 520 0 0 0.25 0.25 {}
T {PTAT share of I_BG: 0.4025 I_PTAT into vgv} 3900 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -800 0 0 {name=MPx model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4.83u l=27u}
C {lab_pin.sym} 3920 -830 0 1 {name=l307 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3880 -800 0 0 {name=l308 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 3920 -770 0 1 {name=l309 sig_type=std_logic lab=sx}
C {lab_pin.sym} 3920 -800 0 1 {name=l310 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -660 0 0 {name=MCx model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=9u l=2u}
C {lab_pin.sym} 3920 -690 0 1 {name=l311 sig_type=std_logic lab=sx}
C {lab_pin.sym} 3880 -660 0 0 {name=l312 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 3920 -630 0 1 {name=l313 sig_type=std_logic lab=vn}
C {lab_pin.sym} 3920 -660 0 1 {name=l314 sig_type=std_logic lab=vdd}
T {0.4025 of a unit by width at the unit length: the share that flattens V_BG (1.0509 / 1.0527 / 1.0514 V at -40 / 27 / 105 C, tt)} 3940 -840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 -450 0 0 {name=MNd model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=80u}
C {lab_pin.sym} 3920 -480 0 1 {name=l315 sig_type=std_logic lab=vn}
C {lab_pin.sym} 3880 -450 0 0 {name=l316 sig_type=std_logic lab=vn}
C {lab_pin.sym} 3920 -420 0 1 {name=l317 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 -450 0 1 {name=l318 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -450 0 0 {name=MNc model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=80u}
C {lab_pin.sym} 4220 -480 0 1 {name=l319 sig_type=std_logic lab=xn}
C {lab_pin.sym} 4180 -450 0 0 {name=l320 sig_type=std_logic lab=vn}
C {lab_pin.sym} 4220 -420 0 1 {name=l321 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 -450 0 1 {name=l322 sig_type=std_logic lab=vss}
T {4u/80u pair, Vov ~0.45 V (gm/Id 4.7): 0.18 % a device, weighted 0.4 in I_BG} 3940 -490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -300 0 0 {name=MNcc model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=2u}
C {lab_pin.sym} 4220 -330 0 1 {name=l323 sig_type=std_logic lab=vgv}
C {lab_pin.sym} 4180 -300 0 0 {name=l324 sig_type=std_logic lab=g1}
C {lab_pin.sym} 4220 -270 0 1 {name=l325 sig_type=std_logic lab=xn}
C {lab_pin.sym} 4220 -300 0 1 {name=l326 sig_type=std_logic lab=vss}
T {cascode from g1: xn ~ vb, near MNd's VDS} 4240 -340 0 0 0.25 0.25 {}
T {outputs: one unit 12u/27u each with a 9u/2u cascode from vcasp; each holds within 0.02 % from 0.3 V to vdd - 0.8 V} 1800 -1400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -1300 0 0 {name=MPo_r model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=12u l=27u}
C {lab_pin.sym} 1820 -1330 0 1 {name=l327 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -1300 0 0 {name=l328 sig_type=std_logic lab=vgv}
C {lab_pin.sym} 1820 -1270 0 1 {name=l329 sig_type=std_logic lab=so_r}
C {lab_pin.sym} 1820 -1300 0 1 {name=l330 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -1160 0 0 {name=MCo_r model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=9u l=2u}
C {lab_pin.sym} 1820 -1190 0 1 {name=l331 sig_type=std_logic lab=so_r}
C {lab_pin.sym} 1780 -1160 0 0 {name=l332 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1820 -1130 0 1 {name=l333 sig_type=std_logic lab=ibg_r}
C {lab_pin.sym} 1820 -1160 0 1 {name=l334 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -1300 0 0 {name=MPo_os model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=12u l=27u}
C {lab_pin.sym} 2120 -1330 0 1 {name=l335 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -1300 0 0 {name=l336 sig_type=std_logic lab=vgv}
C {lab_pin.sym} 2120 -1270 0 1 {name=l337 sig_type=std_logic lab=so_os}
C {lab_pin.sym} 2120 -1300 0 1 {name=l338 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -1160 0 0 {name=MCo_os model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=9u l=2u}
C {lab_pin.sym} 2120 -1190 0 1 {name=l339 sig_type=std_logic lab=so_os}
C {lab_pin.sym} 2080 -1160 0 0 {name=l340 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 2120 -1130 0 1 {name=l341 sig_type=std_logic lab=ibg_os}
C {lab_pin.sym} 2120 -1160 0 1 {name=l342 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -1300 0 0 {name=MPo_gc model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=12u l=27u}
C {lab_pin.sym} 2420 -1330 0 1 {name=l343 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -1300 0 0 {name=l344 sig_type=std_logic lab=vgv}
C {lab_pin.sym} 2420 -1270 0 1 {name=l345 sig_type=std_logic lab=so_gc}
C {lab_pin.sym} 2420 -1300 0 1 {name=l346 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -1160 0 0 {name=MCo_gc model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=9u l=2u}
C {lab_pin.sym} 2420 -1190 0 1 {name=l347 sig_type=std_logic lab=so_gc}
C {lab_pin.sym} 2380 -1160 0 0 {name=l348 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 2420 -1130 0 1 {name=l349 sig_type=std_logic lab=ibg_gc}
C {lab_pin.sym} 2420 -1160 0 1 {name=l350 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -1300 0 0 {name=MPo_pt model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=12u l=27u}
C {lab_pin.sym} 2720 -1330 0 1 {name=l351 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 -1300 0 0 {name=l352 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 2720 -1270 0 1 {name=l353 sig_type=std_logic lab=so_pt}
C {lab_pin.sym} 2720 -1300 0 1 {name=l354 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -1160 0 0 {name=MCo_pt model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=9u l=2u}
C {lab_pin.sym} 2720 -1190 0 1 {name=l355 sig_type=std_logic lab=so_pt}
C {lab_pin.sym} 2680 -1160 0 0 {name=l356 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 2720 -1130 0 1 {name=l357 sig_type=std_logic lab=iptat_gc}
C {lab_pin.sym} 2720 -1160 0 1 {name=l358 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -1300 0 0 {name=MPo_a1_1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=12u l=27u}
C {lab_pin.sym} 3020 -1330 0 1 {name=l359 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -1300 0 0 {name=l360 sig_type=std_logic lab=vgv}
C {lab_pin.sym} 3020 -1270 0 1 {name=l361 sig_type=std_logic lab=so_a1_1}
C {lab_pin.sym} 3020 -1300 0 1 {name=l362 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -1160 0 0 {name=MCo_a1_1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=9u l=2u}
C {lab_pin.sym} 3020 -1190 0 1 {name=l363 sig_type=std_logic lab=so_a1_1}
C {lab_pin.sym} 2980 -1160 0 0 {name=l364 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 3020 -1130 0 1 {name=l365 sig_type=std_logic lab=ib_a1}
C {lab_pin.sym} 3020 -1160 0 1 {name=l366 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -1300 0 0 {name=MPo_a1_2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=12u l=27u}
C {lab_pin.sym} 3320 -1330 0 1 {name=l367 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 -1300 0 0 {name=l368 sig_type=std_logic lab=vgv}
C {lab_pin.sym} 3320 -1270 0 1 {name=l369 sig_type=std_logic lab=so_a1_2}
C {lab_pin.sym} 3320 -1300 0 1 {name=l370 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -1160 0 0 {name=MCo_a1_2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=9u l=2u}
C {lab_pin.sym} 3320 -1190 0 1 {name=l371 sig_type=std_logic lab=so_a1_2}
C {lab_pin.sym} 3280 -1160 0 0 {name=l372 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 3320 -1130 0 1 {name=l373 sig_type=std_logic lab=ib_a1}
C {lab_pin.sym} 3320 -1160 0 1 {name=l374 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -1300 0 0 {name=MPo_a2_1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=12u l=27u}
C {lab_pin.sym} 3620 -1330 0 1 {name=l375 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 -1300 0 0 {name=l376 sig_type=std_logic lab=vgv}
C {lab_pin.sym} 3620 -1270 0 1 {name=l377 sig_type=std_logic lab=so_a2_1}
C {lab_pin.sym} 3620 -1300 0 1 {name=l378 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -1160 0 0 {name=MCo_a2_1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=9u l=2u}
C {lab_pin.sym} 3620 -1190 0 1 {name=l379 sig_type=std_logic lab=so_a2_1}
C {lab_pin.sym} 3580 -1160 0 0 {name=l380 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 3620 -1130 0 1 {name=l381 sig_type=std_logic lab=ib_a2}
C {lab_pin.sym} 3620 -1160 0 1 {name=l382 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -1300 0 0 {name=MPo_a2_2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=12u l=27u}
C {lab_pin.sym} 3920 -1330 0 1 {name=l383 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3880 -1300 0 0 {name=l384 sig_type=std_logic lab=vgv}
C {lab_pin.sym} 3920 -1270 0 1 {name=l385 sig_type=std_logic lab=so_a2_2}
C {lab_pin.sym} 3920 -1300 0 1 {name=l386 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -1160 0 0 {name=MCo_a2_2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=9u l=2u}
C {lab_pin.sym} 3920 -1190 0 1 {name=l387 sig_type=std_logic lab=so_a2_2}
C {lab_pin.sym} 3880 -1160 0 0 {name=l388 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 3920 -1130 0 1 {name=l389 sig_type=std_logic lab=ib_a2}
C {lab_pin.sym} 3920 -1160 0 1 {name=l390 sig_type=std_logic lab=vdd}
T {ibg_gc against iptat_gc: units of 324 um2 at gm/Id 4.7 (0.12 % a device); with the references, the core mirror and the share pair, a run with the MOS mismatch library alone gave 0.30 % for the ratio (1 sigma, 30 samples)} 1800 -1080 0 0 0.25 0.25 {}
