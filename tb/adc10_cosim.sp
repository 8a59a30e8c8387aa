Gavra whole converter at 10 MS/s, correction logic in d_cosim
.param fs=10e6 signal_bin=13 settle_cycles=8 lp_level=0
.param vctl_nom=0.908
.include $ROOT/tb/adc_bench.spice
.include $ROOT/tb/adc_cosim.spice
.end
