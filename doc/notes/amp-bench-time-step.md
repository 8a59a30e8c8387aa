# The amp bench's clocked run stopped at a phase edge

## Symptom

In `signoff run signoff/gavra.toml --only spec`, run on the working tree after the preamplifier went in, the amp bench's clocked transient stopped with lp = 1 at tt (at 401 ns) and at ff_hot (at 201 ns), on "Timestep too small; timestep = 2.5e-20: trouble with node vcm". The operating point and the AC loops of those runs had been read, but a run that stops gives no value, so amp_gain, amp_pm and amp_cm_pm had no value at those corners. The four other runs passed.

## Cause

Both stops came just after a phase edge, where the switches of both MDAC copies and both flashes pull charge from the 1 nF VCM node through its 20 ohm. With the default absolute tolerances (abstol 1 pA, vntol 1 uV, chgtol 0.01 fC), the error test on that node kept rejecting the step until it vanished. The preamplifiers, new in both flashes, added fifteen loads on each copy's outputs and their own resistive currents at that edge. The lp = 0 runs, with four times the bias current, passed.

## Fix

Two changes to the deck, both as in the whole-converter benches:

- `rshunt = 1e12` puts 1 Tohm from every node to ground, so that the nodes that float while their switches are off keep a defined path.
- The clocked transient alone runs with abstol = 0.1 nA, vntol = 10 uV and chgtol = 0.1 fC. reltol stays at 1e-4: a trial with reltol = 1e-3 moved the clocked output common mode at tt, lp = 0 from -0.02 mV to +0.50 mV and the settled common-mode step error from -1.08 mV to -1.50 mV.

## Attempts, run by hand from the failed runs' decks

| Change | tt, lp = 1 | ff_hot, lp = 1 |
|---|---|---|
| none | stops at 401 ns | stops at 201 ns |
| tolerances, reltol 1e-4 | runs to its end | stops at 3.2416 us, after the DAC step |
| tolerances, reltol 1e-3 | runs to its end | stops at 3.2411 us |
| tolerances, reltol 1e-3, rshunt | not run | stops at 3.2418 us |
| tolerances, reltol 1e-4, rshunt (kept) | see below | runs to its end |

The three `signoff sim ... amp` runs that seemed to confirm the kept change took the cells from a stale `build/netlist` that still held a trial preamplifier with half the input width (10 u / 1 u). With the committed preamplifier (20 u / 1 u), the CI run of commit 3f9b056 (`.ci/run` on a clean clone) stopped at ss_cold, lp = 0, at 101.8 ns, 1.3 ns after a CMFB clock edge; the five other runs met all three rows.

Further attempts, each on all six decks of that CI run, by hand:

| Change on top of the kept one | Runs that stop |
|---|---|
| trtol = 1 | tt, lp = 0 |
| largest step tper/200 instead of tper/20 | tt, lp = 0 and ff_hot, lp = 1 |
| trapezoidal method (ss_cold, lp = 0 only) | none of the one tried |

The stop moves from run to run with the step pattern, so it is not one tolerance. It is still open: amp_gain, amp_pm and amp_cm_pm stand in the pending list until the clocked run of every corner ends. The next step is to find the device whose charge jumps at the CMFB edge, by saving the currents into the VCM node around the stop.
