* Three-bit flash

.subckt flash3 vdda vss inp inn clk t7 t6 t5 t4 t3 t2 t1 tap14 tap12 tap10 tap8 tap6 tap4 tap2

* invert the phase so that the comparators evaluate on its falling edge
* sized for a 0.27 ns rise (10 to 90%) into seven clock inputs of 12.4 fF
XMclkp clkc clk vdda vdda sg13_hv_pmos w=8u l=0.4u ng=2 m=1
XMclkn clkc clk vss vss sg13_hv_nmos w=3u l=0.45u ng=1 m=1
* clock line along seven comparators, 200 um of metal 2 at 0.1 fF/um
Cw_clkc clkc vss 20f

* compare the input with one tap pair each
Xcomp1 vdda vss inp inn tap2 tap14 clkc t1 qb1 comparator
Xcomp2 vdda vss inp inn tap4 tap12 clkc t2 qb2 comparator
Xcomp3 vdda vss inp inn tap6 tap10 clkc t3 qb3 comparator
Xcomp4 vdda vss inp inn tap8 tap8 clkc t4 qb4 comparator
Xcomp5 vdda vss inp inn tap10 tap6 clkc t5 qb5 comparator
Xcomp6 vdda vss inp inn tap12 tap4 clkc t6 qb6 comparator
Xcomp7 vdda vss inp inn tap14 tap2 clkc t7 qb7 comparator

.ends flash3
