# Real-number model

The model replaces Gavra's analog core with its charge and settling equations and keeps the correction logic as it is. `model/gavra_model.sv` holds the analog core (both MDACs, the shared amplifier and the three flashes) and instantiates `rtl/gavra_correct.sv` itself, so every code that the model writes has passed through the product's own logic. Verilator builds it into one program that runs a sine record from a transistor run's stimulus, and the logic bench builds it a second time around its own test vectors.

## Running the model

You build the model with `make model` and run it as

```
build/model/gavra_model +params=PARAMS +stimulus=STIMULUS +codes=CODES [+samples=N] [+bin=K] [+amplitude=V] [+fin=HZ] [+trace=TRACE]
```

| Argument | Meaning |
|---|---|
| `+params` | parameter file, one `name value` a line in SI units, `#` starts a comment |
| `+stimulus` | the transistor run's `stimulus.txt` |
| `+codes` | output file, one code a line in sample order |
| `+samples` | record length instead of the stimulus's |
| `+bin` | coherent bin, so fin = bin fs / samples (not together with `+fin`) |
| `+amplitude` | differential peak input in V |
| `+fin` | input frequency in Hz |
| `+trace` | trace file of every sample and decision on an analog value (see Trace) |

The model stops with a non-zero exit when a parameter is missing, unknown, given twice or not a number, and when the stimulus lacks one of its names or its timing does not fit together. Code k of the output file belongs to the input at first_sample_s + k period_s, which is the instant of the transistor run's code k. A 65,536-point record took 0.26 s (`+samples=65536 +bin=6653` on `tests/cases/model/stimulus_10m.txt`, model with `tests/cases/model/ideal.params`).

The stimulus must hold `fs_hz`, `period_s`, `fin_hz`, `amplitude_v`, `phase_deg`, `vcm_v`, `first_sample_s`, `cycle_start_s`, `samples`, `signal_bin`, `latency`, `edge_s`, `gap_s` and `early_s`. The input is amplitude_v sin(2 pi fin_hz t + phase_deg), with its common mode at vcm_v. first_sample_s must be the middle of q1e's falling edge in the cycle that starts at cycle_start_s. The model reads each code half a period after the rising edge of q1 in cycle k + latency, as the transistor bench does.

## Clocks and events

The clocks are those of the transistor bench (q1 and q2 non-overlapping with gap_s between them, edge_s edges, q1e and q2e falling early_s before q1 and q2). The model acts at the middle of each edge.

| Edge | Action |
|---|---|
| q1 rising | MDAC2 starts to amplify, from the amplifier's last output |
| q1e falling | MDAC1 samples the input sample_delay_s later, FLASH3 decides on the amplifier output (t3) |
| q1 falling | FLASH1 decides on the input (t1), MDAC2 releases the amplifier |
| q2 rising | MDAC1 starts to amplify, from the amplifier's last output |
| q2e falling | MDAC2 samples the amplifier output |
| q2 falling | FLASH2 decides on the amplifier output (t2), MDAC1 releases the amplifier |

MDAC1 takes the input at the middle of q1e's falling edge plus sample_delay_s, which is negative when the circuit samples earlier. The stimulus is a sine, so the model evaluates it at that instant. FLASH1 still decides on the input at the middle of q1's falling edge, 1.5 ns after q1e falls, so the model shows the skew between the two at high input frequencies. gavra_correct is clocked by q1 and reads t1, t2 and t3 as they are held between decisions. Between two amplify phases the amplifier output is held.

## Equations

Voltages are taken from VCM, and vcm_in is the input's common mode (vcm_v of the stimulus). MDAC1 samples vin_p = vcm_in - VCM + vin/2 and vin_n = vcm_in - VCM - vin/2 on its sampling units Cs_p,k and Cs_n,k with the summing node at VCM. MDAC2 samples the amplifier's differential output with its common mode at VCM. In the amplify phase unit k (k = 1 to 7) goes to +ref_span_v/2 on the p side and -ref_span_v/2 on the n side when thermometer bit k is high, the other way when it is low, and unit 8 goes to VCM. Charge conservation on each summing node gives

    Q_p = sum_k Cs_p,k (vdac_p,k - vin_p)
    C_p = sum_k Cs_p,k + Cf_p + Cin
    C_p x_p - Cf_p out_p = Q_p

and the same for the n side. With out_p = -out_n = vo/2 (the common-mode loop holds the output at VCM) and x_p - x_n = -vo/A, the settled output is

    vo = -(Q_p / C_p - Q_n / C_n) / (Cf_p / (2 C_p) + Cf_n / (2 C_n) + 1/A)

With matched capacitors this is vo = (Cs/Cf) (vin - vdac) / (1 + 1/(A beta)), beta = Cf / C, so the loop leaves the usual error 1/(1 + A beta). The ideal residue is 4 x - (d - 3.5) of the full scale for an input x normalised to ref_span_v.

The stage's offset is added to this output, so MDAC N's amplifier settles toward

    vo_N = vo + mdacN_offset_v

The amplifier starts each amplify phase from the value that it held at the end of the other MDAC's phase. With tau = 1/(2 pi fc) and a step e0 = vo_N - v0, the output slews at SR while |e0| / tau exceeds SR, that is for t_s = (|e0| - SR tau) / SR, and then settles with one pole:

    v(t) = v0 + sign(e0) SR t                             for t < t_s
    v(t) = vo_N - sign(e0) SR tau exp(-(t - t_s) / tau)   for t >= t_s

A step too small to slew settles as v(t) = vo_N - e0 exp(-t / tau). Time t runs from the middle of the edge that starts the phase. Comparator i of a flash fires when its differential input exceeds its threshold i.

`model/equations.py` holds the same equations in Python and does not use the model program. `charge_residue(params, stage, vin, code, vin_cm)` returns vo without the offset (code is the thermometer code, unit k following bit k - 1, and vin_cm defaults to vcm_v), `amp_output(v0, vo, tau, slew, t)` returns v(t), and `ideal_code(x)` returns clamp(floor(128 (x + 1)), 0, 255). `read_params(path)` reads a parameter file as strictly as the model does.

## Parameters

Every parameter comes from the characterisation that the adc10, adc2p5 and model_mc benches make at their own corner (`tb/char/characterise.py`, characterisation note), adc10 and model_mc in the 10 MS/s range and adc2p5 in the 2.5 MS/s range at lp = 1. Each run prints every parameter with its name, unit and corner in its log, and leaves the file as `char/params.txt` in its run folder. `tests/cases/model/ideal.params` holds an ideal core (75 fF units, 150 fF feedback capacitors, an amplifier of 1e9 gain, 1 THz crossover and 1e15 V/s, no offsets, no sampling delay, ideal thresholds) that the tests and the logic bench use.

| Name | Unit | Meaning | Source |
|---|---|---|---|
| `ref_span_v` | V | VREFP - VREFN on chip, at the MDACs and the ladder ends; full scale is ±ref_span_v | `tb/char/flash_bisect.sp`, average at the reference nodes |
| `vcm_v` | V | common mode of the references and the amplifier output | same run |
| `amp_gain_mdac1`, `amp_gain_mdac2` | V/V | amplifier open-loop DC gain with MDAC1's and MDAC2's load | `tb/char/amp_loop.sp`, output over gate voltage at 1 Hz |
| `amp_fc_mdac1_hz`, `amp_fc_mdac2_hz` | Hz | crossover of the loop gain T in each amplify phase | `tb/char/amp_loop.sp`, voltage and current injection |
| `amp_slew_mdac1_vps`, `amp_slew_mdac2_vps` | V/s | differential output slew rate in each amplify phase | `tb/char/amp_loop.sp`, one DAC unit switched |
| `amp_cin_f` | F | capacitance of one active amplifier input | `tb/char/amp_loop.sp`, gate current at 1 MHz with the loop closed |
| `mdac1_offset_v`, `mdac2_offset_v` | V | offset of each stage's settled differential output (switch charge injection, the amplifier's offset), added to vo | `tb/char/core_clocked.sp`, the converter core clocked through four input levels, each with a rising and a falling slope; measured residue minus charge_residue, mean of the two slopes (model code agreement note). model_mc does not run this deck and writes 0 |
| `sample_delay_s` | s | MDAC1's sampling instant after the middle of q1e's falling edge | `tb/char/core_clocked.sp`, from the residue difference between the rising and the falling slope. model_mc writes 0 |
| `mdac1_cs_p_1` .. `mdac1_cs_p_8`, `mdac1_cs_n_1` .. `mdac1_cs_n_8` | F | MDAC1 sampling units; unit k (1 to 7) follows thermometer bit k, unit 8 goes to VCM | `tb/char/mdac_caps.sp`, current into each top plate at 1 MHz, mismatch drawn where the run has it |
| `mdac1_cf_p`, `mdac1_cf_n` | F | MDAC1 feedback capacitors | same |
| `mdac2_...` | F | the same for MDAC2 | same |
| `flash1_th_1` .. `flash1_th_7` | V | FLASH1 thresholds at the converter input, offsets included; ideal (i - 4)/4 ref_span_v | `tb/char/flash_bisect.sp`, bisection of all 29 comparators at once, to 0.63 mV |
| `flash2_th_1` .. `flash2_th_7` | V | FLASH2 thresholds at the amplifier output; ideal (i - 4)/4 ref_span_v | same |
| `flash3_th_1` .. `flash3_th_15` | V | FLASH3 thresholds at the amplifier output; ideal (j - 8)/8 ref_span_v | same |

The thresholds are absolute differential voltages. They scale with the on-chip reference span only through the run that measured them, so a file must take ref_span_v and the thresholds from the same run.

## Results on the ideal core

| Run | Figure |
|---|---|
| `build/model/gavra_model +params=tests/cases/model/ideal.params +stimulus=tests/cases/model/stimulus_10m.txt +codes=codes.txt`, 128 samples at bin 13, -0.5 dBFS, 10 MS/s | SNDR 49.53 dB, every code equal to floor(128 (x + 1)) of the sampled input |
| the same with FLASH1 comparators 2 and 4 moved by 150 mV (`flash1_moved.params`) | every code unchanged |
| the same with MDAC1's feedback capacitors doubled (`mdac1_gain2.params`) | SNDR 26.1 dB |

These are model figures, made by `make unit` (`tests/test_model.py`) with the spectrum of `scripts/spectrum.py`. The model's figures for the designed circuit (model_agreement, model_mc, model_dnl) are in the README's results and the datasheet.

## Trace

With `+trace=TRACE` the model writes one line for every event at which it samples or decides on an analog value. Without the argument it writes nothing and gives the same codes. A line holds the absolute time in s (the time of the transistor run), the event name and the differential value in V. The amplifier's lines add the amplifier's output at the start of the phase in progress and the target vo_N of that phase. Lines of the same instant can come in either order.

| Event | Instant | Value | Phase in progress |
|---|---|---|---|
| `mdac1_sample` | q1e falling plus sample_delay_s | input that MDAC1 samples | |
| `flash1` | q1 falling | input at FLASH1 | |
| `mdac2_sample` | q2e falling | amplifier output that MDAC2 samples | MDAC1 |
| `flash2` | q2 falling | amplifier output at FLASH2 | MDAC1 |
| `flash3` | q1e falling | amplifier output at FLASH3 | MDAC2 |

For example:

```
8.462500000000002e-07 mdac1_sample -5.765064447067525e-01
8.462500000000002e-07 flash3 -5.038146137428267e-01 2.404634585055599e-02 -5.038146137428267e-01
```

These are the lines of sample 0 of `tests/cases/model/stimulus_10m.txt` with `ideal.params`. The 65,536-point record above wrote 327,715 lines with the trace and gave the same codes. It took 1.5 s and 2.3 s in two runs on a machine shared with other simulations, against 0.4 s without the trace in the same runs.

## Tests of the model's terms

Each of these tests runs the model with its trace on a parameter file of `tests/cases/model` in which one term matters, and compares every traced value of the record's cycles with `model/equations.py`. The tolerance is 1 uV on every value, and every line must lie within 0.1 ps of its edge. Each test also evaluates the equations with its term taken wrong by a factor of 2 and checks that this prediction misses the traced values by more than the tolerance. The inputs of each prediction are the traced values upstream of it (the sampled input, the decision, the start value), so a wrong term shows where it acts.

| Test | Parameters | Largest error | Term taken wrong, and the largest miss |
|---|---|---|---|
| 40 dB gain | `gain_40db.params`: A = 100 in both MDACs | 1.6e-14 V | gain doubled in MDAC1 or MDAC2: target off by 16.3 mV or 15.3 mV |
| settling window of 2 tau | `settling_2tau.params`: fc = 6.92 MHz (tau = 23 ns) in both MDACs | 1.6e-14 V | tau doubled in MDAC1 or MDAC2: MDAC2's sample off by 229 mV, FLASH3's input by 274 mV |
| slewing for half the window | `slew_half.params`: fc = 20 MHz and 25 V/us in both MDACs | 1.0e-15 V | slew rate doubled in MDAC1 or MDAC2: MDAC2's sample or FLASH3's input off by 6.9 mV |
| stage offsets | `offsets.params`: +20 mV on MDAC1, -15 mV on MDAC2 | 1.6e-14 V | offset of MDAC1 or MDAC2 doubled: target off by 20 mV or 15 mV |
| sampling delay | `sample_delay.params`: sample_delay_s = 1 ns | 1.6e-14 V | delay doubled, halved or of the other sign: MDAC1's input off by 7.2 mV, 3.6 mV or 14.5 mV |

The slew test holds the input at 240 mV (`stimulus_dc.txt`, 32 samples), where both phases step by about 0.75 V and slew for 0.48 of the 46 ns from the start of the phase to MDAC2's sample and FLASH3's decision. The other tests run the 128 samples of `stimulus_10m.txt`. The figures come from `make unit` in this checkout (130 cycles of the sine, 34 of the DC input).

Three further tests hold `model/equations.py` itself to the guide: charge_residue against the matched-capacitor form within 1e-12 V, the slope and value of v(t) where slewing ends, and the clamp of the ideal code.

The model was also built in scratch copies, each with one term taken wrong by a factor of 2 (the gain, the time constant and the slew rate each doubled and halved, each offset doubled, the sampling delay doubled and halved). The test of that term failed in every copy. Both copies of the time constant failed the slew test as well, because the settling after the slew depends on tau.

## Logic bench

The logic bench (`tb/logic/run.py`, the `logic` bench of `signoff/gavra.toml`) runs the model on the ideal core and holds one input level over each clock period. It checks every output code against the ideal 8-bit code of the sampled input,

    expected = clamp(floor(128 (vin / ref_span_v + 1)), 0, 255)

with no tolerance. Inputs run from -1.0625 to +1.0625 of full scale, so the overrange ends must give exactly 0 and 255. An input within 1/1000 LSB of a code boundary is not applied, because there the decision belongs to rounding and not to the logic. The bench prints `failures` (codes that differ) and `vectors` (codes checked).

| Threshold case | Inputs |
|---|---|
| ideal thresholds | ramp in 1/16 LSB steps, 4000 random levels |
| FLASH1 and FLASH2 thresholds each moved by -0.124, 0 or +0.124 of full scale (8 cases) | ramp in 1/4 LSB steps, each FLASH1 threshold ± 1e-4, each FLASH2 threshold ± 1e-4 of the residue within every stage-1 segment, 500 random levels |
| alternating signs on neighbouring comparators (2 cases) | the same |
| independent random offsets within ±0.124 of full scale (4 draws, fixed seed) | the same |

The second part is a reset test of gavra_correct alone in Icarus (`tb/logic/gavra_reset_tb.sv`). The thermometer inputs are unknown while rst_n is low, reset is released with valid codes, and the inputs change after every clock edge. `unknown_outputs` counts the dout bits that are x or z 1 ns after every clock edge that follows the first rising edge after the release, over 40 clocks.

The planted fault `logic_align` (`tests/faults/logic_align.patch`) feeds stage 1 into the sum one clock early. In a scratch copy with the patch applied and `make logic` rerun, the bench counted 9793 failures of 31744 vectors.

## What the model leaves out

- Noise: thermal and kT/C noise of the sampling, amplifier and comparator noise.
- Comparator kickback on the ladder taps and the amplifier output, and comparator metastability.
- The input network beyond a fixed delay. sample_delay_s moves MDAC1's sampling instant by a constant, but the bandwidth of the 200 ohm source with the sampling capacitors and any part of the instant that depends on the input are left out. FLASH1 decides on the source without a delay of its own.
- Switch resistance, and the parts of charge injection and clock feedthrough that depend on the signal. Their constant part is in each stage's offset.
- The amplifier's output swing and its nonlinearity, its second pole, and the common-mode loop (the output common mode is exactly VCM).
- Reference settling within a phase, and every difference between the two input pairs beyond the per-MDAC gain, crossover, slew and offset.
