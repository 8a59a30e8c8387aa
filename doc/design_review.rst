Design review
=============

The plan was reviewed against the specification before design work started, by reading alone. The reviewers worked concrete cases through it and reported only faults that they could show. Each row below gives the failing case, its severity, the fix that the design carries, and the test or run that covers it. Rows 17 and 18 come from a second reading of the plan, and rows 19 and 20 from the first whole-converter simulation, which changed the plan's FLASH3. A cover that is not built yet is marked as pending and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the switched-capacitor common-mode loop on the first-stage PMOS load gates, a rise of the output common mode lowers the load current, lowers the second-stage PMOS gates and raises the output further. The loop is positive and the outputs go to a rail.
     - serious
     - The common-mode loop drives the second-stage NMOS sinks (one inversion). The first stage holds its own output common mode with a continuous loop onto its PMOS loads.
     - ``amp`` bench: ``cm_pm_deg`` of both loops, and a common-mode step at both loads and both ranges with its settled error ``cm_step_error_mv``
   * - 2
     - An AC run with the switches held in one phase leaves the summing nodes and the control node with no DC path. The operating point is arbitrary or the matrix is singular.
     - serious
     - Bench-only DC paths across each feedback and sense capacitor, and the loop broken by a probe.
     - ``amp`` bench prints ``vocm_op_mv`` and reads gain and phase only within 50 mV of VCM
   * - 3
     - The sense capacitors start the whole-converter transient with arbitrary charge. Eight refreshes at a refresh fraction of 0.2 leave 170 mV of common-mode error at the first codes, which moves FLASH3's outer thresholds by about 340 mV.
     - serious
     - ``.ic`` on the control node at its nominal value (without ``uic``) and settling cycles before the first sample.
     - ``adc10`` and ``adc2p5`` print ``vocm_error_mv`` at the first sample
   * - 4
     - ``shift_up`` at ss or sf, -40 C, vdda = 3.6 V and vddl = 1.08 V: the pull-downs see 1.08 V near threshold while the pull-ups are strongest, so ``lph`` can keep its power-up state.
     - serious
     - Long, weak pull-ups (0.5 um by 3 um) against wide pull-downs, so a pull-down carries about six times a pull-up's current at the worst crossing.
     - the ``shift_up`` crossing run (``make crossings``) and ``range_switch``
   * - 5
     - One 2.5 MS/s run of about 1,300 transistors over 54 us may take longer than the default limit of 30 minutes per run, and the first CPU count left out mismatch, the model and the faults.
     - serious
     - One ss_cold run at 2.5 MS/s is timed first and ``minutes`` is set to twice that time.
     - the run times in the README
   * - 6
     - Gain read from the loop gain T is lower than the open-loop gain by beta, so a 74 dB amplifier shows 59.6 dB and fails.
     - minor
     - Open-loop gain printed for each load, phase margin taken from T.
     - ``amp_gain``, ``amp_pm``
   * - 7
     - The 15% branch switched on q1b steps the tail on q1's falling edge, when FLASH3 decides.
     - minor
     - The 15% branch is switched by q2 alone.
     - ``range_switch``, ``adc10``
   * - 8
     - 4 um² comparator devices give 11 to 13 mV of offset at the outermost tap pair.
     - minor
     - Input and reference devices of at least 6 um².
     - ``comp_offset``
   * - 9
     - At 66 dB of open-loop gain the MDAC1 gain error fails about 41% of seed sets.
     - minor
     - 70 dB with the MDAC1 load is a design floor.
     - ``mdac_gain_error``, ``amp_gain``
   * - 10
     - The common-mode loop's feedback factor is near 1, so its crossover can sit above the differential second pole.
     - minor
     - The common-mode crossover is kept below the differential crossover.
     - ``amp_cm_pm``, with both crossovers printed by the ``amp`` bench
   * - 11
     - A gain bench without the next stage misses 60% of the load and understates settling error.
     - minor
     - MDAC1 is simulated with MDAC2, FLASH2 and FLASH3 as its load, both phases clocked.
     - ``mdac_gain_error``
   * - 12
     - The model's slew had no bench, and capacitor ratios and offsets existed only at tt.
     - minor
     - ``adc10`` characterises the blocks at its own corner, and the ``amp`` bench adds a step for slew.
     - ``model_agreement`` (pending: the model is not built)
   * - 13
     - A 1.25% error of the reference span moves a 128-sample SNDR by more than 1.5 dB in some input phases.
     - minor
     - The model takes the on-chip reference span, the stage offsets and the exact stimulus of the transistor run.
     - ``model_agreement`` (pending)
   * - 14
     - A drawn amplifier judged only by kind models gets no DRC, LVS or extraction check.
     - minor
     - A second configuration of kind analog holds the drawn amplifier.
     - ``signoff/amp.toml`` (pending: the amplifier is not drawn)
   * - 15
     - The 85% and 100% tail steps move the output common mode every half period, which moves FLASH3's outer thresholds.
     - minor
     - The first stage has its own common-mode loop, and three of its twenty load units switch with the 15% branch, so the load follows the tail.
     - ``adc10`` prints ``vocm_flash3_error_mv`` at FLASH3's first decision
   * - 16
     - FLASH1 and FLASH3 fire together on the same ladder taps. The kickback settling could not be shown by hand.
     - open
     - Lower the ladder resistance or decouple the taps if an outer threshold moves by more than 20 mV.
     - the slow-ramp threshold run of ``model_mc`` (pending)
   * - 17
     - ``range_switch`` compares each current 2 us after the toggle with its own final value. A shifter that does not flip leaves both at the old current, so the row passes with a dead range pin.
     - serious
     - ``range_switch`` also prints the settled low-range current over the high-range current, in both toggle directions, and the project's row ``range_ratio`` holds it to one quarter. The shifter's cross-coupled pull-ups are long and weak (0.5 u by 3 u) against wide pull-downs, so it flips at ss and sf, -40 C, vddl = 1.08 V.
     - ``range_ratio``, and the shift_up crossing run (``make crossings``, outside CI, recorded in the shift_up crossing note)
   * - 18
     - A plain 1 Gohm across each sense capacitor in the AC bench sets the output common mode to the control voltage (about 0.9 V) instead of VCM, so gain and phase margin are judged on a starved amplifier.
     - serious
     - A bench source of VCM minus the nominal control voltage in series with each sense-capacitor resistor.
     - ``amp`` bench: ``vocm_op_mv``, and its operating point compared with a clocked run
   * - 19
     - FLASH3 evaluated on the falling edge of q1, which is also the edge that opens MDAC2's feedback switches and selects the first input pair. The residue starts to collapse while the latches integrate, and 22 of 40 FLASH3 codes in a tt run were one step toward mid-scale.
     - serious
     - FLASH3 is clocked by q1e and decides 1.5 ns before MDAC2 lets go of the amplifier.
     - ``adc10`` (``sndr_10_typ``)
   * - 20
     - Fifteen FLASH3 comparators turning on together draw gate charge from the amplifier outputs, more from the higher input, so the differential residue shrinks while they decide and the outer thresholds move outward by about 100 mV.
     - serious
     - A differential-difference preamplifier in front of each FLASH3 comparator isolates the amplifier outputs from the latches.
     - ``comp_offset`` on the preamplifier and comparator, and ``adc10``
