v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias} -600 -520 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -600 -360 0 0 {name=p_vss lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p_lph lab=lph}
C {opin.sym} -600 -280 0 0 {name=p_iamp_tail lab=iamp_tail}
C {opin.sym} -600 -240 0 0 {name=p_iamp_stage2 lab=iamp_stage2}
C {opin.sym} -600 -200 0 0 {name=p_iamp_casc lab=iamp_casc}
C {opin.sym} -600 -160 0 0 {name=p_icmfb lab=icmfb}
T {Reference core} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1a l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=vbn}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vbp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {PMOS unit: gm/ID 8 at 2.5 uA} 70 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MP1b l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=vbn}
C {lab_pin.sym} 280 -30 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=vbp}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdda}
T {unit} 330 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MP1c l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 540 -30 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdda}
T {unit} 590 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MP1d l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=vbn}
C {lab_pin.sym} 800 -30 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=vbp}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdda}
T {unit} 850 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MP2a l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 1060 -30 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdda}
T {unit} 1110 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MP2b l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=vbp}
C {lab_pin.sym} 1320 -30 0 1 {name=l22 lab=vdda}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdda}
T {unit} 1370 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MP2c l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l25 lab=vbp}
C {lab_pin.sym} 1580 -30 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=vdda}
T {unit} 1630 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=MP2d l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 30 0 1 {name=l29 lab=vbp}
C {lab_pin.sym} 1840 -30 0 1 {name=l30 lab=vdda}
C {lab_pin.sym} 1800 0 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=vdda}
T {unit} 1890 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1a l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=vbn}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=vbn}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vss}
T {NMOS unit: gm/ID 10 at 2.5 uA} 70 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 200 0 0 {name=MN1b l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l37 lab=vbn}
C {lab_pin.sym} 280 230 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 240 200 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} 280 200 0 1 {name=l40 lab=vss}
T {unit} 330 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=MN1c l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l41 lab=vbn}
C {lab_pin.sym} 540 230 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 500 200 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 540 200 0 1 {name=l44 lab=vss}
T {unit} 590 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=MN1d l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l45 lab=vbn}
C {lab_pin.sym} 800 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 760 200 0 0 {name=l47 lab=vbn}
C {lab_pin.sym} 800 200 0 1 {name=l48 lab=vss}
T {unit} 850 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=MN2 l=4u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l49 lab=vbp}
C {lab_pin.sym} 1060 230 0 1 {name=l50 lab=nr}
C {lab_pin.sym} 1020 200 0 0 {name=l51 lab=vbn}
C {lab_pin.sym} 1060 200 0 1 {name=l52 lab=vss}
T {16 units wide: K = 4} 1110 150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1060 330 0 0 {name=Rref w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 300 0 1 {name=l53 lab=nr}
C {lab_pin.sym} 1060 360 0 1 {name=l54 lab=vss}
T {8.6 kohm: 10 uA per output at tt} 1130 280 0 0 0.15 0.15 {}
T {Unit legs carry 2.5 uA, so each output} 1300 180 0 0 0.2 0.2 {}
T {of four legs carries 10 uA} 1300 210 0 0 0.2 0.2 {}
T {Start-up} 0 540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MSKA l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l55 lab=stk}
C {lab_pin.sym} 20 670 0 1 {name=l56 lab=vdda}
C {lab_pin.sym} -20 700 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l58 lab=vdda}
T {two in series, 100 um long: keeper near 0.3 uA} 70 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MSKB l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l59 lab=st}
C {lab_pin.sym} 20 870 0 1 {name=l60 lab=stk}
C {lab_pin.sym} -20 900 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l62 lab=vdda}
T {as MSKA} 70 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1100 0 0 {name=MSS l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 1 {name=l63 lab=st}
C {lab_pin.sym} 280 1130 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 240 1100 0 0 {name=l65 lab=vbn}
C {lab_pin.sym} 280 1100 0 1 {name=l66 lab=vss}
T {short L: sinks 20 times the keeper once the core runs} 330 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1100 0 0 {name=MSI l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l67 lab=vbp}
C {lab_pin.sym} 540 1130 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 500 1100 0 0 {name=l69 lab=st}
C {lab_pin.sym} 540 1100 0 1 {name=l70 lab=vss}
T {pulls vbp low while st is high} 590 1050 0 0 0.15 0.15 {}
T {Cascode gates} 1300 540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 700 0 0 {name=MPG l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 730 0 1 {name=l71 lab=vcp}
C {lab_pin.sym} 1320 670 0 1 {name=l72 lab=vdda}
C {lab_pin.sym} 1280 700 0 0 {name=l73 lab=vcp}
C {lab_pin.sym} 1320 700 0 1 {name=l74 lab=vdda}
T {narrow diode: 0.35 V across the PMOS mirrors} 1370 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 900 0 0 {name=MNGS l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 1 {name=l75 lab=vcp}
C {lab_pin.sym} 1320 930 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1280 900 0 0 {name=l77 lab=vbn}
C {lab_pin.sym} 1320 900 0 1 {name=l78 lab=vss}
T {unit} 1370 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 700 0 0 {name=MPGS l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 730 0 1 {name=l79 lab=vcn}
C {lab_pin.sym} 1580 670 0 1 {name=l80 lab=vdda}
C {lab_pin.sym} 1540 700 0 0 {name=l81 lab=vbp}
C {lab_pin.sym} 1580 700 0 1 {name=l82 lab=vdda}
T {unit} 1630 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 900 0 0 {name=MNG l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 870 0 1 {name=l83 lab=vcn}
C {lab_pin.sym} 1580 930 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1540 900 0 0 {name=l85 lab=vcn}
C {lab_pin.sym} 1580 900 0 1 {name=l86 lab=vss}
T {narrow diode: 0.3 V across the NMOS mirrors} 1630 850 0 0 0.15 0.15 {}
T {Range switch} 2000 540 0 0 0.3 0.3 {}
T {lph high parks the cascodes of legs 2 to 4 at their rail} 2000 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 700 0 0 {name=MPI l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 730 0 1 {name=l87 lab=lphb}
C {lab_pin.sym} 2020 670 0 1 {name=l88 lab=vdda}
C {lab_pin.sym} 1980 700 0 0 {name=l89 lab=lph}
C {lab_pin.sym} 2020 700 0 1 {name=l90 lab=vdda}
T {2 x MNI, drives four gates} 2070 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l91 lab=lphb}
C {lab_pin.sym} 2020 930 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1980 900 0 0 {name=l93 lab=lph}
C {lab_pin.sym} 2020 900 0 1 {name=l94 lab=vss}
T {small: static node} 2070 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 700 0 0 {name=MSWP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 730 0 1 {name=l95 lab=vcpsw}
C {lab_pin.sym} 2280 670 0 1 {name=l96 lab=vcp}
C {lab_pin.sym} 2240 700 0 0 {name=l97 lab=lph}
C {lab_pin.sym} 2280 700 0 1 {name=l98 lab=vdda}
T {gate charge only} 2330 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 700 0 0 {name=MOFP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 730 0 1 {name=l99 lab=vcpsw}
C {lab_pin.sym} 2540 670 0 1 {name=l100 lab=vdda}
C {lab_pin.sym} 2500 700 0 0 {name=l101 lab=lphb}
C {lab_pin.sym} 2540 700 0 1 {name=l102 lab=vdda}
T {gate charge only} 2590 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 900 0 0 {name=MSWN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 870 0 1 {name=l103 lab=vcnsw}
C {lab_pin.sym} 2280 930 0 1 {name=l104 lab=vcn}
C {lab_pin.sym} 2240 900 0 0 {name=l105 lab=lphb}
C {lab_pin.sym} 2280 900 0 1 {name=l106 lab=vss}
T {gate charge only} 2330 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 900 0 0 {name=MOFN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 870 0 1 {name=l107 lab=vcnsw}
C {lab_pin.sym} 2540 930 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 2500 900 0 0 {name=l109 lab=lph}
C {lab_pin.sym} 2540 900 0 1 {name=l110 lab=vss}
T {gate charge only} 2590 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=Cw_vbp model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 1 {name=l111 lab=vbp}
C {lab_pin.sym} 3000 30 0 1 {name=l112 lab=vss}
T {20 fF: 160 um of metal along the legs} 3060 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3300 0 0 0 {name=Cw_vbn model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -30 0 1 {name=l113 lab=vbn}
C {lab_pin.sym} 3300 30 0 1 {name=l114 lab=vss}
T {20 fF: as Cw_vbp} 3360 -50 0 0 0.15 0.15 {}
T {Output legs} 0 1340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MP_iamp_tail_1 l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l115 lab=iamp_tail_1}
C {lab_pin.sym} 20 1470 0 1 {name=l116 lab=vdda}
C {lab_pin.sym} -20 1500 0 0 {name=l117 lab=vbp}
C {lab_pin.sym} 20 1500 0 1 {name=l118 lab=vdda}
T {unit} 70 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1560 0 0 {name=MPC_iamp_tail_1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1590 0 1 {name=l119 lab=iamp_tail}
C {lab_pin.sym} 280 1530 0 1 {name=l120 lab=iamp_tail_1}
C {lab_pin.sym} 240 1560 0 0 {name=l121 lab=vcp}
C {lab_pin.sym} 280 1560 0 1 {name=l122 lab=vdda}
T {cascode, gm/ID 12: pin down to 0.5 V} 330 1510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1500 0 0 {name=MP_iamp_tail_2 l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1530 0 1 {name=l123 lab=iamp_tail_2}
C {lab_pin.sym} 540 1470 0 1 {name=l124 lab=vdda}
C {lab_pin.sym} 500 1500 0 0 {name=l125 lab=vbp}
C {lab_pin.sym} 540 1500 0 1 {name=l126 lab=vdda}
T {unit} 590 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1560 0 0 {name=MPC_iamp_tail_2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1590 0 1 {name=l127 lab=iamp_tail}
C {lab_pin.sym} 800 1530 0 1 {name=l128 lab=iamp_tail_2}
C {lab_pin.sym} 760 1560 0 0 {name=l129 lab=vcpsw}
C {lab_pin.sym} 800 1560 0 1 {name=l130 lab=vdda}
T {cascode} 850 1510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1500 0 0 {name=MP_iamp_tail_3 l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 1 {name=l131 lab=iamp_tail_3}
C {lab_pin.sym} 1060 1470 0 1 {name=l132 lab=vdda}
C {lab_pin.sym} 1020 1500 0 0 {name=l133 lab=vbp}
C {lab_pin.sym} 1060 1500 0 1 {name=l134 lab=vdda}
T {unit} 1110 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1560 0 0 {name=MPC_iamp_tail_3 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1590 0 1 {name=l135 lab=iamp_tail}
C {lab_pin.sym} 1320 1530 0 1 {name=l136 lab=iamp_tail_3}
C {lab_pin.sym} 1280 1560 0 0 {name=l137 lab=vcpsw}
C {lab_pin.sym} 1320 1560 0 1 {name=l138 lab=vdda}
T {cascode} 1370 1510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1500 0 0 {name=MP_iamp_tail_4 l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1530 0 1 {name=l139 lab=iamp_tail_4}
C {lab_pin.sym} 1580 1470 0 1 {name=l140 lab=vdda}
C {lab_pin.sym} 1540 1500 0 0 {name=l141 lab=vbp}
C {lab_pin.sym} 1580 1500 0 1 {name=l142 lab=vdda}
T {unit} 1630 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1560 0 0 {name=MPC_iamp_tail_4 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1590 0 1 {name=l143 lab=iamp_tail}
C {lab_pin.sym} 1840 1530 0 1 {name=l144 lab=iamp_tail_4}
C {lab_pin.sym} 1800 1560 0 0 {name=l145 lab=vcpsw}
C {lab_pin.sym} 1840 1560 0 1 {name=l146 lab=vdda}
T {cascode} 1890 1510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=MP_iamp_casc_1 l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l147 lab=iamp_casc_1}
C {lab_pin.sym} 20 1730 0 1 {name=l148 lab=vdda}
C {lab_pin.sym} -20 1760 0 0 {name=l149 lab=vbp}
C {lab_pin.sym} 20 1760 0 1 {name=l150 lab=vdda}
T {unit} 70 1710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1820 0 0 {name=MPC_iamp_casc_1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1850 0 1 {name=l151 lab=iamp_casc}
C {lab_pin.sym} 280 1790 0 1 {name=l152 lab=iamp_casc_1}
C {lab_pin.sym} 240 1820 0 0 {name=l153 lab=vcp}
C {lab_pin.sym} 280 1820 0 1 {name=l154 lab=vdda}
T {cascode} 330 1770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1760 0 0 {name=MP_iamp_casc_2 l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1790 0 1 {name=l155 lab=iamp_casc_2}
C {lab_pin.sym} 540 1730 0 1 {name=l156 lab=vdda}
C {lab_pin.sym} 500 1760 0 0 {name=l157 lab=vbp}
C {lab_pin.sym} 540 1760 0 1 {name=l158 lab=vdda}
T {unit} 590 1710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1820 0 0 {name=MPC_iamp_casc_2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1850 0 1 {name=l159 lab=iamp_casc}
C {lab_pin.sym} 800 1790 0 1 {name=l160 lab=iamp_casc_2}
C {lab_pin.sym} 760 1820 0 0 {name=l161 lab=vcpsw}
C {lab_pin.sym} 800 1820 0 1 {name=l162 lab=vdda}
T {cascode} 850 1770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1760 0 0 {name=MP_iamp_casc_3 l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1790 0 1 {name=l163 lab=iamp_casc_3}
C {lab_pin.sym} 1060 1730 0 1 {name=l164 lab=vdda}
C {lab_pin.sym} 1020 1760 0 0 {name=l165 lab=vbp}
C {lab_pin.sym} 1060 1760 0 1 {name=l166 lab=vdda}
T {unit} 1110 1710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1820 0 0 {name=MPC_iamp_casc_3 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1850 0 1 {name=l167 lab=iamp_casc}
C {lab_pin.sym} 1320 1790 0 1 {name=l168 lab=iamp_casc_3}
C {lab_pin.sym} 1280 1820 0 0 {name=l169 lab=vcpsw}
C {lab_pin.sym} 1320 1820 0 1 {name=l170 lab=vdda}
T {cascode} 1370 1770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1760 0 0 {name=MP_iamp_casc_4 l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1790 0 1 {name=l171 lab=iamp_casc_4}
C {lab_pin.sym} 1580 1730 0 1 {name=l172 lab=vdda}
C {lab_pin.sym} 1540 1760 0 0 {name=l173 lab=vbp}
C {lab_pin.sym} 1580 1760 0 1 {name=l174 lab=vdda}
T {unit} 1630 1710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1820 0 0 {name=MPC_iamp_casc_4 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1850 0 1 {name=l175 lab=iamp_casc}
C {lab_pin.sym} 1840 1790 0 1 {name=l176 lab=iamp_casc_4}
C {lab_pin.sym} 1800 1820 0 0 {name=l177 lab=vcpsw}
C {lab_pin.sym} 1840 1820 0 1 {name=l178 lab=vdda}
T {cascode} 1890 1770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2020 0 0 {name=MP_icmfb_1 l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l179 lab=icmfb_1}
C {lab_pin.sym} 20 1990 0 1 {name=l180 lab=vdda}
C {lab_pin.sym} -20 2020 0 0 {name=l181 lab=vbp}
C {lab_pin.sym} 20 2020 0 1 {name=l182 lab=vdda}
T {unit} 70 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2080 0 0 {name=MPC_icmfb_1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2110 0 1 {name=l183 lab=icmfb}
C {lab_pin.sym} 280 2050 0 1 {name=l184 lab=icmfb_1}
C {lab_pin.sym} 240 2080 0 0 {name=l185 lab=vcp}
C {lab_pin.sym} 280 2080 0 1 {name=l186 lab=vdda}
T {cascode} 330 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2020 0 0 {name=MP_icmfb_2 l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2050 0 1 {name=l187 lab=icmfb_2}
C {lab_pin.sym} 540 1990 0 1 {name=l188 lab=vdda}
C {lab_pin.sym} 500 2020 0 0 {name=l189 lab=vbp}
C {lab_pin.sym} 540 2020 0 1 {name=l190 lab=vdda}
T {unit} 590 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2080 0 0 {name=MPC_icmfb_2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2110 0 1 {name=l191 lab=icmfb}
C {lab_pin.sym} 800 2050 0 1 {name=l192 lab=icmfb_2}
C {lab_pin.sym} 760 2080 0 0 {name=l193 lab=vcpsw}
C {lab_pin.sym} 800 2080 0 1 {name=l194 lab=vdda}
T {cascode} 850 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2020 0 0 {name=MP_icmfb_3 l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2050 0 1 {name=l195 lab=icmfb_3}
C {lab_pin.sym} 1060 1990 0 1 {name=l196 lab=vdda}
C {lab_pin.sym} 1020 2020 0 0 {name=l197 lab=vbp}
C {lab_pin.sym} 1060 2020 0 1 {name=l198 lab=vdda}
T {unit} 1110 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2080 0 0 {name=MPC_icmfb_3 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2110 0 1 {name=l199 lab=icmfb}
C {lab_pin.sym} 1320 2050 0 1 {name=l200 lab=icmfb_3}
C {lab_pin.sym} 1280 2080 0 0 {name=l201 lab=vcpsw}
C {lab_pin.sym} 1320 2080 0 1 {name=l202 lab=vdda}
T {cascode} 1370 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2020 0 0 {name=MP_icmfb_4 l=2u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2050 0 1 {name=l203 lab=icmfb_4}
C {lab_pin.sym} 1580 1990 0 1 {name=l204 lab=vdda}
C {lab_pin.sym} 1540 2020 0 0 {name=l205 lab=vbp}
C {lab_pin.sym} 1580 2020 0 1 {name=l206 lab=vdda}
T {unit} 1630 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 2080 0 0 {name=MPC_icmfb_4 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2110 0 1 {name=l207 lab=icmfb}
C {lab_pin.sym} 1840 2050 0 1 {name=l208 lab=icmfb_4}
C {lab_pin.sym} 1800 2080 0 0 {name=l209 lab=vcpsw}
C {lab_pin.sym} 1840 2080 0 1 {name=l210 lab=vdda}
T {cascode} 1890 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2280 0 0 {name=MNC_iamp_stage2_1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2250 0 1 {name=l211 lab=iamp_stage2}
C {lab_pin.sym} 280 2310 0 1 {name=l212 lab=iamp_stage2_1}
C {lab_pin.sym} 240 2280 0 0 {name=l213 lab=vcn}
C {lab_pin.sym} 280 2280 0 1 {name=l214 lab=vss}
T {cascode, gm/ID 12: pin down to 0.5 V} 330 2230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2340 0 0 {name=MN_iamp_stage2_1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l215 lab=iamp_stage2_1}
C {lab_pin.sym} 20 2370 0 1 {name=l216 lab=vss}
C {lab_pin.sym} -20 2340 0 0 {name=l217 lab=vbn}
C {lab_pin.sym} 20 2340 0 1 {name=l218 lab=vss}
T {unit} 70 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2280 0 0 {name=MNC_iamp_stage2_2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2250 0 1 {name=l219 lab=iamp_stage2}
C {lab_pin.sym} 800 2310 0 1 {name=l220 lab=iamp_stage2_2}
C {lab_pin.sym} 760 2280 0 0 {name=l221 lab=vcnsw}
C {lab_pin.sym} 800 2280 0 1 {name=l222 lab=vss}
T {cascode} 850 2230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2340 0 0 {name=MN_iamp_stage2_2 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2310 0 1 {name=l223 lab=iamp_stage2_2}
C {lab_pin.sym} 540 2370 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 500 2340 0 0 {name=l225 lab=vbn}
C {lab_pin.sym} 540 2340 0 1 {name=l226 lab=vss}
T {unit} 590 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2280 0 0 {name=MNC_iamp_stage2_3 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2250 0 1 {name=l227 lab=iamp_stage2}
C {lab_pin.sym} 1320 2310 0 1 {name=l228 lab=iamp_stage2_3}
C {lab_pin.sym} 1280 2280 0 0 {name=l229 lab=vcnsw}
C {lab_pin.sym} 1320 2280 0 1 {name=l230 lab=vss}
T {cascode} 1370 2230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2340 0 0 {name=MN_iamp_stage2_3 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2310 0 1 {name=l231 lab=iamp_stage2_3}
C {lab_pin.sym} 1060 2370 0 1 {name=l232 lab=vss}
C {lab_pin.sym} 1020 2340 0 0 {name=l233 lab=vbn}
C {lab_pin.sym} 1060 2340 0 1 {name=l234 lab=vss}
T {unit} 1110 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 2280 0 0 {name=MNC_iamp_stage2_4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2250 0 1 {name=l235 lab=iamp_stage2}
C {lab_pin.sym} 1840 2310 0 1 {name=l236 lab=iamp_stage2_4}
C {lab_pin.sym} 1800 2280 0 0 {name=l237 lab=vcnsw}
C {lab_pin.sym} 1840 2280 0 1 {name=l238 lab=vss}
T {cascode} 1890 2230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2340 0 0 {name=MN_iamp_stage2_4 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2310 0 1 {name=l239 lab=iamp_stage2_4}
C {lab_pin.sym} 1580 2370 0 1 {name=l240 lab=vss}
C {lab_pin.sym} 1540 2340 0 0 {name=l241 lab=vbn}
C {lab_pin.sym} 1580 2340 0 1 {name=l242 lab=vss}
T {unit} 1630 2290 0 0 0.15 0.15 {}
