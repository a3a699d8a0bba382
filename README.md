# Bazora receive lane

Bazora is the receive slice of an accelerator's host link on SKY130 at 1.8 V.
It takes a 1 GBd NRZ signal from the pad to 16-symbol words. The analog path
runs at quarter rate: a calibrated termination, a CTLE with a fixed boost,
four interleaved track-and-holds and four 3-bit flash sub-ADCs that share one
reference ladder. The track switches are lvt NMOS devices whose gates are
boosted from a rail, not the transmission gates of the specification, which
barely conduct at ss, 1.71 V and −40 °C (design review, finding W1). Each
boost capacitor's bottom plate is held at vss until the gate has taken its
first charge and is then lifted to the rail, so the drivers stay within the
kit's voltage range (design note 3.37). At the compare edge each comparator's
input devices draw their channel charge from the hold capacitor, and a dummy
on each input, clocked with the comparator, gives the same charge back
(design note 5.24). One sub-ADC, its track-and-hold and seven comparators, is
drawn in Magic, 118.3 × 121.6 µm, and its extracted netlist takes the
schematic's place in every lane run; its comparators trip within 3.1 mV of
their ladder taps at every corner (design note 5.33). Equalisation is digital. A 3-tap FFE and a 2-tap DFE work on
the ADC codes, and sign-sign LMS trains their taps. The lane calibrates its
termination against a bench reference resistor and trains itself from reset,
and the taps are first trained on a model of the link built from the channel's
S-parameters. This converter-based receiver with trained digital taps is the
design's own technique.

## 1 Block diagram

```
 bench TX ── TX pad ── channel (coupled RLGC ladder, via stub, package) ──┐ rxp/rxn
 ┌─────────────────────────────── bazora_lane ───────────────────────────┴──────┐
 │ rx_pad ── rx_term ── rx_ctle ──┬── rx_subadc 0..3 (rx_th, 7 rx_cmp) ─ therm ──┼─┐
 │             ▲ term_code        │        ▲ rx_ladder (7 references, vcm)       │ │
 │ rx_termcal (replica, rref, rx_cmp) ── cal_out ◄── cal_code, cal_swap, cal_en  │ │
 │ rx_bias (iref mirrors, ladder current ∝ 1/(F + code))                        │ │
 │ rx_boost (vbt rail for the boosted track and equaliser gates)                │ │
 │ rx_clkbuf: clk0..3 → track, equalise, compare (break before make), clk250    │ │
 └──────────────────────────────────────────────────────────────────────────────┘ │
   rx_logic: retime, deserialise, FFE, DFE, LMS, calibration, sequencer, PRBS7, ◄──┘
             registers → word[15:0], codes[47:0], clk62
```

The leaf cells are xschem schematics in `xschem/`, and so is the sub-ADC
`rx_subadc`, one track-and-hold with its seven comparators. The lane above
them is SPICE (`spice/bazora_lane.spice`), with the estimated wire loads. The logic (`rtl/`) is synthesisable
SystemVerilog and is simulated in Icarus. The bench channel (`channel/`) is
one RLGC description that writes both the Touchstone files and the ngspice
ladder. The model (`model/`) turns the Touchstone data into causal pulse
responses, multiplies in the front end measured at the corner, adds the
track-and-holds' residue fitted at the corner, chooses the sampling phase and
writes the ADC codes on which the logic trains.

Each lane run measures the blocks at its corner, calibrates the termination
with the transistor replica and the logic's search, trains the logic in Icarus
from reset to frozen taps on the model's codes, and then runs the whole
transistor lane. The lane transient runs as two segments at once, each on
half of the compared bits after 8 settling symbols of its own, and their
samples join into one sequence. Every segment's line, and the model's, rests
at the common mode before its first symbol, and both segments hold the six
symbols after the join, where their held samples must agree within 3 mV RMS
(design note 5.20). The codes are taken from the comparator outputs at the
edges of `clk250`, 1.6 ns after the lane's pin, as rx_retime takes them
(below). They go through the logic in FROZEN mode, and its words are compared
with the bits sent. The model's Python equaliser decides the same codes with
the same taps as a cross-check, and the bench fails unless the two agree bit
for bit. The in-situ ADC thresholds and the seam are read from each
sub-ADC's latches 2.5 ns after its own compare edge.

rx_logic takes the comparator outputs `therm0..3` in rx_retime on `clk250`,
which the lane drives from phase 0: sub-ADC 0 on a rising edge, sub-ADCs 1
and 2 on the falling edge after it and sub-ADC 3 on the next rising edge,
so that each rising edge closes four consecutive symbols. Each capture is
meant to take the conversion whose compare edge comes last before its
`clk250` edge, and the outputs of sub-ADCs 0 and 2 are still settling when
the edge leaves the lane. The clock tree from the lane's `clk250` pin to
rx_retime's flip-flops must therefore delay `clk250` by an amount inside the
range below, within which every capture of the lane run takes its own
conversion. The lane bench finds the range by taking the outputs at the
delayed edges on a 10 ps grid from 0 to 3.5 ns, over all 137 symbols in use
(run `lane-ci34`, schematic blocks and the extracted sub-ADC, 7 fF on each
comparator output for wire and a flip-flop's D input, 30 fF on `clk250`).
The range is for an ideal sampling instant, so the flip-flops' setup and
hold times come off its ends. With `clk250` taken straight from the pin, the
lane makes errors at tt and ss, and the PRBS rows are decided on the codes
taken 1.6 ns after the pin at every corner. The SDC of the logic's flow is
to give `therm*` input delays from this range.

The range and the captures with no delay are listed below. The scan starts
at no delay, so the 0.00 ns at ff means that every capture there takes its
own conversion straight from the pin.

| corner | least delay (ns) | most delay (ns) | captures of another conversion with no delay, of 137 | bit errors in 128 with no delay |
|---|---|---|---|---|
| tt | 0.23 | 2.69 | 25 | 14 |
| ss | 0.79 | 3.01 | 54 | 33 |
| ff | 0.00 | 2.50 | 0 | 0 |

The `stress` bench runs the clock buffers, the boost rail, four
track-and-holds with their 28 comparators at full swing, a fifth
track-and-hold behind the CTLE under ±0.2 V pad steps, and the termination,
replica, ladder and bias at their operating points, through a `pd` toggle
and a wake. It reads the largest VGS, VGD or VDS and the largest forward
junction bias of every MOSFET held for 10 ps or more, against the 1.95 V and
0.3 V within which the kit's 1.8 V models are valid (design note 5.21). The
supply is on at its operating point from the first instant of the run, so
the bench does not cover power-up from a supply ramp.

## 2 Results

The figures below come from one run of `.ci/run` on a clean clone with an
empty HOME on 2026-12-22, which runs `signoff run` on `signoff/lane.toml` and
`signoff/subadc.toml` (run `lane-ci34`). The sub-ADC is drawn, and every
bench that holds it (lane, model residue deck, `dnl`, stress, `subadc`)
simulates its extracted layout, capacitance only. The other blocks are
schematic netlists with junction areas and estimated wire loads between
blocks. Each lane run sends 156 PRBS7 symbols and compares 128 bits, one
whole PRBS7 period, after 8 settling symbols, at each corner.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| PRBS7 bit errors, logic's trained taps | 0 | 0 | 0 | 0 | schematic and extracted sub-ADC, codes taken at `clk250` 1.6 ns after the lane's pin, logic in FROZEN mode |
| bits compared | ≥ 127 | 128 | 128 | 128 | schematic |
| `clk250` delay at which every capture takes its own conversion, least and most (ns) | ≤ 1.6, ≥ 1.6 (project rows) | 0.23, 2.69 | 0.79, 3.01 | 0.00, 2.50 | schematic and extracted sub-ADC, 137 captures |
| PRBS7 bit errors with `clk250` straight from the lane's pin | recorded, no limit | 14 | 33 | 0 | schematic and extracted sub-ADC |
| termination after calibration, at the temperature of calibration (Ω), worst of 1.1, 1.2, 1.3 V | 94 to 106 | 102.7 | 103.0 | 103.5 | schematic, code from the logic |
| termination, 30 mismatch samples (Ω) | 94 to 106 (project row) | 100.7 to 104.2 | | | schematic, range of the samples |
| calibration succeeds, 30 mismatch samples | every sample (project row) | 30 of 30 | | | schematic and the logic |
| return loss, 50 MHz to 1 GHz (dB) | ≤ −16 | −18.3 | −18.1 | −18.5 | schematic |
| return loss, stretch (dB) | ≤ −20 | −18.3 | −18.1 | −18.5 | schematic, missed |
| comparator offset sigma (mV) | ≤ 8 | 4.22 on 30 samples, 6.1 expected | | | schematic comparator, 30 mismatch samples at tt; expected sigma by device group |
| sub-ADC DNL (LSB) | ≤ 0.5 at ss | | 0.010 | | extracted layout, `dnl` bench |
| sub-ADC trip points against the ladder taps (mV) | ≤ 5 (project row) | 2.59 | 2.28 | 3.04 | extracted layout, `dnl` bench, no mismatch |
| sub-ADC alone, decisions wrong 10 mV either side of each tap | 0 (project row) | 0 | 0 | 0 | extracted layout, `subadc` bench |
| energy, analog path with clock buffers (pJ/bit) | ≤ 28 | 25.3 | | | schematic and extracted sub-ADC, over the 128 compared bits |
| training, reset to frozen taps (µs) | ≤ 100 | 18.22 | 18.22 | 18.22 | logic in Icarus on the model's codes |
| eye height at the ADC input, model against transistors (%) | ≤ 20 | 10.5 | 11.0 | 4.1 | model and transistors, same bits and instants |
| held samples against the model, RMS (mV) | ≤ 19 (project row) | 9.2 | 8.7 | 7.1 | model and transistors, 128 samples |
| transient segments at their join, RMS over six symbols (mV) | ≤ 3 (project row) | 0.64 | 0.54 | 0.83 | transistors, both segments' held samples |
| ladder thresholds at the calibrated code (mV), worst of 1.1, 1.2, 1.3 V | ≤ 3 (project row) | 0.16 | 2.53 | 2.60 | schematic |
| ADC thresholds in the lane, read from held voltages and codes (mV) | ≤ 5 (project row) | 5.45 | 9.13 | 5.05 | extracted sub-ADC, missed |
| tracking time constant (ns) | ≤ 0.3 (project row) | 0.178 | 0.290 | 0.134 | schematic, clock deck |
| 1 mV decision before the equaliser takes 1 % (ps) | ≥ 100 (project row) | 433 | 138 | 592 | schematic, clock deck |
| equaliser pulse while `pd` toggles, against a steady one | ≥ 0.9 (project row) | 0.986 | 0.990 | 0.991 | schematic, clock deck |
| largest VGS, VGD or VDS of any MOSFET, held 10 ps, supply on from the start (V) | ≤ 1.95 (project row) | 2.09 | 2.25 | 2.18 | extracted sub-ADC, stress bench, missed |
| largest forward junction bias, held 10 ps, supply on from the start (V) | ≤ 0.3 (project row) | 0.271 | 0.237 | 0.318 | extracted sub-ADC, stress bench, missed at ff |
| timing margin at 1e-12 (UI), stretch | ≥ 0.2 | 0.268 | 0.266 | 0.316 | model estimate |
| logic bench failed checks, cases | 0, ≥ 9 | 0, 20 | | | logic in Icarus around the model |
| calibration time-out flagged, unknown outputs after reset | ≥ 1, 0 | 1, 0 | | | logic in Icarus |
| routed logic: violations, slack at slow and fast | 0, ≥ 0 | | not built | | OpenROAD flow needed |

The timing margin is a model estimate from peak-distortion analysis with
2 mV RMS noise, 2 ps RMS jitter and 8 mV comparator offset sigma at 3σ, at the
model's own trained taps. It is the one-sided distance from the chosen phase
to the edge of a worst-pattern eye, not a statistical contour, and no
measured error rate. 128 bits a corner prove no low error rate either. The
sampling instant is the one whose trained taps keep the widest worst margin
over ±0.2 UI (design note 4.7). The logic's own PRBS7 checker counted no
flip at tt, ss or ff up to its last word of sampled codes. The logic decides
whole words, so mid-scale codes follow the last sample in its frozen run, and
no decision on them is compared.

The drawn sub-ADC's seven comparators trip within 3.1 mV of their ladder taps
at every corner in the `dnl` bench, which drives the extracted block through
the CTLE's own output resistance. Each comparator's input devices draw their
channel charge from the hold capacitor at the compare edge, and a dummy on
each input gives it back (design notes 5.24, 5.27 and 5.33). Before, every
outer threshold acted about 9 % outside its tap, 18.5 to 21.3 mV. The
comparator's offset sigma is expected at 6.1 mV, the estimate by device
group from the kit's mismatch model, and offsets and the calibration's
tolerance are to be budgeted on that figure. The `offset` bench reads
4.22 mV on the schematic comparator, but that is one draw of 30 samples,
which fixes a sigma only to about a quarter, and it reads low (7.31 mV in
run `lane-ci26`, before the drain nodes were fully reset between
decisions).

Four project rows are open and listed in `signoff/pending`. In the lane the worst in-situ threshold error reads 5.45, 9.13 and
5.05 mV at tt, ss and ff, where the `dnl` bench on the same block reads 2.59,
2.28 and 3.04 mV. The figure moves with the samples that land near a
threshold, which follow the model's trained taps, the sampling instant and
the bits compared: it read 7.42, 2.27 and 4.05 mV in run `lane-ci30`, which
compared the bits from the 17th symbol, and 4.86, 2.95 and 7.12 mV in run
`lane-ci28`. The four-input comparators turn
the common-mode gap between hold pair and ladder into a gain error, and the
ladder's centre is lifted above the CTLE's common mode for it (design note
5.31).

The stress bench holds the supply on from the start of its run. It finds
two cases outside the kit's range, both at the equaliser's first pulses
after the clocks start, while the hold nodes still sit at their leakage
level (design notes 3.37, 5.22 and 5.23). The equaliser
switch sees 2.09, 2.25 and 2.18 V from gate to drain at tt, ss and ff, and at
ff the top switch of its boost driver sees its body 0.32 V below its drain on
vdd. The schematic sub-ADC gave 0.293 V there in run `lane-ci26`; the drawn
block's wiring on the boosted node takes it over 0.3 V. A ranking of every
device of the ff stress deck (design runs thf-st-base and thf-st-new) found
more devices beyond 1.95 V than the worst one: the track switches at 2.137
and 2.124 V, their dummies up to 2.094 V, the gate and top switches of the
boost drivers up to about 2.01 V, and two pfets of rx_clkphase at 1.965 and
1.957 V, whose nfets were already beyond it. The review had found the boost
drivers at 2.45 V and 0.70 V forward. Power-up fails both limits by far.
With the supply ramped from 0 V in 100 ns or less, the top switch of the
equaliser's boost driver in the drawn track-and-hold is forward-biased well
beyond 0.3 V and the equaliser switch sees more than 1.95 V in its first
pulses. Slower ramps were not run.

The CI run and each bench's cost are listed below. Run `lane-ci34` took
17.02 minutes on 8 cores and 80.66 CPU minutes with nothing else on the
machine, within CI's 30 minutes and 150 CPU minutes. The CPU time grows with
the machine's load: run `lane-ci32`, with a logic simulation and an
OpenROAD run beside it, took 143.21 CPU minutes and 40.80 minutes, and run
`lane-ci33`, on the same code with an OpenROAD run beside it for about half
of it, 117.68 CPU minutes and 28.08 minutes, both before the capture scan. Each lane segment has run
3.5 ns longer since run `lane-ci34`, for the scan of the capture range. The two
configurations run at once. The ff lane bench sets the lane
configuration's wall time, and the drawn sub-ADC's configuration takes under
2 minutes beside it. The lane and model benches at one corner share their
block decks: the first to reach a deck runs it and the other copies its
results (design note 5.29). The model and term benches run ngspice at a
lower priority, except for the decks that they share. The lane transient's
cost follows the MOSFET instances that it evaluates, and the drawn
track-and-hold's wider fingers cut the ff segments from 1679.2 to 1401.8
CPU s (design run thf-lane-ff, design notes 5.30 and 5.36). Each segment now
settles over 8 symbols in place of 16. The runs named `tm-` timed one bench
alone at tt on the drawn block of run `lane-ci30`, before the wider fingers.

| step | CPU minutes, timed alone | budget (CPU minutes) | run |
|---|---|---|---|
| `make test` (pytest, synthesis check, layout) | 1.7 in CI | 3 | `lane-ci34` |
| `lane`, block decks and two transient segments, a corner | 8.1 at tt; 32.9 at ff with 16 settling symbols and no capture scan | 28 a corner | design runs `cap-tt2`, `thf-lane-ff` |
| `model`, a corner, its block decks shared with `lane` | 7.1 at tt unshared | 6 a corner | design run `tm-model` |
| `term`, three corners with 30 samples each (CI runs the samples at tt alone) | 6.5 at tt with its 30 samples | 20 | design run `tm-term` |
| `clock_hold`, a corner | 4.2 at tt | 4 a corner | design run `tm-clock_hold` |
| `dnl`, a corner | 5.0 at tt | 2 a corner | design run `tm-dnl` |
| `stress`, a corner | 3.7 at tt | 3 a corner | design run `tm-stress` |
| `offset`, 30 samples | 3.9 | 4 | design run `tm-offset` |
| `logic` | 1.7, 0.7 wall | 2 | design run `logic-children` |
| faults: the logic bench, the model bench at ss | not timed alone | 10 | `lane-ci34` |
| `signoff/subadc.toml`: DRC, LVS, extraction, `subadc` at three corners, two faults | 1.08 in CI | 4 | `lane-ci34` |
| whole `.ci/run`, 8 cores | 80.66 (17.02 wall) | 150 (30 wall) | `lane-ci34` |

The termination is calibrated at each input common mode as the lane would be
in the field, and its figures hold at the temperature of calibration. The
code is found once, at reset or restart, and nothing tracks temperature
afterwards, so a large change of temperature after calibration takes the
termination outside 100 Ω ±6 %. A restart recalibrates it and retrains the
lane. The codes and figures of the `term` bench are listed below
(run `lane-ci34`, schematic, pads and CTLE input included).

| corner | codes at 1.1, 1.2, 1.3 V | Rdiff at 1.1, 1.2, 1.3 V (Ω) | worst return loss (dB) | mid code 32 from reset (Ω, dB) | step (%) |
|---|---|---|---|---|---|
| tt | 29, 29, 29 | 102.7, 101.8, 101.5 | −18.3 | 98.0, −18.5 | 2.04 |
| ss | 44, 43, 42 | 101.7, 102.1, 103.0 | −18.1 | 116.1, −16.5 | 2.04 |
| ff | 16, 15, 15 | 103.1, 103.5, 103.1 | −18.5 | 81.5, −17.0 | 2.04 |

The block figures that the lane, model and clock_hold benches measure at each
corner are listed below (run `lane-ci34`). The clock power and the residue
come from the residue deck, which holds the drawn sub-ADCs, so they take in
its compare clock tree and hold-node wiring; the rest are from schematic
decks.

| figure | tt | ss | ff |
|---|---|---|---|
| calibrated termination code at 1.2 V | 29 | 43 | 15 |
| front-end boost at 500 MHz at a tracking hold capacitor (dB) | 9.80 | 8.66 | 10.11 |
| CTLE −3 dB bandwidth at its output (GHz) | 1.06 | 0.79 | 1.50 |
| front-end DC gain at the hold capacitor | 0.693 | 0.735 | 0.644 |
| bench clock edge to hold instant, where the switch lets go (ns) | 0.471 | 0.581 | 0.368 |
| skew of the four hold instants (ps) | 11.1 | 22.7 | 4.7 |
| tracking time constant, worst of two common modes (ns) | 0.178 | 0.290 | 0.134 |
| comparator 1 mV decision after the compare edge (ns) | 0.584 | 0.864 | 0.431 |
| clock buffer power in the lane's front end (mW) | 4.64 | 4.25 | 5.05 |
| track-and-hold residue β, α₁, α₃ | −0.330, 0.115, 0.003 | −0.347, 0.066, −0.005 | −0.188, 0.051, 0.003 |
| held against linear response, before and after the residue terms (mV RMS) | 21.7, 3.51 | 32.0, 2.39 | 12.0, 2.43 |
| sampling instant after launch, from the model (ns) | 7.844 | 7.734 | 7.719 |
| logic's taps pre, post, h1, h2, dlev | 0, 1, −1, −11, 96 | −1, 0, 0, −13, 95 | 0, −1, 1, −12, 93 |

The channel loses 14.0 dB at 500 MHz (`python3 -m channel.build` in the same
run, from the channel description, `doc/channel_loss.png`). The eye at the
ADC input at tt, transistors against the model, is in `doc/eye_tt.png`.

![channel loss](doc/channel_loss.png)

![eye at tt](doc/eye_tt.png)

### Drawn sub-ADC

One sub-ADC, rx_subadc, is drawn in Magic by `scripts/layout/rx_subadc.tcl`
with its two parts, the track-and-hold and the comparator, drawn by
`scripts/layout/rx_subadc_th.tcl` and `scripts/layout/rx_subadc_cmp.tcl`
with the kit's device generators. The block measures 118.3 × 121.6 µm
(14,385 µm²): the seven comparators abut in a row at a 14 µm pitch, the
track-and-hold sits above them, the hold nodes and the seven ladder lines
cross between the two on met3, and the compare clock reaches every
comparator through an H-tree with 54.7 µm of wire to each (design notes
3.38, 5.30 and 5.32). `signoff run signoff/subadc.toml` checks the block
alone: no DRC error in the kit's KLayout deck or in Magic's full rules, an
LVS match, its extraction, one row at tt, ss and ff, and two planted
faults, one comparator's taps crossed in the wiring and the same slip in the
schematic, each caught by LVS. It ended in `SIGNOFF PASS` in run
`lane-ci34`. The track-and-hold is drawn with at most four fingers a device,
6 to 12 µm wide, because the extraction writes one MOSFET for every finger
and the lane transient's cost follows their number: the block extracts as
340 MOSFETs against 410 with 4 µm fingers (design note 5.30). The lane, model, `dnl` and stress benches of
`signoff/lane.toml` simulate the block's extracted netlist (capacitance
only); the clock, offset and term benches keep the schematic comparator and
track-and-hold for their own rows, and the front-end AC deck keeps them too,
because its AC analysis took six times as long on the drawn block (design
note 5.35).

The block's figures are listed below (extracted layout unless stated).

| figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| worst trip point against its ladder tap, `dnl` bench (mV) | ≤ 5 (project row) | 2.59 | 2.28 | 3.04 | `lane-ci34` |
| DNL (LSB) | ≤ 0.5 at ss | | 0.010 | | `lane-ci34` |
| comparator 3, both references on `l0`, trip point (mV) | | −0.66 | −0.22 | −0.94 | `lane-ci34` |
| decisions wrong 10 mV either side of each tap, block alone | 0 (project row) | 0 | 0 | 0 | `lane-ci34`, `subadc` bench |
| hold nodes `hp`, `hn`, wiring (fF) | | 166.1, 168.9 | | | design run thf-x2 |
| compare clock `cmp`, wiring (fF) | | 111.6 | | | design run thf-x2 |
| area (µm²) | | 14,385 | | | `lane-ci34`, analog configuration |

The `subadc` bench drives the block on ideal clocks at rx_clkbuf's crossings,
ideal ladder taps and a 222 Ω source, and holds levels 10 mV either side of
each tap. At 5 mV two or three decisions of the outer comparators were wrong
at each corner (design run sub-5), because with ideal taps the comparators do
not see the common-mode gap between hold pair and ladder that the lane gives
them, which moves their outer thresholds by 0.7 to 0.9 mV a millivolt
(design note 5.31). The 5 mV row on the trip points is judged in the `dnl`
bench, where that gap is the lane's.

Drawing the block changed three things in the comparator (design note 5.33).
Its drain nodes did not reset within a cycle once their wiring was added,
so each decision pulled the next by up to 5 mV; their reset devices grew from
0.42 to 0.7 µm. The charge-return dummies went from 1.6 to 1.5 µm for the
block's own hold-node wiring. The input row is interdigitated, and one drain
riser is trimmed toward the clock line, because a 0.04 fF difference in the
clock's coupling to the two drain nodes put about 2 mV of offset on every
comparator (design note 3.38). With the full reset the 1 mV decision at ss
takes 0.864 ns, so the equaliser's NAND stack went from 4 to 3 µm to start
the pulse later (design note 5.34).

![sub-ADC layout](doc/rx_subadc_layout.png)

### Crossed corners

`make crossed` runs the block benches, the `dnl` bench among them, once
outside CI at four crossings of the specification's ranges
(`benches/crossed.toml`): ss at 1.71 V and −40 °C; ff at 1.71 V and 105 °C;
ss at 105 °C with low resistors and capacitors; ff at −40 °C with high ones.
The figures below come from runs made before the comparator of design
notes 5.24, 5.27 and 5.33 and the drawn sub-ADC, and the crossings were not
run again with them. In run
crossed-6 (schematic, design note 3.20)
every crossing calibrates at 1.1, 1.2 and 1.3 V pad common mode, 100.5 to
102.5 Ω with return loss −17.9 dB or better, tracks with a time constant of
0.150 to 0.244 ns, decides 1 mV 135 to 568 ps before the equaliser takes
1 %, and trains the logic to FROZEN in 18.22 µs with model timing margins of
0.238 to 0.285 UI. Every junction stays within 0.3 V (0.21 to 0.28 V), and
at ss and −40 °C every device within 1.95 V. The equaliser switch at its
first pulses after the start reads 2.22 V at ff and 105 °C and 2.25 V at ss
with low resistors, the track switch behind the CTLE 2.23 V at ff with high
resistors, and the ADC thresholds at the calibrated code miss by 5.6 to
31.2 mV. `make lane-cold` ran the whole lane at ss, 1.71 V and −40 °C (run
lane-cold-4): 0 errors in 144 PRBS7 bits, eye agreement 2.13 %, held samples
2.67 mV RMS from the model's, segments within 1.33 mV at their join,
19.27 pJ/bit, and in-situ ADC thresholds 24.45 mV off. Each miss is listed
in `signoff/pending`.

Not yet built or not yet met, and so listed in `signoff/pending`: the
logic's OpenROAD flow and its five rows, the device voltages and the forward
junction bias at the equaliser's start-up and at power-up, the in-situ ADC thresholds at tt,
CI's time and CPU budget, the front-end boost at ff and the CTLE's bandwidth
against the plan, the track-and-hold's pedestal at ff, the hold instants'
skew at ss, the comparator's decision time at ss, its energy and the hold
capacitor's ratio to the comparators' load against the plan, the
termination's pad capacitance, and the crossed corners, which are to be run
again with the present comparator and the drawn sub-ADC (design notes,
sections 2, 3 and 5).

## 3 Registers

The register port of rx_logic is synchronous to clk62, and `reg_rdata` is a
combinational read of `reg_addr`. The registers are listed below.

| address | bits | field | reset | access | meaning |
|---|---|---|---|---|---|
| 0x00 | 2:0 | mode | 1 | RW | 0 ADAPT (slow-gear tracking after training), 1 FROZEN, 2 CAPTURE, 3 IDLE; reads 3 while idle; a write of 4 to 7 is ignored |
| 0x01 | 0 | restart | 0 | W | train again from CAL; clears the flags, the cycle count and IDLE |
| 0x01 | 1 | load | 0 | W | apply the staged taps, clear the equaliser history, FROZEN without training |
| 0x01 | 2 | wake | 0 | W | leave IDLE, or cancel a pending IDLE, to the mode held before it |
| 0x01 | 3 | clear_errors | 0 | W | clear the PRBS error count |
| 0x02 | 2:0 | state | 0 | R | 0 RESET, 1 CAL, 2 RANGE, 3 ADAPT, 4 FROZEN, 5 FAIL |
| 0x02 | 3 | cal_timeout | 0 | R, sticky | CAL timed out |
| 0x02 | 4 | range_timeout | 0 | R, sticky | RANGE timed out |
| 0x02 | 5 | adapt_timeout | 0 | R, sticky | ADAPT timed out |
| 0x02 | 6 | cal_ok | 0 | R | a calibration succeeded since reset or restart |
| 0x02 | 7 | locked | 0 | R | PRBS7 checker in sync |
| 0x02 | 8 | idle_pending | 0 | R | IDLE requested, waiting for the sequence to end |
| 0x02 | 9 | idle | 0 | R | IDLE, `pd` high |
| 0x03 | 5:0 | pre | 0 | R in force, W staged | FFE pre-cursor tap, signed |
| 0x04 | 5:0 | post | 0 | R in force, W staged | FFE post-cursor tap, signed |
| 0x05 | 6:0 | h1 | 0 | R in force, W staged | first DFE tap, signed |
| 0x06 | 6:0 | h2 | 0 | R in force, W staged | second DFE tap, signed |
| 0x07 | 7:0 | dlev | 64 | R in force, W staged | data level |
| 0x08 | 5:0, 13:8 | term_code, cal_code | 32, 32 | R | termination code, replica code |
| 0x09 | 15:0 | errors | 0 | R | PRBS checker flips while locked in FROZEN, saturating |
| 0x0A | 15:0 | cycles | 0 | R | clk62 cycles from reset or restart to FROZEN or FAIL |
| other | | | 0 | | reads 0, writes ignored (also writes to 0x02 and 0x08 to 0x0A) |

The sequence from reset is CAL, RANGE and ADAPT. CAL searches `cal_code` with
and without `cal_swap` and succeeds only when both codes lie inside 1 to 62 and
at most 24 codes apart, and then applies their mean to `term_code` once.
RANGE succeeds on a window of 256 codes with at least 32 codes at or below 2,
at least 32 at or above 5 and at most 192 on a rail. ADAPT runs the
model's schedule of 1024 words, gear 4 for the first 64, and succeeds when the
PRBS7 checker is in sync with no error over the last 64 words, else repeats
in the slow gear. The time-outs are 1024, 1024 and 4160 clk62 cycles, 99.3 µs
in all, and each sets its sticky flag and stops in FAIL.

## 4 Commands

Two commands do all set-up on a fresh machine (Python packages, and Tcl where
it is missing) and build everything from source. The first runs the whole
transistor lane at the typical corner. The second runs the project's tests,
with the synthesis check of the logic.

```
make lane
make test
```

`make lane CORNER=ss` runs another corner. `make crossed` runs the block
benches at the crossed corners, outside CI, and exits non-zero when a bench
fails there. `make lane-cold` runs the whole
lane at ss, 1.71 V and −40 °C, also outside CI. `make synth` runs Yosys on
rx_logic and fails on any latch or warning. `tclsh benches/logic.tcl` runs the
logic bench outside signoff. `.ci/run` runs the tests and then `signoff run` on
each configuration in `signoff/`, and prints the wall and CPU minutes of each
step and of the whole run (`ci_wall_minutes`, `ci_cpu_minutes`). `make plots`
writes the two PNGs in `doc/` again, the eye from the tt lane run of the last
signoff run. `make layout` draws the sub-ADC `rx_subadc` in Magic and writes
`build/layout/rx_subadc.gds` (part of `make build`), and `make
layout-picture` draws `doc/rx_subadc_layout.png` from it with KLayout.
`signoff run signoff/subadc.toml` checks the drawn sub-ADC alone.

## 5 Tools

The project needs ngspice, xschem and Magic with the SKY130 kit under `$PDK_ROOT`,
KLayout's Python (`$PYTHON_EXE`) for the layout picture, Tcl,
Icarus Verilog, Yosys with `read_slang`, Python 3 with numpy, scipy,
scikit-rf, matplotlib and pytest, and the sign-off command `signoff`. Only a
run of `signoff run` on a configuration (`signoff/lane.toml`,
`signoff/subadc.toml`) whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`, which holds every row, cell and fault of the specification
that is not met or not built yet.

## 6 Files

The files are laid out as listed below.

| path | contents |
|---|---|
| `xschem/` | leaf schematics, the sub-ADC cell `rx_subadc` and their symbols |
| `rtl/` | the lane's logic in SystemVerilog and its Yosys script |
| `spice/bazora_lane.spice` | lane above the leaves and the sub-ADC, with estimated wire loads between blocks |
| `benches/` | block decks, `lane.tcl` (characterisation, calibration, training and the PRBS run), `term.tcl`, `logic.tcl`, `dnl.sp` (the sub-ADC's trip points), `subadc.sp` (the drawn sub-ADC alone), `stress.sp` with its measure `stress.py` (device voltages), the Icarus testbenches in `benches/logic/` and `crossed.toml` for `make crossed` |
| `channel/` | bench channel description, Touchstone and ladder writer |
| `model/` | link model, bit-exact equaliser, budget |
| `scripts/` | netlisting, the device-kind check of the IP netlists, the synthesis check and the sub-ADC layout in `scripts/layout/` |
| `signoff/` | the lane's configuration, the drawn sub-ADC's (`subadc.toml`), the locked limits and the pending list |
| `doc/` | design review, design notes, plots and the sub-ADC's layout picture (from `make layout-picture`) |
| `tests/` | project tests, their cases and the planted faults |
