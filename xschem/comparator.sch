v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator} -400 -560 0 0 0.5 0.5 {}
C {iopin.sym} -400 -400 0 0 {name=p_vdda lab=vdda}
C {iopin.sym} -400 -360 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p_inn lab=inn}
C {ipin.sym} -400 -240 0 0 {name=p_refp lab=refp}
C {ipin.sym} -400 -200 0 0 {name=p_refn lab=refn}
C {ipin.sym} -400 -160 0 0 {name=p_clk lab=clk}
C {opin.sym} -400 -120 0 0 {name=p_q lab=q}
C {opin.sym} -400 -80 0 0 {name=p_qb lab=qb}
T {StrongARM latch} 0 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=Minp l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=dl}
C {lab_pin.sym} 20 430 0 1 {name=l2 lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=vss}
T {W/L = 10 u / 0.6 u: 6 um2 for offset, wide to keep the overdrive and kickback low} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=Mrefn l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l5 lab=dl}
C {lab_pin.sym} 20 570 0 1 {name=l6 lab=tail}
C {lab_pin.sym} -20 540 0 0 {name=l7 lab=refn}
C {lab_pin.sym} 20 540 0 1 {name=l8 lab=vss}
T {W/L = 10 u / 0.6 u: 6 um2 for offset, wide to keep the overdrive and kickback low} 60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=Minn l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l9 lab=dr}
C {lab_pin.sym} 920 430 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 880 400 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 920 400 0 1 {name=l12 lab=vss}
T {W/L = 10 u / 0.6 u: 6 um2 for offset, wide to keep the overdrive and kickback low} 960 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 540 0 0 {name=Mrefp l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 510 0 1 {name=l13 lab=dr}
C {lab_pin.sym} 920 570 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 880 540 0 0 {name=l15 lab=refp}
C {lab_pin.sym} 920 540 0 1 {name=l16 lab=vss}
T {W/L = 10 u / 0.6 u: 6 um2 for offset, wide to keep the overdrive and kickback low} 960 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 700 0 0 {name=Mtail l=1.5u w=0.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 670 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 470 730 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 430 700 0 0 {name=l19 lab=clk}
C {lab_pin.sym} 470 700 0 1 {name=l20 lab=vss}
T {W/L = 0.7 u / 1.5 u: weak tail, low overdrive in the pairs while they integrate} 510 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=Mlatnl l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=outl}
C {lab_pin.sym} 20 230 0 1 {name=l22 lab=dl}
C {lab_pin.sym} -20 200 0 0 {name=l23 lab=outr}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=vss}
T {L minimum: fast regeneration} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=Mlatnr l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l25 lab=outr}
C {lab_pin.sym} 920 230 0 1 {name=l26 lab=dr}
C {lab_pin.sym} 880 200 0 0 {name=l27 lab=outl}
C {lab_pin.sym} 920 200 0 1 {name=l28 lab=vss}
T {L minimum: fast regeneration} 960 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mlatpl l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l29 lab=outl}
C {lab_pin.sym} 20 -30 0 1 {name=l30 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l31 lab=outr}
C {lab_pin.sym} 20 0 0 1 {name=l32 lab=vdda}
T {L minimum: fast regeneration} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=Mlatpr l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l33 lab=outr}
C {lab_pin.sym} 920 -30 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 880 0 0 0 {name=l35 lab=outl}
C {lab_pin.sym} 920 0 0 1 {name=l36 lab=vdda}
T {L minimum: fast regeneration} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=Mrstol l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l37 lab=outl}
C {lab_pin.sym} 20 -230 0 1 {name=l38 lab=vdda}
C {lab_pin.sym} -20 -200 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 20 -200 0 1 {name=l40 lab=vdda}
T {small: light clock load} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=Mrstor l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -170 0 1 {name=l41 lab=outr}
C {lab_pin.sym} 920 -230 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 880 -200 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 920 -200 0 1 {name=l44 lab=vdda}
T {small: light clock load} 960 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 0 {name=Mrstdl l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l45 lab=dl}
C {lab_pin.sym} 20 -370 0 1 {name=l46 lab=vdda}
C {lab_pin.sym} -20 -340 0 0 {name=l47 lab=clk}
C {lab_pin.sym} 20 -340 0 1 {name=l48 lab=vdda}
T {small: light clock load} 60 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -340 0 0 {name=Mrstdr l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -310 0 1 {name=l49 lab=dr}
C {lab_pin.sym} 920 -370 0 1 {name=l50 lab=vdda}
C {lab_pin.sym} 880 -340 0 0 {name=l51 lab=clk}
C {lab_pin.sym} 920 -340 0 1 {name=l52 lab=vdda}
T {small: light clock load} 960 -350 0 0 0.2 0.2 {}
T {SR latch and buffer} 1800 -480 0 0 0.4 0.4 {}
T {The inverters give outl and outr equal loads whatever the latch holds.} 1800 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -200 0 0 {name=Msetlp l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -170 0 1 {name=l53 lab=setl}
C {lab_pin.sym} 1820 -230 0 1 {name=l54 lab=vdda}
C {lab_pin.sym} 1780 -200 0 0 {name=l55 lab=outl}
C {lab_pin.sym} 1820 -200 0 1 {name=l56 lab=vdda}
T {equal loads on outl and outr} 1860 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=Msetln l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l57 lab=setl}
C {lab_pin.sym} 1820 30 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l59 lab=outl}
C {lab_pin.sym} 1820 0 0 1 {name=l60 lab=vss}
T {equal loads on outl and outr} 1860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 340 0 0 {name=Msetrp l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l61 lab=setr}
C {lab_pin.sym} 1820 310 0 1 {name=l62 lab=vdda}
C {lab_pin.sym} 1780 340 0 0 {name=l63 lab=outr}
C {lab_pin.sym} 1820 340 0 1 {name=l64 lab=vdda}
T {equal loads on outl and outr} 1860 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 540 0 0 {name=Msetrn l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l65 lab=setr}
C {lab_pin.sym} 1820 570 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1780 540 0 0 {name=l67 lab=outr}
C {lab_pin.sym} 1820 540 0 1 {name=l68 lab=vss}
T {equal loads on outl and outr} 1860 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -300 0 0 {name=Mnorpa l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -270 0 1 {name=l69 lab=norl}
C {lab_pin.sym} 2520 -330 0 1 {name=l70 lab=vdda}
C {lab_pin.sym} 2480 -300 0 0 {name=l71 lab=setl}
C {lab_pin.sym} 2520 -300 0 1 {name=l72 lab=vdda}
T {stacked pull-up, twice the n width} 2560 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -160 0 0 {name=Mnorpb l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 1 {name=l73 lab=lqb}
C {lab_pin.sym} 2520 -190 0 1 {name=l74 lab=norl}
C {lab_pin.sym} 2480 -160 0 0 {name=l75 lab=lq}
C {lab_pin.sym} 2520 -160 0 1 {name=l76 lab=vdda}
T {stacked pull-up, twice the n width} 2560 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 40 0 0 {name=Mnorna l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 10 0 1 {name=l77 lab=lqb}
C {lab_pin.sym} 2520 70 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2480 40 0 0 {name=l79 lab=setl}
C {lab_pin.sym} 2520 40 0 1 {name=l80 lab=vss}
T {small: internal node} 2560 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 160 0 0 {name=Mnornb l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 130 0 1 {name=l81 lab=lqb}
C {lab_pin.sym} 2520 190 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2480 160 0 0 {name=l83 lab=lq}
C {lab_pin.sym} 2520 160 0 1 {name=l84 lab=vss}
T {small: internal node} 2560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 340 0 0 {name=Mnorpc l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 370 0 1 {name=l85 lab=norr}
C {lab_pin.sym} 2520 310 0 1 {name=l86 lab=vdda}
C {lab_pin.sym} 2480 340 0 0 {name=l87 lab=setr}
C {lab_pin.sym} 2520 340 0 1 {name=l88 lab=vdda}
T {stacked pull-up, twice the n width} 2560 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 480 0 0 {name=Mnorpd l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 510 0 1 {name=l89 lab=lq}
C {lab_pin.sym} 2520 450 0 1 {name=l90 lab=norr}
C {lab_pin.sym} 2480 480 0 0 {name=l91 lab=lqb}
C {lab_pin.sym} 2520 480 0 1 {name=l92 lab=vdda}
T {stacked pull-up, twice the n width} 2560 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 680 0 0 {name=Mnornc l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 650 0 1 {name=l93 lab=lq}
C {lab_pin.sym} 2520 710 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2480 680 0 0 {name=l95 lab=setr}
C {lab_pin.sym} 2520 680 0 1 {name=l96 lab=vss}
T {small: internal node} 2560 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 800 0 0 {name=Mnornd l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 770 0 1 {name=l97 lab=lq}
C {lab_pin.sym} 2520 830 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 2480 800 0 0 {name=l99 lab=lqb}
C {lab_pin.sym} 2520 800 0 1 {name=l100 lab=vss}
T {small: internal node} 2560 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -200 0 0 {name=Mbufqp l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -170 0 1 {name=l101 lab=q}
C {lab_pin.sym} 3220 -230 0 1 {name=l102 lab=vdda}
C {lab_pin.sym} 3180 -200 0 0 {name=l103 lab=lqb}
C {lab_pin.sym} 3220 -200 0 1 {name=l104 lab=vdda}
T {drives DAC logic and shift_down} 3260 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 0 0 0 {name=Mbufqn l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l105 lab=q}
C {lab_pin.sym} 3220 30 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 3180 0 0 0 {name=l107 lab=lqb}
C {lab_pin.sym} 3220 0 0 1 {name=l108 lab=vss}
T {drives DAC logic and shift_down} 3260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 340 0 0 {name=Mbufqbp l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=l109 lab=qb}
C {lab_pin.sym} 3220 310 0 1 {name=l110 lab=vdda}
C {lab_pin.sym} 3180 340 0 0 {name=l111 lab=lq}
C {lab_pin.sym} 3220 340 0 1 {name=l112 lab=vdda}
T {as the q buffer, equal latch loads} 3260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 540 0 0 {name=Mbufqbn l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 510 0 1 {name=l113 lab=qb}
C {lab_pin.sym} 3220 570 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 3180 540 0 0 {name=l115 lab=lq}
C {lab_pin.sym} 3220 540 0 1 {name=l116 lab=vss}
T {as the q buffer, equal latch loads} 3260 530 0 0 0.2 0.2 {}
