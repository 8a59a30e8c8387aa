# Noise bench without an input or with plot-local results

## Symptom

The first run of `tb/noise.sp` (`signoff sim signoff/gavra.toml noise --corner tt`) stopped with "doAnalyses: ac input not found" on the second `noise` command. Once the inputs had an AC value, both noise analyses finished, but every figure after them came out as "RHS invalid" and the bench printed its error line instead of the noise.

## Cause

`noise` needs an input source with an AC value, even where its gain to the output is not used. The results of each `noise` command live in their own plots (noise1 and noise2 for the first, noise3 and noise4 for the second), and a vector made with `let` inside one of them is not visible from the next.

## Fix

The input sources are `dc 1.5 ac 1` and `dc 1.5 ac 0`, and the integrated totals are read by their plot names (`noise2.onoise_total`, `noise4.onoise_total`) after both runs. The bench then gave 114.6 uV rms in the sample phase, against 117 uV for kT/C of the eight 75 fF units on each side. A scratch run that printed every device's share of the sample-phase noise found no negative or nan contribution, and the fully-on sg13_hv input and top-plate switches each made positive thermal noise, so this kit does not show the nfet_g5v0d10v5 trap.
