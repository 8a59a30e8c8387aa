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

Every figure below comes from the CI run of commit 56ee6f1 (`.ci/run` on a clean clone with an empty HOME), unless the row says otherwise. That run met every row but failed one planted fault, which did not run: a mismatch draw of the flash3_preamp_min fault stopped in the threshold bisection on a time step too small (threshold bisection time-step note), mended in the commit after it. The source column says what was simulated. "Extracted amp" means the amp from its drawn layout (Magic's extraction, capacitance only, parallel fingers merged) and every other block from its schematic. "Schematic" means every block from its schematic. "Model" means the real-number model with parameters from a characterisation of the extracted amp and schematic blocks at the same corner. Where the specification asks for corners, the figure is the worst over tt, ss_cold and ff_hot. signoff's own table labels every row "met on the schematic", because the configuration is of kind models, while its notes name every cell that was not taken from a layout.

| Row | Limit | Figure | Source | Met |
|---|---|---|---|---|
| sndr_10_typ (tt) | at least 45 dB | 50.53 dB (SFDR 60.8 dB) | extracted amp | yes |
| sndr_10 | at least 43 dB | 49.47 dB at ss_cold (49.55 at ff_hot) | extracted amp | yes |
| sndr_2p5 | at least 43 dB | 49.42 dB at ss_cold (50.81 at tt, 50.74 at ff_hot) | extracted amp | yes |
| power_10 (tt) | at most 10 mW | 5.40 mW | extracted amp | yes |
| power_2p5 (tt) | at most 3.5 mW | 2.38 mW | extracted amp | yes |
| amp_gain | at least 66 dB | 94.55 dB at ff_hot, lp = 0 | extracted amp | yes |
| amp_pm | at least 55 deg | 72.71 deg at ff_hot, lp = 1 | extracted amp | yes |
| amp_cm_pm | at least 45 deg | 79.83 deg at ss_cold, lp = 1 | extracted amp | yes |
| mdac_gain_error | within ±0.6 % | -0.262 % to +0.290 % (mean and 3 sigma of 20 samples, tt) | extracted amp, schematic capacitors | yes |
| comp_offset (FLASH2, bare comparator) | at most 15 mV | 9.77 mV (sigma of 30 samples, tt) | schematic | yes |
| comp_offset_flash1 (project row) | at most 15 mV | 9.58 mV (sigma of 30 samples, tt) | schematic | yes |
| comp_offset_preamp (project row, FLASH3) | at most 15 mV | 4.76 mV (sigma of 30 samples, tt) | schematic | yes |
| range_switch | at most 1 % | 0.018 % at tt | extracted amp | yes |
| range_ratio (project row) | at most 5 % | 0.119 % at ff_hot | extracted amp | yes |
| bias_startup | at most 10 us | 0.33 us at ss_cold | schematic | yes |
| tail_ratio_match (project row) | within ±5 % | -0.26 % to +0.34 % (mean and 3 sigma of 30 samples, tt) | extracted amp | yes |
| range_ratio_match (project row) | within ±5 % | -2.42 % to +3.93 % (mean and 3 sigma of 30 samples, tt) | extracted amp | yes |
| vocm_flash3 (project row) | within ±15 mV | -11.25 mV (ff_hot) to +11.33 mV (ss_cold), over every FLASH3 decision of the 10 MS/s records | extracted amp | yes |
| vocm_flash3_2p5 (project row) | within ±15 mV | -6.29 to +7.97 mV (both at ff_hot), every FLASH3 decision at 2.5 MS/s | extracted amp | yes |
| vocm_flash3_switch (project row) | within ±15 mV | -6.81 mV at ff_hot, at FLASH3's decision 2 us after each range change | extracted amp | yes |
| vocm_flash3_amp (project row) | within ±15 mV | +0.04 to +0.46 mV, amp bench operating point, both ranges | extracted amp | yes |
| model_agreement | at most 1.5 dB | 0.093 dB at ff_hot (0.004 at tt, 0.042 at ss_cold), within the goal of 0.5 dB | model against extracted amp | yes |
| model_agreement_2p5 (project row) | at most 1.5 dB | 0.327 dB at tt (0.118 at ss_cold, 0.223 at ff_hot), within the goal of 0.5 dB | model against extracted amp | yes |
| code_diff_max, code_diff_max_2p5 (project rows) | at most 1 LSB | 1 LSB at every corner in both ranges (the ideal quantiser's 2 LSB) | model against extracted amp | yes |
| code_diff_share (project row) | at most 0.5 | 0.064 at ff_hot (5 of 128 samples against the ideal quantiser's 78; 3 of 69 at tt, 5 of 86 at ss_cold) | model against extracted amp | yes |
| code_diff_share_2p5 (project row) | at most 0.5 | 0.136 at ss_cold (12 of 128 against 88; 3 of 72 at tt, 2 of 71 at ff_hot) | model against extracted amp | yes |
| thresholds_at_edge, thresholds_at_edge_2p5 (project rows) | at most 0 | 0 at every corner in both ranges, each threshold resolved to 0.63 mV | characterisation | yes |
| model_sndr_4096 (stretch) | at least 47 dB | 49.41 dB (ff_hot, 3 mismatch draws at each of ss_cold and ff_hot) | model | yes |
| model_sfdr_4096 (stretch) | at least 60 dB | 67.25 dB (ff_hot) | model | yes |
| model_dnl (project row) | at most 0.5 LSB | 0.105 LSB (ff_hot), no missing code; against 0.047 LSB in the CI run of 06b3984, whose thresholds came from the 20 mV ramp | model, 65,536 points | yes |
| logic_bench | 0 failures | 0 of 31,744 vectors | model and RTL, Verilator | yes |
| logic_reset | 0 unknown bits | 0 | RTL, Icarus | yes |
| logic_slack | at least 0 ns | 0.121 ns (hold, fast); setup 36.98 ns (slow) | routed netlist, OpenSTA in the stock flow | yes |
| logic_routing | 0 violations | 0 | routed layout | yes |
| amp_open_loop_gain (`signoff/amp.toml`) | at least 66 dB | 94.76 dB at ff_hot | extracted amp | yes |

In that CI run the planted faults startup_open (bias_startup, 1000 us), comparator_min_pair (comp_offset, 70.1 mV), logic_align (logic_bench, 9793 failures) and amp_layout_via (LVS of `signoff/amp.toml`) failed their rows. flash3_preamp_min (model_dnl) did not run, as said above. The fault mdac2_cf_short (MDAC2's feedback one unit short in the converter run only, `make model-fault`, outside CI) failed code_diff_max (4 LSB) and code_diff_share (1.036) at tt on commit 56ee6f1, while its transistor SNDR fell to 32.2 dB and the model, characterised on the product, gave 50.5 dB (model code agreement note).

Every part of the 8-bit specification is built, and every row is met. Two items stand in `signoff/pending`: the simulation budget of a CI pass, which this run misses (below, under Run time), and the 10-bit version, which is not built yet. The datasheet (`doc/datasheet.md`) is generated from this CI run. Every converter run also prints its aperture delay: -0.95 to -1.54 ns at 10 MS/s and -0.99 to -1.50 ns at 2.5 MS/s (the input is sampled early), inside the spectrum check's window of -4 to +2 ns. The model now samples at the delay that the clocked characterisation finds (-0.96 to -1.52 ns).

![spectrum at 10 MS/s, tt](doc/adc10_spectrum_tt.png)

The spectrum above is the tt run at 10 MS/s of that CI run (extracted amp), 128 samples at bin 13.

The output common mode is held at FLASH3's decisions, which have no redundancy behind them. The common-mode loop takes its nominal control voltage from the mean of its own control node, filtered over about four periods and buffered, so that the first-stage loop's own offset, which no replica sees, does not reach the output (output common-mode note under `doc/notes/`). In this run the error against VCM at every FLASH3 decision of the records lies within -11.3 to +11.3 mV at 10 MS/s and -6.3 to +8.0 mV at 2.5 MS/s. The largest positive value falls at the start of the ss_cold record, where the bench starts the loop at the tt control voltage. The amp bench's operating point reads +0.04 to +0.46 mV now that its bench-only sense paths take the loop's own nominal.

### Model

The real-number model (`model/gavra_model.sv`, user guide in `doc/model.md`) holds both MDACs with their per-unit capacitors, finite gain, one-pole settling and slew, each stage's offset, MDAC1's sampling delay, the 29 thresholds and the on-chip reference span, and it runs `rtl/gavra_correct.sv` itself under Verilator. The adc10 and adc2p5 benches are commands (`tb/converter.py`): each runs the transistor converter in its range, replays `rtl/gavra_correct.sv` in Icarus on the 31 recorded logic inputs (`tb/replay.py`), characterises the blocks at the same corner and range (`tb/char/`, adc2p5 at lp = 1 with the 2.5 MS/s clocks), runs the model on the transistor run's stimulus, and compares the model's codes with the transistor codes sample by sample, with an ideal 8-bit quantiser on the on-chip span beside them. The characterisation bisects all 29 thresholds to 0.63 mV and clocks the converter core through sloped inputs for the stage offsets and the sampling delay (model code agreement note). Each parameter is printed in the run's log with its name, unit and corner. model_mc (`tb/model_mc.py`) repeats the characterisation with mismatch drawn, without the clocked core, and runs the model over 4096 points for its spectrum and over 65,536 points for code density, both against the characterised span and VCM.

### Correction logic

`gavra_correct` goes through the kit's stock OpenROAD flow on sg13g2_stdcell by `flow/run.sh`, timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with 5 % early and late derates. All figures are from the flow bench of the CI run of commit c173601.

| Figure | Value |
|---|---|
| Die area (routed, with the power ring) | 19,811 um2 (core 10,729 um2, cells 3,759 um2) |
| Cells (without fill) | 289 |
| Worst setup / hold slack, slow | 36.98 ns / 0.359 ns |
| Worst setup / hold slack, fast | 38.70 ns / 0.121 ns |
| Routing violations | 0 |
| Power, fast corner (slow corner) | 0.085 mW (0.056 mW) |

The power comes from the flow's final report with every thermometer bit toggling once every two cycles and rst_n held, well above what a sine gives, so it errs high. The converter's power rows leave the logic out.

### Range change

You change the range by driving `lp` and the clock rate together, at a cycle boundary. The range_switch bench does exactly that, from 10 to 2.5 MS/s and back, with the extracted amp. The bias currents settle within 0.27 % in 2 us, and the amplifier's own currents are within 1 % from the third conversion after the change. The output common mode takes longer, because the switched-capacitor loop corrects a little under half of its error each cycle. Counting a conversion as valid once the output common mode is within 5 mV of its settled value and every current within 1 % of its final value, the first 4 conversions after a range change are invalid at tt (3 to 5 over the corners and both directions, range_switch in the CI run of commit 06b3984). Discard them.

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
| Area | 21033 um2 | drawn layout, `signoff run signoff/amp.toml` (figure amp.area_um2) in the CI run of commit 06b3984 |
| DRC, LVS | no violation, match | same run |
| Open-loop gain, MDAC1 load, lp = 0 | 94.76 dB at ff_hot | extracted amp, same run, at least 66 dB |

The converter benches take the amp from `build/layout/amp_merged.spice`, which `make all` writes from `signoff extract`. Magic gives every finger its own device, and the merge joins the fingers that share their nets into one device with the summed width and junction areas. Every extracted capacitor is kept.

## Running

You need the tools of the kit image on your PATH: ngspice 45 with d_cosim, xschem, Magic, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with the stock flow scripts in `$FLOW_HOME`, GNU make, Python 3 with venv, and `signoff`. `$PYTHON_EXE` must name a Python with the `klayout` module. The kit is read from `$PDK_ROOT/ihp-sg13g2`. Python packages (numpy, scipy, matplotlib) are installed into `.venv` from `requirements.txt` by the Makefile.

The two commands that you need most:

| Command | What it does |
|---|---|
| `make adc10` | runs the whole converter at 10 MS/s at the typical corner, with its characterisation and the model, prints the SNDR of both and the code-by-code comparison, and writes `build/adc10_spectrum.png` |
| `make test` | builds everything, runs the unit tests, `signoff run signoff/amp.toml` and `signoff run signoff/gavra.toml`, and prints the pending list and the simulation time; this is what `.ci/run` calls |

The others:

| Command | What it does |
|---|---|
| `make adc2p5` | the same at 2.5 MS/s, characterised at lp = 1 |
| `make model-fault` | the planted fault `mdac2_cf_short` (MDAC2's feedback capacitor one unit short in the converter run only) on adc10 at tt in a patched copy under `build/fault/`, outside CI; it says whether a code_diff row caught it |
| `make adc10-cosim` | the tt run at 10 MS/s with the logic co-simulated in d_cosim, whose codes must equal the replay's on the same run, outside CI (`tb/records.toml`) |
| `make model`, `make logic` | build the model, and the logic bench and reset test, under `build/` |
| `make layout` | draws the amp with Magic into `build/layout/amp.gds` |
| `make layout-png` | redraws `doc/amp_layout.png` from that GDS |
| `make crossings` | runs every block's shortest bench at the crossings of the supply, temperature and passive ranges, outside CI, and writes `doc/crossings.md` |
| `make noise`, `make overrange` | the noise estimate of MDAC1 and the amp, and the whole converter 2 dB beyond full scale, outside CI (`tb/records.toml`) |
| `make datasheet BUILD=path/to/build` | writes `doc/datasheet.md` and its plots from the `build/` folder of a finished CI run |

`make adc10` succeeds when the run has drawn its spectrum, and fails when the run itself fails. `signoff sim` exits non-zero when a row of the bench is missed, and the target then says so after the figures.

### Run time

One whole-converter run takes one core. The budget of a CI pass is 200 core-minutes of simulation, what fits 30 minutes on 8 cores. The figure is the sum of the times of every run folder, each from the creation of its log to its end; a planted fault's own sign-off run, which only waits for the simulations below it, is not counted a second time (`make test` prints the sum at the end, from `scripts/run_minutes.py`). Four CI runs gave, the first two with the same benches:

| Part | Runs | c173601 | b20df34 | 06b3984 | 56ee6f1 |
|---|---|---|---|---|---|
| adc10 (3 corners: converter, characterisation, model) | 3 | 65.0 | 72.0 | 76.3 | 148.1 |
| adc2p5 (3 corners; from 56ee6f1 with its characterisation and model) | 3 | 61.6 | 67.6 | 71.3 | 155.3 |
| mdac_gain (20 samples, tt) | 20 | 17.5 | 18.4 | 31.7 | 55.6 |
| amp (3 corners, both ranges) | 6 | 17.2 | 18.6 | 20.6 | 44.1 |
| flash3_preamp_min fault (model_mc, 3 samples at ss_cold and ff_hot) | 6 | 15.2 | 18.1 | 19.1 | 17.6 |
| model_mc (3 samples at ss_cold and ff_hot) | 6 | 15.2 | 17.8 | 22.7 | 20.6 |
| comp_offset (30 samples, tt) | 30 | 8.4 | 10.8 | 10.9 | 13.7 |
| comparator_min_pair fault (comp_offset, 30 samples) | 30 | 8.3 | 9.0 | 9.4 | 12.1 |
| range_switch (3 corners) | 3 | 6.0 | 8.4 | 13.0 | 16.0 |
| ratio_match (30 samples, tt) | 30 | 1.6 | 1.8 | 1.9 | 2.6 |
| flow (OpenROAD stock flow) | 1 | 1.4 | 1.5 | 1.6 | 2.1 |
| startup and its startup_open fault | 12 | 1.2 | 1.3 | 1.4 | 1.6 |
| logic and its logic_align fault | 2 | 0.0 | 0.0 | 0.0 | 0.0 |
| amp_open_loop and the amp_layout_via fault (`signoff/amp.toml`) | 4 | 0.9 | 0.9 | 0.8 | 1.4 |
| **Total** | 156 | **219.5** | **246.1** | **280.6** | **490.9** |
| `.ci/run`, wall clock on 8 cores | | 34.6 min | 39.2 min | 44.4 min | 70 min |

The times are wall-clock minutes of each run with eight runs sharing the eight cores. After c173601, commit b20df34 changed only the Python runner of the command benches, tests and documents; its codes and figures are the same, and its parts took up to 40 % longer, the whole-converter runs about 10 %: the sum moves with the load of the machine by more than the budget's margin. Counted the older way, from each run's command file and with the faults' own runs included, c173601 took 231.9. Every run is over the 200, so the budget stands in `signoff/pending`. The 10-bit version is not built, so it has no figure against its 60 minutes yet.

In 56ee6f1 the adc2p5 bench characterises and runs the model as adc10 does, and both run the clocked core (about 3 min) and the threshold bisection. Its sum, 490.9 core-minutes in 70 min, is not comparable with the others on its own: `make model-fault` ran a seventh converter run beside it, and every part took longer, the parts that did not change too (mdac_gain 55.6 against 31.7, the amp bench 44.1 against 20.6), with nine to eleven simulations on the eight cores for most of the run. An adc10 or adc2p5 run, converter and characterisation together, took about 50 min against about 25 before.

In 06b3984 the converter runs replay the correction logic on their recorded decisions instead of co-simulating it, which removed the bridges' events, but the step control that lets them run through without those events (trtol 1, repeating PWL phases, latches started decided, converter time step note) takes back more than the events cost: 147.6 core-minutes for the six runs against 126.6 and 139.6. mdac_gain and range_switch run on the same step control now, after one sample of mdac_gain and two crossings of range_switch stopped on a time step too small with the old pulse phases. Every cut and trial is recorded in the converter run-time note under `doc/notes/`. `minutes` on adc10 and adc2p5 is 70, about twice the 36 min of a tt converter run with more simulations than cores plus 6 min of characterisation, and on model_mc 8, twice the 3.6 min of one sample.

## Documents

- `doc/datasheet.md` is the datasheet, generated by `doc/datasheet.py` from a CI run's logs.
- `doc/model.md` is the user guide of the real-number model and its logic bench.
- `doc/design_review.rst` holds the findings of the design review and the test or run that covers each.
- `doc/crossings.md` holds every block's shortest bench at every crossing, from `make crossings`.
- `doc/notes/` holds one note for each design failure met on the way, with its cause and fix, and the recorded attempts at a missed figure.
