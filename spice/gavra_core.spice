* Gavra converter core

.subckt gavra_core vdda vddl vss vinp vinn vrefp vrefn vcm q1 q2 q1e q2e lp clkl
+ t1l7 t1l6 t1l5 t1l4 t1l3 t1l2 t1l1
+ t2l7 t2l6 t2l5 t2l4 t2l3 t2l2 t2l1
+ t3l15 t3l14 t3l13 t3l12 t3l11 t3l10 t3l9 t3l8 t3l7 t3l6 t3l5 t3l4 t3l3 t3l2 t3l1

* range pin and bias
xshift_up vdda vddl vss lp lph shift_up
xbias vdda vss lph iamp_tail iamp_stage2 iamp_casc icmfb bias

* shared amplifier: pair 1 on MDAC1, pair 2 on MDAC2
xamp vdda vss x1n x1p x2n x2p outp outn q1 q2 cmfb iamp_tail iamp_stage2 iamp_casc amp
xcmfb vdda vss outp outn vcm cmfb q1 q2 icmfb cmfb

* MDAC1 samples the input in q1, MDAC2 the residue in q2
xmdac1 vdda vss vinp vinn x1p x1n outp outn t1_7 t1_6 t1_5 t1_4 t1_3 t1_2 t1_1 vrefp vrefn vcm q1 q1e q2 mdac
xmdac2 vdda vss outp outn x2p x2n outp outn t2_7 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 vrefp vrefn vcm q2 q2e q1 mdac

* sub-ADCs on one ladder
xladder vss vrefp vrefn tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 ladder
xflash1 vdda vss vinp vinn q1 t1_7 t1_6 t1_5 t1_4 t1_3 t1_2 t1_1 tap14 tap12 tap10 tap8 tap6 tap4 tap2 flash3
xflash2 vdda vss outp outn q2 t2_7 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 tap14 tap12 tap10 tap8 tap6 tap4 tap2 flash3
xflash3 vdda vss outp outn q1e t3_15 t3_14 t3_13 t3_12 t3_11 t3_10 t3_9 t3_8 t3_7 t3_6 t3_5 t3_4 t3_3 t3_2 t3_1 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 flash4

* decisions and logic clock down to vddl
xdown1_7 vdda vddl vss t1_7 t1l7 shift_down
xdown1_6 vdda vddl vss t1_6 t1l6 shift_down
xdown1_5 vdda vddl vss t1_5 t1l5 shift_down
xdown1_4 vdda vddl vss t1_4 t1l4 shift_down
xdown1_3 vdda vddl vss t1_3 t1l3 shift_down
xdown1_2 vdda vddl vss t1_2 t1l2 shift_down
xdown1_1 vdda vddl vss t1_1 t1l1 shift_down
xdown2_7 vdda vddl vss t2_7 t2l7 shift_down
xdown2_6 vdda vddl vss t2_6 t2l6 shift_down
xdown2_5 vdda vddl vss t2_5 t2l5 shift_down
xdown2_4 vdda vddl vss t2_4 t2l4 shift_down
xdown2_3 vdda vddl vss t2_3 t2l3 shift_down
xdown2_2 vdda vddl vss t2_2 t2l2 shift_down
xdown2_1 vdda vddl vss t2_1 t2l1 shift_down
xdown3_15 vdda vddl vss t3_15 t3l15 shift_down
xdown3_14 vdda vddl vss t3_14 t3l14 shift_down
xdown3_13 vdda vddl vss t3_13 t3l13 shift_down
xdown3_12 vdda vddl vss t3_12 t3l12 shift_down
xdown3_11 vdda vddl vss t3_11 t3l11 shift_down
xdown3_10 vdda vddl vss t3_10 t3l10 shift_down
xdown3_9 vdda vddl vss t3_9 t3l9 shift_down
xdown3_8 vdda vddl vss t3_8 t3l8 shift_down
xdown3_7 vdda vddl vss t3_7 t3l7 shift_down
xdown3_6 vdda vddl vss t3_6 t3l6 shift_down
xdown3_5 vdda vddl vss t3_5 t3l5 shift_down
xdown3_4 vdda vddl vss t3_4 t3l4 shift_down
xdown3_3 vdda vddl vss t3_3 t3l3 shift_down
xdown3_2 vdda vddl vss t3_2 t3l2 shift_down
xdown3_1 vdda vddl vss t3_1 t3l1 shift_down
xdown_clk vdda vddl vss q1 clkl shift_down

* estimated wire loads: amplifier outputs run to MDAC2 and 22 comparators
Cw_outp outp vss 40f
Cw_outn outn vss 40f
.ends gavra_core
