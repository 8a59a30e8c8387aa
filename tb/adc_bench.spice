* Gavra whole-converter bench body
* The including deck sets fs, signal_bin, settle_cycles, lp_level and vctl_nom.

.include $ROOT/spice/flash3.spice
.include $ROOT/spice/flash4.spice
.include $ROOT/spice/gavra_core.spice
.include $ROOT/tb/sources.spice
.include $ROOT/tb/phases.spice

* timing
.param samples=128 latency=3
.param fin={signal_bin*fs/samples}
.param sample_offset={edge + pulse_width - early + edge/2}
.param first_sample={settle_cycles*period + sample_offset}
.param cycles={settle_cycles + samples + latency + 1}
.param amplitude={1.2*10**(-0.5/20)} phase_deg=20

* differential sine through 200 ohm per side
Vinp vinp_source 0 sin(1.5 {amplitude/2} {fin} 0 0 {phase_deg})
Rinp vinp_source vinp 200
Vinn vinn_source 0 sin(1.5 {-amplitude/2} {fin} 0 0 {phase_deg})
Rinn vinn_source vinn 200

* range pin and reset on vddl
Vlp lp_source 0 {lp_level*vddl}
Rlp lp_source lp 50
Vrst rst_source 0 pwl(0 0 {2*period} 0 {2*period + edge} {vddl})
Rrst rst_source rst_n 50

* converter with its decision loads, step control and start
.include $ROOT/tb/core_bench.spice

* values for the control section
.csparam fs_hz={fs} fin_hz={fin} first_s={first_sample} period_s={period}
.csparam latency_n={latency} samples_n={samples} bin_n={signal_bin} phase={phase_deg}
.csparam vdd_v={vdd} vddl_v={vddl} tstop={cycles*period} cycle_start={settle_cycles*period}
.csparam tstep={min(period/25, 16n)}
.csparam amplitude_v={amplitude} edge_s={edge} gap_s={gap} early_s={early}
.param cosim=0
.csparam cosim_logic={cosim}

.control
save v(xcore.outp) v(xcore.outn) i(vdda) i(vddl) i(vrefp) i(vrefn) i(vvcm)
save v(rst_n) v(clkl) v(t3l15) v(t3l14) v(t3l13) v(t3l12) v(t3l11) v(t3l10) v(t3l9) v(t3l8)
save v(t3l7) v(t3l6) v(t3l5) v(t3l4) v(t3l3) v(t3l2) v(t3l1) v(t2l7) v(t2l6) v(t2l5)
save v(t2l4) v(t2l3) v(t2l2) v(t2l1) v(t1l7) v(t1l6) v(t1l5) v(t1l4) v(t1l3) v(t1l2) v(t1l1)
if cosim_logic = 1
  save v(code)
end
tran $&tstep $&tstop

* stimulus for the spectrum
echo "fs_hz $&fs_hz" > stimulus.txt
echo "cycle_start_s $&cycle_start" >> stimulus.txt
echo "fin_hz $&fin_hz" >> stimulus.txt
echo "first_sample_s $&first_s" >> stimulus.txt
echo "period_s $&period_s" >> stimulus.txt
echo "latency $&latency_n" >> stimulus.txt
echo "samples $&samples_n" >> stimulus.txt
echo "signal_bin $&bin_n" >> stimulus.txt
echo "phase_deg $&phase" >> stimulus.txt
echo "amplitude_v $&amplitude_v" >> stimulus.txt
echo "vcm_v 1.5" >> stimulus.txt
echo "edge_s $&edge_s" >> stimulus.txt
echo "gap_s $&gap_s" >> stimulus.txt
echo "early_s $&early_s" >> stimulus.txt
echo "vddl_v $&vddl_v" >> stimulus.txt
if cosim_logic = 1
  wrdata cosim_code.txt v(code)
end

* logic inputs for the replay of the correction logic
set wr_singlescale
set wr_vecnames
wrdata decisions.txt v(rst_n) v(clkl) v(t3l15) v(t3l14) v(t3l13) v(t3l12) v(t3l11) v(t3l10) v(t3l9) v(t3l8) v(t3l7) v(t3l6) v(t3l5) v(t3l4) v(t3l3) v(t3l2) v(t3l1) v(t2l7) v(t2l6) v(t2l5) v(t2l4) v(t2l3) v(t2l2) v(t2l1) v(t1l7) v(t1l6) v(t1l5) v(t1l4) v(t1l3) v(t1l2) v(t1l1)

* output common mode at the first sample and at FLASH3's first decision
let t_mdac1 = first_s + period_s/2
let t_flash3 = first_s + period_s
meas tran outp_mdac1 find v(xcore.outp) at=$&t_mdac1
meas tran outn_mdac1 find v(xcore.outn) at=$&t_mdac1
meas tran outp_flash3 find v(xcore.outp) at=$&t_flash3
meas tran outn_flash3 find v(xcore.outn) at=$&t_flash3
let vocm_error_mv = ((outp_mdac1 + outn_mdac1)/2 - 1.5)*1000
let vocm_flash3_error_mv = ((outp_flash3 + outn_flash3)/2 - 1.5)*1000
echo "vocm_error_mv = $&vocm_error_mv"
echo "vocm_flash3_error_mv = $&vocm_flash3_error_mv"

* output common mode at every FLASH3 decision of the record
* FLASH3 decides on sample n at the falling edge of q1e one period later. Each value
* is read where that edge starts, between the two time points around it, and both
* extremes are printed only if every decision lies inside the run.
let vocm_record = (v(xcore.outp) + v(xcore.outn))/2 - 1.5
let points = length(time)
let decision = 1
let found = 0
let vocm_flash3_max = -1e9
let vocm_flash3_min = 1e9
while decision <= samples_n
  let t_decision = first_s - edge_s/2 + decision*period_s
  let index = floor(points - mean(time ge t_decision)*points + 0.5)
  if index > 0 and index < points
    let before = index - 1
    let vocm_decision = vocm_record[before] + (vocm_record[index] - vocm_record[before])*(t_decision - time[before])/(time[index] - time[before])
    if vocm_decision > vocm_flash3_max
      let vocm_flash3_max = vocm_decision
    end
    if vocm_decision < vocm_flash3_min
      let vocm_flash3_min = vocm_decision
    end
    let found = found + 1
  end
  let decision = decision + 1
end
if found eq samples_n
  let vocm_flash3_mv = 1000*vocm_flash3_max
  echo "vocm_flash3_mv = $&vocm_flash3_mv"
  let vocm_flash3_mv = 1000*vocm_flash3_min
  echo "vocm_flash3_mv = $&vocm_flash3_mv"
else
  echo "only $&found of $&samples_n FLASH3 decisions lie inside the run"
end

* power of supplies and references over the record
let t_begin = first_s
let t_end = first_s + samples_n*period_s
meas tran i_vdda avg i(vdda) from=$&t_begin to=$&t_end
meas tran i_vddl avg i(vddl) from=$&t_begin to=$&t_end
meas tran i_vrefp avg i(vrefp) from=$&t_begin to=$&t_end
meas tran i_vrefn avg i(vrefn) from=$&t_begin to=$&t_end
meas tran i_vcm avg i(vvcm) from=$&t_begin to=$&t_end
let power_mw = -1000*(vdd_v*i_vdda + vddl_v*i_vddl + 2.1*i_vrefp + 0.9*i_vrefn + 1.5*i_vcm)
echo "power_mw = $&power_mw"
.endc
