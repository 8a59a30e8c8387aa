# Block characterisation for the model

The model takes its parameters from `tb/char/characterise.py`, which runs three short decks at the current corner and writes `params.txt`. You run it from a command bench, which sets `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_CORNER` and `SIGNOFF_VDD`, and it works in `$SIGNOFF_DIR` or in the folder given as its argument. The bench's `cell` list must hold bias, amp, cmfb, mdac, comparator, preamp, ladder and shift_down. Each deck is completed with `.include` lines for the header and the cell netlist, and ngspice runs it in the folder with its own `.spiceinit` (one thread, the kit's OSDI models from `$PDK_ROOT`).

With samples, signoff's header selects the kit's mismatch libraries and sets the seed, so mismatch is drawn in the command's decks as in any other bench. Each cap_cmim instance has its own draw (0.14% sigma for a 7 um x 7 um unit).

The script prints each parameter as `param NAME VALUE UNIT corner CORNER from DECK`. It exits non-zero when a run fails, when a value is missing, and when a value leaves its sanity range.

## Decks

| Deck | What it holds | Parameters |
|---|---|---|
| `mdac_caps.sp` | both MDACs with every switch open, each bottom plate driven by a 1 MHz source, each top plate held by an ammeter | `mdac*_cs_*`, `mdac*_cf_*` |
| `amp_loop.sp` | the amp bench's two copies (bias, amp, cmfb, both MDACs, FLASH2 and FLASH3, one ladder) at lp = 0 | `amp_gain_*`, `amp_fc_*`, `amp_slew_*`, `amp_cin_f` |
| `flash_ramp.sp` | the 29 comparators (FLASH3 with its preamplifiers) on one ladder, the clock inverters of the flashes, a level shifter on every decision | `flash*_th_*`, `ref_span_v`, `vcm_v` |

The open-loop gain is output over gate voltage at 1 Hz. The crossover is that of the loop gain T, from a voltage and a current injection at the active pair's gates, so it holds each MDAC's feedback factor. The input capacitance is the differential current into the active gates over their voltage at 1 MHz with the loop closed, and the larger of the two pairs is given. The slew rate is the largest slope of the differential output after one DAC unit is switched (1.2 V differential), the slower of the two edges, with the CMFB clocks held.

In the ramp, every comparator has its own input through 200 ohm a side, ramped over 16 clock periods through ±160 mV around its ideal threshold, in 20 mV steps. The clocks are those of `tb/sources.spice` at 10 MS/s. Each decision is read 20 ns after its clock edge, and the threshold is the mean of the input at the last low and the first high decision. A comparator that does not change its decision within the window is given the window's edge and a note in the log, and the command benches count such thresholds as `thresholds_at_edge`, so that the model's error there is a lower bound. The reference span and VCM are averages at the reference nodes after the first period, with the ladder as their load.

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
| threshold | within its window of the ideal value scaled by `ref_span_v` |

## Results of the first deck

The figures below come from the first deck, with 16 cycles through ±80 mV (FLASH1, FLASH2) and ±40 mV (FLASH3) windows, reltol 1e-4 and both MDACs on the decisions, run as a `char` command bench that is no longer in the configuration. The present deck gave the same thresholds within 0.1 mV at tt (ramp note).

From the schematic, with the extracted amp, `signoff sim signoff/gavra.toml char --corner CORNER`:

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| `amp_gain_mdac1` | 113,916 | 124,180 | 50,417 |
| `amp_gain_mdac2` | 122,464 | 130,761 | 56,012 |
| `amp_fc_mdac1_hz` | 36.5 MHz | 31.5 MHz | 42.2 MHz |
| `amp_fc_mdac2_hz` | 33.6 MHz | 29.0 MHz | 39.0 MHz |
| `amp_slew_mdac1_vps` | 174 V/us | 137 V/us | 213 V/us |
| `amp_slew_mdac2_vps` | 165 V/us | 127 V/us | 205 V/us |
| `amp_cin_f` | 162 fF | 159 fF | 168 fF |
| sampling unit | 74.62 fF | 81.95 fF | 67.28 fF |
| feedback capacitor | 149.24 fF | 163.90 fF | 134.57 fF |
| `ref_span_v` | 1.18499 V | 1.18617 V | 1.18360 V |
| `vcm_v` | 1.49999 V | 1.50000 V | 1.49999 V |
| `flash1_th_1`, `flash1_th_7` | -878.8, +878.3 mV | -888.8, +888.3 mV | -878.8, +878.3 mV |
| `flash2_th_1`, `flash2_th_7` | -883.8, +883.3 mV | -893.8, +893.3 mV | -883.8, +883.3 mV |
| `flash3_th_1`, `flash3_th_15` | -1036.9, +1036.5 mV | -1036.9, +1036.5 mV | -1036.9, +1036.5 mV |

Without mismatch every threshold of a flash falls into the same step of its ramp, so the nominal thresholds are only known to within half a step (5 mV for FLASH1 and FLASH2, 2.5 mV for FLASH3).

With mismatch, `signoff sim signoff/gavra.toml char --corner tt --samples 2 -j 2`, both samples ran to their end in 12.9 min each (ramp 711 s and 717 s). The sampling units of MDAC1's p side spread by 0.13% and 0.10% (standard deviation over mean). The threshold errors to the ideal value scaled by `ref_span_v` were within ±31 mV for FLASH1, ±15 mV for FLASH2 and ±10 mV for FLASH3, and no comparator changed its decision more than once.

| Corner | Capacitors | Amplifier | Ramp | Whole run |
|---|---|---|---|---|
| tt | 1.8 s | 58.5 s | 667 s | 12.1 min |
| ss_cold | 1.7 s | 71.5 s | 660 s | 12.2 min |
| ff_hot | 1.7 s | 45.7 s | 622 s | 11.2 min |

The whole run is the time from the command's start to its log, and other simulations shared the machine. The ramp does not fit a budget of 3 core-minutes (ramp note).

## Run time of the present deck

At tt a 24-cycle version of the present deck took 4.4 min for the whole characterisation, 1 min of it for the amplifier and 3.3 min for the ramp. The deck now runs 16 cycles. With the FLASH3 preamplifier's inputs at minimum size (the `flash3_preamp_min` fault applied to a copy), two tt mismatch samples gave FLASH3 thresholds up to 81 mV from their ideal values, and in one of them a threshold lay beyond the 160 mV window. That stopped the characterisation, which is why thresholds beyond the window are now kept at its edge.
