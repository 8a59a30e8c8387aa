# Matching of the tail ratios

The bias cell and the amp together set two current ratios. While MDAC2 amplifies, 17 of the 20 tail units conduct, so the tail current is 0.85 of that while MDAC1 amplifies. In the low range, three of the four legs of each bias mirror are off, so every amp current is 0.25 of that in the high range. Both are matching problems: the split rests on the unit devices of the tail array, and the range ratio on the bias legs and on the tail mirror, whose reference device works at a different inversion level in each range.

## Bench

The bench (`tb/ratio_match.sp`) holds the bias cell and the amp, with the CMFB's diode load on its bias output. The phases are driven as in the converter: the tail current is read with MDAC1 amplifying (q2 high), then with MDAC2 amplifying (q1 high), then with both pairs deselected (q1 and q2 high), 2 us each. Both ranges are run in one deck with `alterparam` and `reset`, so each sample keeps one mismatch draw throughout.

The tail current is taken from the amp's own ground pin. The outputs are held at VCM and the sink gates at 0 V, so the second stage sources into the output supplies and none of its current reaches that pin. Both pairs' gates are driven from the first stage's outputs (VCM plus half of o1p minus o1n), which balances the first stage as the MDAC loop does. The current with both pairs deselected is the rest of the cell (reference device, detector tails, cascode bias), and is subtracted from the other two readings. Only ports and the labelled net pair o1p, o1n are used, so the bench runs unchanged on the extracted amp.

| Figure | Meaning |
|---|---|
| `tail_ratio_error_pct` | tail current with MDAC2 over that with MDAC1, high range, error to 0.85 |
| `range_ratio_error_pct` | tail current with MDAC1, low range over high range, error to 0.25 |

The low-range split and the currents of each phase are echoed.

The currents are read as averages over the last 0.2 us of each phase. In copies of the tt run's deck, doubling the phase length to 4 us moved the nominal split by 5e-5 and the range ratio by 3e-5, and a largest step of 1 ns instead of 10 ns moved neither by more than 1e-5.

## Rows

Both project rows take the mean and 3 sigma of 30 fixed-seed samples at tt and hold them within ±5 %. No limit of the specification covers either ratio. The bound is the one that the range_ratio row gives the bias outputs.

## Results

From the schematic, `signoff sim signoff/gavra.toml ratio_match --corner tt --samples 30`, 1.9 core-minutes for the 30 samples:

| Ratio | Nominal (tt) | Mean of 30 | Sigma | Mean ± 3 sigma | Met |
|---|---|---|---|---|---|
| split, high range | 0.8507 (+0.08 %) | +0.05 % | 0.27 % | -0.77 % to +0.87 % | yes |
| range, MDAC1 | 0.2551 (+2.06 %) | +2.88 % | 1.88 % | -2.76 % to +8.52 % | no |

The same samples give the bias output (iamp_tail) a range ratio error of +0.09 % mean and 0.80 % sigma. Most of the spread and the offset of the amp's range ratio therefore come from the tail mirror. This run does not separate its causes, but two are expected. The mirror has one reference device (Mtref, 4 u / 1 u) against the whole array, and its Vt mismatch becomes a current error in proportion to gm/Id, which is larger at one quarter of the current. The reference also sits at Vds = Vgs while the tail units see the tail node, and that difference changes between the ranges. A larger reference, or several reference units spread through the tail array, would reduce both. That is a change to the amp and is not made here, so range_ratio_match stands in the pending list.

## Attempts on the range ratio

Each attempt changed the tail units and their reference together in a scratch copy of the schematic, kept W/L (so Vdsat and the mirror ratio stay), and ran `signoff sim signoff/gavra.toml ratio_match --corner tt --samples 30 --schematic -j 1`:

| Tail units and Mtref | Split, mean and 3 sigma | Range ratio, mean | Range ratio, sigma | Range ratio, worst of mean ± 3 sigma | Met |
|---|---|---|---|---|---|
| 4 u / 1 u (as drawn) | -0.77 % to +0.87 % | +2.88 % | 1.88 % | +8.52 % | no |
| 8 u / 2 u | -0.40 % to +0.39 % | +1.63 % | 1.10 % | +4.93 % | yes, with no margin |
| 12 u / 3 u | -0.28 % to +0.23 % | +1.19 % | 0.93 % | +3.98 % | yes |

| 12 u / 3 u, drawn, with the detector tails Mdta and Mdtb at 24 u / 3 u (extracted amp) | -0.27 % to +0.23 % | +0.80 % | 0.92 % | +3.58 % | yes |

The third attempt is the one in the product. It was drawn in `layout/amp.tcl` and run on the extracted amp by `signoff sim signoff/gavra.toml ratio_match --corner tt --samples 30` (1.0 core-minute for the 30 samples). With only the tail units and their reference lengthened, the amp bench read an output common mode 44 to 49 mV above VCM at lp = 0 and 64 mV at lp = 1 (tt), where it reads no gain or phase, because the detector tails of the first-stage loop (Mdta, Mdtb, 8 u / 1 u) still mirrored the reference at L = 1 u and their current moved with it. Lengthening them to 24 u / 3 u at the same W/L brought the output common mode to +8.6 to +13.2 mV at lp = 0 and +4.7 to +6.1 mV at lp = 1 (operating point, `signoff sim signoff/gavra.toml amp --corner tt`), against -1.9 to -7.7 mV before. The second stage draws a little more current, so the amp's clocked power rose from 3.14 to 3.30 mW to 3.37 to 3.55 mW at lp = 0. The same tt runs gave range_switch 0.235 % (limit 1 %), SNDR 50.55 dB and 5.35 mW at 10 MS/s, and SNDR 50.72 dB and 2.37 mW at 2.5 MS/s, with the extracted amp. The area of the drawn amp grew from 20,196 to 21,386 um2.

Longer units lower both the Vt mismatch of the single reference and the channel-length modulation that lets the tail current follow the tail node, which sits higher in the low range. The larger units put about 1 pF of gate on the iamp_tail node at 12 u / 3 u, which slows the bias output after a range change, and more junction on the tail node, which each select switch recharges every half period. 
On the extracted amp with the 4 u / 1 u units, in the CI run of commit 7c240ca, the range ratio read -3.00 % to +7.40 % (mean and 3 sigma) and the split -0.77 % to +0.75 %.
