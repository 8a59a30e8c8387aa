Comparator thresholds of the three flashes by bisection
.include $ROOT/tb/sources.spice
.include $ROOT/tb/phases.spice

* operating point
* 1 Tohm from every node gives the floating summing nodes and latches a DC path.
* The converter bench runs without it (converter bench rshunt note). The threshold
* ramp ran without it too in that note's three 10 MS/s runs, but not with mismatch
* drawn (model_mc), so this deck keeps it.
.option rshunt=1e12

* step control of the threshold ramp
* Tighter charge or order settings stopped the ramp on "timestep too small" at node
* vrefp at its first decisions (threshold ramp note). trtol = 1 keeps the step short
* where a comparator decides from a small overdrive: without it a mismatch draw
* stopped at the eighth trial (threshold bisection time-step note).
.option klu reltol=2e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-15 maxord=2 trtol=1

* search windows and trials
* The window centres take the ladder's span at rest, 1.27% short of 1.2 V (20 ohm
* at each end). Every comparator makes one trial decision a clock period, eight
* in all, the first at its window's centre.
.param span=1.1848 window=0.16
.param tstop={8*period + 25n} tstep={period/25}

* bisection step after each trial, FLASH1 and FLASH3 (step13) and FLASH2 (step2)
* A step holds while its flash evaluates after a trial and changes on a phase edge
* within that evaluation, so that the search adds no breakpoint to the run. Both
* are zero at the operating point and through FLASH2's first evaluation, because a step
* there pulled the registers about 2 mV off zero against their 1 Tohm paths
* (threshold bisection start note).
Vstep13 step13 0 pwl(0 0
+ {0.5*period} 0 {0.5*period + edge} {window/2}
+ {1.5*period} {window/2} {1.5*period + edge} {window/4}
+ {2.5*period} {window/4} {2.5*period + edge} {window/8}
+ {3.5*period} {window/8} {3.5*period + edge} {window/16}
+ {4.5*period} {window/16} {4.5*period + edge} {window/32}
+ {5.5*period} {window/32} {5.5*period + edge} {window/64}
+ {6.5*period} {window/64} {6.5*period + edge} {window/128})
Vstep2 step2 0 pwl(0 0
+ {1*period} 0 {1*period + edge} {window/2}
+ {2*period} {window/2} {2*period + edge} {window/4}
+ {3*period} {window/4} {3*period + edge} {window/8}
+ {4*period} {window/8} {4*period + edge} {window/16}
+ {5*period} {window/16} {5*period + edge} {window/32}
+ {6*period} {window/32} {6*period + edge} {window/64}
+ {7*period} {window/64} {7*period + edge} {window/128})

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

* one input a comparator through 200 ohm a side, with its bisection registers
* While the flash evaluates, next settles to trial, moved by the step against the
* decision. While the flash resets, trial settles to next, so that the input
* holds still through every decision. Both settle with 5 ns time constants.

* FLASH1 at the converter input
Bf1_1p f1_1ps 0 v = 1.5 + (-0.75*span + v(f1_1_trial))/2
Rf1_1p f1_1ps f1_1p 200
Bf1_1n f1_1ns 0 v = 1.5 - (-0.75*span + v(f1_1_trial))/2
Rf1_1n f1_1ns f1_1n 200
Xf1_comp1 vdda 0 f1_1p f1_1n tap2 tap14 f1_clk f1_1t f1_1tb comparator
Cf1_1_next f1_1_next 0 1p
Bf1_1_next 0 f1_1_next i = 0.2m*(1 - v(q1)/v(vdda))*(v(f1_1_trial) + (v(f1_1t) > v(vdda)/2 ? -1 : 1)*v(step13) - v(f1_1_next))
Cf1_1_trial f1_1_trial 0 1p
Bf1_1_trial 0 f1_1_trial i = 0.2m*v(q1)/v(vdda)*(v(f1_1_next) - v(f1_1_trial))

Bf1_2p f1_2ps 0 v = 1.5 + (-0.5*span + v(f1_2_trial))/2
Rf1_2p f1_2ps f1_2p 200
Bf1_2n f1_2ns 0 v = 1.5 - (-0.5*span + v(f1_2_trial))/2
Rf1_2n f1_2ns f1_2n 200
Xf1_comp2 vdda 0 f1_2p f1_2n tap4 tap12 f1_clk f1_2t f1_2tb comparator
Cf1_2_next f1_2_next 0 1p
Bf1_2_next 0 f1_2_next i = 0.2m*(1 - v(q1)/v(vdda))*(v(f1_2_trial) + (v(f1_2t) > v(vdda)/2 ? -1 : 1)*v(step13) - v(f1_2_next))
Cf1_2_trial f1_2_trial 0 1p
Bf1_2_trial 0 f1_2_trial i = 0.2m*v(q1)/v(vdda)*(v(f1_2_next) - v(f1_2_trial))

Bf1_3p f1_3ps 0 v = 1.5 + (-0.25*span + v(f1_3_trial))/2
Rf1_3p f1_3ps f1_3p 200
Bf1_3n f1_3ns 0 v = 1.5 - (-0.25*span + v(f1_3_trial))/2
Rf1_3n f1_3ns f1_3n 200
Xf1_comp3 vdda 0 f1_3p f1_3n tap6 tap10 f1_clk f1_3t f1_3tb comparator
Cf1_3_next f1_3_next 0 1p
Bf1_3_next 0 f1_3_next i = 0.2m*(1 - v(q1)/v(vdda))*(v(f1_3_trial) + (v(f1_3t) > v(vdda)/2 ? -1 : 1)*v(step13) - v(f1_3_next))
Cf1_3_trial f1_3_trial 0 1p
Bf1_3_trial 0 f1_3_trial i = 0.2m*v(q1)/v(vdda)*(v(f1_3_next) - v(f1_3_trial))

Bf1_4p f1_4ps 0 v = 1.5 + (0*span + v(f1_4_trial))/2
Rf1_4p f1_4ps f1_4p 200
Bf1_4n f1_4ns 0 v = 1.5 - (0*span + v(f1_4_trial))/2
Rf1_4n f1_4ns f1_4n 200
Xf1_comp4 vdda 0 f1_4p f1_4n tap8 tap8 f1_clk f1_4t f1_4tb comparator
Cf1_4_next f1_4_next 0 1p
Bf1_4_next 0 f1_4_next i = 0.2m*(1 - v(q1)/v(vdda))*(v(f1_4_trial) + (v(f1_4t) > v(vdda)/2 ? -1 : 1)*v(step13) - v(f1_4_next))
Cf1_4_trial f1_4_trial 0 1p
Bf1_4_trial 0 f1_4_trial i = 0.2m*v(q1)/v(vdda)*(v(f1_4_next) - v(f1_4_trial))

Bf1_5p f1_5ps 0 v = 1.5 + (0.25*span + v(f1_5_trial))/2
Rf1_5p f1_5ps f1_5p 200
Bf1_5n f1_5ns 0 v = 1.5 - (0.25*span + v(f1_5_trial))/2
Rf1_5n f1_5ns f1_5n 200
Xf1_comp5 vdda 0 f1_5p f1_5n tap10 tap6 f1_clk f1_5t f1_5tb comparator
Cf1_5_next f1_5_next 0 1p
Bf1_5_next 0 f1_5_next i = 0.2m*(1 - v(q1)/v(vdda))*(v(f1_5_trial) + (v(f1_5t) > v(vdda)/2 ? -1 : 1)*v(step13) - v(f1_5_next))
Cf1_5_trial f1_5_trial 0 1p
Bf1_5_trial 0 f1_5_trial i = 0.2m*v(q1)/v(vdda)*(v(f1_5_next) - v(f1_5_trial))

Bf1_6p f1_6ps 0 v = 1.5 + (0.5*span + v(f1_6_trial))/2
Rf1_6p f1_6ps f1_6p 200
Bf1_6n f1_6ns 0 v = 1.5 - (0.5*span + v(f1_6_trial))/2
Rf1_6n f1_6ns f1_6n 200
Xf1_comp6 vdda 0 f1_6p f1_6n tap12 tap4 f1_clk f1_6t f1_6tb comparator
Cf1_6_next f1_6_next 0 1p
Bf1_6_next 0 f1_6_next i = 0.2m*(1 - v(q1)/v(vdda))*(v(f1_6_trial) + (v(f1_6t) > v(vdda)/2 ? -1 : 1)*v(step13) - v(f1_6_next))
Cf1_6_trial f1_6_trial 0 1p
Bf1_6_trial 0 f1_6_trial i = 0.2m*v(q1)/v(vdda)*(v(f1_6_next) - v(f1_6_trial))

Bf1_7p f1_7ps 0 v = 1.5 + (0.75*span + v(f1_7_trial))/2
Rf1_7p f1_7ps f1_7p 200
Bf1_7n f1_7ns 0 v = 1.5 - (0.75*span + v(f1_7_trial))/2
Rf1_7n f1_7ns f1_7n 200
Xf1_comp7 vdda 0 f1_7p f1_7n tap14 tap2 f1_clk f1_7t f1_7tb comparator
Cf1_7_next f1_7_next 0 1p
Bf1_7_next 0 f1_7_next i = 0.2m*(1 - v(q1)/v(vdda))*(v(f1_7_trial) + (v(f1_7t) > v(vdda)/2 ? -1 : 1)*v(step13) - v(f1_7_next))
Cf1_7_trial f1_7_trial 0 1p
Bf1_7_trial 0 f1_7_trial i = 0.2m*v(q1)/v(vdda)*(v(f1_7_next) - v(f1_7_trial))

* FLASH2 at the amplifier output
Bf2_1p f2_1ps 0 v = 1.5 + (-0.75*span + v(f2_1_trial))/2
Rf2_1p f2_1ps f2_1p 200
Bf2_1n f2_1ns 0 v = 1.5 - (-0.75*span + v(f2_1_trial))/2
Rf2_1n f2_1ns f2_1n 200
Xf2_comp1 vdda 0 f2_1p f2_1n tap2 tap14 f2_clk f2_1t f2_1tb comparator
Cf2_1_next f2_1_next 0 1p
Bf2_1_next 0 f2_1_next i = 0.2m*(1 - v(q2)/v(vdda))*(v(f2_1_trial) + (v(f2_1t) > v(vdda)/2 ? -1 : 1)*v(step2) - v(f2_1_next))
Cf2_1_trial f2_1_trial 0 1p
Bf2_1_trial 0 f2_1_trial i = 0.2m*v(q2)/v(vdda)*(v(f2_1_next) - v(f2_1_trial))

Bf2_2p f2_2ps 0 v = 1.5 + (-0.5*span + v(f2_2_trial))/2
Rf2_2p f2_2ps f2_2p 200
Bf2_2n f2_2ns 0 v = 1.5 - (-0.5*span + v(f2_2_trial))/2
Rf2_2n f2_2ns f2_2n 200
Xf2_comp2 vdda 0 f2_2p f2_2n tap4 tap12 f2_clk f2_2t f2_2tb comparator
Cf2_2_next f2_2_next 0 1p
Bf2_2_next 0 f2_2_next i = 0.2m*(1 - v(q2)/v(vdda))*(v(f2_2_trial) + (v(f2_2t) > v(vdda)/2 ? -1 : 1)*v(step2) - v(f2_2_next))
Cf2_2_trial f2_2_trial 0 1p
Bf2_2_trial 0 f2_2_trial i = 0.2m*v(q2)/v(vdda)*(v(f2_2_next) - v(f2_2_trial))

Bf2_3p f2_3ps 0 v = 1.5 + (-0.25*span + v(f2_3_trial))/2
Rf2_3p f2_3ps f2_3p 200
Bf2_3n f2_3ns 0 v = 1.5 - (-0.25*span + v(f2_3_trial))/2
Rf2_3n f2_3ns f2_3n 200
Xf2_comp3 vdda 0 f2_3p f2_3n tap6 tap10 f2_clk f2_3t f2_3tb comparator
Cf2_3_next f2_3_next 0 1p
Bf2_3_next 0 f2_3_next i = 0.2m*(1 - v(q2)/v(vdda))*(v(f2_3_trial) + (v(f2_3t) > v(vdda)/2 ? -1 : 1)*v(step2) - v(f2_3_next))
Cf2_3_trial f2_3_trial 0 1p
Bf2_3_trial 0 f2_3_trial i = 0.2m*v(q2)/v(vdda)*(v(f2_3_next) - v(f2_3_trial))

Bf2_4p f2_4ps 0 v = 1.5 + (0*span + v(f2_4_trial))/2
Rf2_4p f2_4ps f2_4p 200
Bf2_4n f2_4ns 0 v = 1.5 - (0*span + v(f2_4_trial))/2
Rf2_4n f2_4ns f2_4n 200
Xf2_comp4 vdda 0 f2_4p f2_4n tap8 tap8 f2_clk f2_4t f2_4tb comparator
Cf2_4_next f2_4_next 0 1p
Bf2_4_next 0 f2_4_next i = 0.2m*(1 - v(q2)/v(vdda))*(v(f2_4_trial) + (v(f2_4t) > v(vdda)/2 ? -1 : 1)*v(step2) - v(f2_4_next))
Cf2_4_trial f2_4_trial 0 1p
Bf2_4_trial 0 f2_4_trial i = 0.2m*v(q2)/v(vdda)*(v(f2_4_next) - v(f2_4_trial))

Bf2_5p f2_5ps 0 v = 1.5 + (0.25*span + v(f2_5_trial))/2
Rf2_5p f2_5ps f2_5p 200
Bf2_5n f2_5ns 0 v = 1.5 - (0.25*span + v(f2_5_trial))/2
Rf2_5n f2_5ns f2_5n 200
Xf2_comp5 vdda 0 f2_5p f2_5n tap10 tap6 f2_clk f2_5t f2_5tb comparator
Cf2_5_next f2_5_next 0 1p
Bf2_5_next 0 f2_5_next i = 0.2m*(1 - v(q2)/v(vdda))*(v(f2_5_trial) + (v(f2_5t) > v(vdda)/2 ? -1 : 1)*v(step2) - v(f2_5_next))
Cf2_5_trial f2_5_trial 0 1p
Bf2_5_trial 0 f2_5_trial i = 0.2m*v(q2)/v(vdda)*(v(f2_5_next) - v(f2_5_trial))

Bf2_6p f2_6ps 0 v = 1.5 + (0.5*span + v(f2_6_trial))/2
Rf2_6p f2_6ps f2_6p 200
Bf2_6n f2_6ns 0 v = 1.5 - (0.5*span + v(f2_6_trial))/2
Rf2_6n f2_6ns f2_6n 200
Xf2_comp6 vdda 0 f2_6p f2_6n tap12 tap4 f2_clk f2_6t f2_6tb comparator
Cf2_6_next f2_6_next 0 1p
Bf2_6_next 0 f2_6_next i = 0.2m*(1 - v(q2)/v(vdda))*(v(f2_6_trial) + (v(f2_6t) > v(vdda)/2 ? -1 : 1)*v(step2) - v(f2_6_next))
Cf2_6_trial f2_6_trial 0 1p
Bf2_6_trial 0 f2_6_trial i = 0.2m*v(q2)/v(vdda)*(v(f2_6_next) - v(f2_6_trial))

Bf2_7p f2_7ps 0 v = 1.5 + (0.75*span + v(f2_7_trial))/2
Rf2_7p f2_7ps f2_7p 200
Bf2_7n f2_7ns 0 v = 1.5 - (0.75*span + v(f2_7_trial))/2
Rf2_7n f2_7ns f2_7n 200
Xf2_comp7 vdda 0 f2_7p f2_7n tap14 tap2 f2_clk f2_7t f2_7tb comparator
Cf2_7_next f2_7_next 0 1p
Bf2_7_next 0 f2_7_next i = 0.2m*(1 - v(q2)/v(vdda))*(v(f2_7_trial) + (v(f2_7t) > v(vdda)/2 ? -1 : 1)*v(step2) - v(f2_7_next))
Cf2_7_trial f2_7_trial 0 1p
Bf2_7_trial 0 f2_7_trial i = 0.2m*v(q2)/v(vdda)*(v(f2_7_next) - v(f2_7_trial))

* FLASH3 at the amplifier output, preamplifier and comparator
Bf3_1p f3_1ps 0 v = 1.5 + (-0.875*span + v(f3_1_trial))/2
Rf3_1p f3_1ps f3_1p 200
Bf3_1n f3_1ns 0 v = 1.5 - (-0.875*span + v(f3_1_trial))/2
Rf3_1n f3_1ns f3_1n 200
Xf3_pre1 vdda 0 f3_1p f3_1n tap1 tap15 f3_1_op f3_1_on preamp
Xf3_comp1 vdda 0 f3_1_op f3_1_on f3_1_on f3_1_op f3_clk f3_1t f3_1tb comparator
Cf3_1_next f3_1_next 0 1p
Bf3_1_next 0 f3_1_next i = 0.2m*(1 - v(q1e)/v(vdda))*(v(f3_1_trial) + (v(f3_1t) > v(vdda)/2 ? -1 : 1)*v(step13) - v(f3_1_next))
Cf3_1_trial f3_1_trial 0 1p
Bf3_1_trial 0 f3_1_trial i = 0.2m*v(q1e)/v(vdda)*(v(f3_1_next) - v(f3_1_trial))

Bf3_2p f3_2ps 0 v = 1.5 + (-0.75*span + v(f3_2_trial))/2
Rf3_2p f3_2ps f3_2p 200
Bf3_2n f3_2ns 0 v = 1.5 - (-0.75*span + v(f3_2_trial))/2
Rf3_2n f3_2ns f3_2n 200
Xf3_pre2 vdda 0 f3_2p f3_2n tap2 tap14 f3_2_op f3_2_on preamp
Xf3_comp2 vdda 0 f3_2_op f3_2_on f3_2_on f3_2_op f3_clk f3_2t f3_2tb comparator
Cf3_2_next f3_2_next 0 1p
Bf3_2_next 0 f3_2_next i = 0.2m*(1 - v(q1e)/v(vdda))*(v(f3_2_trial) + (v(f3_2t) > v(vdda)/2 ? -1 : 1)*v(step13) - v(f3_2_next))
Cf3_2_trial f3_2_trial 0 1p
Bf3_2_trial 0 f3_2_trial i = 0.2m*v(q1e)/v(vdda)*(v(f3_2_next) - v(f3_2_trial))

Bf3_3p f3_3ps 0 v = 1.5 + (-0.625*span + v(f3_3_trial))/2
Rf3_3p f3_3ps f3_3p 200
Bf3_3n f3_3ns 0 v = 1.5 - (-0.625*span + v(f3_3_trial))/2
Rf3_3n f3_3ns f3_3n 200
Xf3_pre3 vdda 0 f3_3p f3_3n tap3 tap13 f3_3_op f3_3_on preamp
Xf3_comp3 vdda 0 f3_3_op f3_3_on f3_3_on f3_3_op f3_clk f3_3t f3_3tb comparator
Cf3_3_next f3_3_next 0 1p
Bf3_3_next 0 f3_3_next i = 0.2m*(1 - v(q1e)/v(vdda))*(v(f3_3_trial) + (v(f3_3t) > v(vdda)/2 ? -1 : 1)*v(step13) - v(f3_3_next))
Cf3_3_trial f3_3_trial 0 1p
Bf3_3_trial 0 f3_3_trial i = 0.2m*v(q1e)/v(vdda)*(v(f3_3_next) - v(f3_3_trial))

Bf3_4p f3_4ps 0 v = 1.5 + (-0.5*span + v(f3_4_trial))/2
Rf3_4p f3_4ps f3_4p 200
Bf3_4n f3_4ns 0 v = 1.5 - (-0.5*span + v(f3_4_trial))/2
Rf3_4n f3_4ns f3_4n 200
Xf3_pre4 vdda 0 f3_4p f3_4n tap4 tap12 f3_4_op f3_4_on preamp
Xf3_comp4 vdda 0 f3_4_op f3_4_on f3_4_on f3_4_op f3_clk f3_4t f3_4tb comparator
Cf3_4_next f3_4_next 0 1p
Bf3_4_next 0 f3_4_next i = 0.2m*(1 - v(q1e)/v(vdda))*(v(f3_4_trial) + (v(f3_4t) > v(vdda)/2 ? -1 : 1)*v(step13) - v(f3_4_next))
Cf3_4_trial f3_4_trial 0 1p
Bf3_4_trial 0 f3_4_trial i = 0.2m*v(q1e)/v(vdda)*(v(f3_4_next) - v(f3_4_trial))

Bf3_5p f3_5ps 0 v = 1.5 + (-0.375*span + v(f3_5_trial))/2
Rf3_5p f3_5ps f3_5p 200
Bf3_5n f3_5ns 0 v = 1.5 - (-0.375*span + v(f3_5_trial))/2
Rf3_5n f3_5ns f3_5n 200
Xf3_pre5 vdda 0 f3_5p f3_5n tap5 tap11 f3_5_op f3_5_on preamp
Xf3_comp5 vdda 0 f3_5_op f3_5_on f3_5_on f3_5_op f3_clk f3_5t f3_5tb comparator
Cf3_5_next f3_5_next 0 1p
Bf3_5_next 0 f3_5_next i = 0.2m*(1 - v(q1e)/v(vdda))*(v(f3_5_trial) + (v(f3_5t) > v(vdda)/2 ? -1 : 1)*v(step13) - v(f3_5_next))
Cf3_5_trial f3_5_trial 0 1p
Bf3_5_trial 0 f3_5_trial i = 0.2m*v(q1e)/v(vdda)*(v(f3_5_next) - v(f3_5_trial))

Bf3_6p f3_6ps 0 v = 1.5 + (-0.25*span + v(f3_6_trial))/2
Rf3_6p f3_6ps f3_6p 200
Bf3_6n f3_6ns 0 v = 1.5 - (-0.25*span + v(f3_6_trial))/2
Rf3_6n f3_6ns f3_6n 200
Xf3_pre6 vdda 0 f3_6p f3_6n tap6 tap10 f3_6_op f3_6_on preamp
Xf3_comp6 vdda 0 f3_6_op f3_6_on f3_6_on f3_6_op f3_clk f3_6t f3_6tb comparator
Cf3_6_next f3_6_next 0 1p
Bf3_6_next 0 f3_6_next i = 0.2m*(1 - v(q1e)/v(vdda))*(v(f3_6_trial) + (v(f3_6t) > v(vdda)/2 ? -1 : 1)*v(step13) - v(f3_6_next))
Cf3_6_trial f3_6_trial 0 1p
Bf3_6_trial 0 f3_6_trial i = 0.2m*v(q1e)/v(vdda)*(v(f3_6_next) - v(f3_6_trial))

Bf3_7p f3_7ps 0 v = 1.5 + (-0.125*span + v(f3_7_trial))/2
Rf3_7p f3_7ps f3_7p 200
Bf3_7n f3_7ns 0 v = 1.5 - (-0.125*span + v(f3_7_trial))/2
Rf3_7n f3_7ns f3_7n 200
Xf3_pre7 vdda 0 f3_7p f3_7n tap7 tap9 f3_7_op f3_7_on preamp
Xf3_comp7 vdda 0 f3_7_op f3_7_on f3_7_on f3_7_op f3_clk f3_7t f3_7tb comparator
Cf3_7_next f3_7_next 0 1p
Bf3_7_next 0 f3_7_next i = 0.2m*(1 - v(q1e)/v(vdda))*(v(f3_7_trial) + (v(f3_7t) > v(vdda)/2 ? -1 : 1)*v(step13) - v(f3_7_next))
Cf3_7_trial f3_7_trial 0 1p
Bf3_7_trial 0 f3_7_trial i = 0.2m*v(q1e)/v(vdda)*(v(f3_7_next) - v(f3_7_trial))

Bf3_8p f3_8ps 0 v = 1.5 + (0*span + v(f3_8_trial))/2
Rf3_8p f3_8ps f3_8p 200
Bf3_8n f3_8ns 0 v = 1.5 - (0*span + v(f3_8_trial))/2
Rf3_8n f3_8ns f3_8n 200
Xf3_pre8 vdda 0 f3_8p f3_8n tap8 tap8 f3_8_op f3_8_on preamp
Xf3_comp8 vdda 0 f3_8_op f3_8_on f3_8_on f3_8_op f3_clk f3_8t f3_8tb comparator
Cf3_8_next f3_8_next 0 1p
Bf3_8_next 0 f3_8_next i = 0.2m*(1 - v(q1e)/v(vdda))*(v(f3_8_trial) + (v(f3_8t) > v(vdda)/2 ? -1 : 1)*v(step13) - v(f3_8_next))
Cf3_8_trial f3_8_trial 0 1p
Bf3_8_trial 0 f3_8_trial i = 0.2m*v(q1e)/v(vdda)*(v(f3_8_next) - v(f3_8_trial))

Bf3_9p f3_9ps 0 v = 1.5 + (0.125*span + v(f3_9_trial))/2
Rf3_9p f3_9ps f3_9p 200
Bf3_9n f3_9ns 0 v = 1.5 - (0.125*span + v(f3_9_trial))/2
Rf3_9n f3_9ns f3_9n 200
Xf3_pre9 vdda 0 f3_9p f3_9n tap9 tap7 f3_9_op f3_9_on preamp
Xf3_comp9 vdda 0 f3_9_op f3_9_on f3_9_on f3_9_op f3_clk f3_9t f3_9tb comparator
Cf3_9_next f3_9_next 0 1p
Bf3_9_next 0 f3_9_next i = 0.2m*(1 - v(q1e)/v(vdda))*(v(f3_9_trial) + (v(f3_9t) > v(vdda)/2 ? -1 : 1)*v(step13) - v(f3_9_next))
Cf3_9_trial f3_9_trial 0 1p
Bf3_9_trial 0 f3_9_trial i = 0.2m*v(q1e)/v(vdda)*(v(f3_9_next) - v(f3_9_trial))

Bf3_10p f3_10ps 0 v = 1.5 + (0.25*span + v(f3_10_trial))/2
Rf3_10p f3_10ps f3_10p 200
Bf3_10n f3_10ns 0 v = 1.5 - (0.25*span + v(f3_10_trial))/2
Rf3_10n f3_10ns f3_10n 200
Xf3_pre10 vdda 0 f3_10p f3_10n tap10 tap6 f3_10_op f3_10_on preamp
Xf3_comp10 vdda 0 f3_10_op f3_10_on f3_10_on f3_10_op f3_clk f3_10t f3_10tb comparator
Cf3_10_next f3_10_next 0 1p
Bf3_10_next 0 f3_10_next i = 0.2m*(1 - v(q1e)/v(vdda))*(v(f3_10_trial) + (v(f3_10t) > v(vdda)/2 ? -1 : 1)*v(step13) - v(f3_10_next))
Cf3_10_trial f3_10_trial 0 1p
Bf3_10_trial 0 f3_10_trial i = 0.2m*v(q1e)/v(vdda)*(v(f3_10_next) - v(f3_10_trial))

Bf3_11p f3_11ps 0 v = 1.5 + (0.375*span + v(f3_11_trial))/2
Rf3_11p f3_11ps f3_11p 200
Bf3_11n f3_11ns 0 v = 1.5 - (0.375*span + v(f3_11_trial))/2
Rf3_11n f3_11ns f3_11n 200
Xf3_pre11 vdda 0 f3_11p f3_11n tap11 tap5 f3_11_op f3_11_on preamp
Xf3_comp11 vdda 0 f3_11_op f3_11_on f3_11_on f3_11_op f3_clk f3_11t f3_11tb comparator
Cf3_11_next f3_11_next 0 1p
Bf3_11_next 0 f3_11_next i = 0.2m*(1 - v(q1e)/v(vdda))*(v(f3_11_trial) + (v(f3_11t) > v(vdda)/2 ? -1 : 1)*v(step13) - v(f3_11_next))
Cf3_11_trial f3_11_trial 0 1p
Bf3_11_trial 0 f3_11_trial i = 0.2m*v(q1e)/v(vdda)*(v(f3_11_next) - v(f3_11_trial))

Bf3_12p f3_12ps 0 v = 1.5 + (0.5*span + v(f3_12_trial))/2
Rf3_12p f3_12ps f3_12p 200
Bf3_12n f3_12ns 0 v = 1.5 - (0.5*span + v(f3_12_trial))/2
Rf3_12n f3_12ns f3_12n 200
Xf3_pre12 vdda 0 f3_12p f3_12n tap12 tap4 f3_12_op f3_12_on preamp
Xf3_comp12 vdda 0 f3_12_op f3_12_on f3_12_on f3_12_op f3_clk f3_12t f3_12tb comparator
Cf3_12_next f3_12_next 0 1p
Bf3_12_next 0 f3_12_next i = 0.2m*(1 - v(q1e)/v(vdda))*(v(f3_12_trial) + (v(f3_12t) > v(vdda)/2 ? -1 : 1)*v(step13) - v(f3_12_next))
Cf3_12_trial f3_12_trial 0 1p
Bf3_12_trial 0 f3_12_trial i = 0.2m*v(q1e)/v(vdda)*(v(f3_12_next) - v(f3_12_trial))

Bf3_13p f3_13ps 0 v = 1.5 + (0.625*span + v(f3_13_trial))/2
Rf3_13p f3_13ps f3_13p 200
Bf3_13n f3_13ns 0 v = 1.5 - (0.625*span + v(f3_13_trial))/2
Rf3_13n f3_13ns f3_13n 200
Xf3_pre13 vdda 0 f3_13p f3_13n tap13 tap3 f3_13_op f3_13_on preamp
Xf3_comp13 vdda 0 f3_13_op f3_13_on f3_13_on f3_13_op f3_clk f3_13t f3_13tb comparator
Cf3_13_next f3_13_next 0 1p
Bf3_13_next 0 f3_13_next i = 0.2m*(1 - v(q1e)/v(vdda))*(v(f3_13_trial) + (v(f3_13t) > v(vdda)/2 ? -1 : 1)*v(step13) - v(f3_13_next))
Cf3_13_trial f3_13_trial 0 1p
Bf3_13_trial 0 f3_13_trial i = 0.2m*v(q1e)/v(vdda)*(v(f3_13_next) - v(f3_13_trial))

Bf3_14p f3_14ps 0 v = 1.5 + (0.75*span + v(f3_14_trial))/2
Rf3_14p f3_14ps f3_14p 200
Bf3_14n f3_14ns 0 v = 1.5 - (0.75*span + v(f3_14_trial))/2
Rf3_14n f3_14ns f3_14n 200
Xf3_pre14 vdda 0 f3_14p f3_14n tap14 tap2 f3_14_op f3_14_on preamp
Xf3_comp14 vdda 0 f3_14_op f3_14_on f3_14_on f3_14_op f3_clk f3_14t f3_14tb comparator
Cf3_14_next f3_14_next 0 1p
Bf3_14_next 0 f3_14_next i = 0.2m*(1 - v(q1e)/v(vdda))*(v(f3_14_trial) + (v(f3_14t) > v(vdda)/2 ? -1 : 1)*v(step13) - v(f3_14_next))
Cf3_14_trial f3_14_trial 0 1p
Bf3_14_trial 0 f3_14_trial i = 0.2m*v(q1e)/v(vdda)*(v(f3_14_next) - v(f3_14_trial))

Bf3_15p f3_15ps 0 v = 1.5 + (0.875*span + v(f3_15_trial))/2
Rf3_15p f3_15ps f3_15p 200
Bf3_15n f3_15ns 0 v = 1.5 - (0.875*span + v(f3_15_trial))/2
Rf3_15n f3_15ns f3_15n 200
Xf3_pre15 vdda 0 f3_15p f3_15n tap15 tap1 f3_15_op f3_15_on preamp
Xf3_comp15 vdda 0 f3_15_op f3_15_on f3_15_on f3_15_op f3_clk f3_15t f3_15tb comparator
Cf3_15_next f3_15_next 0 1p
Bf3_15_next 0 f3_15_next i = 0.2m*(1 - v(q1e)/v(vdda))*(v(f3_15_trial) + (v(f3_15t) > v(vdda)/2 ? -1 : 1)*v(step13) - v(f3_15_next))
Cf3_15_trial f3_15_trial 0 1p
Bf3_15_trial 0 f3_15_trial i = 0.2m*v(q1e)/v(vdda)*(v(f3_15_next) - v(f3_15_trial))

* start every output latch from one side
* The operating point leaves each NOR latch behind a comparator in reset at its
* metastable point, and the run stopped when they resolved together. One side of
* each is pulled to vss through 1 kohm, let go linearly over the first 1 ns.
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
* The MDACs' DAC switches on the decisions of FLASH1 and FLASH2 are left out. With
* them, the ramp's tt thresholds and span moved by less than 0.11 mV, and the run
* took half as long again.
xf1_down1 vdda vddl 0 f1_1t f1_1tl shift_down
xf1_down2 vdda vddl 0 f1_2t f1_2tl shift_down
xf1_down3 vdda vddl 0 f1_3t f1_3tl shift_down
xf1_down4 vdda vddl 0 f1_4t f1_4tl shift_down
xf1_down5 vdda vddl 0 f1_5t f1_5tl shift_down
xf1_down6 vdda vddl 0 f1_6t f1_6tl shift_down
xf1_down7 vdda vddl 0 f1_7t f1_7tl shift_down
xf2_down1 vdda vddl 0 f2_1t f2_1tl shift_down
xf2_down2 vdda vddl 0 f2_2t f2_2tl shift_down
xf2_down3 vdda vddl 0 f2_3t f2_3tl shift_down
xf2_down4 vdda vddl 0 f2_4t f2_4tl shift_down
xf2_down5 vdda vddl 0 f2_5t f2_5tl shift_down
xf2_down6 vdda vddl 0 f2_6t f2_6tl shift_down
xf2_down7 vdda vddl 0 f2_7t f2_7tl shift_down
xf3_down1 vdda vddl 0 f3_1t f3_1tl shift_down
xf3_down2 vdda vddl 0 f3_2t f3_2tl shift_down
xf3_down3 vdda vddl 0 f3_3t f3_3tl shift_down
xf3_down4 vdda vddl 0 f3_4t f3_4tl shift_down
xf3_down5 vdda vddl 0 f3_5t f3_5tl shift_down
xf3_down6 vdda vddl 0 f3_6t f3_6tl shift_down
xf3_down7 vdda vddl 0 f3_7t f3_7tl shift_down
xf3_down8 vdda vddl 0 f3_8t f3_8tl shift_down
xf3_down9 vdda vddl 0 f3_9t f3_9tl shift_down
xf3_down10 vdda vddl 0 f3_10t f3_10tl shift_down
xf3_down11 vdda vddl 0 f3_11t f3_11tl shift_down
xf3_down12 vdda vddl 0 f3_12t f3_12tl shift_down
xf3_down13 vdda vddl 0 f3_13t f3_13tl shift_down
xf3_down14 vdda vddl 0 f3_14t f3_14tl shift_down
xf3_down15 vdda vddl 0 f3_15t f3_15tl shift_down

.csparam tstop={tstop} tstep={tstep} span={span} window={window}

.control
save vrefp vrefn vcm
save f1_1ps f1_1ns f1_1t f1_2ps f1_2ns f1_2t f1_3ps f1_3ns f1_3t f1_4ps f1_4ns f1_4t
save f1_5ps f1_5ns f1_5t f1_6ps f1_6ns f1_6t f1_7ps f1_7ns f1_7t f2_1ps f2_1ns f2_1t
save f2_2ps f2_2ns f2_2t f2_3ps f2_3ns f2_3t f2_4ps f2_4ns f2_4t f2_5ps f2_5ns f2_5t
save f2_6ps f2_6ns f2_6t f2_7ps f2_7ns f2_7t f3_1ps f3_1ns f3_1t f3_2ps f3_2ns f3_2t
save f3_3ps f3_3ns f3_3t f3_4ps f3_4ns f3_4t f3_5ps f3_5ns f3_5t f3_6ps f3_6ns f3_6t
save f3_7ps f3_7ns f3_7t f3_8ps f3_8ns f3_8t f3_9ps f3_9ns f3_9t f3_10ps f3_10ns f3_10t
save f3_11ps f3_11ns f3_11t f3_12ps f3_12ns f3_12t f3_13ps f3_13ns f3_13t f3_14ps f3_14ns f3_14t
save f3_15ps f3_15ns f3_15t
tran $&tstep $&tstop
rusage time traniter tranpoints
echo "result span $&span"
echo "result window $&window"

* hand the waveforms to the script on a regular grid
linearize
set wr_singlescale
set wr_vecnames
wrdata flash_bisect.txt vrefp vrefn vcm
+ f1_1ps f1_1ns f1_1t f1_2ps f1_2ns f1_2t f1_3ps f1_3ns f1_3t f1_4ps f1_4ns f1_4t
+ f1_5ps f1_5ns f1_5t f1_6ps f1_6ns f1_6t f1_7ps f1_7ns f1_7t f2_1ps f2_1ns f2_1t
+ f2_2ps f2_2ns f2_2t f2_3ps f2_3ns f2_3t f2_4ps f2_4ns f2_4t f2_5ps f2_5ns f2_5t
+ f2_6ps f2_6ns f2_6t f2_7ps f2_7ns f2_7t f3_1ps f3_1ns f3_1t f3_2ps f3_2ns f3_2t
+ f3_3ps f3_3ns f3_3t f3_4ps f3_4ns f3_4t f3_5ps f3_5ns f3_5t f3_6ps f3_6ns f3_6t
+ f3_7ps f3_7ns f3_7t f3_8ps f3_8ns f3_8t f3_9ps f3_9ns f3_9t f3_10ps f3_10ns f3_10t
+ f3_11ps f3_11ns f3_11t f3_12ps f3_12ns f3_12t f3_13ps f3_13ns f3_13t f3_14ps f3_14ns f3_14t
+ f3_15ps f3_15ns f3_15t
.endc
.end
