v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor common-mode feedback} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 60 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 80 0 0 {name=p5 lab=vcm}
C {opin.sym} -400 100 0 0 {name=p6 lab=cmfb}
C {ipin.sym} -400 120 0 0 {name=p7 lab=q1}
C {ipin.sym} -400 140 0 0 {name=p8 lab=q2}
C {iopin.sym} -400 160 0 0 {name=p9 lab=icmfb}
T {clock inverters} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=q1b}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=q1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {W = 2/1 u: drives four PMOS switch gates} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 0 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l5 lab=q1b}
C {lab_pin.sym} 360 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l7 lab=q1}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 0 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 30 0 1 {name=l9 lab=q2b}
C {lab_pin.sym} 700 -30 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 660 0 0 0 {name=l11 lab=q2}
C {lab_pin.sym} 700 0 0 1 {name=l12 lab=vdda}
T {W = 2/1 u: drives four PMOS switch gates} 620 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 0 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 lab=q2b}
C {lab_pin.sym} 1040 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1000 0 0 0 {name=l15 lab=q2}
C {lab_pin.sym} 1040 0 0 1 {name=l16 lab=vss}
T {replica sink and sense capacitors} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=Mrep l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=icmfb}
C {lab_pin.sym} 20 290 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 260 0 0 {name=l19 lab=icmfb}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vss}
T {W/L = 2/1 u: one finger of the amp sinks} -60 305 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 340 260 0 0 {name=Csp model=cap_cmim w=7e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 340 290 0 1 {name=l22 lab=cmfb}
T {7 x 14 um, 150 fF} 280 305 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 680 260 0 0 {name=Csn model=cap_cmim w=7e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 230 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 680 290 0 1 {name=l24 lab=cmfb}
T {7 x 14 um, 150 fF} 620 305 0 0 0.15 0.15 {}
T {The replica carries 1/36 of the sink current and steps with the range.} 960 240 0 0 0.2 0.2 {}
T {refresh set a, refreshed on q1, across the sense capacitors on q2} 0 420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=Crap model=cap_cmim w=7e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l25 lab=tap}
C {lab_pin.sym} 0 550 0 1 {name=l26 lab=ba}
T {7 x 14 um, 150 fF: as Csp, halves the error each refresh} -60 565 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 340 520 0 0 {name=Cran model=cap_cmim w=7e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l27 lab=tan}
C {lab_pin.sym} 340 550 0 1 {name=l28 lab=ba}
T {7 x 14 um, 150 fF: as Csp, halves the error each refresh} 280 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 520 0 0 {name=Mn_tap_vcm l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 490 0 1 {name=l29 lab=tap}
C {lab_pin.sym} 700 550 0 1 {name=l30 lab=vcm}
C {lab_pin.sym} 660 520 0 0 {name=l31 lab=q1}
C {lab_pin.sym} 700 520 0 1 {name=l32 lab=vss}
T {W = 1/2 u: under 4 kohm, 0.6 ns with 150 fF} 620 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 520 0 0 {name=Mp_tap_vcm l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 550 0 1 {name=l33 lab=tap}
C {lab_pin.sym} 1040 490 0 1 {name=l34 lab=vcm}
C {lab_pin.sym} 1000 520 0 0 {name=l35 lab=q1b}
C {lab_pin.sym} 1040 520 0 1 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 520 0 0 {name=Mn_tan_vcm l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 490 0 1 {name=l37 lab=tan}
C {lab_pin.sym} 1380 550 0 1 {name=l38 lab=vcm}
C {lab_pin.sym} 1340 520 0 0 {name=l39 lab=q1}
C {lab_pin.sym} 1380 520 0 1 {name=l40 lab=vss}
T {W = 1/2 u: under 4 kohm, 0.6 ns with 150 fF} 1300 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 520 0 0 {name=Mp_tan_vcm l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 550 0 1 {name=l41 lab=tan}
C {lab_pin.sym} 1720 490 0 1 {name=l42 lab=vcm}
C {lab_pin.sym} 1680 520 0 0 {name=l43 lab=q1b}
C {lab_pin.sym} 1720 520 0 1 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 520 0 0 {name=Mn_tap_outp l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 490 0 1 {name=l45 lab=tap}
C {lab_pin.sym} 2060 550 0 1 {name=l46 lab=outp}
C {lab_pin.sym} 2020 520 0 0 {name=l47 lab=q2}
C {lab_pin.sym} 2060 520 0 1 {name=l48 lab=vss}
T {W = 1/2 u: under 4 kohm, 0.6 ns with 150 fF} 1980 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 520 0 0 {name=Mp_tap_outp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 550 0 1 {name=l49 lab=tap}
C {lab_pin.sym} 2400 490 0 1 {name=l50 lab=outp}
C {lab_pin.sym} 2360 520 0 0 {name=l51 lab=q2b}
C {lab_pin.sym} 2400 520 0 1 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 520 0 0 {name=Mn_tan_outn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 490 0 1 {name=l53 lab=tan}
C {lab_pin.sym} 2740 550 0 1 {name=l54 lab=outn}
C {lab_pin.sym} 2700 520 0 0 {name=l55 lab=q2}
C {lab_pin.sym} 2740 520 0 1 {name=l56 lab=vss}
T {W = 1/2 u: under 4 kohm, 0.6 ns with 150 fF} 2660 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 520 0 0 {name=Mp_tan_outn l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 550 0 1 {name=l57 lab=tan}
C {lab_pin.sym} 3080 490 0 1 {name=l58 lab=outn}
C {lab_pin.sym} 3040 520 0 0 {name=l59 lab=q2b}
C {lab_pin.sym} 3080 520 0 1 {name=l60 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 520 0 0 {name=Mb_a_nom l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 490 0 1 {name=l61 lab=ba}
C {lab_pin.sym} 3420 550 0 1 {name=l62 lab=nom}
C {lab_pin.sym} 3380 520 0 0 {name=l63 lab=q1}
C {lab_pin.sym} 3420 520 0 1 {name=l64 lab=vss}
T {W = 0.5 u: little charge into cmfb} 3340 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3740 520 0 0 {name=Mb_a_cmfb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3760 490 0 1 {name=l65 lab=ba}
C {lab_pin.sym} 3760 550 0 1 {name=l66 lab=cmfb}
C {lab_pin.sym} 3720 520 0 0 {name=l67 lab=q2}
C {lab_pin.sym} 3760 520 0 1 {name=l68 lab=vss}
T {W = 0.5 u: little charge into cmfb} 3680 565 0 0 0.15 0.15 {}
T {refresh set b, refreshed on q2, across the sense capacitors on q1} 0 680 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=Crbp model=cap_cmim w=7e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l69 lab=tbp}
C {lab_pin.sym} 0 810 0 1 {name=l70 lab=bb}
T {7 x 14 um, 150 fF: as Csp, halves the error each refresh} -60 825 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 340 780 0 0 {name=Crbn model=cap_cmim w=7e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l71 lab=tbn}
C {lab_pin.sym} 340 810 0 1 {name=l72 lab=bb}
T {7 x 14 um, 150 fF: as Csp, halves the error each refresh} 280 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 780 0 0 {name=Mn_tbp_vcm l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 750 0 1 {name=l73 lab=tbp}
C {lab_pin.sym} 700 810 0 1 {name=l74 lab=vcm}
C {lab_pin.sym} 660 780 0 0 {name=l75 lab=q2}
C {lab_pin.sym} 700 780 0 1 {name=l76 lab=vss}
T {W = 1/2 u: under 4 kohm, 0.6 ns with 150 fF} 620 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 780 0 0 {name=Mp_tbp_vcm l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 810 0 1 {name=l77 lab=tbp}
C {lab_pin.sym} 1040 750 0 1 {name=l78 lab=vcm}
C {lab_pin.sym} 1000 780 0 0 {name=l79 lab=q2b}
C {lab_pin.sym} 1040 780 0 1 {name=l80 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 780 0 0 {name=Mn_tbn_vcm l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 750 0 1 {name=l81 lab=tbn}
C {lab_pin.sym} 1380 810 0 1 {name=l82 lab=vcm}
C {lab_pin.sym} 1340 780 0 0 {name=l83 lab=q2}
C {lab_pin.sym} 1380 780 0 1 {name=l84 lab=vss}
T {W = 1/2 u: under 4 kohm, 0.6 ns with 150 fF} 1300 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 780 0 0 {name=Mp_tbn_vcm l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 810 0 1 {name=l85 lab=tbn}
C {lab_pin.sym} 1720 750 0 1 {name=l86 lab=vcm}
C {lab_pin.sym} 1680 780 0 0 {name=l87 lab=q2b}
C {lab_pin.sym} 1720 780 0 1 {name=l88 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 780 0 0 {name=Mn_tbp_outp l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 750 0 1 {name=l89 lab=tbp}
C {lab_pin.sym} 2060 810 0 1 {name=l90 lab=outp}
C {lab_pin.sym} 2020 780 0 0 {name=l91 lab=q1}
C {lab_pin.sym} 2060 780 0 1 {name=l92 lab=vss}
T {W = 1/2 u: under 4 kohm, 0.6 ns with 150 fF} 1980 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 780 0 0 {name=Mp_tbp_outp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 810 0 1 {name=l93 lab=tbp}
C {lab_pin.sym} 2400 750 0 1 {name=l94 lab=outp}
C {lab_pin.sym} 2360 780 0 0 {name=l95 lab=q1b}
C {lab_pin.sym} 2400 780 0 1 {name=l96 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 780 0 0 {name=Mn_tbn_outn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 750 0 1 {name=l97 lab=tbn}
C {lab_pin.sym} 2740 810 0 1 {name=l98 lab=outn}
C {lab_pin.sym} 2700 780 0 0 {name=l99 lab=q1}
C {lab_pin.sym} 2740 780 0 1 {name=l100 lab=vss}
T {W = 1/2 u: under 4 kohm, 0.6 ns with 150 fF} 2660 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 780 0 0 {name=Mp_tbn_outn l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 810 0 1 {name=l101 lab=tbn}
C {lab_pin.sym} 3080 750 0 1 {name=l102 lab=outn}
C {lab_pin.sym} 3040 780 0 0 {name=l103 lab=q1b}
C {lab_pin.sym} 3080 780 0 1 {name=l104 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 780 0 0 {name=Mb_b_nom l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 750 0 1 {name=l105 lab=bb}
C {lab_pin.sym} 3420 810 0 1 {name=l106 lab=nom}
C {lab_pin.sym} 3380 780 0 0 {name=l107 lab=q2}
C {lab_pin.sym} 3420 780 0 1 {name=l108 lab=vss}
T {W = 0.5 u: little charge into cmfb} 3340 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3740 780 0 0 {name=Mb_b_cmfb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3760 750 0 1 {name=l109 lab=bb}
C {lab_pin.sym} 3760 810 0 1 {name=l110 lab=cmfb}
C {lab_pin.sym} 3720 780 0 0 {name=l111 lab=q1}
C {lab_pin.sym} 3760 780 0 1 {name=l112 lab=vss}
T {W = 0.5 u: little charge into cmfb} 3680 825 0 0 0.15 0.15 {}
T {nominal control voltage: mean of cmfb over a few periods, buffered} 0 940 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 1040 0 0 {name=Ravg w=0.5e-6 l=36.5e-6 model=rhigh body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 1010 0 1 {name=l113 lab=cmfb}
C {lab_pin.sym} 0 1070 0 1 {name=l114 lab=avg}
T {440 kohm: 0.45 us with Cavg} -60 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 340 1040 0 0 {name=Cavg model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 1010 0 1 {name=l115 lab=avg}
C {lab_pin.sym} 340 1070 0 1 {name=l116 lab=icmfb}
T {26 um square, 1 pF} 280 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1040 0 0 {name=Mbias_n l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1010 0 1 {name=l117 lab=pbias}
C {lab_pin.sym} 700 1070 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 660 1040 0 0 {name=l119 lab=icmfb}
C {lab_pin.sym} 700 1040 0 1 {name=l120 lab=vss}
T {W/L = 1/1 u: half the replica} 620 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1040 0 0 {name=Mbias_p l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1070 0 1 {name=l121 lab=pbias}
C {lab_pin.sym} 1040 1010 0 1 {name=l122 lab=vdda}
C {lab_pin.sym} 1000 1040 0 0 {name=l123 lab=pbias}
C {lab_pin.sym} 1040 1040 0 1 {name=l124 lab=vdda}
T {W/L = 4/1 u} 960 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1040 0 0 {name=Mtail l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1070 0 1 {name=l125 lab=ts}
C {lab_pin.sym} 1380 1010 0 1 {name=l126 lab=vdda}
C {lab_pin.sym} 1340 1040 0 0 {name=l127 lab=pbias}
C {lab_pin.sym} 1380 1040 0 1 {name=l128 lab=vdda}
T {as Mbias_p} 1300 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1040 0 0 {name=Min_avg l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1070 0 1 {name=l129 lab=da}
C {lab_pin.sym} 1720 1010 0 1 {name=l130 lab=ts}
C {lab_pin.sym} 1680 1040 0 0 {name=l131 lab=avg}
C {lab_pin.sym} 1720 1040 0 1 {name=l132 lab=vdda}
T {W/L = 8/2 u: long pair for offset} 1640 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 1040 0 0 {name=Min_nom l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1070 0 1 {name=l133 lab=nom}
C {lab_pin.sym} 2060 1010 0 1 {name=l134 lab=ts}
C {lab_pin.sym} 2020 1040 0 0 {name=l135 lab=nom}
C {lab_pin.sym} 2060 1040 0 1 {name=l136 lab=vdda}
T {as Min_avg} 1980 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 1040 0 0 {name=Mload_d l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 1010 0 1 {name=l137 lab=da}
C {lab_pin.sym} 2400 1070 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 2360 1040 0 0 {name=l139 lab=da}
C {lab_pin.sym} 2400 1040 0 1 {name=l140 lab=vss}
T {W/L = 4/4 u: long for offset} 2320 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 1040 0 0 {name=Mload_o l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 1010 0 1 {name=l141 lab=nom}
C {lab_pin.sym} 2740 1070 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 2700 1040 0 0 {name=l143 lab=da}
C {lab_pin.sym} 2740 1040 0 1 {name=l144 lab=vss}
T {as Mload_d} 2660 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3060 1040 0 0 {name=Cnom model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3060 1010 0 1 {name=l145 lab=nom}
C {lab_pin.sym} 3060 1070 0 1 {name=l146 lab=vss}
T {18 um square, 0.5 pF: holds nom through a refresh} 3000 1085 0 0 0.15 0.15 {}
T {Cavg hangs from the replica, so avg steps with it at a range change and then settles} 0 1150 0 0 0.2 0.2 {}
T {to the mean control voltage. The follower keeps the refresh charge off avg.} 0 1175 0 0 0.2 0.2 {}
