# Logic clock counted twice in the whole-converter bench

## Symptom

With an ideal stand-in for the converter core, the codes read from the correction logic matched the input sample one period later than the plan's latency of three clock periods. The spectrum measurement reported a phase error of 36.5 degrees, which is exactly one sample at bin 13 of 128.

## Cause

The bridge from the analog logic clock into the Icarus model had different low and high thresholds (0.45 V and 0.65 V). Between them the bridge drives an unknown level, so a rising clock went 0, X, 1. Verilog counts both 0 to X and X to 1 as rising edges, and every register of the pipeline moved twice.

## Fix

The bridge uses one threshold (0.55 V) for both levels, so no unknown state appears. The scratch run with the ideal core then gave a phase error of -0.05 degrees and an SNDR of 49.53 dB at -0.5 dBFS.
