# Output common mode off VCM, and unlike from bench to bench

## Symptom

The CI run of commit 38d3d55 (extracted amp) read the settled output common mode at +8.6 to +16.0 mV from VCM in the amp bench's operating point and +7.0 to +16.6 mV at the first sample of the converter runs, but -30.8 mV (lp = 0) and -43.8 mV (lp = 1) at tt in range_switch. `signoff sim signoff/gavra.toml range_switch --corner tt` on that commit read -15.4 mV and -24.5 mV at the end of each range. A 30-period copy of the tt converter deck (no logic, outputs saved) read +2.2 to +17.7 mV at FLASH3's decisions, moving with the signal. After a range change the common mode stood 287 mV from its settled value and 8 conversions were invalid at tt.

FLASH3 decides at the falling edge of q1e, at the end of MDAC2's amplify phase, and has no redundancy, so its outer thresholds move by about twice the common-mode error.

## Cause

Four things add up. Each was checked by simulation.

**The nominal control voltage came from a replica that does not follow the second stage.** The switched-capacitor loop settles with the output common mode off VCM by the control voltage that the sinks need minus the nominal control voltage, which was the gate of the 2/1 u diode fed by icmfb. A copy of the amp bench's tt deck read, at its operating point, the current of one finger of each device from bench replicas on the cell's node voltages:

| Term, tt, lp = 0 | MDAC1 amplifies | MDAC2 amplifies |
|---|---|---|
| first-stage common mode against the gate of the amp's Mrep | -8.7 mV | -5.2 mV |
| second-stage PMOS finger current from that offset | +7.2 % | +4.2 % |
| PMOS finger at Vds 1.8 V against its diode replica | +4.8 % | +4.8 % |
| sink finger at Vds 1.5 V against the cmfb diode | +4.2 % | +4.2 % |
| iamp_stage2 against icmfb | -0.8 % | -0.8 % |
| control voltage needed minus nominal | +10.9 mV | +6.3 mV |

The two Vds terms cancel. What is left is the first-stage loop's own offset, inside the amp, which differs between the two amplify phases because the tail is 100 % in one and 85 % in the other. No replica in the cmfb cell sees that offset, because o1p and o1n are not ports.

**range_switch drove the amplifier to its rails.** The bench held both MDACs at d = 4 with the input at mid-scale. MDAC1's residue is then -0.6 V differential, and MDAC2 at d = 4 is asked for -3.0 V. A copy of the tt run with MDAC2 at d = 2, the decision its flash takes for -0.6 V, read +10.1 mV and +17.4 mV at the end of each range, like the other benches, and 6 invalid conversions each way.

**The extracted amp couples cmfb twice as strongly to outn as to outp.** Its extraction holds 24.2 fF from cmfb to outn and 12.4 fF to outp. The loop holds a weighted mean of the outputs, so the true common mode moves with the differential output by the difference over twice the total capacitance between the outputs and cmfb, about 12 mV per volt with the sense and refresh capacitors of commit 38d3d55. In 22-sample converter copies with the fix below, the extracted amp read -9.1 to +3.6 mV at FLASH3's decisions, following the residue, while the schematic amp read -4.2 to -6.6 mV, flat. Large residue steps add up to 4 mV more, because the common-mode loop has not quite settled the slew's disturbance when FLASH3 decides.

**Charge injection is small.** At tt on commit 38d3d55, the amp bench's clocked transient, where only the cmfb clocks run, read +10.3 to +14.8 mV against +8.6 to +13.2 mV at its operating point, where nothing switches. The switches add under 2 mV.

The tail replica in range_switch was 4/1 u while the tail units are 12/3 u, so it misread the amplifier's tail current. With the replica matched, the worst settle_error_pct at tt fell from 0.236 % to 0.018 %.

## Fix

The loop's nominal control voltage is now the mean of cmfb itself, so the sinks' need, whatever sets it, no longer shows at the output. Ravg (rhigh, 440 kohm) and Cavg (1 pF) filter cmfb with 0.45 us, which averages four periods at 10 MS/s. Cavg hangs from the replica diode, so the filtered voltage steps with it when the range changes and then settles to the new mean. A PMOS follower (5 uA tail at lp = 0, from a mirror of the replica) copies it onto nom, which the refresh capacitors take their charge from, with 0.5 pF to hold it through a refresh.

The filter must not take the refresh charge. A first version tied the refresh switches straight to the filtered node. cmfb and that node then formed one island of charge, which the refresh only moved around, so the common mode settled wherever the start left it (-64 to -87 mV in a 22-sample copy).

The refresh capacitors are 150 fF, the size of the sense capacitors, so each refresh removes about half of the sense capacitors' error instead of a third. That shortens the recovery after a range change. Each output now carries 300 fF of loop capacitance instead of 225 fF, which also lowers the weight of the extracted coupling.

range_switch holds MDAC2 at d = 2, with the reason in the deck, and its tail replica is 12/3 u. It prints `vocm_flash3_mv` at the FLASH3 decision 2 us after each toggle, and the converter bench prints the largest and smallest error over every FLASH3 decision of the record under the same name.

The mean control voltage splits the difference between the two amplify phases. FLASH3's phase sits a few millivolts below VCM, and MDAC1's phase, whose residue goes to FLASH2 with redundancy behind it, sits above it, by up to about 20 mV in the converter copies.

## Attempts

From copies of the tt converter deck cut to 22 samples (logic included) and of the tt range_switch deck with the consistent decisions, on the extracted amp:

| Change | FLASH3 error, cycles 12 to 33 | Invalid conversions |
|---|---|---|
| none (FLASH3 from a 30-period copy without the logic) | +2.2 to +17.7 mV | 6 / 6 |
| passive filter on the refresh node | -64 to -87 mV | not counted |
| buffered filter, sense 75 fF, refresh 150 fF | -12.8 to +4.3 mV | 3 / 3 |
| buffered filter, sense 150 fF, refresh 75 fF | -9.3 to +5.9 mV | not run |
| buffered filter, sense 150 fF, refresh 150 fF (kept) | -9.1 to +3.6 mV | 4 / 4 |
| the same with the schematic amp | -4.2 to -6.6 mV | not run |

A smaller sense capacitor recovers faster, but FLASH3's phase moves about 3 mV further below VCM.

In these copies the follower's pair was 4/1 u and its loads 2/2 u. The kept cell has 8/2 u and 4/4 u for a smaller random offset, which moved the tt range_switch figures by 0.3 mV at most.

## Results

All runs below are on commit 65d01d6 with the extracted amp, one corner each (`signoff sim signoff/gavra.toml BENCH --corner CORNER`). The figures before the fix are those named in the symptom, or the README's CI run of commit c173601 for the converter rows.

| Bench, corner | Figure | Before | After |
|---|---|---|---|
| adc10, tt | vocm_flash3_mv | +2.2 to +17.7 (30-period copy) | -8.38 to +5.55 |
| adc10, ff_hot | vocm_flash3_mv | not measured | -10.37 to +4.67 |
| adc10, ss_cold | vocm_flash3_mv | not measured | -7.28 to +12.61 |
| adc2p5, tt | vocm_flash3_mv | not measured | -5.41 to +6.16 |
| adc2p5, ff_hot | vocm_flash3_mv | not measured | -6.27 to +7.95 |
| adc2p5, ss_cold | vocm_flash3_mv | not measured | -5.49 to +6.15 |
| range_switch, tt / ss_cold / ff_hot | vocm_flash3_mv, to low and to high | not measured | -6.2, -4.1 / -1.7, -3.6 / -7.0, -4.9 |
| range_switch, tt / ss_cold / ff_hot | invalid_conversions, to low and to high | 8, 8 at tt | 4, 4 / 3, 4 / 4, 5 |
| adc10, tt / ff_hot / ss_cold | sndr_db | 50.55 / 49.69 / 49.43 | 50.48 / 49.55 / 49.46 |
| adc2p5, tt / ff_hot / ss_cold | sndr_db | 50.72 / 50.12 / 49.24 | 50.73 / 50.65 / 49.46 |
| adc10, tt / adc2p5, tt | power_mw | 5.35 / 2.37 | 5.39 / 2.38 |
| amp, tt, lp = 0 / 1 | vocm_clk_mv | +10.3 to +14.8 / +7.3 to +8.6 | +0.52 to +0.55 / +0.28 |
| amp, tt, lp = 0 / 1 | cm_step_error_mv | +8.8 to +13.3 / +6.4 to +7.7 | +0.10 to +0.13 / +0.28 |
| amp, tt | amp_gain, amp_pm, amp_cm_pm, smallest | 101.08 dB, 73.65 deg, 76.81 deg | 101.08 dB, 73.25 deg, 75.64 deg |
| mdac_gain, tt, 20 samples | gain_error_pct, mean and 3 sigma | -0.379 to +0.231 | -0.307 to +0.236 |
| ratio_match, tt, 30 samples | tail and range ratio errors, mean and 3 sigma | -0.22 to +0.29, -1.99 to +3.56 | the same |

On commit 65d01d6 the amp bench's operating point still read +10.9 to +15.5 mV (lp = 0) and +6.6 to +7.9 mV (lp = 1), because its bench-only DC paths across the sense capacitors took the replica's voltage on icmfb as the nominal. At DC the loop's nominal equals cmfb, so those paths no longer described where the clocked loop settles. The paths now take the cmfb cell's own nominal, node `nom`, in the amp bench, the noise bench, the open-loop bench and the characterisation's amp_loop deck. `signoff sim signoff/gavra.toml amp --corner tt` on commit ce0ee06 then read `vocm_op_mv` +0.26 to +0.27 mV (lp = 0) and +0.15 mV (lp = 1), next to the clocked +0.46 to +0.48 and +0.27 mV of the same run; the smallest `cm_pm_deg` moved from 75.64 to 80.17 deg, gain and differential phase margin by under 0.1 dB and 0.2 deg.

The largest error at ss_cold, +12.6 mV, falls at the start of the 10 MS/s record. The benches start cmfb, and with it the filter, at the tt nominal of 0.908 V through `.ic`, while the mean control voltage at ss_cold is about 0.937 V. With rhigh at its worst case and -40 C the filter takes about 0.85 us there, so a 30-sample copy of the ss_cold deck read +8.7 to +11.5 mV at the first seven FLASH3 decisions and -4.9 to +4.0 mV after them. A start-up from the right voltage, or a shorter filter, would remove it. The second costs averaging at 2.5 MS/s, where the filter spans about one period.
