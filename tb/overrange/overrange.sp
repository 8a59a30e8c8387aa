Gavra whole converter at 10 MS/s, input 2 dB over full scale
.param fs=10e6 signal_bin=13 settle_cycles=8 lp_level=0
.param vctl_nom=0.908
.include $ROOT/tb/adc_bench.spice
* the last definition wins, so the input swings 2 dB past full scale
.param amplitude={1.2*10**(2/20)}
.end
