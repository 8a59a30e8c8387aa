Gavra whole converter at 2.5 MS/s
.param fs=2.5e6 signal_bin=51 settle_cycles=8 lp_level=1
.param vctl_nom=0.740
.include $ROOT/tb/adc_bench.spice
.end
