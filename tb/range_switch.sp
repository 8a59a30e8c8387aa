Bias and amplifier currents after a range change
.option rshunt=1e12
* reltol 1e-3 and the amp bench's absolute tolerances in place of the kit header's:
* the settling errors within 0.002% and the range ratios within 0.006% of reltol
* 1e-4 at tt, in half the time (converter run-time note)
.option klu reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13
* trtol = 1 keeps the step short at the phase edges, as in the converter bench
* (converter time step note)
.option trtol=1
.param vctl_nom=0.908

* range changes, each on a cycle boundary of both clock rates
.param period_high=100n period_low=400n
.param t_low=1u t_high=6.2u t_end=11.2u
.param edge=0.5n gap=2n early=1.5n
.param width_high={period_high/2 - gap - 2*edge}
.param width_low={period_low/2 - gap - 2*edge}

* supplies
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

* references, each through 20 ohm with 1 nF
Vrefp vrefp_source 0 2.1
Rrefp vrefp_source vrefp 20
Crefp vrefp 0 1n
Vrefn vrefn_source 0 0.9
Rrefn vrefn_source vrefn 20
Crefn vrefn 0 1n
Vvcm vcm_source 0 1.5
Rvcm vcm_source vcm 20
Cvcm vcm 0 1n

* phases at 10 MS/s, then 2.5 MS/s from t_low, then 10 MS/s again from t_high
* Each rate has its own source, delayed to its first cycle boundary, and the
* bench switches between them one edge after a boundary, where both stand at the
* same level. Every phase starts high, as in tb/phases.spice. The sources are
* repeating PWL sources, as in tb/phases.spice: with pulse sources and trtol 7
* the run stopped on "timestep too small" at vrefp at the crossings sf_cold_hi
* (150 ns, a rising edge of q2) and ff_cold_hi (2.2 us), the failure of the
* converter time step note.
Vq1_first q1_first 0 pwl(0 {vdd} {edge} {vdd} {edge + width_high} {vdd} {2*edge + width_high} 0
+ {period_high} 0 {period_high + edge} {vdd} r={edge})
Vq1_low q1_low 0 pwl(0 {vdd} {edge} {vdd} {edge + width_low} {vdd} {2*edge + width_low} 0
+ {period_low} 0 {period_low + edge} {vdd} r={edge} td={t_low})
Vq1_back q1_back 0 pwl(0 {vdd} {edge} {vdd} {edge + width_high} {vdd} {2*edge + width_high} 0
+ {period_high} 0 {period_high + edge} {vdd} r={edge} td={t_high})
Bq1 q1_source 0 v = time < {t_low + edge} ? v(q1_first) : (time < {t_high + edge} ? v(q1_low) : v(q1_back))
Rq1 q1_source q1 50

Vq2_first q2_first 0 pwl(0 {vdd} {edge} {vdd} {2*edge} 0 {period_high/2} 0 {period_high/2 + edge} {vdd}
+ {period_high/2 + edge + width_high} {vdd} {period_high/2 + 2*edge + width_high} 0 {period_high + 2*edge} 0 r={2*edge})
Vq2_low q2_low 0 pwl(0 0 {period_low/2} 0 {period_low/2 + edge} {vdd}
+ {period_low/2 + edge + width_low} {vdd} {period_low/2 + 2*edge + width_low} 0 {period_low} 0 r=0 td={t_low})
Vq2_back q2_back 0 pwl(0 0 {period_high/2} 0 {period_high/2 + edge} {vdd}
+ {period_high/2 + edge + width_high} {vdd} {period_high/2 + 2*edge + width_high} 0 {period_high} 0 r=0 td={t_high})
Bq2 q2_source 0 v = time < {t_low + edge} ? v(q2_first) : (time < {t_high + edge} ? v(q2_low) : v(q2_back))
Rq2 q2_source q2 50

Vq1e_first q1e_first 0 pwl(0 {vdd} {edge} {vdd} {edge + width_high - early} {vdd} {2*edge + width_high - early} 0
+ {period_high} 0 {period_high + edge} {vdd} r={edge})
Vq1e_low q1e_low 0 pwl(0 {vdd} {edge} {vdd} {edge + width_low - early} {vdd} {2*edge + width_low - early} 0
+ {period_low} 0 {period_low + edge} {vdd} r={edge} td={t_low})
Vq1e_back q1e_back 0 pwl(0 {vdd} {edge} {vdd} {edge + width_high - early} {vdd} {2*edge + width_high - early} 0
+ {period_high} 0 {period_high + edge} {vdd} r={edge} td={t_high})
Bq1e q1e_source 0 v = time < {t_low + edge} ? v(q1e_first) : (time < {t_high + edge} ? v(q1e_low) : v(q1e_back))
Rq1e q1e_source q1e 50

Vq2e_first q2e_first 0 pwl(0 {vdd} {edge} {vdd} {2*edge} 0 {period_high/2} 0 {period_high/2 + edge} {vdd}
+ {period_high/2 + edge + width_high - early} {vdd} {period_high/2 + 2*edge + width_high - early} 0 {period_high + 2*edge} 0 r={2*edge})
Vq2e_low q2e_low 0 pwl(0 0 {period_low/2} 0 {period_low/2 + edge} {vdd}
+ {period_low/2 + edge + width_low - early} {vdd} {period_low/2 + 2*edge + width_low - early} 0 {period_low} 0 r=0 td={t_low})
Vq2e_back q2e_back 0 pwl(0 0 {period_high/2} 0 {period_high/2 + edge} {vdd}
+ {period_high/2 + edge + width_high - early} {vdd} {period_high/2 + 2*edge + width_high - early} 0 {period_high} 0 r=0 td={t_high})
Bq2e q2e_source 0 v = time < {t_low + edge} ? v(q2e_first) : (time < {t_high + edge} ? v(q2e_low) : v(q2e_back))
Rq2e q2e_source q2e 50

* range pin, toggled with the clock rate
Vlp lp_source 0 pwl(0 0 {t_low} 0 {t_low + edge} {vddl} {t_high} {vddl} {t_high + edge} 0)
Rlp lp_source lp 50

* input at mid-scale
Vinp vinp_source 0 1.5
Rinp vinp_source vinp 200
Vinn vinn_source 0 1.5
Rinn vinn_source vinn 200

* decisions held through 1 kohm: MDAC1 at d = 4, MDAC2 at d = 2
* These are the decisions that the flashes take for a mid-scale input, so both
* residues stay at -0.6 V differential. MDAC2 held at d = 4 as well would be asked
* for -3.0 V and drive the amplifier to its rails in every MDAC2 amplify phase.
Vhigh decide_high 0 {vdd}
Vlow decide_low 0 0
Rt1_7 decide_low t1_7 1k
Rt2_7 decide_low t2_7 1k
Rt1_6 decide_low t1_6 1k
Rt2_6 decide_low t2_6 1k
Rt1_5 decide_low t1_5 1k
Rt2_5 decide_low t2_5 1k
Rt1_4 decide_high t1_4 1k
Rt2_4 decide_low t2_4 1k
Rt1_3 decide_high t1_3 1k
Rt2_3 decide_low t2_3 1k
Rt1_2 decide_high t1_2 1k
Rt2_2 decide_high t2_2 1k
Rt1_1 decide_high t1_1 1k
Rt2_1 decide_high t2_1 1k

* range shifter, bias and the clocked amplifier with both MDACs
xshift_up vdda vddl 0 lp lph shift_up
xbias vdda 0 lph bias_tail bias_stage2 bias_casc bias_cmfb bias
Vm_tail bias_tail iamp_tail 0
Vm_stage2 iamp_stage2 bias_stage2 0
Vm_casc bias_casc iamp_casc 0
Vm_cmfb bias_cmfb icmfb 0
xamp vdda 0 x1n x1p x2n x2p outp outn q1 q2 cmfb iamp_tail iamp_stage2 iamp_casc amp
xcmfb vdda 0 outp outn vcm cmfb q1 q2 icmfb cmfb
xmdac1 vdda 0 vinp vinn x1p x1n outp outn t1_7 t1_6 t1_5 t1_4 t1_3 t1_2 t1_1 vrefp vrefn vcm q1 q1e q2 mdac
xmdac2 vdda 0 outp outn x2p x2n outp outn t2_7 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 vrefp vrefn vcm q2 q2e q1 mdac

* replicas of the amplifier's own current devices on copies of its node voltages
* None of these currents reaches a port, and an ammeter inside the cell would not
* survive extraction, so each replica sees the labelled nets and ports of the
* cell through unity buffers and loads none of them. Keep the sizes equal to
* Mtail1, Mlp, Mln, Mskp and Mskn in xschem/amp.sch. One tail unit is read, and
* each of the 17 units that conduct in both amplify phases carries its current.
Etail_gate tail_gate 0 iamp_tail 0 1
Etail_drain tail_drain 0 xamp.tail 0 1
Vm_amp_tail tail_drain tail_replica 0
Xtail_replica tail_replica tail_gate 0 0 sg13_hv_nmos w=12u l=3u ng=1
Eload_gate load_gate 0 xamp.vgl 0 1
Eload_p_drain load_p_drain 0 xamp.lp 0 1
Vm_amp_load_p load_p_replica load_p_drain 0
Xload_p_replica load_p_replica load_gate vdda vdda sg13_hv_pmos w=27.2u l=0.5u ng=17
Eload_n_drain load_n_drain 0 xamp.ln 0 1
Vm_amp_load_n load_n_replica load_n_drain 0
Xload_n_replica load_n_replica load_gate vdda vdda sg13_hv_pmos w=27.2u l=0.5u ng=17
Esink_gate sink_gate 0 cmfb 0 1
Esink_p_drain sink_p_drain 0 outp 0 1
Vm_amp_sink_p sink_p_drain sink_p_replica 0
Xsink_p_replica sink_p_replica sink_gate 0 0 sg13_hv_nmos w=72u l=1u ng=36
Esink_n_drain sink_n_drain 0 outn 0 1
Vm_amp_sink_n sink_n_drain sink_n_replica 0
Xsink_n_replica sink_n_replica sink_gate 0 0 sg13_hv_nmos w=72u l=1u ng=36

.ic v(cmfb)={vctl_nom}

* read at the end of the MDAC1 amplify phase
* 2 us is a whole number of cycles at both rates, so the last amplify phase that
* ends within 2 us of a toggle ends one gap and one edge before it.
.csparam t_low_v={t_low} t_high_v={t_high} t_end_v={t_end}
.csparam period_high_v={period_high} period_low_v={period_low} lag={gap + edge}
.csparam lag_flash3={gap + edge + early}

.control
save i(vm_tail) i(vm_stage2) i(vm_casc) i(vm_cmfb) i(vm_amp_tail) i(vm_amp_load_p) i(vm_amp_load_n) i(vm_amp_sink_p) i(vm_amp_sink_n) v(outp) v(outn) v(vcm)
tran 1n $&t_end_v

* output common mode against VCM
let vocm = (v(outp) + v(outn))/2 - v(vcm)

* currents at the end of each range and 2 us after each toggle
let t_high_first = t_low_v - lag
let t_low_2us = t_low_v + 2e-6 - lag
let t_low_final = t_high_v - lag
let t_high_2us = t_high_v + 2e-6 - lag
let t_high_final = t_end_v - lag
foreach current tail stage2 casc cmfb amp_tail amp_load_p amp_load_n amp_sink_p amp_sink_n
  meas tran high_first_$current find i(vm_$current) at=$&t_high_first
  meas tran low_2us_$current find i(vm_$current) at=$&t_low_2us
  meas tran low_final_$current find i(vm_$current) at=$&t_low_final
  meas tran high_2us_$current find i(vm_$current) at=$&t_high_2us
  meas tran high_final_$current find i(vm_$current) at=$&t_high_final
  let to_low = 100*abs(low_2us_$current/low_final_$current - 1)
  let to_high = 100*abs(high_2us_$current/high_final_$current - 1)
  let high_ua = 1e6*high_final_$current
  let low_ua = 1e6*low_final_$current
  echo "current $current: $&high_ua uA high, $&low_ua uA low"
  echo "settle_error_pct = $&to_low"
  echo "settle_error_pct = $&to_high"
end

* bias cell outputs: low range against one quarter of the high range before and after
foreach current tail stage2 casc cmfb
  let ratio_first = 100*abs(low_final_$current/high_first_$current/0.25 - 1)
  let ratio_final = 100*abs(low_final_$current/high_final_$current/0.25 - 1)
  echo "ratio_error_pct = $&ratio_first"
  echo "ratio_error_pct = $&ratio_final"
end

* output common mode 2 us after each toggle
meas tran vocm_low_2us find vocm at=$&t_low_2us
meas tran vocm_high_2us find vocm at=$&t_high_2us
meas tran vocm_low_final find vocm at=$&t_low_final
meas tran vocm_high_final find vocm at=$&t_high_final
let vocm_mv = 1000*vocm_low_2us
echo "vocm_2us_mv = $&vocm_mv"
let vocm_mv = 1000*vocm_high_2us
echo "vocm_2us_mv = $&vocm_mv"
let vocm_low_mv = 1000*vocm_low_final
let vocm_high_mv = 1000*vocm_high_final
echo "output common mode settled at $&vocm_low_mv mV low, $&vocm_high_mv mV high"

* output common mode at FLASH3's decision 2 us after each toggle
* FLASH3 decides at the falling edge of q1e, the end of MDAC2's amplify phase, and
* each value is read where that edge starts, in the last cycle before the 2 us mark.
let t_low_flash3 = t_low_v + 2e-6 - period_low_v/2 - lag_flash3
let t_high_flash3 = t_high_v + 2e-6 - period_high_v/2 - lag_flash3
meas tran vocm_flash3_low find vocm at=$&t_low_flash3
meas tran vocm_flash3_high find vocm at=$&t_high_flash3
let vocm_flash3_mv = 1000*vocm_flash3_low
echo "vocm_flash3_mv = $&vocm_flash3_mv"
let vocm_flash3_mv = 1000*vocm_flash3_high
echo "vocm_flash3_mv = $&vocm_flash3_mv"

* count conversions after each toggle until all is settled
* A conversion is counted invalid until, at the end of its MDAC1 amplify phase,
* the output common mode is within 5 mV of its settled value and every current
* above is within 1% of its final value.
let starts = vector(2)
let starts[0] = t_low_v
let starts[1] = t_high_v
let periods = vector(2)
let periods[0] = period_low_v
let periods[1] = period_high_v
let stops = vector(2)
let stops[0] = t_high_v
let stops[1] = t_end_v
foreach range 0 1
  let which = $range
  let period = periods[$range]
  let cycle = 0
  let invalid = 0
  let at = starts[$range] + period - lag
  while at < stops[$range]
    * each reading is removed before it is measured again, so that a failed
    * measure leaves no value of the cycle before
    unlet vocm_now
    meas tran vocm_now find vocm at=$&at
    let settled = vocm_low_final*(1 - which) + vocm_high_final*which
    let bad = abs(vocm_now - settled) gt 5e-3
    foreach current tail stage2 casc cmfb amp_tail amp_load_p amp_load_n amp_sink_p amp_sink_n
      unlet now
      meas tran now find i(vm_$current) at=$&at
      let settled = low_final_$current*(1 - which) + high_final_$current*which
      let bad = bad or (abs(now/settled - 1) gt 0.01)
    end
    let cycle = cycle + 1
    if bad > 0
      let invalid = cycle
    end
    let at = starts[$range] + (cycle + 1)*period - lag
  end
  echo "invalid_conversions = $&invalid"
end
.endc
.end
