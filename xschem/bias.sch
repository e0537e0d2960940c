v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -960 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -920 0 0 {name=p3 lab=iref_dac}
C {opin.sym} -400 -880 0 0 {name=p4 lab=ib_tia}
C {opin.sym} -400 -840 0 0 {name=p5 lab=ib_buf1}
C {opin.sym} -400 -800 0 0 {name=p6 lab=ib_buf2}
C {opin.sym} -400 -760 0 0 {name=p7 lab=ib_buf3}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 -30 0 1 {name=l14 sig_type=std_logic lab=vb}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=vb}
C {lab_pin.sym} 20 30 0 1 {name=l16 sig_type=std_logic lab=rb_m}
C {lab_pin.sym} 20 0 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 0 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 140 -30 0 1 {name=l19 sig_type=std_logic lab=vb}
C {lab_pin.sym} 100 0 0 0 {name=l20 sig_type=std_logic lab=vb}
C {lab_pin.sym} 140 30 0 1 {name=l21 sig_type=std_logic lab=rb_m}
C {lab_pin.sym} 140 0 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 260 -30 0 1 {name=l24 sig_type=std_logic lab=vb}
C {lab_pin.sym} 220 0 0 0 {name=l25 sig_type=std_logic lab=vb}
C {lab_pin.sym} 260 30 0 1 {name=l26 sig_type=std_logic lab=rb_m}
C {lab_pin.sym} 260 0 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 380 -30 0 1 {name=l29 sig_type=std_logic lab=vb}
C {lab_pin.sym} 340 0 0 0 {name=l30 sig_type=std_logic lab=vb}
C {lab_pin.sym} 380 30 0 1 {name=l31 sig_type=std_logic lab=rb_m}
C {lab_pin.sym} 380 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {q1: 4 units, diode, VCE = VBE 0.59..0.77 V} 0 60 0 0 0.25 0.25 {}
T {selft=0 on every npn: self-heating is ~0.1 K here,} 0 85 0 0 0.20 0.20 {}
T {and the thermal node stalls ramps that start cold at zero current} 0 105 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 -30 0 1 {name=l37 sig_type=std_logic lab=c2}
C {lab_pin.sym} 580 0 0 0 {name=l38 sig_type=std_logic lab=vb}
C {lab_pin.sym} 620 30 0 1 {name=l39 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 620 0 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 740 -30 0 1 {name=l42 sig_type=std_logic lab=c2}
C {lab_pin.sym} 700 0 0 0 {name=l43 sig_type=std_logic lab=vb}
C {lab_pin.sym} 740 30 0 1 {name=l44 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 740 0 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 860 -30 0 1 {name=l47 sig_type=std_logic lab=c2}
C {lab_pin.sym} 820 0 0 0 {name=l48 sig_type=std_logic lab=vb}
C {lab_pin.sym} 860 30 0 1 {name=l49 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 860 0 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 980 -30 0 1 {name=l52 sig_type=std_logic lab=c2}
C {lab_pin.sym} 940 0 0 0 {name=l53 sig_type=std_logic lab=vb}
C {lab_pin.sym} 980 30 0 1 {name=l54 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 980 0 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 0 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1100 -30 0 1 {name=l57 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1060 0 0 0 {name=l58 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1100 30 0 1 {name=l59 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 1100 0 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1220 -30 0 1 {name=l62 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1180 0 0 0 {name=l63 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1220 30 0 1 {name=l64 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 1220 0 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 0 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1340 -30 0 1 {name=l67 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1300 0 0 0 {name=l68 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1340 30 0 1 {name=l69 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 1340 0 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 0 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1460 -30 0 1 {name=l72 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1420 0 0 0 {name=l73 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1460 30 0 1 {name=l74 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 1460 0 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 160 0 0 {name=Q2_9 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 130 0 1 {name=l77 sig_type=std_logic lab=c2}
C {lab_pin.sym} 580 160 0 0 {name=l78 sig_type=std_logic lab=vb}
C {lab_pin.sym} 620 190 0 1 {name=l79 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 620 160 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 160 0 0 {name=Q2_10 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 740 130 0 1 {name=l82 sig_type=std_logic lab=c2}
C {lab_pin.sym} 700 160 0 0 {name=l83 sig_type=std_logic lab=vb}
C {lab_pin.sym} 740 190 0 1 {name=l84 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 740 160 0 1 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 160 0 0 {name=Q2_11 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 860 130 0 1 {name=l87 sig_type=std_logic lab=c2}
C {lab_pin.sym} 820 160 0 0 {name=l88 sig_type=std_logic lab=vb}
C {lab_pin.sym} 860 190 0 1 {name=l89 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 860 160 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 160 0 0 {name=Q2_12 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 980 130 0 1 {name=l92 sig_type=std_logic lab=c2}
C {lab_pin.sym} 940 160 0 0 {name=l93 sig_type=std_logic lab=vb}
C {lab_pin.sym} 980 190 0 1 {name=l94 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 980 160 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 160 0 0 {name=Q2_13 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1100 130 0 1 {name=l97 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1060 160 0 0 {name=l98 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1100 190 0 1 {name=l99 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 1100 160 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 160 0 0 {name=Q2_14 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1220 130 0 1 {name=l102 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1180 160 0 0 {name=l103 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1220 190 0 1 {name=l104 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 1220 160 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 160 0 0 {name=Q2_15 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1340 130 0 1 {name=l107 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1300 160 0 0 {name=l108 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1340 190 0 1 {name=l109 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 1340 160 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 160 0 0 {name=Q2_16 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1460 130 0 1 {name=l112 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1420 160 0 0 {name=l113 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1460 190 0 1 {name=l114 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 1460 160 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 320 0 0 {name=Q2_17 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 290 0 1 {name=l117 sig_type=std_logic lab=c2}
C {lab_pin.sym} 580 320 0 0 {name=l118 sig_type=std_logic lab=vb}
C {lab_pin.sym} 620 350 0 1 {name=l119 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 620 320 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 320 0 0 {name=Q2_18 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 740 290 0 1 {name=l122 sig_type=std_logic lab=c2}
C {lab_pin.sym} 700 320 0 0 {name=l123 sig_type=std_logic lab=vb}
C {lab_pin.sym} 740 350 0 1 {name=l124 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 740 320 0 1 {name=l125 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 320 0 0 {name=Q2_19 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 860 290 0 1 {name=l127 sig_type=std_logic lab=c2}
C {lab_pin.sym} 820 320 0 0 {name=l128 sig_type=std_logic lab=vb}
C {lab_pin.sym} 860 350 0 1 {name=l129 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 860 320 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 320 0 0 {name=Q2_20 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 980 290 0 1 {name=l132 sig_type=std_logic lab=c2}
C {lab_pin.sym} 940 320 0 0 {name=l133 sig_type=std_logic lab=vb}
C {lab_pin.sym} 980 350 0 1 {name=l134 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 980 320 0 1 {name=l135 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 320 0 0 {name=Q2_21 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1100 290 0 1 {name=l137 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1060 320 0 0 {name=l138 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1100 350 0 1 {name=l139 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 1100 320 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 320 0 0 {name=Q2_22 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1220 290 0 1 {name=l142 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1180 320 0 0 {name=l143 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1220 350 0 1 {name=l144 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 1220 320 0 1 {name=l145 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 320 0 0 {name=Q2_23 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1340 290 0 1 {name=l147 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1300 320 0 0 {name=l148 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1340 350 0 1 {name=l149 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 1340 320 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 320 0 0 {name=Q2_24 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1460 290 0 1 {name=l152 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1420 320 0 0 {name=l153 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1460 350 0 1 {name=l154 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 1460 320 0 1 {name=l155 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 480 0 0 {name=Q2_25 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 450 0 1 {name=l157 sig_type=std_logic lab=c2}
C {lab_pin.sym} 580 480 0 0 {name=l158 sig_type=std_logic lab=vb}
C {lab_pin.sym} 620 510 0 1 {name=l159 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 620 480 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 480 0 0 {name=Q2_26 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 740 450 0 1 {name=l162 sig_type=std_logic lab=c2}
C {lab_pin.sym} 700 480 0 0 {name=l163 sig_type=std_logic lab=vb}
C {lab_pin.sym} 740 510 0 1 {name=l164 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 740 480 0 1 {name=l165 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 480 0 0 {name=Q2_27 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 860 450 0 1 {name=l167 sig_type=std_logic lab=c2}
C {lab_pin.sym} 820 480 0 0 {name=l168 sig_type=std_logic lab=vb}
C {lab_pin.sym} 860 510 0 1 {name=l169 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 860 480 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 480 0 0 {name=Q2_28 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 980 450 0 1 {name=l172 sig_type=std_logic lab=c2}
C {lab_pin.sym} 940 480 0 0 {name=l173 sig_type=std_logic lab=vb}
C {lab_pin.sym} 980 510 0 1 {name=l174 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 980 480 0 1 {name=l175 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 480 0 0 {name=Q2_29 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1100 450 0 1 {name=l177 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1060 480 0 0 {name=l178 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1100 510 0 1 {name=l179 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 1100 480 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 480 0 0 {name=Q2_30 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1220 450 0 1 {name=l182 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1180 480 0 0 {name=l183 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1220 510 0 1 {name=l184 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 1220 480 0 1 {name=l185 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 480 0 0 {name=Q2_31 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1340 450 0 1 {name=l187 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1300 480 0 0 {name=l188 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1340 510 0 1 {name=l189 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 1340 480 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 480 0 0 {name=Q2_32 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1460 450 0 1 {name=l192 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1420 480 0 0 {name=l193 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1460 510 0 1 {name=l194 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 1460 480 0 1 {name=l195 sig_type=std_logic lab=vss}
T {q2: 32 units, N = 8; 0.31 uA each, VCE 0.52..0.74 V} 600 620 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} -300 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} -280 -30 0 1 {name=l198 sig_type=std_logic lab=c3}
C {lab_pin.sym} -320 0 0 0 {name=l199 sig_type=std_logic lab=vb}
C {lab_pin.sym} -280 30 0 1 {name=l200 sig_type=std_logic lab=rb_m}
C {lab_pin.sym} -280 0 0 1 {name=l201 sig_type=std_logic lab=vss}
T {1 unit at I/4: vcasp branch} -240 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1700 100 0 0 {name=RB1 model=rppd spiceprefix=X body=vss m=1 w=1u l=6.87u b=0}
C {lab_pin.sym} 1700 70 0 1 {name=l204 sig_type=std_logic lab=rb_p}
C {lab_pin.sym} 1700 130 0 1 {name=l205 sig_type=std_logic lab=rb_1}
C {sg13g2_pr/rppd.sym} 1700 500 0 0 {name=RB2 model=rppd spiceprefix=X body=vss m=1 w=1u l=6.87u b=0}
C {lab_pin.sym} 1700 470 0 1 {name=l206 sig_type=std_logic lab=rb_1}
C {lab_pin.sym} 1700 530 0 1 {name=l207 sig_type=std_logic lab=rb_2}
C {sg13g2_pr/rppd.sym} 1700 700 0 0 {name=RB3 model=rppd spiceprefix=X body=vss m=1 w=1u l=6.87u b=0}
C {lab_pin.sym} 1700 670 0 1 {name=l210 sig_type=std_logic lab=rb_2}
C {lab_pin.sym} 1700 730 0 1 {name=l211 sig_type=std_logic lab=rb_m}
T {r_b: 3 series stripes 1u/6.87u b=0, drawn as unit stripes: 5.505 k,
0.02 % over one 1u/21.15u stripe; 10.0 uA at 27 C tt;
model dVBE is 1.023 V_T ln8 there, so 2.3 % over V_T ln8 / 10 uA} 1760 90 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1700 300 0 0 {name=RE model=rppd spiceprefix=X body=vss m=1 w=3.17u l=6.87u b=0}
C {lab_pin.sym} 1700 270 0 1 {name=l208 sig_type=std_logic lab=rb_m}
C {lab_pin.sym} 1700 330 0 1 {name=l209 sig_type=std_logic lab=vss}
T {0.58 k common emitter: lifts rb_m off vss
for the r_b probe; common to both legs, not in dVBE;
3.17u/6.87u: r_b's unit length, 0.07 % under the 1u/2u it replaced} 1760 290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -250 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=10u l=1u}
C {lab_pin.sym} 20 -280 0 1 {name=l212 sig_type=std_logic lab=g1}
C {lab_pin.sym} -20 -250 0 0 {name=l213 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 -220 0 1 {name=l214 sig_type=std_logic lab=vb}
C {lab_pin.sym} 20 -250 0 1 {name=l215 sig_type=std_logic lab=vss}
T {10u/1u diode in 2 fingers: g1 = vb + VGS} 60 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -250 0 0 {name=M2 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=10u l=1u}
C {lab_pin.sym} 620 -280 0 1 {name=l218 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 580 -250 0 0 {name=l219 sig_type=std_logic lab=g1}
C {lab_pin.sym} 620 -220 0 1 {name=l220 sig_type=std_logic lab=c2}
C {lab_pin.sym} 620 -250 0 1 {name=l221 sig_type=std_logic lab=vss}
T {as m1: q2 collector held near vb} 660 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -250 0 0 {name=M5 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2.5u l=1u}
C {lab_pin.sym} -280 -280 0 1 {name=l224 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} -320 -250 0 0 {name=l225 sig_type=std_logic lab=g1}
C {lab_pin.sym} -280 -220 0 1 {name=l226 sig_type=std_logic lab=c3}
C {lab_pin.sym} -280 -250 0 1 {name=l227 sig_type=std_logic lab=vss}
T {m1/4 at I/4: q3 collector near vb} -240 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=MPa1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=2u}
C {lab_pin.sym} 20 -730 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -700 0 0 {name=l231 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 20 -670 0 1 {name=l232 sig_type=std_logic lab=sa1}
C {lab_pin.sym} 20 -700 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -560 0 0 {name=MCa1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=1u}
C {lab_pin.sym} 20 -590 0 1 {name=l235 sig_type=std_logic lab=sa1}
C {lab_pin.sym} -20 -560 0 0 {name=l236 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 20 -530 0 1 {name=l237 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 -560 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -700 0 0 {name=MPa2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=2u}
C {lab_pin.sym} 180 -730 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -700 0 0 {name=l241 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 180 -670 0 1 {name=l242 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 180 -700 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -560 0 0 {name=MCa2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=1u}
C {lab_pin.sym} 180 -590 0 1 {name=l245 sig_type=std_logic lab=sa2}
C {lab_pin.sym} 140 -560 0 0 {name=l246 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 180 -530 0 1 {name=l247 sig_type=std_logic lab=g1}
C {lab_pin.sym} 180 -560 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -700 0 0 {name=MPb1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=2u}
C {lab_pin.sym} 340 -730 0 1 {name=l250 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -700 0 0 {name=l251 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 340 -670 0 1 {name=l252 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 340 -700 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -560 0 0 {name=MCb1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=1u}
C {lab_pin.sym} 340 -590 0 1 {name=l255 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 300 -560 0 0 {name=l256 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 340 -530 0 1 {name=l257 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 340 -560 0 1 {name=l258 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -700 0 0 {name=MPb2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=2u}
C {lab_pin.sym} 500 -730 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -700 0 0 {name=l261 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 500 -670 0 1 {name=l262 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 500 -700 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -560 0 0 {name=MCb2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=1u}
C {lab_pin.sym} 500 -590 0 1 {name=l265 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 460 -560 0 0 {name=l266 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 500 -530 0 1 {name=l267 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 500 -560 0 1 {name=l268 sig_type=std_logic lab=vdd}
T {unit 4u/2u + cascode 4u/1u: 5 uA, Vov ~0.4 V; core 2 + 2 units; mirror VDS - Vdsat >= 0.1 V at -40 C} 0 -800 0 0 0.25 0.25 {}
T {iref_dac: 2 units} 740 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -700 0 0 {name=MPdac_1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=2u}
C {lab_pin.sym} 760 -730 0 1 {name=l272 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -700 0 0 {name=l273 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 760 -670 0 1 {name=l274 sig_type=std_logic lab=sdac_1}
C {lab_pin.sym} 760 -700 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -560 0 0 {name=MCdac_1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=1u}
C {lab_pin.sym} 760 -590 0 1 {name=l277 sig_type=std_logic lab=sdac_1}
C {lab_pin.sym} 720 -560 0 0 {name=l278 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 760 -530 0 1 {name=l279 sig_type=std_logic lab=iref_dac}
C {lab_pin.sym} 760 -560 0 1 {name=l280 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -700 0 0 {name=MPdac_2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=2u}
C {lab_pin.sym} 920 -730 0 1 {name=l282 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -700 0 0 {name=l283 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 920 -670 0 1 {name=l284 sig_type=std_logic lab=sdac_2}
C {lab_pin.sym} 920 -700 0 1 {name=l285 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -560 0 0 {name=MCdac_2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=1u}
C {lab_pin.sym} 920 -590 0 1 {name=l287 sig_type=std_logic lab=sdac_2}
C {lab_pin.sym} 880 -560 0 0 {name=l288 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 920 -530 0 1 {name=l289 sig_type=std_logic lab=iref_dac}
C {lab_pin.sym} 920 -560 0 1 {name=l290 sig_type=std_logic lab=vdd}
T {ib_tia: 2 units} 1120 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -700 0 0 {name=MPtia_1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=2u}
C {lab_pin.sym} 1140 -730 0 1 {name=l293 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -700 0 0 {name=l294 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1140 -670 0 1 {name=l295 sig_type=std_logic lab=stia_1}
C {lab_pin.sym} 1140 -700 0 1 {name=l296 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -560 0 0 {name=MCtia_1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=1u}
C {lab_pin.sym} 1140 -590 0 1 {name=l298 sig_type=std_logic lab=stia_1}
C {lab_pin.sym} 1100 -560 0 0 {name=l299 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1140 -530 0 1 {name=l300 sig_type=std_logic lab=ib_tia}
C {lab_pin.sym} 1140 -560 0 1 {name=l301 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -700 0 0 {name=MPtia_2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=2u}
C {lab_pin.sym} 1300 -730 0 1 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -700 0 0 {name=l304 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1300 -670 0 1 {name=l305 sig_type=std_logic lab=stia_2}
C {lab_pin.sym} 1300 -700 0 1 {name=l306 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -560 0 0 {name=MCtia_2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=1u}
C {lab_pin.sym} 1300 -590 0 1 {name=l308 sig_type=std_logic lab=stia_2}
C {lab_pin.sym} 1260 -560 0 0 {name=l309 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1300 -530 0 1 {name=l310 sig_type=std_logic lab=ib_tia}
C {lab_pin.sym} 1300 -560 0 1 {name=l311 sig_type=std_logic lab=vdd}
T {ib_buf1: 0.35 unit, 1.75 uA (x8 in the vdba)} 1500 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -700 0 0 {name=MPbuf1_1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1.4u l=2u}
C {lab_pin.sym} 1520 -730 0 1 {name=l314 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -700 0 0 {name=l315 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1520 -670 0 1 {name=l316 sig_type=std_logic lab=sbuf1_1}
C {lab_pin.sym} 1520 -700 0 1 {name=l317 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -560 0 0 {name=MCbuf1_1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1.4u l=1u}
C {lab_pin.sym} 1520 -590 0 1 {name=l319 sig_type=std_logic lab=sbuf1_1}
C {lab_pin.sym} 1480 -560 0 0 {name=l320 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1520 -530 0 1 {name=l321 sig_type=std_logic lab=ib_buf1}
C {lab_pin.sym} 1520 -560 0 1 {name=l322 sig_type=std_logic lab=vdd}
T {ib_buf2: 0.35 unit, 1.75 uA} 1720 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -700 0 0 {name=MPbuf2_1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1.4u l=2u}
C {lab_pin.sym} 1740 -730 0 1 {name=l325 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -700 0 0 {name=l326 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1740 -670 0 1 {name=l327 sig_type=std_logic lab=sbuf2_1}
C {lab_pin.sym} 1740 -700 0 1 {name=l328 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -560 0 0 {name=MCbuf2_1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1.4u l=1u}
C {lab_pin.sym} 1740 -590 0 1 {name=l330 sig_type=std_logic lab=sbuf2_1}
C {lab_pin.sym} 1700 -560 0 0 {name=l331 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1740 -530 0 1 {name=l332 sig_type=std_logic lab=ib_buf2}
C {lab_pin.sym} 1740 -560 0 1 {name=l333 sig_type=std_logic lab=vdd}
T {ib_buf3: 1.5 units, 7.5 uA: follower gm >= 1 mS} 1940 -800 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -700 0 0 {name=MPbuf3_1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=2u}
C {lab_pin.sym} 1960 -730 0 1 {name=l336 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -700 0 0 {name=l337 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1960 -670 0 1 {name=l338 sig_type=std_logic lab=sbuf3_1}
C {lab_pin.sym} 1960 -700 0 1 {name=l339 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -560 0 0 {name=MCbuf3_1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=1u}
C {lab_pin.sym} 1960 -590 0 1 {name=l341 sig_type=std_logic lab=sbuf3_1}
C {lab_pin.sym} 1920 -560 0 0 {name=l342 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1960 -530 0 1 {name=l343 sig_type=std_logic lab=ib_buf3}
C {lab_pin.sym} 1960 -560 0 1 {name=l344 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -700 0 0 {name=MPbuf3_2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=2u}
C {lab_pin.sym} 2120 -730 0 1 {name=l346 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -700 0 0 {name=l347 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 2120 -670 0 1 {name=l348 sig_type=std_logic lab=sbuf3_2}
C {lab_pin.sym} 2120 -700 0 1 {name=l349 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -560 0 0 {name=MCbuf3_2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=2u l=1u}
C {lab_pin.sym} 2120 -590 0 1 {name=l351 sig_type=std_logic lab=sbuf3_2}
C {lab_pin.sym} 2080 -560 0 0 {name=l352 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 2120 -530 0 1 {name=l353 sig_type=std_logic lab=ib_buf3}
C {lab_pin.sym} 2120 -560 0 1 {name=l354 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -560 0 0 {name=MB model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=4.5u}
C {lab_pin.sym} -280 -590 0 1 {name=l396 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -560 0 0 {name=l397 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} -280 -530 0 1 {name=l398 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} -280 -560 0 1 {name=l399 sig_type=std_logic lab=vdd}
T {1u/4.5u diode at I/4: vcasp ~ vdd - 1.4 V} -240 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -250 0 0 {name=MS model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=2u}
C {lab_pin.sym} -880 -280 0 1 {name=l402 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -920 -250 0 0 {name=l403 sig_type=std_logic lab=xs}
C {lab_pin.sym} -880 -220 0 1 {name=l404 sig_type=std_logic lab=g1}
C {lab_pin.sym} -880 -250 0 1 {name=l405 sig_type=std_logic lab=vdd}
T {1u/2u start-up: injects into g1 while xs is low} -840 -290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -700 0 0 {name=MPs model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=2u}
C {lab_pin.sym} -880 -730 0 1 {name=l408 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -920 -700 0 0 {name=l409 sig_type=std_logic lab=vgp}
C {lab_pin.sym} -880 -670 0 1 {name=l410 sig_type=std_logic lab=ssense}
C {lab_pin.sym} -880 -700 0 1 {name=l411 sig_type=std_logic lab=vdd}
T {sense unit, cascoded: xs rises only when} -840 -740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -560 0 0 {name=MCs model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=1u}
C {lab_pin.sym} -880 -590 0 1 {name=l414 sig_type=std_logic lab=ssense}
C {lab_pin.sym} -920 -560 0 0 {name=l415 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} -880 -530 0 1 {name=l416 sig_type=std_logic lab=xs}
C {lab_pin.sym} -880 -560 0 1 {name=l417 sig_type=std_logic lab=vdd}
T {mirrored current really flows (vgp alone can sit low with vcasp high)} -840 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -400 0 0 {name=MLK model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=50u}
C {lab_pin.sym} -880 -430 0 1 {name=l420 sig_type=std_logic lab=xs}
C {lab_pin.sym} -920 -400 0 0 {name=l421 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 -370 0 1 {name=l422 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 -400 0 1 {name=l423 sig_type=std_logic lab=vss}
T {0.3u/50u weak pull-down, 1..2 uA} -840 -440 0 0 0.25 0.25 {}
