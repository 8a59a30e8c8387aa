# Range switch bench with the clock rate and the amplifier currents

You change the range by driving `lp` and changing the clock rate at the same time. The range_switch bench (`tb/range_switch.sp`) does the same. It runs the bias, the shared amplifier with its common-mode loop and both MDACs at 10 MS/s, raises `lp` and moves to 2.5 MS/s at 1 us, and returns to 10 MS/s with `lp` low at 6.2 us. The run ends at 11.2 us.

Each change falls on a cycle boundary of both rates. Every rate has its own set of phase sources (2 ns gaps, 0.5 ns edges, q1e and q2e falling 1.5 ns early) delayed to its first cycle, and a bench source passes on the set that belongs to the present interval. It changes over one edge after the boundary, where both sets stand at the same level, so no phase is cut short or doubled. The fixed-rate phases of `tb/sources.spice` are not used here, so the deck carries its own supplies and references with the same values.

The input sits at mid-scale. MDAC1 holds d = 4 and MDAC2 d = 2, the decisions that their flashes take there, so both residues stay at -0.6 V differential. With MDAC2 at d = 4 as well, as in the first version of the bench, MDAC2 was asked for -3.0 V and drove the amplifier to its rails in every one of its amplify phases, which pulled the output common mode 15 to 44 mV below VCM (output common-mode note).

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
| `vocm_flash3_mv` | output common mode against VCM at the FLASH3 decision (the falling edge of q1e) in the last cycle before the 2 us mark, each toggle (the project row vocm_flash3_switch, within ±15 mV) |
| `invalid_conversions` | conversions after each toggle that are counted invalid |

A conversion is counted invalid until, at the end of its MDAC1 amplify phase, the output common mode is within 5 mV of its settled value and every current above is within 1% of its final value. The settled values are those at the end of the same range. The count is taken from the toggle to the last conversion that fails the test, at the new rate.

Results with the extracted amp, `signoff sim signoff/gavra.toml range_switch --corner CORNER` on commit 65d01d6:

| Corner | settle_error_pct, worst | ratio_error_pct, worst | vocm_2us_mv, to low / to high | vocm_flash3_mv, to low / to high | settled common-mode error, low / high | invalid_conversions, to low / to high |
|---|---|---|---|---|---|---|
| tt | 0.018 | 0.036 | +0.7 / +7.6 | -6.2 / -4.1 | +3.6 / +7.8 mV | 4 / 4 |
| ss_cold | 0.010 | 0.021 | +2.3 / +5.1 | -1.7 / -3.6 | +2.2 / +5.7 mV | 3 / 4 |
| ff_hot | 0.015 | 0.102 | +2.2 / +10.9 | -7.0 / -4.9 | +5.5 / +11.0 mV | 4 / 5 |

The count is set by the output common mode in every case. At tt it stands 166 mV below its settled value at the first conversion after the change to the low range and 276 mV above it after the change back (226 mV and 301 mV at ff_hot), and its error falls to about a third each cycle. The bias outputs are 4.2 to 8.4 % off in the first conversion after the change back to the high range and within 2.1 % in the second, and the amplifier's own currents follow them. After the change to the low range only the first conversion shows a current more than 1 % off (the tail and loads at ss_cold, 1.15 %, and the sink on `outn` at ff_hot, 1.13 %).

One run takes 6.2 minutes of one core at tt, 7.0 at ss_cold and 6.7 at ff_hot (timed with the machine shared by other runs), so the three corners of a CI pass take about 20 core-minutes.

## Phases and step control

Each rate's phases were pulse sources, and the bench ran with trtol 7. At the crossings (`make crossings` on commit 5f7be6c) the run stopped on "timestep too small" at vrefp at sf_cold_hi, 150.3 ns in, on a rising edge of q2, and at ff_cold_hi at 2.2 us: the failure of the converter time step note, a step spanning an edge whose end had no breakpoint. The twelve pulse sources are now repeating PWL sources with the same corners, the delayed ones with `td`, and the bench holds trtol at 1, as the converter bench does. A deck with both sets of sources and 1 kohm loads gave the same four phases within 4 pV over the whole 11.2 us. On the new deck, `signoff sim tb/crossing/crossings.toml range_switch` ran at all seven crossings, and `signoff sim signoff/gavra.toml range_switch --corner tt` (range_switch deck of commit a79c0a9) read `settle_error_pct` 0.018 % at worst, `vocm_flash3_mv` -6.0 and -3.9 mV and `invalid_conversions` 4 and 4, against 0.019 %, -6.3 and -4.3 mV and 4 and 5 with the pulse sources on commit 470d349.
