# Overrange run

## Symptom

The first `make overrange` run (input 2 dB beyond full scale, 10 MS/s, tt) stopped at 8.399 us with "Timestep too small; timestep = 5e-21: cause unrecorded". The converter bench then gave the logic's co-simulation an output delay of 10 ns. The largest time step was 4 ns (period/25), as it still is at 10 MS/s.

## Cause

Not found. The stop came 0.1 ns before a rising edge of q1, where the logic's co-simulation hands on a new code, and the log names no node.

## Fix

The second run, with the present output delay of 20 ns and the same step limit, ran to its end. One run each does not show that the delay was the cause. Its figures are recorded in `doc/datasheet/overrange.txt`. The cause was not isolated, so the overrange run stays outside CI as a recorded run.
