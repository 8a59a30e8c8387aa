Shared amplifier with bias, CMFB and both MDACs held in each amplify phase
.include $ROOT/spice/flash3.spice
.include $ROOT/spice/flash4.spice

* solve with KLU, twice as fast as the default solver at this size; 1 Tohm from
* every node to ground, as in the whole-converter benches, for the switched nodes
* that float while their switches are off
* The direct Newton step of the operating point fails here every time, so each of
* the eight operating points goes straight to gmin stepping (noopiter).
.option klu rshunt=1e12 noopiter

.param tper = {100n*(1 + 3*lp)}
.param tstep = {8.1*tper}
.param tback = {9.1*tper}
.param tcm = {10*tper}
.param ncycles = 10
.param tend = {(10 + ncycles)*tper}

* supply the circuit and the references
Vdda vdda 0 {vdd}
Vss vss 0 0
Vcm_src vcm_src 0 1.5
Rcm vcm_src vcm 20
Ccm vcm 0 1n
Vrefp_src vrefp_src 0 2.1
Rrefp vrefp_src vrefp 20
Crefp vrefp 0 1n
Vrefn_src vrefn_src 0 0.9
Rrefn vrefn_src vrefn 20
Crefn vrefn 0 1n

* step the CMFB target by 100 mV late in the transient
Vtarget_src vtarget_src 0 pwl(0 1.5 {tcm} 1.5 {tcm + 1n} 1.6)
Rtarget vtarget_src vtarget 20
Ctarget vtarget 0 1n

* drive the range pin at the level shifter's output swing
Vlph lph_src 0 {lp*vdd}
Rlph lph_src lph 1k

* one ladder for the flashes of both copies, as in the converter
Xladder vss vrefp vrefn tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 ladder

* hold the input at VCM through 200 ohm a side
Vinp vinp_src 0 1.5
Rinp vinp_src vinp 200
Vinn vinn_src 0 1.5
Rinn vinn_src vinn 200

* decision levels, and one decision stepped for the slew test
* The step toggles t4 of the amplifying MDAC, which moves one unit between VREFN and
* VREFP and the output by 1.2 V differential. Its input switches are open in that phase.
Vhigh decide_high 0 {vdd}
Vlow decide_low 0 0
Vstep decide_step 0 pwl(0 0 {tstep} 0 {tstep + 0.5n} {vdd} {tback} {vdd} {tback + 0.5n} 0)

* ---- m1, MDAC1 amplifies (q2 high, pair 1, tail 100%) ----
Vdda_m1 vdda_m1 0 {vdd}
Xm1_bias vdda vss lph m1_btail m1_bstage2 m1_bcasc m1_bcmfb bias
Vm1_tail m1_btail m1_itail 0
Vm1_stage2 m1_istage2 m1_bstage2 0
Vm1_casc m1_bcasc m1_icasc 0
Vm1_cmfb m1_bcmfb m1_icmfb 0
Xm1_amp vdda_m1 vss m1_gp m1_gn m1_sn m1_sp m1_outp m1_outn m1_q1 m1_q2 m1_cmi m1_itail m1_istage2 m1_icasc amp
Xm1_cmfb vdda vss m1_outp m1_outn vtarget m1_cmo m1_cq1 m1_cq2 m1_icmfb cmfb

* MDAC1 amplifies onto pair 1, MDAC2 samples the outputs and resets pair 2
Xm1_mdac1 vdda vss vinp vinn m1_xp m1_xn m1_outp m1_outn
+ m1_t1_7 m1_t1_6 m1_t1_5 m1_t1_4 m1_t1_3 m1_t1_2 m1_t1_1 vrefp vrefn vcm m1_q1 m1_q1e m1_q2 mdac
Xm1_mdac2 vdda vss m1_outp m1_outn m1_sp m1_sn m1_outp m1_outn
+ m1_t2_7 m1_t2_6 m1_t2_5 m1_t2_4 m1_t2_3 m1_t2_2 m1_t2_1 vrefp vrefn vcm m1_q2 m1_q2e m1_q1 mdac

* next stage on the outputs: FLASH2 resets in q2, FLASH3 holds its decision
Xm1_flash2 vdda vss m1_outp m1_outn m1_q2 m1_d2_7 m1_d2_6 m1_d2_5 m1_d2_4 m1_d2_3 m1_d2_2 m1_d2_1
+ tap14 tap12 tap10 tap8 tap6 tap4 tap2 flash3
Xm1_flash3 vdda vss m1_outp m1_outn m1_q1 m1_d3_15 m1_d3_14 m1_d3_13 m1_d3_12 m1_d3_11 m1_d3_10
+ m1_d3_9 m1_d3_8 m1_d3_7 m1_d3_6 m1_d3_5 m1_d3_4 m1_d3_3 m1_d3_2 m1_d3_1
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8
+ tap7 tap6 tap5 tap4 tap3 tap2 tap1 flash4

* start FLASH3 with a decision held
* Its clock stays in the evaluate phase, where the operating point leaves each latch at
* its metastable point. One side of each latch is pulled to vss through 1 kohm until
* 1 ns into the transient, so that comparators 1 to 8 hold fired and 9 to 15 not.
Bm1_hold1 xm1_flash3.xcomp1.outl vss i = v(xm1_flash3.xcomp1.outl)*1m*(time < 1n)
Bm1_hold2 xm1_flash3.xcomp2.outl vss i = v(xm1_flash3.xcomp2.outl)*1m*(time < 1n)
Bm1_hold3 xm1_flash3.xcomp3.outl vss i = v(xm1_flash3.xcomp3.outl)*1m*(time < 1n)
Bm1_hold4 xm1_flash3.xcomp4.outl vss i = v(xm1_flash3.xcomp4.outl)*1m*(time < 1n)
Bm1_hold5 xm1_flash3.xcomp5.outl vss i = v(xm1_flash3.xcomp5.outl)*1m*(time < 1n)
Bm1_hold6 xm1_flash3.xcomp6.outl vss i = v(xm1_flash3.xcomp6.outl)*1m*(time < 1n)
Bm1_hold7 xm1_flash3.xcomp7.outl vss i = v(xm1_flash3.xcomp7.outl)*1m*(time < 1n)
Bm1_hold8 xm1_flash3.xcomp8.outl vss i = v(xm1_flash3.xcomp8.outl)*1m*(time < 1n)
Bm1_hold9 xm1_flash3.xcomp9.outr vss i = v(xm1_flash3.xcomp9.outr)*1m*(time < 1n)
Bm1_hold10 xm1_flash3.xcomp10.outr vss i = v(xm1_flash3.xcomp10.outr)*1m*(time < 1n)
Bm1_hold11 xm1_flash3.xcomp11.outr vss i = v(xm1_flash3.xcomp11.outr)*1m*(time < 1n)
Bm1_hold12 xm1_flash3.xcomp12.outr vss i = v(xm1_flash3.xcomp12.outr)*1m*(time < 1n)
Bm1_hold13 xm1_flash3.xcomp13.outr vss i = v(xm1_flash3.xcomp13.outr)*1m*(time < 1n)
Bm1_hold14 xm1_flash3.xcomp14.outr vss i = v(xm1_flash3.xcomp14.outr)*1m*(time < 1n)
Bm1_hold15 xm1_flash3.xcomp15.outr vss i = v(xm1_flash3.xcomp15.outr)*1m*(time < 1n)

* settle the output latches of FLASH2, which resets in this phase
* The operating point leaves the NOR latch behind each reset comparator at its
* metastable point, and the clocked run stopped when those latches resolved together
* at a CMFB edge. One side of each is pulled to vss through 1 kohm until 1 ns, so
* that comparators 1 to 4 hold fired and 5 to 7 not.
Bm1_latch1 xm1_flash2.xcomp1.lqb vss i = v(xm1_flash2.xcomp1.lqb)*1m*(time < 1n)
Bm1_latch2 xm1_flash2.xcomp2.lqb vss i = v(xm1_flash2.xcomp2.lqb)*1m*(time < 1n)
Bm1_latch3 xm1_flash2.xcomp3.lqb vss i = v(xm1_flash2.xcomp3.lqb)*1m*(time < 1n)
Bm1_latch4 xm1_flash2.xcomp4.lqb vss i = v(xm1_flash2.xcomp4.lqb)*1m*(time < 1n)
Bm1_latch5 xm1_flash2.xcomp5.lq vss i = v(xm1_flash2.xcomp5.lq)*1m*(time < 1n)
Bm1_latch6 xm1_flash2.xcomp6.lq vss i = v(xm1_flash2.xcomp6.lq)*1m*(time < 1n)
Bm1_latch7 xm1_flash2.xcomp7.lq vss i = v(xm1_flash2.xcomp7.lq)*1m*(time < 1n)

* estimated wire loads as in gavra_core
Cw_m1_outp m1_outp vss 40f
Cw_m1_outn m1_outn vss 40f

* hold the phases of m1, run the CMFB clocks
Vm1_q1 m1_q1s 0 0
Rm1_q1 m1_q1s m1_q1 50
Vm1_q1e m1_q1es 0 0
Rm1_q1e m1_q1es m1_q1e 50
Vm1_q2 m1_q2s 0 {vdd}
Rm1_q2 m1_q2s m1_q2 50
Vm1_q2e m1_q2es 0 {vdd}
Rm1_q2e m1_q2es m1_q2e 50
Vm1_cq1 m1_cq1s 0 pulse(0 {vdd} {tper/2} 0.5n 0.5n {tper/2 - 3n} {tper})
Rm1_cq1 m1_cq1s m1_cq1 50
Vm1_cq2 m1_cq2s 0 pulse({vdd} 0 {tper/2 - 2.5n} 0.5n 0.5n {tper/2 + 2n} {tper})
Rm1_cq2 m1_cq2s m1_cq2 50

* hold MDAC1 at d = 3 with t4 stepped, MDAC2 at d = 3
Rm1_t1_7 decide_low m1_t1_7 1k
Rm1_t1_6 decide_low m1_t1_6 1k
Rm1_t1_5 decide_low m1_t1_5 1k
Rm1_t1_4 decide_step m1_t1_4 1k
Rm1_t1_3 decide_high m1_t1_3 1k
Rm1_t1_2 decide_high m1_t1_2 1k
Rm1_t1_1 decide_high m1_t1_1 1k
Rm1_t2_7 decide_low m1_t2_7 1k
Rm1_t2_6 decide_low m1_t2_6 1k
Rm1_t2_5 decide_low m1_t2_5 1k
Rm1_t2_4 decide_low m1_t2_4 1k
Rm1_t2_3 decide_high m1_t2_3 1k
Rm1_t2_2 decide_high m1_t2_2 1k
Rm1_t2_1 decide_high m1_t2_1 1k

* add the feedback capacitor DC paths
* 1 Gohm across each Cf (xp to fp, which the amplify TG ties to outp), with the output
* common-mode error in series so that the pair sees VCM at DC. A plain 1 Gohm lets the
* operating point settle with the outputs low, the tail starved and o1 at vdda (ss_cold).
Bm1_cfp m1_xp m1_outp i = (v(m1_xp) - v(m1_outp) + (v(m1_outp) + v(m1_outn))/2 - v(vcm))*1n
Bm1_cfn m1_xn m1_outn i = (v(m1_xn) - v(m1_outn) + (v(m1_outp) + v(m1_outn))/2 - v(vcm))*1n

* probe the pair 1 gates differentially
Vm1_probep m1_xp m1_gn dc 0 ac 0
Vm1_proben m1_xn m1_gp dc 0 ac 0 180
Im1_probep 0 m1_gn dc 0 ac 0
Im1_proben 0 m1_gp dc 0 ac 0 180

* probe the output loop at the sink gates
Vm1_probecm m1_cmo m1_cmi dc 0 ac 0
Im1_probecm 0 m1_cmi dc 0 ac 0

* probe the first-stage loop across Rprobe
* A floating current i across Rprobe is a series voltage of i x Rprobe.
Im1_probelv xm1_amp.cy xm1_amp.vgl dc 0 ac 0
Im1_probeli 0 xm1_amp.cy dc 0 ac 0

* The control node drives only gates, so a plain 1 Gohm across each sense capacitor
* would pull the outputs to the control voltage. Each path is 1 Gohm in series with
* VCM minus the replica voltage instead, and opens 1 ns into the transient.
Bm1_sensep m1_outp m1_cmo i = (v(m1_outp) - v(m1_cmo) - v(vtarget) + v(m1_icmfb))*1n*(time < 1n)
Bm1_sensen m1_outn m1_cmo i = (v(m1_outn) - v(m1_cmo) - v(vtarget) + v(m1_icmfb))*1n*(time < 1n)

* copy the first-stage stack onto replicas, pair 1, from the cell's own node voltages
* Each replica has the size of its device in xschem/amp.sch, and only ports and
* labelled inner nets are copied, so the margins can be read from an extracted amp.
Em1_copy_vdd m1_copy_vdd 0 vdda_m1 0 1
Em1_copy_itail m1_copy_itail 0 m1_itail 0 1
Em1_copy_gp m1_copy_gp 0 m1_gp 0 1
Em1_copy_gn m1_copy_gn 0 m1_gn 0 1
Em1_copy_tail m1_copy_tail 0 xm1_amp.tail 0 1
Em1_copy_src m1_copy_src 0 xm1_amp.src1 0 1
Em1_copy_dp m1_copy_dp 0 xm1_amp.dp 0 1
Em1_copy_dn m1_copy_dn 0 xm1_amp.dn 0 1
Em1_copy_o1p m1_copy_o1p 0 xm1_amp.o1p 0 1
Em1_copy_o1n m1_copy_o1n 0 xm1_amp.o1n 0 1
Em1_copy_lp m1_copy_lp 0 xm1_amp.lp 0 1
Em1_copy_ln m1_copy_ln 0 xm1_amp.ln 0 1
Em1_copy_vcn m1_copy_vcn 0 xm1_amp.vcn 0 1
Em1_copy_vcp m1_copy_vcp 0 xm1_amp.vcp 0 1
Em1_copy_vgl m1_copy_vgl 0 xm1_amp.vgl 0 1
Xm1_sat_tail m1_copy_tail m1_copy_itail 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
Xm1_sat_pair_p m1_copy_dp m1_copy_gp m1_copy_src 0 sg13_hv_nmos w=60u l=0.6u ng=6 m=1
Xm1_sat_pair_n m1_copy_dn m1_copy_gn m1_copy_src 0 sg13_hv_nmos w=60u l=0.6u ng=6 m=1
Xm1_sat_ncasc_p m1_copy_o1p m1_copy_vcn m1_copy_dp 0 sg13_hv_nmos w=24u l=0.45u ng=4 m=1
Xm1_sat_ncasc_n m1_copy_o1n m1_copy_vcn m1_copy_dn 0 sg13_hv_nmos w=24u l=0.45u ng=4 m=1
Xm1_sat_pcasc_p m1_copy_o1p m1_copy_vcp m1_copy_lp m1_copy_vdd sg13_hv_pmos w=60u l=0.45u ng=6 m=1
Xm1_sat_pcasc_n m1_copy_o1n m1_copy_vcp m1_copy_ln m1_copy_vdd sg13_hv_pmos w=60u l=0.45u ng=6 m=1
Xm1_sat_load_p m1_copy_lp m1_copy_vgl m1_copy_vdd m1_copy_vdd sg13_hv_pmos w=27.2u l=0.5u ng=17 m=1
Xm1_sat_load_n m1_copy_ln m1_copy_vgl m1_copy_vdd m1_copy_vdd sg13_hv_pmos w=27.2u l=0.5u ng=17 m=1

* ---- m2, MDAC2 amplifies (q1 high, pair 2, tail 85%) ----
Vdda_m2 vdda_m2 0 {vdd}
Xm2_bias vdda vss lph m2_btail m2_bstage2 m2_bcasc m2_bcmfb bias
Vm2_tail m2_btail m2_itail 0
Vm2_stage2 m2_istage2 m2_bstage2 0
Vm2_casc m2_bcasc m2_icasc 0
Vm2_cmfb m2_bcmfb m2_icmfb 0
Xm2_amp vdda_m2 vss m2_sn m2_sp m2_gp m2_gn m2_outp m2_outn m2_q1 m2_q2 m2_cmi m2_itail m2_istage2 m2_icasc amp
Xm2_cmfb vdda vss m2_outp m2_outn vtarget m2_cmo m2_cq1 m2_cq2 m2_icmfb cmfb

* MDAC2 amplifies onto pair 2, MDAC1 samples the input and resets pair 1
Xm2_mdac1 vdda vss vinp vinn m2_sp m2_sn m2_outp m2_outn
+ m2_t1_7 m2_t1_6 m2_t1_5 m2_t1_4 m2_t1_3 m2_t1_2 m2_t1_1 vrefp vrefn vcm m2_q1 m2_q1e m2_q2 mdac
Xm2_mdac2 vdda vss m2_outp m2_outn m2_xp m2_xn m2_outp m2_outn
+ m2_t2_7 m2_t2_6 m2_t2_5 m2_t2_4 m2_t2_3 m2_t2_2 m2_t2_1 vrefp vrefn vcm m2_q2 m2_q2e m2_q1 mdac

* next stage on the outputs: FLASH3 resets in q1, FLASH2 holds its decision
Xm2_flash2 vdda vss m2_outp m2_outn m2_q2 m2_d2_7 m2_d2_6 m2_d2_5 m2_d2_4 m2_d2_3 m2_d2_2 m2_d2_1
+ tap14 tap12 tap10 tap8 tap6 tap4 tap2 flash3
Xm2_flash3 vdda vss m2_outp m2_outn m2_q1 m2_d3_15 m2_d3_14 m2_d3_13 m2_d3_12 m2_d3_11 m2_d3_10
+ m2_d3_9 m2_d3_8 m2_d3_7 m2_d3_6 m2_d3_5 m2_d3_4 m2_d3_3 m2_d3_2 m2_d3_1
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8
+ tap7 tap6 tap5 tap4 tap3 tap2 tap1 flash4

* start FLASH2 with a decision held, comparators 1 to 4 fired, as FLASH3 in m1
Bm2_hold1 xm2_flash2.xcomp1.outl vss i = v(xm2_flash2.xcomp1.outl)*1m*(time < 1n)
Bm2_hold2 xm2_flash2.xcomp2.outl vss i = v(xm2_flash2.xcomp2.outl)*1m*(time < 1n)
Bm2_hold3 xm2_flash2.xcomp3.outl vss i = v(xm2_flash2.xcomp3.outl)*1m*(time < 1n)
Bm2_hold4 xm2_flash2.xcomp4.outl vss i = v(xm2_flash2.xcomp4.outl)*1m*(time < 1n)
Bm2_hold5 xm2_flash2.xcomp5.outr vss i = v(xm2_flash2.xcomp5.outr)*1m*(time < 1n)
Bm2_hold6 xm2_flash2.xcomp6.outr vss i = v(xm2_flash2.xcomp6.outr)*1m*(time < 1n)
Bm2_hold7 xm2_flash2.xcomp7.outr vss i = v(xm2_flash2.xcomp7.outr)*1m*(time < 1n)

* settle the output latches of FLASH3, which resets in this phase, as FLASH2 in m1
Bm2_latch1 xm2_flash3.xcomp1.lqb vss i = v(xm2_flash3.xcomp1.lqb)*1m*(time < 1n)
Bm2_latch2 xm2_flash3.xcomp2.lqb vss i = v(xm2_flash3.xcomp2.lqb)*1m*(time < 1n)
Bm2_latch3 xm2_flash3.xcomp3.lqb vss i = v(xm2_flash3.xcomp3.lqb)*1m*(time < 1n)
Bm2_latch4 xm2_flash3.xcomp4.lqb vss i = v(xm2_flash3.xcomp4.lqb)*1m*(time < 1n)
Bm2_latch5 xm2_flash3.xcomp5.lqb vss i = v(xm2_flash3.xcomp5.lqb)*1m*(time < 1n)
Bm2_latch6 xm2_flash3.xcomp6.lqb vss i = v(xm2_flash3.xcomp6.lqb)*1m*(time < 1n)
Bm2_latch7 xm2_flash3.xcomp7.lqb vss i = v(xm2_flash3.xcomp7.lqb)*1m*(time < 1n)
Bm2_latch8 xm2_flash3.xcomp8.lqb vss i = v(xm2_flash3.xcomp8.lqb)*1m*(time < 1n)
Bm2_latch9 xm2_flash3.xcomp9.lq vss i = v(xm2_flash3.xcomp9.lq)*1m*(time < 1n)
Bm2_latch10 xm2_flash3.xcomp10.lq vss i = v(xm2_flash3.xcomp10.lq)*1m*(time < 1n)
Bm2_latch11 xm2_flash3.xcomp11.lq vss i = v(xm2_flash3.xcomp11.lq)*1m*(time < 1n)
Bm2_latch12 xm2_flash3.xcomp12.lq vss i = v(xm2_flash3.xcomp12.lq)*1m*(time < 1n)
Bm2_latch13 xm2_flash3.xcomp13.lq vss i = v(xm2_flash3.xcomp13.lq)*1m*(time < 1n)
Bm2_latch14 xm2_flash3.xcomp14.lq vss i = v(xm2_flash3.xcomp14.lq)*1m*(time < 1n)
Bm2_latch15 xm2_flash3.xcomp15.lq vss i = v(xm2_flash3.xcomp15.lq)*1m*(time < 1n)

* estimated wire loads as in gavra_core
Cw_m2_outp m2_outp vss 40f
Cw_m2_outn m2_outn vss 40f

* hold the phases of m2, run the CMFB clocks
Vm2_q1 m2_q1s 0 {vdd}
Rm2_q1 m2_q1s m2_q1 50
Vm2_q1e m2_q1es 0 {vdd}
Rm2_q1e m2_q1es m2_q1e 50
Vm2_q2 m2_q2s 0 0
Rm2_q2 m2_q2s m2_q2 50
Vm2_q2e m2_q2es 0 0
Rm2_q2e m2_q2es m2_q2e 50
Vm2_cq1 m2_cq1s 0 pulse({vdd} 0 {tper/2 - 2.5n} 0.5n 0.5n {tper/2 + 2n} {tper})
Rm2_cq1 m2_cq1s m2_cq1 50
Vm2_cq2 m2_cq2s 0 pulse(0 {vdd} {tper/2} 0.5n 0.5n {tper/2 - 3n} {tper})
Rm2_cq2 m2_cq2s m2_cq2 50

* hold MDAC2 at d = 3 with t4 stepped, MDAC1 at d = 3
Rm2_t2_7 decide_low m2_t2_7 1k
Rm2_t2_6 decide_low m2_t2_6 1k
Rm2_t2_5 decide_low m2_t2_5 1k
Rm2_t2_4 decide_step m2_t2_4 1k
Rm2_t2_3 decide_high m2_t2_3 1k
Rm2_t2_2 decide_high m2_t2_2 1k
Rm2_t2_1 decide_high m2_t2_1 1k
Rm2_t1_7 decide_low m2_t1_7 1k
Rm2_t1_6 decide_low m2_t1_6 1k
Rm2_t1_5 decide_low m2_t1_5 1k
Rm2_t1_4 decide_low m2_t1_4 1k
Rm2_t1_3 decide_high m2_t1_3 1k
Rm2_t1_2 decide_high m2_t1_2 1k
Rm2_t1_1 decide_high m2_t1_1 1k

* add the DC paths, as in m1
Bm2_cfp m2_xp m2_outp i = (v(m2_xp) - v(m2_outp) + (v(m2_outp) + v(m2_outn))/2 - v(vcm))*1n
Bm2_cfn m2_xn m2_outn i = (v(m2_xn) - v(m2_outn) + (v(m2_outp) + v(m2_outn))/2 - v(vcm))*1n
Bm2_sensep m2_outp m2_cmo i = (v(m2_outp) - v(m2_cmo) - v(vtarget) + v(m2_icmfb))*1n*(time < 1n)
Bm2_sensen m2_outn m2_cmo i = (v(m2_outn) - v(m2_cmo) - v(vtarget) + v(m2_icmfb))*1n*(time < 1n)

* probe the three loops
Vm2_probep m2_xp m2_gn dc 0 ac 0
Vm2_proben m2_xn m2_gp dc 0 ac 0 180
Im2_probep 0 m2_gn dc 0 ac 0
Im2_proben 0 m2_gp dc 0 ac 0 180
Vm2_probecm m2_cmo m2_cmi dc 0 ac 0
Im2_probecm 0 m2_cmi dc 0 ac 0
Im2_probelv xm2_amp.cy xm2_amp.vgl dc 0 ac 0
Im2_probeli 0 xm2_amp.cy dc 0 ac 0

* copy the first-stage stack onto replicas, pair 2, from the cell's own node voltages
Em2_copy_vdd m2_copy_vdd 0 vdda_m2 0 1
Em2_copy_itail m2_copy_itail 0 m2_itail 0 1
Em2_copy_gp m2_copy_gp 0 m2_gp 0 1
Em2_copy_gn m2_copy_gn 0 m2_gn 0 1
Em2_copy_tail m2_copy_tail 0 xm2_amp.tail 0 1
Em2_copy_src m2_copy_src 0 xm2_amp.src2 0 1
Em2_copy_dp m2_copy_dp 0 xm2_amp.dp 0 1
Em2_copy_dn m2_copy_dn 0 xm2_amp.dn 0 1
Em2_copy_o1p m2_copy_o1p 0 xm2_amp.o1p 0 1
Em2_copy_o1n m2_copy_o1n 0 xm2_amp.o1n 0 1
Em2_copy_lp m2_copy_lp 0 xm2_amp.lp 0 1
Em2_copy_ln m2_copy_ln 0 xm2_amp.ln 0 1
Em2_copy_vcn m2_copy_vcn 0 xm2_amp.vcn 0 1
Em2_copy_vcp m2_copy_vcp 0 xm2_amp.vcp 0 1
Em2_copy_vgl m2_copy_vgl 0 xm2_amp.vgl 0 1
Xm2_sat_tail m2_copy_tail m2_copy_itail 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
Xm2_sat_pair_p m2_copy_dp m2_copy_gp m2_copy_src 0 sg13_hv_nmos w=60u l=0.6u ng=6 m=1
Xm2_sat_pair_n m2_copy_dn m2_copy_gn m2_copy_src 0 sg13_hv_nmos w=60u l=0.6u ng=6 m=1
Xm2_sat_ncasc_p m2_copy_o1p m2_copy_vcn m2_copy_dp 0 sg13_hv_nmos w=24u l=0.45u ng=4 m=1
Xm2_sat_ncasc_n m2_copy_o1n m2_copy_vcn m2_copy_dn 0 sg13_hv_nmos w=24u l=0.45u ng=4 m=1
Xm2_sat_pcasc_p m2_copy_o1p m2_copy_vcp m2_copy_lp m2_copy_vdd sg13_hv_pmos w=60u l=0.45u ng=6 m=1
Xm2_sat_pcasc_n m2_copy_o1n m2_copy_vcp m2_copy_ln m2_copy_vdd sg13_hv_pmos w=60u l=0.45u ng=6 m=1
Xm2_sat_load_p m2_copy_lp m2_copy_vgl m2_copy_vdd m2_copy_vdd sg13_hv_pmos w=27.2u l=0.5u ng=17 m=1
Xm2_sat_load_n m2_copy_ln m2_copy_vgl m2_copy_vdd m2_copy_vdd sg13_hv_pmos w=27.2u l=0.5u ng=17 m=1

* copy Rprobe to read its value at this corner
Xrprobe rprobe 0 vss rppd w=2e-6 l=1.4e-6 m=1 b=0
Vrprobe rprobe 0 dc 0 ac 1

.csparam range = {lp}
.csparam tper = {tper}
.csparam tstep = {tstep}
.csparam tback = {tback}
.csparam tend = {tend}
.csparam tmax = {tper/20}
.csparam ncycles = {ncycles}
.csparam vdd = {vdd}

.control
echo "range lp $&range, clock period $&tper s"

* keep only the probed nodes and currents
save vtarget m1_outp m1_outn m1_gp m1_gn m1_xp m1_xn m1_cmo m1_cmi xm1_amp.cy xm1_amp.vgl
save m2_outp m2_outn m2_gp m2_gn m2_xp m2_xn m2_cmo m2_cmi xm2_amp.cy xm2_amp.vgl
save i(vdda_m1) i(vm1_tail) i(vm1_stage2) i(vm1_casc) i(vm1_cmfb) i(vm1_probep) i(vm1_proben) i(vm1_probecm)
save i(vdda_m2) i(vm2_tail) i(vm2_stage2) i(vm2_casc) i(vm2_cmfb) i(vm2_probep) i(vm2_proben) i(vm2_probecm)
save i(vrprobe)
foreach c m1 m2
  foreach n vdd tail src dp dn o1p o1n lp ln
    save {$c}_copy_{$n}
  end
end

* find the operating point with the bench DC paths
op
foreach c m1 m2
  echo "$c operating point"
  let vocm_op_mv = 1000*((v({$c}_outp) + v({$c}_outn))/2 - v(vtarget))
  let ctrl_op_mv = 1000*v({$c}_cmo)
  let idd_op_ua = -1e6*i(vdda_{$c})
  print vocm_op_mv ctrl_op_mv idd_op_ua
  let itail_ua = 1e6*i(v{$c}_tail)
  let istage2_ua = 1e6*i(v{$c}_stage2)
  let icasc_ua = 1e6*i(v{$c}_casc)
  let icmfb_ua = 1e6*i(v{$c}_cmfb)
  print itail_ua istage2_ua icasc_ua icmfb_ua
  let ok_{$c} = abs(vocm_op_mv) lt 50
end

* read the saturation margins of the first-stage stack from the replicas
let smallest_mv = 1e6
set smallest_at = none
foreach c m1 m2
  let vds_tail = v({$c}_copy_tail)
  let vds_select = v({$c}_copy_src) - v({$c}_copy_tail)
  let vds_pair_p = v({$c}_copy_dp) - v({$c}_copy_src)
  let vds_pair_n = v({$c}_copy_dn) - v({$c}_copy_src)
  let vds_ncasc_p = v({$c}_copy_o1p) - v({$c}_copy_dp)
  let vds_ncasc_n = v({$c}_copy_o1n) - v({$c}_copy_dn)
  let vds_pcasc_p = v({$c}_copy_lp) - v({$c}_copy_o1p)
  let vds_pcasc_n = v({$c}_copy_ln) - v({$c}_copy_o1n)
  let vds_load_p = v({$c}_copy_vdd) - v({$c}_copy_lp)
  let vds_load_n = v({$c}_copy_vdd) - v({$c}_copy_ln)
  foreach dev tail pair_p pair_n ncasc_p ncasc_n
    let vdsat_{$dev} = @n.x{$c}_sat_{$dev}.nsg13_hv_nmos[vdss]
  end
  foreach dev pcasc_p pcasc_n load_p load_n
    let vdsat_{$dev} = @n.x{$c}_sat_{$dev}.nsg13_hv_pmos[vdss]
  end
  let vds_mv = 1000*vds_select
  echo "$c select switch, in triode by design: Vds $&vds_mv mV"
  foreach dev tail pair_p pair_n ncasc_p ncasc_n pcasc_p pcasc_n load_p load_n
    let vds_mv = 1000*vds_{$dev}
    let vdsat_mv = 1000*vdsat_{$dev}
    let margin_mv = vds_mv - vdsat_mv
    echo "$c $dev: Vds $&vds_mv mV, Vdsat $&vdsat_mv mV, margin $&margin_mv mV"
    if margin_mv lt smallest_mv
      let smallest_mv = margin_mv
      set smallest_at = "$c $dev"
    end
  end
end
let sat_margin_mv = smallest_mv
print sat_margin_mv
echo "smallest saturation margin: $smallest_at"

* inject into the differential loop, voltage then current
foreach c m1 m2
  alter @v{$c}_probep[acmag] = 0.5
  alter @v{$c}_proben[acmag] = 0.5
end
ac dec 20 1 10g
foreach c m1 m2
  alter @v{$c}_probep[acmag] = 0
  alter @v{$c}_proben[acmag] = 0
  alter @i{$c}_probep[acmag] = 0.5
  alter @i{$c}_proben[acmag] = 0.5
end
ac dec 20 1 10g

* inject into the output loop
foreach c m1 m2
  alter @i{$c}_probep[acmag] = 0
  alter @i{$c}_proben[acmag] = 0
  alter @v{$c}_probecm[acmag] = 1
end
ac dec 20 1 10g
foreach c m1 m2
  alter @v{$c}_probecm[acmag] = 0
  alter @i{$c}_probecm[acmag] = 1
end
ac dec 20 1 10g

* inject into the first-stage loop
foreach c m1 m2
  alter @i{$c}_probecm[acmag] = 0
  alter @i{$c}_probelv[acmag] = 1
end
ac dec 20 1 10g
foreach c m1 m2
  alter @i{$c}_probelv[acmag] = 0
  alter @i{$c}_probeli[acmag] = 1
end
ac dec 20 1 10g

* combine the two injections into each loop gain
let rprobe = -1/real(ac6.i(vrprobe)[0])
foreach c m1 m2
  let ta_{$c} = (ac1.v({$c}_outp) - ac1.v({$c}_outn))/(ac1.v({$c}_gp) - ac1.v({$c}_gn))
  let tv = -(ac1.v({$c}_xp) - ac1.v({$c}_xn))/(ac1.v({$c}_gn) - ac1.v({$c}_gp))
  let iv = ac2.i(v{$c}_probep) - ac2.i(v{$c}_proben)
  let ti = -iv/(1 + iv)
  let tdm_{$c} = (tv*ti - 1)/(tv + ti + 2)
  let tv = -ac3.v({$c}_cmo)/ac3.v({$c}_cmi)
  let iv = ac4.i(v{$c}_probecm)
  let ti = -iv/(1 + iv)
  let tsc_{$c} = (tv*ti - 1)/(tv + ti + 2)
  let tv = -ac5.v(x{$c}_amp.cy)/(ac5.v(x{$c}_amp.cy) + rprobe)
  let ib = (ac6.v(x{$c}_amp.cy) - ac6.v(x{$c}_amp.vgl))/rprobe
  let ti = (1 - ib)/ib
  let tll_{$c} = (tv*ti - 1)/(tv + ti + 2)
end

* find the crossover and phase margin of each loop
* With the first-stage loop open, the pair's common mode follows the outputs through Cf
* and closes a positive loop through o1, so that return ratio is negative below about
* 1 MHz. Its margin is read at the crossover, wrapped into -180 to 180 deg.
let f = real(frequency)
let n = length(f)
foreach c m1 m2
  let ok = op1.ok_{$c}
  if ok > 0
    foreach l a dm sc ll
      let t = t{$l}_{$c}
      let tm = mag(t)
      let ph = cph(t)*180/pi
      let k = 1
      while k lt n - 1
        if tm[k] lt 1
          break
        end
        let k = k + 1
      end
      let x = ln(tm[k - 1])/(ln(tm[k - 1]) - ln(tm[k]))
      let fc_{$l} = f[k - 1]*(f[k]/f[k - 1])^x/1e6
      let pm = 180 + ph[k - 1] + x*(ph[k] - ph[k - 1])
      let pm_{$l} = pm - 360*floor((pm + 180)/360)
    end
    echo "$c amplifier and differential loop"
    let gain_db = db(ta_{$c}[0])
    let ugf_mhz = fc_a
    let loop_ugf_mhz = fc_dm
    let pm_deg = pm_dm
    print gain_db ugf_mhz loop_ugf_mhz pm_deg
    echo "$c output loop through the sinks"
    let cm_ugf_mhz = fc_sc
    let cm_pm_deg = pm_sc
    print cm_ugf_mhz cm_pm_deg
    echo "$c first-stage loop"
    let local_ugf_mhz = fc_ll
    let cm_pm_deg = pm_ll
    print local_ugf_mhz cm_pm_deg
  else
    echo "$c: output common mode more than 50 mV from VCM, no gain or phase read"
  end
end

* run the clocked transient: settling, a differential step, a common-mode step
* With the default absolute tolerances and no rshunt, the lp = 1 runs at tt and
* ff_hot stopped on a 2.5e-20 s step at an edge, on the 1 nF VCM node. reltol
* 1e-3 in place of the kit header's 1e-4 takes a sixth off the run; at tt it moved
* the common-mode figures by under 1 mV and the slew rate by 2% (converter
* run-time note), and no row reads the transient.
option reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13
tran 0.1n $&tend 0 $&tmax
let t1 = tstep - tper
let t2 = tstep
let t3 = tend - tper
foreach c m1 m2
  echo "$c clocked, one period before the step"
  let ocm = (v({$c}_outp) + v({$c}_outn))/2
  let ctrl = v({$c}_cmo)
  let idd = -i(vdda_{$c})
  meas tran ocm_clk_{$c} avg ocm from=$&t1 to=$&t2
  meas tran ctrl_clk_{$c} avg ctrl from=$&t1 to=$&t2
  meas tran idd_clk_{$c} avg idd from=$&t1 to=$&t2
  let vocm_clk_mv = 1000*(ocm_clk_{$c} - 1.5)
  let ctrl_clk_mv = 1000*ctrl_clk_{$c}
  let idd_clk_ua = 1e6*idd_clk_{$c}
  let amp_power_mw = 1e3*vdd*idd_clk_{$c}
  print vocm_clk_mv ctrl_clk_mv idd_clk_ua amp_power_mw

  echo "$c differential step of 1.2 V from one DAC unit, slower edge"
  let vd = v({$c}_outp) - v({$c}_outn)
  let dvd = deriv(vd)
  let wfall = (time gt tstep) and (time lt tstep + tper/2)
  let wrise = (time gt tback) and (time lt tback + tper/2)
  let sr_fall = vecmax(-dvd*wfall)
  let sr_rise = vecmax(dvd*wrise)
  let slew_vpus = 1e-6*sr_fall
  if sr_rise lt sr_fall
    let slew_vpus = 1e-6*sr_rise
  end
  print slew_vpus

  echo "$c CMFB target stepped by 100 mV, error averaged over the last of $&ncycles cycles"
  meas tran ocm_end_{$c} avg ocm from=$&t3 to=$&tend
  let cm_step_error_mv = 1000*(ocm_end_{$c} - 1.6)
  print cm_step_error_mv
end
.endc

.end
