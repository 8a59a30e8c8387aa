Level shifter up, range pin into the bias
.param edge=0.5n

* supplies
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

* range pin: up at 0.5 us, down at 2 us, through 50 ohm
Vlp lp_source 0 pwl(0 0 0.5u 0 {0.5u + edge} {vddl} 2u {vddl} {2u + edge} 0)
Rlp lp_source lp 50

* shifter driving the bias, whose outputs see the diode loads of amp and cmfb
xshift_up vdda vddl 0 lp lph shift_up
xbias vdda 0 lph iamp_tail iamp_stage2 iamp_casc icmfb bias
Xtail_diode iamp_tail iamp_tail 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
Xcasc_diode iamp_casc iamp_casc 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
Xcmfb_diode icmfb icmfb 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
Xstage2_diode iamp_stage2 iamp_stage2 vdda vdda sg13_hv_pmos w=6u l=0.45u ng=1 m=1

.csparam vdd_level={vdd}
.csparam input_up={0.5u + edge/2}
.csparam input_down={2u + edge/2}
.tran 1n 3.5u

.control
save v(lph)
run

* output level before the first edge and at the end of each input state
meas tran lph_start find v(lph) at=0.45u
meas tran lph_high find v(lph) at=1.9u
meas tran lph_low find v(lph) at=3.4u
let flips_up = (lph_start lt 0.1*vdd_level) and (lph_high gt 0.9*vdd_level)
let flips_down = (lph_high gt 0.9*vdd_level) and (lph_low lt 0.1*vdd_level)

* 50% delays; a missing edge reads as 1e9 ns
let above = (time gt input_up) * (v(lph) gt 0.5*vdd_level)
let delay_up_ns = (vecmin(above*time + (1 - above)) - input_up)*1e9
let below = (time gt input_down) * (v(lph) lt 0.5*vdd_level)
let delay_down_ns = (vecmin(below*time + (1 - below)) - input_down)*1e9
echo "flips_up = $&flips_up"
echo "flips_down = $&flips_down"
echo "delay_up_ns = $&delay_up_ns"
echo "delay_down_ns = $&delay_down_ns"
.endc
.end
