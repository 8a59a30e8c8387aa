# First-stage loop margin printed as 450 deg

After the Cf paths were changed, the amp bench printed cm_pm_deg = 450 for the first-stage loop at every corner. The loop's return ratio is +940 at 1 Hz but about -100 from 1 kHz to 100 kHz. With that loop open, the pair's common mode follows the outputs through Cf, and the output conductance of the tail units closes a positive loop through o1. With an ideal tail in place of the units, the same probe reads a return ratio that stays positive, near +920, up to 3 kHz. The unwrapped phase therefore passes +180 deg before the crossover. The closed loop is stable, because the Nyquist plot circles -1 once counter-clockwise for the one open-loop right-half-plane pole.

The bench now wraps each margin into -180 to 180 deg at the crossover, which gives about 90 deg for this loop at tt.
