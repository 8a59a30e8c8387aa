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

Every figure below comes from the CI run of commit 3a8addc (`.ci/run` on a clean clone with an empty HOME), unless the row says otherwise. The source column says what was simulated. "Extracted amp" means the amp from its drawn layout (Magic's extraction, capacitance only, parallel fingers merged) and every other block from its schematic. "Schematic" means every block from its schematic. Where the specification asks for corners, the figure is the worst over tt, ss_cold and ff_hot.

| Row | Limit | Figure | Source | Met |
|---|---|---|---|---|
| sndr_10_typ (tt) | at least 45 dB | 50.37 dB (SFDR 58.8 dB) | extracted amp | yes |
| sndr_10 | at least 43 dB | 49.19 dB at ff_hot (49.53 at ss_cold) | extracted amp | yes |
| sndr_2p5 | at least 43 dB | 49.43 dB at ss_cold (50.73 at tt, 50.26 at ff_hot) | extracted amp | yes |
| power_10 (tt) | at most 10 mW | 5.11 mW | extracted amp | yes |
| power_2p5 (tt) | at most 3.5 mW | 2.29 mW | extracted amp | yes |
| amp_gain | at least 66 dB | 94.05 dB at ff_hot, lp = 0 | extracted amp | yes |
| amp_pm | at least 55 deg | 71.35 deg at ff_hot, lp = 1 | extracted amp | yes |
| amp_cm_pm | at least 45 deg | 76.80 deg at ss_cold, lp = 1 | extracted amp | yes |
| mdac_gain_error | within ±0.6 % | -0.378 % (mean and 3 sigma of 20 samples, tt) | extracted amp, schematic capacitors | yes |
| comp_offset (FLASH2, bare comparator) | at most 15 mV | 9.67 mV (sigma of 30 samples, tt) | schematic | yes |
| comp_offset_flash1 (project row) | at most 15 mV | 9.39 mV (sigma of 30 samples, tt) | schematic | yes |
| comp_offset_preamp (project row, FLASH3) | at most 15 mV | 4.63 mV (sigma of 30 samples, tt) | schematic | yes |
| range_switch | at most 1 % | 0.146 % at ff_hot | extracted amp | yes |
| range_ratio (project row) | at most 5 % | 0.107 % at ff_hot | extracted amp | yes |
| bias_startup | at most 10 us | 0.33 us at ss_cold | schematic | yes |
| tail_ratio_match (project row) | within ±5 % | -0.77 % (mean and 3 sigma of 30 samples, tt) | extracted amp | yes |
| range_ratio_match (project row) | within ±5 % | +7.40 % (mean and 3 sigma of 30 samples, tt) | extracted amp | no (pending) |
| model_agreement, logic rows | | not built yet | | open (pending) |

Both circuit faults (startup_open, comparator_min_pair) failed their rows in that CI run, and the layout fault (amp_layout_via) failed LVS in `signoff/amp.toml`.

A row that is not met, and every part that is not built yet, stands in `signoff/pending` with its reason. The tail range ratio of the amp (range_ratio_match) is the one measured row that is not met. Its spread and its offset come from the tail mirror's single reference device, and the fix is a change to the amp. Longer tail units met the bound in two trials on the schematic, but they are not drawn or run in the converter yet (matching note under `doc/notes/`).

![spectrum at 10 MS/s, tt](doc/adc10_spectrum_tt.png)

The spectrum above is the tt run at 10 MS/s of that CI run (extracted amp), 128 samples at bin 13.

Two common-mode readings are worse than the plan's budget, and neither is mended yet. The output common mode at the first sample of the converter run is -6.9 mV from VCM at ff_hot, 10 MS/s (within 5 mV at the other five runs), because the extracted amp holds its output common mode a few millivolts low (the amp bench reads -2 to -8 mV on the extracted amp against -0.02 mV on the schematic). In the range_switch bench, with the input and both decisions held at mid-scale, the output common mode settles 40 to 65 mV below VCM, while the converter bench stays within 7 mV. That difference is not explained yet.

### Range change

You change the range by driving `lp` and the clock rate together, at a cycle boundary. The range_switch bench does exactly that, from 10 to 2.5 MS/s and back, with the extracted amp. The bias currents settle within 0.2% in 2 us, and the amplifier's own currents are within 1% from the third conversion after the change. The output common mode takes longer, because the switched-capacitor loop corrects a little under half of its error each cycle. Counting a conversion as valid once the output common mode is within 5 mV of its settled value and every current within 1% of its final value, the first 8 (9 at ff_hot) conversions after a range change are invalid (range_switch in the CI run of commit 3a8addc). Discard them.

## Sign-off

The project is judged by `signoff`, a sign-off command that this project needs and does not contain. `signoff run signoff/gavra.toml` runs every bench at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch where matching matters, and holds each figure to the specification's limits. `signoff run signoff/amp.toml` judges the drawn amp alone: DRC, LVS and its open-loop gain at the same corners. The last line of each run is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

A row of the specification that takes a statistic over mismatch samples reads one value a sample, so comp_offset holds the bare comparator of FLASH2, and the project rows comp_offset_flash1 and comp_offset_preamp hold FLASH1's comparator and FLASH3's preamplifier and comparator to the same 15 mV.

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

The amp is the drawn block. `layout/amp.tcl` places its devices in five MOS rows over a row of Miller capacitors and resistors. The input pairs, the 17 + 3 tail units with their reference, and the 17 + 3 PMOS load units each sit in one common-centroid array between dummies, with the switched units spread through it. The floorplan and the failures met on the way are in the amp layout note under `doc/notes/`.

![amp layout](doc/amp_layout.png)

| Figure | Value | Source and run |
|---|---|---|
| Area | 20196 um2 | drawn layout, `signoff run signoff/amp.toml` (figure amp.area_um2) in the CI run of commit 3a8addc |
| DRC, LVS | no violation, match | same run |
| Open-loop gain, MDAC1 load, lp = 0 | 94.13 dB at ff_hot (101.9 dB at most, at the other corners) | extracted amp, same run, at least 66 dB |

The converter benches take the amp from `build/layout/amp_merged.spice`, which `make all` writes from `signoff extract`. Magic gives every finger its own device, and the merge joins the fingers that share their nets into one device with the summed width and junction areas. Every extracted capacitor is kept.

## Running

You need the tools of the kit image on your PATH: ngspice 45 with d_cosim, xschem, Magic, Icarus Verilog, GNU make, Python 3 with venv, and `signoff`. `$PYTHON_EXE` must name a Python with the `klayout` module. The kit is read from `$PDK_ROOT/ihp-sg13g2`. Python packages (numpy, scipy, matplotlib) are installed into `.venv` from `requirements.txt` by the Makefile.

| Command | What it does |
|---|---|
| `make adc10` | runs the whole converter at 10 MS/s at the typical corner, prints its SNDR and writes `build/adc10_spectrum.png` |
| `make adc2p5` | the same at 2.5 MS/s |
| `make test` | builds everything, runs the unit tests, `signoff run signoff/amp.toml` and `signoff run signoff/gavra.toml`, and prints the pending list and the simulation time; this is what `.ci/run` calls |
| `make layout` | draws the amp with Magic into `build/layout/amp.gds` |
| `make layout-png` | redraws `doc/amp_layout.png` from that GDS |
| `make crossings` | runs every block's shortest bench at the crossings of the supply, temperature and passive ranges, outside CI, and writes `doc/crossings.md` |

`make adc10` succeeds when the run has drawn its spectrum, and fails when the run itself fails. `signoff sim` also exits non-zero while a row of the bench has no value yet (model_agreement, until the model is built), and the target then says so after the figures.

### Run time

One whole-converter run takes one core. In the CI run of commit 3a8addc, `.ci/run` took 38.3 min on 8 cores, and its simulations took 258.8 core-minutes, the sum of the times of every run folder (`make test` prints it at the end, from `scripts/run_minutes.py`):

| Part | Runs | Core-minutes |
|---|---|---|
| adc2p5 (3 corners) | 3 | 71.9 |
| adc10 (3 corners) | 3 | 64.8 |
| mdac_gain (20 samples, tt) | 20 | 27.6 |
| amp (3 corners, both ranges) | 6 | 27.1 |
| comparator_min_pair fault (comp_offset, 30 samples) | 31 | 24.0 |
| comp_offset (30 samples, tt) | 30 | 22.3 |
| range_switch (3 corners) | 3 | 17.1 |
| ratio_match (30 samples, tt) | 30 | 1.8 |
| startup and its startup_open fault | 13 | 1.4 |
| amp_open_loop and the amp_layout_via fault (`signoff/amp.toml`) | 4 | 0.9 |
| **Total** | 143 | **258.8** |

A tt run at each rate on the schematic showed what the converter bench's step control costs and changes: 27.1 min and 48.558 dB before against 19.5 min and 48.519 dB after at 10 MS/s (one code of 128 moved by one LSB), and 29.0 min against 22.0 min at 2.5 MS/s with all 128 codes the same (converter run-time note under `doc/notes/`). `minutes` on the whole-converter benches is 47, twice the 23.3 min of the slowest whole-converter run of the CI run of commit 7c240ca.

The pass is over the 240 core-minutes that fit the 30-minute aim on 8 cores. The times are wall-clock minutes of each run with eight runs sharing the eight cores. The earlier CI run of commit 7c240ca cost 268.4, before comp_offset went from 12 to 8 search steps and to a 0.5 ns step limit. The budget stands in `signoff/pending` until a pass is measured within it.

## Documents

- `doc/design_review.rst` holds the findings of the design review and the test or run that covers each.
- `doc/crossings.md` holds every block's shortest bench at every crossing, from `make crossings`.
- `doc/notes/` holds one note for each design failure met on the way, with its cause and fix.
