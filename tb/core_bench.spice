* Gavra converter core as the benches clock it
* The including deck sets the supplies, references, phases, inputs vinp and vinn,
* the range pin lp, rst_n and vctl_nom.

* converter
xcore vdda vddl 0 vinp vinn vrefp vrefn vcm q1 q2 q1e q2e lp clkl
+ t1l7 t1l6 t1l5 t1l4 t1l3 t1l2 t1l1
+ t2l7 t2l6 t2l5 t2l4 t2l3 t2l2 t2l1
+ t3l15 t3l14 t3l13 t3l12 t3l11 t3l10 t3l9 t3l8 t3l7 t3l6 t3l5 t3l4 t3l3 t3l2 t3l1
+ gavra_core

* logic inputs
* Each decision line is loaded with the routed logic's input buffer
* (sg13g2_buf_1, A, 2.26 fF) and the logic clock with the root of its clock
* tree (sg13g2_buf_4, A, 3.70 fF), pin capacitances from the typical Liberty
* (sg13g2_stdcell_typ_1p20V_25C). The wire is the largest inside the logic in
* the flow's 6_final.spef (3.91 fF on t1[0], 6.92 fF on clk) plus an estimated
* 100 um of metal 2 at 0.1 fF/um from the shifters to the logic's pins.
.param cdecision=16.2f cclock=20.6f
Cclkl clkl 0 {cclock}
Ct1l7 t1l7 0 {cdecision}
Ct1l6 t1l6 0 {cdecision}
Ct1l5 t1l5 0 {cdecision}
Ct1l4 t1l4 0 {cdecision}
Ct1l3 t1l3 0 {cdecision}
Ct1l2 t1l2 0 {cdecision}
Ct1l1 t1l1 0 {cdecision}
Ct2l7 t2l7 0 {cdecision}
Ct2l6 t2l6 0 {cdecision}
Ct2l5 t2l5 0 {cdecision}
Ct2l4 t2l4 0 {cdecision}
Ct2l3 t2l3 0 {cdecision}
Ct2l2 t2l2 0 {cdecision}
Ct2l1 t2l1 0 {cdecision}
Ct3l15 t3l15 0 {cdecision}
Ct3l14 t3l14 0 {cdecision}
Ct3l13 t3l13 0 {cdecision}
Ct3l12 t3l12 0 {cdecision}
Ct3l11 t3l11 0 {cdecision}
Ct3l10 t3l10 0 {cdecision}
Ct3l9 t3l9 0 {cdecision}
Ct3l8 t3l8 0 {cdecision}
Ct3l7 t3l7 0 {cdecision}
Ct3l6 t3l6 0 {cdecision}
Ct3l5 t3l5 0 {cdecision}
Ct3l4 t3l4 0 {cdecision}
Ct3l3 t3l3 0 {cdecision}
Ct3l2 t3l2 0 {cdecision}
Ct3l1 t3l1 0 {cdecision}

* step control
* The whole converter needs looser tolerances than the block benches to finish
* in CI: each accepted step costs about 50 ms of PSP evaluations. trtol = 1 keeps
* the step short where the comparators reset and decide: a step rejected there
* left the Newton iteration of the PSP devices, which have no voltage limiting, to
* restart from a far point and run away to a NaN that every shorter retry
* inherited (converter time step note).
.option reltol=2e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13 trtol=1 klu

* common-mode loop starts at its nominal control voltage
.ic v(xcore.cmfb)={vctl_nom}

* every output latch starts with its decision low
* The operating point otherwise leaves all 29 NOR latches at their metastable
* point, and they resolved together in the first nanoseconds.
.ic v(xcore.xflash1.xcomp1.lq)=0 v(xcore.xflash1.xcomp2.lq)=0 v(xcore.xflash1.xcomp3.lq)=0
+ v(xcore.xflash1.xcomp4.lq)=0 v(xcore.xflash1.xcomp5.lq)=0 v(xcore.xflash1.xcomp6.lq)=0
+ v(xcore.xflash1.xcomp7.lq)=0
.ic v(xcore.xflash2.xcomp1.lq)=0 v(xcore.xflash2.xcomp2.lq)=0 v(xcore.xflash2.xcomp3.lq)=0
+ v(xcore.xflash2.xcomp4.lq)=0 v(xcore.xflash2.xcomp5.lq)=0 v(xcore.xflash2.xcomp6.lq)=0
+ v(xcore.xflash2.xcomp7.lq)=0
.ic v(xcore.xflash3.xcomp1.lq)=0 v(xcore.xflash3.xcomp2.lq)=0 v(xcore.xflash3.xcomp3.lq)=0
+ v(xcore.xflash3.xcomp4.lq)=0 v(xcore.xflash3.xcomp5.lq)=0 v(xcore.xflash3.xcomp6.lq)=0
+ v(xcore.xflash3.xcomp7.lq)=0 v(xcore.xflash3.xcomp8.lq)=0 v(xcore.xflash3.xcomp9.lq)=0
+ v(xcore.xflash3.xcomp10.lq)=0 v(xcore.xflash3.xcomp11.lq)=0 v(xcore.xflash3.xcomp12.lq)=0
+ v(xcore.xflash3.xcomp13.lq)=0 v(xcore.xflash3.xcomp14.lq)=0 v(xcore.xflash3.xcomp15.lq)=0
