# Block characterisation for the model

The model takes its parameters from `tb/char/characterise.py`, which runs three short decks at one corner and in one conversion range, and with `--clocked` a fourth, and writes `params.txt`. The capacitors come from an AC deck of both MDACs, the shared amplifier's gain, loop crossover, slew rate and input capacitance from the amp bench's two copies, the 29 comparator thresholds, the reference span and VCM from a deck that bisects every threshold at once, and each stage's offset and MDAC1's sampling delay from the converter core clocked through sloped inputs.

## Running it

The command benches run it as `characterise.py FOLDER --range RANGE --clocked` (adc10 and adc2p5 through `tb/converter.py`) and `characterise.py FOLDER` (model_mc through `tb/model_mc.py`, which writes the three parameters of the clocked core as 0 and says so in a note), with the sign-off environment set: `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_CORNER`, `SIGNOFF_VDD` and `PDK_ROOT`. Without FOLDER it works in `$SIGNOFF_DIR`. The bench's `cell` list must hold bias, amp, cmfb, mdac, comparator, preamp, ladder and shift_down. Each deck is completed with a `.param` line for the range and `.include` lines for the header and the cell netlist, and ngspice runs it in the folder with its own `.spiceinit` (one thread, the kit's OSDI models from `$PDK_ROOT`).

`--range` selects the conversion range:

| `--range` | Sampling rate | lp | Amplifier bias |
|---|---|---|---|
| `10m` (default) | 10 MS/s | 0 | full |
| `2p5` | 2.5 MS/s | 1 | one quarter (lph at vdda) |

To run it by hand, take the header and the cell netlist from a sign-off run folder of the adc10 bench, `header.spice` and `cells.spice` in `build/signoff/<run>/spec/adc10/<corner>/`. They hold the corner's models, temperature and supplies, so set `SIGNOFF_VDD` to the corner's vdda (3.3 V at tt, 3.0 V at ss_cold, 3.6 V at ff_hot):

```
export SIGNOFF_HEADER=$RUN/header.spice SIGNOFF_NETLIST=$RUN/cells.spice
export SIGNOFF_CORNER=tt SIGNOFF_VDD=3.3 PDK_ROOT=/opt/pdk
mkdir -p /tmp/char_tt && .venv/bin/python tb/char/characterise.py /tmp/char_tt --range 2p5
```

With samples, signoff's header selects the kit's mismatch libraries and sets the seed, so mismatch is drawn in the command's decks as in any other bench. Each cap_cmim instance has its own draw (0.14% sigma for a 7 um x 7 um unit).

## Decks

| Deck | What it holds | Parameters |
|---|---|---|
| `mdac_caps.sp` | both MDACs with every switch open, each bottom plate driven by a 1 MHz source, each top plate held by an ammeter | `mdac*_cs_*`, `mdac*_cf_*` |
| `amp_loop.sp` | the amp bench's two copies (bias, amp, cmfb, both MDACs, FLASH2 and FLASH3, one ladder) at the range's lp | `amp_gain_*`, `amp_fc_*`, `amp_slew_*`, `amp_cin_f` |
| `flash_bisect.sp` | the 29 comparators (FLASH3 with its preamplifiers) on one ladder, the clock inverters of the flashes, a level shifter on every decision, clocked by `tb/sources.spice` and `tb/phases.spice` at the range's rate | `flash*_th_*`, `ref_span_v`, `vcm_v` |
| `core_clocked.sp` (`--clocked`) | the converter core with the converter bench's sources, decision loads, step control and start (`tb/core_bench.spice`), over 11 clock periods of the range | `mdac1_offset_v`, `mdac2_offset_v`, `sample_delay_s` |

The capacitor deck is the same in both ranges.

## Measurements

The open-loop gain is output over gate voltage at 1 Hz. The crossover is that of the loop gain T, from a voltage and a current injection at the active pair's gates, so it holds each MDAC's feedback factor. The input capacitance is the differential current into the active gates over their voltage at 1 MHz with the loop closed, and the larger of the two pairs is given. The slew rate is the largest slope of the differential output after one DAC unit is switched (1.2 V differential), the slower of the two edges, with the CMFB clocks held. Each edge is given 30 ns at lp = 0 and 120 ns at lp = 1. At tt and lp = 1 the output settled to within 0.1% of its 1.18 V step 47 ns (MDAC1) and 68 ns (MDAC2) after each edge, where 30 ns would have cut the edge short.

Every comparator has its own input, driven through 200 ohm a side. It makes one trial decision a clock period, eight in all, the first at the centre of a ±160 mV window around its ideal threshold for the ladder's span at rest (1.1848 V). After each decision the trial level moves against the decision by half the previous step, from 80 mV down to 1.25 mV, while the flash evaluates, and it is applied while the flash resets, so that the input holds still through every decision. The script reads each trial's input on the source side of the 200 ohm and its decision 20 ns after the clock edge, at the instants of the range's period. The threshold is the middle of the interval between the highest input that did not fire and the lowest one that fired, and the resolution is half that interval, 0.63 mV. A comparator that does not change its decision within its window is given the window's edge and a note in the log, and the command benches count such thresholds as `thresholds_at_edge`, so that the model's error there is a lower bound. The window measures a comparator whose offset is several times the designed one, as the FLASH3 fault draws. The reference span and VCM are averages at the reference nodes after the first period, with the ladder as their load.

The clocked core's input holds still through two periods, then passes through four levels, each once with a rising and once with a falling slope of 7.2 V/us through MDAC1's sampling instant. The amplifier output is read where MDAC2 samples it and where FLASH3 decides, and compared with the charge equation of the model's guide on the capacitors and gain found before. The mean of the two slopes gives each stage's offset, their difference the sampling delay (model code agreement note). Each level's figures are printed as `clocked core, level ...` lines.

The threshold ramp note compares the bisection with the ramp that it replaced.

## Output

The first line of `params.txt` names the corner and the range (`# characterisation at tt, 2.5 MS/s range`), and every further line holds one name and its value. The log holds:

| Line | Meaning |
|---|---|
| `param NAME VALUE UNIT corner CORNER from DECK` | one parameter |
| `NAME between LOW and HIGH V after 8 trials, resolution R mV` | the final interval of one threshold |
| `threshold_resolution_mv = X` | the largest resolution of the 29 |
| `thresholds_at_edge = N` | thresholds taken at the edge of their window |
| `note: ...` | a threshold beyond its window, or one that fired below an input that did not fire |

The script exits non-zero when a run fails, when a value is missing or unparsed, and when a value leaves its sanity range.

## Sanity ranges

| Parameter | Range |
|---|---|
| `ref_span_v` | 1.1 to 1.25 V |
| `vcm_v` | 1.45 to 1.55 V |
| `amp_gain_*` | 1e3 to 1e7 |
| `amp_fc_*` | 5 MHz to 1 GHz |
| `amp_slew_*` | 20 to 10,000 V/us |
| `amp_cin_f` | 10 fF to 1 pF |
| sampling unit | 65 to 85 fF |
| feedback capacitor | 130 to 170 fF |
| threshold | within its search window |
| stage offset | within ±50 mV, and every residue within 100 mV of the charge equation |
| sampling delay | within ±5 ns |

## Results

The table is generated by `scripts/char_table.py` from the `params.txt` files or the sign-off run folders given on its command line, and its first line names them. This one comes from the adc10 and adc2p5 benches of the CI run of commit 25415e7 (`.ci/run` on a clean clone in `/work/ci2`), nominal devices, the amp from its extraction. To refresh it from a sign-off run that characterised the adc10 and adc2p5 benches, run `.venv/bin/python scripts/char_table.py build/signoff/<run>`.

<!-- char_table begin -->
Generated by `scripts/char_table.py` from `/work/ci2/build/signoff/gavra/spec/adc10/ff_hot/char`, `/work/ci2/build/signoff/gavra/spec/adc10/ss_cold/char`, `/work/ci2/build/signoff/gavra/spec/adc10/tt/char`, `/work/ci2/build/signoff/gavra/spec/adc2p5/ff_hot/char`, `/work/ci2/build/signoff/gavra/spec/adc2p5/ss_cold/char`, `/work/ci2/build/signoff/gavra/spec/adc2p5/tt/char`. Do not edit: rerun the script.

| Parameter | ff_hot, 10 MS/s | ss_cold, 10 MS/s | tt, 10 MS/s | ff_hot, 2.5 MS/s | ss_cold, 2.5 MS/s | tt, 2.5 MS/s |
|---|---|---|---|---|---|---|
| `amp_gain_mdac1` | 54,144 | 121,843 | 113,147 | 102,116 | 156,952 | 154,198 |
| `amp_gain_mdac2` | 60,372 | 128,714 | 121,835 | 110,426 | 163,322 | 161,591 |
| `amp_fc_mdac1_hz` | 42.5 MHz | 32.1 MHz | 36.9 MHz | 17.3 MHz | 13.1 MHz | 15.0 MHz |
| `amp_fc_mdac2_hz` | 39.2 MHz | 29.5 MHz | 34.0 MHz | 15.7 MHz | 11.9 MHz | 13.5 MHz |
| `amp_slew_mdac1_vps` | 215 V/us | 138 V/us | 175 V/us | 73 V/us | 39 V/us | 54 V/us |
| `amp_slew_mdac2_vps` | 206 V/us | 128 V/us | 166 V/us | 65 V/us | 34 V/us | 48 V/us |
| `amp_cin_f` | 168 fF | 159 fF | 162 fF | 148 fF | 142 fF | 143 fF |
| sampling unit, mean of 32 | 67.28 fF | 81.95 fF | 74.62 fF | 67.28 fF | 81.95 fF | 74.62 fF |
| feedback capacitor, mean of 4 | 134.57 fF | 163.90 fF | 149.24 fF | 134.57 fF | 163.90 fF | 149.24 fF |
| `ref_span_v` | 1.18371 V | 1.18629 V | 1.18511 V | 1.18371 V | 1.18629 V | 1.18511 V |
| `vcm_v` | 1.50000 V | 1.50000 V | 1.50000 V | 1.50000 V | 1.50000 V | 1.50000 V |
| `mdac1_offset_v` | -26.06 mV | -14.08 mV | -19.39 mV | -21.54 mV | -12.34 mV | -16.95 mV |
| `mdac2_offset_v` | -10.71 mV | -5.99 mV | -8.13 mV | -8.70 mV | -5.13 mV | -7.04 mV |
| `sample_delay_s` | -0.963 ns | -1.512 ns | -1.155 ns | -0.970 ns | -1.518 ns | -1.158 ns |
| `flash1_th_1`, `flash1_th_7` | -880.5, +880.5 mV | -885.5, +885.5 mV | -881.7, +881.7 mV | -879.2, +879.2 mV | -885.5, +885.5 mV | -881.7, +881.7 mV |
| FLASH1 largest error to ideal | 12.9 mV | 8.5 mV | 10.7 mV | 12.9 mV | 8.5 mV | 10.8 mV |
| `flash2_th_1`, `flash2_th_7` | -886.7, +886.7 mV | -890.5, +890.5 mV | -888.0, +888.0 mV | -886.7, +886.7 mV | -890.5, +890.5 mV | -888.0, +888.0 mV |
| FLASH2 largest error to ideal | 2.6 mV | 1.0 mV | 2.0 mV | 2.9 mV | 1.0 mV | 2.0 mV |
| `flash3_th_1`, `flash3_th_15` | -1036.1, +1036.1 mV | -1038.6, +1038.6 mV | -1037.3, +1037.3 mV | -1036.1, +1036.1 mV | -1038.6, +1038.6 mV | -1037.3, +1037.3 mV |
| FLASH3 largest error to ideal | 0.6 mV | 1.4 mV | 0.9 mV | 0.6 mV | 0.6 mV | 0.6 mV |
<!-- char_table end -->

At 2.5 MS/s the quarter bias gives a higher gain, a crossover of 40% and a slew rate of 31% (MDAC1) and 29% (MDAC2) of their 10 MS/s values, and a lower input capacitance. The thresholds, span and VCM are those of 10 MS/s within one bisection step (1.25 mV, for 14 of the 29 thresholds).

The only runs with mismatch are those of the first ramp deck, two tt samples of a `char` bench that is no longer in the configuration. Their threshold errors to the ideal values were within ±31 mV for FLASH1, ±15 mV for FLASH2 and ±10 mV for FLASH3, and no comparator changed its decision more than once. With the FLASH3 preamplifier's inputs at minimum size (the `flash3_preamp_min` fault), two tt samples gave FLASH3 thresholds up to 81 mV from their ideal values, and one lay beyond the ramp's window. The bisection has not been run with mismatch.

## Run time

The times below are those of the runs of the table, each with one to six other simulations on the machine's eight cores.

| Run | Capacitors | Amplifier | Thresholds | Whole run |
|---|---|---|---|---|
| tt, 10 MS/s | 2.5 s | 97.9 s | 93.8 s | 194 s |
| tt, 2.5 MS/s | 4.3 s | 157.6 s | 94.4 s | 256 s |
| ss_cold, 10 MS/s | 2.7 s | 113.0 s | 132.9 s | 248 s |

The amplifier deck takes longer at 2.5 MS/s because its slew transient is four times as long.
