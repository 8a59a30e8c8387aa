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

* converter
xcore vdda vddl 0 vinp vinn vrefp vrefn vcm q1 q2 q1e q2e lp clkl
+ t1l7 t1l6 t1l5 t1l4 t1l3 t1l2 t1l1
+ t2l7 t2l6 t2l5 t2l4 t2l3 t2l2 t2l1
+ t3l15 t3l14 t3l13 t3l12 t3l11 t3l10 t3l9 t3l8 t3l7 t3l6 t3l5 t3l4 t3l3 t3l2 t3l1
+ gavra_core

* logic inputs
* Each decision line is loaded with the routed logic's input buffer
* (sg13g2_buf_1, A, 2.26 fF) and the logic clock with the root of its clock
* tree (sg13g2_buf_4, A, 3.70 fF), pin capacitances from the typical Liberty
* (sg13g2_stdcell_typ_1p20V_25C). The wire is the largest inside the logic in
* the flow's 6_final.spef (3.91 fF on t1[0], 6.92 fF on clk) plus an estimated
* 100 um of metal 2 at 0.1 fF/um from the shifters to the logic's pins.
.param cdecision=16.2f cclock=20.6f
Cclkl clkl 0 {cclock}
Ct1l7 t1l7 0 {cdecision}
Ct1l6 t1l6 0 {cdecision}
Ct1l5 t1l5 0 {cdecision}
Ct1l4 t1l4 0 {cdecision}
Ct1l3 t1l3 0 {cdecision}
Ct1l2 t1l2 0 {cdecision}
Ct1l1 t1l1 0 {cdecision}
Ct2l7 t2l7 0 {cdecision}
Ct2l6 t2l6 0 {cdecision}
Ct2l5 t2l5 0 {cdecision}
Ct2l4 t2l4 0 {cdecision}
Ct2l3 t2l3 0 {cdecision}
Ct2l2 t2l2 0 {cdecision}
Ct2l1 t2l1 0 {cdecision}
Ct3l15 t3l15 0 {cdecision}
Ct3l14 t3l14 0 {cdecision}
Ct3l13 t3l13 0 {cdecision}
Ct3l12 t3l12 0 {cdecision}
Ct3l11 t3l11 0 {cdecision}
Ct3l10 t3l10 0 {cdecision}
Ct3l9 t3l9 0 {cdecision}
Ct3l8 t3l8 0 {cdecision}
Ct3l7 t3l7 0 {cdecision}
Ct3l6 t3l6 0 {cdecision}
Ct3l5 t3l5 0 {cdecision}
Ct3l4 t3l4 0 {cdecision}
Ct3l3 t3l3 0 {cdecision}
Ct3l2 t3l2 0 {cdecision}
Ct3l1 t3l1 0 {cdecision}

* step control
* The whole converter needs looser tolerances than the block benches to finish
* in CI: each accepted step costs about 50 ms of PSP evaluations. trtol = 1 keeps
* the step short where the comparators reset and decide: a step rejected there
* left the Newton iteration of the PSP devices, which have no voltage limiting, to
* restart from a far point and run away to a NaN that every shorter retry
* inherited (converter time step note).
.option reltol=2e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13 trtol=1 klu

* common-mode loop starts at its nominal control voltage
.ic v(xcore.cmfb)={vctl_nom}

* every output latch starts with its decision low
* The operating point otherwise leaves all 29 NOR latches at their metastable
* point, and they resolved together in the first nanoseconds.
.ic v(xcore.xflash1.xcomp1.lq)=0 v(xcore.xflash1.xcomp2.lq)=0 v(xcore.xflash1.xcomp3.lq)=0
+ v(xcore.xflash1.xcomp4.lq)=0 v(xcore.xflash1.xcomp5.lq)=0 v(xcore.xflash1.xcomp6.lq)=0
+ v(xcore.xflash1.xcomp7.lq)=0
.ic v(xcore.xflash2.xcomp1.lq)=0 v(xcore.xflash2.xcomp2.lq)=0 v(xcore.xflash2.xcomp3.lq)=0
+ v(xcore.xflash2.xcomp4.lq)=0 v(xcore.xflash2.xcomp5.lq)=0 v(xcore.xflash2.xcomp6.lq)=0
+ v(xcore.xflash2.xcomp7.lq)=0
.ic v(xcore.xflash3.xcomp1.lq)=0 v(xcore.xflash3.xcomp2.lq)=0 v(xcore.xflash3.xcomp3.lq)=0
+ v(xcore.xflash3.xcomp4.lq)=0 v(xcore.xflash3.xcomp5.lq)=0 v(xcore.xflash3.xcomp6.lq)=0
+ v(xcore.xflash3.xcomp7.lq)=0 v(xcore.xflash3.xcomp8.lq)=0 v(xcore.xflash3.xcomp9.lq)=0
+ v(xcore.xflash3.xcomp10.lq)=0 v(xcore.xflash3.xcomp11.lq)=0 v(xcore.xflash3.xcomp12.lq)=0
+ v(xcore.xflash3.xcomp13.lq)=0 v(xcore.xflash3.xcomp14.lq)=0 v(xcore.xflash3.xcomp15.lq)=0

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
