# The 2.5 MS/s run stopped inside the co-simulation

## Symptom

In `signoff run signoff/gavra.toml --only spec`, run on the working tree after the preamplifier went in, both 10 MS/s runs and the 2.5 MS/s run at ff_hot gave figures. The 2.5 MS/s run at tt stopped at 6.597 us on "Timestep too small; timestep = 5e-21" with no node named. The one at ss_cold stopped at 51.2 us on "time reversal in Icarus Shim VPI", after five "XSPICE time is behind vtime" messages. Neither run printed an SNDR, so sndr_2p5 and power_2p5 had no value.

## Cause

The correction logic runs in Icarus through d_cosim, whose output delay was 10 ps. When the logic's outputs change inside a time step that is longer than that delay, d_cosim cuts the step back with a breakpoint just after the change. Icarus cannot go back in time, so when ngspice then rejects the shortened step and retries at an earlier time, the two simulators disagree on the time (ss_cold). A breakpoint set 3 ps after an event can also land next to a phase edge's breakpoint, which gives the 5e-21 s step (tt). At 2.5 MS/s the largest step is 4 ns, four times that at 10 MS/s, so the logic's changes fall inside a long step far more often.

## Fix

The d_cosim output delay is 10 ns, longer than the largest time step at either rate, so a new code is always passed straight on and no step is cut back. The code is read half a period after the clock edge, so the delay moves no code that is read. The code nodes are driven with 1 ns edges instead of 10 ps, as they drive nothing.

The tt deck, cut at 8 us and run directly in ngspice, then ran past 6.597 us, and its first five codes were the same as those of the failed run (174, 22, 249, 37, 151).

With the fix, `signoff sim signoff/gavra.toml adc2p5 --corner ss_cold` and `--corner tt` ran to their end: SNDR 49.54 dB and 48.55 dB, power 1.77 mW and 2.28 mW.
