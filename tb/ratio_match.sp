Amplifier tail ratios with bias and amp mismatch
.param lowpower = 0
.param tstate = 2u
.param edge = 0.5n

* supply the cells, range pin at the level shifter's output swing
Vdda vdda 0 {vdd}
Vss vss 0 0
Vlph lph_src 0 {lowpower*vdd}
Rlph lph_src lph 1k

* bias the amp through ammeters, with the CMFB's diode load on icmfb
Xbias vdda vss lph btail bstage2 bcasc bcmfb bias
Vm_tail btail itail 0
Vm_stage2 istage2 bstage2 0
Vm_casc bcasc icasc 0
Xcmfb_diode bcmfb bcmfb vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1

* ground the amp through its own ammeter
Vm_amp vss_amp 0 0
Xamp vdda vss_amp gp gn gp gn outp outn q1 q2 cmfb itail istage2 icasc amp

* hold the outputs at VCM and turn the sinks off
* The second stage then sources into the output supplies and carries no current
* through the amp's ground, which leaves only the first stage and its bias there.
Voutp outp 0 1.5
Voutn outn 0 1.5
Vcmfb cmfb 0 0

* balance the first stage from its own outputs
* Both pairs' gates sit at VCM plus half the difference of o1, which closes the
* differential loop of the first stage, as the MDAC does through the second stage.
Egp gp 0 vol = {1.5 + 0.5*(v(xamp.o1p) - v(xamp.o1n))}
Egn gn 0 vol = {1.5 - 0.5*(v(xamp.o1p) - v(xamp.o1n))}

* drive the phases: MDAC1 amplifies, then MDAC2, then neither pair is selected
Vq1 q1_src 0 pwl(0 0 {tstate} 0 {tstate + edge} {vdd})
Rq1 q1_src q1 50
Vq2 q2_src 0 pwl(0 {vdd} {tstate} {vdd} {tstate + edge} 0 {2*tstate} 0 {2*tstate + edge} {vdd})
Rq2 q2_src q2 50

.csparam tstate = {tstate}
.csparam tend = {3*tstate}

.control
save i(vm_amp) i(vm_tail)

* read the amp's ground current at the end of each phase, in both ranges
* With both pairs deselected, the ground current is the rest of the cell, which
* is subtracted from the other two phases to leave the tail current alone.
let window = tstate/10
let end1 = tstate
let end2 = 2*tstate
let end3 = 3*tstate
let from1 = end1 - window
let from2 = end2 - window
let from3 = end3 - window
foreach range 0 1
  alterparam lowpower = $range
  reset
  tran 10n $&tend
  meas tran ground1_$range avg i(vm_amp) from=$&from1 to=$&end1
  meas tran ground2_$range avg i(vm_amp) from=$&from2 to=$&end2
  meas tran rest_$range avg i(vm_amp) from=$&from3 to=$&end3
  meas tran reference_$range avg i(vm_tail) from=$&from1 to=$&end1
  let tail1_ua = 1e6*(ground1_$range - rest_$range)
  let tail2_ua = 1e6*(ground2_$range - rest_$range)
  let rest_ua = 1e6*rest_$range
  let reference_ua = 1e6*reference_$range
  echo "range lp $range: tail $&tail1_ua uA with MDAC1, $&tail2_ua uA with MDAC2, rest $&rest_ua uA, reference $&reference_ua uA"
  set tail1_$range = "$&tail1_ua"
  set tail2_$range = "$&tail2_ua"
end

* compare the ratios with 0.85 and 0.25
let tail_ratio = $tail2_0/$tail1_0
let tail_ratio_low = $tail2_1/$tail1_1
let range_ratio = $tail1_1/$tail1_0
echo "tail ratio $&tail_ratio in the high range, $&tail_ratio_low in the low range, range ratio $&range_ratio"
let tail_ratio_error_pct = 100*(tail_ratio/0.85 - 1)
let range_ratio_error_pct = 100*(range_ratio/0.25 - 1)
print tail_ratio_error_pct range_ratio_error_pct
.endc
.end
