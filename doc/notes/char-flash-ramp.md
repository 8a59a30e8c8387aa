# Threshold ramp stopped at the first decisions

## Symptom

The first runs of `tb/char/flash_ramp.sp` at tt (run by hand with ngspice from a folder holding signoff's header and cell netlist of the char bench) stopped with "Timestep too small; timestep = 1.25e-21: trouble with node vrefp" at 98.7 ns, just after FLASH2's first decision. They used the whole-converter bench's tolerances (reltol 2e-3, chgtol 1e-13, KLU). Without the two MDACs the run stopped at 146.8 ns, at FLASH1's and FLASH3's second decision. With reltol 1e-3 it stopped at 348.8 ns, and without KLU at 98.7 ns again.

## Cause

Not found. The node named is only where the convergence test failed first (amp bench time-step note). Each comparator here has its own input ramped slowly through its threshold, so several latches decide from a small overdrive in the same step, which the whole-converter bench rarely meets. Pulling every output latch to one side until 1 ns, as the amp bench does, did not move the stop.

## Fix

The first working deck used the tolerances of comp_offset (abstol 0.1 nA, vntol 10 uV, chgtol 1e-16) with the kit header's reltol of 1e-4, and kept KLU. The tt run then reached its end, at the cost of about 1,460 time points a clock period and 11 minutes for 16 cycles, too dear for the CI budget.

Copies of the tt deck, run by hand with ngspice in the char bench's run folder, then gave:

| Change | Time points | Ramp time | Result |
|---|---|---|---|
| 16 cycles, reltol 1e-4, largest step period/100, with the MDACs | 24,000 | 667 s | reference |
| largest step period/25, without the MDACs | 23,427 | 462 s | thresholds and span within 0.11 mV, one FLASH2 threshold one ramp step away |
| reltol 2e-3, chgtol 1e-13 | | | stopped at 447 ns, node vrefp |
| reltol 1e-3, chgtol 1e-13 | | | stopped at 1.8 ns, node vrefp |
| reltol 2e-3, chgtol 1e-16, maxord 2 | 7,691 | 154 s | every threshold within 0.05 mV of the reference |

The latch pull-downs at the start now open linearly over 1 ns instead of in one step. The deck keeps the last set of options, leaves the MDACs out, and ramps over 16 cycles through ±160 mV around each ideal threshold in 20 mV steps. The wider window measures a comparator whose offset is several times the designed one, as the FLASH3 fault draws, instead of stopping the characterisation.

## Remaining limits

Each comparator has its own input, because a ramp through full scale on the shared flash inputs would visit the 15 FLASH3 windows one after the other. The run therefore holds the kickback of the shared ladder taps but not that of neighbouring comparators on a shared input node. Without mismatch every threshold of a flash falls in the same ramp step, so nominal thresholds are known to ±10 mV.
