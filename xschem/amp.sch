v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Shared two-stage amplifier} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p3 lab=inp1}
C {ipin.sym} -400 60 0 0 {name=p4 lab=inn1}
C {ipin.sym} -400 80 0 0 {name=p5 lab=inp2}
C {ipin.sym} -400 100 0 0 {name=p6 lab=inn2}
C {opin.sym} -400 120 0 0 {name=p7 lab=outp}
C {opin.sym} -400 140 0 0 {name=p8 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p9 lab=q1}
C {ipin.sym} -400 180 0 0 {name=p10 lab=q2}
C {ipin.sym} -400 200 0 0 {name=p11 lab=cmfb}
C {iopin.sym} -400 220 0 0 {name=p12 lab=iamp_tail}
C {iopin.sym} -400 240 0 0 {name=p13 lab=iamp_stage2}
C {iopin.sym} -400 260 0 0 {name=p14 lab=iamp_casc}
T {clock inverters} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=q1b}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=q1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {W = 2/1 u: drives about 40 fF of switch gates} -60 45 0 0 0.15 0.15 {}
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
T {W = 2/1 u: drives about 40 fF of switch gates} 620 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 0 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 lab=q2b}
C {lab_pin.sym} 1040 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1000 0 0 0 {name=l15 lab=q2}
C {lab_pin.sym} 1040 0 0 1 {name=l16 lab=vss}
T {tail mirror, 17 units always on and 3 units on q2} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=Mtref l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=iamp_tail}
C {lab_pin.sym} 20 290 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 260 0 0 {name=l19 lab=iamp_tail}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vss}
T {W/L = 12/3 u: unit, Vdsat 0.2 V at 10 uA, long for matching in both ranges} -60 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 260 0 0 {name=Mtail1 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 230 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 360 290 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 320 260 0 0 {name=l23 lab=iamp_tail}
C {lab_pin.sym} 360 260 0 1 {name=l24 lab=vss}
T {unit, 0.4 V above Vdsat at 3.0 V} 280 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 260 0 0 {name=Mtail2 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 230 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 700 290 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 660 260 0 0 {name=l27 lab=iamp_tail}
C {lab_pin.sym} 700 260 0 1 {name=l28 lab=vss}
T {unit} 620 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 260 0 0 {name=Mtail3 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 230 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 1040 290 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1000 260 0 0 {name=l31 lab=iamp_tail}
C {lab_pin.sym} 1040 260 0 1 {name=l32 lab=vss}
T {unit} 960 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 260 0 0 {name=Mtail4 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 230 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 1380 290 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1340 260 0 0 {name=l35 lab=iamp_tail}
C {lab_pin.sym} 1380 260 0 1 {name=l36 lab=vss}
T {unit} 1300 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 260 0 0 {name=Mtail5 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 1720 290 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1680 260 0 0 {name=l39 lab=iamp_tail}
C {lab_pin.sym} 1720 260 0 1 {name=l40 lab=vss}
T {unit} 1640 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 260 0 0 {name=Mtail6 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 230 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 2060 290 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 2020 260 0 0 {name=l43 lab=iamp_tail}
C {lab_pin.sym} 2060 260 0 1 {name=l44 lab=vss}
T {unit} 1980 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 260 0 0 {name=Mtail7 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 230 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 2400 290 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2360 260 0 0 {name=l47 lab=iamp_tail}
C {lab_pin.sym} 2400 260 0 1 {name=l48 lab=vss}
T {unit} 2320 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 260 0 0 {name=Mtail8 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 230 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 2740 290 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 2700 260 0 0 {name=l51 lab=iamp_tail}
C {lab_pin.sym} 2740 260 0 1 {name=l52 lab=vss}
T {unit} 2660 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3060 260 0 0 {name=Mtail9 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 230 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 3080 290 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 3040 260 0 0 {name=l55 lab=iamp_tail}
C {lab_pin.sym} 3080 260 0 1 {name=l56 lab=vss}
T {unit} 3000 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 260 0 0 {name=Mtail10 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 230 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 3420 290 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 3380 260 0 0 {name=l59 lab=iamp_tail}
C {lab_pin.sym} 3420 260 0 1 {name=l60 lab=vss}
T {unit} 3340 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 520 0 0 {name=Mtail11 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 490 0 1 {name=l61 lab=tail}
C {lab_pin.sym} 360 550 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 320 520 0 0 {name=l63 lab=iamp_tail}
C {lab_pin.sym} 360 520 0 1 {name=l64 lab=vss}
T {unit} 280 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 520 0 0 {name=Mtail12 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 490 0 1 {name=l65 lab=tail}
C {lab_pin.sym} 700 550 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 660 520 0 0 {name=l67 lab=iamp_tail}
C {lab_pin.sym} 700 520 0 1 {name=l68 lab=vss}
T {unit} 620 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 520 0 0 {name=Mtail13 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 490 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 1040 550 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1000 520 0 0 {name=l71 lab=iamp_tail}
C {lab_pin.sym} 1040 520 0 1 {name=l72 lab=vss}
T {unit} 960 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 520 0 0 {name=Mtail14 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 490 0 1 {name=l73 lab=tail}
C {lab_pin.sym} 1380 550 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1340 520 0 0 {name=l75 lab=iamp_tail}
C {lab_pin.sym} 1380 520 0 1 {name=l76 lab=vss}
T {unit} 1300 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 520 0 0 {name=Mtail15 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 490 0 1 {name=l77 lab=tail}
C {lab_pin.sym} 1720 550 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1680 520 0 0 {name=l79 lab=iamp_tail}
C {lab_pin.sym} 1720 520 0 1 {name=l80 lab=vss}
T {unit} 1640 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 520 0 0 {name=Mtail16 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 490 0 1 {name=l81 lab=tail}
C {lab_pin.sym} 2060 550 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2020 520 0 0 {name=l83 lab=iamp_tail}
C {lab_pin.sym} 2060 520 0 1 {name=l84 lab=vss}
T {unit} 1980 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 520 0 0 {name=Mtail17 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 490 0 1 {name=l85 lab=tail}
C {lab_pin.sym} 2400 550 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2360 520 0 0 {name=l87 lab=iamp_tail}
C {lab_pin.sym} 2400 520 0 1 {name=l88 lab=vss}
T {unit} 2320 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 520 0 0 {name=Mtail18 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 490 0 1 {name=l89 lab=tail15}
C {lab_pin.sym} 2740 550 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2700 520 0 0 {name=l91 lab=iamp_tail}
C {lab_pin.sym} 2740 520 0 1 {name=l92 lab=vss}
T {15% branch unit} 2660 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3060 520 0 0 {name=Mtail19 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 490 0 1 {name=l93 lab=tail15}
C {lab_pin.sym} 3080 550 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 3040 520 0 0 {name=l95 lab=iamp_tail}
C {lab_pin.sym} 3080 520 0 1 {name=l96 lab=vss}
T {unit} 3000 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 520 0 0 {name=Mtail20 l=3u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 490 0 1 {name=l97 lab=tail15}
C {lab_pin.sym} 3420 550 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 3380 520 0 0 {name=l99 lab=iamp_tail}
C {lab_pin.sym} 3420 520 0 1 {name=l100 lab=vss}
T {unit} 3340 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=Msw15 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l101 lab=tail}
C {lab_pin.sym} 20 550 0 1 {name=l102 lab=tail15}
C {lab_pin.sym} -20 520 0 0 {name=l103 lab=q2}
C {lab_pin.sym} 20 520 0 1 {name=l104 lab=vss}
T {W = 4 u: 12 mV at 30 uA} -60 565 0 0 0.15 0.15 {}
T {input pairs and their select switches} 0 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=Msel1 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l105 lab=src1}
C {lab_pin.sym} 20 810 0 1 {name=l106 lab=tail}
C {lab_pin.sym} -20 780 0 0 {name=l107 lab=q1b}
C {lab_pin.sym} 20 780 0 1 {name=l108 lab=vss}
T {W = 20 u: 16 mV at 200 uA} -60 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 780 0 0 {name=Msel2 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 750 0 1 {name=l109 lab=src2}
C {lab_pin.sym} 360 810 0 1 {name=l110 lab=tail}
C {lab_pin.sym} 320 780 0 0 {name=l111 lab=q2b}
C {lab_pin.sym} 360 780 0 1 {name=l112 lab=vss}
T {W = 20 u: 16 mV at 200 uA} 280 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 780 0 0 {name=Min1p l=0.6u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 750 0 1 {name=l113 lab=dp}
C {lab_pin.sym} 700 810 0 1 {name=l114 lab=src1}
C {lab_pin.sym} 660 780 0 0 {name=l115 lab=inp1}
C {lab_pin.sym} 700 780 0 1 {name=l116 lab=vss}
T {W/L = 60/0.6 u: gm 1.24 mS at 100 uA} 620 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 780 0 0 {name=Min1n l=0.6u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 750 0 1 {name=l117 lab=dn}
C {lab_pin.sym} 1040 810 0 1 {name=l118 lab=src1}
C {lab_pin.sym} 1000 780 0 0 {name=l119 lab=inn1}
C {lab_pin.sym} 1040 780 0 1 {name=l120 lab=vss}
T {W/L = 60/0.6 u: gm 1.24 mS at 100 uA} 960 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 780 0 0 {name=Min2p l=0.6u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 750 0 1 {name=l121 lab=dp}
C {lab_pin.sym} 1380 810 0 1 {name=l122 lab=src2}
C {lab_pin.sym} 1340 780 0 0 {name=l123 lab=inp2}
C {lab_pin.sym} 1380 780 0 1 {name=l124 lab=vss}
T {W/L = 60/0.6 u: gm 1.24 mS at 100 uA} 1300 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 780 0 0 {name=Min2n l=0.6u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 750 0 1 {name=l125 lab=dn}
C {lab_pin.sym} 1720 810 0 1 {name=l126 lab=src2}
C {lab_pin.sym} 1680 780 0 0 {name=l127 lab=inn2}
C {lab_pin.sym} 1720 780 0 1 {name=l128 lab=vss}
T {W/L = 60/0.6 u: gm 1.24 mS at 100 uA} 1640 825 0 0 0.15 0.15 {}
T {cascodes} 0 940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=Mcnp l=0.45u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l129 lab=o1p}
C {lab_pin.sym} 20 1070 0 1 {name=l130 lab=dp}
C {lab_pin.sym} -20 1040 0 0 {name=l131 lab=vcn}
C {lab_pin.sym} 20 1040 0 1 {name=l132 lab=vss}
T {W/L = 24/0.45 u: Vdsat 0.18 V at 100 uA} -60 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 1040 0 0 {name=Mcnn l=0.45u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1010 0 1 {name=l133 lab=o1n}
C {lab_pin.sym} 360 1070 0 1 {name=l134 lab=dn}
C {lab_pin.sym} 320 1040 0 0 {name=l135 lab=vcn}
C {lab_pin.sym} 360 1040 0 1 {name=l136 lab=vss}
T {W/L = 24/0.45 u: Vdsat 0.18 V at 100 uA} 280 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 1040 0 0 {name=Mcpp l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1070 0 1 {name=l137 lab=o1p}
C {lab_pin.sym} 700 1010 0 1 {name=l138 lab=lp}
C {lab_pin.sym} 660 1040 0 0 {name=l139 lab=vcp}
C {lab_pin.sym} 700 1040 0 1 {name=l140 lab=vdda}
T {W/L = 60/0.45 u: Vdsat 0.19 V at 100 uA} 620 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1040 0 0 {name=Mcpn l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1070 0 1 {name=l141 lab=o1n}
C {lab_pin.sym} 1040 1010 0 1 {name=l142 lab=ln}
C {lab_pin.sym} 1000 1040 0 0 {name=l143 lab=vcp}
C {lab_pin.sym} 1040 1040 0 1 {name=l144 lab=vdda}
T {W/L = 60/0.45 u: Vdsat 0.19 V at 100 uA} 960 1085 0 0 0.15 0.15 {}
T {loads, 17 units always on and 3 units on q2} 0 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=Mlp l=0.5u w=27.2u ng=17 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l145 lab=lp}
C {lab_pin.sym} 20 1270 0 1 {name=l146 lab=vdda}
C {lab_pin.sym} -20 1300 0 0 {name=l147 lab=vgl}
C {lab_pin.sym} 20 1300 0 1 {name=l148 lab=vdda}
T {17 units of 1.6/0.5 u, 5 uA each} -60 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 1300 0 0 {name=Mln l=0.5u w=27.2u ng=17 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 1330 0 1 {name=l149 lab=ln}
C {lab_pin.sym} 360 1270 0 1 {name=l150 lab=vdda}
C {lab_pin.sym} 320 1300 0 0 {name=l151 lab=vgl}
C {lab_pin.sym} 360 1300 0 1 {name=l152 lab=vdda}
T {17 units of 1.6/0.5 u, 5 uA each} 280 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 1300 0 0 {name=Mlsp l=0.5u w=4.8u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1330 0 1 {name=l153 lab=lp}
C {lab_pin.sym} 700 1270 0 1 {name=l154 lab=lswp}
C {lab_pin.sym} 660 1300 0 0 {name=l155 lab=vgl}
C {lab_pin.sym} 700 1300 0 1 {name=l156 lab=vdda}
T {3 units} 620 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1300 0 0 {name=Mlsn l=0.5u w=4.8u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1330 0 1 {name=l157 lab=ln}
C {lab_pin.sym} 1040 1270 0 1 {name=l158 lab=lswn}
C {lab_pin.sym} 1000 1300 0 0 {name=l159 lab=vgl}
C {lab_pin.sym} 1040 1300 0 1 {name=l160 lab=vdda}
T {3 units} 960 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 1300 0 0 {name=Mlswp l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1330 0 1 {name=l161 lab=lswp}
C {lab_pin.sym} 1380 1270 0 1 {name=l162 lab=vdda}
C {lab_pin.sym} 1340 1300 0 0 {name=l163 lab=q2b}
C {lab_pin.sym} 1380 1300 0 1 {name=l164 lab=vdda}
T {W = 8 u: 9 mV at 15 uA} 1300 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1300 0 0 {name=Mlswn l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1330 0 1 {name=l165 lab=lswn}
C {lab_pin.sym} 1720 1270 0 1 {name=l166 lab=vdda}
C {lab_pin.sym} 1680 1300 0 0 {name=l167 lab=q2b}
C {lab_pin.sym} 1720 1300 0 1 {name=l168 lab=vdda}
T {W = 8 u: 9 mV at 15 uA} 1640 1345 0 0 0.15 0.15 {}
T {The switched units follow the 15% tail branch. A fixed load moved o1 by 35 mV} 1300 1390 0 0 0.2 0.2 {}
T {and the outputs by 44 mV whenever the tail changed between 85% and 100%.} 1300 1415 0 0 0.2 0.2 {}
T {first-stage common-mode loop} 0 1460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=Mda1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l169 lab=cx}
C {lab_pin.sym} 20 1590 0 1 {name=l170 lab=sa}
C {lab_pin.sym} -20 1560 0 0 {name=l171 lab=o1p}
C {lab_pin.sym} 20 1560 0 1 {name=l172 lab=vss}
T {W/L = 1.5/0.45 u: crossover 21 MHz, below the differential one} -60 1605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 1560 0 0 {name=Mda2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1530 0 1 {name=l173 lab=vgl}
C {lab_pin.sym} 360 1590 0 1 {name=l174 lab=sa}
C {lab_pin.sym} 320 1560 0 0 {name=l175 lab=iamp_stage2}
C {lab_pin.sym} 360 1560 0 1 {name=l176 lab=vss}
T {W/L = 1.5/0.45 u: crossover 21 MHz, below the differential one} 280 1605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1560 0 0 {name=Mdb1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1530 0 1 {name=l177 lab=cx}
C {lab_pin.sym} 700 1590 0 1 {name=l178 lab=sb}
C {lab_pin.sym} 660 1560 0 0 {name=l179 lab=o1n}
C {lab_pin.sym} 700 1560 0 1 {name=l180 lab=vss}
T {W/L = 1.5/0.45 u: crossover 21 MHz, below the differential one} 620 1605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 1560 0 0 {name=Mdb2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1530 0 1 {name=l181 lab=vgl}
C {lab_pin.sym} 1040 1590 0 1 {name=l182 lab=sb}
C {lab_pin.sym} 1000 1560 0 0 {name=l183 lab=iamp_stage2}
C {lab_pin.sym} 1040 1560 0 1 {name=l184 lab=vss}
T {W/L = 1.5/0.45 u: crossover 21 MHz, below the differential one} 960 1605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 1560 0 0 {name=Mdta l=3u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1530 0 1 {name=l185 lab=sa}
C {lab_pin.sym} 1380 1590 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 1340 1560 0 0 {name=l187 lab=iamp_tail}
C {lab_pin.sym} 1380 1560 0 1 {name=l188 lab=vss}
T {2 tail units, 20 uA} 1300 1605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1560 0 0 {name=Mdtb l=3u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1530 0 1 {name=l189 lab=sb}
C {lab_pin.sym} 1720 1590 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 1680 1560 0 0 {name=l191 lab=iamp_tail}
C {lab_pin.sym} 1720 1560 0 1 {name=l192 lab=vss}
T {2 tail units, 20 uA} 1640 1605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 1560 0 0 {name=Mdx l=0.5u w=6.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1590 0 1 {name=l193 lab=cx}
C {lab_pin.sym} 2060 1530 0 1 {name=l194 lab=vdda}
C {lab_pin.sym} 2020 1560 0 0 {name=l195 lab=cx}
C {lab_pin.sym} 2060 1560 0 1 {name=l196 lab=vdda}
T {4 load units} 1980 1605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 1560 0 0 {name=Mdy l=0.5u w=6.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 1590 0 1 {name=l197 lab=vgl}
C {lab_pin.sym} 2400 1530 0 1 {name=l198 lab=vdda}
C {lab_pin.sym} 2360 1560 0 0 {name=l199 lab=vgl}
C {lab_pin.sym} 2400 1560 0 1 {name=l200 lab=vdda}
T {4 load units: loads at 5 x 20 uA} 2320 1605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 1560 0 0 {name=Mrep l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 1590 0 1 {name=l203 lab=iamp_stage2}
C {lab_pin.sym} 3080 1530 0 1 {name=l204 lab=vdda}
C {lab_pin.sym} 3040 1560 0 0 {name=l205 lab=iamp_stage2}
C {lab_pin.sym} 3080 1560 0 1 {name=l206 lab=vdda}
T {one finger of M2p} 3000 1605 0 0 0.15 0.15 {}
T {second stage and compensation} 0 1720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=M2p l=0.45u w=216u ng=36 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l207 lab=outp}
C {lab_pin.sym} 20 1790 0 1 {name=l208 lab=vdda}
C {lab_pin.sym} -20 1820 0 0 {name=l209 lab=o1p}
C {lab_pin.sym} 20 1820 0 1 {name=l210 lab=vdda}
T {36 x 6/0.45 u: 36 x iamp_stage2, gm 3.1 mS} -60 1865 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 1820 0 0 {name=M2n l=0.45u w=216u ng=36 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 1850 0 1 {name=l211 lab=outn}
C {lab_pin.sym} 360 1790 0 1 {name=l212 lab=vdda}
C {lab_pin.sym} 320 1820 0 0 {name=l213 lab=o1n}
C {lab_pin.sym} 360 1820 0 1 {name=l214 lab=vdda}
T {36 x 6/0.45 u: 36 x iamp_stage2, gm 3.1 mS} 280 1865 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1820 0 0 {name=Mskp l=1u w=72u ng=36 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1790 0 1 {name=l215 lab=outp}
C {lab_pin.sym} 700 1850 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 660 1820 0 0 {name=l217 lab=cmfb}
C {lab_pin.sym} 700 1820 0 1 {name=l218 lab=vss}
T {36 x 2/1 u: matches the cmfb replica finger} 620 1865 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 1820 0 0 {name=Mskn l=1u w=72u ng=36 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1790 0 1 {name=l219 lab=outn}
C {lab_pin.sym} 1040 1850 0 1 {name=l220 lab=vss}
C {lab_pin.sym} 1000 1820 0 0 {name=l221 lab=cmfb}
C {lab_pin.sym} 1040 1820 0 1 {name=l222 lab=vss}
T {36 x 2/1 u: matches the cmfb replica finger} 960 1865 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1360 1820 0 0 {name=Ccp model=cap_cmim w=22.9e-6 l=22.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 1790 0 1 {name=l223 lab=outp}
C {lab_pin.sym} 1360 1850 0 1 {name=l224 lab=zp}
T {22.9 um square, 0.8 pF: loop crossover 38 MHz} 1300 1865 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 1820 0 0 {name=Ccn model=cap_cmim w=22.9e-6 l=22.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 1 {name=l225 lab=outn}
C {lab_pin.sym} 1700 1850 0 1 {name=l226 lab=zn}
T {22.9 um square, 0.8 pF: loop crossover 38 MHz} 1640 1865 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2040 1820 0 0 {name=Rzp w=2e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 1790 0 1 {name=l227 lab=zp}
C {lab_pin.sym} 2040 1850 0 1 {name=l228 lab=o1p}
T {487 ohm, 1.5/gm2} 1980 1865 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2380 1820 0 0 {name=Rzn w=2e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 1790 0 1 {name=l229 lab=zn}
C {lab_pin.sym} 2380 1850 0 1 {name=l230 lab=o1n}
T {487 ohm, 1.5/gm2} 2320 1865 0 0 0.15 0.15 {}
T {o1p and o1n wiring: taken from the extracted layout} 2660 1820 0 0 0.15 0.15 {}
T {cascode bias} 0 1980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=Mcd l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l235 lab=iamp_casc}
C {lab_pin.sym} 20 2110 0 1 {name=l236 lab=vss}
C {lab_pin.sym} -20 2080 0 0 {name=l237 lab=iamp_casc}
C {lab_pin.sym} 20 2080 0 1 {name=l238 lab=vss}
T {W/L = 4/1 u: tail unit} -60 2125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 2080 0 0 {name=Mcm l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 2050 0 1 {name=l239 lab=vcp}
C {lab_pin.sym} 360 2110 0 1 {name=l240 lab=vss}
C {lab_pin.sym} 320 2080 0 0 {name=l241 lab=iamp_casc}
C {lab_pin.sym} 360 2080 0 1 {name=l242 lab=vss}
T {W/L = 4/1 u: tail unit} 280 2125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 2080 0 0 {name=Mcpb l=1u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2110 0 1 {name=l243 lab=vcp}
C {lab_pin.sym} 700 2050 0 1 {name=l244 lab=vdda}
C {lab_pin.sym} 660 2080 0 0 {name=l245 lab=vcp}
C {lab_pin.sym} 700 2080 0 1 {name=l246 lab=vdda}
T {W/L = 1.6/1 u: Vsg 1.3 V, loads 0.1 V above Vdsat} 620 2125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 2080 0 0 {name=Mcps l=1u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 2110 0 1 {name=l247 lab=vcn}
C {lab_pin.sym} 1040 2050 0 1 {name=l248 lab=vdda}
C {lab_pin.sym} 1000 2080 0 0 {name=l249 lab=vcp}
C {lab_pin.sym} 1040 2080 0 1 {name=l250 lab=vdda}
T {copy of Mcpb} 960 2125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 2080 0 0 {name=Mcnb1 l=0.5u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2050 0 1 {name=l251 lab=vcn}
C {lab_pin.sym} 1380 2110 0 1 {name=l252 lab=vcn2}
C {lab_pin.sym} 1340 2080 0 0 {name=l253 lab=vcn}
C {lab_pin.sym} 1380 2080 0 1 {name=l254 lab=vss}
T {W/L = 40/0.5 u: three give vcn 2.3 V, 2.1 V at lp} 1300 2125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 2080 0 0 {name=Mcnb2 l=0.5u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2050 0 1 {name=l255 lab=vcn2}
C {lab_pin.sym} 1720 2110 0 1 {name=l256 lab=vcn3}
C {lab_pin.sym} 1680 2080 0 0 {name=l257 lab=vcn2}
C {lab_pin.sym} 1720 2080 0 1 {name=l258 lab=vss}
T {W/L = 40/0.5 u: three give vcn 2.3 V, 2.1 V at lp} 1640 2125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 2080 0 0 {name=Mcnb3 l=0.5u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 2050 0 1 {name=l259 lab=vcn3}
C {lab_pin.sym} 2060 2110 0 1 {name=l260 lab=vss}
C {lab_pin.sym} 2020 2080 0 0 {name=l261 lab=vcn3}
C {lab_pin.sym} 2060 2080 0 1 {name=l262 lab=vss}
T {W/L = 40/0.5 u: three give vcn 2.3 V, 2.1 V at lp} 1980 2125 0 0 0.15 0.15 {}
T {Wide diodes in near weak inversion keep vcn within 0.2 V across the two ranges,} 1300 2170 0 0 0.2 0.2 {}
T {so the input pair keeps 0.6 V of drain-source voltage at lp = 1.} 1300 2195 0 0 0.2 0.2 {}
