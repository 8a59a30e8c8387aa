# Amp bench with the real bias, MDACs and flashes

The amp bench (`tb/amp.sp`) holds two copies of the amplifier's neighbourhood, one for each amplify phase. Both are instances of one bench subcircuit, `amplify_phase`, so a change to the neighbourhood is made once. It holds a bias cell, the amp, cmfb, MDAC1 and MDAC2 wired as in `gavra_core`, and FLASH2 and FLASH3 on the outputs with 40 fF of estimated wiring a side. One ladder feeds the flashes of both copies, as in the converter. The phases are held at DC through 50 ohm, and only the CMFB clocks run.

The instance line sets what differs between the copies: the phase levels, the order of the two CMFB clocks and which MDAC's t4 takes the slew step. The parameter `amplifying` (1 or 2) weights the bench's own helpers, which are zero on the other side: the DC paths across the amplifying MDAC's Cf, the latch pulls of the two flashes, and the replicas of the amplifying pair. Each pair's gates have a probe, and the `.control` block injects at the amplifying one. Inside the subcircuit MDAC1 drives pair 1 and MDAC2 pair 2, and the nodes of pair N are named `xN`, `gN`, so the block loops over N = 1, 2 and reads `xmN`.

| Copy | Amplifying | q1, q1e | q2, q2e | FLASH2 | FLASH3 |
|---|---|---|---|---|---|
| m1 | MDAC1, pair 1, tail 100% | low | high | reset | holds a decision |
| m2 | MDAC2, pair 2, tail 85% | high | low | holds a decision | reset |

Both flashes load the outputs in both copies, because the converter wires them to outp and outn in every phase. The decisions t7 to t1 of every MDAC are held at d = 3 through 1 kohm. The slew step toggles t4 of the amplifying MDAC, which moves one unit from VREFN to VREFP and back. The input can't be used for the step, because the amplifying MDAC's input switches are open.

## Figures

Each figure is printed once for each copy, in the order m1, m2, except `sat_margin_mv` and `vocm_flash3_mv`.

| Figure | Analysis | Meaning |
|---|---|---|
| `vocm_op_mv`, `ctrl_op_mv`, `idd_op_ua` | operating point | output common mode against the CMFB target, control voltage, amp supply current |
| `itail_ua`, `istage2_ua`, `icasc_ua`, `icmfb_ua` | operating point | bias outputs |
| `vocm_flash3_mv` | operating point | output common mode of m2 against VCM, where FLASH3 decides at the end of MDAC2's amplify phase |
| `sat_margin_mv` | operating point | smallest Vds minus Vdsat of the first-stage stack, both copies |
| `gain_db`, `ugf_mhz` | AC | amplifier gain at 1 Hz and its unity-gain frequency |
| `loop_ugf_mhz`, `pm_deg` | AC | crossover and margin of the differential loop |
| `cm_ugf_mhz`, `cm_pm_deg` | AC | output loop through the sinks |
| `local_ugf_mhz`, `cm_pm_deg` | AC | first-stage loop, opened between `vgl` and the load gates (loop probe note) |
| `vocm_clk_mv`, `ctrl_clk_mv`, `idd_clk_ua`, `amp_power_mw` | transient | averages over the period before the slew step |
| `slew_vpus` | transient | slower edge of the 1.2 V differential step |
| `cm_step_error_mv` | transient | output common mode against the stepped target, last of 10 cycles |

## Latches at their metastable point

In the first tt run of the joined bench (`signoff sim signoff/gavra.toml amp --corner tt`), the operating point left comparators 7 to 9 of FLASH3 in m1 and comparator 4 of FLASH2 in m2 with both latch outputs near 1.6 V and tail current flowing. Their clock is in the evaluate phase, and the latch's symmetric solution is a valid DC solution that dynamic gmin stepping finds. With KLU the same happened to 8 of the 15 latches of FLASH3 and 3 of the 7 of FLASH2. A `.nodeset` on the latch outputs did not help, since the direct Newton step always fails and gmin stepping does not keep the nodeset. The bench now pulls one side of each of these latches to vss through 1 kohm until 1 ns into the transient, so that the comparators up to mid-scale hold fired and the rest do not. The gain, bandwidth, margin and slew figures of the next tt run moved by less than 1%. The flashes in reset (FLASH2 in m1, FLASH3 in m2) have the same balanced start in their output latches, and those latches are pulled to one side the same way (amp bench time-step note).

## Run time

The joined bench carries about 2,300 MOS devices (17,000 equations), against 174 with the stand-ins. Its first tt run took 15.5 min, with the two ranges run side by side and lp = 1 the longer. Two changes brought it to 7.5 min, and moved no gain, bandwidth, margin or slew figure by more than 1%:

- KLU in place of the default sparse solver halves each operating point and AC sweep.
- The largest transient step is a twentieth of the clock period. A fixed 1 ns forced over 10,000 steps at lp = 1, while the error control needs about 190 steps a period, nearly all at the CMFB clock edges.

What remains is eight operating points by gmin stepping, about 13 s each, and about 5,000 transient steps at lp = 0, each of about 3.4 Newton iterations at 15 ms. The direct Newton step fails in every operating point, and ngspice reports a singular matrix at the internal source node of an off switch (Mfrp of MDAC1 in m1). The stand-in bench needed gmin stepping too. Getting under 3 min would take a shorter transient plan, for example fewer cycles after the common-mode step, which changes the meaning of `cm_step_error_mv`.
