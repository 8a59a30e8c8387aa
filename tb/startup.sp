Bias start-up after a supply ramp

* supply ramp from zero, range pin low
Vdda vdda 0 pwl(0 0 {tramp} {vdd})
Vlph lph_source 0 0
Rlph lph_source lph 1k

* bias with the diode loads of amp and cmfb behind ammeters
xbias vdda 0 lph iamp_tail iamp_stage2 iamp_casc icmfb bias
Vm_tail iamp_tail tail_diode 0
Xtail_diode tail_diode tail_diode 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
Vm_casc iamp_casc casc_diode 0
Xcasc_diode casc_diode casc_diode 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
Vm_cmfb icmfb cmfb_diode 0
Xcmfb_diode cmfb_diode cmfb_diode 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Vm_stage2 stage2_diode iamp_stage2 0
Xstage2_diode stage2_diode stage2_diode vdda vdda sg13_hv_pmos w=6u l=0.45u ng=1 m=1

* replicas of the start-up injector and keeper on the cell's own node voltages
* Keep their sizes equal to MSI, MSKA and MSKB in xschem/bias.sch.
Einj_gate inj_gate 0 xbias.st 0 1
Einj_drain inj_drain_source 0 xbias.vbp 0 1
Vm_inj inj_drain_source inj_drain 0
Xinj inj_drain inj_gate 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Ekeep_drain keep_drain_source 0 xbias.st 0 1
Vm_keep keep_drain keep_drain_source 0
Xkeep_top keep_mid 0 vdda vdda sg13_hv_pmos w=0.3u l=50u ng=1 m=1
Xkeep_bottom keep_drain 0 keep_mid vdda sg13_hv_pmos w=0.3u l=50u ng=1 m=1

.param settle_window=30u
.csparam t_ramp={tramp}
.tran 10n {tramp + settle_window}

.control
save i(vm_tail) i(vm_casc) i(vm_cmfb) i(vm_stage2) i(vm_inj) i(vm_keep)
run

* final currents
let design_current = 10e-6
let final_tail = i(vm_tail)[length(time) - 1]
let final_casc = i(vm_casc)[length(time) - 1]
let final_cmfb = i(vm_cmfb)[length(time) - 1]
let final_stage2 = i(vm_stage2)[length(time) - 1]
let iamp_tail_ua = final_tail*1e6
let iamp_casc_ua = final_casc*1e6
let iamp_stage2_ua = final_stage2*1e6
let icmfb_ua = final_cmfb*1e6
let startup_na = abs(i(vm_inj)[length(time) - 1])*1e9
let keeper_na = i(vm_keep)[length(time) - 1]*1e9
echo "iamp_tail_ua = $&iamp_tail_ua"
echo "iamp_casc_ua = $&iamp_casc_ua"
echo "icmfb_ua = $&icmfb_ua"
echo "iamp_stage2_ua = $&iamp_stage2_ua"
echo "startup_na = $&startup_na"
echo "keeper_na = $&keeper_na"

* last time any output stood outside 1% of its final value
let outside_tail = abs(i(vm_tail) - final_tail) gt 0.01*abs(final_tail)
let outside_casc = abs(i(vm_casc) - final_casc) gt 0.01*abs(final_casc)
let outside_cmfb = abs(i(vm_cmfb) - final_cmfb) gt 0.01*abs(final_cmfb)
let outside_stage2 = abs(i(vm_stage2) - final_stage2) gt 0.01*abs(final_stage2)
let outside = outside_tail or outside_casc or outside_cmfb or outside_stage2
let last_outside = vecmax(outside*time)
let settled_us = (last_outside - $&t_ramp)*1e6
if settled_us lt 0
  let settled_us = 0
end

* a reference that stays near zero has not started, however flat it is
compose finals values $&final_tail $&final_casc $&final_cmfb $&final_stage2
let smallest = vecmin(finals)
if smallest lt 0.5*design_current
  echo "reference did not start: smallest output $&smallest A"
  let settled_us = 1000
end
echo "startup_us = $&settled_us"
.endc
.end
