* Four-bit flash

.subckt flash4 vdda vss inp inn clk t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1

* invert the phase so that the comparators evaluate on its falling edge
* sized for a 0.27 ns rise (10 to 90%) into fifteen clock inputs of 12.4 fF
XMclkp clkc clk vdda vdda sg13_hv_pmos w=16u l=0.4u ng=4 m=1
XMclkn clkc clk vss vss sg13_hv_nmos w=6u l=0.45u ng=2 m=1
* clock line along fifteen comparators, 300 um of metal 2 at 0.1 fF/um
Cw_clkc clkc vss 30f

* amplify the distance to one tap pair each
* The preamplifiers hold static gate loads on inp and inn. Each latch kicks back
* into its own preamplifier, equally on both sides near its threshold.
Xpre1 vdda vss inp inn tap1 tap15 op1 on1 preamp
Xpre2 vdda vss inp inn tap2 tap14 op2 on2 preamp
Xpre3 vdda vss inp inn tap3 tap13 op3 on3 preamp
Xpre4 vdda vss inp inn tap4 tap12 op4 on4 preamp
Xpre5 vdda vss inp inn tap5 tap11 op5 on5 preamp
Xpre6 vdda vss inp inn tap6 tap10 op6 on6 preamp
Xpre7 vdda vss inp inn tap7 tap9 op7 on7 preamp
Xpre8 vdda vss inp inn tap8 tap8 op8 on8 preamp
Xpre9 vdda vss inp inn tap9 tap7 op9 on9 preamp
Xpre10 vdda vss inp inn tap10 tap6 op10 on10 preamp
Xpre11 vdda vss inp inn tap11 tap5 op11 on11 preamp
Xpre12 vdda vss inp inn tap12 tap4 op12 on12 preamp
Xpre13 vdda vss inp inn tap13 tap3 op13 on13 preamp
Xpre14 vdda vss inp inn tap14 tap2 op14 on14 preamp
Xpre15 vdda vss inp inn tap15 tap1 op15 on15 preamp

* decide on the sign of each preamplifier output
Xcomp1 vdda vss op1 on1 on1 op1 clkc t1 qb1 comparator
Xcomp2 vdda vss op2 on2 on2 op2 clkc t2 qb2 comparator
Xcomp3 vdda vss op3 on3 on3 op3 clkc t3 qb3 comparator
Xcomp4 vdda vss op4 on4 on4 op4 clkc t4 qb4 comparator
Xcomp5 vdda vss op5 on5 on5 op5 clkc t5 qb5 comparator
Xcomp6 vdda vss op6 on6 on6 op6 clkc t6 qb6 comparator
Xcomp7 vdda vss op7 on7 on7 op7 clkc t7 qb7 comparator
Xcomp8 vdda vss op8 on8 on8 op8 clkc t8 qb8 comparator
Xcomp9 vdda vss op9 on9 on9 op9 clkc t9 qb9 comparator
Xcomp10 vdda vss op10 on10 on10 op10 clkc t10 qb10 comparator
Xcomp11 vdda vss op11 on11 on11 op11 clkc t11 qb11 comparator
Xcomp12 vdda vss op12 on12 on12 op12 clkc t12 qb12 comparator
Xcomp13 vdda vss op13 on13 on13 op13 clkc t13 qb13 comparator
Xcomp14 vdda vss op14 on14 on14 op14 clkc t14 qb14 comparator
Xcomp15 vdda vss op15 on15 on15 op15 clkc t15 qb15 comparator

.ends flash4
