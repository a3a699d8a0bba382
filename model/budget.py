# ==============================================================================
# budget.py  -  peak distortion, sampling phase and margins
# ==============================================================================
import itertools
import math

import numpy as np

from model import equaliser as eq
from model import link

# ------------------------------------------------------------------------------
# Error rate and offset allowance
# ------------------------------------------------------------------------------
Q_BER          = 7.034      # Gaussian tail at 1e-12
OFFSET_SIGMAS  = 3.0        # comparator offset allowance, in sigma
WINDOW_UI      = 0.2        # phase window scored by the sampling-phase search


def allowance_mv(offset_sigma_mv=link.OFFSET_SIGMA_MV, noise_rms_mv=link.NOISE_RMS_MV):
    """Offset and noise that every sample must clear at 1e-12."""
    return OFFSET_SIGMAS * offset_sigma_mv + Q_BER * noise_rms_mv


# ------------------------------------------------------------------------------
# Cursors
# ------------------------------------------------------------------------------
def cursors(pulse, t_main_s):
    """Pulse samples one UI apart; the result maps lag k to c_k (mV)."""
    first = -int(math.floor(t_main_s / link.UI_S))
    last = int(math.floor((pulse.t_s[-1] - t_main_s) / link.UI_S))
    lags = np.arange(first, last + 1)
    return dict(zip(lags.tolist(), pulse.at(t_main_s + lags * link.UI_S).tolist()))


def slope_cursors(pulse, t_main_s):
    step = pulse.dt_s
    later = cursors(pulse, t_main_s + step)
    earlier = cursors(pulse, t_main_s - step)
    return {k: (later.get(k, 0.0) - earlier.get(k, 0.0)) / (2 * step) for k in later}


# ------------------------------------------------------------------------------
# Peak distortion with the flash converter and the integer equaliser
# ------------------------------------------------------------------------------
def _bounds(c, known, bits_at, widen):
    """Range of one sample given the bits at the `known` lags."""
    centre = sum(c.get(k, 0.0) * bits_at[k] for k in known)
    rest = sum(abs(v) for k, v in c.items() if k not in known) + widen
    return centre - rest, centre + rest


def _code(v_mv, thresholds_mv):
    return int(np.sum(v_mv > np.asarray(thresholds_mv)))


def _threshold(t_sum, thresholds_mv):
    """Voltage that v_n must exceed for 16 x_n >= t_sum, infinite at the ends."""
    x_needed = -((-t_sum) // eq.MAIN)
    if x_needed % 2 == 0:
        x_needed += 1
    code = (x_needed + eq.CODE_MAX) // 2
    if code <= 0:
        return -math.inf
    if code > eq.CODE_MAX:
        return math.inf
    return float(thresholds_mv[code - 1])


def pda_margin(c, taps, thresholds_mv, widen_mv=0.0):
    """Worst single-side margin (mV) of the decision at the ADC input.

    Bits at lags -1, 1 and 2 of the decided symbol are enumerated, every
    other cursor takes its worst sign. The neighbours that feed the pre and
    post taps are quantised at the worst end of their own range, widened by
    `widen_mv`. Past decisions are taken as right.
    """
    margins = []
    for b_next, b_now, b_1, b_2 in itertools.product((-1, 1), repeat=4):
        # v_n, v_n+1, v_n-1 by lag from each sample
        now = _bounds(c, (-1, 0, 1, 2), {-1: b_next, 0: b_now, 1: b_1, 2: b_2}, 0.0)
        after = _bounds(c, (0, 1, 2, 3), {0: b_next, 1: b_now, 2: b_1, 3: b_2}, widen_mv)
        before = _bounds(c, (-2, -1, 0, 1), {-2: b_next, -1: b_now, 0: b_1, 1: b_2}, widen_mv)

        x_after = [2 * _code(v, thresholds_mv) - eq.CODE_MAX for v in after]
        x_before = [2 * _code(v, thresholds_mv) - eq.CODE_MAX for v in before]
        sums = [taps.h1 * b_1 + taps.h2 * b_2 - taps.pre * xa - taps.post * xb
                for xa in x_after for xb in x_before]

        if b_now > 0:
            margins.append(now[0] - _threshold(max(sums), thresholds_mv))
        else:
            margins.append(_threshold(min(sums), thresholds_mv) - now[1])
    return float(min(margins))


# ------------------------------------------------------------------------------
# Sampling phase
# ------------------------------------------------------------------------------
def window_margin(pulse, t_main_s, taps, thresholds_mv, widen_mv, window_ui=WINDOW_UI):
    """Worst margin less the allowance over the instant +- window_ui."""
    steps = int(round(window_ui * link.SAMPLES_PER_UI))
    return min(pda_margin(cursors(pulse, t_main_s + k * pulse.dt_s), taps, thresholds_mv,
                          widen_mv) - widen_mv for k in range(-steps, steps + 1))


def choose_phase(pulse, thresholds_mv, widen_mv, trained_taps):
    """Instant of the main cursor whose trained taps keep the widest margin.

    Candidates span one UI centred on the pulse peak, one grid step apart.
    `trained_taps(t_main_s)` returns the taps that ADAPT reaches there. The
    score is the worst margin over +- WINDOW_UI, as wide as the timing
    margin asked of the lane, because the flash converter makes the margin
    jump as the neighbours cross a threshold.
    """
    peak = pulse.t_s[int(np.argmax(pulse.p_mv))]
    steps = link.SAMPLES_PER_UI
    best = None
    for offset in range(-steps // 2, steps // 2):
        t_main = peak + offset * pulse.dt_s
        taps = trained_taps(t_main)
        score = window_margin(pulse, t_main, taps, thresholds_mv, widen_mv)
        if best is None or score > best[1]:
            best = (t_main, score, taps)
    return best


# ------------------------------------------------------------------------------
# Voltage and timing budget
# ------------------------------------------------------------------------------
def voltage_budget(pulse, t_main_s, taps, thresholds_mv,
                   offset_sigma_mv=link.OFFSET_SIGMA_MV, noise_rms_mv=link.NOISE_RMS_MV,
                   jitter_rms_ps=link.JITTER_RMS_PS):
    """Single-side budget at the ADC input (mV) for the chosen instant."""
    c = cursors(pulse, t_main_s)
    widen = allowance_mv(offset_sigma_mv, noise_rms_mv)
    clean = pda_margin(c, taps, thresholds_mv, 0.0)
    impaired = pda_margin(c, taps, thresholds_mv, widen)
    slope = sum(abs(v) for v in slope_cursors(pulse, t_main_s).values())

    budget = {
        "cursor_mv":     c[0],
        "isi_mv":        c[0] - clean,
        "neighbour_mv":  clean - impaired,
        "offset_mv":     OFFSET_SIGMAS * offset_sigma_mv,
        "noise_mv":      Q_BER * noise_rms_mv,
        "jitter_mv":     Q_BER * jitter_rms_ps * 1e-12 * slope,
    }
    budget["margin_mv"] = (impaired - budget["offset_mv"] - budget["noise_mv"]
                           - budget["jitter_mv"])
    return budget


def phase_margins(pulse, t_main_s, taps, thresholds_mv, widen_mv, reach_ui=1.0):
    """Quantised PDA margin less the allowance at offsets from the instant."""
    steps = int(round(reach_ui * link.SAMPLES_PER_UI))
    offsets = np.arange(-steps, steps + 1)
    margins = np.array([pda_margin(cursors(pulse, t_main_s + k * pulse.dt_s), taps,
                                   thresholds_mv, widen_mv) - widen_mv for k in offsets])
    return offsets * pulse.dt_s / link.UI_S, margins


def open_width(offsets_ui, margins):
    """Distance to the first closed phase on each side of offset 0 (UI).

    The crossing is interpolated between grid points. A margin below zero
    at offset 0 gives zero on both sides.
    """
    centre = int(np.argmin(np.abs(offsets_ui)))
    if not margins[centre] >= 0:
        return 0.0, 0.0
    sides = []
    for direction in (-1, 1):
        k = centre
        while 0 <= k + direction < len(margins) and margins[k + direction] >= 0:
            k += direction
        if not 0 <= k + direction < len(margins):
            sides.append(abs(offsets_ui[k]))
            continue
        inside, outside = margins[k], margins[k + direction]
        fraction = inside / (inside - outside) if np.isfinite(outside) else 0.0
        step = abs(offsets_ui[k + direction] - offsets_ui[k])
        sides.append(abs(offsets_ui[k]) + fraction * step)
    return sides[0], sides[1]


def timing_margin(pulse, t_main_s, taps, thresholds_mv,
                  offset_sigma_mv=link.OFFSET_SIGMA_MV, noise_rms_mv=link.NOISE_RMS_MV,
                  jitter_rms_ps=link.JITTER_RMS_PS):
    """Smaller of the early and late margins at 1e-12, jitter taken off (UI)."""
    widen = allowance_mv(offset_sigma_mv, noise_rms_mv)
    offsets, margins = phase_margins(pulse, t_main_s, taps, thresholds_mv, widen)
    early, late = open_width(offsets, margins)
    jitter_ui = Q_BER * jitter_rms_ps * 1e-12 / link.UI_S
    return {"early_ui": early, "late_ui": late,
            "jitter_ui": jitter_ui, "margin_ui": min(early, late) - jitter_ui}
