# Bazora receive lane

Bazora is the receive slice of an accelerator's host link on SKY130 at 1.8 V.
It takes a 1 GBd NRZ signal from the pad to 16-symbol words. The analog path
runs at quarter rate: a calibrated termination, a CTLE with a fixed boost,
four interleaved track-and-holds and four 3-bit flash sub-ADCs that share one
reference ladder. Equalisation is digital. A 3-tap FFE and a 2-tap DFE work on
the ADC codes, and sign-sign LMS trains their taps on a model of the link built
from the channel's S-parameters. This converter-based receiver with trained
digital taps is the design's own technique, and it is present from the first
lane. The logic that runs the equaliser in hardware is not built yet, and a
bit-exact model of it stands in.

## 1 Block diagram

```
 bench TX ── TX pad ── channel (coupled RLGC ladder, via stub, package) ──┐ rxp/rxn
 ┌─────────────────────────────── bazora_lane ───────────────────────────┴──────┐
 │ rx_pad ── rx_term ── rx_ctle ──┬── rx_th 0..3 ── 7 × rx_cmp each ── t0..t3   │
 │             ▲ term code        │        ▲ rx_ladder (7 references, vcm)       │
 │ rx_bias (iref mirrors, ladder current ∝ 1/(F + code))                        │
 │ rx_clkbuf: clk0..3 → track, compare (break before make, pd gating), clk250   │
 └──────────────────────────────────────────────────────────────────────────────┘
```

The leaf cells are xschem schematics in `xschem/`, and the lane above them is
SPICE (`spice/bazora_lane.spice`). The bench channel (`channel/`) is one RLGC
description that writes both the Touchstone files and the ngspice ladder. The
model (`model/`) turns the Touchstone data into causal pulse responses,
multiplies in the front end measured at the corner, chooses the sampling
phase, and trains a bit-exact copy of the FFE, DFE and LMS.

## 2 Results

The figures below come from one run of `.ci/run` on a clean clone on
2026-12-19, which runs `signoff run signoff/lane.toml` (run `lane-ci`). Every
transistor figure is from the schematic netlists, with junction areas and
estimated wire loads, since no block is drawn yet. Each lane run sends 160 PRBS7
symbols and compares 132 bits after 16 settling symbols, at each corner.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| PRBS7 bit errors, trained taps | 0 | 0 | 0 | 0 | schematic, 132 bits a corner |
| bits compared | ≥ 127 | 132 | 132 | 132 | schematic |
| energy, analog path with clock buffers (pJ/bit) | ≤ 28 | 16.3 | 15.2 | 17.5 | schematic, over the 132 compared bits |
| eye height at the ADC input, model against transistors (%) | ≤ 20 | 0.9 | 37.2 | 5.6 | model and schematic, same bits and instants |
| comparator offset sigma (mV) | ≤ 8 | 6.28 | | | schematic, 30 mismatch samples at tt |
| ADC threshold error at the termination's code (mV) | ≤ 3 (project row) | 0.26 | 5.2 | 12.2 | schematic |
| timing margin at 1e-12 (UI), stretch | ≥ 0.2 | 0.196 | 0.110 | 0.238 | model estimate |

The eye height row is met at tt and ff and not at ss. The eye heights agree
better than the single samples do. At tt the held samples differ from the
model's by 68 mV RMS, because the track-and-holds that share the CTLE output
disturb each other's samples (design review, section 3). The timing margin is
a model estimate from peak-distortion analysis with 2 mV RMS noise, 2 ps RMS
jitter and 8 mV comparator offset sigma at 3σ, and it is no measured error
rate.

The calibration loop is not built. Each lane run sets the termination code
that brings rx_term nearest 100 Ω at its corner by a search on the schematic
(32 at tt, 40 at ss, 26 at ff), which stands in for calibration without its
comparator offset. The termination rows of the specification stay open until
the calibration replica and its logic exist. At mid code 32 the `term` deck
gives the figures below (schematic, pads and CTLE input included).

| corner | Rdiff (Ω) | worst return loss, 50 MHz to 1 GHz (dB) | Rdiff at code 0 and 63 (Ω) |
|---|---|---|---|
| tt | 100.1 | −19.0 | 180.0, 70.0 |
| ss | 110.5 | −17.9 | 198.6, 77.3 |
| ff | 90.9 | −19.1 | 163.4, 63.6 |

The block figures that the lane bench measures and passes to the model at
each corner are listed below (run `lane-ci`, schematic).

| figure | tt | ss | ff |
|---|---|---|---|
| CTLE boost at 500 MHz into its real load (dB) | 9.39 | 8.71 | 9.50 |
| CTLE −3 dB bandwidth (GHz) | 2.74 | 1.71 | 1.97 |
| CTLE DC gain | 0.69 | 0.73 | 0.63 |
| bench clock edge to hold instant (ns) | 0.404 | 0.497 | 0.320 |
| sampling instant after launch, from the model (ns) | 7.938 | 7.984 | 7.812 |
| trained taps pre, post, h1, h2, dlev | −1, −3, 3, −7, 98 | 0, −1, 1, −6, 96 | 0, −2, 2, −14, 97 |

The taps are trained by the model's bit-exact sign-sign LMS on the model's own
codes over 1024 words (16.4 µs), and then frozen for the transistor codes.
The channel loses 14.0 dB at 500 MHz (`python3 -m channel.build` in the same
run, from the channel description, `doc/channel_loss.png`). The eye at the
ADC input at tt, transistors against the model, is in `doc/eye_tt.png`.

![channel loss](doc/channel_loss.png)

![eye at tt](doc/eye_tt.png)

Not yet built or not yet met, and so listed in `signoff/pending`: the
calibration replica and the SystemVerilog logic (so the termination, return
loss, training, logic and flow rows), the drawn sub-ADC (DNL), the faults, the
eye agreement at ss and the ADC thresholds at ss and ff.

## 3 Commands

Two commands do all set-up on a fresh machine (Python packages, and Tcl where
it is missing) and build everything from source. The first runs the whole
transistor lane at the typical corner. The second runs the project's tests.

```
make lane
make test
```

`make lane CORNER=ss` runs another corner. `.ci/run` runs the tests and then
`signoff run` on each configuration in `signoff/`. `make plots` writes the two
PNGs in `doc/` again, the eye from the tt lane run of the last signoff run.

## 4 Tools

The project needs ngspice, xschem with the SKY130 kit under `$PDK_ROOT`, Tcl,
Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest, and the sign-off
command `signoff`. Only a run of `signoff run signoff/lane.toml` whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
is listed in `signoff/pending`, which holds every row, cell and fault of the
specification that is not met or not built yet.

## 5 Files

The files are laid out as listed below.

| path | contents |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `spice/bazora_lane.spice` | lane above the leaves, with estimated wire loads |
| `benches/` | block decks and `lane.tcl`, the lane's characterisation, training and PRBS run |
| `channel/` | bench channel description, Touchstone and ladder writer |
| `model/` | link model, bit-exact equaliser, budget |
| `scripts/` | netlisting and the device-kind check of the IP netlists |
| `signoff/` | configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
| `tests/` | project tests and their cases |
