# Gavra switching activity

# Each thermometer bit is taken to toggle in one cycle of two, well above what
# a full-scale sine gives, so that the power report errs high. Reset holds.
set_power_activity -input_ports [get_ports {t1[*] t2[*] t3[*]}] -activity 0.5 -duty 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0.0 -duty 1.0
