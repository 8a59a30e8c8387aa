* Gavra whole-converter bench body
* The including deck sets fs, signal_bin, settle_cycles, lp_level and vctl_nom.

.include $ROOT/spice/flash3.spice
.include $ROOT/spice/flash4.spice
.include $ROOT/spice/gavra_core.spice
.include $ROOT/tb/sources.spice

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

* converter
xcore vdda vddl 0 vinp vinn vrefp vrefn vcm q1 q2 q1e q2e lp clkl
+ t1l7 t1l6 t1l5 t1l4 t1l3 t1l2 t1l1
+ t2l7 t2l6 t2l5 t2l4 t2l3 t2l2 t2l1
+ t3l15 t3l14 t3l13 t3l12 t3l11 t3l10 t3l9 t3l8 t3l7 t3l6 t3l5 t3l4 t3l3 t3l2 t3l1
+ gavra_core

* correction logic in Icarus
* One threshold for both levels: an unknown state between them would give the
* logic two clock edges for one.
abridge_in [rst_n clkl t3l15 t3l14 t3l13 t3l12 t3l11 t3l10 t3l9 t3l8 t3l7 t3l6 t3l5 t3l4 t3l3 t3l2 t3l1 t2l7 t2l6 t2l5 t2l4 t2l3 t2l2 t2l1 t1l7 t1l6 t1l5 t1l4 t1l3 t1l2 t1l1]
+ [d_rst_n d_clkl d_t3l15 d_t3l14 d_t3l13 d_t3l12 d_t3l11 d_t3l10 d_t3l9 d_t3l8 d_t3l7 d_t3l6 d_t3l5 d_t3l4 d_t3l3 d_t3l2 d_t3l1 d_t2l7 d_t2l6 d_t2l5 d_t2l4 d_t2l3 d_t2l2 d_t2l1 d_t1l7 d_t1l6 d_t1l5 d_t1l4 d_t1l3 d_t1l2 d_t1l1] to_logic
.model to_logic adc_bridge in_low=0.55 in_high=0.55 rise_delay=10p fall_delay=10p
acorrect [d_rst_n d_clkl d_t3l15 d_t3l14 d_t3l13 d_t3l12 d_t3l11 d_t3l10 d_t3l9 d_t3l8 d_t3l7 d_t3l6 d_t3l5 d_t3l4 d_t3l3 d_t3l2 d_t3l1 d_t2l7 d_t2l6 d_t2l5 d_t2l4 d_t2l3 d_t2l2 d_t2l1 d_t1l7 d_t1l6 d_t1l5 d_t1l4 d_t1l3 d_t1l2 d_t1l1] [d7 d6 d5 d4 d3 d2 d1 d0] correct
* The output delay of 20 ns is longer than the largest time step (16 ns at most),
* so d_cosim always hands a new code straight on and never cuts back a step that
* Icarus has already passed: with 10 ps, the 2.5 MS/s run stopped on a time
* reversal at ss_cold and on a 5e-21 s step at tt. The code is read half a
* period after the clock edge, so the delay moves no code that is read.
.model correct d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/gavra_correct.vvp"] delay=20n
abridge_out [d7 d6 d5 d4 d3 d2 d1 d0] [b7 b6 b5 b4 b3 b2 b1 b0] to_code
* 1 ns edges: the code nodes drive nothing, so fast edges only add time steps
.model to_code dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
Bcode code 0 v=128*v(b7) + 64*v(b6) + 32*v(b5) + 16*v(b4) + 8*v(b3) + 4*v(b2) + 2*v(b1) + 1*v(b0)

* step control
* The whole converter needs looser tolerances than the block benches to finish
* in CI: each accepted step costs about 50 ms of PSP evaluations.
.option reltol=2e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13 klu

* common-mode loop starts at its nominal control voltage
.ic v(xcore.cmfb)={vctl_nom}

* values for the control section
.csparam fs_hz={fs} fin_hz={fin} first_s={first_sample} period_s={period}
.csparam latency_n={latency} samples_n={samples} bin_n={signal_bin} phase={phase_deg}
.csparam vdd_v={vdd} vddl_v={vddl} tstop={cycles*period} cycle_start={settle_cycles*period}
.csparam tstep={min(period/25, 16n)}
.csparam amplitude_v={amplitude} edge_s={edge} gap_s={gap} early_s={early}

.control
save v(code) v(xcore.outp) v(xcore.outn) i(vdda) i(vddl) i(vrefp) i(vrefn) i(vvcm)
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
wrdata code.txt v(code)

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
