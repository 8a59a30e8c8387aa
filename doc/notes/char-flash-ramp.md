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

The latch pull-downs at the start were made to open linearly over 1 ns instead of in one step. The ramp deck kept the last set of options, left the MDACs out, and ramped over 16 cycles through ±160 mV around each ideal threshold in 20 mV steps. The wider window measured a comparator whose offset is several times the designed one, as the FLASH3 fault draws, instead of stopping the characterisation.

## Bisection in place of the ramp

The ramp resolved each threshold only to ±10 mV, and without mismatch every threshold of a flash fell into the same ramp step. `tb/char/flash_bisect.sp` replaces it and keeps its ladder, clock inverters, level shifters, latch start, `rshunt` and step control. Every comparator makes one trial decision a clock period in one transient, and behavioural registers move its input by half the last step against each decision (characterisation note). Eight trials close a ±160 mV window to 1.25 mV, so each threshold is known to ±0.63 mV. The registers start at zero (threshold bisection start note).

Three ways of bisecting were tried at tt and 10 MS/s, each run by hand with ngspice in a folder of its own, on the header and cell netlist that signoff wrote for an adc10 run of commit 689c171:

| Deck | Transient | Time points | Iterations | Analysis time | Resolution |
|---|---|---|---|---|---|
| the ramp, 16 cycles in 20 mV steps | 16.5 periods | 4,459 | 15,412 | 150.6 s | ±10 mV |
| alterparam and reset for each of 8 steps, an opposite decision at the window's edge before each trial, as in the comparator offset bench | 1.7 periods a step | 574 to 686 a step | 2,005 to 2,597 a step | 75 s for a run of 2 steps | ±0.63 mV |
| one transient, 8 blocks of an opposite decision at the window's edge and a trial | 16.25 periods | 5,798 | 21,039 | 233 s | ±0.63 mV |
| one transient, one trial a period (kept) | 8.25 periods | 2,493 | 9,089 | 91.2 s | ±0.63 mV |

The ramp and the kept deck ran side by side for their times, 154.9 s and 96.1 s of wall time, so the thresholds now take about 60% of the ramp's time. The other two ran at other times, with more simulations sharing the machine, so their iteration counts compare better than their times. Each `reset` parses the netlist again, about 7 s, and solves the operating point, about 2.5 s, so that 8 steps would have cost over 200 s. In one transient the opposite decisions cost more than their extra periods, because every decision that flips a comparator's output also switches its NOR latch, output buffers and level shifter, which took about 80 time points a period more than a decision that does not, and the opposite decision flips every output.

In the kept deck a trial follows the comparator's previous trial instead of an opposite decision. Against the deck with opposite decisions at tt, 17 of the 29 thresholds fell in the same 1.25 mV interval and the other 12 in the next one. Each of those 12 shared a boundary level, within 0.01 mV, that one deck saw fire and the other not, so the comparators' memory of their previous decision moves a threshold by less than one step.

Since then the deck runs with trtol = 1, after one mismatch draw stopped in its eighth trial (threshold bisection time-step note). That doubled its time at tt (171 s against 83 s, side by side with two other simulations), so the bisection now takes longer than the ramp did.

## Bisection against the ramp

Both decks ran at tt and at ss_cold at 10 MS/s, without mismatch. The ramp gives each threshold as the mean of the input at its last low and first high decision, 20 mV apart. Every interval of the bisection lay inside the ramp's interval or touched one of its ends:

| Corner | Inside | At an end | Bisection minus ramp | Largest |
|---|---|---|---|---|
| tt | 25 | 4 | FLASH1 -10.1 to +9.9 mV, FLASH2 -10.5 to +8.8 mV, FLASH3 +0.15 to +1.5 mV | 10.5 mV |
| ss_cold | 26 | 3 | FLASH1 -7.6 to +8.6 mV, FLASH2 -10.2 to +9.9 mV, FLASH3 -1.1 to +2.7 mV | 10.2 mV |

So the ramp's FLASH3 thresholds sat near the middle of their steps, and its FLASH1 and FLASH2 thresholds near either end. Where the bisection lies up to 0.5 mV beyond the ramp's ±10 mV (FLASH1's sixth and FLASH2's first and fourth at tt, FLASH2's second and fourth at ss_cold), its interval meets the ramp's at the ramp's end. The ramp read its inputs at the comparator pins on a 4 ns grid, where a decision's kickback reached into the grid point after it (by 1 mV in one case seen), and the bisection reads them on the source side of the 200 ohm.

At tt the bisection at 2.5 MS/s gave the 10 MS/s thresholds within one step, 15 of them in the same interval and 14 in the next one.

## Remaining limits

Each comparator has its own input, because a search on the shared flash inputs would visit the 15 FLASH3 windows one after the other. The run therefore holds the kickback of the shared ladder taps but not that of neighbouring comparators on a shared input node. A threshold is resolved to ±0.63 mV, and the comparators' memory of their previous decision moved some by one step between the two bisection schemes. The bisection has not been run with mismatch or at ff_hot.
