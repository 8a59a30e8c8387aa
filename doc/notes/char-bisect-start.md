# Threshold bisection started off its window centres

## Symptom

In the first tt run of `tb/char/flash_bisect.sp` (run by hand with ngspice at 10 MS/s, on the header and cell netlist that signoff wrote for an adc10 run), every FLASH1 and FLASH3 comparator made its first trial 2.4 mV below its window centre instead of at it (-2.43 mV for FLASH1's middle comparator). FLASH2 started at its centre. The later trials kept the offset, and the search still closed to 0.63 mV, so the thresholds were right but the first step of the bisection was no longer centred.

## Cause

Each comparator's trial level is held on two 1 pF registers that are charged only through gated behavioural sources. At the operating point the FLASH1 and FLASH3 gate (1 - q1/vdda) is not exactly zero, and the step source was already at half the window, so the register was pulled towards ±80 mV through a conductance of the same order as its 1 Tohm path to ground (`rshunt`). The two settled a few mV off zero. FLASH2's step started at zero.

## Fix

Both step sources are zero at the operating point, and the FLASH1 and FLASH3 step rises to half the window on the q2 edge in their first evaluation, as FLASH2's does on the q1 edge. The registers then start at zero, and the tt rerun made its first trials at the window centres.
