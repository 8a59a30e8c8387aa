FLASH3 comparator offset at the outermost tap pair
.param vd = 1.05
.param vprev = 1.05
.param vcm = 1.5

* supplies
Vdda vdda 0 {vdd}
Vclkdd vclkdd 0 {vdd}
Vss vss 0 0

* references
Vrefp_src refp_src 0 2.1
Rrefp refp_src vrefp 20
Crefp vrefp 0 1n
Vrefn_src refn_src 0 0.9
Rrefn refn_src vrefn 20
Crefn vrefn 0 1n
Xladder vss vrefp vrefn tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 ladder

* q1e, high at the operating point, falling at 10 ns and 110 ns
Vq1e q1e_src 0 pulse({vdd} 0 10n 0.5n 0.5n 53.5n 100n)
Rq1e q1e_src q1e 50

* clock inverter of flash4, loaded with 14 more clock inputs (12.4 fF each) and 30 fF of line
XMclkp clk q1e vclkdd vclkdd sg13_hv_pmos w=16u l=0.4u ng=4
XMclkn clk q1e vss vss sg13_hv_nmos w=6u l=0.45u ng=2
Cclk_rest clk vss 203f

* amplifier output stand-in, vprev for the first decision and vd for the second
* The second value arrives 16 ns before the decision, when the residue has
* settled after 30 ns of amplification, so the preamplifier settling is included.
Vinp inp_src 0 pwl(0 {vcm + vprev/2} 94n {vcm + vprev/2} 94.5n {vcm + vd/2})
Rinp inp_src inp 200
Cinp inp vss 1.4p
Vinn inn_src 0 pwl(0 {vcm - vprev/2} 94n {vcm - vprev/2} 94.5n {vcm - vd/2})
Rinn inn_src inn 200
Cinn inn vss 1.4p

* comparator 15 of flash4: preamplifier on tap15 and tap1, latch on its outputs
Xpre vdda vss inp inn tap15 tap1 op on preamp
Xdut vdda vss op on on op clk q qb comparator

* DAC logic and shift_down inputs
Cq q vss 25f
Cqb qb vss 25f

.control
save v(q) v(q1e) v(vdda) v(tap1) v(tap15) i(Vdda)

* take the ideal threshold from the ladder at rest
* The tap difference at rest is the reference, so the drops across the 20 ohm
* reference resistors and the ladder mismatch stay out of the offset.
op
let vtap = v(tap15) - v(tap1)
let vmid = v(vdda)/2
set vref_text = "$&vtap"
set half_text = "$&vmid"
setplot const
let vref = $vref_text
let half = $half_text
let span = 0.3
let steps = 14
echo "ideal threshold $&vref V, searching +-$&span V in $&steps steps"

* check that q is low below the window and high above it
let bound = vref - span
alterparam vprev = $&bound
alterparam vd = $&bound
reset
tran 50p 160n
let qlow = v(q)[length(v(q)) - 1]
set qlow_text = "$&qlow"
setplot const
let bound = vref + span
alterparam vprev = $&bound
alterparam vd = $&bound
reset
tran 50p 160n
let qhigh = v(q)[length(v(q)) - 1]
set qhigh_text = "$&qhigh"
setplot const
destroy all
let qlow = $qlow_text
let qhigh = $qhigh_text
echo "q at the lower bound $&qlow V, at the upper bound $&qhigh V"

if (qlow < half) & (qhigh > half)

  * bisect on the second decision of each run
  let lo = vref - span
  let hi = vref + span
  let step = 0
  while step < steps
    let mid = (lo + hi)/2
    alterparam vprev = $&mid
    alterparam vd = $&mid
    reset
    tran 50p 160n
    let qend = v(q)[length(v(q)) - 1]
    set qend_text = "$&qend"
    setplot const
    destroy all
    let qend = $qend_text
    if qend > half
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
    echo "step $&step: $&mid V gives q = $&qend V"
  end
  let trip = (lo + hi)/2
  let offset = (trip - vref)*1000
  echo "offset_mv = $&offset"

  * time a 5 mV overdrive after an opposite decision
  let below = trip - 0.1
  let above = trip + 0.005
  alterparam vprev = $&below
  alterparam vd = $&above
  reset
  tran 20p 160n
  meas tran t_clock when v(q1e)=$&half fall=2
  meas tran t_decide when v(q)=$&half rise=1
  meas tran i_comparator avg i(Vdda) from=60n to=160n
  let decision = (t_decide - t_clock)*1e9
  let power = -i_comparator*2*half*1e6
  echo "decision_5mv_ns = $&decision"
  echo "power_10msps_uw = $&power"
else
  echo "no trip point within +-$&span V of the ideal threshold, so no offset is printed"
end
.endc
.end
