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

With the kept change, `signoff sim signoff/gavra.toml amp --corner tt`, `--corner ss_cold` and `--corner ff_hot` ran all six runs to their end (amp_gain 94.2 dB or more, amp_pm 75.7 deg or more, amp_cm_pm 89.1 deg or more). That the trial with reltol = 1e-3 and rshunt still stopped shows that the stop depends on where the steps fall, not on one tolerance; the kept setting is the one that ran every corner, and a run that stops again fails its rows, as any run that gives no value does.
