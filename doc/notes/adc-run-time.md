# Whole-converter run time

## Symptom

The first whole-converter run at 10 MS/s took about 80 ns of simulated time a minute, which would have made one 139-period run last close to three hours.

## Cause

The deck asked for a 0.2 ns print step, which ngspice also takes as the largest internal step, and the global tolerance of reltol = 1e-4 made the error control cut steps at every clock and latch edge. Each accepted step costs about 50 ms of PSP evaluations for the roughly 1,500 devices.

## Fix

The whole-converter bench (`tb/adc_bench.spice`) uses a print step of one hundredth of the clock period, reltol = 1e-3, abstol = 1e-10, vntol = 1e-5, chgtol = 1e-13 and the KLU solver. Copies of the tt deck cut to 300 ns gave these times on one core:

| Options | Steps | Time |
|---|---|---|
| gear, reltol 1e-4, 1 ns step | not finished | 3 min for 250 ns |
| gear, reltol 1e-3 | 1806 | 104 s |
| gear, reltol 1e-3, KLU | 1868 | 88 s |
| gear, reltol 1e-3, KLU, looser abstol, vntol and chgtol | 773 | 50 s |
| the same with the trapezoidal method | 548 | 41 s |

Two full tt runs at 10 MS/s with the last two option sets gave the same 128 codes (SNDR 42.76 dB before the FLASH3 fixes), in 37 and 30 minutes. Gear was kept, because the kit's models are known to stall with the trapezoidal method. The block benches keep reltol = 1e-4.

## Timed runs and the time-out

- 2.5 MS/s at ss_cold, before the preamplifiers, run alone: 32.1 min.
- 10 MS/s at tt, with the preamplifiers: 34.9 min (`signoff sim signoff/gavra.toml adc10 --corner tt`).
- 2.5 MS/s at ss_cold, with the preamplifiers and the 10 ns d_cosim delay: 35.3 min (`signoff sim signoff/gavra.toml adc2p5 --corner ss_cold`), while up to seven other ngspice runs shared the eight cores.

`minutes` on both whole-converter benches was 71, twice the last of these, until the second cut below.

## Second cut for the CI budget

One CI pass of the schematic converter cost 226 core-minutes of simulation, 149 of them in the six whole-converter runs, and the drawn amp, the second comparator kind and the two-rate range switch add more. Copies of the tt 10 MS/s deck cut at 2.5 us (25 periods, 13 codes) were run side by side to find where the steps go:

| Options | Steps (accepted + rejected) | Codes |
|---|---|---|
| gear, reltol 1e-3, largest step period/100 (as before) | 8300 | reference |
| trapezoidal, period/100 | stopped at 1.449 us on a 1.25e-21 s step | |
| trapezoidal, period/50 | 5148 | same |
| gear, period/50 | 7229 | same |
| gear, period/50, abstol 1 nA, vntol 100 uV | 7220 | same |
| gear, period/50, trtol 14 | 7229 | same |
| gear, period/25 | 6755 | same |
| gear, period/50, reltol 2e-3 | 5644 | same |

The trapezoidal method stopped in one of its two trials, as the kit's models are known to do, so gear stays. The deck now runs with reltol = 2e-3 and a largest step of period/25, at most 8 ns. The cap keeps the step below the 10 ns output delay of the logic's co-simulation at 2.5 MS/s (see the co-simulation time-step note).

Whole tt runs of both decks, before and after, by `signoff sim signoff/gavra.toml adc10 --corner tt` (and adc2p5) on the schematic:

| Run | Before | After |
|---|---|---|
| 10 MS/s, time | 27.1 min | 19.5 min |
| 10 MS/s, SNDR | 48.558 dB | 48.519 dB (one code of 128 moved by one LSB) |
| 2.5 MS/s, time | 29.0 min | 22.0 min |
| 2.5 MS/s, SNDR | 48.552 dB | 48.552 dB (all 128 codes the same) |

The times are wall-clock minutes of one core each, with five to twelve other ngspice runs sharing the eight cores.

## Run time with the drawn amp

In the CI run of commit 7c240ca, with the amp simulated from its extraction and eight runs sharing the eight cores, the six whole-converter runs took 21.3 to 23.3 min each (10 MS/s 21.3 to 21.8 min, 2.5 MS/s 23.1 to 23.3 min). `minutes` on both benches is now 47, twice the slowest.

## Third cut, with the model stage

The model stage adds the characterisation to every adc10 run, the six mismatch runs of model_mc and the FLASH3 fault that repeats them. Three changes were measured against the budget:

| Change | Measured by | Effect |
|---|---|---|
| At 2.5 MS/s, largest step 16 ns instead of 8 ns, with the logic's co-simulation delay raised from 10 to 20 ns so that it stays above the step | `signoff sim signoff/gavra.toml adc2p5 --corner tt` on two copies side by side, extracted amp | 22.7 min to 21.6 min, all 128 codes the same, SNDR 50.72 dB in both |
| amp bench's clocked run 10 cycles after the common-mode step instead of 16, comp_offset 7 bisection steps instead of 8 | judged only by the CI run that followed | the amp rows come from the AC analysis and do not move; the offsets are known to 3.1 mV instead of 1.6 mV |
| threshold ramp of the characterisation with the converter bench's tolerances (chgtol 1e-16, maxord 2), a largest step of period/25 and no MDACs on the decisions | the ramp copies of the characterisation ramp note | ramp 667 s to 136 s, thresholds within 0.1 mV |

A tt run of the adc10 command (`signoff sim signoff/gavra.toml adc10 --corner tt`) took 25.3 min, of which the transistor converter took about 21 and the characterisation about 3.5. One model_mc sample took 3.6 min.

The CI run of commit 5ced23f, with all three cuts, cost 325.3 core-minutes of simulation in 47.3 min on 8 cores: the six whole-converter runs 149 (adc10 77.7 with its characterisation and model, adc2p5 71.2), the FLASH3 fault's six model_mc runs 32.0, mdac_gain 27.8, the amp bench 25.1, model_mc 24.6, the comparator fault 24.3, range_switch 20.2 and comp_offset 17.2. With eight runs sharing the eight cores, a 2.5 MS/s run took 23.7 min against 21.6 min with fewer neighbours.

The pass stays over the 240 core-minutes that fit the 30-minute aim. The whole-converter runs, which the specification asks for at three corners and both rates, take 149 of them on their own, and each is bound by the PSP evaluations of about 1,300 transistors at every accepted step (about 6,800 steps at 10 MS/s). The plan's own estimate of a pass was 350 core-minutes. What remains to cut is in the block benches and the faults (about 150 core-minutes together), each of which has a row to hold, so the budget stands in `signoff/pending` with this figure.

A fourth trial set maxord = 2 in the converter bench, which had shortened the threshold ramp. A tt run at 2.5 MS/s (`signoff sim signoff/gavra.toml adc2p5 --corner tt` on a copy) accepted exactly as many time points (26,407) as the CI run and gave the same codes, because gear's order was already 2 there, so the bench was left unchanged.

## Fourth cut: the block benches

With the whole-converter runs bound as above, the fourth cut went into the block benches and the faults. Each change below was run by hand on copies of the CI run folders of commit be0eeee (ngspice in the copy, the kit's model libraries loaded as signoff loads them), then on every corner and sample of its bench with `signoff sim` in separate output folders:

| Change | Checked by | Effect |
|---|---|---|
| `scripts/run_minutes.py` counted the sign-off run of each planted fault, which only waits for the runs below it, as a run of its own | the folders of the be0eeee run | 301.1 of that run was 281.2 counted once; the script now leaves a run folder out when further run folders lie below it |
| comp_offset: reltol 1e-3 in place of the kit header's 1e-4 | all 30 samples at tt | 89 of the 90 offsets on the same bisection step as before; one FLASH1 offset (sample 9) moved by one step, 3.1 mV, so the sigmas read 9.770, 9.576 and 4.763 mV (before 9.770, 9.582 and 4.763 mV); about half the time a sample |
| range_switch: reltol 1e-3 with abstol 1e-10, vntol 1e-5, chgtol 1e-13 | all three corners | worst settling error 0.2612% as before, settling errors within 0.002% and ratios within 0.006% at tt; 376 s to 170 s at tt |
| mdac_gain: reltol 5e-4, and the output latches of FLASH2 and FLASH3 pulled to one side until 1 ns | all 20 samples at tt | 3 sigma bounds -0.379% and +0.231% (before -0.382% and +0.238%), no sample more than 0.014% from before |
| amp bench: reltol 1e-3 for the clocked transient only | all six runs | the AC rows unchanged (94.687 dB, 72.896 deg, 76.515 deg); at tt the common-mode figures moved by under 1 mV and the slew rate by up to 2.3%; the six runs took 17.1 core-minutes side by side, against 23.6 in the be0eeee CI run with eight runs sharing the cores |
| threshold ramp of the characterisation: chgtol 1e-15 in place of 1e-16 | the six model_mc samples, the FLASH3 fault's six samples, and the ramp alone at each corner without mismatch | model_mc's figures and the fault's six DNL values as before to every printed digit (one fault SNDR 0.002 dB apart); without mismatch every threshold within 0.08 mV except FLASH2's second at ss_cold, which moved by one ramp step (20 mV), the ramp's stated resolution for thresholds without mismatch; about 145 s to 95 s a ramp |

Two trials failed and were not adopted:

- mdac_gain with reltol 1e-3 stopped on "timestep too small" at vrefp in one sample of two, and with reltol 5e-4 or 3e-4 and no latch preset in sample 16 or 17 of 20, each about 3.4 ns into the run. The saved waveforms of sample 17 up to that instant showed the NOR latches behind the FLASH3 comparators resolving together from the metastable point where the operating point leaves them, the case that the amp bench already settles by pulling one side of each latch until 1 ns. The same preset made reltol 5e-4 pass all 20 samples.
- The whole-converter bench with reltol 3e-3 or 5e-3, on 20-period copies of the tt deck: 5e-3 gave the same 11 codes in about three quarters of the time points, but 3e-3 stopped 3.1 ns in, and with the same latch presets as mdac_gain 2e-3 stopped at 2.2 ns while 3e-3 and 5e-3 ran. A setting whose start-up fails or passes by chance is not safe for the six runs that the rows rest on, so the bench keeps reltol 2e-3 without presets, which has finished in every CI run.

Trials of the operating point, which the amp bench solves seven times and the characterisation's loop deck three times, each by about 900 iterations of dynamic gmin stepping (15 to 20 s): a gminfactor of 3, 30 or 100 took as many iterations, spice3 gmin stepping and source stepping failed, and gmin of 1e-10 or 1e-9 failed. They are left as they were.

The CI run of commit c173601, with all of the fourth cut, took 34.6 min on 8 cores and 219.5 core-minutes of simulation by the corrected count (231.9 by the older one), within the 240. Both sign-off runs passed (23 of 23 rows, 4 of 4 faults). Its 768 converter codes are those of the CI runs of commits 5ced23f and be0eeee, and its figures differ from theirs only in the rows named above: mdac_gain_error -0.379% / +0.231%, comp_offset_flash1 9.576 mV, and range_switch and range_ratio in their fourth digits. The whole-converter runs took 126.6 of the 219.5, and the budget left is about 20 core-minutes, less than the spread of 24 core-minutes seen between two CI runs of unchanged benches.

The next CI run, of commit b20df34, which changed only the Python runner of the command benches, tests and documents, gave the same codes and figures in 39.2 min and 246.1 core-minutes: every part took longer, the whole-converter runs about 10 % (adc10 72.0, adc2p5 67.6) and range_switch 40 %. The machine's load moves the sum by more than the 20 core-minutes of margin, so the budget stays in `signoff/pending`.

## Fifth trial: the correction logic replayed

Copies of the tt 10 MS/s deck cut at 20 periods, run side by side by hand, showed where the whole-converter run's time points go:

| Deck | Time points | Time |
|---|---|---|
| as in CI (31 analog-to-digital bridges, d_cosim, 8 digital-to-analog bridges) | 3,564 | 185 s |
| without the output bridges and the code source | 3,526 | 200 s |
| with the input bridges only, no d_cosim | 3,526 | 201 s |
| without any bridge or d_cosim | 2,096 | 120 s |

The input bridges cost about two time points in five: each crossing of 0.55 V by one of the logic's 31 inputs posts a digital event 10 ps later, and the analog step is cut to meet it. The logic drives nothing in the analog core, so a trial (branch `replay`, not merged) recorded the 31 inputs and replayed them on `rtl/gavra_correct.sv` in Icarus afterwards, with the bridges' threshold and delays. On the 20-period deck it gave the same 11 codes as the co-simulation in 2,096 time points. All six whole runs of the trial, by `signoff sim signoff/gavra.toml adc10 adc2p5`, then stopped on "timestep too small" at vrefp: three in the first 2.6 ns (both rates at ff_hot, 10 MS/s at ss_cold), as the start-up trials above did, and three later, at 2.0 us (2.5 MS/s, ss_cold and tt) and 3.2 us (10 MS/s, tt). The bridges' events had kept the step small at those instants. A start that does not depend on them is the next step for the budget; it was not reached in this session.

## Sixth cut: the correction logic replayed

The transistor run now holds no bridges and no d_cosim. The deck records the 30 shifted decisions and the logic clock, with rst_n, at every accepted time point (`decisions.txt`), and `tb/replay.py` runs `rtl/gavra_correct.sv` on that record afterwards in Icarus, with the bench `tb/gavra_correct_replay.sv`. Each level is taken at its crossing of vddl/2, interpolated between the recorded points, because the receiving buffers switch near half their own supply and vddl moves from 1.08 V to 1.32 V over the corners. The replay writes `code.txt` in the form that the old code node gave, so `tb/adc_post.py` reads it as before. A missing Icarus, a missing or garbled record, a record that ends before the last code that is read, and an unknown code bit each fail the run (`tests/test_replay.py`).

Without the bridges the runs stopped at the comparators' edges. The fix (converter time step note) starts the output latches decided, drives the phases from repeating PWL sources and holds trtol at 1. The bench also loads the decisions with the logic's input buffers now.

Whole runs by `signoff sim signoff/gavra.toml adc10 --corner C` (and adc2p5) on commit 96ad5ac, two at a time, schematic with the extracted amp:

| Run | SNDR | Power | Accepted time points | Transistor run | Whole command |
|---|---|---|---|---|---|
| 10 MS/s, tt | 50.545 dB | 5.350 mW | 24,851 | not kept | 19.5 min |
| 10 MS/s, ss_cold | 49.400 dB | 3.914 mW | 24,081 | 16.6 min | 19.1 min |
| 10 MS/s, ff_hot | 49.695 dB | 7.339 mW | 25,507 | 16.2 min | 18.1 min |
| 2.5 MS/s, tt | 50.720 dB | 2.367 mW | 26,486 | 18.5 min | 18.5 min |
| 2.5 MS/s, ss_cold | 49.240 dB | 1.819 mW | 25,686 | 17.4 min | 17.4 min |
| 2.5 MS/s, ff_hot | 49.943 dB | 3.104 mW | 27,212 | 17.1 min | 17.1 min |

The 10 MS/s command adds the characterisation and the model to the transistor run. The minutes are those of `scripts/run_minutes.py` and of the run folders' files. At 2.5 MS/s the run accepts about as many time points as the co-simulated run of the fourth trial (26,407 at tt), since trtol 1 gives back what the bridges cost, but each point is cheaper without the event-driven logic: the tt run took 18.5 min against 21.6 to 23.7 min before, though with fewer runs sharing the cores than in CI. `minutes` on both benches is now a little over twice the slowest of these runs.

Levers tried on the way, each measured on copies of the decks cut short:

| Lever | Effect |
|---|---|
| replay in place of d_cosim, nothing else | 2,096 time points for 20 periods against 3,564 (fifth trial), but every whole run stopped |
| logic input loads (30 capacitors, no devices) | cost not measured on its own; alone they did not stop the failures |
| latches started by `.ic` | cures the stop in the first nanoseconds |
| repeating PWL phases | cost not measured on its own; cures the step that spanned a whole edge |
| trtol 3, 2, 1 | 2,934, 3,252 and 4,321 time points for the first 20 periods at tt, 10 MS/s; only trtol 1 finished every run |

## Seventh trial: the merged work in CI

The budget is now 200 core-minutes of simulation for a CI pass. The sixth cut was merged with the mended common-mode loop (branch `cm`) and the amp without its loop probe (branch `ampprobe`) as commit c44a1bd, kept on branch `merge-wip`, and `.ci/run` was run on a clean clone of it with an empty HOME. All six whole-converter runs finished (SNDR 49.47 to 50.58 dB at 10 MS/s and 49.42 to 50.81 dB at 2.5 MS/s, aperture delay -0.95 to -1.54 ns), but the pass failed on two items that had passed before:

- mdac_gain, tt sample 15, stopped on "timestep too small" at vrefp at 198.6 ns, so `mdac_gain_error` had no value. The bench still drives its phases from pulse sources with trtol left at 7, the case that the converter's step-control finding describes.
- The `flash3_preamp_min` fault's model_mc run at ss_cold, sample 3, stopped in the characterisation's amp_loop deck ("no value for fc_m2"), so the fault was not shown to fail its row. Its cause was not found in this session.

The pass summed 268.2 core-minutes, but up to five further whole-converter runs of the branches shared the eight cores during it, so that figure does not measure the merged benches. None of this is on the main line yet, and `ci_budget` stays in `signoff/pending`.

Both failures are mended in the benches, not in the tolerances. mdac_gain and comp_offset now take the converter's repeating PWL phases from `tb/phases.spice`, and mdac_gain starts its latches by `.ic` and runs with trtol = 1 (converter time step note). The amp_loop deck had printed fc_m2: its log reads "resultNote: Starting dynamic gmin stepping" and then " fc_m2 2.97616E+07" on the next line. ngspice's standard output and standard error went into one file, and the note on standard error landed inside the result line at a flush of the standard output's buffer, so the line no longer began with its tag. The shared runner (`tb/ngspice_run.py`) now writes the two streams to separate files, searches both for the lines that void a run and returns only the standard output; a test writes a note to standard error and finds it kept out of the results.

## Eighth trial: the mended benches in CI

`.ci/run` on a clean clone of commit 06b3984 with an empty HOME, with no other simulation on the machine: SIGNOFF PASS for both configurations, in 44.4 min, at 280.6 core-minutes. The six converter runs took 147.6 core-minutes (76.3 at 10 MS/s with the characterisation and the model, 71.3 at 2.5 MS/s), about 25 min each with eight runs sharing the cores, against 17 to 19.5 min with two. mdac_gain took 31.7 (trtol 1, against 17.5 to 18.4 with trtol 7) and range_switch 13.0 (6.0 to 8.4). The README's run-time table holds every part.

So the replay did not cut the sum: without the bridges' events the runs need trtol 1 to finish, and trtol 1 costs about as many time points as the events did (first 2 us at tt: 4,321 points with trtol 1 against 2,934 with trtol 3, converter time step note). The sum also grows with the number of runs sharing the cores: a converter run took 17 to 19.5 min with two on the machine and about 25 min with eight.

A cut tried and not kept: mdac_gain with three cycles at each level instead of four (copy of 06b3984, `signoff sim signoff/gavra.toml mdac_gain --corner tt`, other runs on the machine). The mean and 3 sigma moved from -0.262 / +0.290 % to -0.306 / +0.247 %, a shift of the mean of 0.043 %, so the residue after three cycles is not the settled one; the bench keeps four.

Levers not yet tried: a shorter step only around the comparators' decisions (breakpoints from a source that the circuit does not see) with trtol 3 elsewhere, and fewer runs sharing the cores at once.

## Ninth trial: the model in both ranges

The model's agreement became a code-by-code check in both ranges (model code agreement note), which adds to every converter bench: adc2p5 now characterises at lp = 1 and runs the model as adc10 does, both run the clocked core (11 periods of the converter core, about 165 s at tt when run alone), and the thresholds are bisected with trtol 1 (171 s against 83 s for the bisection without it, threshold bisection time-step note). model_mc leaves the clocked core out.

The CI run of commit 56ee6f1, with `make model-fault` (one more whole-converter run) on the machine beside it and the bisection still without trtol 1, took 70 min and 490.9 core-minutes. Every part took longer than in the run of 06b3984, the unchanged ones too (mdac_gain 55.6 against 31.7, the amp bench 44.1 against 20.6), so the load of the machine, with nine to eleven simulations on eight cores for most of the run, moved the sum by more than the change did. The figure of the next pass, with nothing else on the machine, is the one to compare.
