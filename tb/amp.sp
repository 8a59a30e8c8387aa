Shared amplifier with bias, CMFB and both MDACs held in each amplify phase
.include $ROOT/spice/flash3.spice
.include $ROOT/spice/flash4.spice
.include $ROOT/build/layout/amp_split.spice

* solve with KLU, twice as fast as the default solver at this size
* The direct Newton step of the operating point fails here every time, so each of
* the eight operating points goes straight to gmin stepping (noopiter). The bench
* sets no rshunt, because against its 1 Gohm DC paths 1 Tohm a node raised the
* operating point's output common mode by about 2 mV (amp bench rshunt note).
.option klu noopiter

.param tper = {100n*(1 + 3*lp)}
.param tstep = {8.1*tper}
.param tback = {9.1*tper}
.param tcm = {10*tper}
.param ncycles = 10
.param rprobe = 1
.param tend = {(10 + ncycles)*tper}

* one amplify phase: bias, amp, cmfb, both MDACs and both flashes
* The amp is the extracted cell with its load gates on vgl_load (make all), so that
* the first-stage loop can be opened between vgl and the gates. The parameter
* amplifying (1 or 2) names the amplifying MDAC and weights the bench's DC paths and
* latch pulls, which are zero on the other side.
.subckt amplify_phase vss vcm vrefp vrefn vtarget lph vinp vinn
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+ high low q1_drive q1e_drive q2_drive q2e_drive cq1_drive cq2_drive t1_4_drive t2_4_drive
+ params: amplifying=1

* supplies, the amp's own through its ammeter
Vdda vdda 0 {vdd}
Vdda_amp vdda_amp 0 {vdd}

* bias with an ammeter on each current
Xbias vdda vss lph btail bstage2 bcasc bcmfb bias
Vtail btail itail 0
Vstage2 istage2 bstage2 0
Vcasc bcasc icasc 0
Vcmfb bcmfb icmfb 0

* amp and cmfb; pair 1 takes MDAC1's summing nodes, pair 2 MDAC2's
Xamp vdda_amp vss g1p g1n g2p g2n outp outn q1 q2 cmi itail istage2 icasc vgl vgl_load amp_split
Xcmfb vdda vss outp outn vtarget cmo cq1 cq2 icmfb cmfb
Xmdac1 vdda vss vinp vinn x1p x1n outp outn
+ t1_7 t1_6 t1_5 t1_4 t1_3 t1_2 t1_1 vrefp vrefn vcm q1 q1e q2 mdac
Xmdac2 vdda vss outp outn x2p x2n outp outn
+ t2_7 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 vrefp vrefn vcm q2 q2e q1 mdac

* next stage on the outputs
Xflash2 vdda vss outp outn q2 d2_7 d2_6 d2_5 d2_4 d2_3 d2_2 d2_1
+ tap14 tap12 tap10 tap8 tap6 tap4 tap2 flash3
Xflash3 vdda vss outp outn q1 d3_15 d3_14 d3_13 d3_12 d3_11 d3_10
+ d3_9 d3_8 d3_7 d3_6 d3_5 d3_4 d3_3 d3_2 d3_1
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8
+ tap7 tap6 tap5 tap4 tap3 tap2 tap1 flash4

* estimated wire loads as in gavra_core
Cw_outp outp vss 40f
Cw_outn outn vss 40f

* phases and CMFB clocks through 50 ohm
Rq1 q1_drive q1 50
Rq1e q1e_drive q1e 50
Rq2 q2_drive q2 50
Rq2e q2e_drive q2e 50
Rcq1 cq1_drive cq1 50
Rcq2 cq2_drive cq2 50

* hold both MDACs at d = 3 through 1 kohm, t4 driven from outside for the step
Rt1_7 low t1_7 1k
Rt1_6 low t1_6 1k
Rt1_5 low t1_5 1k
Rt1_4 t1_4_drive t1_4 1k
Rt1_3 high t1_3 1k
Rt1_2 high t1_2 1k
Rt1_1 high t1_1 1k
Rt2_7 low t2_7 1k
Rt2_6 low t2_6 1k
Rt2_5 low t2_5 1k
Rt2_4 t2_4_drive t2_4 1k
Rt2_3 high t2_3 1k
Rt2_2 high t2_2 1k
Rt2_1 high t2_1 1k

* start the deciding flash with a decision held, and settle the resetting one
* The operating point leaves each latch of the deciding flash, whose clock is in the
* evaluate phase, at its metastable point, and likewise the NOR latch behind each
* comparator of the flash in reset. One side of each is pulled to vss through 1 kohm
* until 1 ns into the transient, so that the comparators up to mid-scale hold fired.
* FLASH3 decides while MDAC1 amplifies, FLASH2 while MDAC2 does.
Bhold3_1 xflash3.xcomp1.outl vss i = v(xflash3.xcomp1.outl)*1m*(2 - amplifying)*(time < 1n)
Bhold3_2 xflash3.xcomp2.outl vss i = v(xflash3.xcomp2.outl)*1m*(2 - amplifying)*(time < 1n)
Bhold3_3 xflash3.xcomp3.outl vss i = v(xflash3.xcomp3.outl)*1m*(2 - amplifying)*(time < 1n)
Bhold3_4 xflash3.xcomp4.outl vss i = v(xflash3.xcomp4.outl)*1m*(2 - amplifying)*(time < 1n)
Bhold3_5 xflash3.xcomp5.outl vss i = v(xflash3.xcomp5.outl)*1m*(2 - amplifying)*(time < 1n)
Bhold3_6 xflash3.xcomp6.outl vss i = v(xflash3.xcomp6.outl)*1m*(2 - amplifying)*(time < 1n)
Bhold3_7 xflash3.xcomp7.outl vss i = v(xflash3.xcomp7.outl)*1m*(2 - amplifying)*(time < 1n)
Bhold3_8 xflash3.xcomp8.outl vss i = v(xflash3.xcomp8.outl)*1m*(2 - amplifying)*(time < 1n)
Bhold3_9 xflash3.xcomp9.outr vss i = v(xflash3.xcomp9.outr)*1m*(2 - amplifying)*(time < 1n)
Bhold3_10 xflash3.xcomp10.outr vss i = v(xflash3.xcomp10.outr)*1m*(2 - amplifying)*(time < 1n)
Bhold3_11 xflash3.xcomp11.outr vss i = v(xflash3.xcomp11.outr)*1m*(2 - amplifying)*(time < 1n)
Bhold3_12 xflash3.xcomp12.outr vss i = v(xflash3.xcomp12.outr)*1m*(2 - amplifying)*(time < 1n)
Bhold3_13 xflash3.xcomp13.outr vss i = v(xflash3.xcomp13.outr)*1m*(2 - amplifying)*(time < 1n)
Bhold3_14 xflash3.xcomp14.outr vss i = v(xflash3.xcomp14.outr)*1m*(2 - amplifying)*(time < 1n)
Bhold3_15 xflash3.xcomp15.outr vss i = v(xflash3.xcomp15.outr)*1m*(2 - amplifying)*(time < 1n)
Blatch2_1 xflash2.xcomp1.lqb vss i = v(xflash2.xcomp1.lqb)*1m*(2 - amplifying)*(time < 1n)
Blatch2_2 xflash2.xcomp2.lqb vss i = v(xflash2.xcomp2.lqb)*1m*(2 - amplifying)*(time < 1n)
Blatch2_3 xflash2.xcomp3.lqb vss i = v(xflash2.xcomp3.lqb)*1m*(2 - amplifying)*(time < 1n)
Blatch2_4 xflash2.xcomp4.lqb vss i = v(xflash2.xcomp4.lqb)*1m*(2 - amplifying)*(time < 1n)
Blatch2_5 xflash2.xcomp5.lq vss i = v(xflash2.xcomp5.lq)*1m*(2 - amplifying)*(time < 1n)
Blatch2_6 xflash2.xcomp6.lq vss i = v(xflash2.xcomp6.lq)*1m*(2 - amplifying)*(time < 1n)
Blatch2_7 xflash2.xcomp7.lq vss i = v(xflash2.xcomp7.lq)*1m*(2 - amplifying)*(time < 1n)
Bhold2_1 xflash2.xcomp1.outl vss i = v(xflash2.xcomp1.outl)*1m*(amplifying - 1)*(time < 1n)
Bhold2_2 xflash2.xcomp2.outl vss i = v(xflash2.xcomp2.outl)*1m*(amplifying - 1)*(time < 1n)
Bhold2_3 xflash2.xcomp3.outl vss i = v(xflash2.xcomp3.outl)*1m*(amplifying - 1)*(time < 1n)
Bhold2_4 xflash2.xcomp4.outl vss i = v(xflash2.xcomp4.outl)*1m*(amplifying - 1)*(time < 1n)
Bhold2_5 xflash2.xcomp5.outr vss i = v(xflash2.xcomp5.outr)*1m*(amplifying - 1)*(time < 1n)
Bhold2_6 xflash2.xcomp6.outr vss i = v(xflash2.xcomp6.outr)*1m*(amplifying - 1)*(time < 1n)
Bhold2_7 xflash2.xcomp7.outr vss i = v(xflash2.xcomp7.outr)*1m*(amplifying - 1)*(time < 1n)
Blatch3_1 xflash3.xcomp1.lqb vss i = v(xflash3.xcomp1.lqb)*1m*(amplifying - 1)*(time < 1n)
Blatch3_2 xflash3.xcomp2.lqb vss i = v(xflash3.xcomp2.lqb)*1m*(amplifying - 1)*(time < 1n)
Blatch3_3 xflash3.xcomp3.lqb vss i = v(xflash3.xcomp3.lqb)*1m*(amplifying - 1)*(time < 1n)
Blatch3_4 xflash3.xcomp4.lqb vss i = v(xflash3.xcomp4.lqb)*1m*(amplifying - 1)*(time < 1n)
Blatch3_5 xflash3.xcomp5.lqb vss i = v(xflash3.xcomp5.lqb)*1m*(amplifying - 1)*(time < 1n)
Blatch3_6 xflash3.xcomp6.lqb vss i = v(xflash3.xcomp6.lqb)*1m*(amplifying - 1)*(time < 1n)
Blatch3_7 xflash3.xcomp7.lqb vss i = v(xflash3.xcomp7.lqb)*1m*(amplifying - 1)*(time < 1n)
Blatch3_8 xflash3.xcomp8.lqb vss i = v(xflash3.xcomp8.lqb)*1m*(amplifying - 1)*(time < 1n)
Blatch3_9 xflash3.xcomp9.lq vss i = v(xflash3.xcomp9.lq)*1m*(amplifying - 1)*(time < 1n)
Blatch3_10 xflash3.xcomp10.lq vss i = v(xflash3.xcomp10.lq)*1m*(amplifying - 1)*(time < 1n)
Blatch3_11 xflash3.xcomp11.lq vss i = v(xflash3.xcomp11.lq)*1m*(amplifying - 1)*(time < 1n)
Blatch3_12 xflash3.xcomp12.lq vss i = v(xflash3.xcomp12.lq)*1m*(amplifying - 1)*(time < 1n)
Blatch3_13 xflash3.xcomp13.lq vss i = v(xflash3.xcomp13.lq)*1m*(amplifying - 1)*(time < 1n)
Blatch3_14 xflash3.xcomp14.lq vss i = v(xflash3.xcomp14.lq)*1m*(amplifying - 1)*(time < 1n)
Blatch3_15 xflash3.xcomp15.lq vss i = v(xflash3.xcomp15.lq)*1m*(amplifying - 1)*(time < 1n)

* add the amplifying MDAC's feedback capacitor DC paths
* 1 Gohm across each Cf (x to fp, which the amplify TG ties to outp), with the output
* common-mode error in series so that the pair sees VCM at DC. A plain 1 Gohm lets the
* operating point settle with the outputs low, the tail starved and o1 at vdda (ss_cold).
Bcf1p x1p outp i = (v(x1p) - v(outp) + (v(outp) + v(outn))/2 - v(vcm))*1n*(2 - amplifying)
Bcf1n x1n outn i = (v(x1n) - v(outn) + (v(outp) + v(outn))/2 - v(vcm))*1n*(2 - amplifying)
Bcf2p x2p outp i = (v(x2p) - v(outp) + (v(outp) + v(outn))/2 - v(vcm))*1n*(amplifying - 1)
Bcf2n x2n outn i = (v(x2n) - v(outn) + (v(outp) + v(outn))/2 - v(vcm))*1n*(amplifying - 1)

* The control node drives only gates, so a plain 1 Gohm across each sense capacitor
* would pull the outputs to the control voltage. Each path is 1 Gohm in series with
* VCM minus the loop's nominal instead (node nom of the cmfb cell, the buffered
* mean of the control voltage, to which the refresh capacitors charge in the
* clocked circuit), and opens 1 ns into the transient.
Bsensep outp cmo i = (v(outp) - v(cmo) - v(vtarget) + v(xcmfb.nom))*1n*(time < 1n)
Bsensen outn cmo i = (v(outn) - v(cmo) - v(vtarget) + v(xcmfb.nom))*1n*(time < 1n)

* probe the gates of each pair differentially; the bench injects at the amplifying one
Vprobe1p x1p g1n dc 0 ac 0
Vprobe1n x1n g1p dc 0 ac 0 180
Iprobe1p 0 g1n dc 0 ac 0
Iprobe1n 0 g1p dc 0 ac 0 180
Vprobe2p x2p g2n dc 0 ac 0
Vprobe2n x2n g2p dc 0 ac 0 180
Iprobe2p 0 g2n dc 0 ac 0
Iprobe2n 0 g2p dc 0 ac 0 180

* probe the output loop at the sink gates
Vprobecm cmo cmi dc 0 ac 0
Iprobecm 0 cmi dc 0 ac 0

* probe the first-stage loop between the diode and the load gates
* A floating current i across Rprobe is a series voltage of i x Rprobe. A 0 V source
* in place of the 1 ohm left every DC method failing at ss_cold and ff_hot, lp = 0.
Rprobe vgl vgl_load {rprobe}
Iprobelv vgl vgl_load dc 0 ac 0
Iprobeli 0 vgl_load dc 0 ac 0

* copy the amplifying pair's stack onto replicas from the cell's own node voltages
* Each replica has the size of its device in xschem/amp.sch, and only ports and
* labelled inner nets are copied, so the margins can be read from an extracted amp.
Ecopy_vdd copy_vdd 0 vdda_amp 0 1
Ecopy_itail copy_itail 0 itail 0 1
Bcopy_gp copy_gp 0 v = v(g1p)*(2 - amplifying) + v(g2p)*(amplifying - 1)
Bcopy_gn copy_gn 0 v = v(g1n)*(2 - amplifying) + v(g2n)*(amplifying - 1)
Ecopy_tail copy_tail 0 xamp.tail 0 1
Bcopy_src copy_src 0 v = v(xamp.src1)*(2 - amplifying) + v(xamp.src2)*(amplifying - 1)
Ecopy_dp copy_dp 0 xamp.dp 0 1
Ecopy_dn copy_dn 0 xamp.dn 0 1
Ecopy_o1p copy_o1p 0 xamp.o1p 0 1
Ecopy_o1n copy_o1n 0 xamp.o1n 0 1
Ecopy_lp copy_lp 0 xamp.lp 0 1
Ecopy_ln copy_ln 0 xamp.ln 0 1
Ecopy_vcn copy_vcn 0 xamp.vcn 0 1
Ecopy_vcp copy_vcp 0 xamp.vcp 0 1
Ecopy_vgl copy_vgl 0 vgl 0 1
Xsat_tail copy_tail copy_itail 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
Xsat_pair_p copy_dp copy_gp copy_src 0 sg13_hv_nmos w=60u l=0.6u ng=6 m=1
Xsat_pair_n copy_dn copy_gn copy_src 0 sg13_hv_nmos w=60u l=0.6u ng=6 m=1
Xsat_ncasc_p copy_o1p copy_vcn copy_dp 0 sg13_hv_nmos w=24u l=0.45u ng=4 m=1
Xsat_ncasc_n copy_o1n copy_vcn copy_dn 0 sg13_hv_nmos w=24u l=0.45u ng=4 m=1
Xsat_pcasc_p copy_o1p copy_vcp copy_lp copy_vdd sg13_hv_pmos w=60u l=0.45u ng=6 m=1
Xsat_pcasc_n copy_o1n copy_vcp copy_ln copy_vdd sg13_hv_pmos w=60u l=0.45u ng=6 m=1
Xsat_load_p copy_lp copy_vgl copy_vdd copy_vdd sg13_hv_pmos w=27.2u l=0.5u ng=17 m=1
Xsat_load_n copy_ln copy_vgl copy_vdd copy_vdd sg13_hv_pmos w=27.2u l=0.5u ng=17 m=1
.ends amplify_phase

* references and targets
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

* one ladder for the flashes of both phases, as in the converter
Xladder vss vrefp vrefn tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 ladder

* hold the input at VCM through 200 ohm a side
Vinp vinp_src 0 1.5
Rinp vinp_src vinp 200
Vinn vinn_src 0 1.5
Rinn vinn_src vinn 200

* logic levels, and one decision stepped for the slew test
* The step toggles t4 of the amplifying MDAC, which moves one unit between VREFN and
* VREFP and the output by 1.2 V differential. Its input switches are open in that phase.
Vhigh high 0 {vdd}
Vlow low 0 0
Vstep decide_step 0 pwl(0 0 {tstep} 0 {tstep + 0.5n} {vdd} {tback} {vdd} {tback + 0.5n} 0)

* CMFB clocks, the early one and the late one
Vclock_early clock_early 0 pulse(0 {vdd} {tper/2} 0.5n 0.5n {tper/2 - 3n} {tper})
Vclock_late clock_late 0 pulse({vdd} 0 {tper/2 - 2.5n} 0.5n 0.5n {tper/2 + 2n} {tper})

* m1: MDAC1 amplifies (q2 high, pair 1, tail 100%), FLASH2 resets, FLASH3 holds
Xm1 vss vcm vrefp vrefn vtarget lph vinp vinn
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+ high low low low high high clock_early clock_late decide_step low amplify_phase amplifying=1

* m2: MDAC2 amplifies (q1 high, pair 2, tail 85%), FLASH3 resets, FLASH2 holds
Xm2 vss vcm vrefp vrefn vtarget lph vinp vinn
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+ high low high high low low clock_late clock_early low decide_step amplify_phase amplifying=2

.csparam range = {lp}
.csparam tper = {tper}
.csparam tstep = {tstep}
.csparam tback = {tback}
.csparam tend = {tend}
.csparam tmax = {tper/20}
.csparam ncycles = {ncycles}
.csparam vdd = {vdd}
.csparam rprobe = {rprobe}

.control
echo "range lp $&range, clock period $&tper s"

* keep only the probed nodes and currents
save vtarget vcm
foreach c 1 2
  save xm{$c}.g{$c}p xm{$c}.g{$c}n xm{$c}.x{$c}p xm{$c}.x{$c}n
  save v.xm{$c}.vprobe{$c}p#branch v.xm{$c}.vprobe{$c}n#branch
  foreach n outp outn cmo cmi vgl vgl_load
    save xm{$c}.{$n}
  end
  foreach n vdda_amp vtail vstage2 vcasc vcmfb vprobecm
    save v.xm{$c}.{$n}#branch
  end
  foreach n vdd tail src dp dn o1p o1n lp ln
    save xm{$c}.copy_{$n}
  end
end

* find the operating point with the bench DC paths
op
foreach c 1 2
  echo "m$c operating point"
  let vocm_op_mv = 1000*((v(xm{$c}.outp) + v(xm{$c}.outn))/2 - v(vtarget))
  let ctrl_op_mv = 1000*v(xm{$c}.cmo)
  let idd_op_ua = -1e6*i(v.xm{$c}.vdda_amp)
  print vocm_op_mv ctrl_op_mv idd_op_ua
  let itail_ua = 1e6*i(v.xm{$c}.vtail)
  let istage2_ua = 1e6*i(v.xm{$c}.vstage2)
  let icasc_ua = 1e6*i(v.xm{$c}.vcasc)
  let icmfb_ua = 1e6*i(v.xm{$c}.vcmfb)
  print itail_ua istage2_ua icasc_ua icmfb_ua
  let ok_{$c} = abs(vocm_op_mv) lt 50
end

* FLASH3 decides at the end of MDAC2's amplify phase, on m2's outputs
echo "m2 output common mode at FLASH3's decision, against VCM"
let vocm_flash3_mv = 1000*((v(xm2.outp) + v(xm2.outn))/2 - v(vcm))
print vocm_flash3_mv

* read the saturation margins of the first-stage stack from the replicas
let smallest_mv = 1e6
set smallest_at = none
foreach c 1 2
  let vds_tail = v(xm{$c}.copy_tail)
  let vds_select = v(xm{$c}.copy_src) - v(xm{$c}.copy_tail)
  let vds_pair_p = v(xm{$c}.copy_dp) - v(xm{$c}.copy_src)
  let vds_pair_n = v(xm{$c}.copy_dn) - v(xm{$c}.copy_src)
  let vds_ncasc_p = v(xm{$c}.copy_o1p) - v(xm{$c}.copy_dp)
  let vds_ncasc_n = v(xm{$c}.copy_o1n) - v(xm{$c}.copy_dn)
  let vds_pcasc_p = v(xm{$c}.copy_lp) - v(xm{$c}.copy_o1p)
  let vds_pcasc_n = v(xm{$c}.copy_ln) - v(xm{$c}.copy_o1n)
  let vds_load_p = v(xm{$c}.copy_vdd) - v(xm{$c}.copy_lp)
  let vds_load_n = v(xm{$c}.copy_vdd) - v(xm{$c}.copy_ln)
  foreach dev tail pair_p pair_n ncasc_p ncasc_n
    let vdsat_{$dev} = @n.xm{$c}.xsat_{$dev}.nsg13_hv_nmos[vdss]
  end
  foreach dev pcasc_p pcasc_n load_p load_n
    let vdsat_{$dev} = @n.xm{$c}.xsat_{$dev}.nsg13_hv_pmos[vdss]
  end
  let vds_mv = 1000*vds_select
  echo "m$c select switch, in triode by design: Vds $&vds_mv mV"
  foreach dev tail pair_p pair_n ncasc_p ncasc_n pcasc_p pcasc_n load_p load_n
    let vds_mv = 1000*vds_{$dev}
    let vdsat_mv = 1000*vdsat_{$dev}
    let margin_mv = vds_mv - vdsat_mv
    echo "m$c $dev: Vds $&vds_mv mV, Vdsat $&vdsat_mv mV, margin $&margin_mv mV"
    if margin_mv lt smallest_mv
      let smallest_mv = margin_mv
      set smallest_at = "m$c $dev"
    end
  end
end
let sat_margin_mv = smallest_mv
print sat_margin_mv
echo "smallest saturation margin: $smallest_at"

* inject into the amplifying pair's loop, voltage then current
foreach c 1 2
  alter @v.xm{$c}.vprobe{$c}p[acmag] = 0.5
  alter @v.xm{$c}.vprobe{$c}n[acmag] = 0.5
end
ac dec 20 1 10g
foreach c 1 2
  alter @v.xm{$c}.vprobe{$c}p[acmag] = 0
  alter @v.xm{$c}.vprobe{$c}n[acmag] = 0
  alter @i.xm{$c}.iprobe{$c}p[acmag] = 0.5
  alter @i.xm{$c}.iprobe{$c}n[acmag] = 0.5
end
ac dec 20 1 10g

* inject into the output loop
foreach c 1 2
  alter @i.xm{$c}.iprobe{$c}p[acmag] = 0
  alter @i.xm{$c}.iprobe{$c}n[acmag] = 0
  alter @v.xm{$c}.vprobecm[acmag] = 1
end
ac dec 20 1 10g
foreach c 1 2
  alter @v.xm{$c}.vprobecm[acmag] = 0
  alter @i.xm{$c}.iprobecm[acmag] = 1
end
ac dec 20 1 10g

* inject into the first-stage loop
foreach c 1 2
  alter @i.xm{$c}.iprobecm[acmag] = 0
  alter @i.xm{$c}.iprobelv[acmag] = 1
end
ac dec 20 1 10g
foreach c 1 2
  alter @i.xm{$c}.iprobelv[acmag] = 0
  alter @i.xm{$c}.iprobeli[acmag] = 1
end
ac dec 20 1 10g

* combine the two injections into each loop gain
foreach c 1 2
  let ta_{$c} = (ac1.v(xm{$c}.outp) - ac1.v(xm{$c}.outn))/(ac1.v(xm{$c}.g{$c}p) - ac1.v(xm{$c}.g{$c}n))
  let tv = -(ac1.v(xm{$c}.x{$c}p) - ac1.v(xm{$c}.x{$c}n))/(ac1.v(xm{$c}.g{$c}n) - ac1.v(xm{$c}.g{$c}p))
  let iv = ac2.i(v.xm{$c}.vprobe{$c}p) - ac2.i(v.xm{$c}.vprobe{$c}n)
  let ti = -iv/(1 + iv)
  let tdm_{$c} = (tv*ti - 1)/(tv + ti + 2)
  let tv = -ac3.v(xm{$c}.cmo)/ac3.v(xm{$c}.cmi)
  let iv = ac4.i(v.xm{$c}.vprobecm)
  let ti = -iv/(1 + iv)
  let tsc_{$c} = (tv*ti - 1)/(tv + ti + 2)
  let tv = -ac5.v(xm{$c}.vgl)/ac5.v(xm{$c}.vgl_load)
  let iv = (ac6.v(xm{$c}.vgl) - ac6.v(xm{$c}.vgl_load))/rprobe
  let ti = -iv/(1 + iv)
  let tll_{$c} = (tv*ti - 1)/(tv + ti + 2)
end

* find the crossover and phase margin of each loop
* With the first-stage loop open, the pair's common mode follows the outputs through Cf
* and closes a positive loop through o1, so that return ratio is negative below about
* 1 MHz. Its margin is read at the crossover, wrapped into -180 to 180 deg.
let f = real(frequency)
let n = length(f)
foreach c 1 2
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
    echo "m$c amplifier and differential loop"
    let gain_db = db(ta_{$c}[0])
    let ugf_mhz = fc_a
    let loop_ugf_mhz = fc_dm
    let pm_deg = pm_dm
    print gain_db ugf_mhz loop_ugf_mhz pm_deg
    echo "m$c output loop through the sinks"
    let cm_ugf_mhz = fc_sc
    let cm_pm_deg = pm_sc
    print cm_ugf_mhz cm_pm_deg
    echo "m$c first-stage loop"
    let local_ugf_mhz = fc_ll
    let cm_pm_deg = pm_ll
    print local_ugf_mhz cm_pm_deg
  else
    echo "m$c: output common mode more than 50 mV from VCM, no gain or phase read"
  end
end

* run the clocked transient: settling, a differential step, a common-mode step
* The absolute tolerances are those of the time-step fix (amp bench time-step
* note). reltol 1e-3 in place of the kit header's 1e-4 takes a sixth off the run;
* at tt it moved the common-mode figures by under 1 mV and the slew rate by 2%
* (converter run-time note), and no row reads the transient.
option reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13
tran 0.1n $&tend 0 $&tmax
let t1 = tstep - tper
let t2 = tstep
let t3 = tend - tper
foreach c 1 2
  echo "m$c clocked, one period before the step"
  let ocm = (v(xm{$c}.outp) + v(xm{$c}.outn))/2
  let ctrl = v(xm{$c}.cmo)
  let idd = -i(v.xm{$c}.vdda_amp)
  meas tran ocm_clk_m{$c} avg ocm from=$&t1 to=$&t2
  meas tran ctrl_clk_m{$c} avg ctrl from=$&t1 to=$&t2
  meas tran idd_clk_m{$c} avg idd from=$&t1 to=$&t2
  let vocm_clk_mv = 1000*(ocm_clk_m{$c} - 1.5)
  let ctrl_clk_mv = 1000*ctrl_clk_m{$c}
  let idd_clk_ua = 1e6*idd_clk_m{$c}
  let amp_power_mw = 1e3*vdd*idd_clk_m{$c}
  print vocm_clk_mv ctrl_clk_mv idd_clk_ua amp_power_mw

  echo "m$c differential step of 1.2 V from one DAC unit, slower edge"
  let vd = v(xm{$c}.outp) - v(xm{$c}.outn)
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

  echo "m$c CMFB target stepped by 100 mV, error averaged over the last of $&ncycles cycles"
  meas tran ocm_end_m{$c} avg ocm from=$&t3 to=$&tend
  let cm_step_error_mv = 1000*(ocm_end_m{$c} - 1.6)
  print cm_step_error_mv
end
.endc

.end
