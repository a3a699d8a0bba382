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
     - The termination's range is built (code 0 to 63 covers −44 % to +43 %
       of leg resistance, ``term`` deck). rx_termcal and the calibration
       logic are not built, so the run with them is open and listed as
       pending.
   * - R2
     - IDLE opened every leg, so the input was an open circuit.
     - breaks
     - The termination stays connected in every mode and from reset, at mid
       code until calibrated.
     - rx_term has no disable: its fixed leg and coded legs hold the pad in
       every state. The return loss in the logic's states needs the logic,
       which is not built (pending).
   * - R3
     - IDLE gated ``clk250``, stopping the logic's own clock.
     - breaks
     - ``clk250`` is never gated. Track and compare clocks are gated
       glitch-free by ``pd``, each by its own phase.
     - rx_clkbuf gates only the track and compare chains (``clock_hold``
       deck). The ``pd`` toggle at every phase offset is open.
   * - R4
     - ``cal_out`` stuck: both searches end and a plausible mid code is
       applied with no flag.
     - breaks
     - CAL succeeds only with both codes strictly inside the range and close
       together, else it retries until its time-out sets a sticky flag.
     - Logic not built (pending).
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
     - ``lane`` bench: ``clock_hold`` deck feeds ``clk_to_hold_ns`` and
       ``track_tau_ns`` to the model, and the held voltages are compared
       with the model's samples (``eye_error_pct``). The ±0.1 UI repeat at
       ss is open.
   * - R7
     - The DFE's 16 serial selects miss 16 ns at the slow library.
     - breaks
     - Look-ahead over the word, one select per half.
     - Logic and flow not built (pending).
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
     - Logic and flow not built (pending).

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
     - rx_termcal and the calibration logic are not built. The rule is kept
       here and in the pending entry for rx_termcal, and the case is
       pending.
   * - S2
     - ``rref`` and the replica return to vdd, so the replica's switches see
       0.8 V of overdrive at ss against 0.3 V in the termination: the lane
       settles near 108 Ω at 1.2 V and 115 Ω at 1.1 V.
     - breaks
     - ``rref`` and the replica's switch end return to a shared node at the
       pad common mode, and the ``term`` bench uses the code the transistor
       replica picks and runs at 1.1 and 1.3 V too.
     - rx_termcal is not built. The rule is kept here and in the pending
       entry for rx_termcal, and the case is pending. The mid-code
       termination moves from 85 to 116 Ω over 1.1 to 1.3 V and the corners (``term`` deck), which confirms that
       the replica must see the termination's gate drive.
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
