# The amp bench's clocked run stopped at a phase edge

## Symptom

In `signoff run signoff/gavra.toml --only spec`, run on the working tree after the preamplifier went in, the amp bench's clocked transient stopped with lp = 1 at tt (at 401 ns) and at ff_hot (at 201 ns), on "Timestep too small; timestep = 2.5e-20: trouble with node vcm". After the first round of changes below, the CI run of commit 3f9b056 (`.ci/run` on a clean clone) stopped at ss_cold, lp = 0, at 101.8 ns, 1.3 ns after a CMFB clock edge, on a 6e-21 s step at the same node. The operating point and the AC loops of those runs had been read, but a run that stops gives no value, so amp_gain, amp_pm and amp_cm_pm had no value at those corners.

`signoff sim signoff/gavra.toml amp --corner ss_cold` on commit 0ee9afd stopped in the same way, at 101.834 ns with a 6.25e-21 s step.

## Cause

The operating point leaves the NOR output latch of every comparator whose clock holds it in reset at its metastable point, with both latch nodes (lq, lqb) at 1.274 V at ss_cold. In this bench those are FLASH2 in m1 and FLASH3 in m2, which never evaluate, so nothing decides their latches. At ss_cold, lp = 0, seven latches of FLASH2 in m1 and eleven of FLASH3 in m2 were balanced in this way.

Each CMFB edge disturbs them slightly. After the edge at 50.5 ns they rang by about 3 mV and came back to balance. After the edge at 100.5 ns they left it together, and in the last three accepted points their outputs (qb, and t of FLASH3 in m2) moved by 0.1 V to 0.3 V from point to point with alternating sign. The next step did not converge at any size. The node that ngspice names, vcm, only shows where the convergence test failed first. At the stop, vcm had moved by less than 2 uV and the 16 switches on it carried less than 0.6 uA each.

The tolerances and rshunt of the first round changed only the time at which the latches first lost their balance. That is why the stop moved from run to run with the step pattern.

The latches come from the bench. In the converter, every comparator evaluates once a cycle, and its latch is decided in the first cycle.

### How it was found

The run's deck was copied from its folder under `build/signoff/gavra.sim.amp/spec/amp/ss_cold_lp_0`, the operating point and AC part were cut, and the transient was run with ngspice from that folder's copy. The copy saved every node voltage and the drain current of each VCM switch (`@n.xm1_mdac2.xmtop_p.nsg13_hv_nmos[ids]` and the like). Saves change no equation, and the copy stopped at 101.834 ns, as the run did. A first copy with 0 V ammeters in series with the 16 VCM switches ran to its end, because the extra branches change the step pattern, so no ammeter was used after that. Sorting the nodes by their change over the last accepted step pointed to the latches of FLASH3 in m2, and a list of all latch nodes at time zero showed the 18 balanced latches.

## Fix

Each latch of the two resetting flashes is pulled to one state through 1 kohm until 1 ns into the transient, as the latches of the evaluating flashes already were. FLASH2 in m1 holds comparators 1 to 4 fired and FLASH3 in m2 comparators 1 to 8 fired. The latches sit behind the set inverters, so the load on the amplifier's outputs is the same in either state. The tolerances and rshunt of the first round stay. Every operating point now skips the direct Newton step, which failed in each of them, and starts with gmin stepping (`noopiter`), which saves run time and moves no printed figure.

## Attempts

First round, run by hand from the failed runs' decks:

| Change | tt, lp = 1 | ff_hot, lp = 1 |
|---|---|---|
| none | stops at 401 ns | stops at 201 ns |
| abstol 0.1 nA, vntol 10 uV, chgtol 0.1 fC, reltol 1e-4 | runs to its end | stops at 3.2416 us, after the DAC step |
| the same with reltol 1e-3 | runs to its end | stops at 3.2411 us |
| the same with reltol 1e-3 and rshunt | not run | stops at 3.2418 us |
| tolerances, reltol 1e-4, rshunt (kept) | runs to its end | runs to its end |

A trial with reltol = 1e-3 moved the clocked output common mode at tt, lp = 0 from -0.02 mV to +0.50 mV and the settled common-mode step error from -1.08 mV to -1.50 mV, so reltol stays at 1e-4. With the kept change, the CI run of commit 3f9b056 stopped at ss_cold, lp = 0, and the five other runs met all three rows.

Second round, each on all six decks of that CI run, by hand:

| Change on top of the kept one | Runs that stop |
|---|---|
| trtol = 1 | tt, lp = 0 |
| largest step tper/200 instead of tper/20 | tt, lp = 0 and ff_hot, lp = 1 |
| trapezoidal method (ss_cold, lp = 0 only) | none of the one tried |

Third round, at ss_cold, lp = 0, from the run folder of `signoff sim signoff/gavra.toml amp --corner ss_cold`:

| Change | Result |
|---|---|
| transient alone, every node and the VCM switch currents saved | stops at 101.834 ns, as the full run |
| 0 V ammeters in series with the VCM switches | runs to its end (step pattern changed, no fix) |
| latches of the resetting flashes held until 1 ns (kept) | every run ends, see below |

## Figures with the fix

From the schematic, `signoff sim signoff/gavra.toml amp --corner C` for each corner, with both ranges in one command. Each figure is the worse of the two copies (m1 with MDAC1, m2 with MDAC2), and cm_pm_deg the worse of the output loop and the first-stage loop.

| Corner | lp | gain_db | pm_deg | cm_pm_deg |
|---|---|---|---|---|
| tt | 0 | 101.15 | 77.78 | 90.14 |
| tt | 1 | 103.79 | 75.23 | 89.78 |
| ss_cold | 0 | 101.81 | 78.63 | 90.12 |
| ss_cold | 1 | 103.97 | 76.15 | 89.64 |
| ff_hot | 0 | 94.21 | 76.81 | 90.19 |
| ff_hot | 1 | 100.48 | 74.35 | 89.91 |

The limits are 66 dB, 55 deg and 45 deg.

## Run time

The CI run of commit 3f9b056 took 22 core-minutes for the six runs, with the run at ss_cold, lp = 0 stopped after 4% of its transient. The transient is about 60% of a run, so that run now costs about 2 core-minutes more. Two pairs of copies of the ff_hot, lp = 0 deck, each pair run side by side directly in ngspice, gave these CPU times:

| Deck | CPU time |
|---|---|
| before the fix | 258 s |
| with the latch holds and the replicas | 261 s |
| with the latch holds and the replicas | 259 s |
| the same with noopiter (kept) | 241 s |

With noopiter, the six runs should take about 22.5 core-minutes in CI, close to the 22 of commit 3f9b056. On this machine, shared with other simulations, one `signoff sim ... amp --corner C` (two runs side by side) took 8.2 to 9.9 core-minutes, and the same deck's time varied by 15% from one run to the next, so these times are no better than that.

## Saturation margins of the first stage

The bench prints the smallest margin, Vds minus Vdsat, of the devices in the first-stage stack at its operating point as `sat_margin_mv`, and echoes the device that sets it. The devices are the tail unit, the input pair, the NMOS and PMOS cascodes and the PMOS load, both sides, in both copies. The select switch works in triode, so only its Vds is echoed.

Each margin is read from a replica in the bench, of the same size as its device, whose terminals are driven by copies of the cell's own node voltages. Vdsat is the replica's PSP `vdss`. Only ports and the labelled inner nets (tail, src1, src2, dp, dn, o1p, o1n, lp, ln, vcn, vcp, vgl) are copied, so the reading still works once the amp is simulated from its extracted layout. Keep the replica sizes equal to those in `xschem/amp.sch`.

From the same runs (schematic):

| Corner | lp | sat_margin_mv | Set by | Input pair margin |
|---|---|---|---|---|
| tt | 0 | 112 | PMOS load, m1 | 583 mV |
| tt | 1 | 54 | PMOS load, m1 | 483 mV |
| ss_cold | 0 | 81 | PMOS load, m1 | 868 mV |
| ss_cold | 1 | 43 | PMOS load, m1 | 795 mV |
| ff_hot | 0 | 48 | PMOS cascode, m2 | 294 mV |
| ff_hot | 1 | 69 | PMOS load, m1 | 173 mV |

No margin is negative, but the PMOS side is thin: the load keeps 43 mV at ss_cold, lp = 1, and the PMOS cascode 48 mV at ff_hot, lp = 0. The NMOS cascode meanwhile has 1.2 V to 1.8 V to spare, because vcn sits high. The input pair at ff_hot, lp = 1 keeps 321 mV of Vds against 147 mV of Vdsat. The select switches drop 2 mV to 23 mV.
