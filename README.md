# Gavra

Gavra is an 8-bit 10 MS/s three-step pipeline ADC in IHP SG13G2 for the baseband of a low-IF receiver. A range pin `lp` selects 2.5 MS/s by cutting the bias to one quarter. The converter takes a 2.4 Vpp differential input on a 3.3 V analog supply and hands 1.2 V data to the modem.

One two-stage amplifier serves both MDACs on alternate phases. Each MDAC has its own NMOS input pair, and the idle pair is reset. The tail is 17 unit devices plus 3 more that conduct only while MDAC1 amplifies, so MDAC1 amplifies at 100% and MDAC2 at 85% of the tail current.

```
 vinp/vinn (200 ohm) ─┬─► MDAC1 ── x1p/x1n ──┐
                      └─► FLASH1 ─ t1 ─► MDAC1 DAC
                                              ▼
                        BIAS ─────────► AMP (pair 1 on x1, pair 2 on x2) + CMFB
                                              │ outp/outn
                      ┌───────────────────────┼───────────────────┐
                      ▼                       ▼                   ▼
         MDAC2 ── x2p/x2n ─► AMP pair 2    FLASH2 ─ t2 ─► MDAC2 DAC    FLASH3 ─ t3
         LADDER (16 x rppd) ─► taps of FLASH1, FLASH2, FLASH3
         lp (1.2 V) ─► SHIFT_UP ─► BIAS
         t1, t2, t3, q1 (3.3 V) ─► SHIFT_DOWN (on vddl) ─► gavra_correct ─► dout[7:0] (1.2 V)
```

## Results

All figures below come from the schematic (the converter benches simulate every block, the amp included, from its schematic), from the CI run of commit 3f9b056 (`.ci/run` on a clean clone, empty HOME), unless the row says otherwise. Worst value over the corners tt, ss_cold and ff_hot, where the specification asks for corners.

| Row | Limit | Figure | Met |
|---|---|---|---|
| sndr_10_typ (tt) | at least 45 dB | 48.56 dB (SFDR 57.8 dB) | yes |
| sndr_10 | at least 43 dB | 48.22 dB at ff_hot (49.61 at ss_cold) | yes |
| sndr_2p5 | at least 43 dB | 48.55 dB at tt (49.54 at ss_cold, 48.61 at ff_hot) | yes |
| power_10 (tt) | at most 10 mW | 5.11 mW | yes |
| power_2p5 (tt) | at most 3.5 mW | 2.28 mW | yes |
| amp_gain | at least 66 dB | 94.2 dB or more in the AC part of all six runs; the clocked part of the run at ss_cold, lp = 0 stopped, so that run gives no value | open (pending) |
| amp_pm | at least 55 deg | 74.3 deg or more in the AC part of all six runs; same stop | open (pending) |
| amp_cm_pm | at least 45 deg | 89.6 deg or more in the AC part of all six runs; same stop | open (pending) |
| mdac_gain_error | within ±0.6 % | 0.276 % (3 sigma of 20 samples) | yes |
| comp_offset | at most 15 mV | 3.79 mV (sigma of 30 samples, tt) | yes |
| range_switch | at most 1 % | 0.0035 % | yes |
| bias_startup | at most 10 us | 0.33 us at ss_cold | yes |
| range_ratio (project row) | at most 5 % | 0.087 % at ff_hot | yes |
| model_agreement, logic rows | | not built yet | open (pending) |

The amp figures were read from the six run logs of that CI run. Both planted faults (startup_open, comparator_min_pair) failed their rows in the same CI run.

A row that is not met, and every part that is not built yet, stands in `signoff/pending` with its reason.

## Sign-off

The project is judged by `signoff`, a sign-off command that this project needs and does not contain. `signoff run signoff/gavra.toml` runs every bench at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch where matching matters, and holds each figure to the specification's limits. Its last line is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Using the IP

### Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | analog supply |
| vddl | supply | 1.08 to 1.32 V | data supply |
| vss | supply | 0 V | ground |
| vinp, vinn | input | VCM ± 0.6 V | differential input, driven through 200 ohm per side |
| vrefp, vrefn, vcm | input | 2.1 V, 0.9 V, 1.5 V | references, each through 20 ohm with 1 nF to ground |
| q1, q2 | input | 0 to vdda | non-overlapping phases, 2 ns gaps, 0.5 ns edges |
| q1e, q2e | input | 0 to vdda | q1 and q2 with the falling edge 1.5 ns early |
| lp | input | 0 to vddl | high selects 2.5 MS/s |
| rst_n | input | 0 to vddl | correction logic reset, active low |
| dout[7:0] | output | 0 to vddl | output code |

MDAC1 samples the input in q1 and amplifies in q2. The sampling instant is the falling edge of q1e. The code of the sample taken in cycle n appears at `dout` after the rising edge of q1 in cycle n + 3.

### Blocks

| Cell | Source | Function |
|---|---|---|
| bias | `xschem/bias.sch` | beta-multiplier reference with start-up, four-leg mirrors switched by `lph` |
| amp | `xschem/amp.sch` | shared two-stage amplifier, two input pairs, 17 + 3 tail units |
| cmfb | `xschem/cmfb.sch` | switched-capacitor common-mode loop on the second-stage sinks |
| mdac | `xschem/mdac.sch` | 3-bit MDAC, gain 4, bottom-plate sampling, used twice |
| comparator | `xschem/comparator.sch` | StrongARM latch with input and reference pairs, SR latch |
| preamp | `xschem/preamp.sch` | differential-difference preamplifier, gain about 5, in front of each FLASH3 comparator |
| ladder | `xschem/ladder.sch` | 16 rppd segments from vrefn to vrefp |
| shift_down | `xschem/shift_down.sch` | two hv inverters on vddl |
| shift_up | `xschem/shift_up.sch` | cross-coupled shifter for the range pin |
| flash3, flash4 | `spice/flash3.spice`, `spice/flash4.spice` | 7 comparators (FLASH1, FLASH2), and 15 preamplifiers and comparators (FLASH3), with their clock inverter |
| gavra_core | `spice/gavra_core.spice` | every analog block of the converter |
| gavra_correct | `rtl/gavra_correct.sv` | thermometer count, alignment, redundant sum, clamp |

### Layout

The amp is the first drawn block. `layout/amp.tcl` places its devices in five MOS rows over a row of Miller capacitors and resistors, with the input pairs, the tail units and the PMOS load units each in one common-centroid array between dummies. The floorplan and the failures met on the way are in the amp layout note under `doc/notes/`.

![amp layout](doc/amp_layout.png)

| Figure | Value | Run |
|---|---|---|
| Area | 15173 um2 | `signoff run signoff/amp.toml`, figure amp.area_um2 |
| Open-loop gain, MDAC1 load, lp = 0 | 94.5 dB at ff_hot (101.6 at tt, 102.5 at ss_cold), at least 66 | same run, extracted layout |

## Running

You need the tools of the kit image on your PATH: ngspice 45 with d_cosim, xschem, Magic, Icarus Verilog, GNU make, Python 3 with venv, and `signoff`. `$PYTHON_EXE` must name a Python with the `klayout` module. The kit is read from `$PDK_ROOT/ihp-sg13g2`. Python packages (numpy, scipy, matplotlib) are installed into `.venv` from `requirements.txt` by the Makefile.

| Command | What it does |
|---|---|
| `make adc10` | runs the whole converter at 10 MS/s at the typical corner, prints its SNDR and writes `build/adc10_spectrum.png` |
| `make adc2p5` | the same at 2.5 MS/s |
| `make test` | builds everything, runs the unit tests and `signoff run signoff/gavra.toml`, and prints the pending list; this is what `.ci/run` calls |
| `make layout` | draws the amp with Magic into `build/layout/amp.gds` |
| `make layout-png` | redraws `doc/amp_layout.png` from that GDS |
| `signoff run signoff/amp.toml` | DRC, LVS and the open-loop gain of the drawn amp at the three corners, and its planted layout fault |
| `make crossings` | runs `shift_up` at ss and sf, -40 C, vdda = 3.6 V, vddl = 1.08 V, outside CI |

### Run time

One whole-converter run takes one core. Timed runs, from the schematic:

- 10 MS/s at tt: 34.9 min (`signoff sim signoff/gavra.toml adc10 --corner tt`, alone).
- 2.5 MS/s at ss_cold: 35.3 min (`signoff sim signoff/gavra.toml adc2p5 --corner ss_cold`, with up to seven other runs on the eight cores).

In the CI run of commit 3f9b056, the six whole-converter runs ran side by side in 33 to 36 min, and `.ci/run` took 46.7 min on 8 cores.

## Documents

- `doc/design_review.rst` holds the findings of the design review and the test or run that covers each.
- `doc/notes/` holds one note for each design failure met on the way, with its cause and fix.
