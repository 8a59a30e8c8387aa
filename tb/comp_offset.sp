Comparator offset at the outermost tap pairs
.param fs=10e6 vcm=1.5
.include $ROOT/tb/sources.spice
.include $ROOT/tb/phases.spice

* operating point
* 1 Tohm from every node gives the floating summing nodes and latches a DC path.
* The converter bench runs without it (converter bench rshunt note); this bench
* has not been run without it.
.option rshunt=1e12

* looser absolute tolerances, as in the amp bench
* Without them one mismatch sample at ff_hot stopped on "timestep too small" at
* vrefp, just after FLASH2's decision.
* reltol 1e-3 in place of the kit header's 1e-4: 89 of the 90 offsets of the 30
* samples at tt on the same bisection step, one a step apart, in half the time
* (converter run-time note)
.option reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-16

.param vprev1=0.9 vd1=0.9 vprev2=0.9 vd2=0.9 vprev3=1.05 vd3=1.05

* one ladder for each comparator, so that the three searches do not meet in the taps
Xladder1 0 vrefp vrefn f1_15 f1_14 f1_13 f1_12 f1_11 f1_10 f1_9 f1_8 f1_7 f1_6 f1_5 f1_4 f1_3 f1_2 f1_1 ladder
Xladder2 0 vrefp vrefn f2_15 f2_14 f2_13 f2_12 f2_11 f2_10 f2_9 f2_8 f2_7 f2_6 f2_5 f2_4 f2_3 f2_2 f2_1 ladder
Xladder3 0 vrefp vrefn f3_15 f3_14 f3_13 f3_12 f3_11 f3_10 f3_9 f3_8 f3_7 f3_6 f3_5 f3_4 f3_3 f3_2 f3_1 ladder

* FLASH1 input through 200 ohm, stepping after the first decision
Vin1p in1p_source 0 pwl(0 {vcm + vprev1/2} 50n {vcm + vprev1/2} 50.5n {vcm + vd1/2})
Rin1p in1p_source in1p 200
Vin1n in1n_source 0 pwl(0 {vcm - vprev1/2} 50n {vcm - vprev1/2} 50.5n {vcm - vd1/2})
Rin1n in1n_source in1n 200

* MDAC1 sampling network on the same input: eight switches and capacitors a side
* Sizes are those of xschem/mdac.sch. The capacitors are reset to VCM in q2 in
* place of the references, so the charge that they bring back onto the input
* when q1 rises has the right size but not the code dependence.
XMqs_p qs_b q1 vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1
XMqs_n qs_b q1 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
XMs1p_n b1p q1 in1p 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=8
XMs1p_p b1p qs_b in1p vdda sg13_hv_pmos w=2u l=0.4u ng=1 m=8
XMr1p b1p q2 vcm 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=8
XCs1p x1p b1p cap_cmim w=7.0e-6 l=7.0e-6 m=8
XMtop1p x1p q1e vcm 0 sg13_hv_nmos w=4u l=0.45u ng=1
XMs1n_n b1n q1 in1n 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=8
XMs1n_p b1n qs_b in1n vdda sg13_hv_pmos w=2u l=0.4u ng=1 m=8
XMr1n b1n q2 vcm 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=8
XCs1n x1n b1n cap_cmim w=7.0e-6 l=7.0e-6 m=8
XMtop1n x1n q1e vcm 0 sg13_hv_nmos w=4u l=0.45u ng=1

* FLASH1 clock inverter on q1, with six more clock inputs (12.4 fF each) and 20 fF of line
* Keep the inverter equal to the one in spice/flash3.spice.
XMclk1p clk1 q1 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=2
XMclk1n clk1 q1 0 0 sg13_hv_nmos w=3u l=0.45u ng=1
Cclk1_rest clk1 0 94f

* FLASH1 comparator 7 on tap14 and tap2
Xcomp1 vdda 0 in1p in1n f1_14 f1_2 clk1 t1_7 qb1 comparator
Cin1p_rest in1p 0 100f
Cin1n_rest in1n 0 100f
Ct1_7 t1_7 0 10f

* FLASH2 input: amplifier output stand-in, settled about 17 ns before q2 falls
Vin2p in2p_source 0 pwl(0 {vcm + vprev2/2} 80n {vcm + vprev2/2} 80.5n {vcm + vd2/2})
Rin2p in2p_source in2p 200
Cin2p in2p 0 1.4p
Vin2n in2n_source 0 pwl(0 {vcm - vprev2/2} 80n {vcm - vprev2/2} 80.5n {vcm - vd2/2})
Rin2n in2n_source in2n 200
Cin2n in2n 0 1.4p

* FLASH2 clock inverter on q2, loaded as in FLASH1
XMclk2p clk2 q2 vdda vdda sg13_hv_pmos w=8u l=0.4u ng=2
XMclk2n clk2 q2 0 0 sg13_hv_nmos w=3u l=0.45u ng=1
Cclk2_rest clk2 0 94f

* FLASH2 comparator 7, its decision into MDAC2's logic and shift_down
Xcomp2 vdda 0 in2p in2n f2_14 f2_2 clk2 t2_7 qb2 comparator
Ct2_7 t2_7 0 25f

* FLASH3 input: amplifier output stand-in, settled about 17 ns before q1e falls
Vin3p in3p_source 0 pwl(0 {vcm + vprev3/2} 128.5n {vcm + vprev3/2} 129n {vcm + vd3/2})
Rin3p in3p_source in3p 200
Cin3p in3p 0 1.4p
Vin3n in3n_source 0 pwl(0 {vcm - vprev3/2} 128.5n {vcm - vprev3/2} 129n {vcm - vd3/2})
Rin3n in3n_source in3n 200
Cin3n in3n 0 1.4p

* FLASH3 clock inverter on q1e, with 14 more clock inputs and 30 fF of line
* Keep the inverter equal to the one in spice/flash4.spice.
XMclk3p clk3 q1e vdda vdda sg13_hv_pmos w=16u l=0.4u ng=4
XMclk3n clk3 q1e 0 0 sg13_hv_nmos w=6u l=0.45u ng=2
Cclk3_rest clk3 0 204f

* FLASH3 comparator 15: preamplifier on tap15 and tap1, latch on its outputs
Xpre3 vdda 0 in3p in3n f3_15 f3_1 op3 on3 preamp
Xcomp3 vdda 0 op3 on3 on3 op3 clk3 t3_15 qb3 comparator
Ct3_15 t3_15 0 10f

.control
save v(t1_7) v(t2_7) v(t3_15) v(vdda) v(f1_14) v(f1_2) v(f2_14) v(f2_2) v(f3_15) v(f3_1)

* take each ideal threshold from its ladder at rest
* The tap difference at rest is the reference, so the drops across the 20 ohm
* reference resistors and the ladder mismatch stay out of the offset.
op
let tap_1 = v(f1_14) - v(f1_2)
let tap_2 = v(f2_14) - v(f2_2)
let tap_3 = v(f3_15) - v(f3_1)
let vmid = v(vdda)/2
set tap_text_1 = "$&tap_1"
set tap_text_2 = "$&tap_2"
set tap_text_3 = "$&tap_3"
set half_text = "$&vmid"
setplot const
destroy all
let half = $half_text
let span = 0.2

* bisect in 7 steps, or in as many as offset_steps says
* The crossings set offset_steps = 9 in their .spiceinit, which resolves each
* threshold to 0.39 mV, where 7 steps give 1.56 mV.
let steps = 7
if $?offset_steps
  let steps = $offset_steps
end
let vref_1 = $tap_text_1
let vref_2 = $tap_text_2
let vref_3 = $tap_text_3
foreach k 1 2 3
  let lo_$k = vref_$k - span
  let hi_$k = vref_$k + span
  let above_$k = 1
end
let resolution_mv = 1000*span/2^steps
echo "searching +-$&span V in $&steps steps around each tap difference"

* bisect all three comparators at once, one decision each per run
* Each run makes two decisions. The earlier one lies at the edge of the window on
* the opposite side of the trip point to the one that ended the run before, so
* every trial decision follows an opposite decision, input step and reset, and
* settling and decision memory enter the trip point.
let step = 0
while step < steps
  foreach k 1 2 3
    let mid = (lo_$k + hi_$k)/2
    if above_$k > 0
      let earlier = vref_$k - span
    else
      let earlier = vref_$k + span
    end
    alterparam vprev$k = $&earlier
    alterparam vd$k = $&mid
  end
  reset
  tran 500p 165n
  let q_1 = v(t1_7)[length(time) - 1]
  let q_2 = v(t2_7)[length(time) - 1]
  let q_3 = v(t3_15)[length(time) - 1]
  set q_text_1 = "$&q_1"
  set q_text_2 = "$&q_2"
  set q_text_3 = "$&q_3"
  setplot const
  destroy all
  let q_1 = $q_text_1
  let q_2 = $q_text_2
  let q_3 = $q_text_3
  foreach k 1 2 3
    let q = q_$k
    let mid = (lo_$k + hi_$k)/2
    if q > half
      let hi_$k = mid
      let above_$k = 1
    else
      let lo_$k = mid
      let above_$k = 0
    end
  end
  let step = step + 1
  echo "step $&step: FLASH1 $q_text_1 V, FLASH2 $q_text_2 V, FLASH3 $q_text_3 V"
end

* print the offsets with their resolution, half the last step, and none for a
* comparator whose trip point left the window
* The row takes one value a sample, so offset_mv carries the bare comparator of
* FLASH2, and the FLASH1 and FLASH3 comparators are judged under their own names.
foreach k 1 2 3
  let trip = (lo_$k + hi_$k)/2
  let offset_$k = (trip - vref_$k)*1000
  let inside_$k = (lo_$k gt vref_$k - span) and (hi_$k lt vref_$k + span)
end
if inside_1 > 0
  echo "offset_flash1_mv = $&offset_1"
else
  echo "FLASH1 comparator: no trip point within +-$&span V of the tap difference"
end
if inside_2 > 0
  echo "offset_flash2_mv = $&offset_2"
  echo "offset_mv = $&offset_2"
else
  echo "FLASH2 comparator: no trip point within +-$&span V of the tap difference"
end
if inside_3 > 0
  echo "offset_preamp_mv = $&offset_3"
else
  echo "FLASH3 comparator: no trip point within +-$&span V of the tap difference"
end
echo "offset_resolution_mv = $&resolution_mv"
.endc
.end
