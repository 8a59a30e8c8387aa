Level shifter down, delay into the correction logic
.param edge=0.5n rsource=1k cload=10f

* supplies
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

* comparator output stand-in: 0 to vdda through the latch buffer's resistance
Vin in_source 0 pulse(0 {vdd} 10n {edge} {edge} 40n 100n)
Rin in_source in {rsource}

* shifter loaded with the logic input and its wire
xdut vdda vddl 0 in out shift_down
Cload out 0 {cload}

.csparam vdd_level={vdd}
.csparam vddl_level={vddl}
.tran 10p 200n

.control
save v(in) v(out)
run
let in_half = vdd_level/2
let out_half = vddl_level/2
meas tran t_in_rise when v(in)=$&in_half rise=2
meas tran t_out_rise when v(out)=$&out_half rise=2
meas tran t_in_fall when v(in)=$&in_half fall=2
meas tran t_out_fall when v(out)=$&out_half fall=2
meas tran out_high find v(out) at=45n
meas tran out_low find v(out) at=95n

* second pulse, after the first has set both nodes
let delay_rise = (t_out_rise - t_in_rise)*1e9
let delay_fall = (t_out_fall - t_in_fall)*1e9
let swing_pct = 100*(out_high - out_low)/vddl_level
echo "delay_ns = $&delay_rise"
echo "delay_ns = $&delay_fall"
echo "swing_pct = $&swing_pct"
.endc
.end
