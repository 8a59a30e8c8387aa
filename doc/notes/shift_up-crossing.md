# shift_up at the cold crossing

shift_up lifts the range pin `lp` (0 to vddl) to `lph` (0 to vdda) for the bias. Its NMOS pull-downs see only vddl on their gates, while the cross-coupled PMOS pull-ups see the full vdda. The worst case is slow NMOS and cold, with vddl at 1.08 V and vdda at 3.6 V. The pull-ups are therefore long (0.5 um by 3 um) and the pull-downs wide (4 um by 0.45 um). At ss and sf, -40 C, a pull-down at Vgs = 1.08 V carries 5.8 to 6.2 times the current of a pull-up at Vsg = 3.6 V (both at Vds = 1.8 V).

## Running the check

The check runs outside CI, in `make crossings`, which runs `tb/shift_up.sp` with the other block benches at every crossing of `tb/crossing/crossings.toml` and writes `doc/crossings.md`. The deck drives `lp` through 50 ohm with 0.5 ns edges, up at 0.5 us and down at 2 us. The shifter drives the lph pin of the bias cell, whose outputs are loaded by diodes. A flip counts only if `lph` starts below 10% of vdda, ends the high state above 90% and ends the low state below 10%. Delays are from 50% of `lp` to 50% of `lph`.

## Results

Schematic, -40 C, vdda = 3.6 V, passives typical, from the first version of this check, which also ran each corner at vddl = 0.9 V to show the margin:

| MOS corner | vddl | Flips up | Flips down | Delay up | Delay down |
|---|---|---|---|---|---|
| ss | 1.08 V | yes | yes | 0.55 ns | 2.9 ns |
| sf | 1.08 V | yes | yes | 0.48 ns | 2.5 ns |
| ss | 0.9 V | yes | yes | 1.7 ns | 5.9 ns |
| sf | 0.9 V | yes | yes | 1.2 ns | 3.9 ns |

The falling delay is the longer one because the long pull-up must charge the node that drives the output inverter. Both delays are far below the 2 us that the range switch allows.

In a working run outside the project, the shifter still flipped at vddl = 0.8 V at both corners and failed at 0.7 V. For comparison, a plain shifter with 1 um by 0.4 um pull-ups and 1 um or 2 um pull-downs did not drive its output high at ss or sf at vddl = 1.08 V.

The crossing run of `make crossings` gives the same delays at vddl = 1.08 V (0.55 ns and 2.9 ns at ss, 0.48 ns and 2.5 ns at sf), with the figures of every crossing in `doc/crossings.md`.
