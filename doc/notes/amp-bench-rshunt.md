# rshunt in the amp bench

## Symptom

The amp bench used to set `.option rshunt=1e12`, 1 Tohm from every node to ground, for the switched nodes that float while their switches are off. A run with rshunt = 1e11, ten times the conductance, showed that the shunt moved the operating point (`signoff sim signoff/gavra.toml amp --corner tt`, deck of commit 86d2c85 with only rshunt changed):

| Figure, tt | lp | rshunt 1e12 | rshunt 1e11 |
|---|---|---|---|
| `vocm_op_mv`, m1 / m2 | 0 | 13.20 / 8.63 | 31.52 / 26.97 |
| `vocm_op_mv`, m1 / m2 | 1 | 6.09 / 4.71 | 21.61 / 20.22 |
| `vocm_clk_mv`, m1 / m2 | 0 | 14.78 / 10.28 | 12.87 / 8.49 |
| `gain_db`, m1 / m2 | 0 | 101.08 / 101.72 | 101.52 / 102.16 |
| `pm_deg`, m1 / m2 | 0 | 75.79 / 79.03 | 75.60 / 78.82 |

## Cause

The amplifying MDAC's summing nodes and the CMFB control node are held at DC only by the bench's 1 Gohm paths, and each of them carries several 1 Tohm shunts of its own and of the devices on it. At rshunt = 1e12 and lp = 0 the shunts on the control node added about 2.3 mV to the output common mode through the sense paths. The pair sat at 1.481 V, 19 mV below VCM (1.327 V at 1e11), which took about 0.3 mV off again.

## Fix

The bench sets no rshunt. The first runs without it had found no operating point, but the cause was the 0 V probe source of the first-stage loop, not the missing shunt (loop probe note). With the 1 ohm probe every operating point converges without rshunt at tt, ss_cold and ff_hot in both ranges. At tt, commit a0803a2 against 86d2c85 (rshunt out and the 1 ohm probe in) moved `vocm_op_mv` and `vocm_flash3_mv` by -2.05 mV at lp = 0 and -1.72 mV at lp = 1, the clocked common-mode figures by +0.1 to +0.2 mV, the gain by -0.06 dB and no margin by more than 0.03 deg.

## Attempts

Each with the 0 V probe source, at tt unless named:

| Change | Result |
|---|---|
| no rshunt | no operating point in either range; every DC method fails, with singular-matrix warnings at an internal node of Rzp |
| rshunt 1e14 | the same |
| rshunt 1e13 (operating point alone, lp = 0) | the same |
| both DC paths ten times stiffer until 1 ns (10 nS), rshunt 1e12 | lp = 1: `vocm_op_mv` 6.09 to 4.54 mV, no AC figure moved by more than 0.06 dB or 0.02 deg; lp = 0: no operating point |
