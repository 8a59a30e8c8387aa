Bias currents after the range pin toggles
.param fs=10e6 vctl_nom=0.908
.include $ROOT/tb/sources.spice

* input at mid-scale
Vinp vinp_source 0 1.5
Rinp vinp_source vinp 200
Vinn vinn_source 0 1.5
Rinn vinn_source vinn 200

* both MDACs' decisions held at d = 4 through 1 kohm
Vhigh decide_high 0 {vdd}
Vlow decide_low 0 0
Rt1_7 decide_low t1_7 1k
Rt2_7 decide_low t2_7 1k
Rt1_6 decide_low t1_6 1k
Rt2_6 decide_low t2_6 1k
Rt1_5 decide_low t1_5 1k
Rt2_5 decide_low t2_5 1k
Rt1_4 decide_high t1_4 1k
Rt2_4 decide_high t2_4 1k
Rt1_3 decide_high t1_3 1k
Rt2_3 decide_high t2_3 1k
Rt1_2 decide_high t1_2 1k
Rt2_2 decide_high t2_2 1k
Rt1_1 decide_high t1_1 1k
Rt2_1 decide_high t2_1 1k

* range pin: high range, low range after t_low, high again after t_high
.param t_low=1u t_high=6.05u t_end=11u
Vlp lp_source 0 pwl(0 0 {t_low} 0 {t_low + edge} {vddl} {t_high} {vddl} {t_high + edge} 0)
Rlp lp_source lp 50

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

* KLU for speed; the relaxed tolerances of the converter bench stalled at ss_cold
.option klu

.ic v(cmfb)={vctl_nom}

* read at the end of the MDAC1 amplify phase: 2 us after each toggle, and at the end of each range
.param amplify_end={period/2 + edge + pulse_width}
.csparam t_low_2us={(ceil((t_low + 2u)/period) - 1)*period + amplify_end}
.csparam t_high_2us={(ceil((t_high + 2u)/period) - 1)*period + amplify_end}
.csparam t_high_first={(floor(t_low/period) - 1)*period + amplify_end}
.csparam t_low_final={(floor(t_high/period) - 1)*period + amplify_end}
.csparam t_high_final={(floor(t_end/period) - 1)*period + amplify_end}
.csparam tstop={t_end}

.control
save i(vm_tail) i(vm_stage2) i(vm_casc) i(vm_cmfb)
tran 1n $&tstop
foreach current tail stage2 casc cmfb
  meas tran high_first_$current find i(vm_$current) at=$&t_high_first
  meas tran low_2us_$current find i(vm_$current) at=$&t_low_2us
  meas tran low_final_$current find i(vm_$current) at=$&t_low_final
  meas tran high_2us_$current find i(vm_$current) at=$&t_high_2us
  meas tran high_final_$current find i(vm_$current) at=$&t_high_final
  let to_low = 100*abs(low_2us_$current/low_final_$current - 1)
  let to_high = 100*abs(high_2us_$current/high_final_$current - 1)
  let ratio = low_final_$current/high_final_$current
  let ratio_error = 100*abs(ratio/0.25 - 1)
  let high_ua = 1e6*high_final_$current
  let low_ua = 1e6*low_final_$current
  echo "bias current $current: $&high_ua uA high, $&low_ua uA low"
  echo "settle_error_pct = $&to_low"
  echo "settle_error_pct = $&to_high"
  echo "ratio_error_pct = $&ratio_error"
end
.endc
.end
