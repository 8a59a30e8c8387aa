# Range switch bench with the clock rate and the amplifier currents

You change the range by driving `lp` and changing the clock rate at the same time. The range_switch bench (`tb/range_switch.sp`) does the same. It runs the bias, the shared amplifier with its common-mode loop and both MDACs at 10 MS/s, raises `lp` and moves to 2.5 MS/s at 1 us, and returns to 10 MS/s with `lp` low at 6.2 us. The run ends at 11.2 us.

Each change falls on a cycle boundary of both rates. Every rate has its own set of phase sources (2 ns gaps, 0.5 ns edges, q1e and q2e falling 1.5 ns early) delayed to its first cycle, and a bench source passes on the set that belongs to the present interval. It changes over one edge after the boundary, where both sets stand at the same level, so no phase is cut short or doubled. The fixed-rate phases of `tb/sources.spice` are not used here, so the deck carries its own supplies and references with the same values.

## Currents

Every current is read at the end of the MDAC1 amplify phase (the falling edge of q2). Two microseconds is a whole number of periods at both rates, so the last such instant within 2 us of a toggle lies 2.5 ns before the 2 us mark.

| Current | Where it is read |
|---|---|
| bias outputs to the amplifier (tail reference, stage 2, cascode) and to the common-mode loop | bench ammeters between the bias cell and the ports `iamp_tail`, `iamp_stage2`, `iamp_casc` and `icmfb` |
| first-stage tail without the 15% branch | replica of one tail unit (Mtail1) on copies of `iamp_tail` and the labelled net `tail` |
| PMOS loads without their switched units | replicas of Mlp and Mln on copies of `vgl`, `lp` and `ln` |
| second stage | replicas of the sinks Mskp and Mskn on copies of the ports `cmfb`, `outp` and `outn` |

The amplifier's own currents reach no port. The `iamp_*` ports carry only the mirror references, and the vdda current is the sum of every branch. An ammeter inside the cell is not available once the cell is simulated from its extracted layout, where devices are renumbered and only the labelled nets keep their names. Each replica is therefore a kit device of the same size as the one it stands for, with its terminals driven through unity-gain bench buffers from the labelled nets and ports, so it carries the same current without loading the cell. The second stage is read at its sinks, because their gate and drain are ports. At the end of an amplify phase the outputs have settled and the sink current equals the PMOS current. The replicas read the current that the device model gives for the node voltages, so a drop on an extracted source or ground line inside the cell is not seen. One tail unit is read. The 17 units that conduct in both amplify phases share gate, drain and source, so each carries the same current in this bench, which has no mismatch.

## Figures

| Figure | Meaning |
|---|---|
| `settle_error_pct` | every current above against its value at the end of the same range, 2 us after each toggle (the row range_switch, at most 1%) |
| `ratio_error_pct` | each bias output at the end of the low range against one quarter of its value before the first toggle and at the end of the run (the project row range_ratio, at most 5%) |
| `vocm_2us_mv` | output common mode against VCM at the end of the MDAC1 amplify phase, 2 us after each toggle |
| `invalid_conversions` | conversions after each toggle that are counted invalid |

A conversion is counted invalid until, at the end of its MDAC1 amplify phase, the output common mode is within 5 mV of its settled value and every current above is within 1% of its final value. The settled values are those at the end of the same range. The count is taken from the toggle to the last conversion that fails the test, at the new rate.

Results from the schematic, `signoff sim signoff/gavra.toml range_switch --corner CORNER`:

| Corner | settle_error_pct, worst | ratio_error_pct, worst | vocm_2us_mv, to low / to high | settled common-mode error, low / high | invalid_conversions, to low / to high |
|---|---|---|---|---|---|
| tt | 0.094 | 0.020 | -57.5 / -43.7 | -30.8 / -43.8 mV | 7 / 7 |
| ss_cold | 0.088 | 0.0097 | -31.4 / -8.4 | -11.2 / -8.4 mV | 7 / 7 |
| ff_hot | 0.118 | 0.084 | -78.7 / -63.6 | -40.0 / -63.6 mV | 8 / 8 |

The bias outputs settle within 0.0002% in 2 us. The amplifier's own currents are slower, and the worst of them is the second-stage sink on `outn` 2 us after the change to the low range. In the first conversions after a toggle, some currents are more than 1% off. After the change back to the high range, the second-stage sinks and the PMOS loads are 7.5% and 1.6% off in the first two conversions at tt (8.7% and 2.1% at ss_cold, 6.4% and 1.3% at ff_hot). After the change to the low range, only the sink on `outn` at ff_hot exceeds 1%, by 0.07%, in the first conversion. From the third conversion on, every current is within 1%, so the count is set by the output common mode. At tt it stands 268 mV below its settled value at the first conversion after the change to the low range and 287 mV above it after the change back (364 mV and 347 mV at ff_hot), and its error falls by a little under half each cycle.

One run takes 6.2 minutes of one core at tt, 7.0 at ss_cold and 6.7 at ff_hot (timed with the machine shared by other runs), so the three corners of a CI pass take about 20 core-minutes.
