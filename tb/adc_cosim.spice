* Gavra correction logic in d_cosim, for the comparison with its replay

.param cosim=1

* 1 Tohm from every node, in this comparison deck alone
* Without it the co-simulated tt run of commit 06b3984 stopped on "timestep too
* small" at 9.15 us inside d_cosim (cause unrecorded), after 80 codes that equal
* the replay's; with it the same run went through. One run each way, so the
* shunt may only have moved the stop (converter bench rshunt note).
.option rshunt=1e12

* bridges into the logic at the replay's threshold
* One threshold for both levels: an unknown state between them would give the
* logic two clock edges for one.
abridge_in [rst_n clkl t3l15 t3l14 t3l13 t3l12 t3l11 t3l10 t3l9 t3l8 t3l7 t3l6 t3l5 t3l4 t3l3 t3l2 t3l1 t2l7 t2l6 t2l5 t2l4 t2l3 t2l2 t2l1 t1l7 t1l6 t1l5 t1l4 t1l3 t1l2 t1l1]
+ [d_rst_n d_clkl d_t3l15 d_t3l14 d_t3l13 d_t3l12 d_t3l11 d_t3l10 d_t3l9 d_t3l8 d_t3l7 d_t3l6 d_t3l5 d_t3l4 d_t3l3 d_t3l2 d_t3l1 d_t2l7 d_t2l6 d_t2l5 d_t2l4 d_t2l3 d_t2l2 d_t2l1 d_t1l7 d_t1l6 d_t1l5 d_t1l4 d_t1l3 d_t1l2 d_t1l1] to_logic
.model to_logic adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p

* correction logic in Icarus
acorrect [d_rst_n d_clkl d_t3l15 d_t3l14 d_t3l13 d_t3l12 d_t3l11 d_t3l10 d_t3l9 d_t3l8 d_t3l7 d_t3l6 d_t3l5 d_t3l4 d_t3l3 d_t3l2 d_t3l1 d_t2l7 d_t2l6 d_t2l5 d_t2l4 d_t2l3 d_t2l2 d_t2l1 d_t1l7 d_t1l6 d_t1l5 d_t1l4 d_t1l3 d_t1l2 d_t1l1] [d7 d6 d5 d4 d3 d2 d1 d0] correct
* The output delay of 20 ns is longer than the largest time step (16 ns at most),
* so d_cosim always hands a new code straight on and never cuts back a step that
* Icarus has already passed: with 10 ps, the 2.5 MS/s run stopped on a time
* reversal at ss_cold and on a 5e-21 s step at tt. The code is read half a
* period after the clock edge, so the delay moves no code that is read.
.model correct d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/gavra_correct.vvp"] delay=20n

* code as one node
* 1 ns edges: the code nodes drive nothing, so fast edges only add time steps
abridge_out [d7 d6 d5 d4 d3 d2 d1 d0] [b7 b6 b5 b4 b3 b2 b1 b0] to_code
.model to_code dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
Bcode code 0 v=128*v(b7) + 64*v(b6) + 32*v(b5) + 16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + 1*v(b0)
