# Model codes equal to an ideal quantiser

## Symptom

The model's 128 codes equalled, sample for sample, those of an ideal 8-bit quantiser (floor(128 (x + 1)), with x the input over the on-chip reference span) at every corner, while the transistor codes differed from that quantiser in about two samples of three, by -2 to +1 codes. The SNDR comparison of the model_agreement row could not see it. On the transistor runs of `signoff sim signoff/gavra.toml adc10 adc2p5` on commit 689c171 (the 2.5 MS/s runs at tt and ff_hot were stopped by signoff's time-out on a crowded machine and rerun by hand with ngspice on the same decks), with the model on the amplifier and capacitors of the 10 MS/s characterisation at the same corner and ideal thresholds:

| Run | Samples where the ideal quantiser differs | Samples where the model differs |
|---|---|---|
| 10 MS/s, tt | 69 | 69 |
| 10 MS/s, ss_cold | 86 | 86 |
| 10 MS/s, ff_hot | 77 | 77 |
| 2.5 MS/s, tt | 72 | 72 |
| 2.5 MS/s, ss_cold | 89 | 89 |
| 2.5 MS/s, ff_hot | 69 | 69 |

## Cause

The model left out two things that the clocked circuit has. MDAC1's residue sits 14 to 26 mV below the charge equation's value (switch charge injection and the amplifier's offset), which is 0.4 to 0.7 LSB at the input, and MDAC1 takes the input 0.96 to 1.52 ns before the middle of q1e's falling edge (the 200 ohm source and the sampling switches with the sampling capacitors), which is up to 0.5 LSB on the steepest samples of a full-scale 1 MHz sine. With ideal capacitors and 100 dB of gain, the rest of the model adds nothing that moves a code.

## Fix

The model takes an output offset for each MDAC and a sampling delay (`mdac1_offset_v`, `mdac2_offset_v`, `sample_delay_s`, model guide). A clocked characterisation deck (`tb/char/core_clocked.sp`, run by `tb/char/core_clocked.py` from the characterisation with `--clocked`) clocks the converter core with the converter bench's sources, loads and step control. The input passes through four levels, each once with a rising and once with a falling slope of 7.2 V/us (the record's steepest) through MDAC1's sampling instant. Each level puts MDAC1's residue in the middle of a FLASH2 segment. The amplifier output is read where MDAC2 samples it and where FLASH3 decides, and compared with the charge equation on the characterised capacitors and gain (`model/equations.py`). The mean of the two slopes gives each stage's offset and their difference the sampling delay. The run takes 11 clock periods, about 165 s at tt.

With these three parameters, from runs of the deck by hand at each corner and range, and the same model parameters otherwise:

| Run | MDAC1 offset | MDAC2 offset | Sampling delay | Samples where the model differs | Largest difference |
|---|---|---|---|---|---|
| 10 MS/s, tt | -19.4 mV | -8.1 mV | -1.157 ns | 3 | 1 |
| 10 MS/s, ss_cold | -14.1 mV | -6.0 mV | -1.512 ns | 4 | 1 |
| 10 MS/s, ff_hot | -26.0 mV | -10.7 mV | -0.961 ns | 6 | 1 |
| 2.5 MS/s, tt | -16.9 mV | -7.0 mV | -1.158 ns | 3 | 1 |
| 2.5 MS/s, ss_cold | -12.3 mV | -5.1 mV | -1.518 ns | 12 | 1 |
| 2.5 MS/s, ff_hot | -21.5 mV | -8.7 mV | -0.970 ns | 2 | 1 |

The four levels agreed within 1 mV for MDAC1's offset and 0.04 ns for the delay at every corner, and at tt a held input gave the same offset as the mean of the two slopes within 0.2 mV. The sampling delays agree with the aperture delays that the spectrum reads from the transistor records (-1.1 to -1.5 ns).

The adc10 and adc2p5 benches now print the model's and the ideal quantiser's differences from the transistor codes (`code_diff_count`, `code_diff_max`, `ideal_diff_count`, `ideal_diff_max`, `ideal_sndr_db`) and `code_diff_share`, the first count over the second. The rows code_diff_max (at most 1 LSB) and code_diff_share (at most 0.5) hold them at every corner in both ranges. In the CI run of commit 56ee6f1, with the whole characterisation (thresholds bisected, each range at its own lp and clocks):

| Run | MDAC1 offset | MDAC2 offset | Sampling delay | Model differs | Ideal differs | Share | Largest | Model error |
|---|---|---|---|---|---|---|---|---|
| 10 MS/s, tt | -19.39 mV | -8.13 mV | -1.155 ns | 3 | 69 | 0.044 | 1 | 0.004 dB |
| 10 MS/s, ss_cold | -14.08 mV | -5.99 mV | -1.512 ns | 5 | 86 | 0.058 | 1 | 0.042 dB |
| 10 MS/s, ff_hot | -26.06 mV | -10.71 mV | -0.963 ns | 5 | 78 | 0.064 | 1 | 0.093 dB |
| 2.5 MS/s, tt | -16.95 mV | -7.04 mV | -1.158 ns | 3 | 72 | 0.042 | 1 | 0.327 dB |
| 2.5 MS/s, ss_cold | -12.34 mV | -5.13 mV | -1.518 ns | 12 | 88 | 0.136 | 1 | 0.118 dB |
| 2.5 MS/s, ff_hot | -21.54 mV | -8.70 mV | -0.970 ns | 2 | 71 | 0.028 | 1 | 0.223 dB |

The ideal quantiser's largest difference was 2 LSB in every run. The model error is the model_agreement figure (the two SNDRs' difference), now within the 0.5 dB goal in both ranges.

## Planted fault

`make model-fault` applies `tests/faults/mdac2_cf_short.patch` to a copy of the tree: the converter run takes a core whose MDAC2 has one feedback unit a side left out (75 fF in place of 150 fF), while the characterisation decks keep the product's core and cells. On commit 56ee6f1 at tt, the transistor SNDR fell to 32.18 dB while the model, characterised on the product, gave 50.53 dB. The model's codes differed from the transistor codes in 116 samples of 128 by up to 4 LSB (the ideal quantiser's in 112 by up to 5), so code_diff_max (4 against 1) and code_diff_share (1.036 against 0.5) both failed, and model_agreement would have failed too (18.35 dB against 1.5). The run takes about 40 minutes, and a fault reruns its row at every corner of that row, so it stays out of CI.
