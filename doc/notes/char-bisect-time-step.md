# Threshold bisection stopped at its eighth trial

## Symptom

In the CI run of commit 56ee6f1, the flash3_preamp_min fault's model_mc run at ss_cold, sample 2, stopped in `tb/char/flash_bisect.sp` with "Timestep too small; time = 6.98657e-07, timestep = 5e-21: trouble with node q1", in the eighth trial. The fault was then counted as not caught, although every other run of the bisection in that CI pass (six converter benches, six model_mc samples, five fault samples) ran to its end. A copy of the tt deck with the register's sign taken from a tanh of the decision instead of a hard comparison stopped at 648.8 ns, on node vrefn.

## Cause

In the last trials every comparator's input lies within a few mV of its threshold, so the latches resolve from a small overdrive, slowly and with a steep final edge, many of them in the same period. The deck ran with the default trtol of 7, which lets a step span such an edge. The converter bench stopped in the same way until it took trtol = 1 (converter time step note).

## Fix

The deck runs with trtol = 1. Both failing decks, rerun by hand with ngspice in copies of their run folders, ran to their end, and the tt deck of the adc10 bench ran through with it as without it. At tt, 23 of the 31 values read the same and 8 thresholds moved by one final step of the bisection (1.25 mV), because a decision at that step's edge is as likely either way. The tt bisection took 171 s against 83 s, both run side by side with two other simulations.
