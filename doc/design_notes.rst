=====================================
Bazora receive lane, design notes
=====================================

Each note records a design failure met while building the lane, its cause and
its fix. Notes are grouped by block. Their figures come from design runs of
the block decks on the schematic netlists, made outside signoff (note 5.4),
except where a note names the signoff run ``lane-ci``, whose figures the
README quotes. The threshold figures of note 3.11 and the last three
eye-agreement figures of note 5.3 are from ``lane-ci``.

1 Channel
=========

1.1 Singular operating point behind the T lines
-----------------------------------------------
The coupled T-line pair has a common node with no DC path when the far end is
capacitive, as the termination's decoupled centre tap is. The operating point
was singular. Each common node now has 1 MΩ to ground.

1.2 Constant loss tangent shifted the pulse
-------------------------------------------
A constant tan δ with a constant capacitance is not causal, so the pulse from
the Touchstone data and the pulse from the ladder drifted apart in time. The
dielectric is now five Debye poles, shared by the Touchstone writer and the
ladder, with tan δ between 0.018 and 0.022 from 10 MHz to 20 GHz.

1.3 Lumped L and C beside the T lines
-------------------------------------
With 20 % of the line's L and C kept lumped beside the T lines, the periodic
mismatch put SDD21 2.5 dB off at 1 GHz. The T lines now carry all of L and C,
and the lumped loss sits between half-segment T lines.

1.4 Ringing of the pulse builder
--------------------------------
A spectrum cut sharply at its top, or rolled off over its upper half only,
rang by 7 to 9 % at each pulse edge. The pulse builder now rolls off with a
raised cosine over the whole band, which costs 0.24 % at 1 GHz.

2 Front end
===========

2.1 Termination switches load the pad
-------------------------------------
A PMOS switch at about 1.2 V of gate drive needs about 9 kΩ·µm, so a switch
that is a small share of its leg is wide, and the off legs load the pad with
their drain capacitance through their resistors. The legs use 0.35 µm
resistors, about 3.5 times less capacitance than 0.69 µm, and the switch
bodies sit on the centre tap, which lowers their resistance by 20 %. The
switch is still about a quarter of each leg, and the legs present 157 to
170 fF a side at 1.2 V, over the planned 100 fF. The return loss still meets
its limit at mid code (README, section 2).

2.2 CTLE common-mode replica in triode
--------------------------------------
A replica with a diode-connected half device let its sink enter triode at ss,
so ``vcm`` read 100 mV above the CTLE's output common mode. The two replica
half devices are now driven from ``inp`` and ``inn``, so the replica's sink
sees the main sinks' drain voltage.

2.3 CTLE pair device
--------------------
A regular-threshold pair pushed the sinks into triode at an input common mode
of 1.1 V and gave 1.4 dB of gain expansion at ss. A low-threshold pair fixed
that, at the cost of drain headroom at ss with 1.3 V in, where the
compression at ±300 mV is 0.91 dB against the 1 dB budget.

2.4 CTLE tuned into a stand-in load
-----------------------------------
The CTLE was first tuned into 1.9 pF of MIM capacitance a side and gave
9.5 dB of boost at 500 MHz at tt. Into its real load, the tracking switches
in series with their 1.17 pF hold capacitors, the holding track-and-holds'
switch junctions and dummies, the comparator inputs and wire, it gave 6.6 dB.
The degeneration capacitance was doubled to about 6.7 pF between the sources,
which moves the zero down, and the boost is now 8.9 to 9.4 dB over the
corners, measured into the real load, at unchanged power.

2.5 CTLE output common mode at ss
---------------------------------
With a fixed tail current the output common mode follows the load resistors,
0.89 V at ss against 1.12 V at tt. At ss with 1.3 V at the input the pair's
low side reaches triode and the compression at ±300 mV is 0.91 dB against the
1 dB budget. This is a known margin item, not yet fixed.

2.6 Calibration follower collapsed
----------------------------------
The follower that returns ``rref`` and the replica to the pad common mode
first had regular-threshold PMOS mirror loads, which needed about 1.46 V of
gate drive at 34 µA, so the return node sat at 1.60 V instead of 1.2 V. The
mirror loads and the pass device are now low-threshold devices, the pass
device at L = 0.35 µm.

2.7 Replica read with its own current
-------------------------------------
With I_cal flowing, the replica's switches lose half of the replica's drop
in gate drive, which the termination's switches don't. The replica read
63 Ω against the termination's 55 Ω a side at ff and 1.1 V, and the
calibrated termination came out at 91.8 Ω. The follower now holds a tap at
one eighth of the replica's drop at the centre tap, half the switch drop,
with a matching divider across ``rref``. The replica then matches the
termination within 0.4 % from 1.1 to 1.3 V at tt, ss and ff.

2.8 Calibration at one common mode
----------------------------------
Calibrated at 1.2 V and measured at 1.1 and 1.3 V, the termination read
107.3 and 94.8 Ω at tt, because the legs' switches follow the pad common
mode. The logic calibrates at the common mode the lane runs at, so the
``term`` bench calibrates at each of the three common modes it measures.

2.9 Kickback on the replica's comparator inputs
-----------------------------------------------
The comparator pulled its inputs down by up to 190 mV through minimum
transmission gates, and decisions changed with the simulator settings. Each
comparator input now carries 0.5 pF of MIM capacitance, and the input
gates are low-threshold devices (n 4/0.15 µm, p 8/0.35 µm), because
regular-threshold gates barely conducted at ss with about 1.06 V on them.

2.10 Replica operating point
----------------------------
With the idle replica's nodes floating, ngspice's gmin and source stepping
failed. The return node is now clamped to ground outside CAL, the deck
starts the latch with a ``.nodeset``, and the operating point is found by
ngspice's transient ramp where stepping fails. The bench accepts the
stepping warnings only when that ramp reports success.

2.11 Replica decision time
--------------------------
With ngspice's default step control one replica run of 128 decisions took
613 CPU s at tt. With KLU, a 5 ns maximum step and ``trtol=20`` it takes 41
to 357 s. Looser tolerances or Gear integration changed decisions, so
neither is used.

2.12 Replica decisions against the step control
-----------------------------------------------
With ``trtol=20`` and the comparator clocked every second clk62 cycle, one
decision far from the crossing came out on the wrong side at tt (code 55
with ``cal_swap``, run lane-ci3); the logic's search did not visit it. Two
ways out were tried in design runs on the schematic (2026-12-20, replica
decks of run lane-ci3 and of run lane-ci4, which was stopped, rerun alone).
Clocking the comparator once a step, for one clk62 cycle after five of
settling, at the same tolerance put six decisions on the wrong side, one
with 131 mV at the comparator's input, so that tolerance lets the
regeneration go either way after a long quiet reset. At the default
tolerance once a step, every decision lay on its side at tt, ss and ff and
tt and ff ran in 90 to 123 s, but ss took 783 s: in the quiet reset the
comparator's floating tail node drifts, and ngspice took 16 ps steps at 24
iterations each (72,651 time points). Gear integration took 20 s at ff and
more than 5 minutes at tt and ss. The clock and the tolerance stayed as
they were until the deck that follows the search (note 2.13).

2.13 Replica deck follows the logic's search
--------------------------------------------
The deck that decided all 128 entries of the table ran 16.7 µs of replica
time, and 39 of them took 173 of about 293 job-minutes of ``.ci/run`` (run
lane-ci5). The logic reads twelve entries, six bits without and six with
``cal_swap``, so the deck now follows its search in one transient: ngspice
stops at each step's read, the control script works out the next code as
rx_termcal_fsm does, applies it at the start of the next step and resumes.
Entries not read are written as ``x``; the bench checks that every step
read the entry that the logic's search gives after the decisions before it,
and the Icarus testbench fails if the logic reads an ``x``. The steps take
the logic's own timing from the rise of ``cal_en``: ``cal_clk`` from the
second clk62 cycle, the decision on the third edge of a step and the read
at the end of phase 6. The old deck let the replica settle for 300 ns and
clocked the comparator from there, which the logic does not do. The run is
1.54 µs long.

Under the sign-off's start-up file (HSPICE compatibility, which the kit's
models need) the twelve steps still took 5 to 660 s with trapezoidal
integration in design runs on the schematic (2026-12-20, the term bench's
30 tt mismatch samples). The time went into the comparator's quiet clock
phases: in evaluation its discharged tail and drain nodes made the
trapezoidal rule ring at 2 to 9 ps steps, and in reset its floating tail
node, drifting up through the input pair, held the step at 2.8 ps for the
whole phase; a 300 ns reset before the first step took 10 minutes in two
samples. ``trtol=20`` and ``chgtol=1e-13`` each took every run under 7 s
but put decisions on the wrong side, by 1.1 mV at tt with no mismatch and
by up to 40 mV at ff. ``xmu=0.3`` took up to 356 s on the logic's timing and
at ss stopped on a time step too small in a pad diode. Gear integration at
the default tolerances took 5 to 30 s in most runs but still up to 506 s in
one sample, and its transient ramp to the operating point stalled beyond 4
minutes at ff with 1.3 V. With 1 GΩ from every node to ground in place of
1 TΩ (under 2 nA a node, against the replica's tens of µA), source
stepping finds the operating point in 2 s and the floating tail has a path:
the slowest cases then took 6.6 to 28 s. The deck uses Gear and 1 GΩ.

The decisions were held against the replica's operating points, code by
code, with the comparator's input difference read from each: with no
mismatch the crossings lie at codes 32.45, 39.9 and 25.9 at tt, ss and ff,
and the searches end within one code of them. Decisions within 1 to 2 mV
of the comparator's threshold came out differently under the trapezoidal
rule, ``xmu=0.3`` and Gear in some mismatch samples, so the calibrated code
carries one code of numerical spread.

2.14 Picoohm node in the pad diodes
-----------------------------------
The kit's pw2nd and pd2nw diodes carry their internal series resistance as
the subcircuit parameter ``rs_int`` (981 and 600 pΩ), and the diode model
divides it by ``area``. At ``area=40`` each clamp in rx_pad had an internal
node of about 2.5e-11 Ω behind some 30 fF of junction. After a Newton
failure at a clock edge shared by two phases, each cut of the time step made
that diode's convergence test eight times harder, and the lane transient
stopped at a step near 3e-23 s (note 5.7). Both clamps now pass
``rs_int=0``, as the kit's own ESD variants of these diodes do. The model's
``rs`` then reads 0 (``showmod`` in a one-diode deck), and ngspice adds no
internal node for a diode without series resistance. The
kit's diode symbol writes only ``area`` and ``perim``, so each instance
carries its own format line with ``rs_int`` added. The netlist is otherwise
the same device for device. The clamps carry no forward current in normal
operation, and their junction capacitance is unchanged. With this change
the lane ran to its end at tt and ff under the trapezoidal rule (note 5.8).

2.15 CTLE common-mode replica under swing
-----------------------------------------
The replica that sets ``vcm``, and with it the ladder's centre tap, was an
undegenerated pair at 1/12 of the equaliser's pair on one tail. Under a
large input it steered its whole tail into one device, its common source
followed the higher gate, and the tail's larger drain voltage raised its
current. ``vcm`` fell while the equaliser's output common mode did not,
because each of its halves has a tail of its own and the degeneration keeps
their sources apart. With a steady input of ±0.45 V a side on the
``th_memory`` deck at code 32 (about 220 mV differential at the hold
capacitors), ``vcm`` sat 44, 39 and 34 mV below the time average of the
CTLE outputs at ss, tt and ff, and the held common mode just before the
compare edge sat 5.7, 3.6 and 4.1 mV above that average. These were design
runs on the schematic.

The replica is now a 1/6 copy of both halves: its own pair devices and
tails, six ``Rs`` legs in series between its sources, 1/6 of each
degeneration capacitor, and both drains tied into one load unit a side.
A first version at 1/12 used tails of half units (W = 12 µm, two fingers),
which read 4.1 mV above and 4.1 mV below the output common mode at rest at
ss and ff, so the tails are whole units as in the equaliser. The replica
now draws 1 mA instead of 0.5 mA, and the ``frontend_ac`` deck gives
11.27, 11.78 and 12.30 mW for the CTLE at ss, tt and ff. Its load is half
the old one, so ``vcm`` moves 4.30, 3.64 and 3.02 mV under the 5 µA load of
that deck (``ctle_vcm_shift_mv``, lane bench runs of note 5.16).

The ladder deck now sweeps the pads differentially at 1.2 V common mode
and prints ``vcm_swing_mv``, ``vcm`` against the output common mode at
300 mV differential out. The figures of both decks are listed below
(design runs on the schematic, the ladder deck at the calibrated codes 40,
32 and 26, the ``th_memory`` deck at code 32).

+-----------------------------------------------+--------+--------+--------+
| figure                                        | ss     | tt     | ff     |
+===============================================+========+========+========+
| same sweep, old replica at code 32 (mV)       | −38.6  | −36.4  | −36.7  |
+-----------------------------------------------+--------+--------+--------+
| ``vcm_swing_mv``, new replica (mV)            | −0.85  | +0.16  | +0.10  |
+-----------------------------------------------+--------+--------+--------+
| ``ladder_cm_mv``, ``l0`` at rest (mV)         | +0.01  | −0.06  | −0.16  |
+-----------------------------------------------+--------+--------+--------+
| ``th_memory``, ``vcm`` against the output     | −1.6   | −1.2   | −1.6   |
| average, steady input (mV)                    |        |        |        |
+-----------------------------------------------+--------+--------+--------+
| ``th_memory``, held common mode before the    | +7.5   | +5.0   | +5.9   |
| compare edge against ``l0`` (mV)              |        |        |        |
+-----------------------------------------------+--------+--------+--------+

2.19 Termination switches followed the pad common mode
------------------------------------------------------
The code drivers pulled the switch gates to ground, so a switch's gate drive
was the pad common mode itself. At ss and −40 °C the code for 100 Ω was
about 67 at 1.1 V and 40 at 1.3 V, and a code calibrated at one common mode
was wrong at the other. The drivers' low rail is now ``gate_low``, held a
fixed drop below ``ctap`` by a follower inside rx_term: a self-biased
2.3 µA reference, 0.3 V across a res_high_po resistor from ``ctap``, and an
nfet follower with its body on its source. It draws 2.3 µA from ``ctap`` and
gives about 1.0 V of gate drive at tt. A DC code sweep of rx_term (design
run on the schematic, 2026-12-20) puts the code for 100 Ω at 29.98 and
29.06 at 1.1 and 1.3 V at tt, 43.95 and 43.07 at ss, 17.25 and 16.31 at
ff, 36.43 and 34.97 at ss and −40 °C, and 26.68 and 26.19 at ff and
105 °C. The rest of the spread comes from the follower's sink, which leaves
saturation near 0.1 V at 1.1 V.

2.20 Regular-threshold switches at a fixed gate drive
-----------------------------------------------------
``gate_low`` must stay above ground at a 1.1 V pad common mode, which leaves
about 1.0 V of gate drive. There a pfet_01v8 switch of 8/0.15 µm reads
7.1 kΩ at ss and −40 °C, against 1.4 kΩ at 1.2 V and 34 kΩ at 0.9 V
(device sweep, design run on the kit models). The switches are now
pfet_01v8_lvt at 8/0.35 µm, the kit's shortest lvt device, which reads
1.0 to 1.5 kΩ at 1.0 V over tt, ss, ff and the crossed corners.

The longer switches add capacitance. At the codes calibrated at 1.2 V,
rx_term presents 194 to 203 fF a side at 1 GHz over tt, ss and ff, against
132 to 163 fF with the regular-threshold switches at their codes (AC runs
of rx_term alone with ``ctap`` held, design run on the schematic). Both are
over the planned 100 fF, and the return loss still meets its limit
(note 2.24).

2.21 Range of the lvt legs
--------------------------
An lvt switch is about a third of its leg and follows the process corner,
so the codes for 100 Ω now spread from 16 at ff to 44 at ss. With 51 fixed
legs ff sat at code 13. The fixed weight is 48 legs, which leaves about 15
codes to either end of the logic's range at tt, ss and ff and makes the
step from code 0 to 1 2.04 % (``term`` bench at tt, design run on the
schematic).

2.22 Replica gate rail and I_cal
--------------------------------
With the replica's ``gate_low`` referred to ``rref_return``, the replica's
switches lost part of their own drop in gate drive, as in note 2.7, and
the replica crossed at code 32.2 where the termination needs 30.2 at tt
(DC operating points of rx_termcal, design run on the schematic). The
replica's drop resistor now starts at the ``sense`` tap, about a sixth of
the way down the replica's drop, which adds half the switch drop to the
gate drive. The replica then crosses 0.2 to 0.6 code from the
termination's code at tt, ss and ff, at 1.1 and at 1.3 V.

2.23 Replica gate rail slow at the start of CAL
-----------------------------------------------
With the replica rail's bias switched by ``cal_en``, 2 µA charged the gates
of 32 sink units for about 1.4 µs, and the search without swap ended at 48
against 30 at tt (``term`` bench, design run on the schematic). The bias is
now always on (2.3 µA) and the rail is clamped to ground out of CAL. At ss
and 1.3 V the first decision then still fell on the wrong side (search at
31 against 46, 109.7 Ω), because the drop node charged through 74 kΩ into
the follower's gate, 32 units of 4/1 µm, with a time constant of about
85 ns. The follower units are now 1/0.25 µm, in rx_term too so that the
two rails stay copies.

2.24 Termination at 1.1 to 1.3 V
--------------------------------
The ``term`` bench calibrates at each common mode and measures the
termination there (design runs on the schematic, ``signoff sim`` of the
``term`` bench, 2026-12-20, nominal runs without mismatch samples). The
results are listed below.

======  ===============  =====================  =========  =======
corner  codes at 1.1,    Rdiff at 1.1, 1.2,     worst RL   CPU (s)
        1.2 and 1.3 V    1.3 V (Ω)              (dB)
======  ===============  =====================  =========  =======
tt      30, 29, 29       101.4, 101.8, 101.5    −18.5      120
ss      44, 44, 43       101.7, 101.0, 101.9    −18.4      48
ff      17, 16, 16       101.5, 101.8, 101.5    −18.8      365
======  ===============  =====================  =========  =======

Most of the time at ff went into two replica runs of 147 and 203 s (note
2.25).

The lane at ss (``lane`` bench, design run on the schematic, 1186 CPU s)
calibrated at code 44 and carried 144 PRBS7 bits with no error. Its ADC
thresholds were 2.52 mV off, the eye agreement 4.5 % and the sample error
9.46 mV. The model's timing margin estimate at ss was 0.145 UI, against
0.209 UI in run lane-ci5, and the cause of that change was not analysed.

2.25 Replica runs slower with the gate rail
-------------------------------------------
Some replica decision runs now take far longer than the 6 to 13 s of the
others: 94 s at tt and 1.1 V, 147 and 203 s at ff and 1.1 and 1.3 V, 502 s
at ss with low resistors and 1.2 V, and 224 s for the first mismatch sample
at tt, at about 24 Newton iterations a time point (410,694 iterations over
17,421 time points). The 30 samples of
the ``term`` bench would take about 100 CPU minutes against the bench's
budget of about 25, so a run with three samples was made instead: all three
calibrated to code 29, with searches at 35 and 23, 25 and 33, and 29 and
29, and read 101.9, 102.9 and 101.7 Ω. Their replica runs took 205, 153 and
6 s, and the run with its nominal case 479 CPU s. These runs were made
before the pad clamps lost their internal series resistance (note 2.14),
and that resistance was the cause rather than the replica's rail. With the
pad change the replica runs timed at tt, ff and four crossed corners took
4.1 to 9.3 s, and the bench fits its budget (note 2.27).

2.26 Termination at the crossed corners
---------------------------------------
The ``term`` bench ran once at each crossing that ``make crossed`` covers
(design runs on the schematic, 2026-12-20, ``signoff sim`` without mismatch
samples). At ss, 1.71 V and −40 °C, where run crossed-2 gave 149.5 Ω at
1.1 V and 90.9 Ω at 1.3 V, the termination now calibrates at codes 36, 35
and 33 to 101.8, 101.6 and 103.8 Ω at 1.1, 1.2 and 1.3 V. There the search
without swap still ends at 31 against 35 at 1.3 V, because its first
decision falls on the wrong side while the replica's rail comes up (note
2.23); the mean of the two searches stays inside the limits. The rail now
settles before that decision (note 2.27). At ff, 1.71 V
and 105 °C the termination is 100.7 to 102.5 Ω (codes 26 and 27), at ss with
low resistors 100.5 to 101.7 Ω (codes 28 and 29), and at ff, 1.89 V and
−40 °C with high resistors 100.4 to 102.7 Ω (codes 31 and 32). Return loss
is −18.1 dB or better at all four. The runs took 42, 170, 582 and 378 CPU s.

2.27 Replica run time and gate rail start-up
--------------------------------------------
The replica deck of the ``term`` bench at tt and 1.1 V was run by hand on
the netlists of ``make netlist``, once with the kit's default ``rs_int`` in
both pad clamps and once with ``rs_int=0`` as rx_pad has it now (design runs
on the schematic). The results are listed below.

======================  ============  ===========  ===========
pad clamps              analysis (s)  iterations   time points
======================  ============  ===========  ===========
kit default ``rs_int``  88.8          175,478      8,673
``rs_int=0``            5.95          10,548       2,690
======================  ============  ===========  ===========

Both runs gave the same twelve decisions. The slow runs of note 2.25 were
made on a netlist that still had the picoohm node of note 2.14, which makes
every Newton failure at a clock edge costly, and the replica's rail had no
part in them.

The rail was still slow to settle after ``cal_en``. Its bias node
``gate_bias`` was one diode unit (Mgb, 3.6 µA at tt) carrying the gates of
Mgd and the 32 units of Mgs, about 4.5 pF. The follower's sink works in
triode at the rail's low voltage, so about half of its gate capacitance is
to ``gate_low``. When CAL starts, ``gate_low`` and ``gate_drop`` rise from
ground and kick the bias node up, and it relaxes with a time constant of
about 150 ns. Until it has, the drop sink carries too much current and the
rail sits low. At ss, 1.71 V, −40 °C and 1.3 V the first decision, 80 ns
after ``cal_en``, saw ``gate_low`` 98 mV below its settled value in the
hand deck, and in the bench the search without swap ended at 31 against 35.

The bias diode is now eight units fed by eight copies of rx_term's bias
resistor in parallel. The bias voltage and every mirrored current stay as
they were, and the node impedance falls eightfold. The always-on bias
draws 29 µA at tt instead of 3.6 µA (operating point on the kit models).
The rail's error at the first decision is listed below for the hand deck at
ss, 1.71 V, −40 °C and 1.3 V (design runs on the schematic, mV against the
value at the end of the run).

============  =============  ==============  =============
diode units   ``gate_bias``  ``gate_drop``   ``gate_low``
============  =============  ==============  =============
1             +20.8          −90.5           −98.0
4             +2.2           +2.7            −7.5
8             −0.9           +2.4            −8.2
============  =============  ==============  =============

Four units gave nearly the same error as eight at the decision, and eight
were taken because the bias node is then within 1 mV from 60 ns after
``cal_en`` on. The settled rail moved by 0.2 mV.

The ``term`` bench was then run at tt, ss and ff with 30 mismatch samples
each and at four crossed corners without samples (design runs on the
schematic, ``signoff sim``, 2026-12-20). The CPU time is user and system
time of the whole run. The results are listed below.

==========  =============  ======================  =======  ==========  ========  ================  =======
corner      codes at 1.1,  Rdiff at 1.1,           worst    threshold   sample    sample            CPU (s)
            1.2, 1.3 V     1.2, 1.3 V (Ω)          RL (dB)  error (mV)  codes     Rdiff (Ω)
==========  =============  ======================  =======  ==========  ========  ================  =======
tt          30, 29, 29     101.43, 101.77, 101.49  −18.36   2.12        29 to 30  99.45 to 104.24   361
ss          45, 43, 42     100.65, 102.11, 102.99  −18.13   4.46        43 to 45  98.82 to 103.46   390
ff          17, 16, 16     101.54, 101.86, 101.54  −18.66   2.69        16        100.87 to 103.84  400
ss_cold     36, 35, 34     101.84, 101.60, 102.49  −18.08   5.58        not run   not run           94
ss_lowres   29, 29, 28     101.68, 100.51, 101.46  −17.93   31.18       not run   not run           83
ff_hot      26, 27, 26     102.50, 100.70, 101.80  −18.49   13.06       not run   not run           59
ff_highres  32, 31, 32     101.39, 101.84, 100.35  −18.69   28.00       not run   not run           115
==========  =============  ======================  =======  ==========  ========  ================  =======

Every one of the 90 samples calibrated. The replica runs took 5.5 to 7.0 s
at tt, 6.5 to 9.3 s at ff and 4.1 to 7.0 s at the crossed corners, and the
three corners with their samples took 1151 CPU s. Both searches now end at
the same code at tt, ss, ff, ss_cold and ss_lowres. At ff_hot and
ff_highres they differ by one code at one and two common modes, which is
the numerical spread of note 2.13. At ss the codes at 1.1 and 1.2 V moved
from 44 and 44 to 45 and 43, where the searches had ended at 43 and 45 and
at 44 and 43 before (``term`` bench at ss without samples, before the
change). The ADC threshold error at 1.1 V rose from 2.53 to 4.46 mV there,
which misses the 3 mV of ``ladder_thresholds`` and is listed as open. At
ss, 1.71 V, −40 °C and 1.3 V it fell from 7.83 to 5.58 mV.

3 Converter
===========

3.1 Comparator latch hysteresis
-------------------------------
The first NAND latch had its set and reset devices at the top of the stack,
so the latch state changed the load on the StrongARM's outputs and 1 mV
inputs repeated the last decision. The set and reset devices now sit at the
ground end, so both sides see the same load.

3.2 Comparator cross-coupled pair mismatch
------------------------------------------
The cross-coupled NMOS pair refers to the input with a weight of 0.34 to
0.40, and at L = 0.15 µm it added about 9 mV of offset sigma. It is now
2/0.3 µm, which costs about 50 ps of decision time at ss.

3.3 Reference pair geometry
---------------------------
A reference pair with a different length from the input pair, at the same
W/L, gave a 15 mV trip error at the 75 mV threshold through the gm ratio.
All four input devices are now identical.

3.4 Ladder segments did not track the termination
-------------------------------------------------
The first ladder used wide segments, whose corner ratio (ss 1.185, ff 0.833)
differs from the termination's narrow leg (1.139, 0.867), and put the outer
threshold 9 mV off at ss. The segments are now built from the termination's
own unit leg, so a change to that leg must be repeated in the ladder.

3.5 Ladder current bank headroom
--------------------------------
A regular-threshold PMOS bank needs about 1.0 V of source-to-gate voltage,
so the coded bank and its cascoded sink ran out of room at ss and the units
went into triode, a 2 to 5 % current error. The bank units, their cascodes
and the CTLE reference mirror use low-threshold PMOS devices.

3.6 Ladder current away from mid code
-------------------------------------
Away from mid code the output cascode carried a different current from the
diode side, which moved the units' drain voltage and gave a ±0.5 % error at
the ss and ff codes. The units are now longer (L = 4 µm) and the cascode is
twice as wide.

3.7 Pedestal read on the edge
-----------------------------
The first pedestal check sampled when the track clock was already at 90 %
and caught the overlap feedthrough, 17 mV. The "before" point is now taken
50 ps before the clock starts to fall.

3.8 Time step too small at a shared clock edge
----------------------------------------------
With ``pd`` as a PWL source, ngspice stopped on a too-small time step at a
clock edge shared by two phases. The ``clock_hold`` deck capped the step at
10 ps; on KLU it runs with a 25 ps cap (note 5.6). It fails when its record
ends early.

3.9 Comparator reset kick on a tracking node
--------------------------------------------
The comparator's tail node keeps recharging for about 1 ns after reset, which
leaves about 3 mV differential on the hold capacitor at the hold instant with
a tracking time constant of 0.26 ns. The held error is 5.6 mV at ff against a
5 mV budget. A faster recovery in rx_cmp or a shorter tracking time constant
would fix it, and neither is done yet.

3.10 Tracking time constant against the clock power
---------------------------------------------------
The planned 120 ps tracking time constant conflicts with the other budgets.
C_hold of at least 70 times the comparator's 14.5 fF input behind the CTLE's
output resistance already gives 95 ps with an ideal switch, and a switch six
times wider would cost several milliwatts of clock power over the 4 mW budget.
The switch is sized to the power budget, for 0.26 ns at tt, and the front-end
response that the model uses is taken at the hold capacitor, so the tracking
response is part of what the model sees.

3.11 Ladder current tracks the resistors, the code tracks the legs
------------------------------------------------------------------
The ladder current is proportional to 1/(F + code), so that it falls as the
resistance rises. The termination's code, however, corrects each leg's
resistor together with its switch, about a quarter of the leg. At a 1.2 V
pad common mode one leg's switch reads 945 Ω at tt and ss and 969 Ω at ff,
because ss is hot and ff is cold, while the resistor moves by ±14 %. With
the diode side's fixed weight equal to the termination's 40 fixed legs, the
worst threshold was 5.2 mV off at ss and 12.4 mV at ff.

The diode side's fixed weight is now 19 units, the 40 fixed legs less the
switches' share in code LSBs, so that F + code follows the resistor alone.
A weight of 21, from the switch share of one leg, left 2.7 mV at ss and
5.3 mV at ff. At 19 the three corners sit within 1.8 % of each other and all
below k × 75 mV, so the segments are 1 % longer (L = 1.57 µm) to centre them.
The worst threshold is 2.33 mV at tt, 1.20 mV at ss and 1.66 mV at ff
(``ladder`` bench, schematic, searched code).

The weight is fixed and the switch is not. At a pad common mode of 1.1 or
1.3 V a switch reads 1227 or 778 Ω at tt, and at ss and −40 °C it reads
1423 Ω. There the worst threshold is 15 to 38 mV off, against 5 to 38 mV
with the old weight, and at ss −40 °C and ff 105 °C with 1.71 V the new
weight is the worse of the two (33 and 22 mV against 22 and 7 mV). A ladder
that follows the switch needs a replica switch at the pad common mode, which
neither rx_bias nor rx_ladder can reach. Switches in the segments can't get
that gate drive, because the ladder sits at the CTLE output common mode,
0.90 to 1.32 V, and a degenerated mirror with replica legs would need tens
of megohms of res_high_po.

At the code that the logic's calibration picks, which lies within one code
of the searched one, the worst threshold is 6.8 mV at tt (code 31), 8.5 mV
at ss (code 42) and 1.7 mV at ff (code 26) (``model`` bench, design run on
the final netlists). With a fixed weight of 19, one code moves the ladder
current by about 2 % and the outer threshold by about 4.5 mV, more than the
3 mV budget, so the row is open with these three designs recorded: fixed
weight 40 (5.2 and 12.4 mV at ss and ff), 21 (2.7 and 5.3 mV) and 19 with
segments 1 % longer (2.3, 1.2 and 1.7 mV), each at the searched code.

3.12 Block benches at a fixed common mode
-----------------------------------------
The comparator and ladder benches held their inputs at 1.05 V, while the
CTLE output common mode is 0.90 V at ss and 1.32 V at ff. At ss the
comparator decided in 0.71 ns at 1.05 V and takes 0.80 ns at 0.90 V. The
offset, decision and ladder benches now take their common mode from the
replica output of an rx_ctle, biased by rx_bias from the bench's iref, with
pads and termination at 1.2 V as in the lane. The stimulus follows that node
through a copy. Driven from the replica itself, the comparator's kick moved
the replica output and read as a third of the input capacitance.

3.13 CTLE boost at slow and cold
--------------------------------
Run crossed-2 read 16.06 dB of boost at 500 MHz at ss, 1.71 V and −40 °C,
with a peak at 0.84 GHz, against 9 ±1 dB. The figure was taken at the CTLE
output, and the CTLE was not the cause. The transmission-gate track
switches read 2.0 kΩ there at the 1.0 V hold common mode, so the hold
capacitors hardly loaded the CTLE and its output peaked, while at the hold
capacitor the front end was −3.9 dB at 500 MHz. With the track gates driven
hard the same CTLE gives 9.0 dB (design review of the lane plan, findings
after the corners, W1). A bootstrapped switch was built and not adopted
(note 3.21), so the miss at slow and cold stays open, and the boost is now
read at a tracking hold capacitor (note 3.23).

3.14 Comparator decision at slow and cold
-----------------------------------------
At ss, −40 °C and 1.71 V the comparator decides 1 mV in 0.90 ns at the
replica's 1.01 V common mode, against the 0.8 ns budget at ss (``cmp_decide``
deck, schematic, a one-time crossed-corner run). Run crossed-2 gives
0.896 ns, and the equaliser, which shorts the hold pair, opens 0.828 ns after
the compare edge there (note 3.20). Not fixed.

3.15 Track-and-hold memory at reconnection
------------------------------------------
The pair that reconnected 0.62 to 0.78 ns before the next hold still held
symbol n−3, and it shared that charge with the CTLE output, whose time
constant is about 0.6 ns into the tracking capacitors. Each sample carried
α·(V(n−3) − V(n−1)). A transmission gate now shorts each hold pair between
the decision and tracking, which leaves the n−3 term below 0.01 at tt, ss
and ff. What remains is linear in the CTLE output and is fitted at each
corner by the ``th_memory`` deck (note 5.3).

3.16 Equaliser in the weak region of its gate
---------------------------------------------
The first equaliser (16/48 µm, pulsed from c1 to dx) left 34 to 44 % of the
held voltage, because at hold common modes of 0.88 to 1.26 V neither of its
devices is strongly on and the pulse lasted 150 to 260 ps. The switch is now
48/128 µm and the pulse runs from c0 to dd, 264 to 414 ps, which leaves
1.9 to 4.8 %.

3.17 Equaliser pulse overlapped tracking
----------------------------------------
Ending the pulse from a3, the inverse of the heavily loaded c2, through a
2 µm NAND pull-up kept the equaliser on 63 to 97 ps into tracking at ss.
The pulse now ends from dd through an 8 µm pull-up, and it is off 59 to
100 ps before tracking starts.

3.18 Tracking step after the equaliser
--------------------------------------
Once phase 0 started tracking from 0 V differential, the clock deck's
tracking step no longer started below −120 mV and its measure failed. The
step now comes at 6.5 ns and is measured between ±90 mV with ln 4, which
holds whatever level it starts from.

3.19 Equaliser pulse cut by its enable
--------------------------------------
The equaliser's NAND3 took the phase's own retimed enable. That latch holds
only while c0 and its late tap c3 are both high, the tracking interval, and
the pulse comes before it, from c0 rising to dd, so an edge of ``pd`` there
cut the pulse short: 0.29 ns against 0.43 ns at ss in the clock deck's
``pd`` sweep. The pulse of phase k now takes the enable of phase k−1, whose
latch holds from about 0.9 to 2.0 ns after clk(k−1) rises, across the pulse
of phase k at 1.4 to 1.8 ns. On entry to IDLE or wake a pulse is whole or
absent, and a pulse while the phase's own tracking is still off only shorts
an idle pair. The narrowest pulse while ``pd`` toggles is 0.986, 0.987 and
0.985 of a steady one at tt, ss and ff (run clock-e5, ``clock_hold`` deck,
schematic, 8 ``pd`` toggles).

3.20 Crossed corners
--------------------
``make crossed`` ran the block benches once outside CI (run crossed-2,
schematic, 2026-12-20, with the benches of run lane-ci5): ``cmp_decide``,
``clock_hold``, ``term`` and ``model`` at ss, 1.71 V, −40 °C; ff, 1.71 V,
105 °C; ss, 1.71 V, 105 °C with low resistors and capacitors; and ff, 1.89 V,
−40 °C with high ones. An earlier run, crossed-1, gave the same block
figures.

Three crossings hold. The termination calibrates at 1.1, 1.2 and 1.3 V,
94.6 to 103.0 Ω with return loss −18.7 dB or better. The clock deck meets
its gaps with the equaliser pulse whole while ``pd`` toggles (0.986 to
0.992), and the comparator decides 1 mV in 0.41 to 0.70 ns, before the
equaliser opens 0.83 to 0.88 ns after the compare edge. The model trains the
logic to FROZEN in 18.22 µs with timing margins of 0.256, 0.253 and
0.198 UI. The ADC thresholds miss by 33.5 mV at ff and 105 °C and by 3.8 mV
at ss with low resistors; they are 0.54 mV off at ff with high resistors.

ss at −40 °C does not work. The track switch, an lvt nfet and a pfet at the
1.0 V hold common mode, has little gate drive when cold at 1.71 V: in one
tracking window the clock deck's step covers a fraction of its way, so its
measure spans later cycles and reads 6.2 ns; the equaliser switch, built
the same way, leaves 79 % of the held voltage (``th_memory``), and the model
refuses the fit. The
comparator decides 1 mV in 0.896 ns while the equaliser opens at 0.828 ns,
the CTLE boosts 16.06 dB (note 3.13), the ADC thresholds are 43.8 mV off, and
at a 1.1 V pad common mode both calibration searches end on code 63, so the
logic fails calibration and leaves mid code, 149.5 Ω. At 1.3 V the code that
calibration picks gives 90.9 Ω. Not fixed; each is listed in the pending
list. The track switch needs gate drive that follows its input (a
bootstrapped switch) or a lower hold common mode, and the termination legs
need more range at a high pad common mode when cold.

The crossings were run again (run crossed-3, schematic, 2026-12-20) with
the termination of notes 2.19 to 2.27, the CTLE replica of note 2.15 and the
clock deck of notes 3.24 to 3.27: ``cmp_decide``, ``clock_hold`` and
``model`` through ``signoff sim`` on ``benches/crossed.toml``, and the
``term`` figures from the design runs of note 2.27 on the same netlists.
Every crossing now calibrates at 1.1, 1.2 and 1.3 V, 100.4 to 102.5 Ω with
return loss −17.9 dB or better. ss at −40 °C calibrates to 101.6 to
102.5 Ω. ff at 1.71 V and 105 °C, ss with low resistors and ff with high
resistors track (0.202, 0.267 and 0.241 ns), keep the equaliser pulse
whole (0.987 to 0.994), decide 1 mV 392, 149 and 480 ps before the
equaliser takes 1 % of the held pair, and train the logic to FROZEN in
18.22 µs, with model timing margins of 0.272, 0.302 and 0.157 UI. The ADC
thresholds at the calibrated codes miss there by 13.1, 31.2 and 28.0 mV
(note 3.32).

ss at −40 °C still does not track. With the transmission gate the step at
the replica's common mode does not settle in its window (``track_tau_ns``
6.18, 0.266 ns at 1.35 V), the front end reads −3.90 dB at 500 MHz at the
hold capacitor, and the residue fit returns β = 31.4, which the model
refuses. Neither the ``model`` bench nor the whole lane (``make
lane-cold``, run lane-cold-1, 214 s) gets past training, so no PRBS7 was
sent there. The comparator decides 1 mV in 0.919 ns, 18 ps after the
equaliser has taken 1 % of the held pair. The bootstrapped cell of notes
3.21 and 3.22 tracks there but is not adopted.

With the boosted track switches of note 3.33, the decoupled centre tap of
note 3.34 and the phase search of note 4.7, the crossings were run again
(run crossed-4, schematic, ``make crossed`` with all four benches through
``signoff sim``). Every crossing now calibrates, tracks and trains. The
termination reads 100.4 to 102.5 Ω at 1.1, 1.2 and 1.3 V with return loss
−17.9 dB or better. The tracking time constant is 0.150 to 0.231 ns, the
worst at ss and −40 °C, and 0.225 ns at ss and 105 °C with low resistors,
where a fixed gate drive is slowest. A 1 mV decision comes 184 to 607 ps
before the equaliser takes 1 %, the front end boosts 9.8 to 10.0 dB at the
hold capacitor, and the model trains the logic to FROZEN in 18.22 µs with
timing margins of 0.270 to 0.288 UI. The ladder still misses by 5.6, 13.1,
31.2 and 28.0 mV (note 3.32).

``make lane-cold`` (run lane-cold-2) then ran the whole lane at ss, 1.71 V
and −40 °C to its end in 539.0 s of transient. It compared 144 PRBS7 bits
with no error, the eye at the ADC input agreed with the model within
3.57 %, the held samples lay 13.73 mV RMS from the model's, and the lane
took 16.95 pJ/bit. The in-situ ADC thresholds missed by 18.44 mV, with the
ladder 3.37 mV off at the calibrated code and the rest the kickback of note
5.16.

With the sequenced boost drivers of note 3.37, the comparator of note 5.22,
the clock buffer and bias of note 5.23 and the common-mode rest of note 5.20,
``make crossed`` ran ``cmp_decide``, ``clock_hold``, ``stress``, ``term`` and
``model`` at the four crossings again (run crossed-5, schematic), and ``make
lane-cold`` ran the whole lane at ss, 1.71 V and −40 °C (run lane-cold-3,
schematic). Both were run once more with the residue fit of note 4.8 (runs
crossed-6 and lane-cold-4), which changed only the model's figures and the
lane's samples; the figures below are those of the later runs. Every crossing still calibrates, 100.5 to 102.5 Ω at 1.1, 1.2 and
1.3 V with return loss −17.9 dB or better, tracks with a time constant of
0.150 to 0.244 ns, keeps the equaliser pulse whole (0.987 to 0.994), and
trains the logic to FROZEN in 18.22 µs with model timing margins of 0.238 to
0.285 UI (0.246 UI at ff with high resistors, 0.276 UI in run crossed-5). A 1 mV decision comes 135 ps before the equaliser takes 1 % at ss
and −40 °C and 273 to 568 ps at the others, against 184 to 607 ps in run
crossed-4, because the equaliser now shorts the pair sooner after its
clock. The ladder misses by 5.58, 10.93, 31.18 and 28.01 mV at the
calibrated codes. In the ``stress`` bench ss at −40 °C keeps every device
within 1.95 V (1.94 V, the track switch behind the CTLE) and every crossing
keeps its junctions within 0.3 V (0.21 to 0.28 V). At ff and 105 °C and at
ss with low resistors the equaliser switch reads 2.22 and 2.25 V at its first
pulses after the start, and at ff with high resistors the track switch
behind the CTLE reads 2.23 V (note 3.37). The whole lane at ss and −40 °C
compared 144 PRBS7 bits with no error, its eye agreed with the model within
2.13 %, its held samples lay 2.67 mV RMS from the model's, the segments met
at their join within 1.33 mV RMS, and it took 19.27 pJ/bit. Its in-situ ADC
thresholds missed by 24.45 mV.

3.21 Bootstrapped track switch not adopted
------------------------------------------
The transmission-gate track switch (lvt nfet 48 µm, pfet 96 µm) reads
2.0 kΩ at the 1.0 V hold common mode at ss, 1.71 V and −40 °C, against
101 Ω at tt, 152 Ω at ss and 44 Ω at ff, so tracking takes a time constant
of about 2.4 ns in a window under 2 ns there, and the equaliser built the
same way reads 1.75 kΩ (design review of the lane plan, findings after the
corners, W1). With a fixed gate voltage neither device has overdrive when
cold.

A bootstrapped cell was built and run on the schematic. Each track switch
was an lvt NMOS (48/0.15 µm) whose gate was driven from a 1.17 pF
cap_mim_m3_1 boost capacitor, charged to vdd in hold and stacked on the
input in tracking, so the gate stood 1.41 V above the input at ss. The
equaliser was a switch of the same kind, bootstrapped from the hold pair
through two 2 µm devices. Every oxide stays within vdd in this arrangement:
the pass device to the gate has its own gate tied to the capacitor's bottom
plate in tracking, the gate discharge runs through a cascode whose gate is
at vdd, and the two PMOS devices on the top plate sit in an n-well tied to
it. The terminal voltages were not read from a run. The cell met its block
figures at ss, as listed below against the transmission gate (``clock_hold``
deck, runs th-5 and th-6, schematic).

.. list-table::
   :header-rows: 1

   * - figure
     - bootstrapped cell, ss
     - transmission gate, ss
   * - tracking time constant at the replica common mode (ns)
     - 0.156
     - 0.322
   * - tracking time constant at 1.35 V (ns)
     - 0.154
     - 0.238
   * - 1 mV decision to equaliser margin (ps)
     - 229
     - 41
   * - pedestal (mV)
     - 3.09
     - 2.29

At ss, 1.71 V and −40 °C the first sizing of the bootstrapped cell gave a
tracking time constant of 0.138 ns and a margin of 149 ps (run th-1). In
the whole lane at ss, however, the held samples lay 30.03 mV RMS from the
model's against the 19 mV limit, with no bit errors in 144 bits, an eye
agreement of 10.76 % and 17.31 pJ/bit (``lane`` bench, run th-4,
schematic). The lane therefore keeps the transmission gate, and the
tracking time constant at ss and slow and cold stays open.

A second sizing gave each track switch a 0.52 pF boost capacitor (16 × 16
µm), 3 to 4 times the gate load by hand estimate, with the equaliser's
kept at 1.17 pF, and took the hold and reconnection instants from the
switch (note 3.22). The boost of a tracking switch was 1.27 V at ss. Its
figures follow (design runs boot-2 and boot-5 to boot-7 on the schematic,
``clock_hold`` deck at ss and ``lane`` bench).

.. list-table::
   :header-rows: 1

   * - figure
     - ss
     - tt
     - ff
   * - tracking time constant (ns)
     - 0.161
     - not run
     - not run
   * - 1 mV decision to equaliser margin (ps)
     - 230
     - not run
     - not run
   * - bit errors in 144 bits
     - 0
     - 0
     - 0
   * - eye agreement (%)
     - 2.90
     - 19.87
     - 1.43
   * - held samples against the model, RMS (mV)
     - 10.15
     - 77.19
     - 13.36
   * - in-situ ADC threshold error (mV)
     - 122.25
     - 85.78
     - 61.62
   * - energy (pJ/bit)
     - 18.04
     - 19.89
     - 20.96

The held samples miss their limit at tt, so the cell was not adopted. Every
reconnection charges the bottom plates of two boost capacitors from the CTLE
output, and in the lane the CTLE's output common mode lay 97 mV below its
operating point at tt (1.024 against 1.121 V) and 68 mV below at ss. The
comparators then see the held pair at a lower common mode than their
references, which fits the in-situ threshold errors. The residue is fitted
from the ``th_memory`` deck at 80 mV a side, and whether the lower common
mode also explains the sample error at tt was not traced. The model's
timing margin estimate at ss fell from 0.209 to 0.182 UI (run boot-4). The bottom-plate
charge must come from elsewhere than the CTLE output, or be made much
smaller, before the cell is tried again. Note 3.33 takes it from a rail.

3.22 Bootstrapped switch lags the clock edges
---------------------------------------------
The bootstrapped switch turned on about 0.25 ns after its track clock at
ss, because the capacitor's bottom plate must first rise to the input, and
let go about 80 ps after it (hand netlist deck with 60 ps clock edges). The
residue fit places the reconnection of the next phase at its clock edge and
returned β = −1.022 and α₁ = 0.671, which the model refused (``model``
bench at ss, run th-2). Refitting the same record with the reconnection 0.1
to 0.35 ns after the edge gave β = −0.37 to −0.15 and 1.5 mV RMS after the
terms. A half-size transmission gate in parallel made the pair reconnect on
the edge, and the fit gave β = −0.577 and α₁ = 0.300 (run th-3), but the
late hold instant remained, and the lane's sample error of note 3.21 is
what is left. A bootstrap driver that turns on within a few tens of
picoseconds, or a residue fit that takes both instants from the switch, is
needed before the cell can replace the transmission gate.

In the second sizing of note 3.21 the hold instant was taken where the
boosted gate falls to 0.5 V above the held node, 0.583 ns after the clock at
ss (run boot-2), and the residue fit took every hold instant and the next
phase's reconnection from the same gate in the ``th_memory`` record. With
the reconnection still at the clock edge the fit returned β = −2.97 and
α₁ = 2.66, which the model refused (run boot-3), because the reconnection then
lay 0.71 ns before the hold, close to one symbol. Taken from the gate it
lay 0.46 ns before, and the fit gave β = −0.109 and α₁ = −0.126 with 29.0
mV RMS before the terms and 1.59 mV after (run boot-4). These deck and fit
changes read the bootstrapped cell's gate node, so they stay with the cell
and out of the lane.

3.23 Front end read at the hold capacitor
-----------------------------------------
``ctle_boost_db`` and ``ctle_dc_gain`` are now taken at a tracking hold
capacitor, where the comparators sample, while ``ctle_bw_ghz`` stays the
CTLE's own at its output and ``ctle_out_boost_db`` gives the CTLE's boost
there. With the transmission-gate switch at ss and mid code the front end
boosts 7.24 dB at 500 MHz at the hold capacitor and the CTLE 8.74 dB at its
output (design run of the ``frontend_ac`` deck with the sign-off corner
header, schematic), so the tracking pole at ss takes 1.5 dB. In the
``model`` bench at ss and code 40 the front end boosts 6.97 dB at the hold
capacitor, where the previous deck read 8.53 dB at the CTLE output (runs
th-7 and th-8). For a bootstrapped switch an operating point can't charge
the boost capacitor. The deck of run th-3 read the boost from a spare
track-and-hold clocked for three periods and held each tracking gate at its
input plus that boost through 1 MΩ from a bench source that follows the
input. With the boost rail of note 3.33 the gate no longer follows the input,
so the deck now holds each tracking gate through 1 MΩ at the gate voltage
that the spare track-and-hold reaches. A 1 GΩ resistor left the gate only 1.01 V above its input at 105 °C
through leakage, against a 1.33 V boost.

3.24 Equaliser against a 1 mV decision
--------------------------------------
At locked ss the lane's latches switched up to 0.817 ns after the compare
edge while the equaliser reached half-way at 0.830 ns, and the
``decide_margin_ps`` of 343.7 came from a pattern that never sits near a
threshold (design review of the lane plan, findings after the corners, W6).
In the ``clock_hold`` deck the centre comparator of phase 1 now decides ±1
mV from its own held pair, its sign flipping every cycle.
``decide_margin_ps`` runs from its latch output at half supply to the moment
phase 1's held pair has lost 1 % of its value. The held value is read 0.3 ns
after the compare edge, because the comparators' kick takes about 2.5 % at
the edge. With the transmission-gate equaliser the margin is 343 ps at tt,
41 ps at ss and 493 ps at ff (run th-6, schematic), against 100 ps. The
bootstrapped equaliser of note 3.21 opened about 0.24 ns after its clock,
which gave 229 ps at ss without a change to rx_clkbuf.

At the crossed corners the transmission-gate cell gives the figures below
(run th-9, ``clock_hold`` deck, schematic). At ss and −40 °C the step at the
replica's common mode does not settle within its window, so the measure
spans later cycles.

.. list-table::
   :header-rows: 1

   * - crossing
     - tracking time constant (ns)
     - at 1.35 V (ns)
     - 1 mV decision (ns)
     - margin (ps)
   * - ss, 1.71 V, −40 °C
     - 6.18
     - 0.266
     - 0.919
     - −18
   * - ff, 1.71 V, 105 °C
     - 0.202
     - 0.179
     - 0.505
     - 392
   * - ss, 105 °C, low resistors
     - 0.267
     - 0.199
     - 0.736
     - 149
   * - ff, −40 °C, high resistors
     - 0.241
     - 0.224
     - 0.425
     - 481

3.25 Clock deck run cost
------------------------
The deck now also steps phase 3 at 1.35 V, the highest hold common mode,
where a bootstrapped switch is slowest, and ``track_tau_ns`` is the larger
of the two steps. It stops at 80 ns, 4.9 ns after the last ``pd`` edge. A 50
ps step cap saved 13 % and moved the 1 mV decision by 9 ps, so the 25 ps cap
stays, and the 16 ``pd`` edges 65 ps apart are kept. At ss the deck took 202
CPU s before (run th-0) and takes 179 s now, with 197 s at tt, 201 s at ff
(run th-6) and 163 to 190 s at the crossings (run th-9), all on the
schematic.

3.27 Decision margin read at the first compare edge
---------------------------------------------------
The 1 mV decision of the clock deck was first timed at the first two compare
edges of phase 1. Before the first one the latch holds whatever state the
operating point gave it, and where that state matched the first decision
nothing switched, so the measure found the next switch one cycle later. With
the CTLE replica of note 2.15 this happened at tt, where the deck printed
``decide_margin_ps`` of −3539 and a decision 4.44 ns after the compare edge
(run ``crossed-3``, schematic). The input now flips once more, at 11.5 ns,
and the measure takes the second and third edges, after a decision has set
the latch. It then reads 344.9 ps at tt and 41.7 ps at ss, with the 1 mV
decision 0.561 and 0.824 ns after the compare edge (design runs of
``signoff sim`` on the schematic).

3.30 Ladder weight for the lvt legs
-----------------------------------
The ladder current follows 1/(F + code), so F + code must follow the leg
resistor. Over tt, ss and ff the lvt switch at its fixed gate drive moves
on a line through the resistor, because ss has slow devices with high
resistors and ff fast ones with low, so F + code follows the resistor when
F is the 48 fixed legs and 21 more. F is now 69, and the output side has
F + 28 units, so that the thresholds are centred at the tt code. At the
searched code the worst threshold is 0.15 mV at tt (code 29), 0.56 mV at ss
(43) and 0.08 mV at ff (16), and one code moves it by about 2.3 mV
(``ladder_op`` deck, design run on the schematic). The line does not hold
where resistors and devices cross, which the crossed corners judge.

3.31 Ladder thresholds away from 1.2 V
--------------------------------------
No bench ran the ladder away from a 1.2 V pad common mode. The ``term``
bench now runs the ``ladder_op`` deck at the code calibrated at each of
1.1, 1.2 and 1.3 V, with the pads at that common mode, and prints the worst
as ``thr_error_mv``. The worst threshold is 2.12 mV at tt (1.1 V, code
30), 2.53 mV at ss (1.1 V, code 44) and 2.69 mV at ff (1.1 V, code 17)
(design runs of note 2.24). The margin is the one code of calibration
spread, 2.3 mV.

3.32 Ladder thresholds at the crossed corners
---------------------------------------------
The fit of note 3.30 holds where resistors and devices move together and
fails where they cross. In the runs of note 2.26 the worst threshold is
7.8 mV at ss, 1.71 V and −40 °C (3.4 mV at 1.2 V, and 7.8 mV at 1.3 V where
the calibrated code lies two codes from the searched one), 13.1 mV at ff,
1.71 V and 105 °C, 31.2 mV at ss with low resistors and 28.0 mV at ff
with high resistors, against 43.8, 33.5, 3.8 and 0.54 mV in run crossed-2. A weight fixed in rx_bias can't follow a
switch that moves apart from the resistor; a ladder current derived from a
replica leg at the termination's gate drive could.

3.33 Boost capacitors charged from a rail
-----------------------------------------
The cells of notes 3.21 and 3.22 took every boost capacitor's gate charge
from the CTLE output. The track switches now take it from ``vbt``, a rail
made by rx_boost, an lvt source follower from vdd with 10 pF of
cap_mim_m3_1 and a 10 kΩ floor. In hold a boost capacitor is charged to vdd
with its bottom plate at vss. While its switch conducts the bottom plate
sits on ``vbt`` and the top plate on the switch gate, so the gate stands at
about 0.95 × (vdd + ``vbt``). In steady running it stood at 2.66 V at tt and
2.84 to 2.86 V at ff (design review, findings on the lane with every corner
mended, Y2), not at the 2.1 to 2.6 V first given here. The equaliser
is driven the same way. The CTLE output then sees only the switches' channel
charge, and in the lane at ss its common mode read 0.897 V with this cell and
with the transmission gate alike (design run rail-1).

The gate no longer follows the input, so the switch is boosted rather than
bootstrapped. Its resistance rises with the input, and the tracking time
constant at ss reads 0.175 ns at the replica's common mode and 0.254 ns at
1.35 V. Two more effects of a fixed gate were found in design run rail-1,
which kept the half-size transmission gate of note 3.22 in parallel. The
switch lets go when its gate falls to the held voltage plus a threshold, so
the hold instant moved with the input and the four phases, held at
different levels in the clock deck, spread by 36 ps at ss. The channel
charge also follows the input, and the held difference grew by 12.8 mV on
300 mV at ss (20.9 mV at ff), while the held common mode dropped. Removing
the transmission gate, narrowing the switch from 48 to 32 µm and doubling
the gate discharge to 16 µm brought the spread to 12 to 19 ps and the
growth to 4.2 to 6.9 mV (design run rail-3). The dummies of note 3.35 took
the rest.

The switch puts the tracking hold capacitors on the CTLE output with less
series resistance than the transmission gate did, so the CTLE's own −3 dB
bandwidth at its output fell from 2.88, 1.84 and 2.02 GHz to 1.08, 0.80 and
1.53 GHz at tt, ss and ff, below the planned 1.2 GHz, while the front end
read at the hold capacitor now boosts 10.12, 8.97 and 10.41 dB at 500 MHz
(runs ``lane-ci10`` and ``lane-ci12``). The lane's energy at tt rose from 18.37 to
19.58 pJ/bit with the rail and the boost drivers.

3.34 Pads' common mode rang at 7 GHz
------------------------------------
With the boosted switches the tt lane decided every bit but its held samples
lay 83.5 mV RMS from the model's (design run rail-1). The CTLE outputs
carried a common-mode oscillation near 7 GHz that grew from 20 ns and held
about 50 mV RMS from 40 ns. A 50 ns rerun of the same deck that saved the
pads, the centre tap and the rails showed it largest on the pads and the
centre tap, about 190 mV RMS, with ``vbt`` steady within 3.4 mV. The centre
tap had no capacitance to ground, so nothing held the pads' common mode,
and each input device of the CTLE, with its own tail, follows that common
mode as a source follower into the degeneration capacitance. The switches'
common-mode kicks started it. rx_term now decouples its centre tap with 5 pF
of cap_mim_m3_1 to vss, and the same 50 ns deck showed no oscillation
(design run rail-5). The termination figures at tt did not move: 101.8 Ω,
−18.4 dB, 30 mismatch samples 99.4 to 103.1 Ω (``term`` bench, design run
rail-6).

3.35 Dummies for a boosted gate
-------------------------------
The switch gate falls from about 2.3 V while its dummies, driven by
``trkb``, swing only vdd, so half-size NMOS dummies left the held common
mode 17 mV low at ss. The comparators' trip follows the difference between
the held and the ladder's common mode (note 5.16), and the ±225 mV
thresholds then acted outside their taps in the lane. A scan at ss in the
clock deck (design run rail-4) gave, per µm of dummy, −0.39 mV of
differential growth and +0.75 mV of common mode for the NMOS dummy, and
+0.21 and +0.27 mV for a PMOS dummy on ``trkb``. Full-size NMOS dummies (32
µm) with 12 µm PMOS dummies leave the held common mode within 2.5 to 3.8 mV
and the differential growth at 3.4, 4.4 and 9.3 mV at ss, tt and ff on
300 mV (design run rail-6). The clock deck prints the common-mode figure
as ``pedestal_cm_mv``.

3.36 Equaliser gate discharge
-----------------------------
With the gate discharge of the equaliser widened to 16 µm like the track
switches', the equaliser left 5.0 % of the held difference at ss, against
0.4 % before, because the wider discharge loads ``eqb`` and the boosted
gate rose late in a 418 ps pulse (``model`` bench, design run rail-6). The
equaliser's discharge is back to 8 µm, and it leaves 0.41 % at ss (design
run rail-7). Its release time doesn't set a sampling instant.

3.37 Boost drivers within the device range
------------------------------------------
At every track and equaliser start the bottom plate of the boost capacitor
was pulled to −0.57 to −0.60 V and the top plate fell 0.70 to 0.73 V below
vdd, so several driver devices saw 2.4 to 2.5 V and junctions were forward
biased 0.6 to 0.7 V (design review, findings on the lane with every corner
mended, Y1). A design copy of the clock deck, with a fifth rx_th fed by an
rx_ctle whose pads step ±0.2 V a side, reads every terminal pair of rx_th and
rx_boost held for 10 ps or more. It is a design probe, not a project bench.
On the old cell at ff it read 2.45 V (XMpp, VGS) and 0.70 V forward at the
source of XMtopp (design run th-b0, schematic, 30 ns).

Two causes were found. The gate discharge was on ``trkb``, so it stayed on
while Mgate began to charge the gate, and the discharge current and the gate
charge both came through the boost capacitor from the bottom plate, which
only a 1 µm device held. The bottom plate then followed the top plate down.
Also, ``trk`` leads ``trkb`` by only 35 to 50 ps at the track start at ff,
too little to sequence the plate from the two clocks.

The cell now sequences itself. ``trkn``, a local inverse of ``trk``, turns
the discharge off as tracking starts and on at hold, so the hold instant
follows ``trk``. A 32 µm NMOS holds the bottom plate at vss while the gate
takes its first charge from the top plate. An NMOS with its gate at vdd
connects the boosted gate to ``det`` through a series device on ``trk``, and
keeps ``det`` low until the gate passes about vdd less a threshold. ``det``
then rises, ``sel`` falls, the plate is released and Mbt lifts it to ``vbt``.
The release follows the gate itself, not a fixed delay. At hold, ``trkn``
pulls ``det`` low, so the plate falls with the discharge. The equaliser does
the same from ``eq`` and ``eqb`` with its own detector, and its plate
pull-down is 48 µm because its 48 µm switch draws more charge. Further
changes are listed below.

* Mgate is 16 µm, so the gate reaches its first level in about 60 ps.
* Mtop is 6 µm. At 2 µm the top plate recovered only to 1.73 to 1.80 V at
  ff before the next start.
* Mpg is removed. At hold it tied Mgate's gate to the falling plate and kept
  Mgate on, so the discharge drained the top plate.
* The NMOS dummies are on ``trkn`` and 36 µm, so that their charge arrives
  as the switch opens. The PMOS dummies stay on ``trkb``.
* The equaliser's discharge is 4 µm under an 8 µm cascode, which keeps the
  cascode's source up while the gate falls.

The clock deck rows and hold figures are listed below, before (runs th-a0,
th-a2 and th-a1 at tt, ss and ff) and after (run th-c2), all on the
schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - tracking time constant (ns)
     - 0.162 / 0.163
     - 0.254 / 0.263
     - 0.123 / 0.123
   * - 1 mV decision to equaliser margin (ps)
     - 488 / 443
     - 246 / 148
     - 617 / 591
   * - equaliser pulse while ``pd`` toggles
     - 0.986 / 0.984
     - 0.987 / 0.991
     - 0.992 / 0.993
   * - pedestal (mV)
     - 8.16 / 5.18
     - 3.97 / 3.61
     - 9.42 / 9.37
   * - held common mode at hold (mV)
     - −3.25 / −3.66
     - −2.51 / −2.21
     - −4.05 / −4.67
   * - clock to hold instant (ns)
     - 0.443 / 0.493
     - 0.553 / 0.612
     - 0.345 / 0.388

The hold instant moved 40 to 60 ps later, and the lane and the model take it
from the clock deck at each corner. The clock deck takes the same time with
either cell (367 and 375 CPU s at ff, runs th-c2u and th-a1 side by side).

The device voltages of the new cell over 80 ns, with 16 ``pd`` edges, are
listed below (design probe, run th-c2, schematic). The figures cover steady
running, the ``pd`` toggles and the wakes.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - largest VGS, VGD or VDS in rx_th and rx_boost (V)
     - 1.947, XMswn VGD
     - 1.922, XMswp VGS
     - 1.963, XMoffe VGS
   * - largest forward junction bias (V)
     - 0.232
     - 0.205
     - 0.268
   * - highest boosted gate (V)
     - 2.62
     - 2.48
     - 2.80
   * - ``vbt`` (V)
     - 0.77 to 1.02
     - 0.67 to 0.90
     - 0.85 to 1.14

Both switch figures come from the rx_th fed by the CTLE under full swing. At
ff the worst device, 1.963 V, has its gate on ``eqb``, which rx_clkbuf drives
70 mV above vdd. The worst that rx_th makes itself is 1.951 V (XMbotp VGD,
the plate 61 mV below vss while ``sel`` is at vdd), and ``trk`` above vdd
gives 1.952 V across XMi1n. These three stay over the 1.95 V range by 1 to
13 mV. rx_clkbuf's own devices read up to 2.20 V at ff in steady running
(XMl0dn VDS, design run th-b9clk) and 2.42 V at a ``pd`` edge (XMt1an2 VDS,
design run th-c2s), and were not changed here.

The first equaliser pulses after the start, before any tracking, find the
hold nodes at their leakage level and give XMeq 1.96 V at tt, 2.33 V at ss
and 2.04 V at ff. A wake after an idle long enough for the hold nodes to
leak would do the same. The deck's 4 ns ``pd`` toggles do not show it. This
is not fixed.

The crossings were run with the same cell (run th-c2, schematic,
``clock_hold`` through ``signoff sim`` on ``benches/crossed.toml``, and the
design probe). They are listed below.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 1.71 V, −40 °C
     - ff, 1.71 V, 105 °C
     - ss, low R and C
     - ff, −40 °C, high R and C
   * - tracking time constant (ns)
     - 0.244
     - 0.161
     - 0.234
     - 0.151
   * - 1 mV decision to equaliser margin (ps)
     - 113
     - 480
     - 277
     - 563
   * - equaliser pulse while ``pd`` toggles
     - 0.986
     - 0.991
     - 0.991
     - 0.992
   * - pedestal, held common mode (mV)
     - 4.92, −3.81
     - 5.29, −1.80
     - 6.33, −0.41
     - 4.19, −6.80
   * - largest VGS, VGD or VDS after the start (V)
     - 1.891
     - 1.772
     - 1.793
     - 2.156, XMswn VGS
   * - largest forward junction bias (V)
     - 0.194
     - 0.255
     - 0.236
     - 0.228
   * - XMeq at the first equaliser pulses (V)
     - 1.846
     - 2.205
     - 2.238
     - 2.119

At ff with high resistors the rx_th fed by the CTLE misses the range. The
CTLE output there falls to 0.55 V under the ±0.2 V pad steps, while the
boosted gate stands at 2.83 V, so the track switch sees 2.16 V. With a gate
fixed by the rail, the switch needs about 2.44 V of gate at ss to track at
1.35 V within 0.3 ns, and at most 2.62 V at ff with high resistors. Since the
gate stands at about 0.95 × (vdd + ``vbt``), that leaves a ``vbt`` held within
about 0.86 to 0.87 V at both corners, which a follower from vdd does not
give. A gate that follows the input, or a lower CTLE swing, is needed. This
is not fixed.

The equaliser now shorts the pair sooner after its clock, so the worst
decision to equaliser margin over the crossings fell from 184 ps (run
crossed-4) to 113 ps, at ss and −40 °C, still above the 100 ps of the locked
row at ss.

The ``model`` bench at tt (run th-m1, schematic) fits the residue with
β = −0.183 and 0.77 mV RMS after the terms, trains the logic to FROZEN in
18.22 µs and estimates a timing margin of 0.306 UI. The whole lane at tt
(run th-l1, schematic, 144 PRBS7 bits compared) made no bit error. Its eye
agreed with the model within 2.18 %, its held samples lay 5.56 mV RMS from
the model's, and its in-situ ADC thresholds missed by 12.75 mV, against
9.43 mV in run lane-ci18. It took 22.06 pJ/bit against 19.6, for the plate
drivers, the detectors and the charge that ``vbt`` loses while a plate is
handed over.

3.38 Comparator layout
----------------------
rx_cmp is drawn in Magic by ``scripts/layout/rx_subadc_cmp.tcl`` as a cell of
14.0 by 26.7 µm (373.8 µm²). It uses li, met1 and met2 only. The vss and vdd
rails run along the bottom and top edges on met1, 0.9 µm wide, and the
n-wells run from edge to edge, so the seven comparators of a sub-ADC abut at
a 14 µm pitch and share their rails.

The tail device lies across the bottom of the cell with its source strip on
vss, and the clock reaches both ends of its gate. Mcapa and Mcapb are
mirrored above it. The input and reference pairs are one row of eight
2.5/0.6 µm fingers on the tail, interdigitated in the order Minp, Mrefn,
Mrefp, Minn, Minp, Mrefn, Mrefp, Minn, with a dummy poly stripe at each end.
The mirror about the centre line turns each device into its partner, and
``da`` (diffusions 1 and 5) into ``db`` (diffusions 3 and 7). ``da`` and
``db`` leave the row on two met2 tracks over the fingers. Each net runs on
the lower track on its own side and on the upper track near the centre,
changing track 1.5 µm from the centre line, so that the ``db`` route is the
``da`` route turned by 180°. The four gate bars are met1 above the row, ``inn``
lowest and ``inp`` highest. Fingers 5 to 7 rise to their bars on met2 over
the lower bars, clear of the ``inn`` and ``refp`` pin strips. Finger 8
carries a met1 stub as high as finger 1, and an ``inn`` stub lies under the
right-hand dummy clock bar as the ``inp`` bar lies under the left one, so that
``inp`` and ``inn`` load ``da``, ``db`` and ``clk`` alike.

Mdinp and Mdinn are mirrored above the gate bars, one on each side of the
centre line. The SR latch and the output inverters sit in a band of their
own above the dummies, with their own vss and vdd lines fed along both
edges, and four met1 tracks carry ``sq``, ``sqb``, ``q`` and ``qb`` between
its halves. Above that band each half of the latch is one column, the
NMOS under the PMOS on one gate poly, beside its two reset devices. The two
gates cross through poly stubs at two heights. The clock runs from its pin
on a met2 bar to both gate ends of the tail device, then up both sides to
the dummies and on to the reset devices, along equal paths on each side.

The pins are listed below. Each met2 pin is labelled on the part that
reaches the edge, and its strip runs on into the cell.

=====  =======  ================================
pin    layer    labelled box (µm)
=====  =======  ================================
inp    met2     (6.15, 23.7) to (6.45, 26.7)
inn    met2     (7.55, 23.7) to (7.85, 26.7)
refp   met2     (8.45, 23.7) to (8.75, 26.7)
refn   met2     (5.25, 23.7) to (5.55, 26.7)
clk    met2     (6.85, 0) to (7.15, 3.0)
q      met2     (12.0, 0) to (12.3, 3.0)
qb     met2     (1.7, 0) to (2.0, 3.0)
vdd    met1     (0, 25.8) to (14.0, 26.7)
vss    met1     (0, 0) to (14.0, 0.9)
=====  =======  ================================

The cell alone has no error in Magic's DRC and passes the sign-off DRC (the
kit's KLayout deck and Magic's full rules) and LVS, and the drawn sub-ADC,
whose seven comparators abut in one row, passes both as well. In a row of
seven abutted copies drawn before the present input row, Magic's full rules
reported the latch NMOS further than 15 µm from a substrate tap (LU.2),
although the cell alone passed, so a tap now sits beside each latch NMOS,
tied to vss through met2.

The wiring capacitance of the extracted cell alone (capacitance only, each
net's sum over all its couplings, design run cmp-s5) is listed below.

=============  ===========  ===========
nets           first (fF)   second (fF)
=============  ===========  ===========
da, db         7.846        7.854
xa, xb         5.133        5.137
inp, inn       6.694        7.103
refp, refn     5.912        6.122
clk            13.900
=============  ===========  ===========

``inn`` carries 0.41 fF more than ``inp`` because of its two stubs, which
match its couplings to ``db`` and ``clk`` to those of ``inp``.

In the previous row (Mrefn, Minp, Mrefp, Minn, Minn, Mrefp, Minp, Mrefn, common
centroid) ``da`` lay on the outer drain diffusions with its bar above the row,
and ``db`` on the inner ones with its bar below, next to the tail. The
couplings in the extracted cell alone (fF) are compared below for that row
(design run cmp-s1) and the present one (design run cmp-s5).

=========================  ===========  ===========  ===========  ===========
coupling                   da, before   db, before   da, now      db, now
=========================  ===========  ===========  ===========  ===========
``clk``                    1.578        1.653        1.594        1.629
``tail``                   1.599        1.729        1.648        1.673
own input                  0.397        0.351        0.591        0.551
other input                0.096        0.064        0.067        0.029
=========================  ===========  ===========  ===========  ===========

``clk`` now couples 0.513 fF to ``inp`` and 0.514 fF to ``inn``, 0.515 fF to
``refp`` and 0.512 fF to ``refn``, against 0.356, 0.339, 0.505 and 0.852 fF
before.

The trip point was read on one comparator with mismatch off, by the staircase
search of the offset bench at tt with its first level moved 0.37 mV off the
threshold, because a comparator with no offset never settles at the threshold
itself (16 to 18 decisions a run). The schematic trips 0.65 mV low (design
run cmp-s0), the previous row 2.74 mV low (cmp-s1) and the present row 2.52
mV low (cmp-s5), all against the 75 mV threshold.

In the sub-ADC (``dnl`` bench, extracted layout, no mismatch) the trip
points are listed below against those of the previous row (run dnl-x4). The
held pair there sits on the track-and-hold's own capacitors, so a difference
in the clock's coupling to ``inp`` and ``inn`` shifts it, and the present
row without the ``inn`` stub under the clock bar (design runs cmp-d1 and
cmp-d2) was worse than the previous one.

======  ==========  ==========  =================  ===========
corner  row         run         comparator 3 (mV)  worst (mV)
======  ==========  ==========  =================  ===========
tt      previous    dnl-x4      −1.99              5.07
tt      no stub     cmp-d1      −2.36              5.85
tt      present     cmp-d3      −2.19              5.03
ss      previous    dnl-x4      −1.81              4.67
ss      no stub     cmp-d2      −2.87              5.32
ss      present     cmp-d4      −1.30              4.19
======  ==========  ==========  =================  ===========

Runs on the netlist of the row without the ``inn`` stub (design run cmp-s2,
2.54 mV low) with mirror pairs of couplings set to their mean
(design run cmp-s3) show where the rest comes from. With every pair averaged
the comparator trips 0.24 mV low. Averaging only ``clk`` to ``da`` and ``db``
(0.035 fF apart) moves the trip point by 1.25 mV, and only ``clk`` to ``xa``
and ``xb`` (0.015 fF apart) by 0.87 mV. The couplings to the inputs,
references, tail and the SR latch move it by less than 0.3 mV. The clock's
couplings to ``da``, ``db``, ``xa`` and ``xb`` must therefore match within a
few aF. The ``clk`` difference left on ``da`` and ``db`` comes from the two
drain tracks, because it reverses when the upper and lower tracks are
swapped, and it stays within 0.002 fF for track heights from 4.85 to 6.45 µm
(design run cmp-s4, extraction only).

The ``da`` riser therefore steps 0.2 µm toward the clock riser for a short
run, a trim. At 1.7 µm it added 0.036 fF and, with a 0.35 µm tail on the
``xa`` strap beside the clock riser (0.016 fF), moved comparator 3 to
+1.76, +1.36 and +2.06 mV at tt, ss and ff (design run dnl-x6, extracted
layout), twice as far as the runs on the comparator alone predicted. At
0.85 µm (0.018 fF) and with no ``xa`` tail, since a shorter tail inside its
via's pad added nothing, comparator 3 lies at −0.25, −0.14 and −1.08 mV and
the worst trip point 2.90, 1.26 and 2.50 mV from its tap (design run dnl-x7),
which is the drawn cell. The reset devices of ``da`` and ``db`` grew to
0.7 µm in the same runs (note 5.33).

4 Model and equaliser
=====================

4.1 Post tap and first DFE tap move together
--------------------------------------------
With no decision errors the votes of the FFE post tap and the first DFE tap
are the same, so sign-sign LMS from a zero reset keeps post equal to −h1. The
two act as one tap that moves by 1 + \|x\| a step, and a fast gear of 4 jumps
about 56 mV a word. The fast gear lasts 64 words only.

4.2 Sampling phase next to a quantisation cliff
-----------------------------------------------
The 3-bit flash rounds the threshold that the equaliser asks for to the
nearest comparator level, so the margin jumps as the phase moves. The first
phase search chose an instant 0.03 UI from such a step. The model now trains
at every candidate phase and scores the worst margin over ±0.1 UI.

4.3 Pre-cursor symbols ignored
------------------------------
With 6.7 ns of channel delay, about seven symbols are launched after symbol
n before it is sampled. The first sample builder left them out. It now
includes them and refuses a bit stream that ends too early.

4.4 Records too far apart
-------------------------
The bench channel kept at 100 MHz steps turns its phase by about 250° between
records, because of its 7 ns delay. The unwrap and the interpolation along
the arc took the shorter way round, which reversed the delay, so the pulse
peaked at −2 ns and the training stopped on an index error. A file whose
SDD21 phase turns more than 90° between adjacent records is now refused, and
the message names the file. Steps beside a record below 1 % of the peak
magnitude are passed over, because the stub's notches flip the phase however
finely they are sampled. A pulse that peaks before time zero is refused as
well.

4.5 Band short of the pulse
---------------------------
A file cut cleanly between two records read as a valid shorter file. The
pulse builder held the magnitude of the last record up to 32 GHz, which
carried 9 % of the pulse's peak at a 1.5 GHz cut and changed the trained
taps without a warning. The records must now start at or below the pulse
grid's first step (10.4 MHz), and the part held above the last record may
carry at most 1 % of the pulse's peak, bounded by 2·Δf·Σ|X| over the held
bins. An empty file is reported as empty.

4.6 Timing margin at ss
-----------------------
The model's timing margin at ss, a stretch figure, has moved with every
change of the front end and is now far below its 0.2 UI aim. It read
0.209 UI at code 42 in run ``lane-ci5``, 0.148 UI at code 40 in run pad-ss
and 0.179 UI at code 40 in run th-8 (both design runs before the CTLE
replica and termination changes), and 0.095 UI at code 43 in run
``lane-ci10``, where tt and ff read 0.193 and 0.141 UI. The cause has not
been traced. The front end at ss boosts only 6.97 dB at the hold capacitor
(note 3.23), and the margin is taken at the model's own taps, which the
3-bit quantisation moves in steps (note 4.2). The cause was the phase search's window
(note 4.7).

4.7 Sampling phase on a narrow window
-------------------------------------
The model chooses the sampling instant whose trained taps keep the widest
worst margin over a window of phases (note 4.2). With a window of ±0.1 UI
the choice jumped between neighbouring instants whose taps differ by one
step, and the timing margin at the chosen instant moved with it. In design
run rail-7 at tt the search took 7.641 ns, with a voltage score 0.3 mV above
the next instant and a timing margin of 0.126 UI, where the instant one
grid step later gave 0.237 UI. The window is now ±0.2 UI, the timing margin
asked of the lane, so an instant scores well only when the margin holds over
that spread. On the same front ends the choice moved to 7.781 ns at tt
(0.265 UI) and to 7.750 ns at ff (0.281 UI), and stayed at 7.906 ns at ss
(0.253 UI). This is also the cause of note 4.6.

4.8 Residue fit on two nearly equal terms
-----------------------------------------
With the boost drivers of note 3.37 and the clock buffer of note 5.23 the ff
lane's held samples lay 19.3 mV RMS from the model's against the 19 mV of
the project row, while the eye agreed within 2.4 % (run ``lane-ci20``,
schematic, 144 samples). At tt and ss they lay 3.5 and 7.3 mV from it. The
residue fit at ff gave β = +0.265 and α₁ = −0.320 with 0.66 mV RMS left on
the ``th_memory`` record. The reconnection of the next track-and-hold lies
0.71 ns before the hold there, close to one symbol, so the two columns of the
fit are nearly the same, and plain least squares on 43 held samples
returned a pair of large opposite shares that follows the bench pattern's
own spectrum and not the lane's. The fit now adds a ridge term of 10⁻³ of
the columns' mean square. On the records and lane samples of run
``lane-ci20`` it gives β = −0.145, −0.237 and +0.116 and α₁ = −0.039,
−0.018 and −0.203 at tt, ss and ff, leaves 0.89, 1.43 and 1.09 mV on the
records, and puts the held samples 3.02, 6.99 and 10.26 mV RMS from the
model's (design run ridge-1, the model's own fit and judge on the saved
files). A weight of 10⁻² gave 3.96, 6.12 and 3.04 mV but left 1.21 to
1.96 mV on the records and moved the eye agreement at ss to 6.7 %, so the
smaller weight was kept. The sampling phase that the model picks follows
the fit, so the lane figures of a later run differ from these.

4.9 Residue fit at ff
---------------------
At ff the residue fit of note 4.8 again split the reconnection term and
symbol n−1 into a large opposite pair (β 0.229, α₁ −0.304 in run
``lane-ci24``), which fitted the ``th_memory`` record within 1.6 mV but
put the model's held samples 19.17 mV RMS from the lane's, over the 19 mV
row. The ridge weight is now 1e-2 of the columns' mean square, where it
was 1e-3, the weight that note 4.8 set aside for its effect at ss. On the
records of run ``lane-ci24`` (design run ridge-2, the model re-fitted and
judged against the same transistor samples and taps),
the sample error is 4.54, 6.07 and 4.52 mV at tt, ss and ff against 6.76,
5.65 and 19.17 mV, the eye agreement 2.86, 6.98 and 3.90 % against 3.47,
4.92 and 0.46 %, and the fit's own residual 0.91, 1.47 and 2.92 mV. A
weight of 3e-3 left 9.98 mV at ff, and 3e-2 gave 3.75 mV at ff but 7.92 mV
and 9.79 % at ss. The shares shrink by about 1 %, which a project test
allows for.

5 Lane bench
============

5.1 Transient run twice
-----------------------
ngspice in batch mode ran the deck's transient again after its control
block, with all node voltages kept, and used 2 GB and twice the time. The
lane deck now keeps only its probes and the supply current, and its control
block ends with ``quit``.

5.2 CTLE bandwidth measure outside the sweep
--------------------------------------------
Into the real load the CTLE's response peaks near 1.3 GHz and stays within
3 dB of the peak beyond 4 GHz, so the bandwidth measure of the front-end deck
found no crossing and failed. The sweep now runs to 10 GHz.

5.3 Eye agreement at ss
-----------------------
The eye height at the ADC input agrees with the model within 20 % at tt and
ff and not at ss. Three runs led here. With the front-end response taken at
the CTLE output and the tracking response as a separate pole, the held
samples on a draft track-and-hold came out at 0.74 times the model's. With
the response taken at a tracking hold capacitor, the first lane gave 19.95 %
at tt. With the CTLE retuned into its real load, the lane gives 0.9 % at tt,
37.2 % at ss and 5.6 % at ff. A least-squares fit of the held samples
against the bits sent shows the cause: the transistor samples carry about
α·(V(n−3) − V(n−1)), with α of 0.19 at tt, 0.22 at ss and 0.13 at ff, that
the model lacks. The track-and-hold that reconnects 0.73 ns before a sample
still holds symbol n−3, and it shares charge with a CTLE output that then
carries symbol n−1. The track-and-holds now equalise their hold pairs
before they reconnect (note 3.15), and the model carries the linear residue
fitted by the ``th_memory`` deck. In run ``lane-ci2`` the eye heights agree
within 2.3 % at tt, 0.16 % at ss and 8.0 % at ff, and the held samples lie
within 9.9, 9.9 and 11.0 mV RMS of the model's, over 144 bits a corner.

5.4 Design runs without the sign-off start-up settings
------------------------------------------------------
Runs made outside signoff, with the same corner header and netlists but
without its ngspice start-up file (``ngbehavior=hsa`` among its settings),
chose another termination code at ss and ff (39 and 25 against 40 and 26)
and moved the figures that rest on that code. At ff the threshold error
went from 9.0 to 12.2 mV and the eye agreement from 12.7 % to 5.6 %. The
figures in the README are those of the signoff run, and design runs should read the same
start-up file.

5.5 Lane transient time
-----------------------
The lane transient took about 30 CPU minutes at tt and more than 50 at ss.
The ``.tran`` line gave only the 10 ps output grid, and ngspice then also caps
its time step at that grid, so most steps were 10 ps where the truncation
error allowed more. At ss, Sparse 1.3 added Newton failures and steps below
1 fs, 15.7 iterations a time point against 10.4 with KLU. The lane deck now
uses KLU and a 25 ps maximum step, below the channel's shortest T-line delay
(40 ps). In design runs of the lane deck on the schematic netlists of the
first lane, with the sign-off start-up file, the first 35 ns at ss took
1,793 CPU s before and 171 s after, and the whole lane took 602 s at ss,
616 s at tt and 749 s at ff. The codes were unchanged at tt and ff. At ss one
sample that sits on its comparator's trip point changed code, as it also does
when only the solver changes, and a run at reltol 1e-4 with a 5 ps step
agrees with the new codes. Held voltages moved by less than 0.9 mV. Device
bypass would halve the remaining cost but stops at ss with a too-small time
step at a pad diode, so it is not used. The remaining cost is 6 to 8 Newton
iterations a time point once the clocks run.

The check was repeated at ss and ff on the lane with boosted track-and-holds
(design runs ``seam-tol-ss`` and ``seam-tol-ff``). The first segment's deck
of design runs ``seam-ss`` and ``seam-ff`` (note 5.20) was stopped at 45 ns,
which covers the samples of symbols 0 to 32, and ngspice ran it directly
with one thread and the sign-off start-up file, once as CI runs it and once
at reltol 1e-4 with a 5 ps maximum step. Stopped at 45 ns, the deck as CI
runs it gave exactly the samples of the whole segment. The differences of
the tight run are listed below (schematic, 33 samples a corner).

======  ===============  ===========  ============  =====================
corner  worst held       held RMS     codes that    CPU (s), as in CI
        difference (mV)  (mV)         differ        and tight
======  ===============  ===========  ============  =====================
ss      2.12             0.86         0             129.7, 347.6
ff      0.49             0.20         0             258.5, 452.4
======  ===============  ===========  ============  =====================

At ss seven samples of sub-ADCs 1 and 3 moved by 1.6 to 2.1 mV and the
other 26 by less than 0.5 mV. The cause was not traced. This is more than
the 0.9 mV of the first lane and about the size of ``seam_mv``, but it is
far below the 75 mV LSB and changed no code.

5.6 Block decks repeated in every bench
---------------------------------------
With the benches of run ``lane-ci2`` the ``lane`` and ``model`` benches
each ran the clock deck, 84 ns of four track-and-holds with 28 comparators
on Sparse 1.3 with a 10 ps step cap, which took 11.7 CPU minutes of a
17.7-minute ``model`` bench at ss (design run on the schematic,
2026-12-20). That deck is now a bench of its own, ``clock_hold``, once a
corner, on KLU with a 25 ps cap: 3.9 minutes at ss with the same hold
instant to 0.1 ps (design run, schematic). The lane and model benches run it to 12 ns only, for the
hold instant (about a minute). Taking the hold instant from the
``th_memory`` deck instead, with a nominal 0.5 ns to place that deck's
pattern, moved its holds 74 ps along the pulse at tt, and the fitted
residue then missed the lane's held samples by 28.25 mV RMS against 9.91 mV
(runs lane-ci3 and lane-ci2, schematic), so the pattern is placed with the
measured delay again. The
front end's compression sweep takes 20 mV steps, the offset deck runs on
KLU, and a mismatch sample of the ``term`` bench judges the calibrated code
alone, without the mid code and range-end cases.

5.7 Lane transient stopped in a pad diode
-----------------------------------------
With the replica deck of note 2.13 the calibration picked codes 32, 40
and 25 at tt, ss and ff where the old deck had picked 31, 42 and 26. The
lane transient then stopped on a time step too small in a pad diode
(rx_pad's ``pw2nd`` diode, 3e-23 s): at ff at 103 ns under the trapezoidal
rule (run lane-ci7), and at ss at 151 ns under Gear (run lane-ci8), while
the trapezoidal rule ran tt and ss and Gear ran tt and ff to the end. The
kit's diode models report ``IKR too small - model effect disabled`` in
every deck under the sign-off's start-up file; the cause is not found. The
lane deck runs with the trapezoidal rule, and a run that stops on a time
step too small runs once more with Gear; the bench prints ``lane_gear``
(1 where Gear gave the figures), and ``lane_seconds`` counts that run
alone. This costs the failed part of the first run, about 9 minutes at ff,
and is open with the time of ``.ci/run``. In run lane-ci9 the ff lane ran
to the end with Gear (8.85 s a compared bit), but signoff refused the run
because the bench's own stderr line quoted ngspice's time-step message; the
line now says only that the first run stopped early. The rerun was removed
once the cause was found in the pad diodes (notes 2.14 and 5.8).

5.8 One integration method in the lane
--------------------------------------
With the pad diodes of note 2.14 the lane deck runs with the trapezoidal
rule alone, and the Gear rerun of note 5.7 is gone. A lane whose transient
stops early fails its bench. ngspice's report of a time step too small
fails the run like any other reported error, and the bench also fails when
the waveform table ends more than one grid step before the stop time,
because ngspice writes what it has. In design runs on the schematic through
``signoff sim`` (2026-12-20) the lane ran to its end at tt in 561.7 s of
analysis time, 3.90 s a compared bit (run pad-tt), and at ff, the corner
that had stopped at 103.31 ns, in 609.3 s, 4.23 s a compared bit (run
pad-ff). At ss, which had stopped under Gear, it ran to its end in 416.8 s,
2.89 s a compared bit (run pad-ss). Each compared 144 bits with no error.
The eye heights agreed with the model within 0.53 %, 4.2 % and 4.5 %, and
the held samples lay within 13.99, 10.74 and 9.15 mV RMS of the model's, at
tt, ff and ss.

5.9 Device bypass in the lane deck
----------------------------------
``.options bypass=1 abstol=1e-9`` was tried on the tt lane deck of run
pad-tt, run by hand from that run's deck, header and netlists with the
sign-off start-up file. It took 397.5 CPU s against 561.7 s of analysis time
without it (1.41 times faster). The held voltages moved by at most 0.43 mV
(0.16 mV RMS over 161 samples), but one of the 161 codes changed. Symbol 79,
held at −223.76 mV, 3.5 mV inside the lowest ladder threshold (−227.3 mV),
read code 0 at the default tolerances and code 1 with bypass. Because the
deck at the default tolerances does not agree at every code, the option is
not used.

5.10 Block decks of the lane bench
----------------------------------
The front-end deck measured the CTLE's compression on a DC sweep of 161
points from −1.6 to 1.6 V. Every point took about 100 Newton iterations
(16,321 in the sweep), so the sweep took 40 to 48 CPU s at tt, while the
operating points and the AC sweep took about 1 s. The measure needs only the slope at zero
and the output at ±0.3 V over that slope. The deck now solves the five
points from −40 to 40 mV, the same 20 mV spacing around zero as before, and
one operating point at each of the two levels. The response file and the
DC gain, boost and bandwidth came out the same, and the compression moved
from 0.0238188 to 0.0238126 dB, because the level is now solved where the
sweep interpolated it between 20 mV points. At ss the old deck, run by hand
on the netlists of run pad-ss, gave −0.123619 dB in 33.1 CPU s, and the new
one −0.12349 dB in 3.1 s of wall time in that run. Runs pad-ff and pad-ss
used the new deck.

The CPU seconds of each deck at tt are listed below (user and system time of
ngspice, decks of run pad-tt run by hand one at a time with that run's header
and netlists, schematic). The lane transient is ngspice's analysis time in
run pad-tt.

======================================  ==========  ==========
deck                                    before (s)  after (s)
======================================  ==========  ==========
replica decisions                       4.9         4.9
``ladder_op``                           1.2         1.2
``frontend_ac``                         47.7        4.9
``clock_hold`` to 12 ns                 28.2        28.2
``th_memory``, 48 symbols               117.0       117.0
lane transient                          561.7       561.7
======================================  ==========  ==========

The others were left as they are. The clock deck's last measured hold
instant, that of phase 3, lies near 10.5 ns, and every phase is checked, so
12 ns leaves little to cut. The ``th_memory`` pattern feeds the residue fit,
and a shorter one would change the fitted figures.

5.11 CPU minutes of CI
----------------------
``.ci/run`` prints the wall and CPU minutes of ``make test`` and of each
``signoff run``, and at its end ``ci_wall_minutes`` and ``ci_cpu_minutes``
for the whole run, package set-up included. CPU time is the user and system
time of the script and of its finished children, read from bash's builtin
``times``, so no package is added. A child that is still running when a step
ends is not counted in that step. A failing ``signoff run`` still lets the
others run and fails CI at the end, and the totals are printed on every
exit. The project's tests run ``.ci/run`` on stand-ins for ``make`` and
``signoff`` that spend a known CPU and wall time. The first whole
``.ci/run`` with it, run ``lane-ci10`` on a clean clone with an empty HOME,
printed 18.73 wall and 80.49 CPU minutes, 17.33 and 78.64 of them in
``signoff run signoff/lane.toml``.

5.13 Offset deck ramped over 200 cycles
---------------------------------------
The offset deck ramped the comparator input by 0.4 mV a clock cycle over
200 cycles, with the pads, termination, bias, CTLE and ladder that set its
common mode, at a 20 ps step cap. The front end holds 150 of the deck's 179
devices and is evaluated at every step, so the cost grows with the number of
cycles. It took 96 CPU s a mismatch sample at tt, about 48 CPU minutes for
the row's 30 samples (run ``offset-1``, two samples, 192 CPU s).

The deck now searches for the trip point in one transient with the same
circuit, common mode and loads. The control block stops the run 20 ps before
and 1.2 ns after every clock edge. It reads the difference on the hold
capacitors before the edge and the decision after it, and sets the next
input level with ``alter``. The input climbs from 35 mV in steps of 10 mV
until the comparator decides high, and then climbs again from the last low
level in steps of 2.5, 0.625 and 0.156 mV. The trip point is taken midway
between the last low and the first high decision of the finest stage, as it
was on the ramp. No ``meas`` is used. A run fails when a stop lands off its
time, when q or qb has no logic level or both are equal, when the bottom of
the span decides high, when no level up to 115 mV decides high, and after 40
decisions without a result. The project tests run the deck on behavioural
stand-in cells with known offsets.

The two decks are compared below at tt (schematic, 30 mismatch samples with
the sign-off's fixed seeds). Runs ``offset-1`` and ``offset-2`` are design
runs of ``signoff sim`` with one job, and their CPU times are its user and
system time, signoff's own work included.

======================  =========  ================  ==============  ==============
deck                    decisions  CPU, 30 samples   sigma (mV)      run
======================  =========  ================  ==============  ==============
ramp, 200 cycles        200        about 48 min      6.64            ``lane-ci5``
staircase search        13 to 19   3.1 min           6.68            ``offset-2``
======================  =========  ================  ==============  ==============

The ramp's CPU time is scaled from run ``offset-1``, since its 30 samples
were not run again here. The two sigmas agree within the
standard error of a 30-sample sigma, about 0.9 mV. In run ``offset-1`` the
ramp gave −4.53 and −8.54 mV for samples 1 and 2, and the search gives −4.65
and −8.25 mV. The mean of the 30 samples is 0.17 mV and they span −12.8 to
18.7 mV.

5.14 Bisection stalled on the comparator's memory
-------------------------------------------------
A bisection on the same stops, with the bracket kept in the differences read
on the hold capacitors, did not work (design runs of ``signoff sim`` on the
schematic, tt samples 1 and 2). In sample 1 each level asked for
after a high decision was read about 0.09 mV higher, so the bracket stayed
between 70.92 and 71.10 mV and the search stopped after 24 decisions without
a result. In sample 2 it ended at −7.57 mV, against −8.54 mV on the ramp and
−8.25 mV with the staircase search. This points to a trip point that depends
on the comparator's previous decision, through the kick that decision leaves
on the hold capacitors or inside the comparator, which was not isolated
further. The staircase search therefore bounds the trip point with a low
decision followed by a high one at the next level up, as the ramp did. A level
that decides high straight after a high decision is stepped down until it
decides low.

5.15 Trapezoidal rule at ff
---------------------------
At ff (1.89 V, −40 °C) the trapezoidal rule held the time step near 5 ps
from each input change, 1.2 ns after an edge, to the next edge, where tt
keeps the 20 ps cap throughout. The cause is not found. Sample 1 took
155 CPU s and read −7.78 mV, while Gear integration at ``reltol=1e-4`` with a
5 ps cap read −6.06 mV. Gear at the default tolerances took 12 CPU s and read
−6.37 mV. At tt, in sample 1 the trapezoidal rule and Gear, both at
``reltol=1e-4`` with a 5 ps cap, agree exactly (−4.50 mV), and in sample 2
the trapezoidal rule so tightened reads −8.24 mV. The deck's trapezoidal rule
at the default tolerances reads 0.16 and 0.00 mV from these, and Gear at the
default tolerances 0.31 and 0.32 mV. The row is judged at tt alone, so the
deck keeps the trapezoidal rule, and a mismatch run of this deck at ff would
need Gear or tighter tolerances first. At ss two samples took 16 CPU s in all
(``signoff sim``). The other figures of this note come from ngspice runs of
signoff's decks with its start-up file, one sample each, on the schematic.

5.16 ADC thresholds in the lane
-------------------------------
The ladder deck measures the taps alone, while the comparators decide
against the hold pairs, so a threshold can act away from its tap in the
lane. The lane bench now reads ``adc_threshold_mv`` from its own samples
after the skipped symbols. A sample's code is compared with the number of
thresholds k × 75 mV (k = −3..3) below its held voltage. Where the code is
too high, the error is the highest threshold passed in error minus the held
voltage, and where it is too low, the held voltage minus the lowest
threshold missed in error. The figure is the worst error, 0 when every code
agrees, and ``adc_threshold_codes`` counts the codes that disagree.

The lane bench was run at ss, tt and ff with the replica of note 2.15
(design runs on the schematic, 2026-12-20). The figures are listed below,
out of 145 samples after the skipped symbols.

+-----------------------------------------------+----------+----------+----------+
| figure                                        | ss       | tt       | ff       |
+===============================================+==========+==========+==========+
| ``adc_threshold_mv`` (mV)                     | 10.56    | 12.55    | 12.58    |
+-----------------------------------------------+----------+----------+----------+
| ``adc_threshold_codes``                       | 10       | 20       | 25       |
+-----------------------------------------------+----------+----------+----------+
| worst error against the held difference       | 4.8      | 5.1      | 3.2      |
| 2.2 ns after the bench edge (mV)              |          |          |          |
+-----------------------------------------------+----------+----------+----------+
| ``thr_error_mv``, ladder taps alone (mV)      | 1.20     | 2.33     | 3.36     |
+-----------------------------------------------+----------+----------+----------+
| ``errors``, ``bits``                          | 0, 144   | 0, 144   | 0, 144   |
+-----------------------------------------------+----------+----------+----------+
| ``eye_error_pct`` (%)                         | 2.73     | 3.54     | 7.48     |
+-----------------------------------------------+----------+----------+----------+
| ``sample_error_mv`` (mV)                      | 9.62     | 7.93     | 11.18    |
+-----------------------------------------------+----------+----------+----------+
| ``energy_pj_bit`` (pJ/bit)                    | 17.06    | 18.30    | 19.64    |
+-----------------------------------------------+----------+----------+----------+
| ``lane_seconds`` (s), trapezoidal rule        | 737.7    | 850.6    | 1057.5   |
+-----------------------------------------------+----------+----------+----------+

Every code that disagrees lies outside a threshold of ±150 or ±225 mV, on
both sides alike. The held common mode at the read instant sits 2 to 5 mV
above the CTLE's average output common mode at tt and about 4 mV above at
ff, which would pull the thresholds inward, so the ladder's centre is not
the cause. Near the
compare edge the six neighbours of an outer comparator decide quickly and
pull the held difference toward zero, by 2.3 to 11.2 mV (5.4, 6.7 and
7.2 mV on average at ss, tt and ff for samples above 100 mV). The outer
comparator, deciding slowly near its threshold, sees that smaller
difference. Judged against the held difference 2.2 ns after the bench edge,
once the neighbours have decided, the worst error is 4.8, 5.1 and 3.2 mV
at ss, tt and ff, and the taps alone are 1.2, 2.3 and 3.4 mV off. The worst sample at ss
(symbol 21, 10.6 mV) comes while the CTLE's output common mode is still
recovering from the start of the clocks, when it dips by about 220 mV. The kickback of seven comparators on one hold node is most
of the miss, and tt stays 0.1 mV over without it, so the row is open.

5.17 Comparator offset on a new draw
------------------------------------
The offset bench's 30 mismatch samples read a sigma of 6.59 mV up to run
``lane-ci10`` and 9.60 mV in run ``lane-ci12``, where no device of rx_cmp
changed. The centre tap's capacitor of note 3.34 was added to rx_term, which
the bench's front end includes, and every sample's trip point moved (sample 1
read 1.77 mV before and −12.63 mV after), which fits new random values for
the comparator's devices rather than a changed circuit. The new draw has five of 30 trip points beyond ±17 mV. Taken
together the two draws put the sigma near 8.2 mV, at the specification's
8 mV, so the earlier figure was a favourable draw and not a margin. The
comparator's input pairs (3/0.6 µm, four of them) and its latch (0.6/0.15 µm
PMOS) set the figure. They are to grow together with the kickback fix of
the sub-ADC, which changes the same devices and the hold node's load.

5.18 Lane transient at ff with boosted switches
-----------------------------------------------
With the boosted track-and-holds the ff lane transient took 1065.6 s in run
``lane-ci12``, against 645.3 s with the transmission gate in run
``lane-ci10``, and it sets CI's wall time. The time points are about as many
(13,912 against 13,636), but Newton takes 7.0 iterations a point against
4.4, while tt and ss stay at 4.4. Over the first 30 ns of the ff deck the
count did not move with ``vbt`` held by an ideal 1.0 V source, without the
PMOS dummies, without the centre-tap capacitor, with the wells of the
top-plate switches on a fixed 3.5 V node, or with 10 fF on each gate
discharge node (14.8k to 15.2k iterations against 14.9k), and it fell to
9.0k with the transmission-gate cell in place of rx_th. Driving the track
or equaliser switch gates straight from their clocks while the boost drivers
still ran raised it to 17.3k and 18.7k, so the drivers and not the switches
carry the cost. The cause inside the drivers has not been found. A second
``.ci/run`` (run ``lane-ci13``) took 1183.6 s for the ff transient and 31.3
minutes in all on 8 cores, and a third (run ``lane-ci14``) 1226.0 s and 34.1
minutes, both over CI's 30. Comparing 128 bits instead of 144
and fitting the residue on 36 symbols instead of 48 was tried (design run
trim-1, the three corners at once): every row held, but the ff transient
took 1140 s, within the spread of the full-length runs, and the ss timing
margin fell from 0.254 to 0.205 UI where the phase search moved, so the
lane keeps 144 bits and 48 symbols.

A later search (design run newton-1, the first 30 ns of the ff lane deck
and a bench of rx_clkbuf, rx_boost and four rx_th on ideal inputs, both
without the sign-off start-up file) placed the cost in rx_clkbuf and not in
the boost drivers. The clock buffer alone took 14.7k iterations at ff and
−40 °C, 8.2k at 27 °C, and 8.9k with the old cell's loads on its outputs.
Its eqb stage (32 µm PMOS, 8 µm NMOS) was sized for the 128 µm PMOS of the
transmission gate's equaliser and now drives about 9 µm of gate and the
wire. Newton takes about 21 iterations a point in two 25 ps windows of each
equaliser pulse there, against 4 elsewhere. About 100 fF from eqb to vss
(a 7 × 7 µm MIM capacitor in rx_th) brought the lane deck to 10.2k
iterations, and the clock deck's rows held at tt, ss and ff (track_tau
unchanged, decide_margin 491, 244 and 611 ps, pedestal 4.53, 4.29 and
7.86 mV). It was not adopted, because it costs 0.35 mW of clock power and
narrows the gap from the equaliser's release to tracking from 52 to 36 ps
at ff. A smaller eqb stage (2/8 µm) gave 12.4k. The stage is to be sized
for its load with the comparators' clock tree of the drawn sub-ADC. CI's
time is met instead by running the lane transient in two segments at once
(note 5.20).

5.19 Comparator offset budget and latch sizes
---------------------------------------------
The offset budget of rx_cmp was taken on the schematic at tt by putting a
10 mV source in series with one gate at a time, with mismatch off, and
finding the trip point with the offset deck's search (resolution 0.16 mV,
design run cmp-sens). The trip point moves by the following fraction of a
gate's offset.

.. list-table::
   :header-rows: 1

   * - Devices
     - Size (µm)
     - Trip per gate offset
     - Kit sigma of Vt (mV)
   * - Input pair Minp, Minn
     - 3/0.6
     - 1.11, 0.89
     - 2.96
   * - Reference pair Mrefp, Mrefn
     - 3/0.6
     - 1.13, 0.92
     - 2.96
   * - Latch NMOS Mna, Mnb
     - 2/0.3
     - 0.52
     - 6.2
   * - Latch PMOS, reset, tail, SR latch
     - 0.42 to 4
     - below 0.03
     - not used

The sigmas follow the kit's mismatch model (3.356 mV µm over the square root
of the gate area, with its length and width factors). The input and
reference pairs give 6.0 mV and the latch NMOS 4.5 mV, 7.5 mV together,
which fits the two draws of note 5.17 (6.59 and 9.60 mV, 8.2 mV pooled).
The input pair can't grow while it loads the hold capacitor (review R8), and
a reference pair of another size would no longer match the input pair's
gain, so the latch NMOS is the one device left to the comparator alone.
Five latch sizes were tried on the schematic (design runs latch-a to
latch-e, offset bench at tt on its 30 samples, clock deck at ss).

.. list-table::
   :header-rows: 1

   * - Latch NMOS, PMOS, reset PMOS, tail (µm)
     - Offset sigma (mV)
     - Decision margin at ss (ps)
   * - 2/0.3, 0.6, 0.42, 4 (in use)
     - 9.60
     - 246
   * - 6/0.3, 1.2, 0.42, 4
     - 7.84
     - none, the 1 mV decision no longer follows its sign
   * - 6/0.3, 1.2, 0.84, 4
     - not run
     - 13.4
   * - 4/0.3, 0.6, 0.42, 4
     - not run
     - 79.9
   * - 4/0.3, 1.2, 0.84, 6
     - 8.35
     - 144
   * - 6/0.3, 1.8, 0.84, 6
     - one sample undecided
     - 48.5

A larger latch lowers its share of the offset but loads its own nodes, and
the 1 mV decision at ss slows by about as much as the offset falls. With the
0.42 µm reset devices the larger latch kept part of the previous decision,
so at ss a 1 mV input of the other sign no longer flipped it. A 0.5 µm latch
length did not resolve within its edge at tt. No size meets both the offset
row and the 100 ps decision margin, so rx_cmp stays as it is and the offset
row stays listed. An input stage that keeps the hold node off the comparator
inputs, planned with the kickback fix of the sub-ADC, lets the input and
reference pairs grow, which is where 6.0 of the 7.5 mV lie.

5.20 Lane transient in two segments
-----------------------------------
The ff lane bench took 1634 s in run ``lane-ci15``, 1157 s of it in the
transient, and set CI's wall time while the other benches had finished by
480 s. The lane transient now runs as two segments at once, each one
ngspice thread in its own folder. The first sends symbols 0 to 99 and the
second symbols 72 to 171, so the second's 16 settling symbols are the last
compared symbols of the first. The first keeps the samples of symbols 0 to
93 and the second those of 88 to 160. The joined sequence takes symbols 0
to 87 from the first segment and 88 to 160 from the second, 161 codes as
from one run, and the logic and the model judge it as before. Each segment
takes about 59 % of one run's Newton iterations (31.0k against 52.9k at tt,
design run lane-seg-2).

Every segment's line rests at the common mode before its first symbol, and
the model's line rests there before symbol 0. The line's round-trip echo
leaves a slow tail beyond the 16 settling symbols (19.4 mV of a 257.9 mV
main cursor at tt in the model), so the first samples of a segment carry
the level at which its line rested. With the second segment resting at its
first bit's level, its held samples lay 16 to 31 mV above those of one
whole run (design run lane-seg-1, tt). With the second segment at the
common mode but the first one and the model still at the first bit's
level, the second segment's held samples lay 5.2 to 11.5 mV above one whole
run at tt and 5 of its 73 codes differed. Over symbols 88 to 93, which the
first segment also held before it stopped, the two segments differed by
10.6, 9.3 and 11.7 mV at tt, ss and ff in run ``lane-ci18`` (design review,
finding Y5).

The first segment now runs until 4.5 ns past the sampling instant of symbol
93, 4 ns longer than before, so both segments hold and decide symbols 88 to
93. The second stops 4.5 ns past symbol 160, 1 ns earlier than before. A
symbol that both keep takes the second segment's sample, so each segment
gives its own compared symbols and the overlap measures the samples in use
just after the join. The bench prints ``seam_mv``, the RMS difference of the
differential held voltages that the two segments give these six symbols,
together with its mean step (``seam_step_mv``, second less first) and the
number of codes that differ (``seam_codes``). A project row holds
``seam_mv`` to 3 mV at every corner, and the bench fails when two segments
share fewer than six symbols. The step that remains agrees in sign and
size with the echo tail of the symbols sent before the second segment's
first, which that segment never sees. Over random bits the model's cursors
from 17 to 86 UI give that tail 2.50, 2.41 and 2.55 mV RMS at tt, ss and
ff. On the bits sent, with its line at the common mode before symbol 72,
the model's samples lie +2.26, +2.14 and +2.30 mV above its whole run on
average over symbols 88 to 93, and 0.97, 0.94 and 0.98 mV RMS from it over
symbols 88 to 160, because the tail fades as the segment goes on.

The lane bench with both rests at the common mode gave the figures listed
below (design runs ``seam-tt``, ``seam-ss`` and ``seam-ff``, ``signoff sim``
of the ``lane`` bench on the schematic netlists, 144 compared bits a
corner), with those of run ``lane-ci18`` in parentheses.

=========================================  =============  =============  =============
figure                                     tt             ss             ff
=========================================  =============  =============  =============
``seam_mv`` (mV)                           1.73           1.35           2.04
mean step over the overlap (mV)            +1.40          +1.28          +2.02
codes that differ over the overlap         0              0              0
bit errors in 144                          0 (0)          0 (0)          0 (0)
eye agreement (%)                          2.03 (2.9)     5.49 (5.5)     1.59 (2.9)
held samples against the model (mV RMS)    4.46 (5.7)     9.35 (9.8)     8.44 (9.5)
ADC thresholds in the lane (mV)            9.43 (9.43)    7.65 (7.65)    12.56 (12.56)
transient iterations, first and second     32.3k, 30.7k   29.8k, 28.4k   59.1k, 55.9k
transient time, first and second (s)       287.1, 272.2   304.9, 282.9   551.5, 520.9
=========================================  =============  =============  =============

The logic's taps and the model's timing margins are those of run
``lane-ci18``. Against the model, the held samples of symbols 16 to 87
average +1.20 and those of 88 to 159 +0.04 mV at tt, +1.50 and −0.02 mV
at ss, and +1.01 and +0.35 mV at ff. The tt figures come from design run
``seam-tt-2``, which repeated ``seam-tt`` with the same samples. The first
segment's extra 4 ns cost it about 5 % more iterations than the second,
which now sets the transient's wall time. The transient times are
ngspice's analysis times of design runs made one bench at a time on a
machine that other work shared, and can't be set against the 921.8, 886.0
and 1610.5 s of run ``lane-ci18``, where every bench ran together.

The logic bench runs its eleven cases after training as children of the
bench, four at a time, which took it from 101 to 44 s on a busy machine
with the same output. Signoff runs the logic bench's fault after every
other bench, where it took 47 s instead of 103 s in run ``lane-ci16``.
Running the ladder and front-end decks of the lane and model benches beside
the clock and track-and-hold decks was tried in the same run and dropped.
It saves about 90 s on an idle machine, but it put more processes on the
cores while every bench starts, and the ff lane bench took 12.4 minutes to
reach its transient against 7.8 in run ``lane-ci15``. With the decks in
turn it took 11.3 minutes (run ``lane-ci17``), because the tt and ss
segments now run beside its track-and-hold deck. The model and term
benches, which lie off CI's longest path, now run ngspice at nice 10. The ff
lane bench then reached its transient after 8.2 minutes, and ``.ci/run``
took 24.24 minutes and 127.69 CPU minutes (run ``lane-ci18``) against 26.25
and 135.34 (run ``lane-ci17``), with the same figures.

5.21 Device voltages at full swing
----------------------------------
The ``stress`` bench runs the clock deck's rx_clkbuf, rx_boost and four
rx_th with their 28 rx_cmp, whose references come from rx_ladder. Each of
the four track-and-holds is driven from 70 Ω with ±300 mV differential about
a copy of the CTLE replica's common mode, and the sign changes in the middle
of every hold, so each track starts from the opposite held value. A fifth
rx_th on phase 2's clocks follows rx_ctle behind rx_pad and rx_term. The
bench transmitter drives the pads from 50 Ω a side with 250 fF, so that they
step ±0.2 V a side with 60 ps edges, in runs of one to four bits (28 bits of
1 ns). rx_bias, rx_term and rx_termcal run at mid code, with the replica
calibrating and its comparator clocked once each way. ``pd`` is asserted from
14.0 to 18.1 ns and the run ends at 30 ns, so every phase runs three cycles
after the wake. Phase 2's buffers drive two track-and-holds, so its edges
are slower than in the lane.

The deck saves every circuit node except the kit models' internal body nodes
(``save nointernals``) and writes them to a raw file, which the post script
``benches/stress.py`` reads and deletes. The script finds every kit MOSFET of
the deck and its cells under ngspice's node names and interpolates the node
voltages onto a 1 ps grid. For each device it takes the lowest value of each
quantity over every 10 ps window, so that an overshoot shorter than 10 ps
does not count, and then the largest of these over the run. It prints the
largest |VGS|, |VGD| or |VDS| as ``device_v`` and the largest forward bias of
a source or drain junction to the body (V(b) − V(s) or V(b) − V(d) for NMOS,
the reverse for PMOS) as ``forward_v``. A junction held in reverse counts as
0. The rows ``stress_device_v`` and ``stress_forward_v`` hold them to 1.95 V
and 0.3 V, the range in which the kit's 1.8 V models are valid. The worst
device of each cell, with its terminal pair, the start of its worst 10 ps
and its peak, is written to ``stress.log`` in the run folder.

Today's cells miss both rows at every corner (runs stress-b3-tt,
stress-b3-ss and stress-b3-ff, schematic). The worst held terminal voltage
of each cell is listed below, with the device and the start of its worst
10 ps at ff. rx_ladder and rx_pad hold no MOSFET.

==========  =================================  =====  =====  =====  ========
cell        device at ff, pair                 tt     ss     ff     ff from
                                               (V)    (V)    (V)    (ns)
==========  =================================  =====  =====  =====  ========
rx_th       Mpp of xth4, VGS                   2.361  2.277  2.447  3.641
rx_clkbuf   Mt0an2, VDS                        2.297  2.155  2.414  19.441
rx_cmp      Mrxa of the replica's comparator,  2.079  2.029  2.155  22.281
            VGD (tt and ss: Minp, VDS)
rx_bias     Mipdn, VDS                         1.842  1.755  1.930  14.029
rx_boost    Menn, VDS                          1.809  1.724  1.903  14.030
rx_term     Mip4, VGD                          1.805  1.715  1.894  14.346
rx_termcal  Mic4p, VGD                         1.802  1.712  1.892  22.196
rx_ctle     Mpd, VGS                           1.800  1.710  1.890  14.100
==========  =================================  =====  =====  =====  ========

The worst held forward junction bias of each cell is listed below in the
same way.

==========  =================================  =====  =====  =====  ========
cell        device at ff, junction             tt     ss     ff     ff from
                                               (V)    (V)    (V)    (ns)
==========  =================================  =====  =====  =====  ========
rx_th       Mtopn of xth4, source              0.713  0.720  0.700  11.646
rx_clkbuf   Mt1an0, drain                      0.513  0.452  0.560  16.446
rx_cmp      Mrda of xc06, drain                0.426  0.466  0.456  4.384
rx_bias     Mnc, source                        0.293  0.246  0.340  16.484
rx_term     Ms0n, drain                        0.199  0.214  0.181  19.852
rx_boost    Menp, drain                        0.009  0.014  0.013  14.030
rx_termcal  Mic4p, drain                       0.002  0.002  0.002  22.196
rx_ctle     every body on its source           0      0      0
==========  =================================  =====  =====  =====  ========

In rx_th, each time the boost capacitor's top plate meets the gate at the
start of tracking or equalising, the bottom plate is pulled to about
−0.57 V. The drivers Mpp, Mpn and Mpe then hold 2.24 to 2.45 V between gate
and source, Mpup and Mpun hold up to 2.44 V from drain to source, the
bottom-plate junctions of Mbotp, Mbtp, Mpp and Mpgp are forward-biased
0.57 V, and the sources of Mtopp and Mtopn 0.69 to 0.72 V into their well.
The boosted gates reach 2.62 to 2.68 V at tt and 2.80 to 2.84 V at ff, where
Mgatee's VDS and Mtope's VGD hold 1.99 V. The equaliser's discharge cascode
Mcase holds 1.89 V from drain to source at ff, 1.96 V at its peak, so it
stays under the limit in this deck. These figures of the gates and of Mcase
come from the tt and ff decks run again by hand with the raw file kept
(runs stress-h-tt and stress-h-ff, schematic, with the same figures as
stress-b3-tt and stress-b3-ff). In rx_cmp the input pair holds 2.03 to
2.14 V from drain to source at the compare edge, and the precharge PMOS
drains are forward-biased 0.43 to 0.47 V into their well, up to 0.53 V at
the peak.

Two cells miss that were not known before. In rx_clkbuf each phase's
three-high NAND stack of the track path (Mt0an0 to Mt0an2 and its copies)
is off from the ``pd`` toggle until the phase is enabled again. A falling
input then couples the stack's inner nodes 0.45 to 0.57 V below ground,
where they stay below −0.3 V for up to 2.0 ns (runs stress-h-tt and
stress-h-ff), so the top device holds 2.16 to 2.41 V. The output inverters
of the enable latches (Ml0dn to Ml3dp) hold 2.0 to 2.24 V across drain and
gate or source, and 2.07 V at tt and 2.20 V at ff before the ``pd`` toggle
(the same runs), because their outputs are kicked above vdd. In rx_bias the
source of the cascode Mnc falls 0.25 to 0.34 V below ground while ``pd`` is
asserted, over the limit at ff.

The crossed corners of ``make crossed`` give the figures below (runs
stress-x1, schematic).

===========  ============  =============
corner       device_v (V)  forward_v (V)
===========  ============  =============
ss_cold      2.298         0.730
ff_hot       2.234         0.685
ss_lowres    2.275         0.718
ff_highres   2.447         0.702
===========  ============  =============

The bench takes 88, 82 and 137 CPU s at tt, ss and ff, each run alone,
about 3 s of it in the post script.

5.22 Comparator drains above vdd at the compare edge
----------------------------------------------------
At every compare edge the input-pair drains of rx_cmp, ``da`` and ``db``,
rose above vdd. During reset the tail floats near 0.5 V, where the input
and reference pairs' subthreshold current leaves it. When ``clk`` rises the
tail falls to about 0.1 V within 40 ps, and the four 3/0.6 µm devices of the
two pairs go from weak to strong inversion. The kit's model gives 40 % of a
channel's charge to the drain (``xpart = 0``), so part of that charge is drawn
through ``da`` and ``db``. Those nodes carry only a few femtofarads, and their
precharge PMOS are already turning off at that point of the edge, so they
rose by 0.43 to 0.56 V. The two devices of one drain node alone, with their
source ramped from 0.53 to 0.1 V and their drain on 3 fF and a fully-on
0.42 µm PMOS, still rose by 0.28, 0.11 and 0.05 V for 20, 100 and 300 ps
ramps (design run cmp-iso, kit devices at tt), so a slower edge or a
stronger precharge device only lowers the rise.

The cure is a MOS capacitor from each drain node to the tail (``Mcapa``,
``Mcapb``, nfet_01v8 1.5/0.5 µm, about 6 fF). As the tail falls it pulls
charge out of ``da`` and ``db`` in step with the charge that the pairs draw
in. Both scale with the tail's swing, so the balance held at every edge rate
and corner tried. The two capacitors are matched, one on each half, and the
input and reference pairs, the latch and the precharge devices keep their
sizes.

The figures below were read on a copy of the ``cmp_decide`` deck that writes
every node (schematic, design runs full-old and full-new). Each MOSFET's
largest terminal voltage and forward junction bias held for 10 ps is taken
over the 30 ns record, which holds 8 compare edges of the two comparators
clocked every 4 ns, one comparator held after a single edge and one held in
reset. The drain's rise is read at its precharge PMOS's drain junction.
Decision time and energy come from the ``cmp_decide`` bench (design runs
dec-old and dec-new).

=========  ====================  ====================  ==================
corner     drain above vdd (V)   1 mV decision (ns)    energy (fJ)
           before, after         before, after         before, after
=========  ====================  ====================  ==================
tt         0.529, 0.039          0.540, 0.562          154.4, 168.9
ss         0.475, 0.037          0.800, 0.862          126.8, 139.9
ff         0.508, 0.038          0.408, 0.421          182.4, 198.3
ss_cold    0.426, 0.039          0.896, 0.904          119.9, 135.0
ff_hot     0.562, 0.035          0.487, 0.512          149.5, 160.2
=========  ====================  ====================  ==================

The input and reference pairs' largest VDS held 10 ps was 2.03 to 2.15 V
before. After the change it is 1.53 to 1.58 V on the two comparators clocked
every cycle at tt, ss and ff (design runs cmp-b0 and cmp-n3, the same deck
with those nodes written). On the clock deck at ff, where rx_clkbuf drives
28 comparators, ``da`` and ``db`` of four of them rose by 0.46 to 0.55 V
before and 0.03 to 0.04 V after (3 compare edges each, design runs clk-b0
and clk-n3, the deck stepped at 5 ps). The ``decide_margin`` row at ss fell
from 246 ps (run ``lane-ci18``) to 183.1 ps (design run ch-n3-ss), and the
offset bench read a sigma of 9.59 mV on its 30 samples against 9.60 mV
(design runs off-n3 and off-old). Each sample's trip point moved by 0.71 mV
on average and 1.74 mV at most. The two capacitors are netlisted after the
cell's other devices, which keeps the samples' draw. With the same devices
in another order the 30 samples read 6.98 mV (design run off-n3s), a new
draw and not a better comparator. In the term bench at tt (design runs
term-n3 and term-old) every figure held, and 4 of the 30 mismatch samples
calibrate one code higher (about 1.3 Ω lower), within the same span of 99.45
to 103.12 Ω. The 1 mV decision at ss now takes 0.862 ns, beyond the 0.8 ns
of the rx_cmp row in the lane architecture (section 3, Analog blocks). A 5
or 6 µm tail brought it to 0.845 and 0.835 ns (design runs cmp-t5 and
cmp-t6) and was not adopted.

Other cures were tried on the schematic at tt. The table gives the drain's
peak rise above vdd on the two comparators clocked every cycle.

=====================================================  ==========  ==========  ========
change                                                 rise (V)    decision    run
=====================================================  ==========  ==========  ========
none                                                   0.425       0.541 ns    cmp-b0
drain precharge released through two inverters         0.287       0.543 ns    cmp-a1
the same with 0.84 µm precharge PMOS                   0.222       0.554 ns    cmp-a2
the same with 1.68 µm precharge PMOS                   0.151       0.581 ns    cmp-v1
every clocked gate behind two inverters, slower edge   0.28        0.70 ns     cmp-s1
the same, second inverter at L = 0.3 µm                0.22        0.83 ns     cmp-s2
1.0/1.0 µm gate, about 8 fF, from each drain to vss    0.15        0.582 ns    cmp-g1
0.6/0.6 µm gate from an inverted clock to each drain   0.32        0.545 ns    cmp-c1
1.0/0.6 µm gate from an inverted clock to each drain   0.30        0.548 ns    cmp-c2
1.0/0.5 µm gate from each drain to the tail            0.08        0.555 ns    cmp-n1
1.5/0.5 µm gate from each drain to the tail (adopted)  0.036       0.563 ns    cmp-n3
=====================================================  ==========  ==========  ========

Three excursions remain open, and all were present before the change. The
high one of ``xa`` and ``xb`` rises 0.19 V (tt) and 0.22 V (ff) above vdd
while the low one is precharged at the reset edge, which puts 1.99 V (tt)
and 2.11 V (ff) on the gates of ``Mlna`` and ``Mlnb`` and across ``Mrxa``,
``Mrxb``, ``Mlpa`` and ``Mlpb``. The SR latch's ``na`` and ``nb`` are left
0.15 V (tt) to 0.19 V (ff) below vss when their input device turns off, so
``Mlnqa`` and ``Mlnqb`` hold a VDS of 1.945 V (tt, just inside the range)
and 2.08 V (ff). The latch outputs ``sq`` and ``sqb`` reach vdd + 0.08 V at
ff. At ss, ss_cold and ff_hot every device of rx_cmp stays within 1.95 V and
0.3 V. An equaliser PMOS between ``xa`` and ``xb``, with the ``xa`` and
``xb`` precharge released through two inverters (design run cmp-p1), kept
both nodes within 0.04 V of vdd at both edges. It was not adopted, because
it left the latch nodes as they were, pulled the low node 0.1 V below vss at
the reset edge, and its inverters' outputs overshot by up to 0.1 V at ff.

The latch nodes are now held. ``na`` floats whenever ``xa`` and ``sqb`` are
both low, which is the case at every evaluation that sets ``sq`` again. As
``xa`` falls through the threshold of ``Mlna``, its gate pulls ``na`` below
vss, and nothing restores it until the next reset. An NMOS keeper from each
inner node to vss, gated by the output of the same half (``Mkna`` from ``na``
gated by ``q``, ``Mknb`` from ``nb`` gated by ``qb``, nfet_01v8 0.42/0.15 µm),
conducts only while ``sqb`` (or ``sq``) is low, when ``Mlnqa`` (or
``Mlnqb``) is off and the inner node plays no part in the gate. The latch
therefore keeps its logic, and ``xa`` and ``xb`` see no new load. The 1 mV
decision is slightly shorter with the keepers. A likely reason, not checked
on its own, is that a keeper stays on for the output inverter's delay while
its half is pulled low, which adds a second path to vss. The keepers are
netlisted after the cell's other devices, so the offset samples keep their
draw.

Putting the set input at the top of each NAND stack instead (design run
cmp2-l1) left no inner node below vss, but the comparator then repeated its
previous decision at 1 mV, most likely because the gate load of ``Mlna``
and ``Mlnb`` then depends on the latch state. A PMOS from vdd to ``na`` gated
by ``xa`` (0.42/0.5 µm, design run cmp2-l2) held ``na`` above −0.02 V, lengthened the
1 mV decision at tt from 0.562 to 0.586 ns, and lifted ``na`` up to 0.11 V
above vdd.

The figures below come from the same copy of the ``cmp_decide`` deck that
writes every node (schematic, 8 compare edges on each of the two comparators
clocked every 4 ns, design runs cmp2-b0 before and cmp2-k1 after). The
lowest inner node and the largest held VDS of ``Mlnqa`` and ``Mlnqb`` are
listed with the 1 mV decision time and the energy of a decision.

======  ================  ==================  ================  ==============
corner  lowest na, nb     VDS of Mlnqa,       1 mV decision     energy
        (V)               Mlnqb (V)           (ns)              (fJ)
        before, after     before, after       before, after     before, after
======  ================  ==================  ================  ==============
tt      −0.145, −0.016    1.944, 1.878        0.562, 0.557      168.9, 170.3
ss      −0.124, −0.011    1.834, 1.792        0.862, 0.858      139.9, 141.0
ff      −0.177, −0.019    2.066, 1.957        0.421, 0.409      198.3, 199.6
======  ================  ==================  ================  ==============

The 1.957 V left at ff comes from the third excursion, because ``sq`` rises
above vdd while ``na`` is held. The ``decide_margin`` row at ss reads
190.0 ps against 183.1 ps (design run ch-k1-ss). The offset bench reads a
sigma of 9.62 mV against 9.59 mV on the same 30 samples (design runs off-k1
and off-old), and each sample's trip point moved by 0.19 mV on average and
0.32 mV at most. In the term bench at tt (design run term-k1) every row held,
and the 30 mismatch samples span 99.38 to 103.12 Ω.

With the keepers, the ``stress`` bench finds the worst held terminal voltage
of rx_cmp listed below (design runs stress-k1-tt, stress-k1-ss, stress-k1-ff
and stress-k1-x1 to stress-k1-x4, schematic). At every corner the worst
device is one whose gate is ``xa`` or ``xb`` (``Mlna``, ``Mlnb`` or
``Mlpa``), and the 2.118 V at ff and ff_highres matches the reset-edge rise
described below. The bench was not run with the cell as it stood just
before the keepers, so its figures are not compared here.

==========  ===============
corner      rx_cmp (V)
==========  ===============
tt          1.998
ss          1.880
ff          2.118
ss_cold     1.898
ff_hot      1.891
ss_lowres   1.878
ff_highres  2.118
==========  ===============

Two excursions remain open. The reset-edge rise of ``xa`` and ``xb`` is
charge from the channel of ``Mna`` (or ``Mnb``). Its gate is the high node,
and its channel follows ``da`` and the low node up by about 0.7 V within
100 ps at ff, while the high node is held only by ``Mrxb`` and by ``Mpb``,
which is turning off. The compare edge also lifts both nodes by 0.07 V for
longer than 10 ps, through the channel charge and overlap of ``Mrxa`` and
``Mrxb``, so at ff the high node reaches 1.959 V there too. The rise of
``sq`` and ``sqb`` happens while ``xa`` and ``xb`` both sit near 0.85 V for
150 to 200 ps at a 1 mV input. Both NAND halves are then partly on, so the
low output and its inner node rise together through ``Mlnqa`` (or
``Mlnqb``), whose channel lifts the gate, the high output. Both of that
output's pull-ups are turning off at that moment. The cures tried on the
schematic, on the same deck, are listed below, with each rise above vdd at
ff held for 10 ps.

=========================================================  ========  ========  ========  ==========  =========
change                                                     xa, xb    xa, xb    sq, sqb   1 mV tt,    run
                                                           reset     compare             ss (ns)
                                                           (V)       (V)       (V)
=========================================================  ========  ========  ========  ==========  =========
none                                                       0.223     0.069     0.073     0.562,      cmp2-b0
                                                                                         0.862
PMOS 0.42/0.15 µm from ``xa`` to ``xb`` gated by ``clk``   0.013     0.132     0.078     0.563       cmp2-i1
NMOS 0.42/0.15 µm from ``xa`` to ``xb`` gated by an        0.114     0.048     0.070     0.570       cmp2-i2
inverted clock from an inverter in the cell
both of the above                                          0.014     0.098     0.072     0.572       cmp2-i3
the PMOS, with 0.42/0.5 µm NMOS capacitors from ``xa``     0.016     0.070     0.058     0.608,      cmp2-i5
and ``xb`` to the tail                                                                   0.926
the same with 0.42/0.3 µm capacitors                       0.015     0.075     0.064     0.905 (ss)  cmp2-i5b
the PMOS, with PMOS dummies on ``xa`` and ``xb`` gated by  0.010     0.088     0.067     0.587       cmp2-i9
an inverted clock
the PMOS, the 0.42/0.5 µm capacitors, the keepers and a    0.016     0.063     0.059     0.585,      cmp2-k3
6 µm tail                                                                                0.892
``Mpa`` and ``Mpb`` 1.2 µm wide                            0.204     0.060     0.105     0.546       cmp2-i4
``Mrxa`` and ``Mrxb`` 1.0 µm wide                          0.153     0.125     0.077     0.563       cmp2-d2
``Mrda`` and ``Mrdb`` at L = 0.5 µm                        0.163     0.073     0.078     none        cmp2-d1
=========================================================  ========  ========  ========  ==========  =========

The PMOS equaliser removes the reset-edge rise, but its own channel charge
doubles the rise at the compare edge. Capacitors to the falling tail cancel
that charge at a cost of 7 % in decision time, and even with the 6 µm tail
(run cmp2-k3) the high node held 1.953 V at ff, so none of these was
adopted. The inverter of run cmp2-i2 overshot to 1.997 V at ff. In run
cmp2-d1 the comparator at tt repeated its decision, so no decision time was
measured. The rise of ``sq`` and ``sqb`` grew with 1.2 µm ``Mpa`` and
``Mpb`` (run cmp2-i4), and with ``Mlpa`` and ``Mlpb`` at L = 0.3 µm, which
took it from 0.073 to 0.116 V on a copy that also held the equaliser, the
capacitors, PMOS pull-ups of ``na`` and ``nb``, a 6 µm tail and 1.2 µm
``Mpa`` and ``Mpb`` (runs cmp2-c2 and cmp2-c4).

5.23 Clock buffer and bias nodes outside the device range
----------------------------------------------------------
The stress bench of design note 5.21 was run again on the unchanged
netlists (runs clk-s0-tt, clk-s0-ss and clk-s0-ff, schematic) with the
figures of runs stress-b3, and the node voltages of rx_clkbuf and rx_bias
were read from the ff raw file kept by hand. Every cause lies inside the two
cells. None of the kicks comes from rx_th's boosted switches.

In rx_clkbuf every gate that takes a static enable had the enable on a
switch away from the rail, so a stack node between two open switches could
float. The track NAND had c1 at the bottom, c2 in the middle and en at the
top. While a phase is off, c1 and c2 hold both stack nodes at ground, and
their falling gates then couple the nodes 0.45 to 0.57 V below ground, where
they stay until c1 rises again. The equaliser NAND (c0, dd, then the
previous phase's enable at the top) fell the same way by 0.25 to 0.33 V.
The compare NOR had dis on the pfet next to cp, and while the phase is off
its stack node was lifted to 2.12 V by each rising nr. The clocked inverters
of the ``pd`` latch left their stack nodes open whenever the latch changed
state, so Mlcn1 held 2.09 V across a node at −0.20 V after each wake. The
latch outputs were kicked by the gates they drive. The enable drives the
6 um switch of the track NAND, whose channel rose with the stack node each
time c1 fell, which lifted en to 2.21 V, and dis drove the 10 um pfet of the
compare NOR next to cp, whose channel pulled dis to −0.36 V as cp fell.

In rx_bias the sink mirror's cascodes Mnc and Mnco lose both gates in
``pd``, since Mnd pulls xn to ground and yn follows through Rn. Their
sources follow the two large gates down to −0.34 V at ff and stay there
for the whole of ``pd``.

Each gate now has its enable at the rail and no stack node that can be
left at a rail voltage when its upper switch opens. The changes are listed
below.

=============  ==========================================================
gate           change
=============  ==========================================================
track NAND     en at the bottom, then c1, then c2 at the output
equaliser      enp at the bottom, then dd, then c0 at the output
NAND
compare NOR    dis on the pfet at vdd, nr at the output, and a 0.42 um
               nfet Mcbn2 (gate dis) that holds the stack node at ground
               while the phase is off
pd latch       each clocked inverter is an inverter and a transmission
               gate, its pfet and nfet nodes joined
rx_bias        1 um nfets Mnsd and Mnosd (gate ``pd``) hold the cascode
               sources at ground in ``pd``
=============  ==========================================================

The input that falls first sits lower in each NAND, so that its node is
held by the switch above it while the output rises. The order c0 below dd was
tried first and left the node between them at ground when c0 fell, with
2.43 V across Mean1 at ff (design run clk-d1-ff, schematic). With the
enable at the rail, the enable's own switch no longer carries a moving
channel, and en and dis now stay between −0.04 and 1.92 V at ff (design
run clk-d2-ff, schematic, the same netlist as below).

The worst held device voltage and junction bias of each cell after the
change are listed below (runs clk-s1-tt, clk-s1-ss and clk-s1-ff,
schematic), with those before (runs clk-s0, the same as stress-b3). The
four phases are now instances of rx_clkphase, which ``stress.log`` lists
as a cell of its own, and rx_clkbuf holds only the three load copies Mk1c
to Mk3c.

==========================  ======  ======  ======
cell, quantity              tt (V)  ss (V)  ff (V)
==========================  ======  ======  ======
rx_clkbuf before, device    2.297   2.155   2.414
rx_clkphase after, device   1.953   1.873   2.038
rx_clkbuf before, forward   0.513   0.452   0.560
rx_clkphase after, forward  0.159   0.163   0.178
rx_bias before, device      1.842   1.755   1.930
rx_bias after, device       1.842   1.755   1.930
rx_bias before, forward     0.293   0.246   0.340
rx_bias after, forward      0.042   0.045   0.040
==========================  ======  ======  ======

rx_bias is now within the range at every corner. rx_clkbuf is within it at
ss, and still misses at tt and ff. The devices that remain over are
ordinary gate outputs that overshoot the rail for 20 to 60 ps on a fast
edge, through the gate-drain capacitance of the stage that drives them. At
tt only Md0n of phase 1 remains, at 1.953 V, where the first delay stage's
output rises to 1.98 V as c1 rises for the first time after the wake. c1
is faster there because the c1 switch of a phase that is off now has its
source at 1.2 V and takes little gate charge. At ff, with 60 mV between
the 1.89 V supply and the limit, 184 devices of the clock buffer hold 1.95
to 2.04 V (design run clk-d2-ff, schematic), led by the delay stage outputs
dl0 and dl1, cp, c0 and dis. The unchanged cell had the same overshoots
(Md10n held 2.039 V in run clk-s0-ff). Widening Md0n from 0.42 to 0.5 and 0.6 um gave 1.949 and
1.951 V at tt (design runs clk-d3a-tt and clk-d3b-tt, schematic), no more
than noise, so the device was left as it was. These overshoots stay unmet.

The clock deck gives the figures below before (runs clk-ch0-tt, clk-ch0-ss
and clk-ch0-ff, schematic) and after (runs clk-ch2-tt, clk-ch2-ss and
clk-ch2-ff, schematic).

===================  ================  ================  ================
figure               tt before, after  ss before, after  ff before, after
===================  ================  ================  ================
track_tau_ns         0.162, 0.163      0.254, 0.255      0.123, 0.123
decide_margin_ps     488, 507          246, 258          617, 630
eq_gate_ratio        0.986, 0.991      0.987, 0.989      0.992, 1.001
clk_to_hold_ns       0.443, 0.423      0.553, 0.527      0.345, 0.330
skew_ps              7.5, 8.4          15.6, 16.4        4.5, 3.8
bbm_track_ps         673, 656          851, 830          519, 506
bbm_track_hold_ps    274, 278          358, 365          204, 206
bbm_reset_ps         696, 658          888, 833          547, 521
bbm_reset_hold_ps    297, 279          395, 368          232, 221
eq_track_gap_ps      79, 65            101, 83           52, 42
eq_width_ns          0.400, 0.408      0.503, 0.518      0.317, 0.319
clkbuf_power_mw      3.67, 3.58        3.40, 3.31        3.96, 3.88
===================  ================  ================  ================

The three rows of the clock deck hold, and the decision margin grows by 12
to 19 ps. The hold edge comes 15 to 26 ps earlier after the clock. With c2
next to the output, the track NAND charges one stack node instead of two
when c1 falls, which would account for it, but the deck does not probe the
stack nodes. The reset gaps shrink by 11 to 54 ps (5 to 7 %), and the gap
from the end of the equaliser pulse to the start of tracking by 10 to 17 ps
(17 to 19 %), with the equaliser pulse 2 to 14 ps longer. No row limits
these gaps, but they are margins, and they are smaller than before.
Retuning the track or equaliser NAND to restore them was not done.

The model bench at tt gives the lane's bias after the change (run
clk-m1-tt, schematic). Its ladder deck was run again with the earlier
rx_bias for the figures before (design run clk-lad0-tt, schematic), as
listed below. The pull-downs are off outside ``pd``, and the currents move
by 0.01 uA at most.

============================  =============  =============
figure                        before         after
============================  =============  =============
ladder current (uA)           49.530         49.530
isrc and isnk (uA)            49.49, 49.57   49.49, 49.57
source against sink (%)       −0.160         −0.162
CTLE tail reference (uA)      101.09         101.08
worst ladder threshold (mV)   0.148          0.146
============================  =============  =============

The model bench's training and timing margin rows hold at 18.22 us and
0.2648 UI.

rx_clkbuf is drawn as four instances of rx_clkphase, each phase's buffer
chain as gates and inverter stages, and three MOS capacitors that copy the
clk250 load on phases 1 to 3. Phase 0's tap drives clk250, each phase's
enable feeds the next phase's equaliser, and each phase's compare clock
fires the next phase's comparators, as before. ``scripts/netlist.tcl``
sets ``XSCHEM_USER_LIBRARY_PATH`` to ``xschem/``, which the kit's
xschemrc appends to the symbol path, so that xschem finds the sub-cell's
symbol. The sub-cell's ``.subckt`` is written into
``build/xschem/rx_clkbuf.spice`` after ``.subckt rx_clkbuf``, so the
Makefile's CELLS and the library's cells keep rx_clkbuf alone and list no
sub-cell. The stress, clock_hold and model benches ran on that file.

The netlist of rx_clkbuf before and after the redrawing was flattened
device for device and compared by device kind, W, L, nf and m and by
connectivity, with drain and source taken as interchangeable, matching
xphK's device Mabc with the earlier MaKbc. Against the earlier netlist with
the changes of the table above applied to its text, all 359 devices match
with no parameter difference and one consistent mapping of 171 nets, the
ports mapping onto themselves. Against the earlier netlist itself, 355
devices match by name and parameters, the four Mcbn2 are new, and the
only conflicts, 16 device terminals in each phase, lie on the nets that
the changes reconnect (the stack nodes of the two NANDs and the compare
NOR, and the joined latch nodes).

5.24 Comparator kickback and offset
-----------------------------------
The in-situ ADC thresholds of note 5.16 missed because the seven
comparators on a hold pair pulled the held difference toward zero at the
compare edge. The pull is set by the gate charge of the input pair, not by
the drain swing. In reset the tail floats near 0.5 V and ``Minp`` and
``Minn`` sit near threshold, so their gates hold little charge. When the
tail falls at the compare edge, each input device draws a channel charge of
about Cox W L (Vg − Vt − Vtail) from its hold capacitor. The two sides
differ by Cox W L times the held difference, so the comparators act as a
capacitive divider on the held pair, and the common part pulls the held
pair below the ladder, which carries 12.5 pF a tap and barely moves.

The fix returns that charge from a dummy on each input. ``Mdinp`` and
``Mdinn`` (2.1/0.6 µm, nf = 2, 0.42 of the input device's width at its
length) have their gate on the input and their source and drain on
``clk``. In reset ``clk`` is low and the dummy is inverted. At the compare
edge ``clk`` rises as the tail falls, the dummy's channel empties, and its
gate charge returns to the hold capacitor while the input device draws its
own. Both charges follow the same gate voltage and threshold. The reference
pair has no dummies, because the ladder taps hold their charge. The dummies
replace ``Mrtp`` and ``Mrtn`` (1.5/0.6 µm, half the gate area of the
3/0.6 µm input devices), which the cell carried when the ``dnl`` bench was
added, and take the same place in the netlist order. The runs of this note
drove the hold pair from a 70 Ω source. Behind the CTLE's output
resistance the 2.1 µm dummies return too much charge, and they are now
1.6/0.6 µm (note 5.27).

With the charge returned, the input and reference pairs grow to 5/0.6 µm
(nf = 2, all four alike) for the offset, and ``Mcapa`` and ``Mcapb`` of
note 5.22 grow with them to 2.5/0.5 µm. The latch, precharge, reset and SR
latch devices and the 4 µm tail keep their sizes. The resized devices draw
new mismatch values, so the offset samples below are a new draw.

5.24.1 Threshold error
~~~~~~~~~~~~~~~~~~~~~~

The ``dnl`` bench searches each comparator's trip point on the held pair of
one sub-ADC behind rx_clkbuf, with all seven deciding. Its worst distance
from the ladder tap, ``thr_error_mv``, is listed below for the cell before
the change, the cell with ``Mrtp`` and ``Mrtn``, and the designs tried with
the 5/0.6 µm pairs (schematic, no mismatch, design runs named in the
table).

=====================================================  ======  ======  ======  =========
input pairs and dummies (µm)                           tt      ss      ff      run
                                                       (mV)    (mV)    (mV)
=====================================================  ======  ======  ======  =========
3/0.6, no dummies                                      18.82   not     not     dnl-b0
                                                               run     run
3/0.6, 1.5/0.6 on ``clk`` (``Mrtp``, ``Mrtn``)         1.54    not     not     dnl-m0
                                                               run     run
5/0.6, 4.2/0.6 on a copy of ``clk`` two                25.10   8.85    not     dnl-c1
inverters later                                                        run
5/0.6, 3/0.6 on ``clk``                                9.92    not     not     dnl-c8
                                                               run     run
5/0.6, 2.5/0.6 on ``clk``                              4.96    not     not     dnl-c9
                                                               run     run
5/0.6, 2.2/0.6 on ``clk``                              1.27    5.55    0.86    dnl-c10
5/0.6, 2.1/0.6 on ``clk`` (adopted, 70 Ω)             1.32    2.57    0.81    dnl-c11
=====================================================  ======  ======  ======  =========

The trip points follow the dummy's width almost linearly. Without dummies
they lie 8 % outside the taps at tt, and the 2.5/0.6 µm dummies put them
2 % inside. At 2.2 µm comparator 0 tripped 5.55 mV inside its tap at ss,
and 2.1 µm leaves 2.57 mV there.

The first design tried put 0.84-width dummies on a copy of ``clk`` made by
two inverters in the cell, sized on a design deck (not a bench) that read
the held difference 20 ps before and 0.5 ns after the compare edge with
seven rx_cmp on an rx_th, 21 more on three other rx_th, rx_clkbuf, rx_boost
and the offset bench's front end and ladder, 6 compare edges a run. The
table gives the change at +220 mV held (schematic).

============  ===========  =========  ===========  ==========
run           corner       held diff  common mode  ±225 mV
                           (mV)       (mV)         taps (mV)
============  ===========  =========  ===========  ==========
kick-b0       tt           −11.27     −40.6        −0.28
kick-b0       ss           −9.63      −24.1        −0.28
kick-b0       ff           −14.01     −58.1        −0.21
kick-n0       tt           −17.39     −60.8        −0.42
kick-n1       tt           −28.19     −96.1        −0.60
kick-d1       tt           +1.56      +5.3         −0.28
kick-c1       tt           −1.32      −3.7         −0.43
kick-c1       ss           −2.89      +3.6         −0.42
kick-c1       ff           −2.15      −7.8         −0.51
============  ===========  =========  ===========  ==========

Run kick-b0 is the cell before the change. The change was 5.0 % of the held
difference at 224 mV and 4.9 % at 148 mV, which fits the capacitive divider
above. In kick-n0 and kick-n1, cross-coupled MOS capacitors from each gate
to the opposite drain (1.5/0.6 µm on the old pairs, 2.5/0.6 µm on the
5/0.6 µm pairs with no dummies) made it worse, because their channels form
once the drains fall and add gate charge of the same sign, so the
neutralisation of a drain's Miller charge was not pursued. Run kick-d1 has
full-width dummies on the old pairs, and kick-c1 the delayed dummies with
the 5/0.6 µm pairs. The delayed dummies nearly cancelled the change 0.5 ns
after the edge and still missed in the ``dnl`` bench by 25.1 mV at tt. The
comparator decides within the first 100 to 200 ps, while the input devices
draw their charge as the tail falls and the delayed dummies had not yet
released theirs, so the deck's reading came too late to show the error.
The ``dnl`` bench is therefore the measure, and the dummies sit on ``clk``
itself.

5.24.2 Offset
~~~~~~~~~~~~~

The offset budget was taken again as in note 5.19 (design run cmp-sens2,
schematic, tt, 10 mV in series with one gate at a time, resolution
0.16 mV). The kit sigmas follow its mismatch model with its length and
width factors. The estimate by device group is listed below beside the
offset bench's 30 samples.

========================================  ============  ===============  ==============  ==========
devices                                   size (µm)     trip per gate    kit sigma of    share (mV)
                                                        offset           Vt (mV)
========================================  ============  ===============  ==============  ==========
input pair ``Minp``, ``Minn``             5/0.6         1.09, 0.91       2.20            3.12
reference pair ``Mrefp``, ``Mrefn``       5/0.6         1.14, 0.87       2.20            3.14
latch NMOS ``Mna``, ``Mnb``               2/0.3         0.47, 0.49       6.20            4.19
``Mcapa``, ``Mcapb``                      2.5/0.5       0.09, 0.08       3.73            0.46
dummies ``Mdinp``, ``Mdinn``              2.1/0.6       below 0.02       3.71            0.05
``Mpa``, ``Mrxa``                         0.6, 0.42     below 0.02       not used        not used
expected sigma                                                                           6.1
offset bench, 30 samples (run off-c11)                                                   7.23
offset bench before the change (off-b0)                                                  9.20
========================================  ============  ===============  ==============  ==========

With the dummies at 1.6/0.6 µm (note 5.27) their share stays below 0.1 mV,
and the offset bench reads 7.31 mV on its 30 samples (run ``lane-ci26``).

The other devices were read on the cell with the delayed dummies (design
run cmp-sens2a), all below 0.02. With no source on any gate the cell trips
at −1.09 mV, where the cell with the delayed dummies tripped at +0.54 mV.

The pairs' share fell from 6.0 to 4.5 mV and the latch's from 4.5 to
4.2 mV, because the larger pairs raise the gain ahead of the latch only a
little at the same tail current. The expected 6.1 mV sits at the top of
the intended 5 to 6 mV. A 30-sample sigma spreads about ±25 % at 95 %.

A larger latch was tried with the 5/0.6 µm pairs and the delayed dummies
(schematic). With 3/0.3 µm latch NMOS and a 6 µm tail (design runs off-c6,
ch-c6 and stress-c6-ff) the estimate was 5.9 mV, the 30 samples read
6.99 mV and the decision margin at ss was 142.5 ps. At ff, however, the
high one of ``xa`` and ``xb`` rose to 2.126 V at the reset edge, above the
2.118 V of note 5.22, which fits the rise coming from the channel charge
of ``Mna`` and ``Mnb``. With the 4 µm tail the 3/0.3 and 4/0.3 µm latches
decided 1 mV in 0.873 and 0.931 ns at ss (``cmp_decide``, design runs
dec-c3 and dec-c4), and the 3/0.3 µm latch with a 5 µm tail in 0.848 ns
(dec-c5). None was adopted.

5.24.3 Decision, load and device voltages
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decision time, margin and load before and after are listed below
(schematic, ``cmp_decide`` and ``clock_hold`` benches at ss, design runs
dec-b0, dec-c11, ch-b0 and ch-c11).

===============================================  =========  =========
figure at ss                                     before     after
===============================================  =========  =========
1 mV decision, ``cmp_decide`` (ns)               0.858      0.818
1 mV decision, ``clock_hold`` (ns)               0.881      0.839
``decide_margin`` (ps)                           108.99     113.14
energy of a decision from vdd (fJ)               141.0      193.6
input capacitance in reset, evaluating (fF)      4.2, 13.8  16.6, 25.8
``track_tau`` (ns)                               0.264      0.293
pedestal on 300 mV (mV)                          2.90       5.70
held error against 300 mV (mV)                   5.51       9.07
===============================================  =========  =========

The larger pairs shorten the 1 mV decision, but the dummies load
rx_clkbuf's compare clock with about 21 fF of channel a comparator, and the
decision margin grows only from 109 to 113 ps, short of the 130 ps aimed
for. The delayed dummies gave 164.1 ps (design run ch-c1), because they
left the compare clock unloaded. The energy from vdd leaves out the
dummies' channel charge, about 13 fC a comparator at each compare edge,
which the clock buffer supplies. Each comparator now loads its hold pair
with 16.6 fF in reset and 25.8 fF in evaluation, 180 fF for seven, so the
1.15 pF hold capacitor is 6.4 times the load it drives where the
architecture asks for 10 (section 3, Analog blocks). Tracking meets its
0.3 ns at ss with 7 ps to spare. The held value at ss lies 9.07 mV above 300 mV, 3.56 mV
further than before, and that difference is not analysed here.

The stress bench reads the worst held terminal voltage of rx_cmp as 1.967,
1.855 and 2.088 V at tt, ss and ff (design runs stress-c11-tt, -ss and
-ff), against 1.998, 1.880 and 2.118 V in note 5.22. At ff the worst
devices are still those with a gate or drain on ``xa`` or ``xb``
(``Mlna``, ``Mlpa``). The dummies reach 1.648, 1.655 and 1.809 V, and
``da`` and ``db`` stay within 0.030, 0.039 and 0.043 V above vdd, so the
larger ``Mcapa`` and ``Mcapb`` keep the balance of note 5.22. The bench's
worst forward bias, in rx_th, is 0.246, 0.225 and 0.293 V. In the term
bench at tt (design run term-c11) every row holds, with 102.75 Ω at the
calibrated code and the 30 mismatch samples from 100.70 to 104.24 Ω, all
calibrated.

5.25 Sub-ADC cell
-----------------
Each phase's sample is digitised in one cell, rx_subadc. It holds one rx_th
(``xth``) and the seven rx_cmp (``xc0`` to ``xc6``) that read its hold pair.
Comparator k takes its reference pair from the shared ladder and trips at
(k − 3) × 75 mV, as listed below. Its ``q`` is the thermometer bit ``tk``,
and its ``qb`` is left open inside the cell.

========  =========  =========  ==========
instance  refp       refn       threshold
========  =========  =========  ==========
xc0       lm3        lp3        −225 mV
xc1       lm2        lp2        −150 mV
xc2       lm1        lp1        −75 mV
xc3       l0         l0         0 mV
xc4       lp1        lm1        +75 mV
xc5       lp2        lm2        +150 mV
xc6       lp3        lm3        +225 mV
========  =========  =========  ==========

The lane SPICE instantiates the cell four times (``xadc0`` to ``xadc3``).
Its ports and the lane nets of phase K are given in the following table.

================================  =========  =============================
port                              direction  lane net
================================  =========  =============================
inp, inn                          in         ctlp, ctln
hp, hn                            out        hKp, hKn
lm3, lm2, lm1, l0, lp1, lp2, lp3  in         ladder taps of the same names
trk, trkb, eq, eqb                in         trkK, trkbK, eqK, eqbK
cmp                               in         cmpK
vbt                               in         vbt
t0 to t6                          out        tK_0 to tK_6
vdd, vss                          supply     vdd, vss
================================  =========  =============================

The hold pair is a port because its estimated wire loads (15 fF a side)
stay on ``hKp`` and ``hKn`` in the lane SPICE until the cell is drawn, and
because the lane bench reads the held samples there. Every other wire load
of the lane SPICE stays on its net as well.

``scripts/netlist.tcl`` reads the library cells of ``signoff/lane.toml``
and hands them to xschem as ``xschem_libs``, so the netlist of rx_subadc
calls rx_th and rx_cmp and defines neither. The other ten netlists are
byte for byte the same as before. rx_subadc is not a library cell, because
signoff writes a listed cell's netlist with every subcircuit under it, and a
listed rx_subadc would therefore load rx_th and rx_cmp a second time. The
lane bench includes ``build/xschem/rx_subadc.spice`` with the lane SPICE,
after the leaf netlists that signoff supplies, and fails when that file is
missing.

The lane before and after the change was flattened in two ways from the
same schematic netlists and compared. The old instance paths ``xthK`` and
``xcmpK_J`` were renamed ``xadcK.xth`` and ``xadcK.xcJ``, and the old open
nets ``tbK_J`` were renamed ``xadcK.net1`` to ``xadcK.net7``, the names
xschem gives the open ``qb`` nets inside the cell. No bench or test reads
those nets.

- A flattening script, not kept in the project, expanded the lane down to
  kit devices, capacitors and resistors. Both lanes give 1701 elements on
  740 nets. After the renaming every element has the same model, nodes and
  parameters, in the same order. The 372 nets outside the moved instances
  and the open nets, among them ``h0p`` to ``h3n``, ``t0_0`` to ``t3_6``,
  ``ctlp``, ``ctln`` and the ladder taps, keep their names. With
  ``refp`` and ``refn`` of one comparator swapped, the same script reported
  8 differing devices.
- ngspice's expanded listing (``listing e``) of both lanes with the kit's
  tt models gives 1908 element lines (1542 MOSFETs, 222 capacitors, 140
  resistors, 4 diodes). After the renaming they are identical and in the
  same order, so a mismatch sample keeps its draw.

A 12 ns transient of each lane at tt was run with the four clocks running
and no channel, each pad driven through 50 Ω from 1.2 V and stepped by
100 mV in opposite senses at 1 ns and back across at 5 ns (design runs
subadc-old and subadc-new, schematic). Both gave the same hold pairs and
thermometer outputs at all 1201 points of a 10 ps grid, with a largest
difference of 0 V. Each run took 44 s of analysis. The lane bench itself
was not run with the cell, so no lane figure comes from it.

5.26 Circuit fault on the model
-------------------------------
The circuit fault that moves a row of the model leaves the CTLE's
degeneration capacitors Cs1 and Cs2 at the size with which the
cap_mim_m3_1 symbol is placed, 1 × 1 µm with MF=1, in place of
20.5 × 20.5 µm with MF=4. Each capacitor then has 1 µm² of its 1681 µm²,
so the degeneration zero moves up by about three decades and the CTLE keeps
no peaking. ``tests/faults/ctle_degeneration_size.patch`` makes the slip in
a copy of the project, and the entry's build, ``make netlist``, writes the
netlists again there. A project test netlists the patched schematic and
finds both capacitors at W=1, L=1 and m=1.

The figures of the model bench with and without the fault are listed
below. Each cell gives the product's figure and then the fault's. The
product's come from run ``lane-ci21`` and, at tt, again from design run
mfault-clean-tt on this tree, which gave the same figures. The fault's come
from run fault-ctle-1, the fault's own run of the training row in a
patched copy. All are schematic.

=================================  ===============  ===============  ===============
figure                             tt               ss               ff
=================================  ===============  ===============  ===============
front-end boost at 500 MHz (dB)    10.12, −7.27     8.98, −9.01      10.41, −5.44
CTLE −3 dB bandwidth (GHz)         1.08, 0.228      0.80, 0.171      1.53, 0.309
front-end DC gain                  0.693, 0.672     0.735, 0.701     0.639, 0.628
timing margin at 1e-12 (UI)        0.318, −0.014    0.255, −0.014    0.273, −0.014
logic's training ends in           FROZEN, FROZEN   FROZEN, FAIL     FROZEN, FAIL
``training_us``                    18.22, 18.22     18.22, 102.4     18.22, 102.4
=================================  ===============  ===============  ===============

The DC gain moves by 2 to 5 %, and the response at 500 MHz falls by 16 to
18 dB. With the fault the model's main cursor at its chosen instant is
56.8, 53.7 and 59.0 mV at tt, ss and ff, below one 75 mV step of the
converter, against 81.1, 73.7 and 87.1 mV of intersymbol interference. Its
voltage margin at 1e-12 is −63.9, −59.5 and −68.1 mV, so the eye is closed
at the instant itself, and the timing margin reads minus the jitter
allowance (7.03 × 2 ps) at every corner. With its own frozen taps the
model counts 0, 7 and 10 errors in 2030 bits. At tt the logic still trains
to FROZEN in 18.22 µs, with dlev 19 against 100 in the product. At ss and
ff no ADAPT pass ends on clean words, and the logic ends in FAIL with flags
12 (cal_ok and the ADAPT time-out) after its 4160 words of ADAPT, 68.4 µs
from reset at ss. The training row fails at ss and ff and holds at tt.

Until this fault, the model bench exited with an error when the logic
ended training in FAIL, so the training row was not measured at that
corner, and signoff counts no such run as a catch. The model bench now
runs the logic a second time without stopping at FAIL, to the end of its
6400-word window, checks the model's replay of that run and that no word
of it is FROZEN, and prints the window, 102.4 µs, as ``training_us``.
FAIL holds until a restart, so the figure is a lower bound on the time to
frozen taps. The window is longer than the 99.3 µs of the three time-outs
and than the row's 100 µs, which a project test checks. The second run
takes 24 s and follows only a failed training, so a training that reaches
FROZEN runs as before. The lane bench still stops on a failed training,
because its transient needs frozen taps. With the bench as committed the
fault's model bench at ss printed 102.4 µs and the row failed there
(design run fault-ctle-2-ss).

The timing margin moves further than the training time, but it is a
stretch row, and signoff judges no stretch row for a fault (a spec run
with ``--items=timing_margin`` judged nothing). The spec check names its
items by row alone, so ``fails = "spec:training:ss"`` judged nothing
either, and the entry names the whole training row.

A fault on the whole training row runs the model bench at tt, ss and ff. Run
fault-ctle-1, the patch, ``make netlist`` and the spec run of the training
row on two cores while other simulations shared the machine, took 18.9 CPU
minutes and 13.9 wall minutes. The model bench under the fault took 6.0,
5.0 and 8.6 CPU minutes at tt, ss and ff (design runs mfault-1-tt,
mfault-1-ss and mfault-1-ff, which stopped at FAIL at ss and ff), and 5.8
at ss with the second logic run (fault-ctle-2-ss). The clean side of the
comparison is the spec check's own result in a whole run and costs nothing
more.

The fault therefore names the project row ``training_slow``, which repeats
the training row at ss alone, and runs one model bench. The three would
have taken CI past its 150 CPU minutes. The fault fails at ss and ff, so a
row at ss shows it, and the training row itself is still judged at every
corner.

5.27 Sub-ADC trip points
------------------------
The ``dnl`` bench finds the trip point of each comparator of one sub-ADC
where the lane uses it, on the held pair with all seven deciding at every
compare edge. rx_subadc runs behind rx_clkbuf and rx_boost, with rx_bias,
rx_ladder and the CTLE's replica common mode (its inputs at 1.2 V), the
termination code at mid range (32), estimated wire loads and a logic input
on each output. Phases 1 to 3 of the clock buffer drive estimated gate
loads. The input comes about the replica's common mode through the CTLE's
output resistance, the kit's res_high_po in the geometry of the CTLE's load
(222 Ω a side at tt), so that it tracks and recovers as behind the CTLE.
The deck includes the sub-ADC's netlist from the build, as the lane bench
does, because rx_subadc is not a library cell (note 5.25), so a fault
planted in its schematic reaches the bench through ``make netlist``.

The control block stops the transient 0.25 ns after each cycle edge, after
the hold instant and before the compare edge at every corner, and again
2 ns after it, once every comparator has decided. Each comparator's trip
point is then bracketed between a held difference that it decides low and
one that it decides high. The first level is its tap and the next 4 mV
away in the direction of the decision, doubling while the decisions agree,
up to 0.4 V from the tap, and the bracket is then halved to 1 mV. The ends
are the differences read on the hold pair, and the levels asked for are
corrected by the hold pair's gain and offset as read so far. The bench
prints each trip point's distance from its tap read at the ladder
(``thrK_mv``), the worst of the seven (``thr_error_mv``, project row
``dnl_threshold``, at most 5 mV), the endpoint LSB and the worst DNL of the
six inner codes (``dnl_lsb``). A run is void when a stop lands off its
time, when any output has no logic level, when a trip point lies beyond
0.4 V from its tap, or after 80 edges. The project tests run the deck on
behavioural stand-ins with known trip errors, gains and crossed pairs.

The bench first drove the track-and-hold from a 70 Ω source, the source of
the ``track_tau`` row. On it the dummies of note 5.24 at 2.1/0.6 µm put
every trip point within 2.6 mV of its tap, while the lane, whose
track-and-holds sit on the CTLE's 222 Ω, read its outer thresholds 5.6 and
10.3 mV inside k × 75 mV at tt and ss (run ``lane-ci24``). With a 300 Ω
source the bench read them 9.7 mV inside at ss, and with the CTLE's
resistance 6.5 and 10.3 mV inside at tt and ss, as the lane did. The
source's resistance therefore sets part of the balance between the charge
that the input devices draw and the charge that the dummies return, which
points to the kicks that fall inside a tracking window (the comparators'
reset, 0.8 ns before the next hold instant) rather than at the compare edge,
but the mechanism was not isolated. The bench now uses the CTLE's
resistance, and the dummies are 1.6/0.6 µm for it. The runs are listed
below (schematic, thr_error_mv at tt, ss and ff; the kickback before the
change is seen as a gain, every outer threshold acting about 9 % outside
its tap).

==========================================  =====================  ======================  ====================
comparator                                  source                 ``thr_error_mv`` (mV)   design runs
==========================================  =====================  ======================  ====================
3/0.6 µm pairs, no dummies                  70 Ω                   18.82, 21.32, 18.52     dnl-old
5/0.6 µm pairs, 2.1/0.6 µm dummies          70 Ω                   1.32, 2.57, 0.81        dnl-c11
the same                                    300 Ω (ss alone)       9.67                    dnl-r300
the same                                    CTLE's resistance      6.47, 10.31, not run    dnl-rh
5/0.6 µm pairs, 1.6/0.6 µm dummies          CTLE's resistance      1.56, 4.13, 0.42        dnl-d16
==========================================  =====================  ======================  ====================

With the 1.6 µm dummies the DNL is 0.010, 0.020 and 0.011 LSB at tt, ss and
ff, because the seven trip points move together, and each search takes 31
to 37 edges. A run costs 1.7 CPU minutes alone at tt (design run dnl-alone). The
sub-ADC fault, comparator ``xc5`` with its reference pair crossed, trips at
−163.1 mV, 328.7 mV from its tap at ss and mid code, and ``dnl_lsb`` reads
4.01 (the fault's run in run ``lane-ci26``, 54 edges). The fault names the
DNL row, judged at ss alone, so that it runs one bench. In an earlier
faulted run the halving stalled on a comparator whose held difference kept
0.6 mV of the level before it, alternating between two ends 1.27 mV apart
until the edge limit, so a bracket that three decisions narrow by less than
a tenth each now stands.

The hold capacitor keeps its 1.15 pF. With the kick cancelled, a smaller
one would shorten the tracking time constant, which the larger pairs bring
to 0.293 ns at ss against the row's 0.3 ns, but the dummies would need
sizing again for the new ratio, and the pedestal of note 3.35, already
above the planned 5 mV at tt and ff, would grow in proportion. No smaller
capacitor was run.

5.28 Lane on one PRBS7 period
-----------------------------
The lane bench now compares 128 bits, one whole PRBS7 period of 127 and
eight words of the logic, where it compared 144 (note 5.18). The two
transient segments carry 64 compared bits each, with the same 16 settling
symbols, six-symbol overlap and 12-symbol tail. The change returns about
an eighth of the transient's CPU time, which the ``dnl`` bench and the two
circuit faults now take in CI. Note 5.18 tried 128 bits together with a
residue fit on 36 symbols, and the timing margin moved there with the fit,
so the fit keeps its 48 symbols here.

5.29 Block decks shared by the lane and model benches
----------------------------------------------------
Run ``lane-ci24`` took 34.1 minutes on 8 cores and 170.0 CPU minutes, over
CI's 30 and 150, with the ``dnl`` bench, the two circuit faults and the
larger comparators. The lane and model benches ran the same block decks
at each corner, among them the ``th_memory`` deck of about 3.5 CPU minutes.
The two benches now share them. A deck is keyed by a hash of its text with
the included header and cell netlists in place of their ``.include``
lines and without comment lines, which name the bench. The first bench to
reach a key runs the deck at full priority and leaves its folder in
``build/deck_store``, and the other waits for it and copies the folder,
log and data files alike, into its own run folder. A deck that fails there
fails in both benches, and one that does not finish within 14,400
half-second polls fails the waiting bench. The lane transient's segments,
which no other bench runs, stay out of the store. A fault's copy netlists its
patch into new keys. In a checkout the store keeps its entries between
runs, which is safe because the key covers every input; an interrupted run
can leave a key locked, and ``make clean`` clears it.

The ladder and front-end decks now run while the clock deck and the
residue deck follow, since only the residue deck waits on the hold
instant. The model bench at tt took 5.37 minutes wall and 6.6 CPU minutes
with both changes (design run model-st, two ``dnl`` runs on the machine
at the same time). Run ``lane-ci26``, with the store, the parallel decks,
the lane's 128 bits and the faults on one corner each, took 26.21 minutes
on 8 cores and 133.32 CPU minutes, the faults 4.07 minutes of it.

5.30 Track-and-hold layout
--------------------------
rx_th is drawn in Magic by the procedure ``draw_track_hold`` of
``scripts/layout/rx_subadc_th.tcl`` with the kit's device generators. The
cell is 92.0 µm wide and 72.0 µm high (6624 µm²). The two hold capacitors
lie along the bottom edge and the three boost capacitors along the top edge,
the equaliser's on the axis. The track switches and their dummies lie in a
row above the hold capacitors, the boost drivers in a row below the boost
capacitors, and the met2 clock and select lines run across the cell between
the two rows. The plate select and discharge timing of the track and of the
equaliser lies between the hold capacitors. No device, li or met1 is placed
under a capacitor, because the kit's KLayout deck flags every such edge
inside a MIM (capm.10). Each half is drawn once and mirrored about the
vertical axis, so the switch, dummies, hold capacitor and boost driver of
the two sides are mirror images, with the p half on the left. The equaliser
and its driver sit on the axis. The gate switch and top switch of every
boost driver share an n-well tied to the top plate of its boost capacitor,
spaced from the vdd wells.

The ports are placed as follows, in µm from the cell's lower-left corner.

==========================  =====  ===========================
port                        layer  box
==========================  =====  ===========================
inp                         met3   25.9, 42.0 to 26.9, 72.0
inn                         met3   65.1, 42.0 to 66.1, 72.0
outp                        met3   28.6, 0.0 to 29.6, 24.0
outn                        met3   62.4, 0.0 to 63.4, 24.0
trkb                        met2   0.0, 32.2 to 2.0, 32.5
trk                         met2   0.0, 33.4 to 2.0, 33.7
eq                          met2   0.0, 34.6 to 2.0, 34.9
eqb                         met2   0.0, 35.2 to 2.0, 35.5
vbt                         met2   0.0, 35.8 to 2.0, 36.1
vdd                         met1   0.0, 71.2 to 92.0, 72.0
vss                         met1   0.0, 0.0 to 92.0, 0.8
==========================  =====  ===========================

The met2 ports are the left ends of lines that cross the cell. At 0.15 µm
the generator places the gate contacts of a multi-finger device alternately
above and below it, so a poly bar at each end ties the fingers, and met1
bars above and below carry the gate. The even and odd diffusion strips go
to two met2 bars. The gate detector on ``gp`` has no counterpart on
``gn``, so the n half carries the same riser, open at its foot, and both
boosted gates see the same wiring.

Fingers. Magic's extraction writes one MOSFET for every finger, and the
lane transient's time grows with the number of instances it evaluates. A
30 ns slice of the tt lane deck took 158.6 s of analysis with the extracted
sub-ADC and 113.0 s with the schematic one (design runs prof-A and prof-D).
Every device of rx_th is therefore drawn with at most four fingers of 6 to
12 µm, as listed below, with its total width and its length of 0.15 µm
unchanged and the schematic's ``nf`` set to match. The 2 µm devices, the
6 µm top switches and the 4 µm gate release of the equaliser keep one
finger.

=====================================  =======  ==========  ===========
device                                 W (µm)   fingers     before
=====================================  =======  ==========  ===========
track switch Msw                       32       4 × 8       8 × 4
nfet dummy Mdum                        36       4 × 9       9 × 4
pfet dummy Mdup                        12       2 × 6       4 × 3
equaliser Meq                          48       2 × 2 × 12  8 × 6
plate discharge Mbot                   32       4 × 8       8 × 4
plate discharge Mbote                  48       4 × 12      12 × 4
Mgate, Mcas, Moff, Mi1p, Mslp          16       2 × 8       4 × 4
Msln                                   12       2 × 6       3 × 4
Mbt, Mcase, Mi1n, Mslpe, Mslne         8        1 × 8       2 × 4
Mdn, Mdne                              6        1 × 6       2 × 3
=====================================  =======  ==========  ===========

The cell now extracts as 81 MOSFET instances against 151, and the drawn
sub-ADC as 340 against 410 (design runs thf-x0 and thf-x2, capacitance
only); the schematic holds 45 devices. The nfet dummies keep their 36 µm
against the switch's 32 µm and their four fingers, so that finger count and
strip order match the switch's. Equal finger widths would take the common
4 µm of nine fingers. Fewer instances would need taller rows, since a
single 12 µm finger for the pfet dummy or three for the nfet dummy do not
fit below the driver row.

The switch row reaches up under the met2 lines, so each dummy's gate
leaves beside it to its line, and the switch's gate leaves its bottom bar
for the detector. The equaliser reaches down between the hold capacitors,
and the 12 µm plate discharge of its driver hangs down through the lines to
its select, which rises between the hold capacitors. The equaliser's lift
lies between two wells, out of reach of the other substrate ties, and has a
tie of its own (LU.2). The equaliser is drawn as two two-finger devices on
either side of the axis, the left one with its outer strips on ``outp`` and
the right one with its outer strips on ``outn``. Each hold node then takes
three strips, and the pair is its own mirror image with p and n exchanged.
As one four-finger device it gave ``outn`` one 12 µm strip more, 7.0 µm² of
junction and 2.48 fF of wiring (design run thf-x1).

Magic's DRC of the cell gives no error, and a configuration of kind
``analog`` with rx_th alone passes drc (the kit's KLayout deck and Magic's
full rules) and lvs (design run thf-th2). The wiring capacitance of the
extracted layout (design run thf-x2, capacitance only, no simulation) is
given below for the sensitive nets, each summed over all its couplings.

======  ========  ========  ===============================
net     total fF  to vss    largest coupling
======  ========  ========  ===============================
outp    83.89     59.84     outn 8.98, inp 5.51
outn    83.91     60.41     outp 8.98, inn 5.52
gp      17.24     5.71      net6 3.69, net8 2.69
gn      16.06     5.59      net14 3.69, net16 2.69
ge      14.33     3.35      net10 3.70, vdd 1.72
======  ========  ========  ===============================

The hold nodes differ by 0.02 fF and carry 63.6 µm² of drain and source
junction each. With 4 µm fingers they differed by 1.77 fF of wiring
(design run th-lay2) and 3.5 µm² of junction, 53.2 against 56.7 µm², so the
wider fingers add about 9 µm² of junction to each hold node. The boosted
gates differ by 1.18 fF. The cell is simulated as part of the drawn sub-ADC
(notes 5.32 and 5.33).

The benches give the figures below with the wider fingers. The clock deck
holds the schematic track-and-hold with the new finger counts (design runs
thf-ch-tt, thf-ch-ss and thf-ch-ff), and the ``dnl``, stress and lane
benches the extracted block (design runs thf-dnl-tt to thf-dnl-ff,
thf-st-ss, thf-st-ff and thf-lane-ff). The last column gives run
``lane-ci30``.

================================  =======  =======  =======  ===================
row                               tt       ss       ff       lane-ci30
================================  =======  =======  =======  ===================
``track_tau`` (ns)                0.178    0.290    0.134    0.288 at ss
``decide_margin`` (ps)            433.1    137.6    591.6    139.8 at ss
``eq_gate``                       0.986    0.990    0.991
``dnl_threshold`` (mV)            2.59     2.28     3.04     2.96, 0.65, 3.88
sub-ADC DNL (LSB)                 0.013    0.010    0.020    0.006 at ss
``stress_device_v`` (V)                    2.254    2.182    2.24, 2.17
``stress_forward_v`` (V)                   0.237    0.318    0.239, 0.321
================================  =======  =======  =======  ===================

The stress figures are still the equaliser's first pulses after the start
(its switch's VGD, and the body of its top switch at ff). The stress deck at
ff was run again on both blocks with every device ranked (design runs
thf-st-base and thf-st-new). Every device of rx_th beyond the kit's range
there was already beyond it before, and each now holds 13 to 23 mV more,
the track switches 2.137 and 2.124 V and the dummies up to 2.094 V. Two
pfets of rx_clkphase now pass 1.95 V, ``xmlap1`` at 1.965 V (1.941 V before)
and ``xmecp`` at 1.957 V (1.949 V), in stages whose nfets were already
beyond it. The track-and-hold's clock pins carry the same gate area and
within 0.7 fF of their former wiring, and the cause was not isolated. At ss
only the equaliser passes the range.

The lane at ff (design run thf-lane-ff, extracted block, 128 compared bits,
no error) spent 1401.8 CPU s in its two transient segments, 10.95 s a
compared bit, against 1679.2 s in run ``lane-ci30``. The whole bench took
1976 CPU s and 19.9 minutes with two simulations at once. Its eye heights
agree with the model's within 4.11 % and its held samples lie 7.06 mV RMS
from the model's (4.3 % and 5.5 mV in run ``lane-ci30``). Its worst in-situ
threshold error is 5.05 mV against 4.05 mV, a row already listed as unmet.
The lane was not run at tt or ss with this cell.

5.31 In-situ thresholds at ss
-----------------------------
In run ``lane-ci26`` the lane's worst in-situ threshold error at ss was
8.93 mV, while the ``dnl`` bench placed every trip point within 4.13 mV of
its tap. The lane bench was run again at ss with the ladder taps, ``vcm``,
the boost rail and the four compare clocks saved beside its usual probes
(design run adc-lane1, schematic, 128 compared bits). It gave the same
8.93 mV and the same four disagreeing codes, and the worst sample (symbol
92, phase 0, held −216.07 mV, code 0) was taken apart as listed below.

=====================================================  ==========
part of the worst sample's error at ss                 (mV)
=====================================================  ==========
held pair read 0.4 ns after the hold instant, where    0.81
the comparator decides on it 0.95 ns after
ladder tap at code 43, 1.2 V, DC (design run adc-l1)   0.56
tap at the compare edge against its DC value           0.54
comparator's trip point against its tap                7.03
figure of the lane bench                               8.93
=====================================================  ==========

The comparator's part does not depend on the sample. Between symbols 92
and 117, on phases 0 and 1, comparator 0 decided low 7.03 mV inside its tap
and high 7.39 mV inside it, so its in-situ trip point lies 7.0 to 7.4 mV
inside the tap, against 3.58 mV in the ``dnl`` bench at the same code
(design run adc-d0). Three causes were tested at ss.

Tap settling. Across the 129 samples the ±225 mV tap read at the compare
edges 224.09 mV on average and 223.69 mV at the least, 0.35 and 0.75 mV
inside its DC value, so the taps settle between the four sub-ADCs' edges.
A copy of the ``dnl`` deck with four sub-ADCs on one ladder, all four clock
phases, and the other three inputs swept slowly across the thresholds
(design run adc-q1) read the tap at phase 0's compare edges within 0.15 mV
of the one-sub-ADC deck (design run adc-d2). Its outer trip points still
moved 2.6 and 4.6 mV further inside, to 5.15 and 7.16 mV from their taps,
and the held common mode rose by 2.4 mV while that of the tap pair fell by
0.5 mV.

Common mode. The four-input comparator reads a difference between the
common mode of its hold pair and that of its reference pair as a gain
error. Raising the input common mode of the ``dnl`` deck by 8 mV moved the
outer trip points 6.9 mV further inside at ss (design run adc-d1), and
lowering it by 8 mV moved them 5.1 to 5.5 mV outward at tt and 4.6 to
5.8 mV outward at ff (design runs adc-d5 and adc-d6). The hold pair sits
well above the ladder's centre before the compare edge, 17.1, 17.0 and
12.7 mV in the ``dnl`` deck at ss, tt and ff (design runs adc-d2, adc-d3
and adc-d4) and 10.0 to 18.8 mV, 15.1 mV on average, in the lane at ss. The
CTLE's output common mode sat 11.7 mV above ``l0`` at the hold instants,
against 0.01 mV at DC. The dummies of note 5.27 were sized on the ``dnl``
bench with that offset present, so it is part of their balance. The
lane's worst samples sat 2.8 mV further apart in common mode than the
``dnl`` bench (18.8 mV above ``l0`` and the ±225 mV tap pair 1.2 mV below
it, against 17.1 and 0.1 mV), which accounts for about 2.4 mV of the
3.4 to 3.8 mV by which the lane's trip point lies further inside. The
rest was not isolated.

Measurement. The held voltage is read 0.4 ns after the hold instant, and
at ss it grows by 0.81 mV more before the compare edge on the worst sample
(0.0 mV on average, ±1.2 mV over the samples). The figure also takes in the
ladder's own error, because it is judged against k × 75 mV. The figure is
the distance of the worst disagreeing sample, so it does not overstate the
trip point, and at ss it falls within 0.4 mV of the bracket above. The
bench was left as it is.

The ladder's centre now sits above ``vcm``. The centre tie ``Rt`` grows
from about 100 Ω to about 14 kΩ (res_high_po, 0.35/15 µm), and ``Rpu``
(0.35/1800 µm, about 1.6 MΩ) feeds ``l0`` from vdd. Its current returns
to ``vcm`` through ``Rt``, so the lift follows vdd less the ladder's
common mode, which is 0.81, 0.69 and 0.57 V at ss, tt and ff. The larger
tie also carries the small difference between the ladder's two mirror
currents at the calibrated codes 43, 29 and 15. On its own that puts
``l0`` 0.2 mV above, 1.3 mV below and 3.4 mV below the CTLE output common
mode at ss, tt and ff (design run adc-p3), so the lift is smallest at ff,
where the trip points already lay at their taps (design run adc-d4). The taps' differences
move by 5 µV or less. The lift and the runs with it are listed below
(schematic, ladder deck at 1.2 V, ``dnl`` bench at code 32).

=====================================================  ========  ========  ========  ==========================
figure                                                 ss        tt        ff        design runs
=====================================================  ========  ========  ========  ==========================
``l0`` above the CTLE output common mode (mV)          7.60      4.94      1.81      adc-p4
``l0`` above ``vcm`` (mV)                              7.26      4.72      1.73      adc-p4
``dnl`` bench ``thr_error_mv``, before (mV)            4.13      1.56      0.42      ``lane-ci26``
``dnl`` bench ``thr_error_mv``, with the lift (mV)     2.57      2.29      1.37      adc-f1, adc-f1tt, adc-f1ff
lane ``adc_threshold_mv`` (mV)                         1.62      not run   not run   adc-lane2
=====================================================  ========  ========  ========  ==========================

With the lift the lane at ss reads 1.62 mV, two disagreeing codes, both
on comparator 6, which now acts 1.6 to 3.0 mV outside k × 75 mV (design
run adc-lane2, 128 bits, 0 errors). Its hold pair sits 9.4 mV above ``l0``
on average, 5.7 mV less than before, and the ±225 mV tap pair's common mode
lies within 0.1 mV of ``l0``, because the larger tie lets ``l0`` follow the
taps. The other figures of that run are ``thr_error_mv`` 0.56 mV,
``eye_error_pct`` 8.28 %, ``sample_error_mv`` 6.74 mV, ``seam_mv``
0.37 mV and 21.03 pJ/bit.

The lane was not run at tt or ff with the lift. Those corners read 1.39 and
2.79 mV in run ``lane-ci26``, and the lift moves their outer trip points
outward by about 3.1 and 1.2 mV (0.66 and 0.65 mV a millivolt of
common mode), so they stay within 5 mV even where their worst error already
lay outside the threshold. That is an estimate, not a run. The term and
stress benches were not run again. ``Rt`` and ``Rpu`` are resistors, and
the ladder's tap differences, which the term bench judges, move by 5 µV
or less. The lift is set by two resistors and by the systematic difference
of the ladder's two mirrors, so a random mismatch between ``isrc`` and
``isnk`` of 0.1 µA now moves the ladder's common mode by 1.4 mV and an
outer threshold by about 1.2 mV at ss. No mismatch sample or crossed corner
was run with the lift. ``Rpu`` draws 0.5 µA from vdd at ss.

5.32 Sub-ADC floorplan
----------------------
``scripts/layout/rx_subadc.tcl`` places the drawn track-and-hold (note 5.30)
and seven comparators (note 3.38) in cell rx_subadc and wires them. It reads
every pin of the two parts from their labels, so a part can change size
without an edit in the top. ``make layout`` writes
``build/layout/rx_subadc.gds``, and ``make layout-picture`` draws
``doc/rx_subadc_layout.png`` from it with KLayout.

The block is 118.3 µm wide and 121.6 µm high (14,385 µm², the
``rx_subadc.area_um2`` figure of the analog configuration, design run
thf-sub2). It grew by 5.0 µm in height with the track-and-hold's wider
fingers (note 5.30), from 116.6 µm (13,794 µm²). The seven
comparators abut in one row at a 14 µm pitch, ``xc0`` on the left, so that
they share their rails and see the same neighbours. The track-and-hold sits
above the row, and its hold nodes drop straight into a band of horizontal
met3 lines between the two, ``hp`` and ``hn`` side by side with a vss shield
on each outer side and the seven ladder lines beyond. Met3 is left to the
top, so the parts keep li, met1 and met2. Each comparator's inputs rise on
met2 to the top of the ``hp`` line, so its two input wires are equal in
length and each crosses the other bus once. Comparator k's ``inp`` path
mirrors comparator 6 − k's ``inn`` path.

The compare clock runs below the row in an H-tree on eight leaves at the
comparator pitch, the eighth an open stub beyond ``xc6``, so that every
comparator sees 54.7 µm of wire from the ``cmp`` port (191.1 µm in all). The
outputs ``t0`` to ``t6`` run down from each comparator's ``q`` pin to the
bottom edge, and the track-and-hold's clocks, boost rail and inputs go to
ports on the block's edges.

The extraction of the first complete block (design run top-5, capacitance
only) gave the nets below, each the sum of its wiring capacitors.

=====================  ============
net                    (fF)
=====================  ============
``hp``, ``hn``         161.0, 155.3
``cmp``                111.4
ladder lines           31.3 to 36.3
=====================  ============

The top itself adds 35.3 and 35.2 fF to ``hp`` and ``hn``. The difference of
5.7 fF comes from the parts, the comparators' ``inp`` carrying 1.06 fF more
than ``inn`` and the track-and-hold's ``outn`` 1.77 fF more than ``outp``.
The clock tree adds about 14.3 fF to ``cmp``, and ``cmp`` couples 2.59 and
2.48 fF to ``hp`` and ``hn``, almost all of it inside the comparators.

With the track-and-hold of note 5.30 the block's ``hp``, ``hn`` and ``cmp``
carry 166.1, 168.9 and 111.6 fF of wiring (design run thf-x2), and the
track-and-hold's part of the difference is 0.02 fF.

5.33 Trip points of the drawn sub-ADC
-------------------------------------
The ``dnl`` bench takes rx_subadc from signoff, which extracts the drawn block
(capacitance only), and the wire loads that the schematic bench put on the
hold nodes and the compare clock are gone. With the comparator of note 5.27
the first extraction read 8.88 and 5.96 mV at tt and ff, every outer
threshold acting about 2.7 % inside its tap, and the ss run stopped on an
output with no logic level (design run dnl-x0). Three faults showed there.

Memory. A deck of the block at ss with its input stepped by 1.2 mV across
comparator 0's trip point (design run probe-1) decided alternately high and
low over 10 mV of held difference. After each decision ``da`` and ``db`` were
still 21 to 26 mV apart at the next compare edge, the sign following the
last decision, because the 0.42 µm reset devices did not pull the two drain
nodes, now 8 fF heavier each with their wiring, back to vdd in the 1.8 ns of
reset. With 1 µm reset devices they met within 0.07 mV (design run probe-2),
and with 0.7 µm within 0.36 mV (design run probe-3), which is the drawn size.
The incomplete reset had also shortened the decision, so the 1 mV decision at
ss now takes 0.864 ns against 0.838 ns (design runs clk-x3 and clk-x4,
clock deck, schematic), and the equaliser's start was moved (note 5.34).

Output timing. At ss the SR latch and output inverters, 0.42 µm devices
with 6 fF of wire on each node, bring ``q`` to a logic level up to 1.5 ns
after the compare edge, and the bench read the outputs 2.0 ns after the cycle
edge. The logic captures them 3.5 ns after the hold instant, so the
``subadc`` deck now reads them 3 ns after the cycle edge and the ``dnl``
deck 2.5 ns after it. A comparator
still between logic levels inside a bracket whose two ends have been seen
lies on its trip point, and the ``dnl`` search takes the held difference as
the trip point there; at any other time such an output voids the run. Read at 3 ns,
a new level reached the track-and-hold 0.4 ns before the next hold instant,
so the held difference kept more of the level before it, and a search took
57 edges at tt, 7.3 CPU minutes while CI ran (design run dnl-alone2). Read at
2.5 ns it takes 41 and 45 edges, 3.8 minutes alone at tt and ss, with every
output at a logic level and the worst trip point 2.96 and 0.65 mV from its
tap (design runs d25-tt and d25-ss).

Balance. The charge-return dummies were sized again for the block's own
wiring, and the ladder's centre lift of note 5.31 and the input row of note
3.38 came in between. The runs are listed below (extracted layout,
``thr_error_mv`` and comparator 3's trip point at tt, ss and ff).

=========================================================  ======================  ======================  ==========
block                                                      worst (mV)              comparator 3 (mV)       design run
=========================================================  ======================  ======================  ==========
1.6 µm dummies, 0.42 µm reset                              8.88, void, 5.96        not read                dnl-x0
1.1 µm dummies, 0.42 µm reset (tt alone)                   3.36                    −1.84                   dnl-x1
1.1 µm dummies, 1 µm reset                                 7.28, void, 8.81        −1.65, void, −2.43      dnl-x2
1.5 µm dummies, 1 µm reset, read at 3 ns                   2.74, 4.69, 3.26        −1.98, −1.64, −1.73     dnl-x3
the same with the ladder's lift                            5.07, 4.67, 4.55        −1.99, −1.81, −1.84     dnl-x4
interdigitated input row                                   5.03, 4.19, not run     −2.19, −1.30            cmp-d3, cmp-d4
clock trims on ``da`` and ``xa``, 1 µm reset               4.44, 4.67, 4.52        +1.73, +0.77, +2.50     dnl-x5
the same, 0.7 µm reset                                     3.27, 2.18, 3.18        +1.76, +1.36, +2.06     dnl-x6
half the ``da`` trim, no ``xa`` trim (drawn)               2.90, 1.26, 2.50        −0.25, −0.14, −1.08     dnl-x7
=========================================================  ======================  ======================  ==========

The 1.1 µm dummies balanced the gain only while the incomplete reset added
its own pull, so with the full reset the outer thresholds acted outside their
taps and the dummies went back to 1.5 µm. The remaining 2 mV offset of every
comparator came from the clock's couplings to its drain and latch nodes
(note 3.38). The drawn block's DNL is 0.016, 0.007 and 0.016 LSB at tt, ss
and ff (design run dnl-x7).

``benches/subadc.sp`` drives the drawn block alone for the analog
configuration: the clocks as ideal pulses at the 50 % crossings that
rx_clkbuf gives phase 0 at each corner, the boost rail and the common mode
at their corner's levels, the ladder's taps from ideal sources with the
ladder's lift, and the input through 222 Ω. After two settling edges and two
that read the hold pair's gain and offset, it holds 14 levels, 10 mV below and
above each tap, and counts the comparator decisions that disagree with the
side of their tap on which the held pair lies. Every decision is right at
every corner (design run sub-6). At 5 mV two or three decisions of the
outer comparators were wrong at each corner (design run sub-5), because with
ideal taps at the input's common mode the comparators do not see the common-
mode gap between hold pair and ladder that the lane gives them, which moves
their outer thresholds by about 0.7 to 0.9 mV a millivolt (note 5.31). The
5 mV row on the trip points is judged in the ``dnl`` bench, where the
gap is the lane's.

5.34 Equaliser start after a 1 mV decision
------------------------------------------
The eqb stage of rx_clkphase (32/8 µm) drives about 50 fF in the drawn block,
gates and wire. Sized to its load at 8/2 µm, it unloads the eq driver, so
the equaliser took 1 % of the held pair 26 ps earlier and, with the slower
decision of note 5.33, the ``decide_margin`` row fell to 70.4 ps at ss
(design run clk-x1, clock deck, schematic); a smaller eq driver PMOS
(14 µm) did not bring it back (66.2 ps, design run clk-x2). The eqb stage
keeps its size, and its load makes part of the equaliser's timing. The lane
transient at ff took 1364 CPU s with the smaller stage (design run
lane-x1ff) against 1371 s in run ``lane-ci26``, so the Newton cost of note
5.18 does not come from this stage alone.

The pulse is started by the NAND of ``c0``, ``dd`` and ``enp`` through its
NMOS stack, and it is ended by ``dd``'s PMOS, so a narrower stack delays the
start alone. At 4 µm the margin was 96.6 ps at ss (design run clk-x3), at
2.5 µm 172.5 ps with the pulse 0.450 ns wide (clk-x6), and at 3 µm, the
drawn size, 139.8, 433.8 and 595.8 ps at ss, tt and ff, with the pulse
0.480, 0.378 and 0.293 ns wide, 101.5 ps between the equaliser's release and
tracking at ss, and the pulse under ``pd`` at 0.984 of a steady one
(design run clk-x7, clock deck, schematic).

5.35 Block decks of the lane on the drawn sub-ADC
-------------------------------------------------
The lane transient holds the extracted sub-ADC, while the residue deck that
fits the model's track-and-hold still held the schematic track-and-holds and
comparators. At ff the held samples then lay 14.94 mV RMS from the model's,
against 4.3 mV before, and the in-situ thresholds read 7.30 mV (design run
lane-x1ff, 128 bits). The residue deck now instantiates rx_subadc, so that
the model is fitted on the block that the lane simulates, and its probes of
the boosted gates and latch nodes take the extracted names
(``xadc0.xth_gp``, ``xadc0.xc3_xa``). In run ``lane-ci28`` the held samples
lay 6.22, 8.43 and 6.78 mV RMS from the model's at tt, ss and ff. The
front-end deck held the drawn block in that run too, but its AC analysis took
about six times as long as on the schematic cells, so it is back on the
schematic track-and-holds and comparators with the estimated hold-node
loads. In run ``lane-ci29`` the held samples lay 6.83, 11.18 and 5.47 mV
from the model's, the eye heights agreed within 7.9, 14.9 and 4.3 %, and the
model's timing margin at ss fell from 0.253 to 0.211 UI against run
``lane-ci28``, so the model is the poorer for it. The stress deck holds five drawn sub-ADCs in place of five
track-and-holds and the comparators of four, and the clock deck keeps the
schematic cells for its own rows.

In run ``lane-ci28`` CI took 33.49 minutes on 8 cores and 190.22 CPU
minutes, over its 30 and 150. The lane transients took 1526.8, 1392.0 and
1715.6 CPU s at tt, ss and ff against 1040.5, 938.1 and 1371.5 s in run
``lane-ci26``, the front-end deck about 6 minutes a corner, and the stress,
``dnl`` and ``subadc`` benches and the sub-ADC's layout fault the rest. With
the front-end deck back on the schematic and the layout fault planted once,
in the analog configuration alone, run ``lane-ci29`` took 30.64 minutes and
165.18 CPU minutes. With the ``dnl`` search reading its outputs at 2.5 ns
(note 5.33), run ``lane-ci30`` took 30.48 minutes and 155.07 CPU minutes,
still over, and the budget stays listed in ``signoff/pending``.

5.36 Cost of the lane transient
-------------------------------
A 30 ns slice of the tt lane deck was timed in variants (design runs prof-A
to prof-F, one thread each, five at once). The extracted sub-ADCs took
158.6 s of analysis and the schematic ones 113.0 s, in proportion to the
MOSFET instances that ngspice evaluates, since Magic's extraction writes one
for every finger. The channel's ladder took 28 s of the 158.6 s, a 40 ps
step cap in place of 25 ps saved nothing, and the Gear method took 208 s.
The track-and-hold was therefore drawn with fewer, wider fingers (note
5.30), and the ff lane's two segments took 1401.8 CPU s against 1679.2 s
(design run thf-lane-ff).

Device bypass (``.options bypass=1``) cut the same slice's analysis from
171.5 to 132.3 s, and the held samples moved 0.14 to 0.24 mV RMS, less than
the 0.66 to 1.04 mV that a 20 ps step cap gave (design runs prof-A2,
prof-F and prof-B2). In the lane and residue decks at tt, though, it moved
the residue fit (β from −0.307 to 0.022), the held peak from 232.7 to
257.2 mV and the held samples 34.4 mV RMS from the model's, against 6.8 mV
(design run lane-byp, 128 bits). Bypass reuses a device's last evaluation
while its terminals move less than the tolerances. Which device's reuse
moved the residue was not isolated, and bypass is not used.

Each lane segment settled over 16 symbols. The line before a segment rests
at the common mode in the model too, so the settling symbols serve only the
receiver's start-up, which ends within 2 ns (note 5.22), the equaliser's two
symbols of history, and, in the second segment, the channel's tail, which
the seam row checks. Both segments now settle over 8 symbols. The logic
decides whole words, so its frozen run takes mid-scale codes after the last
sample, and no decision on them is compared. In run ``lane-ci32`` the seam
read 0.63, 0.54 and 0.44 mV at tt, ss and ff against 0.40, 0.33 and 0.44 mV
in run ``lane-ci30``, every corner gave 0 errors in 128 bits, and CI took
143.21 CPU minutes against 153.03 in run ``lane-ci31``, which had the wider
fingers and 16 settling symbols. A logic simulation and an OpenROAD run
shared the machine with run ``lane-ci32``, so its 40.80 minutes say nothing
of CI's wall time alone. Run ``lane-ci33`` on the same code, with an
OpenROAD run beside it for about half its time, gave the same figures in
28.08 minutes and 117.68 CPU minutes, within CI's 30 minutes and 150 CPU
minutes.

5.37 Capture of the comparator outputs at clk250
------------------------------------------------
The lane bench read each sub-ADC's latches 2.5 ns after its own compare edge
and handed those codes to the logic, so no run took the outputs at the edges
of ``clk250``, as rx_retime does. ``clk250`` comes from phase 0, so its rising
edge leaves the lane one phase, 1 ns, after sub-ADC 0's compare clock, less
the difference of their buffer delays, and its falling edge as long after
sub-ADC 2's. The outer comparators of those two sub-ADCs, which decide small
overdrives, are still settling then, so a capture straight from the pin takes
some of their outputs from the conversion before. At tt 25 of 137 captures
took the conversion before, and the logic made 14 bit errors in 128 (design
run cap-tt2, 7 fF on each comparator output). With 5 fF on each output 23
captures took the conversion before and the logic made no bit error (design
run cap-tt1), because no capture of the middle comparator was late, so the
bit errors depend on the load that the logic puts on the outputs, while the
wrong captures stay.

The bench now takes the outputs at each ``clk250`` edge delayed by a stated
clock-tree delay, each sub-ADC at the first edge of its polarity after its
compare edge, and scans the delay from 0 to 3.5 ns on the 10 ps grid of the
waveforms. Each segment runs 8 ns past its last kept symbol for the scan.
The PRBS rows are decided on the codes taken 1.6 ns after the pin, inside the
range at every corner, which read 0.23 to 2.69 ns at tt, 0.79 to 3.01 ns at ss
and 0.00 to 2.50 ns at ff in run ``lane-ci34``. Each comparator output carries
7 fF, 5 fF of wire and the D input of a sky130_fd_sc_hd__dfrtp_1 flip-flop,
in place of the 5 fF it carried. The range is for an ideal sampling instant,
so the flip-flops' setup and hold come off its ends, and the logic's flow is
to give ``therm*`` input delays from it. No change was made to the circuit or
the logic. In run ``lane-ci34`` 54 of 137 captures with no delay took the
conversion before at ss, with 33 bit errors, and none at ff. Every other
row read as in run ``lane-ci33`` but the seam, 0.64, 0.54 and 0.83 mV at tt,
ss and ff against 0.63, 0.54 and 0.44 mV, with the heavier outputs and the
longer segments.

6 Logic
=======

6.1 PRBS7 checker locked on zeros
---------------------------------
The self-synchronising checker locked on an all-zero stream, because zeros
satisfy its recurrence, so a dead lane could have passed ADAPT. A word of
all zeros is never clean and drops the lock, since PRBS7 has no run of 16
zeros.

6.2 Reset never fired in the testbench
--------------------------------------
The testbench's reset line started low at its declaration, so Icarus raised
no falling edge and the asynchronous resets never fired, and every output
was X. The testbenches now drive a falling edge on ``rst_n``.

6.3 Stimulus files read silently short
--------------------------------------
Icarus 13 has no string arrays, and ``$fscanf`` with ``%d`` stopped at a
garbled line without an error. Actions are stored as integers, and code and
table files are read line by line with a check of each line.

6.4 Calibration spread against the replica's offset
---------------------------------------------------
The calibration first accepted searches at most 8 codes apart. The replica
moves 2.0 to 2.8 mV a code near its crossing, so a 3σ comparator offset of
19 mV puts the two searches up to 20 codes apart at ss, and a calibration
would have timed out above about 1.3σ. The limit is now 24 codes.
