# First-stage loop probe in the amp bench

The first-stage common-mode loop of the amp closes through the diode Mdy on `vgl`, which sets the gates of the PMOS loads Mlp, Mln, Mlsp and Mlsn. The amp bench must open that loop to read its margin (`cm_pm_deg`), on the extracted amp, because the margin is part of the row amp_cm_pm.

## Probe

The cell used to carry a 216 ohm rppd resistor, Rprobe, between the diode (`cy`) and the load gates (`vgl`), only so that the bench could inject a floating current across it. It is gone from the schematic and the layout, and the diode and the load gates are one net, `vgl`. The net keeps its label in the layout, because the range_switch bench reads `xamp.vgl`.

`make all` now writes a second copy of the merged extraction, `build/layout/amp_split.spice`, with `layout/split_load_gates.py`. In that copy the subcircuit is named `amp_split` and every PMOS whose gate is on `vgl` and whose drain or source is on `lp` or `ln` has its gate moved to a new node, `vgl_load`. The devices are found by their connections, because extraction renumbers them. `vgl` and `vgl_load` are added as the last two ports, and every extracted capacitor stays on `vgl`. The script stops if it finds no diode on `vgl`, no load on `lp` or on `ln`, or any other device gated by `vgl`.

The amp bench instantiates `amp_split` and joins `vgl` to `vgl_load` through a 1 ohm bench resistor, Rprobe. A floating current source across it injects a series voltage of i x 1 ohm, and a second source injects a current into `vgl_load`. The return ratio comes from the two injections as for the other two loops: the voltage ratio -v(vgl)/v(vgl_load) in the first run, and the current through Rprobe in the second. The resistor's pole with the load gates lies above 100 GHz. At DC the copy is the extracted amp, so the operating point is unchanged. Note that `signoff sim --schematic` still simulates this copy of the extraction in the amp bench.

## Figures

`signoff sim signoff/gavra.toml amp --corner tt`, before the change (commit 38d3d55) and after it (commit a0803a2):

| Figure | lp | Before | After |
|---|---|---|---|
| First-stage loop `cm_pm_deg`, m1 / m2 | 0 | 78.23 / 78.85 | 82.48 / 82.60 |
| First-stage loop `cm_pm_deg`, m1 / m2 | 1 | 76.81 / 77.55 | 81.13 / 81.34 |
| `local_ugf_mhz`, m1 / m2 | 0 | 19.04 / 16.63 | 18.80 / 16.43 |
| `local_ugf_mhz`, m1 / m2 | 1 | 9.12 / 7.89 | 9.00 / 7.79 |

The margin rises by about 4 deg. Two things went with the resistor. Its pole on the load gates lay above 1 GHz, and `cy`, wired to it in row 0, had 19.8 fF to `o1n` and 7.5 fF to `cx` in the old extraction. The joined `vgl` has 0.16 fF and 2.3 fF, which also removes an 18 fF imbalance between `o1p` and `o1n`. The two causes were not measured apart. The amp's area fell from 21386 to 21033 um2 and its wiring capacitance from 1857 to 1800 fF (`signoff run signoff/amp.toml` at commits 38d3d55 and a0803a2).

## Failures met

**No operating point with a 0 V probe.** The first version of the bench placed a 0 V source from `vgl` to `vgl_load`, as at the other two probes. At tt it converged, but at ss_cold and ff_hot with lp = 0 dynamic gmin stepping, true gmin stepping and source stepping all failed, with singular-matrix warnings at an internal node of Rzp. Copies of the ss_cold deck reduced to the operating point converged by dynamic gmin stepping with the plain extracted amp and no probe, and with 1 ohm in place of the source, and failed with the source either way round. The probe is now the 1 ohm resistor, and the same change let the bench drop rshunt (amp bench rshunt note).

**Replica gates at twice their voltage.** The first run of the new bench printed `sat_margin_mv = -276` at tt, lp = 0, with a Vdsat of 916 mV on the input pair. The replica gate and source voltages are weighted by the bench parameter `amplifying` (1 or 2), and they were written as `v(g1p)*{2 - amplifying}`. ngspice drops the braces in a B source's expression and substitutes the parameter there, so the line became `v(g1p)*2 - amplifying + ...`. Every weight in a B source is now written in parentheses, `v(g1p)*(2 - amplifying)`.

**Words with a brace in a foreach list.** In the `.control` block, `foreach n g{$c}p ...` fails with "cp: no such variable", so those nodes were not saved and the differential loop gave no figures. Those saves are now written out on their own lines (`save xm{$c}.g{$c}p ...`).
