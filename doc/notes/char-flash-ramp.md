# Threshold ramp stopped at the first decisions

## Symptom

The first runs of `tb/char/flash_ramp.sp` at tt (run by hand with ngspice from a folder holding signoff's header and cell netlist of the char bench) stopped with "Timestep too small; timestep = 1.25e-21: trouble with node vrefp" at 98.7 ns, just after FLASH2's first decision. They used the whole-converter bench's tolerances (reltol 2e-3, chgtol 1e-13, KLU). Without the two MDACs the run stopped at 146.8 ns, at FLASH1's and FLASH3's second decision. With reltol 1e-3 it stopped at 348.8 ns, and without KLU at 98.7 ns again.

## Cause

Not found. The node named is only where the convergence test failed first (amp bench time-step note). Each comparator here has its own input ramped slowly through its threshold, so several latches decide from a small overdrive in the same step, which the whole-converter bench rarely meets. Pulling every output latch to one side until 1 ns, as the amp bench does, did not move the stop.

## Fix

The deck uses the tolerances of comp_offset (abstol 0.1 nA, vntol 10 uV, chgtol 1e-16) with the kit header's reltol of 1e-4, and keeps KLU. The tt run then reaches its end, at the cost of about 1,700 time points a clock period. A 4.5-cycle copy with reltol 1e-3 and chgtol 1e-16 also ran to its end with about 900 points a period, but was not run at the other corners.

## Run time

The ramp is the dearest part of the characterisation, and it does not fit the 3 core-minute budget: 16 cycles took about 11 minutes at tt. A ramp through full scale on the shared flash inputs would take far longer, because the 15 FLASH3 windows are then visited one after the other. That is why every comparator has its own input here.
