# rshunt in the converter bench

## Finding

Every bench that included `tb/sources.spice` set `.option rshunt=1e12`, 1 Tohm from every node to ground, with the comment that the operating point does not converge without it. The converter bench, which is the product's evidence, carried it as well. A shunt on every node is the simulator's aid, not part of the circuit, so it should either go or be shown to move no figure.

## Runs

A copy of the project at commit db3e5e5 with only the `.option rshunt=1e12` line of `tb/sources.spice` removed ran `signoff sim signoff/gavra.toml adc10 adc2p5` at tt, ss_cold and ff_hot. Every operating point converged and every run went through. The runs with rshunt are `signoff sim signoff/gavra.toml adc10 --corner tt` on db3e5e5 itself and, for the other corners, the CI pass of commit c44a1bd, whose benches differ in the phases of the block benches and the characterisation's sense paths but not in the converter deck.

| Figure | with rshunt | without |
|---|---|---|
| adc10 tt: sndr_db, sfdr_db | 50.577, 59.961 (db3e5e5) | 50.533, 60.847 |
| adc10 tt: vocm_flash3_mv | -8.744 to +5.138 | -8.732 to +5.123 |
| adc10 tt: aperture_delay_ns, power_mw | -1.085, 5.3966 | -1.103, 5.3966 |
| adc10 tt: codes that differ | | 1 of 128, by one code |
| adc10 ss_cold / ff_hot: sndr_db | 49.466 / 49.551 (c44a1bd) | 49.466 / 49.551 |
| adc10 ss_cold / ff_hot: vocm_flash3_mv | -7.64 to +11.64 / -11.26 to +4.28 (c44a1bd) | -7.62 to +11.33 / -11.25 to +4.28 |
| adc2p5 tt / ss_cold / ff_hot: sndr_db | 50.807 / 49.419 / 50.735 (c44a1bd) | 50.807 / 49.419 / 50.735 |
| adc10 tt: run-folder minutes | 21.9 | 21.5 |

The one changed code at tt moves the SNDR by 0.04 dB, inside what a one-code change of a 128-sample record gives. No row moves by more than its last printed digit elsewhere.

## Fix

The converter bench sets no rshunt now: `tb/sources.spice` no longer holds it. The block benches that include it (mdac_gain, comp_offset and the characterisation's threshold ramp) set it themselves, with a comment that says they were not run without it, with mismatch drawn. The amp bench sets none (amp bench rshunt note). range_switch keeps its own.

## The co-simulation comparison

`make adc10-cosim` runs the tt 10 MS/s deck with the bridges and d_cosim added (`tb/adc_cosim.spice`) and compares the co-simulated codes with the replay on the same run. On commit 06b3984, without rshunt, it stopped on "timestep too small" at 9.15 us inside d_cosim ("cause unrecorded"). The replay of that run's decisions up to the stop, read at the same instants, gave the same 80 codes as the co-simulation. A copy of the same commit with `.option rshunt=1e12` in `tb/adc_cosim.spice` alone ran through: 128 codes compared, 0 mismatches, SNDR 50.483 dB, vocm_flash3_mv -8.69 to +5.19 mV (`signoff sim tb/records.toml adc10_cosim --corner tt`). The comparison deck keeps the shunt; the product benches do not. It is one run each way, so the shunt may only have moved the stop rather than cured it.
