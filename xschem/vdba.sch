v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -860 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -820 0 0 {name=p3 lab=p}
C {ipin.sym} -400 -780 0 0 {name=p4 lab=n}
C {opin.sym} -400 -740 0 0 {name=p5 lab=z}
C {opin.sym} -400 -700 0 0 {name=p6 lab=w}
C {iopin.sym} -400 -660 0 0 {name=p7 lab=itail}
C {ipin.sym} -400 -620 0 0 {name=p8 lab=ibuf}
T {ports} -420 -960 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QP1
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=cp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=p}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=itail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 160 0 0 {name=QN1
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 20 130 0 0 {name=l5 sig_type=std_logic lab=cn}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=n}
C {lab_pin.sym} 20 190 0 0 {name=l7 sig_type=std_logic lab=itail}
C {lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 0 0 0 {name=QP2
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 140 -30 0 0 {name=l9 sig_type=std_logic lab=cp}
C {lab_pin.sym} 100 0 0 0 {name=l10 sig_type=std_logic lab=p}
C {lab_pin.sym} 140 30 0 0 {name=l11 sig_type=std_logic lab=itail}
C {lab_pin.sym} 140 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 160 0 0 {name=QN2
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 140 130 0 0 {name=l13 sig_type=std_logic lab=cn}
C {lab_pin.sym} 100 160 0 0 {name=l14 sig_type=std_logic lab=n}
C {lab_pin.sym} 140 190 0 0 {name=l15 sig_type=std_logic lab=itail}
C {lab_pin.sym} 140 160 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=QP3
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 260 -30 0 0 {name=l17 sig_type=std_logic lab=cp}
C {lab_pin.sym} 220 0 0 0 {name=l18 sig_type=std_logic lab=p}
C {lab_pin.sym} 260 30 0 0 {name=l19 sig_type=std_logic lab=itail}
C {lab_pin.sym} 260 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 160 0 0 {name=QN3
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 260 130 0 0 {name=l21 sig_type=std_logic lab=cn}
C {lab_pin.sym} 220 160 0 0 {name=l22 sig_type=std_logic lab=n}
C {lab_pin.sym} 260 190 0 0 {name=l23 sig_type=std_logic lab=itail}
C {lab_pin.sym} 260 160 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=QP4
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 380 -30 0 0 {name=l25 sig_type=std_logic lab=cp}
C {lab_pin.sym} 340 0 0 0 {name=l26 sig_type=std_logic lab=p}
C {lab_pin.sym} 380 30 0 0 {name=l27 sig_type=std_logic lab=itail}
C {lab_pin.sym} 380 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 160 0 0 {name=QN4
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 380 130 0 0 {name=l29 sig_type=std_logic lab=cn}
C {lab_pin.sym} 340 160 0 0 {name=l30 sig_type=std_logic lab=n}
C {lab_pin.sym} 380 190 0 0 {name=l31 sig_type=std_logic lab=itail}
C {lab_pin.sym} 380 160 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=QP5
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 500 -30 0 0 {name=l33 sig_type=std_logic lab=cp}
C {lab_pin.sym} 460 0 0 0 {name=l34 sig_type=std_logic lab=p}
C {lab_pin.sym} 500 30 0 0 {name=l35 sig_type=std_logic lab=itail}
C {lab_pin.sym} 500 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 160 0 0 {name=QN5
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 500 130 0 0 {name=l37 sig_type=std_logic lab=cn}
C {lab_pin.sym} 460 160 0 0 {name=l38 sig_type=std_logic lab=n}
C {lab_pin.sym} 500 190 0 0 {name=l39 sig_type=std_logic lab=itail}
C {lab_pin.sym} 500 160 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QP6
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 620 -30 0 0 {name=l41 sig_type=std_logic lab=cp}
C {lab_pin.sym} 580 0 0 0 {name=l42 sig_type=std_logic lab=p}
C {lab_pin.sym} 620 30 0 0 {name=l43 sig_type=std_logic lab=itail}
C {lab_pin.sym} 620 0 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 160 0 0 {name=QN6
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 620 130 0 0 {name=l45 sig_type=std_logic lab=cn}
C {lab_pin.sym} 580 160 0 0 {name=l46 sig_type=std_logic lab=n}
C {lab_pin.sym} 620 190 0 0 {name=l47 sig_type=std_logic lab=itail}
C {lab_pin.sym} 620 160 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=QP7
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 740 -30 0 0 {name=l49 sig_type=std_logic lab=cp}
C {lab_pin.sym} 700 0 0 0 {name=l50 sig_type=std_logic lab=p}
C {lab_pin.sym} 740 30 0 0 {name=l51 sig_type=std_logic lab=itail}
C {lab_pin.sym} 740 0 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 160 0 0 {name=QN7
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 740 130 0 0 {name=l53 sig_type=std_logic lab=cn}
C {lab_pin.sym} 700 160 0 0 {name=l54 sig_type=std_logic lab=n}
C {lab_pin.sym} 740 190 0 0 {name=l55 sig_type=std_logic lab=itail}
C {lab_pin.sym} 740 160 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=QP8
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 860 -30 0 0 {name=l57 sig_type=std_logic lab=cp}
C {lab_pin.sym} 820 0 0 0 {name=l58 sig_type=std_logic lab=p}
C {lab_pin.sym} 860 30 0 0 {name=l59 sig_type=std_logic lab=itail}
C {lab_pin.sym} 860 0 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 160 0 0 {name=QN8
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 860 130 0 0 {name=l61 sig_type=std_logic lab=cn}
C {lab_pin.sym} 820 160 0 0 {name=l62 sig_type=std_logic lab=n}
C {lab_pin.sym} 860 190 0 0 {name=l63 sig_type=std_logic lab=itail}
C {lab_pin.sym} 860 160 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=QP9
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 980 -30 0 0 {name=l265 sig_type=std_logic lab=cp}
C {lab_pin.sym} 940 0 0 0 {name=l266 sig_type=std_logic lab=p}
C {lab_pin.sym} 980 30 0 0 {name=l267 sig_type=std_logic lab=itail}
C {lab_pin.sym} 980 0 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 160 0 0 {name=QN9
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 980 130 0 0 {name=l269 sig_type=std_logic lab=cn}
C {lab_pin.sym} 940 160 0 0 {name=l270 sig_type=std_logic lab=n}
C {lab_pin.sym} 980 190 0 0 {name=l271 sig_type=std_logic lab=itail}
C {lab_pin.sym} 980 160 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 0 0 0 {name=QP10
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 1100 -30 0 0 {name=l273 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1060 0 0 0 {name=l274 sig_type=std_logic lab=p}
C {lab_pin.sym} 1100 30 0 0 {name=l275 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1100 0 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 160 0 0 {name=QN10
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 1100 130 0 0 {name=l277 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1060 160 0 0 {name=l278 sig_type=std_logic lab=n}
C {lab_pin.sym} 1100 190 0 0 {name=l279 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1100 160 0 0 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QP11
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 1220 -30 0 0 {name=l281 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1180 0 0 0 {name=l282 sig_type=std_logic lab=p}
C {lab_pin.sym} 1220 30 0 0 {name=l283 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1220 0 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 160 0 0 {name=QN11
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 1220 130 0 0 {name=l285 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1180 160 0 0 {name=l286 sig_type=std_logic lab=n}
C {lab_pin.sym} 1220 190 0 0 {name=l287 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1220 160 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 0 0 0 {name=QP12
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 1340 -30 0 0 {name=l289 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1300 0 0 0 {name=l290 sig_type=std_logic lab=p}
C {lab_pin.sym} 1340 30 0 0 {name=l291 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1340 0 0 0 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 160 0 0 {name=QN12
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 1340 130 0 0 {name=l293 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1300 160 0 0 {name=l294 sig_type=std_logic lab=n}
C {lab_pin.sym} 1340 190 0 0 {name=l295 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1340 160 0 0 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 0 0 0 {name=QP13
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 1460 -30 0 0 {name=l297 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1420 0 0 0 {name=l298 sig_type=std_logic lab=p}
C {lab_pin.sym} 1460 30 0 0 {name=l299 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1460 0 0 0 {name=l300 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 160 0 0 {name=QN13
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 1460 130 0 0 {name=l301 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1420 160 0 0 {name=l302 sig_type=std_logic lab=n}
C {lab_pin.sym} 1460 190 0 0 {name=l303 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1460 160 0 0 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 0 0 0 {name=QP14
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 1580 -30 0 0 {name=l305 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1540 0 0 0 {name=l306 sig_type=std_logic lab=p}
C {lab_pin.sym} 1580 30 0 0 {name=l307 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1580 0 0 0 {name=l308 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1560 160 0 0 {name=QN14
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 1580 130 0 0 {name=l309 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1540 160 0 0 {name=l310 sig_type=std_logic lab=n}
C {lab_pin.sym} 1580 190 0 0 {name=l311 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1580 160 0 0 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=QP15
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 1700 -30 0 0 {name=l313 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1660 0 0 0 {name=l314 sig_type=std_logic lab=p}
C {lab_pin.sym} 1700 30 0 0 {name=l315 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1700 0 0 0 {name=l316 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 160 0 0 {name=QN15
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 1700 130 0 0 {name=l317 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1660 160 0 0 {name=l318 sig_type=std_logic lab=n}
C {lab_pin.sym} 1700 190 0 0 {name=l319 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1700 160 0 0 {name=l320 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QP16
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 1820 -30 0 0 {name=l321 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1780 0 0 0 {name=l322 sig_type=std_logic lab=p}
C {lab_pin.sym} 1820 30 0 0 {name=l323 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1820 0 0 0 {name=l324 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 160 0 0 {name=QN16
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 1820 130 0 0 {name=l325 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1780 160 0 0 {name=l326 sig_type=std_logic lab=n}
C {lab_pin.sym} 1820 190 0 0 {name=l327 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1820 160 0 0 {name=l328 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1920 0 0 0 {name=QP17
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 1940 -30 0 0 {name=l329 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1900 0 0 0 {name=l330 sig_type=std_logic lab=p}
C {lab_pin.sym} 1940 30 0 0 {name=l331 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1940 0 0 0 {name=l332 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1920 160 0 0 {name=QN17
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 1940 130 0 0 {name=l333 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1900 160 0 0 {name=l334 sig_type=std_logic lab=n}
C {lab_pin.sym} 1940 190 0 0 {name=l335 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1940 160 0 0 {name=l336 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2040 0 0 0 {name=QP18
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 2060 -30 0 0 {name=l337 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2020 0 0 0 {name=l338 sig_type=std_logic lab=p}
C {lab_pin.sym} 2060 30 0 0 {name=l339 sig_type=std_logic lab=itail}
C {lab_pin.sym} 2060 0 0 0 {name=l340 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2040 160 0 0 {name=QN18
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 2060 130 0 0 {name=l341 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2020 160 0 0 {name=l342 sig_type=std_logic lab=n}
C {lab_pin.sym} 2060 190 0 0 {name=l343 sig_type=std_logic lab=itail}
C {lab_pin.sym} 2060 160 0 0 {name=l344 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2160 0 0 0 {name=QP19
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 2180 -30 0 0 {name=l345 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2140 0 0 0 {name=l346 sig_type=std_logic lab=p}
C {lab_pin.sym} 2180 30 0 0 {name=l347 sig_type=std_logic lab=itail}
C {lab_pin.sym} 2180 0 0 0 {name=l348 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2160 160 0 0 {name=QN19
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 2180 130 0 0 {name=l349 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2140 160 0 0 {name=l350 sig_type=std_logic lab=n}
C {lab_pin.sym} 2180 190 0 0 {name=l351 sig_type=std_logic lab=itail}
C {lab_pin.sym} 2180 160 0 0 {name=l352 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2280 0 0 0 {name=QP20
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 2300 -30 0 0 {name=l353 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2260 0 0 0 {name=l354 sig_type=std_logic lab=p}
C {lab_pin.sym} 2300 30 0 0 {name=l355 sig_type=std_logic lab=itail}
C {lab_pin.sym} 2300 0 0 0 {name=l356 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2280 160 0 0 {name=QN20
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 2300 130 0 0 {name=l357 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2260 160 0 0 {name=l358 sig_type=std_logic lab=n}
C {lab_pin.sym} 2300 190 0 0 {name=l359 sig_type=std_logic lab=itail}
C {lab_pin.sym} 2300 160 0 0 {name=l360 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=QP21
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 2420 -30 0 0 {name=l361 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2380 0 0 0 {name=l362 sig_type=std_logic lab=p}
C {lab_pin.sym} 2420 30 0 0 {name=l363 sig_type=std_logic lab=itail}
C {lab_pin.sym} 2420 0 0 0 {name=l364 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 160 0 0 {name=QN21
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 2420 130 0 0 {name=l365 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2380 160 0 0 {name=l366 sig_type=std_logic lab=n}
C {lab_pin.sym} 2420 190 0 0 {name=l367 sig_type=std_logic lab=itail}
C {lab_pin.sym} 2420 160 0 0 {name=l368 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2520 0 0 0 {name=QP22
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 2540 -30 0 0 {name=l369 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2500 0 0 0 {name=l370 sig_type=std_logic lab=p}
C {lab_pin.sym} 2540 30 0 0 {name=l371 sig_type=std_logic lab=itail}
C {lab_pin.sym} 2540 0 0 0 {name=l372 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2520 160 0 0 {name=QN22
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 2540 130 0 0 {name=l373 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2500 160 0 0 {name=l374 sig_type=std_logic lab=n}
C {lab_pin.sym} 2540 190 0 0 {name=l375 sig_type=std_logic lab=itail}
C {lab_pin.sym} 2540 160 0 0 {name=l376 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2640 0 0 0 {name=QP23
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 2660 -30 0 0 {name=l377 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2620 0 0 0 {name=l378 sig_type=std_logic lab=p}
C {lab_pin.sym} 2660 30 0 0 {name=l379 sig_type=std_logic lab=itail}
C {lab_pin.sym} 2660 0 0 0 {name=l380 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2640 160 0 0 {name=QN23
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 2660 130 0 0 {name=l381 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2620 160 0 0 {name=l382 sig_type=std_logic lab=n}
C {lab_pin.sym} 2660 190 0 0 {name=l383 sig_type=std_logic lab=itail}
C {lab_pin.sym} 2660 160 0 0 {name=l384 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2760 0 0 0 {name=QP24
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 2780 -30 0 0 {name=l385 sig_type=std_logic lab=cp}
C {lab_pin.sym} 2740 0 0 0 {name=l386 sig_type=std_logic lab=p}
C {lab_pin.sym} 2780 30 0 0 {name=l387 sig_type=std_logic lab=itail}
C {lab_pin.sym} 2780 0 0 0 {name=l388 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2760 160 0 0 {name=QN24
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"
}
C {lab_pin.sym} 2780 130 0 0 {name=l389 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2740 160 0 0 {name=l390 sig_type=std_logic lab=n}
C {lab_pin.sym} 2780 190 0 0 {name=l391 sig_type=std_logic lab=itail}
C {lab_pin.sym} 2780 160 0 0 {name=l392 sig_type=std_logic lab=vss}
T {input pair: 24 unit npn13G2 a side, separate instances: the kit draws a 10 % area sigma per instance,} 0 -115 0 0 0.25 0.25 {}
T {so the offset falls as 1/sqrt(N): 1.27 mV (tt), 1.70 mV (ff) at 8 a side; 24 a side ~0.73 mV (tt), 0.98 mV (ff), 1 sigma} 0 -90 0 0 0.25 0.25 {}
T {0.21 uA each at I_T 10 uA; selft=0: self-heating under 0.1 K, thermal node stalls cold starts} 0 -65 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MCP
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 0 {name=l73 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 -270 0 0 {name=l74 sig_type=std_logic lab=cp}
C {lab_pin.sym} -20 -300 0 0 {name=l75 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 20 -300 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -300 0 0 {name=MCN
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 0 {name=l77 sig_type=std_logic lab=z}
C {lab_pin.sym} 220 -270 0 0 {name=l78 sig_type=std_logic lab=cn}
C {lab_pin.sym} 180 -300 0 0 {name=l79 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 220 -300 0 0 {name=l80 sig_type=std_logic lab=vss}
T {cascodes W/L 4/0.45: gm 87 uS at 5 uA, small c on collectors} -20 -390 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -240 0 0 {name=MPF
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -210 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -270 0 0 {name=l82 sig_type=std_logic lab=s1}
C {lab_pin.sym} 480 -240 0 0 {name=l83 sig_type=std_logic lab=itail}
C {lab_pin.sym} 520 -240 0 0 {name=l84 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -360 0 0 {name=MND
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -390 0 0 {name=l85 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 520 -330 0 0 {name=l86 sig_type=std_logic lab=s1}
C {lab_pin.sym} 480 -360 0 0 {name=l87 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 520 -360 0 0 {name=l88 sig_type=std_logic lab=vss}
T {cascode gate = itail + vsg(MPF) + vgs(MND): vce = vsg(MPF) + vgs(MND) - vgs(cascode)} 560 -420 0 0 0.25 0.25 {}
T {MND matches the cascode body effect, so vce ~0.6 V flat over the input level} 560 -395 0 0 0.25 0.25 {}
T {MPF 4/1 in moderate inversion: vce 0.41 (ff) to 0.72 V (ss), flat over level} 560 -260 0 0 0.25 0.25 {}
T {bulk on its source: no body effect, and its n-well off z} 560 -235 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -620 0 0 {name=M1
l=0.8u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -590 0 0 {name=l89 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 -650 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -620 0 0 {name=l91 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 -620 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -620 0 0 {name=M2
l=0.8u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -590 0 0 {name=l93 sig_type=std_logic lab=a2}
C {lab_pin.sym} 220 -650 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -620 0 0 {name=l95 sig_type=std_logic lab=g1}
C {lab_pin.sym} 220 -620 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=M3
l=0.4u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -470 0 0 {name=l97 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 -530 0 0 {name=l98 sig_type=std_logic lab=a1}
C {lab_pin.sym} -20 -500 0 0 {name=l99 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 -500 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -500 0 0 {name=M4
l=0.4u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -470 0 0 {name=l101 sig_type=std_logic lab=z}
C {lab_pin.sym} 220 -530 0 0 {name=l102 sig_type=std_logic lab=a2}
C {lab_pin.sym} 180 -500 0 0 {name=l103 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 220 -500 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 400 -470 0 0 {name=R1
w=0.5e-6
l=65e-6
model=rppd
body=vss
spiceprefix=X
b=1
m=1
}
C {lab_pin.sym} 400 -500 0 0 {name=l105 sig_type=std_logic lab=g1}
C {lab_pin.sym} 400 -440 0 0 {name=l106 sig_type=std_logic lab=vcp}
T {mirror W/L 20/0.8, 16 um2 a device: 0.63 mV input offset sigma (1.33 mV at 10/0.4); diode on the p side} -20 -730 0 0 0.25 0.25 {}
T {M3/M4 10/0.4 cascodes at the mirror's density; R1 68 k (65 um folded once) carries I_T/2: vsd(M2) 0.255 (ff) to 0.28 V (ss), vdsat + 95 mV} -20 -705 0 0 0.25 0.25 {}
T {z top 2.74 V at vdd 3.0 V (alpha -1 %); vcp tracks this mirror's own vsg} -20 -680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -300 0 0 {name=MB0
l=1u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -330 0 0 {name=l107 sig_type=std_logic lab=ibuf}
C {lab_pin.sym} 1120 -270 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -300 0 0 {name=l109 sig_type=std_logic lab=ibuf}
C {lab_pin.sym} 1120 -300 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -300 0 0 {name=MB1
l=1u
w=32u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -330 0 0 {name=l111 sig_type=std_logic lab=w}
C {lab_pin.sym} 1320 -270 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -300 0 0 {name=l113 sig_type=std_logic lab=ibuf}
C {lab_pin.sym} 1320 -300 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -300 0 0 {name=MB2
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -330 0 0 {name=l115 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1520 -270 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -300 0 0 {name=l117 sig_type=std_logic lab=ibuf}
C {lab_pin.sym} 1520 -300 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -500 0 0 {name=MPD
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -470 0 0 {name=l119 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1520 -530 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -500 0 0 {name=l121 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1520 -500 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -500 0 0 {name=MPS
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -470 0 0 {name=l123 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 1720 -530 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -500 0 0 {name=l125 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1720 -500 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {ibuf diode 4/1; follower sink 8x (32/1, 16 fingers); gate generator ibuf/8 (0.5/1)} 1080 -240 0 0 0.25 0.25 {}
T {MPD/MPS 2/1: ibuf/8 into vgn} 1480 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -620 0 0 {name=MF
l=0.45u
w=100u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -650 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -590 0 0 {name=l128 sig_type=std_logic lab=w}
C {lab_pin.sym} 1080 -620 0 0 {name=l129 sig_type=std_logic lab=z}
C {lab_pin.sym} 1120 -620 0 0 {name=l130 sig_type=std_logic lab=w}
C {sg13g2_pr/isolbox.sym} 1400 -620 0 0 {name=D1
model=isolbox
lvs_ignore=open
l=22u
w=10u
spiceprefix=X
}
C {lab_pin.sym} 1400 -680 0 0 {name=l131 sig_type=std_logic lab=w}
C {lab_pin.sym} 1400 -620 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -560 0 0 {name=l133 sig_type=std_logic lab=vss}
T {follower 100/0.45 x20 in its own isolbox, bulk on w: no body effect at 3.0 V, -40 C} 1080 -730 0 0 0.25 0.25 {}
T {gm 1.05 mS min at 64 uA (ibuf 7.5 uA); beta 0.975 (dibl), flat over corners} 1080 -705 0 0 0.25 0.25 {}
T {isolbox 22x10: p-well on w, nwell ring on vdd, substrate on vss} 1380 -530 0 0 0.25 0.25 {}
