# Comparator offset bench for both comparator kinds

The converter uses two comparator kinds. FLASH1 and FLASH2 use the bare StrongARM comparator, seven each, on the tap pairs of a 3-bit flash. FLASH3 puts a preamplifier in front of each of its fifteen comparators. The comp_offset bench (`tb/comp_offset.sp`) measures one comparator of each flash at its outermost tap pair, in the surroundings that the comparator has in the converter.

| Comparator | Taps | Clock | Source |
|---|---|---|---|
| FLASH1 comparator 7, bare | tap14, tap2 | falling edge of q1, through the 3-bit flash's clock inverter | 200 ohm a side, with MDAC1's sampling switches and capacitors on the same input |
| FLASH2 comparator 7, bare | tap14, tap2 | falling edge of q2, through the 3-bit flash's clock inverter | amplifier output stand-in, 200 ohm and 1.4 pF a side |
| FLASH3 comparator 15, with preamplifier | tap15, tap1 | falling edge of q1e, through the 4-bit flash's clock inverter | amplifier output stand-in, 200 ohm and 1.4 pF a side |

The phases come from the bench sources at 10 MS/s. Each comparator has its own ladder, so that the three searches do not meet in the taps, and its threshold is the tap difference of that ladder at rest.

## Search

All three comparators are searched at once by bisection, one trial decision each per transient run. The window is ±0.2 V around the tap difference and the search takes 7 runs, so the trip point is known to 3.1 mV (a quantisation sigma of 0.9 mV against an offset sigma near 10 mV, which adds 0.4% to the sigma). A first version took 12 runs for 0.1 mV. The runs were cut to 10, then to 8 with the step limit below, and then to 7, to keep the CI pass within its simulation budget. Four samples at tt gave offsets within 0.8 mV of the 10-step search with 8 steps. The 7-step search was judged only by the CI run that followed it. Every run makes two decisions. The earlier one is made at the edge of the window, on the opposite side of the trip point to the decision that ended the previous run, and the input then steps to the trial value (for FLASH2 and FLASH3 about 17 ns before the decision, when the residue has settled). Every trial decision therefore follows an opposite decision, an input step and a reset, so the settling of the input and of the preamplifier and any memory of the latch enter the trip point. A comparator whose trip point lies outside the window prints no offset, and its run fails.

The bench prints half the last step as `offset_resolution_mv`, 1.56 mV with 7 steps. At that resolution every nominal threshold at the crossings read ±1.56 mV, so the crossings bisect in 9 steps instead. They set the nutmeg variable `offset_steps = 9` in their `.spiceinit` (`tb/crossing/crossings.toml`), which the bench reads in place of its 7, and the crossing row comp_threshold_resolution holds the printed resolution (0.39 mV) to at most 0.5 mV. CI keeps 7 steps.

MDAC1 is not instantiated for FLASH1. The bench carries a replica of its sampling network with the devices of `xschem/mdac.sch` (eight switches and capacitors a side, the top-plate switches on q1e), because the whole MDAC cell made each run about three times slower. The replica resets its capacitors to VCM in q2 in place of the references, so the charge that they return to the input when q1 rises has the right size but not the code dependence.

## Figures

The row comp_offset takes one value a sample, so `offset_mv` carries FLASH2's comparator, which had the larger sigma of the two bare comparators at tt. The bench also prints `offset_flash1_mv`, `offset_flash2_mv` and `offset_preamp_mv`, and the project rows comp_offset_flash1 and comp_offset_preamp hold the other two at the same 15 mV limit. Printing all three under `offset_mv` was tried first, and `signoff sim` then reported the row as not measured ("a statistic needs one value a sample").

Thirty mismatch samples from the schematic (`signoff sim signoff/gavra.toml comp_offset --corner CORNER --samples 30`) gave these sigmas. The tt and ss_cold runs used the deck before the print was split and before the tolerances below were added. The split changes no value, and those two corners have not been run again with the tolerances. The ff_hot figures come from the final deck.

| Comparator | tt | ss_cold | ff_hot |
|---|---|---|---|
| FLASH1, bare | 9.41 mV | 9.37 mV | 9.48 mV |
| FLASH2, bare (row comp_offset) | 9.72 mV | 9.51 mV | 10.05 mV |
| FLASH3, with preamplifier | 4.57 mV | 4.74 mV | 4.46 mV |

The earlier bench measured FLASH3 alone, with both decisions of a run on the same side, and read 3.79 mV at tt.

In several samples the decisions alternate over the last runs of the search. That happens when the trial values lie between the trip point after a decision below and the one after a decision above. The search then ends at the one-third or two-thirds point of the interval that it held when the alternation began, so the same offsets repeat across samples (for example +2.10 mV for FLASH3 in four samples at tt, whose last five decisions alternate). In such a sample the figure is a point within the decision memory rather than the mean of the two trip points. Without mismatch at tt, two copies of the deck run by hand outside signoff, one with every earlier decision below and one with every earlier decision above, gave the same trip points for both bare comparators to within 0.1 mV, and FLASH3 trip points of +0.54 mV and -0.54 mV.

The decision time at 5 mV overdrive and the comparator power are no longer printed, to keep the cost of a CI pass near that of the earlier bench. One sample takes an operating point and 8 runs of 165 ns, one a bisection step, with a 0.5 ns step limit. A step limit of 50 ps gave the same decisions in every run at tt, nominal, and took twice as long as 0.2 ns. The limit went from 0.2 ns to 0.5 ns after the CI run of commit 7c240ca, where comp_offset and its planted fault took 27.3 and 32.0 core-minutes: four samples at tt (`signoff sim signoff/gavra.toml comp_offset --corner tt --samples 4`) gave the same three offsets in every sample with both limits, in 3.2 instead of 5.4 core-minutes.

## Time step at ff_hot

The first ff_hot run of 30 samples lost sample 22: in its ninth run, the transient stopped at 98.8 ns, just after FLASH2's decision, on "timestep too small" with trouble at node vrefp. The deck read the decisions at the point where the transient stopped, and signoff voided the sample, so the row had no value at ff_hot. The deck now sets abstol = 0.1 nA, vntol = 10 uV and chgtol = 0.1 fC, as the amp bench does. Sample 22, run by hand from its deck, then completed with the same offsets as with a 0.1 ns step limit (-4.15, 12.06 and 3.96 mV).
