Shared amplifier gain, loop crossover and slew in both amplify phases
.include $ROOT/spice/flash3.spice
.include $ROOT/spice/flash4.spice

* solve with KLU, 1 Tohm from every node to ground, tolerances as in the amp bench
* The direct Newton step of the operating point fails here every time, so each
* operating point goes straight to gmin stepping (noopiter).
.option klu rshunt=1e12 noopiter abstol=1e-10 vntol=1e-5 chgtol=1e-13

* slew step timing, stretched with the clock period at lp = 1
.param tstep = 2n
.param tback = {tstep + 30n*(1 + 3*lp)}
.param tend = {tback + 30n*(1 + 3*lp)}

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

* CMFB target at VCM
Vtarget_src vtarget_src 0 1.5
Rtarget vtarget_src vtarget 20
Ctarget vtarget 0 1n

* range pin at its level shifter's output, low at 10 MS/s, at vdda at 2.5 MS/s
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

* hold the phases of m1 and the CMFB clocks
Vm1_q1 m1_q1s 0 0
Rm1_q1 m1_q1s m1_q1 50
Vm1_q1e m1_q1es 0 0
Rm1_q1e m1_q1es m1_q1e 50
Vm1_q2 m1_q2s 0 {vdd}
Rm1_q2 m1_q2s m1_q2 50
Vm1_q2e m1_q2es 0 {vdd}
Rm1_q2e m1_q2es m1_q2e 50
Vm1_cq1 m1_cq1s 0 0
Rm1_cq1 m1_cq1s m1_cq1 50
Vm1_cq2 m1_cq2s 0 {vdd}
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

* close the output loop at the sink gates
Vm1_probecm m1_cmo m1_cmi 0

* The control node drives only gates, so a plain 1 Gohm across each sense capacitor
* would pull the outputs to the control voltage. Each path is 1 Gohm in series with
* VCM minus the loop's nominal instead (node nom of the cmfb cell, the buffered
* mean of the control voltage, to which the refresh capacitors charge in the
* clocked circuit), and opens 1 ns into the transient.
Bm1_sensep m1_outp m1_cmo i = (v(m1_outp) - v(m1_cmo) - v(vtarget) + v(xm1_cmfb.nom))*1n*(time < 1n)
Bm1_sensen m1_outn m1_cmo i = (v(m1_outn) - v(m1_cmo) - v(vtarget) + v(xm1_cmfb.nom))*1n*(time < 1n)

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

* hold the phases of m2 and the CMFB clocks
Vm2_q1 m2_q1s 0 {vdd}
Rm2_q1 m2_q1s m2_q1 50
Vm2_q1e m2_q1es 0 {vdd}
Rm2_q1e m2_q1es m2_q1e 50
Vm2_q2 m2_q2s 0 0
Rm2_q2 m2_q2s m2_q2 50
Vm2_q2e m2_q2es 0 0
Rm2_q2e m2_q2es m2_q2e 50
Vm2_cq1 m2_cq1s 0 {vdd}
Rm2_cq1 m2_cq1s m2_cq1 50
Vm2_cq2 m2_cq2s 0 0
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
Bm2_sensep m2_outp m2_cmo i = (v(m2_outp) - v(m2_cmo) - v(vtarget) + v(xm2_cmfb.nom))*1n*(time < 1n)
Bm2_sensen m2_outn m2_cmo i = (v(m2_outn) - v(m2_cmo) - v(vtarget) + v(xm2_cmfb.nom))*1n*(time < 1n)

* probe the differential loop, close the output loop
Vm2_probep m2_xp m2_gn dc 0 ac 0
Vm2_proben m2_xn m2_gp dc 0 ac 0 180
Im2_probep 0 m2_gn dc 0 ac 0
Im2_proben 0 m2_gp dc 0 ac 0 180
Vm2_probecm m2_cmo m2_cmi 0

.csparam tstep = {tstep}
.csparam tback = {tback}
.csparam tend = {tend}

.control
save m1_outp m1_outn m1_gp m1_gn m1_xp m1_xn i(vm1_probep) i(vm1_proben)
save m2_outp m2_outn m2_gp m2_gn m2_xp m2_xn i(vm2_probep) i(vm2_proben)

* inject into the differential loop, voltage then current
foreach c m1 m2
  alter @v{$c}_probep[acmag] = 0.5
  alter @v{$c}_proben[acmag] = 0.5
end
ac dec 10 1 10g
foreach c m1 m2
  alter @v{$c}_probep[acmag] = 0
  alter @v{$c}_proben[acmag] = 0
  alter @i{$c}_probep[acmag] = 0.5
  alter @i{$c}_proben[acmag] = 0.5
end
ac dec 10 1 10g

* read the open-loop gain, the loop crossover and the input capacitance
* The gain is the amplifier's own, output over gate voltage at 1 Hz. T combines
* both injections, so the MDAC's feedback factor is inside it. The input
* capacitance is the differential current into the active gates over their
* voltage at 1 MHz, with the loop closed.
let f = real(frequency)
let n = length(f)
let k_cin = 0
while f[k_cin] lt 1e6
  let k_cin = k_cin + 1
end
foreach c m1 m2
  let ta = (ac1.v({$c}_outp) - ac1.v({$c}_outn))/(ac1.v({$c}_gp) - ac1.v({$c}_gn))
  let tv = -(ac1.v({$c}_xp) - ac1.v({$c}_xn))/(ac1.v({$c}_gn) - ac1.v({$c}_gp))
  let iv = ac2.i(v{$c}_probep) - ac2.i(v{$c}_proben)
  let ti = -iv/(1 + iv)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tm = mag(t)
  let k = 1
  while k lt n - 1
    if tm[k] lt 1
      break
    end
    let k = k + 1
  end
  let x = ln(tm[k - 1])/(ln(tm[k - 1]) - ln(tm[k]))
  let fc = f[k - 1]*(f[k]/f[k - 1])^x
  let gain = mag(ta[0])
  let yin = (ac1.i(v{$c}_probep) - ac1.i(v{$c}_proben))/(ac1.v({$c}_gn) - ac1.v({$c}_gp))
  let cin = imag(yin[k_cin])/(2*pi*f[k_cin])
  echo "result gain_{$c} $&gain"
  echo "result fc_{$c} $&fc"
  echo "result cin_{$c} $&cin"
end

* step one DAC unit of the amplifying MDAC and back, read the slew rate
* The CMFB clocks are held, so the outputs see only the step. The slower of the
* two edges is taken, as in the amp bench.
tran 0.05n $&tend 0 0.2n
foreach c m1 m2
  let vd = v({$c}_outp) - v({$c}_outn)
  let dvd = deriv(vd)
  let wfall = (time gt tstep) and (time lt tback)
  let wrise = (time gt tback) and (time lt tend)
  let sr_fall = vecmax(-dvd*wfall)
  let sr_rise = vecmax(dvd*wrise)
  let slew = sr_fall
  if sr_rise lt sr_fall
    let slew = sr_rise
  end
  echo "result slew_{$c} $&slew"
end
.endc

.end
