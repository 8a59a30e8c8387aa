MDAC1 and shared amplifier noise, amplify and sample phases
.include $ROOT/spice/flash3.spice
.include $ROOT/spice/flash4.spice

* 1 Tohm from every node to ground for the nodes that the open switches leave floating
* KLU is left off, because it breaks .noise.
.option rshunt=1e12 noopiter

.param lp=0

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

* drive the range pin at the level shifter's output swing
Vlph lph_src 0 {lp*vdd}
Rlph lph_src lph 1k

* one ladder for the flashes of both copies
Xladder vss vrefp vrefn tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 ladder

* hold the input at VCM through 200 ohm a side
Vinp vinp_src 0 dc 1.5 ac 1
Rinp vinp_src vinp 200
Vinn vinn_src 0 dc 1.5 ac 0
Rinn vinn_src vinn 200

* decision levels
Vhigh decide_high 0 {vdd}
Vlow decide_low 0 0

* ---- m1, MDAC1 amplifies (q2 high, pair 1, tail 100%) ----
Xm1_bias vdda vss lph m1_itail m1_istage2 m1_icasc m1_icmfb bias
Xm1_amp vdda vss m1_xn m1_xp m1_sn m1_sp m1_outp m1_outn m1_q1 m1_q2 m1_cmo m1_itail m1_istage2 m1_icasc amp
Xm1_cmfb vdda vss m1_outp m1_outn vcm m1_cmo m1_q1 m1_q2 m1_icmfb cmfb
Xm1_mdac1 vdda vss vinp vinn m1_xp m1_xn m1_outp m1_outn
+ m1_t1_7 m1_t1_6 m1_t1_5 m1_t1_4 m1_t1_3 m1_t1_2 m1_t1_1 vrefp vrefn vcm m1_q1 m1_q1e m1_q2 mdac
Xm1_mdac2 vdda vss m1_outp m1_outn m1_sp m1_sn m1_outp m1_outn
+ m1_t2_7 m1_t2_6 m1_t2_5 m1_t2_4 m1_t2_3 m1_t2_2 m1_t2_1 vrefp vrefn vcm m1_q2 m1_q2e m1_q1 mdac
Xm1_flash2 vdda vss m1_outp m1_outn m1_q2 m1_d2_7 m1_d2_6 m1_d2_5 m1_d2_4 m1_d2_3 m1_d2_2 m1_d2_1
+ tap14 tap12 tap10 tap8 tap6 tap4 tap2 flash3
Xm1_flash3 vdda vss m1_outp m1_outn m1_q1 m1_d3_15 m1_d3_14 m1_d3_13 m1_d3_12 m1_d3_11 m1_d3_10
+ m1_d3_9 m1_d3_8 m1_d3_7 m1_d3_6 m1_d3_5 m1_d3_4 m1_d3_3 m1_d3_2 m1_d3_1
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8
+ tap7 tap6 tap5 tap4 tap3 tap2 tap1 flash4
Cw_m1_outp m1_outp vss 40f
Cw_m1_outn m1_outn vss 40f

* pull each latch to one side at the operating point, as in the amp bench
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
Bm1_latch1 xm1_flash2.xcomp1.lqb vss i = v(xm1_flash2.xcomp1.lqb)*1m*(time < 1n)
Bm1_latch2 xm1_flash2.xcomp2.lqb vss i = v(xm1_flash2.xcomp2.lqb)*1m*(time < 1n)
Bm1_latch3 xm1_flash2.xcomp3.lqb vss i = v(xm1_flash2.xcomp3.lqb)*1m*(time < 1n)
Bm1_latch4 xm1_flash2.xcomp4.lqb vss i = v(xm1_flash2.xcomp4.lqb)*1m*(time < 1n)
Bm1_latch5 xm1_flash2.xcomp5.lq vss i = v(xm1_flash2.xcomp5.lq)*1m*(time < 1n)
Bm1_latch6 xm1_flash2.xcomp6.lq vss i = v(xm1_flash2.xcomp6.lq)*1m*(time < 1n)
Bm1_latch7 xm1_flash2.xcomp7.lq vss i = v(xm1_flash2.xcomp7.lq)*1m*(time < 1n)

* hold the phases of m1
Vm1_q1 m1_q1s 0 0
Rm1_q1 m1_q1s m1_q1 50
Vm1_q1e m1_q1es 0 0
Rm1_q1e m1_q1es m1_q1e 50
Vm1_q2 m1_q2s 0 {vdd}
Rm1_q2 m1_q2s m1_q2 50
Vm1_q2e m1_q2es 0 {vdd}
Rm1_q2e m1_q2es m1_q2e 50

* hold both MDACs at d = 3
Rm1_t1_7 decide_low m1_t1_7 1k
Rm1_t1_6 decide_low m1_t1_6 1k
Rm1_t1_5 decide_low m1_t1_5 1k
Rm1_t1_4 decide_low m1_t1_4 1k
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

* add the bench DC paths of the amp bench
* Behavioural sources make no noise. At 10 kHz, the lowest frequency integrated,
* 1 nS is 0.1% of the admittance of a feedback capacitor.
Bm1_cfp m1_xp m1_outp i = (v(m1_xp) - v(m1_outp) + (v(m1_outp) + v(m1_outn))/2 - v(vcm))*1n
Bm1_cfn m1_xn m1_outn i = (v(m1_xn) - v(m1_outn) + (v(m1_outp) + v(m1_outn))/2 - v(vcm))*1n
Bm1_sensep m1_outp m1_cmo i = (v(m1_outp) - v(m1_cmo) - v(vcm) + v(xm1_cmfb.nom))*1n
Bm1_sensen m1_outn m1_cmo i = (v(m1_outn) - v(m1_cmo) - v(vcm) + v(xm1_cmfb.nom))*1n

* ---- m2, MDAC1 samples the input (q1 high, MDAC2 amplifies on pair 2) ----
Xm2_bias vdda vss lph m2_itail m2_istage2 m2_icasc m2_icmfb bias
Xm2_amp vdda vss m2_sn m2_sp m2_xn m2_xp m2_outp m2_outn m2_q1 m2_q2 m2_cmo m2_itail m2_istage2 m2_icasc amp
Xm2_cmfb vdda vss m2_outp m2_outn vcm m2_cmo m2_q1 m2_q2 m2_icmfb cmfb
Xm2_mdac1 vdda vss vinp vinn m2_sp m2_sn m2_outp m2_outn
+ m2_t1_7 m2_t1_6 m2_t1_5 m2_t1_4 m2_t1_3 m2_t1_2 m2_t1_1 vrefp vrefn vcm m2_q1 m2_q1e m2_q2 mdac
Xm2_mdac2 vdda vss m2_outp m2_outn m2_xp m2_xn m2_outp m2_outn
+ m2_t2_7 m2_t2_6 m2_t2_5 m2_t2_4 m2_t2_3 m2_t2_2 m2_t2_1 vrefp vrefn vcm m2_q2 m2_q2e m2_q1 mdac
Xm2_flash2 vdda vss m2_outp m2_outn m2_q2 m2_d2_7 m2_d2_6 m2_d2_5 m2_d2_4 m2_d2_3 m2_d2_2 m2_d2_1
+ tap14 tap12 tap10 tap8 tap6 tap4 tap2 flash3
Xm2_flash3 vdda vss m2_outp m2_outn m2_q1 m2_d3_15 m2_d3_14 m2_d3_13 m2_d3_12 m2_d3_11 m2_d3_10
+ m2_d3_9 m2_d3_8 m2_d3_7 m2_d3_6 m2_d3_5 m2_d3_4 m2_d3_3 m2_d3_2 m2_d3_1
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8
+ tap7 tap6 tap5 tap4 tap3 tap2 tap1 flash4
Cw_m2_outp m2_outp vss 40f
Cw_m2_outn m2_outn vss 40f

* pull each latch to one side at the operating point
Bm2_hold1 xm2_flash2.xcomp1.outl vss i = v(xm2_flash2.xcomp1.outl)*1m*(time < 1n)
Bm2_hold2 xm2_flash2.xcomp2.outl vss i = v(xm2_flash2.xcomp2.outl)*1m*(time < 1n)
Bm2_hold3 xm2_flash2.xcomp3.outl vss i = v(xm2_flash2.xcomp3.outl)*1m*(time < 1n)
Bm2_hold4 xm2_flash2.xcomp4.outl vss i = v(xm2_flash2.xcomp4.outl)*1m*(time < 1n)
Bm2_hold5 xm2_flash2.xcomp5.outr vss i = v(xm2_flash2.xcomp5.outr)*1m*(time < 1n)
Bm2_hold6 xm2_flash2.xcomp6.outr vss i = v(xm2_flash2.xcomp6.outr)*1m*(time < 1n)
Bm2_hold7 xm2_flash2.xcomp7.outr vss i = v(xm2_flash2.xcomp7.outr)*1m*(time < 1n)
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

* hold the phases of m2
Vm2_q1 m2_q1s 0 {vdd}
Rm2_q1 m2_q1s m2_q1 50
Vm2_q1e m2_q1es 0 {vdd}
Rm2_q1e m2_q1es m2_q1e 50
Vm2_q2 m2_q2s 0 0
Rm2_q2 m2_q2s m2_q2 50
Vm2_q2e m2_q2es 0 0
Rm2_q2e m2_q2es m2_q2e 50

* hold both MDACs at d = 3
Rm2_t1_7 decide_low m2_t1_7 1k
Rm2_t1_6 decide_low m2_t1_6 1k
Rm2_t1_5 decide_low m2_t1_5 1k
Rm2_t1_4 decide_low m2_t1_4 1k
Rm2_t1_3 decide_high m2_t1_3 1k
Rm2_t1_2 decide_high m2_t1_2 1k
Rm2_t1_1 decide_high m2_t1_1 1k
Rm2_t2_7 decide_low m2_t2_7 1k
Rm2_t2_6 decide_low m2_t2_6 1k
Rm2_t2_5 decide_low m2_t2_5 1k
Rm2_t2_4 decide_low m2_t2_4 1k
Rm2_t2_3 decide_high m2_t2_3 1k
Rm2_t2_2 decide_high m2_t2_2 1k
Rm2_t2_1 decide_high m2_t2_1 1k

* add the DC paths, as in m1
Bm2_cfp m2_xp m2_outp i = (v(m2_xp) - v(m2_outp) + (v(m2_outp) + v(m2_outn))/2 - v(vcm))*1n
Bm2_cfn m2_xn m2_outn i = (v(m2_xn) - v(m2_outn) + (v(m2_outp) + v(m2_outn))/2 - v(vcm))*1n
Bm2_sensep m2_outp m2_cmo i = (v(m2_outp) - v(m2_cmo) - v(vcm) + v(xm2_cmfb.nom))*1n
Bm2_sensen m2_outn m2_cmo i = (v(m2_outn) - v(m2_cmo) - v(vcm) + v(xm2_cmfb.nom))*1n

* read the differential voltage across MDAC1's sampling units
* The probe loads nothing. With the top plates at VCM, it is the sampled input.
Bm2_sampled m2_sampled 0 v = (v(xm2_mdac1.bp1) + v(xm2_mdac1.bp2) + v(xm2_mdac1.bp3) + v(xm2_mdac1.bp4) + v(xm2_mdac1.bp5) + v(xm2_mdac1.bp6) + v(xm2_mdac1.bp7) + v(xm2_mdac1.bp8))/8 - v(m2_sp) - ((v(xm2_mdac1.bn1) + v(xm2_mdac1.bn2) + v(xm2_mdac1.bn3) + v(xm2_mdac1.bn4) + v(xm2_mdac1.bn5) + v(xm2_mdac1.bn6) + v(xm2_mdac1.bn7) + v(xm2_mdac1.bn8))/8 - v(m2_sn))

.control
op
let vocm_amplify_mv = 1000*((v(m1_outp) + v(m1_outn))/2 - v(vcm))
let vocm_sample_mv = 1000*((v(m2_outp) + v(m2_outn))/2 - v(vcm))
echo "output common mode from VCM: amplify $&vocm_amplify_mv mV, sample $&vocm_sample_mv mV"

* integrate the amplify-phase noise at the amplifier output
noise v(m1_outp, m1_outn) Vinp dec 20 10k 10g
let peak_uv = 1e6*vecmax(noise1.onoise_spectrum)
echo "amplify phase: largest output density $&peak_uv uV/rtHz"

* integrate the sample-phase noise across the sampling units
noise v(m2_sampled) Vinp dec 20 10k 10g
let amplify_v2 = noise2.onoise_total^2
let sample_v2 = noise4.onoise_total^2

* refer both to the input and count in LSB of 2.4 V / 256
let lsb = 2.4/256
let amplify_out_uv = 1e6*sqrt(amplify_v2)
let amplify_in_uv = amplify_out_uv/4
let sample_in_uv = 1e6*sqrt(sample_v2)
let total_in_uv = sqrt(amplify_in_uv^2 + sample_in_uv^2)
let total_in_lsb = 1e-6*total_in_uv/lsb
let finite = (amplify_v2 gt 0) and (sample_v2 gt 0) and (amplify_v2 lt 1) and (sample_v2 lt 1)
if finite
  echo "noise_out_uv = $&amplify_out_uv"
  echo "noise_amplify_in_uv = $&amplify_in_uv"
  echo "noise_sample_in_uv = $&sample_in_uv"
  echo "noise_in_uv = $&total_in_uv"
  echo "noise_in_lsb = $&total_in_lsb"
else
  echo "Error: integrated noise is not a positive finite number"
end
.endc
.end
