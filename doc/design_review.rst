==================================
Bazora receive lane, design review
==================================

The lane plan was reviewed before design work by reviewers who had only the
specification, the plan and the locked limits. They worked concrete cases
through the plan by hand and reported faults that they could show. A second
review of the plan followed later on the same terms. No circuit was simulated
in either review. Each fault is listed below with the case that shows it, its
severity, the fix, and the run that covers it, or the part that will bring
that run.

1 First review
==============

The ten faults of the first review are listed below. Severity is "breaks" for
a fault that fails a limit of the specification or stops the lane, and
"margin" for one that costs margin without failing a limit by itself.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - One 4-input comparator under a stacked replica, 1σ offset at ss: the
       legs read +19 % at ss and −17 % at ff, a ±25 % range rails one swap
       search and the mean lands at 105 to 119 Ω.
     - breaks
     - Two matched sinks draw I_cal through ``rref`` and the replica, one
       comparator input pair compares the nodes, ``cal_swap`` swaps inputs
       and sinks, code range ±40 %.
     - ``term`` bench at tt, ss and ff: both swap searches end inside the
       range, and the calibrated termination lies within 94 to 106 Ω at 1.1,
       1.2 and 1.3 V, and in 30 mismatch samples at tt (run ``lane-ci2``).
       The calibration accepts searches up to 24 codes apart, the spread of
       a 3σ offset at ss (design note 6.4).
   * - R2
     - IDLE opened every leg, so the input was an open circuit.
     - breaks
     - The termination stays connected in every mode and from reset, at mid
       code until calibrated.
     - rx_term has no disable. ``term_code`` is 32 from reset and in CAL
       and FAIL, and holds in IDLE (logic bench), and the ``term`` bench
       measures the return loss at that mid code at every corner (README).
       The logic bench checks that taps, ``dlev`` and ``term_code`` hold
       across FROZEN, IDLE, wake and CAPTURE.
   * - R3
     - IDLE gated ``clk250``, stopping the logic's own clock.
     - breaks
     - ``clk250`` is never gated. Track and compare clocks are gated
       glitch-free by ``pd``, each by its own phase.
     - rx_clkbuf gates only the track and compare chains (``clock_hold``
       bench at tt, ss and ff: ``clk250_missing`` 0 while ``pd`` toggles, no
       runt pulse on the track, compare and equaliser clocks, row
       ``eq_gate``). The sweep steps the ``pd`` edges over 0.52 ns of each
       phase's cycle, not over the whole cycle.
   * - R4
     - ``cal_out`` stuck: both searches end and a plausible mid code is
       applied with no flag.
     - breaks
     - CAL succeeds only with both codes strictly inside the range and close
       together, else it retries until its time-out sets a sticky flag.
     - Logic bench: ``cal_out`` stuck at 0 and at 1, ``rref`` open, searches
       26 codes apart and a search on a rail each end in the flagged
       time-out with ``term_code`` at 32 (``calibration_timeout`` row).
   * - R5
     - Ladder current from a fixed ``iref``: the ADC span follows the sheet
       resistance, +19 % at ss and −17 % at ff.
     - margin
     - The ladder current follows the termination code (corrected by S3).
     - ``ladder`` deck at tt, ss and ff (section 2, S3).
   * - R6
     - Sampling phase chosen from the front end alone puts the sample 0.25
       to 0.7 UI late.
     - breaks
     - The bench measures the delay from clock edge to hold instant and the
       tracking response at each corner, and the model uses both.
     - ``lane`` bench: the ``clock_hold`` deck, run to 12 ns, feeds
       ``clk_to_hold_ns`` to the model with the response at the tracking
       hold capacitor (``track_tau_ns`` is printed by the ``clock_hold``
       bench), and the held voltages are compared with the model's samples
       (``eye_error_pct``, ``sample_error_mv``). The ±0.1 UI repeat at ss is
       open.
   * - R7
     - The DFE's 16 serial selects miss 16 ns at the slow library.
     - breaks
     - Look-ahead over the word, one select per half.
     - rx_dfe is built so, and the logic bench checks it bit for bit
       against the model's DFE. The flow's slack rows are not built
       (pending).
   * - R8
     - Comparator inputs of 8 to 13 fF make the CTLE load 1.3 to 2.4 pF a
       side, so 8 mW gives a −3 dB point near 0.7 GHz.
     - margin
     - C_hold at least ten times the input capacitance of its seven
       comparators, and a CTLE budget of 14 mW.
     - Comparator input measured at 14.5 fF (``cmp_decide`` deck), C_hold
       sized from it. The CTLE lost 3 dB of boost into the real load and was
       retuned into it (``frontend_ac`` deck, run in the ``lane`` bench).
   * - R9
     - A reconnecting track-and-hold and a resetting comparator disturb the
       phase that samples on the same bench edge.
     - margin
     - Break before make in rx_clkbuf: tracking and comparator reset start
       at least 150 ps after the shared edge, met at ff.
     - ``clock_hold`` deck at tt, ss and ff (``bbm_track_ps``,
       ``bbm_reset_ps``). The lane run shows a residue that the break before
       make does not remove (section 3).
   * - R10
     - Falling-edge capture with ``clk250`` delayed by its tree leaves hold
       near 0 ns at slow.
     - breaks
     - Capture windows count the ``clk250`` path, with SDC input delays from the
       block benches.
     - rx_retime captures as the plan's section 4 says. The SDC and the
       flow's slack rows are not built (pending).

2 Second review
===============

The three cases of the second review are below. Each was checked by the
shortest run that could show it where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Only ``term_code`` crosses to the analog path. Held at mid code
       during the search, the replica never changes and CAL times out. If it
       carries the search, the live termination steps through ±40 %.
     - breaks
     - A net ``cal_code[5:0]`` from the calibration logic to the replica
       alone, while ``term_code`` keeps driving rx_term and the ladder. One
       calibration check drives the transistor rx_termcal from the logic's
       ports.
     - ``cal_code[5:0]`` drives rx_termcal alone and ``term_code`` stays at
       mid code until a calibration succeeds (logic bench, calibration
       cases). The ``term`` bench calibrates with the transistor replica and
       the logic at tt, ss and ff (run ``lane-ci2``).
   * - S2
     - ``rref`` and the replica return to vdd, so the replica's switches see
       0.8 V of overdrive at ss against 0.3 V in the termination: the lane
       settles near 108 Ω at 1.2 V and 115 Ω at 1.1 V.
     - breaks
     - ``rref`` and the replica's switch end return to a shared node at the
       pad common mode, and the ``term`` bench uses the code the transistor
       replica picks and runs at 1.1 and 1.3 V too.
     - ``term`` bench at tt, ss and ff, calibrated and measured at 1.1, 1.2
       and 1.3 V: the termination lies within 94 to 106 Ω at every corner
       and common mode, and within it in 30 mismatch samples at tt (run
       ``lane-ci2``). The return node follows the centre tap, with a tap
       at half the switch drop (design note 2.7).
   * - S3
     - Scaling the ladder current with the leg weights multiplies the
       resistor error instead of cancelling it: 15 % high resistance gives a
       99 mV LSB.
     - margin
     - The fixed and coded weights sit on the diode side of the ladder
       mirror, so the current is proportional to 1/(F + code).
     - ``ladder`` bench, a row of the project's own configuration, at tt,
       ss and ff. The current now falls as resistance rises, but the
       termination's code also carries its switches, which vary apart from
       the resistors, so the worst threshold is 5.2 mV off at ss and
       12.2 mV at ff against 3 mV (pending).

3 Findings of the lane runs
===========================

The first transistor lane runs showed one fault that neither review found.
Its figures are from the signoff run ``lane-ci`` on the schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - Two track-and-holds share the CTLE output while tracking. The hold
       of the phase before and the reconnection of the phase after, still
       holding the symbol three back, both kick that node inside the
       tracking window. A fit of the held samples at tt against the bits
       sent gives −14 mV at lag 1 and +26 mV at lag 3, where the model has
       +29 mV and −21 mV. The eye heights agree at tt by chance of the
       worst samples (0.9 %) but not at ss (37.2 %).
     - margin
     - Open. Either the model takes these interleaving terms from a
       characterised transient, or the tracking windows stop overlapping so
       that one track-and-hold loads the CTLE at a time.
     - ``lane`` bench, ``eye_error_pct`` at every corner (pending at ss).

4 Review of the first transistor lane
=====================================

The first transistor lane was reviewed after it landed. Its netlists,
benches and waveforms were read, short decks were run at ss and ff, and the
model was given channel files that it had not seen. The five faults below
belong to the lane as built, and each is covered by the run named beside it.
The sixth finding of that review, the kickback of the comparators on a shared
hold node, belongs to the drawn sub-ADC and is entered with it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The held samples differ from the model's by 68 mV RMS at tt, about
       0.9 LSB. The track-and-hold that reconnects to the CTLE output still
       holds the symbol three back, so each sample carries about
       α·(V(n−3) − V(n−1)), α 0.13 to 0.22. The n−3 term lies beyond the
       DFE, and the eye heights agree at tt only by chance (37 % apart at
       ss).
     - breaks
     - Each track-and-hold gets a second transmission gate that shorts its
       hold pair between the comparators' decision and the next tracking
       window, driven by an equalise pulse per phase from rx_clkbuf. What
       remains is linear in the CTLE output and is fitted at the corner by
       the ``th_memory`` deck, and the model adds it to the pulse. A project
       row holds the RMS sample error to 19 mV, a quarter LSB.
     - ``lane`` bench at tt, ss and ff: ``sample_error_mv`` (project row,
       at most 19 mV) and ``eye_error_pct`` (run ``lane-ci2``, figures in the
       README). The ``th_memory`` deck in the same bench leaves the n−3 term
       below 0.01 at every corner.
   * - V2
     - The block benches ran at a fixed 1.05 V common mode, while the CTLE
       output sits at 0.897 V at ss and 1.316 V at ff. At ss the comparator
       decided in 0.71 ns at 1.05 V against 0.80 ns at 0.897 V.
     - margin
     - The offset, decision and ladder decks take their common mode from the
       replica output of an rx_ctle biased by rx_bias, with pads and
       termination at the bench's 1.2 V. The clock deck takes it from the
       same replica.
     - ``offset`` bench (30 samples at tt), ``cmp_decide`` and ``ladder_op``
       decks at tt, ss and ff. The decision at ss is now 0.7995 ns against
       the 0.8 ns budget.
   * - V3
     - The bench channel kept at 100 MHz steps was accepted. Its pulse
       peaked at −2 ns and ``train`` stopped on an index error.
     - breaks
     - A file whose SDD21 phase turns more than 90° between adjacent
       records is refused with a message that names it.
     - Model tests on the bench channel written at 100 MHz steps, and with
       steps of 70°, 120° and 250°.
   * - V4
     - A Touchstone file cut between two records at 1.5 GHz was accepted,
       and ``train`` exited 0 with other taps and another margin. An empty
       file was reported as truncated.
     - breaks
     - The records must start at or below the pulse grid's first step, and
       the part held above the last record may carry at most 1 % of the
       pulse's peak. An empty file is reported as empty.
     - Model tests on the bench channel cut at 1.5, 2.4 and 2.7 GHz and on
       an empty file.
   * - V5
     - CI took 34 minutes on 8 cores, 28 of them in the ss lane transient,
       about 20 CPU seconds a simulated bit at ss.
     - margin
     - The lane deck uses KLU and a 25 ps maximum step. The ``.tran`` output
       grid alone had capped every step at 10 ps, and Sparse 1.3 added
       Newton failures at ss.
     - ``lane`` bench at tt, ss and ff. The lane transient costs 4.78,
       4.71 and 5.00 s a compared bit (run ``lane-ci5``), against 20 before.
       The whole ``.ci/run`` took 43 minutes on 8 cores in that run, not
       under 30: the ``term`` bench's 39 replica runs, three common modes at
       each corner and 30 mismatch samples, took 173 of about 293
       job-minutes (design notes 2.12 and 5.6). The replica deck now
       follows the logic's search (design note 2.13), and ``.ci/run`` took
       21 and 31 minutes (runs ``lane-ci7`` and ``lane-ci8``), but both
       failed on a time step too small in a pad diode in the lane
       transient at one corner (design note 5.7). This is open and listed
       in the pending list.

5 Review of the track-and-hold equaliser
========================================

The equaliser of V1 adds a clock phase, so the changed plan was reviewed as
the first plan was, by one reviewer with only the specification, the changed
plan and the locked limits, working by hand calculation against the kit's
model files and standard-cell timing tables. The reviewer found no fault in
the charge injection, the hold leakage, IDLE, the sharing of the CTLE output
or the model's terms. The five findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - E1
     - The pulse is a NAND3 of the phase's own clock, a delayed compare
       clock and the enable. Scaled from the cells' timing tables, a delay
       set for a 410 ps pulse at ff grows to about 1.4 ns at ss, past 1 ns,
       and the pulse would then fire just after the sampling edge and short
       the sample before its comparators decide.
     - breaks
     - None needed at the built corners. The built delay line is measured,
       not scaled: at ss the pulse opens 0.833 ns after the compare edge.
       A fourth input from the undelayed compare clock would bound the
       pulse at every corner and is the fix if a slower corner needs it.
     - ``clock_hold`` deck at tt, ss and ff (``eq_after_compare_ns``) and
       the ``th_memory`` fit, whose held samples lie within 1.4 mV RMS of
       the linear response at ss, so no sample is shorted. The crossed
       corner at ss and −40 °C was not run with the equaliser.
   * - E2
     - The window between the 0.8 ns decision at ss and the start of
       tracking is narrow, and the pulse must end before tracking starts,
       or the CTLE output is shorted through two track switches.
     - margin
     - The pulse ends from a delayed copy of the phase's clock through an
       8 µm pull-up (design note 3.17).
     - ``clock_hold`` deck: the equaliser is off 59 to 100 ps before
       tracking starts and opens 33 ps after the 0.8 ns decision time at
       ss.
   * - E3
     - The equaliser gates load each phase with about 261 fF, and the clock
       buffers rise above their 4 mW budget.
     - margin
     - Kept. The clock buffers draw 4.70 mW at tt (``th_memory`` deck),
       over the planned 4 mW. The energy limit is 28 pJ/bit.
     - ``lane`` bench, ``energy_pj_bit`` at tt.
   * - E4
     - The new switch adds about 67 fF to each hold node, up to about
       130 fF on each CTLE output side, which the CTLE bandwidth budget did
       not count.
     - margin
     - The front-end response is measured with the equaliser in place.
     - ``frontend_ac`` deck in the ``lane`` and ``model`` benches
       (``ctle_bw_ghz``).
   * - E5
     - ``pd`` enters the NAND3 directly, from logic that moves 0.6 to
       1.2 ns after ``clk250``, inside phase 1's window, so entering or
       leaving IDLE can give a runt pulse. It can only shorten an
       equalisation, so at most one sample after wake keeps its memory.
     - margin
     - Fixed. Each phase's own retimed enable is held only over its
       tracking interval, and the pulse comes before it, so the pulse of
       phase k now takes the retimed enable of phase k−1, which is held
       across it (design note 3.19). A pulse is now whole or absent.
     - ``clock_hold`` bench at tt, ss and ff, row ``eq_gate``: the
       narrowest pulse while ``pd`` toggles is 0.985 to 0.987 of a steady
       one (0.68 at ss before the change).

