Comparator thresholds of the three flashes from one slow ramp
.param fs=10e6
.include $ROOT/tb/sources.spice
.include $ROOT/tb/phases.spice

* operating point
* 1 Tohm from every node gives the floating summing nodes and latches a DC path.
* The converter bench runs without it (converter bench rshunt note). This ramp
* ran without it too in that note's three 10 MS/s runs, but not with mismatch
* drawn (model_mc), so it keeps it.
.option rshunt=1e12

* step control as loose as the whole-converter bench's
* With chgtol 1e-13, or with the default maximum order, the run stopped on
* "timestep too small" at node vrefp at the first decisions. With chgtol 1e-16
* these settings gave the same thresholds within 0.05 mV as reltol 1e-4 at tt, in
* a third of the time; chgtol 1e-15 gave the thresholds of 1e-16 within 0.08 mV,
* but for one FLASH2 threshold at ss_cold one ramp step away, in two thirds of
* its time, and 1e-14 stopped at q1 (converter run-time note).
.option klu reltol=2e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-15 maxord=2

* ramp timing and windows
* Each comparator has its own input, ramped through a window around its ideal
* threshold, so that all 29 are swept in the same 16 cycles. The window centres
* take the ladder's span at rest, 1.27% short of 1.2 V (20 ohm at each end).
.param span=1.1848 cycles=16
.param wide=0.16 narrow=0.16
.param tramp={cycles*period}

* one ladder for all three flashes
xladder 0 vrefp vrefn tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 ladder

* clock inverters as in spice/flash3.spice and spice/flash4.spice
XMf1_clkp f1_clk q1 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=2 m=1
XMf1_clkn f1_clk q1 0 0 sg13_hv_nmos w=3u l=0.45u ng=1 m=1
Cw_f1_clk f1_clk 0 20f
XMf2_clkp f2_clk q2 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=2 m=1
XMf2_clkn f2_clk q2 0 0 sg13_hv_nmos w=3u l=0.45u ng=1 m=1
Cw_f2_clk f2_clk 0 20f
XMf3_clkp f3_clk q1e vdda vdda sg13_hv_pmos w=16u l=0.4u ng=4 m=1
XMf3_clkn f3_clk q1e 0 0 sg13_hv_nmos w=6u l=0.45u ng=2 m=1
Cw_f3_clk f3_clk 0 30f

* FLASH1 at the converter input, each comparator through 200 ohm a side
Vf1_1p f1_1ps 0 pwl(0 {1.5 + (-0.75*span - wide)/2} {tramp} {1.5 + (-0.75*span + wide)/2})
Rf1_1p f1_1ps f1_1p 200
Vf1_1n f1_1ns 0 pwl(0 {1.5 - (-0.75*span - wide)/2} {tramp} {1.5 - (-0.75*span + wide)/2})
Rf1_1n f1_1ns f1_1n 200
Xf1_comp1 vdda 0 f1_1p f1_1n tap2 tap14 f1_clk f1_t1 f1_qb1 comparator
Vf1_2p f1_2ps 0 pwl(0 {1.5 + (-0.5*span - wide)/2} {tramp} {1.5 + (-0.5*span + wide)/2})
Rf1_2p f1_2ps f1_2p 200
Vf1_2n f1_2ns 0 pwl(0 {1.5 - (-0.5*span - wide)/2} {tramp} {1.5 - (-0.5*span + wide)/2})
Rf1_2n f1_2ns f1_2n 200
Xf1_comp2 vdda 0 f1_2p f1_2n tap4 tap12 f1_clk f1_t2 f1_qb2 comparator
Vf1_3p f1_3ps 0 pwl(0 {1.5 + (-0.25*span - wide)/2} {tramp} {1.5 + (-0.25*span + wide)/2})
Rf1_3p f1_3ps f1_3p 200
Vf1_3n f1_3ns 0 pwl(0 {1.5 - (-0.25*span - wide)/2} {tramp} {1.5 - (-0.25*span + wide)/2})
Rf1_3n f1_3ns f1_3n 200
Xf1_comp3 vdda 0 f1_3p f1_3n tap6 tap10 f1_clk f1_t3 f1_qb3 comparator
Vf1_4p f1_4ps 0 pwl(0 {1.5 + (0.0*span - wide)/2} {tramp} {1.5 + (0.0*span + wide)/2})
Rf1_4p f1_4ps f1_4p 200
Vf1_4n f1_4ns 0 pwl(0 {1.5 - (0.0*span - wide)/2} {tramp} {1.5 - (0.0*span + wide)/2})
Rf1_4n f1_4ns f1_4n 200
Xf1_comp4 vdda 0 f1_4p f1_4n tap8 tap8 f1_clk f1_t4 f1_qb4 comparator
Vf1_5p f1_5ps 0 pwl(0 {1.5 + (0.25*span - wide)/2} {tramp} {1.5 + (0.25*span + wide)/2})
Rf1_5p f1_5ps f1_5p 200
Vf1_5n f1_5ns 0 pwl(0 {1.5 - (0.25*span - wide)/2} {tramp} {1.5 - (0.25*span + wide)/2})
Rf1_5n f1_5ns f1_5n 200
Xf1_comp5 vdda 0 f1_5p f1_5n tap10 tap6 f1_clk f1_t5 f1_qb5 comparator
Vf1_6p f1_6ps 0 pwl(0 {1.5 + (0.5*span - wide)/2} {tramp} {1.5 + (0.5*span + wide)/2})
Rf1_6p f1_6ps f1_6p 200
Vf1_6n f1_6ns 0 pwl(0 {1.5 - (0.5*span - wide)/2} {tramp} {1.5 - (0.5*span + wide)/2})
Rf1_6n f1_6ns f1_6n 200
Xf1_comp6 vdda 0 f1_6p f1_6n tap12 tap4 f1_clk f1_t6 f1_qb6 comparator
Vf1_7p f1_7ps 0 pwl(0 {1.5 + (0.75*span - wide)/2} {tramp} {1.5 + (0.75*span + wide)/2})
Rf1_7p f1_7ps f1_7p 200
Vf1_7n f1_7ns 0 pwl(0 {1.5 - (0.75*span - wide)/2} {tramp} {1.5 - (0.75*span + wide)/2})
Rf1_7n f1_7ns f1_7n 200
Xf1_comp7 vdda 0 f1_7p f1_7n tap14 tap2 f1_clk f1_t7 f1_qb7 comparator

* FLASH2 at the amplifier output, each comparator through 200 ohm a side
Vf2_1p f2_1ps 0 pwl(0 {1.5 + (-0.75*span - wide)/2} {tramp} {1.5 + (-0.75*span + wide)/2})
Rf2_1p f2_1ps f2_1p 200
Vf2_1n f2_1ns 0 pwl(0 {1.5 - (-0.75*span - wide)/2} {tramp} {1.5 - (-0.75*span + wide)/2})
Rf2_1n f2_1ns f2_1n 200
Xf2_comp1 vdda 0 f2_1p f2_1n tap2 tap14 f2_clk f2_t1 f2_qb1 comparator
Vf2_2p f2_2ps 0 pwl(0 {1.5 + (-0.5*span - wide)/2} {tramp} {1.5 + (-0.5*span + wide)/2})
Rf2_2p f2_2ps f2_2p 200
Vf2_2n f2_2ns 0 pwl(0 {1.5 - (-0.5*span - wide)/2} {tramp} {1.5 - (-0.5*span + wide)/2})
Rf2_2n f2_2ns f2_2n 200
Xf2_comp2 vdda 0 f2_2p f2_2n tap4 tap12 f2_clk f2_t2 f2_qb2 comparator
Vf2_3p f2_3ps 0 pwl(0 {1.5 + (-0.25*span - wide)/2} {tramp} {1.5 + (-0.25*span + wide)/2})
Rf2_3p f2_3ps f2_3p 200
Vf2_3n f2_3ns 0 pwl(0 {1.5 - (-0.25*span - wide)/2} {tramp} {1.5 - (-0.25*span + wide)/2})
Rf2_3n f2_3ns f2_3n 200
Xf2_comp3 vdda 0 f2_3p f2_3n tap6 tap10 f2_clk f2_t3 f2_qb3 comparator
Vf2_4p f2_4ps 0 pwl(0 {1.5 + (0.0*span - wide)/2} {tramp} {1.5 + (0.0*span + wide)/2})
Rf2_4p f2_4ps f2_4p 200
Vf2_4n f2_4ns 0 pwl(0 {1.5 - (0.0*span - wide)/2} {tramp} {1.5 - (0.0*span + wide)/2})
Rf2_4n f2_4ns f2_4n 200
Xf2_comp4 vdda 0 f2_4p f2_4n tap8 tap8 f2_clk f2_t4 f2_qb4 comparator
Vf2_5p f2_5ps 0 pwl(0 {1.5 + (0.25*span - wide)/2} {tramp} {1.5 + (0.25*span + wide)/2})
Rf2_5p f2_5ps f2_5p 200
Vf2_5n f2_5ns 0 pwl(0 {1.5 - (0.25*span - wide)/2} {tramp} {1.5 - (0.25*span + wide)/2})
Rf2_5n f2_5ns f2_5n 200
Xf2_comp5 vdda 0 f2_5p f2_5n tap10 tap6 f2_clk f2_t5 f2_qb5 comparator
Vf2_6p f2_6ps 0 pwl(0 {1.5 + (0.5*span - wide)/2} {tramp} {1.5 + (0.5*span + wide)/2})
Rf2_6p f2_6ps f2_6p 200
Vf2_6n f2_6ns 0 pwl(0 {1.5 - (0.5*span - wide)/2} {tramp} {1.5 - (0.5*span + wide)/2})
Rf2_6n f2_6ns f2_6n 200
Xf2_comp6 vdda 0 f2_6p f2_6n tap12 tap4 f2_clk f2_t6 f2_qb6 comparator
Vf2_7p f2_7ps 0 pwl(0 {1.5 + (0.75*span - wide)/2} {tramp} {1.5 + (0.75*span + wide)/2})
Rf2_7p f2_7ps f2_7p 200
Vf2_7n f2_7ns 0 pwl(0 {1.5 - (0.75*span - wide)/2} {tramp} {1.5 - (0.75*span + wide)/2})
Rf2_7n f2_7ns f2_7n 200
Xf2_comp7 vdda 0 f2_7p f2_7n tap14 tap2 f2_clk f2_t7 f2_qb7 comparator

* FLASH3 at the amplifier output, preamplifier and comparator, 200 ohm a side
Vf3_1p f3_1ps 0 pwl(0 {1.5 + (-0.875*span - narrow)/2} {tramp} {1.5 + (-0.875*span + narrow)/2})
Rf3_1p f3_1ps f3_1p 200
Vf3_1n f3_1ns 0 pwl(0 {1.5 - (-0.875*span - narrow)/2} {tramp} {1.5 - (-0.875*span + narrow)/2})
Rf3_1n f3_1ns f3_1n 200
Xf3_pre1 vdda 0 f3_1p f3_1n tap1 tap15 f3_op1 f3_on1 preamp
Xf3_comp1 vdda 0 f3_op1 f3_on1 f3_on1 f3_op1 f3_clk f3_t1 f3_qb1 comparator
Vf3_2p f3_2ps 0 pwl(0 {1.5 + (-0.75*span - narrow)/2} {tramp} {1.5 + (-0.75*span + narrow)/2})
Rf3_2p f3_2ps f3_2p 200
Vf3_2n f3_2ns 0 pwl(0 {1.5 - (-0.75*span - narrow)/2} {tramp} {1.5 - (-0.75*span + narrow)/2})
Rf3_2n f3_2ns f3_2n 200
Xf3_pre2 vdda 0 f3_2p f3_2n tap2 tap14 f3_op2 f3_on2 preamp
Xf3_comp2 vdda 0 f3_op2 f3_on2 f3_on2 f3_op2 f3_clk f3_t2 f3_qb2 comparator
Vf3_3p f3_3ps 0 pwl(0 {1.5 + (-0.625*span - narrow)/2} {tramp} {1.5 + (-0.625*span + narrow)/2})
Rf3_3p f3_3ps f3_3p 200
Vf3_3n f3_3ns 0 pwl(0 {1.5 - (-0.625*span - narrow)/2} {tramp} {1.5 - (-0.625*span + narrow)/2})
Rf3_3n f3_3ns f3_3n 200
Xf3_pre3 vdda 0 f3_3p f3_3n tap3 tap13 f3_op3 f3_on3 preamp
Xf3_comp3 vdda 0 f3_op3 f3_on3 f3_on3 f3_op3 f3_clk f3_t3 f3_qb3 comparator
Vf3_4p f3_4ps 0 pwl(0 {1.5 + (-0.5*span - narrow)/2} {tramp} {1.5 + (-0.5*span + narrow)/2})
Rf3_4p f3_4ps f3_4p 200
Vf3_4n f3_4ns 0 pwl(0 {1.5 - (-0.5*span - narrow)/2} {tramp} {1.5 - (-0.5*span + narrow)/2})
Rf3_4n f3_4ns f3_4n 200
Xf3_pre4 vdda 0 f3_4p f3_4n tap4 tap12 f3_op4 f3_on4 preamp
Xf3_comp4 vdda 0 f3_op4 f3_on4 f3_on4 f3_op4 f3_clk f3_t4 f3_qb4 comparator
Vf3_5p f3_5ps 0 pwl(0 {1.5 + (-0.375*span - narrow)/2} {tramp} {1.5 + (-0.375*span + narrow)/2})
Rf3_5p f3_5ps f3_5p 200
Vf3_5n f3_5ns 0 pwl(0 {1.5 - (-0.375*span - narrow)/2} {tramp} {1.5 - (-0.375*span + narrow)/2})
Rf3_5n f3_5ns f3_5n 200
Xf3_pre5 vdda 0 f3_5p f3_5n tap5 tap11 f3_op5 f3_on5 preamp
Xf3_comp5 vdda 0 f3_op5 f3_on5 f3_on5 f3_op5 f3_clk f3_t5 f3_qb5 comparator
Vf3_6p f3_6ps 0 pwl(0 {1.5 + (-0.25*span - narrow)/2} {tramp} {1.5 + (-0.25*span + narrow)/2})
Rf3_6p f3_6ps f3_6p 200
Vf3_6n f3_6ns 0 pwl(0 {1.5 - (-0.25*span - narrow)/2} {tramp} {1.5 - (-0.25*span + narrow)/2})
Rf3_6n f3_6ns f3_6n 200
Xf3_pre6 vdda 0 f3_6p f3_6n tap6 tap10 f3_op6 f3_on6 preamp
Xf3_comp6 vdda 0 f3_op6 f3_on6 f3_on6 f3_op6 f3_clk f3_t6 f3_qb6 comparator
Vf3_7p f3_7ps 0 pwl(0 {1.5 + (-0.125*span - narrow)/2} {tramp} {1.5 + (-0.125*span + narrow)/2})
Rf3_7p f3_7ps f3_7p 200
Vf3_7n f3_7ns 0 pwl(0 {1.5 - (-0.125*span - narrow)/2} {tramp} {1.5 - (-0.125*span + narrow)/2})
Rf3_7n f3_7ns f3_7n 200
Xf3_pre7 vdda 0 f3_7p f3_7n tap7 tap9 f3_op7 f3_on7 preamp
Xf3_comp7 vdda 0 f3_op7 f3_on7 f3_on7 f3_op7 f3_clk f3_t7 f3_qb7 comparator
Vf3_8p f3_8ps 0 pwl(0 {1.5 + (0.0*span - narrow)/2} {tramp} {1.5 + (0.0*span + narrow)/2})
Rf3_8p f3_8ps f3_8p 200
Vf3_8n f3_8ns 0 pwl(0 {1.5 - (0.0*span - narrow)/2} {tramp} {1.5 - (0.0*span + narrow)/2})
Rf3_8n f3_8ns f3_8n 200
Xf3_pre8 vdda 0 f3_8p f3_8n tap8 tap8 f3_op8 f3_on8 preamp
Xf3_comp8 vdda 0 f3_op8 f3_on8 f3_on8 f3_op8 f3_clk f3_t8 f3_qb8 comparator
Vf3_9p f3_9ps 0 pwl(0 {1.5 + (0.125*span - narrow)/2} {tramp} {1.5 + (0.125*span + narrow)/2})
Rf3_9p f3_9ps f3_9p 200
Vf3_9n f3_9ns 0 pwl(0 {1.5 - (0.125*span - narrow)/2} {tramp} {1.5 - (0.125*span + narrow)/2})
Rf3_9n f3_9ns f3_9n 200
Xf3_pre9 vdda 0 f3_9p f3_9n tap9 tap7 f3_op9 f3_on9 preamp
Xf3_comp9 vdda 0 f3_op9 f3_on9 f3_on9 f3_op9 f3_clk f3_t9 f3_qb9 comparator
Vf3_10p f3_10ps 0 pwl(0 {1.5 + (0.25*span - narrow)/2} {tramp} {1.5 + (0.25*span + narrow)/2})
Rf3_10p f3_10ps f3_10p 200
Vf3_10n f3_10ns 0 pwl(0 {1.5 - (0.25*span - narrow)/2} {tramp} {1.5 - (0.25*span + narrow)/2})
Rf3_10n f3_10ns f3_10n 200
Xf3_pre10 vdda 0 f3_10p f3_10n tap10 tap6 f3_op10 f3_on10 preamp
Xf3_comp10 vdda 0 f3_op10 f3_on10 f3_on10 f3_op10 f3_clk f3_t10 f3_qb10 comparator
Vf3_11p f3_11ps 0 pwl(0 {1.5 + (0.375*span - narrow)/2} {tramp} {1.5 + (0.375*span + narrow)/2})
Rf3_11p f3_11ps f3_11p 200
Vf3_11n f3_11ns 0 pwl(0 {1.5 - (0.375*span - narrow)/2} {tramp} {1.5 - (0.375*span + narrow)/2})
Rf3_11n f3_11ns f3_11n 200
Xf3_pre11 vdda 0 f3_11p f3_11n tap11 tap5 f3_op11 f3_on11 preamp
Xf3_comp11 vdda 0 f3_op11 f3_on11 f3_on11 f3_op11 f3_clk f3_t11 f3_qb11 comparator
Vf3_12p f3_12ps 0 pwl(0 {1.5 + (0.5*span - narrow)/2} {tramp} {1.5 + (0.5*span + narrow)/2})
Rf3_12p f3_12ps f3_12p 200
Vf3_12n f3_12ns 0 pwl(0 {1.5 - (0.5*span - narrow)/2} {tramp} {1.5 - (0.5*span + narrow)/2})
Rf3_12n f3_12ns f3_12n 200
Xf3_pre12 vdda 0 f3_12p f3_12n tap12 tap4 f3_op12 f3_on12 preamp
Xf3_comp12 vdda 0 f3_op12 f3_on12 f3_on12 f3_op12 f3_clk f3_t12 f3_qb12 comparator
Vf3_13p f3_13ps 0 pwl(0 {1.5 + (0.625*span - narrow)/2} {tramp} {1.5 + (0.625*span + narrow)/2})
Rf3_13p f3_13ps f3_13p 200
Vf3_13n f3_13ns 0 pwl(0 {1.5 - (0.625*span - narrow)/2} {tramp} {1.5 - (0.625*span + narrow)/2})
Rf3_13n f3_13ns f3_13n 200
Xf3_pre13 vdda 0 f3_13p f3_13n tap13 tap3 f3_op13 f3_on13 preamp
Xf3_comp13 vdda 0 f3_op13 f3_on13 f3_on13 f3_op13 f3_clk f3_t13 f3_qb13 comparator
Vf3_14p f3_14ps 0 pwl(0 {1.5 + (0.75*span - narrow)/2} {tramp} {1.5 + (0.75*span + narrow)/2})
Rf3_14p f3_14ps f3_14p 200
Vf3_14n f3_14ns 0 pwl(0 {1.5 - (0.75*span - narrow)/2} {tramp} {1.5 - (0.75*span + narrow)/2})
Rf3_14n f3_14ns f3_14n 200
Xf3_pre14 vdda 0 f3_14p f3_14n tap14 tap2 f3_op14 f3_on14 preamp
Xf3_comp14 vdda 0 f3_op14 f3_on14 f3_on14 f3_op14 f3_clk f3_t14 f3_qb14 comparator
Vf3_15p f3_15ps 0 pwl(0 {1.5 + (0.875*span - narrow)/2} {tramp} {1.5 + (0.875*span + narrow)/2})
Rf3_15p f3_15ps f3_15p 200
Vf3_15n f3_15ns 0 pwl(0 {1.5 - (0.875*span - narrow)/2} {tramp} {1.5 - (0.875*span + narrow)/2})
Rf3_15n f3_15ns f3_15n 200
Xf3_pre15 vdda 0 f3_15p f3_15n tap15 tap1 f3_op15 f3_on15 preamp
Xf3_comp15 vdda 0 f3_op15 f3_on15 f3_on15 f3_op15 f3_clk f3_t15 f3_qb15 comparator

* start every output latch from one side
* The operating point leaves each NOR latch behind a comparator in reset at its
* metastable point, and the run stopped when they resolved together. One side of
* each is pulled to vss through 1 kohm, let go linearly over the first 1 ns, as
* in the amp bench but without a step.
Bf1_latch1 xf1_comp1.lqb 0 i = v(xf1_comp1.lqb)*1m*max(0, 1 - time/1n)
Bf1_latch2 xf1_comp2.lqb 0 i = v(xf1_comp2.lqb)*1m*max(0, 1 - time/1n)
Bf1_latch3 xf1_comp3.lqb 0 i = v(xf1_comp3.lqb)*1m*max(0, 1 - time/1n)
Bf1_latch4 xf1_comp4.lqb 0 i = v(xf1_comp4.lqb)*1m*max(0, 1 - time/1n)
Bf1_latch5 xf1_comp5.lqb 0 i = v(xf1_comp5.lqb)*1m*max(0, 1 - time/1n)
Bf1_latch6 xf1_comp6.lqb 0 i = v(xf1_comp6.lqb)*1m*max(0, 1 - time/1n)
Bf1_latch7 xf1_comp7.lqb 0 i = v(xf1_comp7.lqb)*1m*max(0, 1 - time/1n)
Bf2_latch1 xf2_comp1.lqb 0 i = v(xf2_comp1.lqb)*1m*max(0, 1 - time/1n)
Bf2_latch2 xf2_comp2.lqb 0 i = v(xf2_comp2.lqb)*1m*max(0, 1 - time/1n)
Bf2_latch3 xf2_comp3.lqb 0 i = v(xf2_comp3.lqb)*1m*max(0, 1 - time/1n)
Bf2_latch4 xf2_comp4.lqb 0 i = v(xf2_comp4.lqb)*1m*max(0, 1 - time/1n)
Bf2_latch5 xf2_comp5.lqb 0 i = v(xf2_comp5.lqb)*1m*max(0, 1 - time/1n)
Bf2_latch6 xf2_comp6.lqb 0 i = v(xf2_comp6.lqb)*1m*max(0, 1 - time/1n)
Bf2_latch7 xf2_comp7.lqb 0 i = v(xf2_comp7.lqb)*1m*max(0, 1 - time/1n)
Bf3_latch1 xf3_comp1.lqb 0 i = v(xf3_comp1.lqb)*1m*max(0, 1 - time/1n)
Bf3_latch2 xf3_comp2.lqb 0 i = v(xf3_comp2.lqb)*1m*max(0, 1 - time/1n)
Bf3_latch3 xf3_comp3.lqb 0 i = v(xf3_comp3.lqb)*1m*max(0, 1 - time/1n)
Bf3_latch4 xf3_comp4.lqb 0 i = v(xf3_comp4.lqb)*1m*max(0, 1 - time/1n)
Bf3_latch5 xf3_comp5.lqb 0 i = v(xf3_comp5.lqb)*1m*max(0, 1 - time/1n)
Bf3_latch6 xf3_comp6.lqb 0 i = v(xf3_comp6.lqb)*1m*max(0, 1 - time/1n)
Bf3_latch7 xf3_comp7.lqb 0 i = v(xf3_comp7.lqb)*1m*max(0, 1 - time/1n)
Bf3_latch8 xf3_comp8.lqb 0 i = v(xf3_comp8.lqb)*1m*max(0, 1 - time/1n)
Bf3_latch9 xf3_comp9.lqb 0 i = v(xf3_comp9.lqb)*1m*max(0, 1 - time/1n)
Bf3_latch10 xf3_comp10.lqb 0 i = v(xf3_comp10.lqb)*1m*max(0, 1 - time/1n)
Bf3_latch11 xf3_comp11.lqb 0 i = v(xf3_comp11.lqb)*1m*max(0, 1 - time/1n)
Bf3_latch12 xf3_comp12.lqb 0 i = v(xf3_comp12.lqb)*1m*max(0, 1 - time/1n)
Bf3_latch13 xf3_comp13.lqb 0 i = v(xf3_comp13.lqb)*1m*max(0, 1 - time/1n)
Bf3_latch14 xf3_comp14.lqb 0 i = v(xf3_comp14.lqb)*1m*max(0, 1 - time/1n)
Bf3_latch15 xf3_comp15.lqb 0 i = v(xf3_comp15.lqb)*1m*max(0, 1 - time/1n)

* every decision into its level shifter
* The MDACs' DAC switches on the decisions of FLASH1 and FLASH2 are left out.
* With them, the tt thresholds and span moved by less than 0.11 mV (one FLASH2
* threshold by one ramp step), and the run took half as long again.
xf1_down1 vdda vddl 0 f1_t1 f1_tl1 shift_down
xf1_down2 vdda vddl 0 f1_t2 f1_tl2 shift_down
xf1_down3 vdda vddl 0 f1_t3 f1_tl3 shift_down
xf1_down4 vdda vddl 0 f1_t4 f1_tl4 shift_down
xf1_down5 vdda vddl 0 f1_t5 f1_tl5 shift_down
xf1_down6 vdda vddl 0 f1_t6 f1_tl6 shift_down
xf1_down7 vdda vddl 0 f1_t7 f1_tl7 shift_down
xf2_down1 vdda vddl 0 f2_t1 f2_tl1 shift_down
xf2_down2 vdda vddl 0 f2_t2 f2_tl2 shift_down
xf2_down3 vdda vddl 0 f2_t3 f2_tl3 shift_down
xf2_down4 vdda vddl 0 f2_t4 f2_tl4 shift_down
xf2_down5 vdda vddl 0 f2_t5 f2_tl5 shift_down
xf2_down6 vdda vddl 0 f2_t6 f2_tl6 shift_down
xf2_down7 vdda vddl 0 f2_t7 f2_tl7 shift_down
xf3_down1 vdda vddl 0 f3_t1 f3_tl1 shift_down
xf3_down2 vdda vddl 0 f3_t2 f3_tl2 shift_down
xf3_down3 vdda vddl 0 f3_t3 f3_tl3 shift_down
xf3_down4 vdda vddl 0 f3_t4 f3_tl4 shift_down
xf3_down5 vdda vddl 0 f3_t5 f3_tl5 shift_down
xf3_down6 vdda vddl 0 f3_t6 f3_tl6 shift_down
xf3_down7 vdda vddl 0 f3_t7 f3_tl7 shift_down
xf3_down8 vdda vddl 0 f3_t8 f3_tl8 shift_down
xf3_down9 vdda vddl 0 f3_t9 f3_tl9 shift_down
xf3_down10 vdda vddl 0 f3_t10 f3_tl10 shift_down
xf3_down11 vdda vddl 0 f3_t11 f3_tl11 shift_down
xf3_down12 vdda vddl 0 f3_t12 f3_tl12 shift_down
xf3_down13 vdda vddl 0 f3_t13 f3_tl13 shift_down
xf3_down14 vdda vddl 0 f3_t14 f3_tl14 shift_down
xf3_down15 vdda vddl 0 f3_t15 f3_tl15 shift_down

.csparam tstop={tramp + period/2} tstep={period/25}

.control
save vrefp vrefn vcm
save f1_1p f1_1n f1_t1 f1_2p f1_2n f1_t2 f1_3p f1_3n f1_t3 f1_4p f1_4n f1_t4
save f1_5p f1_5n f1_t5 f1_6p f1_6n f1_t6 f1_7p f1_7n f1_t7 f2_1p f2_1n f2_t1
save f2_2p f2_2n f2_t2 f2_3p f2_3n f2_t3 f2_4p f2_4n f2_t4 f2_5p f2_5n f2_t5
save f2_6p f2_6n f2_t6 f2_7p f2_7n f2_t7 f3_1p f3_1n f3_t1 f3_2p f3_2n f3_t2
save f3_3p f3_3n f3_t3 f3_4p f3_4n f3_t4 f3_5p f3_5n f3_t5 f3_6p f3_6n f3_t6
save f3_7p f3_7n f3_t7 f3_8p f3_8n f3_t8 f3_9p f3_9n f3_t9 f3_10p f3_10n f3_t10
save f3_11p f3_11n f3_t11 f3_12p f3_12n f3_t12 f3_13p f3_13n f3_t13 f3_14p f3_14n f3_t14
save f3_15p f3_15n f3_t15
tran $&tstep $&tstop
rusage time traniter tranpoints

* hand the waveforms to the script on a regular grid
linearize
set wr_singlescale
set wr_vecnames
wrdata flash_ramp.txt vrefp vrefn vcm
+ f1_1p f1_1n f1_t1 f1_2p f1_2n f1_t2 f1_3p f1_3n f1_t3 f1_4p f1_4n f1_t4
+ f1_5p f1_5n f1_t5 f1_6p f1_6n f1_t6 f1_7p f1_7n f1_t7 f2_1p f2_1n f2_t1
+ f2_2p f2_2n f2_t2 f2_3p f2_3n f2_t3 f2_4p f2_4n f2_t4 f2_5p f2_5n f2_t5
+ f2_6p f2_6n f2_t6 f2_7p f2_7n f2_t7 f3_1p f3_1n f3_t1 f3_2p f3_2n f3_t2
+ f3_3p f3_3n f3_t3 f3_4p f3_4n f3_t4 f3_5p f3_5n f3_t5 f3_6p f3_6n f3_t6
+ f3_7p f3_7n f3_t7 f3_8p f3_8n f3_t8 f3_9p f3_9n f3_t9 f3_10p f3_10n f3_t10
+ f3_11p f3_11n f3_t11 f3_12p f3_12n f3_t12 f3_13p f3_13n f3_t13 f3_14p f3_14n f3_t14
+ f3_15p f3_15n f3_t15
.endc
.end
