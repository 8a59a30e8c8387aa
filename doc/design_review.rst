Design review
=============

The plan was reviewed against the specification before design work started, by reading alone. The reviewers worked concrete cases through it and reported only faults that they could show. Each row below gives the failing case, its severity, the fix that the design carries, and the test or run that covers it. Rows 17 and 18 come from a second reading of the plan, and rows 19 and 20 from the first whole-converter simulation, which changed the plan's FLASH3. Rows 21 to 29 come from a review of the first cut against the specification, the plan and the netlists, with the measurement code read and run on synthetic records, rows 30 and 31 from the work on the model and the tail matching, row 32 from a transistor run near Nyquist, rows 33 to 36 from a review of the converter as built, once every row of the specification was met, and rows 37 to 40 from a review of the model's agreement with the transistors. A cover that is not built yet is marked as pending and stands in ``signoff/pending``.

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
     - ``adc10`` characterises the blocks at its own corner (amplifier gain, loop crossover and slew with both MDAC loads, every MDAC capacitor, the 29 thresholds from a slow ramp, the reference span), and ``model_mc`` repeats it with mismatch drawn.
     - ``model_agreement`` at every corner, and the parameters printed in each ``adc10`` log
   * - 13
     - A 1.25% error of the reference span moves a 128-sample SNDR by more than 1.5 dB in some input phases.
     - minor
     - The model takes the on-chip reference span, the stage offsets and the exact stimulus of the transistor run.
     - ``model_agreement``
   * - 14
     - A drawn amplifier judged only by kind models gets no DRC, LVS or extraction check.
     - minor
     - A second configuration of kind analog holds the drawn amplifier.
     - ``signoff/amp.toml`` (DRC, LVS, ``amp_open_loop_gain``) and the ``amp_layout_via`` fault
   * - 15
     - The 85% and 100% tail steps move the output common mode every half period, which moves FLASH3's outer thresholds.
     - minor
     - The first stage has its own common-mode loop, and three of its twenty load units switch with the 15% branch, so the load follows the tail.
     - ``adc10`` prints ``vocm_flash3_error_mv`` at FLASH3's first decision
   * - 16
     - FLASH1 and FLASH3 fire together on the same ladder taps. The kickback settling could not be shown by hand.
     - open
     - Lower the ladder resistance or decouple the taps if an outer threshold moves by more than 20 mV.
     - the slow-ramp threshold run of ``adc10`` and ``model_mc``, whose thresholds are printed in each log; the ramp gives every comparator its own input, so it holds the kickback of the shared ladder taps but not that of the neighbours on a shared input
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
   * - 21
     - ``comp_offset`` measured FLASH3's preamplifier and latch alone. With the comparator's own devices at minimum size it read 5.6 mV and passed, while the same bare comparator in FLASH1 and FLASH2 has about five times that offset, so the planted fault had to sit on the preamplifier.
     - serious
     - ``comp_offset`` measures the comparator 7 of FLASH1 and of FLASH2 and the comparator 15 of FLASH3 at their outermost tap pairs, each with its own clock driver and source. A row with a statistic takes one value a sample, so ``comp_offset`` reads the bare comparator of FLASH2 and two project rows hold the other two to the same 15 mV. ``comparator_min_pair`` patches the comparator again.
     - ``comp_offset``, ``comp_offset_flash1``, ``comp_offset_preamp``, and the ``comparator_min_pair`` fault
   * - 22
     - The amp bench's clocked run stopped on a 6e-21 s step at ss_cold, lp = 0, so ``amp_gain``, ``amp_pm`` and ``amp_cm_pm`` had no value there.
     - serious
     - The charge step at the common-mode clock edge was found and the deck mended at its cause (amp bench time-step note).
     - ``amp_gain``, ``amp_pm``, ``amp_cm_pm`` at every corner in both ranges
   * - 23
     - ``range_switch`` kept the 10 MS/s clock after ``lp`` went high and read only the bias cell's outputs, so the amplifier's own currents and its output common mode, which settle through the switched-capacitor loop once a period, were never seen at the 2.5 MS/s clock.
     - serious
     - The pin and the clock rate change together, and the amplifier's tail, load and second-stage currents and the output common-mode error are read.
     - ``range_switch`` (``settle_error_pct``, ``vocm_2us_mv``, ``invalid_conversions``)
   * - 24
     - The spectrum's phase tolerance of 45 degrees let a code one sample late pass at 10 MS/s (36.6 degrees), a NaN in the stimulus or the codes switched every check off and still printed ``sndr_db``, and the Nyquist bin was counted twice. The post script had no test.
     - serious
     - A phase tolerance just under half the phase step between neighbouring sample shifts (1.27 degrees at 128 samples), non-finite values refused, the Nyquist bin counted once.
     - the spectrum and post script tests: a sine fit within 0.01 dB, a one-sample shift at both rates, a 2 dB amplitude error, a bin sharing a factor with 128, NaN, and synthetic run folders
   * - 25
     - ``comp_offset``'s bisection gave both decisions of a trial the same input, so the preamplifier's settling and the latch's memory of its last decision were not in the figure.
     - minor
     - Each trial's first decision is made on the side opposite to the one the previous trial ended on.
     - ``comp_offset``
   * - 26
     - The three-diode cascode bias leaves the input pair about 0.23 V of drain-source voltage against 0.12 V of Vdsat at ff, 85 C, lp = 1.
     - minor
     - The amp bench prints the smallest saturation margin of the first-stage stack in both ranges.
     - ``amp`` bench (``sat_margin_mv``) and the crossings (``doc/crossings.md``)
   * - 27
     - ``make adc10``, the README's first command, printed an SNDR and then failed, because ``signoff sim`` exits non-zero while a row of the bench has no value.
     - minor
     - The target succeeds when the run has drawn its spectrum and fails when the run itself fails.
     - ``make adc10`` and ``make adc2p5`` on a clean clone
   * - 28
     - One CI pass cost 226 core-minutes of simulation, too close to the 240 that fit 30 minutes on 8 cores once the drawn amp, the second comparator kind and the new range switch are added.
     - minor
     - Looser step control in the whole-converter bench, with the codes of a typical run at each rate compared before and after; then looser step control in the block benches and the threshold ramp, each checked on every corner and sample of its bench.
     - the core-minutes that ``make test`` prints from the run folders, in the README: with the model stage the pass cost 325 core-minutes (commit 5ced23f), and after the fourth cut 219.5 and 246.1 in two CI runs of the same benches (commits c173601 and b20df34), with the same 768 converter codes; the budget stands in ``signoff/pending`` (converter run-time note)
   * - 29
     - The 85/15 tail split and the quarter-current range are ratios of mirror units, and their mismatch had never been simulated.
     - minor
     - A fixed-seed operating-point bench of the bias and the amp prints both ratios.
     - ``tail_ratio_match`` and ``range_ratio_match`` project rows (30 samples at tt, mean and 3 sigma within 5%). The first units (4 u / 1 u) missed ``range_ratio_match`` at +7.40%. The tail units and their reference are now 12 u / 3 u (+3.58%, matching note)
   * - 30
     - Lengthening the tail units and their reference to 12 u / 3 u left the detector tails of the first-stage loop at 8 u / 1 u on the same reference. Their current moved, and the output common mode rose by 44 to 64 mV at tt, past the amp bench's 50 mV guard at lp = 1.
     - serious
     - The detector tails are 24 u / 3 u, at the units' length.
     - ``amp`` bench (``vocm_op_mv``, ``vocm_clk_mv``) and ``ratio_match``
   * - 31
     - FLASH3 has no redundancy behind it, so a threshold error there is a DNL error, and no row of the first cut computed DNL.
     - minor
     - The ``model_dnl`` project row holds the model's DNL from code density over 65,536 points to 0.5 LSB on every mismatch draw of ``model_mc``.
     - ``model_dnl`` and the ``flash3_preamp_min`` fault
   * - 32
     - A transistor run at 4.77 MHz (bin 61 of 128) was refused with "phase off by -1.94 deg (limit 1.27 deg)" although its codes give 49.7 dB SNDR. The fixed phase limit let the sampling network's own 1.1 to 1.5 ns delay pass only below about 3.1 MHz at 10 MS/s.
     - serious
     - The phase error is read as a sampling delay and held to a window of -4 to +2 ns, and the check refuses any window that a slip of one to four samples could land in at the bin of the record. Every converter run prints ``aperture_delay_ns``.
     - the spectrum tests (a record sampled 1.5 ns early or late at bin 61 passes, slips of one to four samples are refused at bins 13, 51 and 61, a window too wide for its bin is refused), ``aperture_delay_ns`` in the datasheet
   * - 33
     - The settled output common mode read +8.6 to +16.0 mV from VCM in the amp bench and +7.0 to +16.6 mV in the converter runs, but -30.8 and -43.8 mV at tt (lp = 0 and 1) in ``range_switch``. At FLASH3's decisions, which have no redundancy, it moved with the signal from +2.0 to +17.7 mV, still settling after steps of about 80 mV at every phase change.
     - serious
     - The common-mode loop's nominal control voltage is the mean of its own control node (filtered over four periods and buffered), so the first-stage loop's own offset, which no replica sees, no longer reaches the output. The refresh capacitors are the size of the sense capacitors. ``range_switch`` holds decisions that keep MDAC2's residue in range, because MDAC2 at d = 4 drove the amplifier to its rails (output common-mode note).
     - project rows ``vocm_flash3`` and ``vocm_flash3_2p5`` (every FLASH3 decision of the record), ``vocm_flash3_switch`` (2 us after each range change) and ``vocm_flash3_amp`` (amp bench operating point), each within ±15 mV at every corner
   * - 34
     - After a range change the output common mode stood 268 to 364 mV from its settled value and fell by a little under half each cycle, so 7 or 8 conversions after every change were invalid.
     - minor
     - The filtered nominal hangs from the replica, so it steps with the range, and each refresh now removes half of the sense capacitors' error.
     - ``range_switch`` (``invalid_conversions``, 3 to 5 at the three corners), in the datasheet
   * - 35
     - The 31 shift_down outputs drove only the co-simulation bridges, so their edges, the vddl current and any kickback were those of unloaded inverters.
     - minor
     - Each decision line carries the pin capacitance of the logic's input buffer from the kit's Liberty (sg13g2_buf_1, and sg13g2_buf_4 at the root of the clock tree) and its wire from the routed logic's parasitics, plus 100 um of metal 2 to the logic. The logic is replayed on the recorded decisions after the transistor run.
     - ``adc10``, ``adc2p5`` (converter time-step note)
   * - 36
     - A 216 ohm loop-probe resistor sat inside the product amp cell and its layout, and the converter and amp benches put 1 Tohm from every node to ground (rshunt), a simulator aid inside the product's evidence. The crossings gave each comparator's offset as half of the last bisection step (±1.562 mV), which could not miss short of a dead comparator.
     - minor
     - The resistor is out of the cell and its layout. The amp bench opens the first-stage loop in a bench copy of the extraction with the load gates on their own node. The crossings bisect in 9 steps and print the resolution (0.39 mV). Neither the converter bench nor the amp bench sets rshunt now; the converter's codes, SNDR and common mode moved by at most one code of 128 without it (converter bench rshunt note).
     - ``amp`` bench (``cm_pm_deg``), ``signoff/amp.toml`` (DRC, LVS), crossing row ``comp_threshold_resolution`` (at most 0.5 mV)
   * - 37
     - model_agreement compared two SNDRs over 128 samples. The model's codes equalled those of an ideal quantiser on the on-chip reference span in every sample at every corner, while the transistor codes differed from it in 67 to 89 samples of 128 by up to 2 codes, and a 2% MDAC1 gain error in the model moved its SNDR by only 1.44 dB. The row could not tell the characterised model from an ideal one.
     - serious
     - The model takes each MDAC's offset in the clocked circuit and MDAC1's sampling delay from a clocked characterisation of the core at the same corner and range (model code agreement note). The codes are compared sample by sample, with the same figures for an ideal quantiser beside them.
     - project rows ``code_diff_max``, ``code_diff_max_2p5`` (at most 1 LSB), ``code_diff_share``, ``code_diff_share_2p5`` (at most half of the ideal quantiser's count) at every corner; the planted fault ``mdac2_cf_short`` (``make model-fault``, outside CI, caught at tt on commit 56ee6f1: code_diff_max 4 LSB, code_diff_share 1.036)
   * - 38
     - Every model test ran with ideal parameters, so the finite-gain, settling and slew terms could be wrong by any factor and every test would pass.
     - serious
     - Tests with 40 dB of gain, a window of two time constants and a step that slews for half of the window, each against the equations of the model's guide (``model/equations.py``), each shown to miss its tolerance with its term doubled or halved.
     - tests of the model (``make unit``)
   * - 39
     - The slow-ramp threshold characterisation stepped by 20 mV (±10 mV resolution) against a FLASH3 sigma of 4.8 mV, so model_dnl and the model's FLASH3 offsets mostly showed the grid. thresholds_at_edge had no row.
     - serious
     - All 29 thresholds are bisected at once from ±160 mV around their nominal value, and the characterisation prints each resolution and the largest (``threshold_resolution_mv``, 0.63 mV in every run of the CI run of commit 56ee6f1).
     - characterisation log, project rows ``thresholds_at_edge`` and ``thresholds_at_edge_2p5`` (at most 0)
   * - 40
     - The specification asks for the amplifier's gain, bandwidth and slew for each range, and the model held only the 10 MS/s range. model_mc used a fixed reference span and VCM.
     - serious
     - adc2p5 is a command bench like adc10: it characterises at lp = 1 with the 2.5 MS/s clocks and runs the model on its own transistor run. model_mc drives its records against the characterised span and VCM.
     - project row ``model_agreement_2p5`` (at most 1.5 dB at every corner)
