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
       The charge-return dummies of W3 remove the kickback for which the
       ratio was set, and the larger pairs of Y7 bring it to 6.4, listed in
       ``signoff/pending`` as ``hold_capacitor_ratio`` (design note 5.24).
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

The first transistor lane runs showed one fault that neither review found,
L1, whose figures are from the signoff run ``lane-ci`` on the schematic
netlists. Later runs and readings found the faults below it.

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
   * - Z1
     - No bench took the comparator outputs at ``clk250``'s edges, where
       sub-ADCs 0 and 2 still settle.
     - breaks
     - The lane bench scans the clock-tree delay and decides the PRBS rows
       at 1.6 ns.
     - Rows ``capture_least`` and ``capture_most`` (run ``lane-ci34``).
   * - Z2
     - The README claimed more than its runs showed for termination,
       comparator offset and device voltages.
     - margin
     - It states the calibration temperature, the 6.1 mV expected sigma and
       the power-up failure.
     - README section 2, ``signoff/pending``.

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
       transient at one corner (design note 5.7). With the pad diodes of
       W4 and the offset deck of W7, run ``lane-ci10`` took 18.7 minutes on
       8 cores and 80.5 CPU minutes.
   * - V6
     - At ff, six comparators on one hold node pull it by 3.7 to 4.1 mV
       within 250 ps of the compare edge, and the +225 mV comparator trips
       5 to 9 mV above its tap with the others deciding. The offset bench
       can't see it.
     - margin
     - Fixed at its cause (see W3). The ``dnl`` bench runs one sub-ADC
       with its seven comparators, the real ladder, clock buffer and boost
       rail, and finds each trip point on the held pair with all seven
       deciding. A project row holds the worst to 5 mV at every corner.
     - ``dnl`` bench, row ``dnl_threshold`` (design notes 5.27 and 5.33),
       on the extracted layout of the drawn sub-ADC since run
       ``lane-ci28``: 2.96, 0.65 and 3.88 mV at tt, ss and ff in run
       ``lane-ci30``.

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


6 Review of the lane, logic and model after the corners
=======================================================

The lane was reviewed again once it carried PRBS7 at tt, ss and ff with its
logic and model. Four readers worked side by side: two on the circuits
(netlists, the clean-clone sign-off run's lane waveforms, short decks at the
locked and crossed corners), one on the logic (its own Icarus stimuli,
OpenSTA on the synthesised netlist, the stock OpenROAD flow to detailed
routing) and one on the model (channel files that the project had never
seen, with truths made independently). A profile of the lane transient came
with it. Each finding was shown by a run. The circuit findings W1 to W7 are
below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - At ss, 1.71 V and −40 °C the track transmission gate reads 2.0 kΩ
       at the 1.0 V hold common mode (101 Ω at tt, 152 Ω at ss, 44 Ω at
       ff), so tracking takes τ ≈ 2.4 ns in a window under 2 ns, and the
       equaliser gate reads 1.75 kΩ. The 16 dB CTLE boost once listed for
       that crossing was this loss seen through the hold capacitor.
     - breaks
     - Fixed. Each track switch is a 32 µm lvt NMOS whose gate is
       boosted by a 0.97 pF cap_mim_m3_1 capacitor, charged to vdd in hold
       and stacked on a rail ``vbt`` while the switch conducts, so the gate
       stands at about 0.8 × (vdd + ``vbt``). The rail is rx_boost, an lvt
       follower from vdd with 10 pF, so the gate charge no longer comes from
       the CTLE output, which had sunk the earlier bootstrapped cells of
       design notes 3.21 and 3.22. The equaliser is driven the same way.
       Full-size NMOS and 12 µm PMOS dummies hold the held common mode
       within 4 mV, and the pads' centre tap is decoupled, because the
       switches' kicks set its common mode ringing at 7 GHz (design notes
       3.33 to 3.36). The specification's product description names
       transmission-gate track-and-holds, and the plan replaced them for
       this finding.
     - ``clock_hold`` bench, row ``track_tau``: 0.162, 0.254 and
       0.123 ns at tt, ss and ff (run ``lane-ci12``), and 0.231 ns at ss, 1.71 V and −40 °C (run ``crossed-4``). The
       whole lane at that crossing: run ``lane-cold-2`` (design note 3.20).
   * - W2
     - At ss, 18 of 161 codes in the lane disagree with their held voltage
       against k × 75 mV, and the ±225 mV thresholds act 8 to 15 mV inside
       their taps, while the ladder row, which reads the taps alone, gives
       1.2 mV. The comparator trip moves −18 mV per +20 mV of common-mode
       difference between hold pair and ladder, and the CTLE's replica
       reads 0.878 V against 0.900 V of real output common mode under
       ±0.3 V.
     - breaks
     - Fixed in part. ``vcm`` now comes from a replica that is a sixth of
       both degenerated halves, so it follows the output common mode under
       full swing within 1 mV (design note 2.15). The lane prints
       ``adc_threshold_mv``, the worst in-situ threshold error read from its
       own held voltages and codes, held by a project row to 5 mV, which
       holds since the kickback of W3 is cancelled.
     - ``ladder_op`` deck: ``vcm`` within 0.9 mV of the output common mode
       at 300 mV out (design note 2.15). ``lane`` bench, row
       ``adc_threshold``: 11.07, 7.23 and 12.92 mV at tt, ss and ff
       with the boosted track switches of W1 (run ``lane-ci12``), 1.39,
       8.93 and 2.79 mV with the comparator of W3 (run ``lane-ci26``), and
       7.42, 2.27 and 4.05 mV with the ladder's lift of design note 5.31 and
       the drawn sub-ADC (run ``lane-ci30``), open at tt.
   * - W3
     - The kickback of V6 stands in the schematic: the +225 mV comparator
       trips +0.8 to +5 mV off its tap with its six neighbours deciding and
       −8 to −15 mV alone, and the held difference moves 6.6 to 11.4 mV
       within 250 ps of the compare edge.
     - margin
     - Fixed. The pull is the input devices' channel charge, drawn from the
       hold capacitor when the tail falls, about 9 % of the held difference
       for seven comparators. Drain neutralisation made it worse. Each input
       device now has a dummy at 0.32 of its width on the comparator's clock,
       which gives the charge back at the same edge (design note 5.24). The
       balance depends on the source's resistance, so the ``dnl`` bench
       drives the track-and-hold through the CTLE's own output resistance
       and the dummies are sized there (design note 5.27).
     - ``dnl`` bench, row ``dnl_threshold``: 18.82, 21.32 and 18.52 mV
       before (70 Ω source), 1.56, 4.13 and 0.42 mV after at tt, ss and ff
       (run ``lane-ci26``, schematic), 2.96, 0.65 and 3.88 mV on the drawn
       block, whose dummies, drain reset and clock trim were set again for
       its wiring (run ``lane-ci30``, extracted layout, design notes 3.38
       and 5.33). ``lane`` bench, row ``adc_threshold``: 7.42, 2.27 and
       4.05 mV (run ``lane-ci30``), open at tt (see W2).
   * - W4
     - The ff lane under the trapezoidal rule stops at 103.31 ns on a time
       step of 3e-23 s in a pad diode, at a clock edge shared by two
       phases. The kit divides the diode's internal series resistance by
       its area, which leaves 2.5e-11 Ω behind a 30 fF junction.
     - breaks
     - Fixed. Both pad clamps pass zero internal series resistance, as
       the kit's own ESD diodes do (design note 2.14). The lane runs with
       the trapezoidal rule alone, and a transient that stops early fails
       its bench (design note 5.8). Device bypass was tried and is not used,
       because one code of 161 changed (design note 5.9).
     - ``lane`` bench at tt, ss and ff, one integration method, no rerun,
       each to its end: 538.8, 455.2 and 645.3 s of transient, 0 errors in
       144 bits at each corner (run ``lane-ci10``).
   * - W5
     - At ss, −40 °C and a 1.1 V pad common mode code 63 gives 100.7 to
       104 Ω, and 100 Ω needs about code 67, while ff at 1.3 V needs about
       code 21. At 1.3 V the calibrated code 46 gives 93.0 Ω where about 40
       is right, so the replica misreads cold.
     - breaks
     - Fixed. The termination switches are lvt PMOS whose gates are
       driven from a rail held a fixed drop below the centre tap, so a leg
       reads the same at every pad common mode. The fixed weight is 48
       legs, and the replica has the same rail referred to its own sense
       tap (design notes 2.19 to 2.23 and 2.27). The ladder's fixed weight
       follows, F = 69 (design note 3.30).
     - ``term`` bench at tt, ss and ff at 1.1, 1.2 and 1.3 V: codes 30,
       29, 29 at tt, 45, 43, 42 at ss and 17, 16, 16 at ff, 100.7 to 103.0 Ω
       (run ``lane-ci10``). At ss and −40 °C 101.6 to 102.5 Ω (run
       ``crossed-3``, design note 2.27).
   * - W6
     - At ss the lane's latch outputs switch up to 0.817 ns after the
       compare edge and the equaliser reaches half-way at 0.830 ns. The
       printed decision margin came from a pattern that never sits near a
       threshold.
     - breaks
     - Fixed with W1. The clock deck times a comparator deciding 1 mV
       against its own phase's equaliser (design notes 3.24 and 3.27), held
       by a project row to at least 100 ps, and the boosted equaliser opens
       late enough at every corner.
     - ``clock_hold`` bench, row ``decide_margin``: 488, 246 and 617 ps at tt, ss and ff (run
       ``lane-ci12``), and 184 ps at ss, 1.71 V and −40 °C (run ``crossed-4``).
   * - W7
     - A clean-clone ``.ci/run`` took 64 minutes on 8 cores, about 310
       job-minutes: the lane 129 (ff 58 with its Gear rerun), the offset
       bench 84, model 36, term 36 and clock_hold 21. A two-core machine
       would not finish inside CI's 120 minutes.
     - breaks
     - Fixed. W4 removed the Gear rerun. The offset deck
       searches for the trip point in 13 to 19 decisions instead of a
       200-cycle ramp (design note 5.13), the front-end deck solves seven
       points instead of a 161-point sweep (design note 5.10), and
       ``.ci/run`` prints the wall and CPU minutes of each ``signoff run``
       and of the whole run (design note 5.11).
     - Run ``lane-ci10``: ``.ci/run`` took 18.7 minutes on 8 cores and
       80.5 CPU minutes. The offset bench's 30 samples took 3.1 CPU
       minutes, against about 48 for the ramp (design note 5.13). The
       boosted track-and-holds of W1 took it back to 30.6 to 34.1 minutes
       (runs ``lane-ci13`` to ``lane-ci15``, design note 5.18). The lane
       transient now runs as two segments at once and the logic bench's
       later cases as children, and the model and term benches run at a
       lower priority (design note 5.20): run ``lane-ci18`` took 24.2
       minutes and 127.7 CPU minutes, run ``lane-ci19`` 21.3 minutes and
       114.6 CPU minutes.

The logic findings L1 to L5 belong to the pipelined logic and its flow, and
the model findings M1 to M5 to the model package. Each is covered by the
part named beside it, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The loop from a tap register through the FFE, the DFE, the error
       signs, the vote and the clamp back to a tap register is one clk62
       cycle: 43.8 ns at ss_100C_1v60 against 16 ns (21.8 ns at tt). The
       stock resizer stalls near −22 ns.
     - breaks
     - Open. The FFE output is registered, the DFE's select chain is alone
       in its word on registered candidates, and errors and decisions are
       registered before the LMS.
     - The flow bench's slack rows at slow and fast with a 5 % derate,
       which come with the logic's flow.
   * - L2
     - Symbol 15's look-ahead comes from ``codes_next``, loaded on clk62's
       falling edge, a half-word path into every tap (8.08 ns at ff, about
       28.5 ns at ss), which STA times at 4 ns.
     - breaks
     - Open. The look-ahead is taken from a register loaded on the rising
       edge.
     - The flow bench's slack rows.
   * - L3
     - At slow the encoder between ``aligned*`` and the deserialiser's
       load needs 6.71 ns against 3.70 ns, and clk62 is the divider's own
       Q and also data, so the clock tree puts delay buffers on it and
       ``count`` to ``codes`` fails by 4.5 ns.
     - breaks
     - Open. The codes are registered before the load, and clk62 comes from
       a gate after the divider register, whose state is used as data.
     - The flow bench's slack rows.
   * - L4
     - A lane stuck at 0x7777 keeps the PRBS7 checker locked for 2000 words
       while ``errors`` reaches 7989, and the checker counts while ``pd``
       is high, so IDLE adds 8 to 1220 errors.
     - margin
     - Open. The checker locks only on a clean run of words, drops lock on
       a pattern that PRBS7 can't produce, and counts nothing in IDLE.
     - Two logic bench cases, which come with the pipelined logic.
   * - L5
     - A restart written while CAL's swapped search is at bit 3 leaves the
       search running, and CAL ends 29 cycles later with a mean whose plain
       search predates the restart.
     - margin
     - Open. A restart starts the search afresh.
     - A logic bench case, which comes with the pipelined logic.
   * - M1
     - A Touchstone file at a 100 Ω reference is read as 50 Ω: SDD21
       −11.25 dB at 500 MHz against −10.18 dB, the main cursor 8.4 % low
       and half the trained margin.
     - breaks
     - Open. The model renormalises to 50 Ω.
     - A model test with a known answer, which comes with the model
       package.
   * - M2
     - The 96 ns span is never checked against the channel's delay and the
       pulse's tail. A lossy 88 ns cable gave its main cursor 46 % low, and
       a 100 ns one a delay of 4.98 ns.
     - breaks
     - Open. The span follows the delay, or the file is refused with its
       reason.
     - A model test, which comes with the model package.
   * - M3
     - The fixture is resampled linearly in real and imaginary, so a valid
       fixture on 100 MHz steps is refused (1.01 dB) or, forced, moves the
       main cursor 7.7 %, and a measurement with a fixture but no bare
       channel can't be run.
     - margin
     - Open. The fixture is resampled along the arc like the channel, and a
       measurement with its fixture alone is a valid input.
     - A model test, which comes with the model package.
   * - M4
     - A file whose first record lies above 10.4 MHz is refused, although
       its pulse matches the truth within 0.002.
     - margin
     - Open. The model extrapolates to DC from the lowest records within a
       stated bound and refuses only beyond it.
     - A model test, which comes with the model package.
   * - M5
     - The figure called the timing margin at 1e-12 is the one-sided
       distance from the chosen phase to the edge of a worst-pattern eye,
       with noise and offset stacked and 7σ of jitter taken once. The field
       reads the phrase as the 1e-12 contour of a statistical eye.
     - margin
     - Open. The datasheet says what the figure is, and the margin scan
       gives the statistical bathtub beside it.
     - The margin scan and the datasheet, which come with the integration
       package.

7 Review of the changed plan
============================

The plan as changed for W1 to W7, L1 to L5 and M1 to M5 was read by one
reviewer who had only the specification, the locked limits, the plan and the
findings, working the changes through by hand. The five faults are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - Pipelined, a tap step first reaches a vote D = 3 (DFE) or 4 (FFE)
       words later. The loop δ(k+1) = δ(k) − g·δ(k−D) is stable only for
       g < 2 sin(π/(4D+2)), 0.35 at D = 4, while a 16-symbol majority gives
       g of about 0.55 to 0.8, so the post tap would limit-cycle by about
       ±3 steps and FROZEN would catch it anywhere.
     - breaks
     - Open. A tap steps at most once every D + 1 words, on words computed
       with its present value, in the logic and the model.
     - A logic bench check that each tap moves at most 2 steps peak to
       peak over the last 64 ADAPT words at every corner's front end, which
       comes with the pipelined logic.
   * - X2
     - The port table tied ``rref`` to vdd while the replica returns it to
       the pad common mode, so a bench built from the table sees at least
       0.41 V between the two, both searches rail and CAL times out.
     - breaks
     - The bench resistor lies between ``rref`` and ``rref_return``, which
       the IP drives at the pad common mode from the centre tap's follower.
       The lane was built so, and the table was stale.
     - ``term`` and ``lane`` benches at tt, ss and ff, which connect the
       50 Ω bench resistor between the two pins (run ``lane-ci10``). The port table
       of the integration document comes with the integration package.
   * - X3
     - A bootstrapped switch has a fixed gate-source voltage, so it is
       slowest hot (mobility 2.07× lower at 105 °C than at −40 °C against
       1.2× more overdrive). Sized for τ = 0.35 ns cold it gives about
       0.6 ns at ss, −6.5 dB at 500 MHz on the hold capacitor.
     - breaks
     - Fixed with W1. The project row ``track_tau`` holds the tracking
       time constant to 0.3 ns at every corner, the larger of a step at the
       replica's common mode and one at 1.35 V, and the front-end boost is
       read at a tracking hold capacitor (design note 3.23). The boosted
       gate does not follow the input, so the switch is slowest at the
       highest input (design note 3.33).
     - ``clock_hold`` bench, row ``track_tau``, its step at 1.35 V setting
       the figure at every corner: 0.162, 0.254 and 0.123 ns at tt, ss and ff (run ``lane-ci12``), 0.225 ns at ss,
       1.71 V and 105 °C with low resistors (run ``crossed-4``). Front-end
       boost at the hold capacitor: 10.12, 8.97 and 10.41 dB at tt, ss and ff (run ``lane-ci12``), 9.8 to 10.0 dB
       at the crossings (run ``crossed-4``).
   * - X4
     - The code for 100 Ω at ss and −40 °C is about 67 at 1.1 V and 40 at
       1.3 V, 27 codes of switch resistance. With the ladder current
       following 1/(F + code), the ±225 mV thresholds move ±27 mV between
       those pad common modes, and no bench ran the ladder away from 1.2 V.
     - breaks
     - Fixed with W5. The ``term`` bench runs the ladder deck at the code
       calibrated at each of 1.1, 1.2 and 1.3 V and prints the worst, which
       the ``ladder_thresholds`` row now judges (design note 3.31).
     - ``term`` bench, row ``ladder_thresholds``: 2.12, 4.46 and 2.69 mV
       at tt, ss and ff, each the worst of the three common modes (run
       ``lane-ci10``), open at ss.
   * - X5
     - The model, term and clock_hold benches alone took 93 of the W7
       job-minutes, and no fix touched them. The three lane transients at
       550 to 750 s add 28 to 38, so 120 job-minutes could not hold with
       the flow.
     - margin
     - Each bench was timed alone, and the README gives each its CPU
       minutes as its budget. With the drawn sub-ADC the track-and-hold
       has wider fingers and each lane segment settles over 8 symbols
       (design note 5.36). The flow is not built, so the budget with it
       is open.
     - README, section 2, with run ``lane-ci10`` (80.5 CPU minutes in
       all) and run ``lane-ci33`` (28.08 minutes and 117.68 CPU minutes
       without the flow, against 33.49 and 190.22 in run ``lane-ci28``).

8 Review of the lane with every corner mended
=============================================

The lane with the boosted track-and-hold, the two-segment transient and the
offset search was reviewed at the transistors. Every MOSFET of the clock
deck had its terminal voltages read over 80 ns at tt, ss, ff, ff at 105 °C
and ss at 1.71 V and −40 °C, the tt lane ran once as one continuous
transient beside its two segments, and the model's pulse engine was run on
public channel files that the project had never seen. The kit's device
details give the range where the 1.8 V models are valid as VGS and VDS 0 to
1.95 V and VBS +0.3 to −1.95 V. The findings Y1 to Y8 are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - Y1
     - At every track and equaliser start the bottom plate of rx_th's
       boost capacitor, held by a 1 µm NMOS while ``trkb`` still falls, is
       pulled to −0.57 to −0.60 V and the top plate falls 0.70 to 0.73 V
       below vdd. The boost drivers see VGS 2.48 V and VDS 2.47 V at ff, the
       bottom-plate n+ junctions are forward-biased 0.60 V and the top-plate
       PMOS sources 0.73 V into their well.
     - breaks
     - Fixed. The gate discharge follows a local inverse of ``trk``, a
       32 µm NMOS holds the bottom plate at vss until a detector on the
       boosted gate releases it to ``vbt``, and the equaliser's driver works
       the same way (design note 3.37). The drivers' own devices now stay
       within 1.95 V and 0.3 V at tt, ss and ff in steady running.
     - ``stress`` bench, rows ``stress_device_v`` and
       ``stress_forward_v`` at tt, ss and ff (run ``lane-ci21``) and at the
       crossings (run ``crossed-6``). What still misses is listed in
       ``signoff/pending`` with its device.
   * - Y2
     - The boosted gate stands at 2.66 V at tt and 2.84 to 2.86 V at ff,
       because ``vbt`` is 1.15 to 1.21 V at ff. The equaliser's discharge
       cascode and its gate and top-plate devices see 2.05 to 2.09 V, and
       the track switch keeps 38 mV of VGS margin under full CTLE swing.
     - breaks
     - Partly fixed. The equaliser's discharge is a 4 µm device under an
       8 µm cascode, and the top plate is recharged by a 6 µm PMOS, so the
       gate network stays within the range at tt, ss and ff. The gate still
       stands at about 0.95 × (vdd + ``vbt``), 2.80 to 2.83 V at ff, so under
       the CTLE's full swing the track switch behind it sees 2.02, 1.97 and
       2.00 V at tt, ss and ff and 2.23 V at ff with high resistors. A rail
       from a follower can't hold ``vbt`` within the 0.86 to 0.87 V that
       both ss and that crossing need, so a gate that follows the input, or
       a smaller CTLE swing, is still needed.
     - ``stress`` bench at ff_highres (run ``crossed-6``), listed in
       ``signoff/pending``; ``track_tau`` at ss with the 1.35 V step
       (``clock_hold``, run ``lane-ci21``).
   * - Y3
     - The input-pair drains of rx_cmp jump to vdd + 0.43 to 0.50 V for
       about 11 ps at each compare edge, and the pair conducts with VDS
       2.00 to 2.20 V.
     - breaks
     - Fixed at its cause. The channel charge that the pairs draw from the
       drains as the tail falls is returned by a 1.5/0.5 µm MOS capacitor
       from each drain to the tail, and the drains stay within 0.04 V of vdd
       (design note 5.22). The SR latch's inner nodes are held by keepers.
       The high one of ``xa`` and ``xb`` still rises 0.22 V above vdd at
       the reset edge at ff, and the cures tried for it are recorded in the
       same note.
     - ``stress`` bench (run ``lane-ci21``); ``decide_margin`` at ss and
       the offset bench (run ``lane-ci21``).
   * - Y4
     - No bench read device voltages, and the sign-off command does not
       either, so the clock deck's rows passed every corner while Y1 to Y3
       stood.
     - breaks
     - The ``stress`` bench runs the clock deck's blocks at full swing, a
       track-and-hold behind the CTLE under ±0.2 V pad steps, and the
       termination, replica, ladder and bias at their operating points,
       through a ``pd`` toggle and a wake. Its measure prints the largest
       terminal voltage and forward junction bias of any MOSFET held for
       10 ps, with short tests (design note 5.21). It also found rx_clkbuf's
       floating stack nodes and rx_bias's cascode sources, since mended
       (design note 5.23).
     - Rows ``stress_device_v`` and ``stress_forward_v`` at tt, ss and ff
       (run ``lane-ci21``), and ``make crossed`` (run ``crossed-6``).
   * - Y5
     - The lane's second transient segment started from another line
       history than the first, so its held samples sat 5.2 to 11.5 mV high
       and the overlap differed by about 10 mV, which no bench compared.
     - margin
     - Fixed. Every segment and the model rest the line at the common mode
       before their first symbol, both segments hold six shared symbols,
       and the lane prints ``seam_mv`` (design note 5.20).
     - Project row ``seam`` at tt, ss and ff (run ``lane-ci21``).
   * - Y6
     - The line's echo leaves a slow tail beyond the model's 96 UI window
       (17.0 mV beyond 86 UI at tt), and the front end is swept from
       10 MHz, where its phase is already +10.3°.
     - margin
     - Open. The front end is to be swept from 100 kHz and the pulse span
       to follow the channel's delay and tail, with the tail checked
       against the DC gain.
     - The model's channel reading and its tests, which come with the
       model package.
   * - Y7
     - The kit's mismatch model puts the comparator's offset sigma at
       7.5 mV against the 8 mV limit, so no draw of 30 samples can be
       relied on (6.59 and 9.60 mV read).
     - breaks
     - Fixed. With the kickback cancelled the input and reference pairs grow
       to 5/0.6 µm, and the estimate by device group falls to 6.1 mV, 4.4 mV
       of it in the pairs and 4.2 mV in the latch NMOS (design note 5.24).
       A larger latch would lower it further but raises the reset overshoot
       at ff.
     - ``offset`` bench, row ``comparator_offset``: 7.31 mV over 30 samples
       (run ``lane-ci26``).
   * - Y8
     - rx_th's schematic was written by a script, so it was not the edited
       source of the cell.
     - margin
     - Fixed. ``xschem/rx_th.sch`` is drawn and edited as a schematic and
       the writer is gone. rx_cmp and rx_clkbuf, changed for Y3 and Y4,
       were redrawn as circuits too, rx_clkbuf as four instances of a phase
       sub-cell, with the netlist compared device for device (design note
       5.23).
     - ``make netlist`` and ``tests/test_ip_devices.py`` in ``make test``
       (run ``lane-ci21``).
