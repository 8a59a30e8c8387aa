# Converter run stopped at the comparators' edges

## Symptom

With the correction logic taken out of the transistor run (no bridges, no d_cosim), every whole-converter run stopped on "Timestep too small ... trouble with node vrefp". Some stopped in the first 3.5 ns, the others at a clock edge some microseconds in. Copies of the ff_hot 2.5 MS/s deck with the logic inputs loaded stopped at 9.8006 us (FLASH2 reset), and with the latch start below at 1.797 us (FLASH3 decision). A copy of the tt 10 MS/s deck stopped at 0.347 us (FLASH3 decision).

## Cause

There were two causes, one at the start and one at the edges.

At the start, the operating point leaves the NOR latch behind each of the 29 comparators at its metastable point (lq = lqb = 1.56 V at ff_hot). The latches then resolve together in the first nanoseconds. A copy of the ff_hot 10 MS/s deck without loads stopped at 3.41 ns.

At the edges, a step that spans a comparator reset or decision sends the Newton iteration off. When ngspice rejects a step, by its error estimate or for want of convergence, it retries a shorter step from the node voltages of the attempt it has just rejected, which lie past the decision. The PSP devices have no voltage limiting, so from there the iterate runs away (to 1e11 V in one attempt) and a device evaluation returns NaN. Every shorter retry then starts from NaN and fails in the same way down to the minimum step. ngspice names vrefp only because it is the first node that no source holds. The long steps came from two places:

- A pulse source now and then left out the breakpoint at the end of an edge. In a deck of seven comparators on one clock, the step after the breakpoint at the start of the falling edge was 1.6 ns, three times the edge.
- With trtol = 7, the step control let the step grow through a reset or a decision of many comparators at once. At the tt 2.5 MS/s stop, a 303 ps step was rejected and the 38 ps retry from its end ran away.

The bridges of the co-simulation hid both, because each crossing of the logic threshold set a breakpoint 10 ps later. They only lowered the odds: the same seven-comparator deck ran to its end with bridges on its outputs and stopped at 12.2 us with one more bridge on its clock.

## How it was found

The run folders' decks were copied, cut short and run with ngspice by hand. A small wrapper, loaded with LD_PRELOAD around the PSP model's evaluation function, printed the node voltages of every evaluation past a given time. It showed the first attempt at the failing step reaching NaN, and every retry starting from NaN.

The failure was reproduced in small decks: FLASH3 alone (15 preamplifiers and comparators) from a sine through 1 kohm, a 7-comparator flash on the ladder, and 4 or 7 comparators on ideal taps. Tolerances and solver options only moved the stop:

| Change (small decks, 30 to 60 us) | Decks that stopped |
|---|---|
| none | 4 of 4 |
| reltol 1e-3 | 3 of 4 |
| reltol 5e-4, 1e-4 | 1 of 1, 1 of 2 |
| chgtol 1e-15, 1e-16 | 1 of 1, 2 of 2 |
| vntol 1e-6 | 4 of 4 |
| Sparse in place of KLU, with pivrel = 0.1 | 4 of 4 |
| itl4 = 100, maxord = 1, trapezoidal method | 1 of 1 each |
| no rshunt, gmin = 1e-9 | 2 of 2, 1 of 1 |
| largest step 8 ns, 2 ns, 0.5 ns | 1 of 1, 1 of 4, 1 of 1 |
| trtol = 1 | 1 of 4 (the missing breakpoint) |
| PWL clock with every corner listed, or repeating | 4 of 4, 2 of 4 |
| PWL clock and trtol = 1, 2 or 3, or chgtol = 1e-15 | 0 of 4 each |
| repeating PWL clock and trtol = 3 | 0 of 4 |

## Fix

The converter bench (`tb/adc_bench.spice`) sets every latch's lq to 0 by `.ic`, so the operating point starts each latch decided and the first clock edges overwrite it. Its four phases are repeating PWL sources with the same corners, so every corner is a breakpoint, and it runs with trtol = 1. The small decks passed with trtol = 3, but the converter did not:

| Converter, repeating PWL phases, latches started | trtol 3 | trtol 2 | trtol 1 (kept) |
|---|---|---|---|
| tt, 10 MS/s, whole run or first 13.5 us | stopped at 12.747 us | stopped at 3.349 us | ran through, 28,799 time points |
| tt, 2.5 MS/s, whole run or first 3 us | stopped at 0.997 us | ran through | ran through |
| tt, 10 MS/s, first 2 us | 2,934 time points | 3,252 | 4,321 |

The trtol 3 stops are those of `signoff sim signoff/gavra.toml adc10 --corner tt` (and adc2p5) on commit 42a31ee. The other entries come from copies of those runs' decks, cut short and run by hand.

The decision lines carry the logic's input loads (16.2 fF, and 20.6 fF on the clock), which is the bench's model of the next stage, not a fix.

The block benches kept the pulse phases in `tb/phases.spice` at first, and the missing breakpoint reached them: in the CI pass of the merged work (commit c44a1bd), sample 15 of mdac_gain at tt stopped on "timestep too small" at vrefp at 198.6 ns, with reltol 5e-4 and trtol 7. `tb/phases.spice` now holds the repeating PWL phases, the converter bench includes it, and mdac_gain starts its latches by `.ic` and runs with trtol = 1. On commit ce0ee06, `signoff sim signoff/gavra.toml mdac_gain --corner tt` ran all 20 samples through (gain error -0.195 to +0.231 % over the samples, mean and 3 sigma -0.262 to +0.290 %) in 23.6 core-minutes with other runs on the machine, against 22.0 for the 20 runs of the failed CI pass; comp_offset, on the same phases, ran its 30 samples through at tt.

## Checks

- ff_hot 10 MS/s, first 30 ns: the copy without the `.ic` stopped at 3.41 ns, the copy with it ran through.
- tt 10 MS/s, first 2 us: trtol 7 stopped at 0.347 us.
- ff_hot 2.5 MS/s, first 20 us: ran through in 6,372 time points with trtol 7 and 7,821 with trtol 3.
