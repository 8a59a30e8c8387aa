Converter core clocked on held and sloped inputs
.include core_clocked_input.spice
.include $ROOT/spice/flash3.spice
.include $ROOT/spice/flash4.spice
.include $ROOT/spice/gavra_core.spice
.include $ROOT/tb/sources.spice
.include $ROOT/tb/phases.spice

* range pin on vddl
Vlp lp_source 0 {lp*vddl}
Rlp lp_source lp 50

* input through 200 ohm a side, as in the converter bench
* core_clocked_input.spice holds vctl_nom, cycles and the two PWL input sources
* Vinp and Vinn, from vinp_source and vinn_source to ground. The characterisation
* sets fs and lp.
Rinp vinp_source vinp 200
Rinn vinn_source vinn 200

* converter with the converter bench's loads, step control and start
.include $ROOT/tb/core_bench.spice

.csparam tstop={cycles*period}
.csparam tstep={min(period/25, 16n)}

.control
save v(xcore.outp) v(xcore.outn) v(vinp_source) v(vinn_source) v(vinp) v(vinn)
tran $&tstep $&tstop
set wr_singlescale
set wr_vecnames
wrdata core_clocked.txt v(vinp_source) v(vinn_source) v(vinp) v(vinn) v(xcore.outp) v(xcore.outn)
.endc

.end
