v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=iin}
C {ipin.sym} -300 20 0 0 {name=p4 lab=vref}
C {opin.sym} -300 60 0 0 {name=p5 lab=out}
C {ipin.sym} -300 100 0 0 {name=p6 lab=ibias}
C {ipin.sym} -300 140 0 0 {name=p7 lab=fb}
T {fb: the pair's inverting gate, joined to iin by the level above; kept apart so the loop can be broken in a bench} -280 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=Mb w=20u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l_Mb_d sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 600 0 0 {name=l_Mb_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 630 0 1 {name=l_Mb_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l_Mb_b sig_type=std_logic lab=vss}
T {W/L 20/2 diode: 10 uA, VGS 0.72 V} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=Mt w=40u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l_Mt_d sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 600 0 0 {name=l_Mt_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 630 0 1 {name=l_Mt_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l_Mt_b sig_type=std_logic lab=vss}
T {tail 2:1, 20 uA; Vdsat ~0.1 V} 360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=Mbc w=5u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l_Mbc_d sig_type=std_logic lab=vcp}
C {lab_pin.sym} 580 600 0 0 {name=l_Mbc_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 630 0 1 {name=l_Mbc_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l_Mbc_b sig_type=std_logic lab=vss}
T {1:4, 2.5 uA for vcp} 660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 350 0 0 {name=M1 w=50u l=2.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 320 0 1 {name=l_M1_d sig_type=std_logic lab=d1}
C {lab_pin.sym} 180 350 0 0 {name=l_M1_g sig_type=std_logic lab=fb}
C {lab_pin.sym} 220 380 0 1 {name=l_M1_s sig_type=std_logic lab=s1}
C {lab_pin.sym} 220 350 0 1 {name=l_M1_b sig_type=std_logic lab=vss}
T {140 um2: offset 3 sigma < 3 mV; 10 uA, gm/Id ~17; four fingers for the common-centroid row} 260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 350 0 0 {name=M2 w=50u l=2.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 320 0 1 {name=l_M2_d sig_type=std_logic lab=d2}
C {lab_pin.sym} 380 350 0 0 {name=l_M2_g sig_type=std_logic lab=vref}
C {lab_pin.sym} 420 380 0 1 {name=l_M2_s sig_type=std_logic lab=s2}
C {lab_pin.sym} 420 350 0 1 {name=l_M2_b sig_type=std_logic lab=vss}
T {pair to M1, tail >= 0.32 V at ss} 460 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 150 0 0 {name=M3c w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 180 0 1 {name=l_M3c_d sig_type=std_logic lab=a}
C {lab_pin.sym} 180 150 0 0 {name=l_M3c_g sig_type=std_logic lab=vcp}
C {lab_pin.sym} 220 120 0 1 {name=l_M3c_s sig_type=std_logic lab=c1}
C {lab_pin.sym} 220 150 0 1 {name=l_M3c_b sig_type=std_logic lab=vdd}
T {mirror cascode; four fingers, interleaved with M4c} 260 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 150 0 0 {name=M4c w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 180 0 1 {name=l_M4c_d sig_type=std_logic lab=x}
C {lab_pin.sym} 380 150 0 0 {name=l_M4c_g sig_type=std_logic lab=vcp}
C {lab_pin.sym} 420 120 0 1 {name=l_M4c_s sig_type=std_logic lab=c2}
C {lab_pin.sym} 420 150 0 1 {name=l_M4c_b sig_type=std_logic lab=vdd}
T {wide: small VSD at 10 uA} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -50 0 0 {name=M3 w=28u l=2.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -20 0 1 {name=l_M3_d sig_type=std_logic lab=c1}
C {lab_pin.sym} 180 -50 0 0 {name=l_M3_g sig_type=std_logic lab=a}
C {lab_pin.sym} 220 -80 0 1 {name=l_M3_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -50 0 1 {name=l_M3_b sig_type=std_logic lab=vdd}
T {mirror 28/2.8 (78 um2): its mismatch over gm_eff was the TIA's largest offset term; VSD 0.21 V at ss; two fingers, interleaved with M4} 260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -50 0 0 {name=M4 w=28u l=2.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -20 0 1 {name=l_M4_d sig_type=std_logic lab=c2}
C {lab_pin.sym} 380 -50 0 0 {name=l_M4_g sig_type=std_logic lab=a}
C {lab_pin.sym} 420 -80 0 1 {name=l_M4_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -50 0 1 {name=l_M4_b sig_type=std_logic lab=vdd}
T {mirror 1:1} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 150 0 0 {name=Mpc w=2u l=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 180 0 1 {name=l_Mpc_d sig_type=std_logic lab=vcp}
C {lab_pin.sym} 580 150 0 0 {name=l_Mpc_g sig_type=std_logic lab=vcp}
C {lab_pin.sym} 620 120 0 1 {name=l_Mpc_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 150 0 1 {name=l_Mpc_b sig_type=std_logic lab=vdd}
T {vcp = vdd - 1.14 V at 2.5 uA} 660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -50 0 0 {name=M5 w=50u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -20 0 1 {name=l_M5_d sig_type=std_logic lab=oa}
C {lab_pin.sym} 880 -50 0 0 {name=l_M5_g sig_type=std_logic lab=x}
C {lab_pin.sym} 920 -80 0 1 {name=l_M5_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -50 0 1 {name=l_M5_b sig_type=std_logic lab=vdd}
T {output: 36 uA + Iph; short L, small C at x} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=M6 w=72u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l_M6_d sig_type=std_logic lab=oa}
C {lab_pin.sym} 880 600 0 0 {name=l_M6_g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 630 0 1 {name=l_M6_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l_M6_b sig_type=std_logic lab=vss}
T {sink 3.6:1, 36 uA standing} 960 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 250 0 0 {name=Rz w=1u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 220 0 0 {name=l_Rz_p sig_type=std_logic lab=d2}
C {lab_pin.sym} 700 280 0 0 {name=l_Rz_m sig_type=std_logic lab=cz}
T {rppd 0.33 k in Cc path} 760 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 400 0 0 {name=Cc w=32.7u l=32.7u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 700 370 0 0 {name=l_Cc_p sig_type=std_logic lab=cz}
C {lab_pin.sym} 700 430 0 0 {name=l_Cc_m sig_type=std_logic lab=oa}
T {1.6 pF into the nmos cascode's source d2, a node on vss's side: supply ripple
no longer reaches x through Cc (PSRR); GBW, Zo/10} 760 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 150 0 0 {name=Cm w=14u l=14u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 800 120 0 0 {name=l_Cm_p sig_type=std_logic lab=x}
C {lab_pin.sym} 800 180 0 0 {name=l_Cm_m sig_type=std_logic lab=oa}
T {0.3 pF Miller: damps the Cc local loop} 860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=Rf w=2u l=15.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l_Rf_p sig_type=std_logic lab=oa}
C {lab_pin.sym} 1200 330 0 0 {name=l_Rf_m sig_type=std_logic lab=iin}
T {rppd 2.0 k at 27 C tt} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 300 0 0 {name=Cf w=25u l=25u model=cap_cmim spiceprefix=X m=9}
C {lab_pin.sym} 1350 270 0 0 {name=l_Cf_p sig_type=std_logic lab=oa}
C {lab_pin.sym} 1350 330 0 0 {name=l_Cf_m sig_type=std_logic lab=iin}
T {8.5 pF: Rf Cf pole 9.4 MHz; nine 25 um units} 1410 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=Ro1 w=1u l=9.295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l_Ro_p sig_type=std_logic lab=oa}
C {lab_pin.sym} 1500 330 0 0 {name=l_Ro_m sig_type=std_logic lab=ro1}
T {rppd 10 k: four 9.295 um stripes in series, the value of one 38 um stripe with its contact heads; 5 x the op-amp's open-loop Zo, so the loop barely sees Co} 1560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1650 300 0 0 {name=Co w=22.75u l=22.75u model=cap_cmim spiceprefix=X m=4}
C {lab_pin.sym} 1650 270 0 0 {name=l_Co_p sig_type=std_logic lab=out}
C {lab_pin.sym} 1650 330 0 0 {name=l_Co_m sig_type=std_logic lab=vss}
T {3.1 pF, four 22.75 um units: with VDBA1's input, output pole 5.0 MHz at tt, 12 dB at 20 MHz} 1710 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 470 0 0 {name=Rs1a w=2u l=9.365u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 440 0 0 {name=l_Rs1_p sig_type=std_logic lab=s1}
C {lab_pin.sym} 200 500 0 0 {name=l_Rs1_m sig_type=std_logic lab=rs1}
T {rppd 2.5 k: two 2/9.365 um stripes in series; 25 mV across linearises the pair, so the 20 MHz error at fb is not rectified; wide for matching (I x dR is offset)} 260 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 470 0 0 {name=Rs2a w=2u l=9.365u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 440 0 0 {name=l_Rs2_p sig_type=std_logic lab=s2}
C {lab_pin.sym} 400 500 0 0 {name=l_Rs2_m sig_type=std_logic lab=rs2}
T {as Rs1; gm_eff ~130 uS at 10 uA} 460 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 250 0 0 {name=M1n w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l_M1n_d sig_type=std_logic lab=a}
C {lab_pin.sym} 180 250 0 0 {name=l_M1n_g sig_type=std_logic lab=vcn}
C {lab_pin.sym} 220 280 0 1 {name=l_M1n_s sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 250 0 1 {name=l_M1n_b sig_type=std_logic lab=vss}
T {cascode: pair drains held near 1.0 V} 260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=M2n w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l_M2n_d sig_type=std_logic lab=x}
C {lab_pin.sym} 380 250 0 0 {name=l_M2n_g sig_type=std_logic lab=vcn}
C {lab_pin.sym} 420 280 0 1 {name=l_M2n_s sig_type=std_logic lab=d2}
C {lab_pin.sym} 420 250 0 1 {name=l_M2n_b sig_type=std_logic lab=vss}
T {cascode: low-Z node d2 for Cc} 460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 150 0 0 {name=Mpc2 w=1u l=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 180 0 1 {name=l_Mpc2_d sig_type=std_logic lab=vcn}
C {lab_pin.sym} 980 150 0 0 {name=l_Mpc2_g sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1020 120 0 1 {name=l_Mpc2_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 150 0 1 {name=l_Mpc2_b sig_type=std_logic lab=vdd}
T {1.25 uA for vcn off Mpc} 1060 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 350 0 0 {name=Mcd1 w=2u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 320 0 1 {name=l_Mcd1_d sig_type=std_logic lab=vcn}
C {lab_pin.sym} 980 350 0 0 {name=l_Mcd1_g sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1020 380 0 1 {name=l_Mcd1_s sig_type=std_logic lab=mcd}
C {lab_pin.sym} 1020 350 0 1 {name=l_Mcd1_b sig_type=std_logic lab=vss}
T {two diodes: vcn 1.9..2.0 V, d1 d2 ~1.03 V at every corner} 1060 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 500 0 0 {name=Mcd2 w=2u l=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l_Mcd2_d sig_type=std_logic lab=mcd}
C {lab_pin.sym} 980 500 0 0 {name=l_Mcd2_g sig_type=std_logic lab=mcd}
C {lab_pin.sym} 1020 530 0 1 {name=l_Mcd2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 500 0 1 {name=l_Mcd2_b sig_type=std_logic lab=vss}
T {off the tail: capacitance there makes the pair rectify} 1060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=Rs1b w=2u l=9.365u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 770 0 0 {name=l_Rs1b_p sig_type=std_logic lab=rs1}
C {lab_pin.sym} 200 830 0 0 {name=l_Rs1b_m sig_type=std_logic lab=tail}
C {sg13g2_pr/rppd.sym} 400 800 0 0 {name=Rs2b w=2u l=9.365u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 770 0 0 {name=l_Rs2b_p sig_type=std_logic lab=rs2}
C {lab_pin.sym} 400 830 0 0 {name=l_Rs2b_m sig_type=std_logic lab=tail}
C {sg13g2_pr/rppd.sym} 1500 800 0 0 {name=Ro2 w=1u l=9.295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 770 0 0 {name=l_Ro2_p sig_type=std_logic lab=ro1}
C {lab_pin.sym} 1500 830 0 0 {name=l_Ro2_m sig_type=std_logic lab=ro2}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=Ro3 w=1u l=9.295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l_Ro3_p sig_type=std_logic lab=ro2}
C {lab_pin.sym} 1600 830 0 0 {name=l_Ro3_m sig_type=std_logic lab=ro3}
C {sg13g2_pr/rppd.sym} 1700 800 0 0 {name=Ro4 w=1u l=9.295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 770 0 0 {name=l_Ro4_p sig_type=std_logic lab=ro3}
C {lab_pin.sym} 1700 830 0 0 {name=l_Ro4_m sig_type=std_logic lab=out}
