MDAC1 interstage gain with its next stage
.include $ROOT/spice/flash3.spice
.include $ROOT/spice/flash4.spice

.param fs=10e6 vctl_nom=0.908
.include $ROOT/tb/sources.spice
.include $ROOT/tb/phases.spice

* operating point
* 1 Tohm from every node gives the floating summing nodes and latches a DC path.
* The converter bench runs without it (converter bench rshunt note); this bench
* has not been run without it.
.option rshunt=1e12

* two inputs in the region where four comparators fire
.param level_a=0.05 level_b=0.20 cycles_each=4
.param t_switch={cycles_each*period}
Vinp vinp_source 0 pwl(0 {1.5 + 0.6*level_a} {t_switch} {1.5 + 0.6*level_a} {t_switch + 1n} {1.5 + 0.6*level_b})
Rinp vinp_source vinp 200
Vinn vinn_source 0 pwl(0 {1.5 - 0.6*level_a} {t_switch} {1.5 - 0.6*level_a} {t_switch + 1n} {1.5 - 0.6*level_b})
Rinn vinn_source vinn 200

* FLASH1 decision held at d1 = 4 through 1 kohm
Vhigh t1_high 0 {vdd}
Vlow t1_low 0 0
Rt1_7 t1_low t1_7 1k
Rt1_6 t1_low t1_6 1k
Rt1_5 t1_low t1_5 1k
Rt1_4 t1_high t1_4 1k
Rt1_3 t1_high t1_3 1k
Rt1_2 t1_high t1_2 1k
Rt1_1 t1_high t1_1 1k

* high range
Vlph lph 0 0

* MDAC1 with the amplifier and its next stage
xbias vdda 0 lph iamp_tail iamp_stage2 iamp_casc icmfb bias
xamp vdda 0 x1n x1p x2n x2p outp outn q1 q2 cmfb iamp_tail iamp_stage2 iamp_casc amp
xcmfb vdda 0 outp outn vcm cmfb q1 q2 icmfb cmfb
xmdac1 vdda 0 vinp vinn x1p x1n outp outn t1_7 t1_6 t1_5 t1_4 t1_3 t1_2 t1_1 vrefp vrefn vcm q1 q1e q2 mdac
xmdac2 vdda 0 outp outn x2p x2n outp outn t2_7 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 vrefp vrefn vcm q2 q2e q1 mdac
xladder 0 vrefp vrefn tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 ladder
xflash2 vdda 0 outp outn q2 t2_7 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 tap14 tap12 tap10 tap8 tap6 tap4 tap2 flash3
xflash3 vdda 0 outp outn q1e t3_15 t3_14 t3_13 t3_12 t3_11 t3_10 t3_9 t3_8 t3_7 t3_6 t3_5 t3_4 t3_3 t3_2 t3_1 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 flash4
Cw_outp outp 0 40f
Cw_outn outn 0 40f

* every output latch of FLASH2 and FLASH3 starts with its decision low
* The operating point otherwise leaves the NOR latch behind each comparator at
* its metastable point, and they resolved together in the first nanoseconds, as
* in the converter bench (converter time step note); the first clock edges
* overwrite the start.
.ic v(xflash2.xcomp1.lq)=0 v(xflash2.xcomp2.lq)=0 v(xflash2.xcomp3.lq)=0
+ v(xflash2.xcomp4.lq)=0 v(xflash2.xcomp5.lq)=0 v(xflash2.xcomp6.lq)=0
+ v(xflash2.xcomp7.lq)=0
.ic v(xflash3.xcomp1.lq)=0 v(xflash3.xcomp2.lq)=0 v(xflash3.xcomp3.lq)=0
+ v(xflash3.xcomp4.lq)=0 v(xflash3.xcomp5.lq)=0 v(xflash3.xcomp6.lq)=0
+ v(xflash3.xcomp7.lq)=0 v(xflash3.xcomp8.lq)=0 v(xflash3.xcomp9.lq)=0
+ v(xflash3.xcomp10.lq)=0 v(xflash3.xcomp11.lq)=0 v(xflash3.xcomp12.lq)=0
+ v(xflash3.xcomp13.lq)=0 v(xflash3.xcomp14.lq)=0 v(xflash3.xcomp15.lq)=0

* KLU for speed; reltol 5e-4 in place of the kit header's 1e-4 (converter
* run-time note). trtol = 1 keeps the step short where the comparators reset
* and decide: with the default of 7, sample 15 of a CI run stopped on "timestep
* too small" at 198.6 ns, the failure of the converter time step note.
.option klu reltol=5e-4 abstol=1e-10 vntol=1e-5 chgtol=1e-13 trtol=1

.ic v(cmfb)={vctl_nom}

* residues at MDAC2's sampling instant, last cycle of each level
.param t_residue={period/2 + edge + pulse_width - early + edge/2}
.csparam t_a={(cycles_each - 1)*period + t_residue} t_b={(2*cycles_each - 1)*period + t_residue}
.csparam t_in_a={(cycles_each - 1)*period + edge + pulse_width - early}
.csparam t_in_b={(2*cycles_each - 1)*period + edge + pulse_width - early}
.csparam tstop={2*cycles_each*period}

.control
save v(outp) v(outn) v(vinp) v(vinn)
tran 1n $&tstop
meas tran outp_a find v(outp) at=$&t_a
meas tran outn_a find v(outn) at=$&t_a
meas tran outp_b find v(outp) at=$&t_b
meas tran outn_b find v(outn) at=$&t_b
meas tran inp_a find v(vinp) at=$&t_in_a
meas tran inn_a find v(vinn) at=$&t_in_a
meas tran inp_b find v(vinp) at=$&t_in_b
meas tran inn_b find v(vinn) at=$&t_in_b
let gain = ((outp_b - outn_b) - (outp_a - outn_a))/((inp_b - inn_b) - (inp_a - inn_a))
let gain_error_pct = (gain/4 - 1)*100
echo "gain = $&gain"
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
