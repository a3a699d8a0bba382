# ==============================================================================
# pulse.py  -  causal pulse response from a sampled transfer
# ==============================================================================
"""Impulse and pulse responses from a transfer sampled at positive frequencies.

The steps follow Approaching Perfect Receiver Tolerance Tests, sections
"Embedding/de-embedding a channel model" (mirror, unwrap, interpolate along
the arc, IFFT), "MIPI C-PHY, D-PHY" (causality shift) and "Automotive"
(window). Time is kept absolute: t = 0 is the half-height point of the
launched pulse's leading edge, so the channel's delay stays in t.
"""
import numpy as np

PRE_UI        = 2           # time kept before t = 0 by the causality shift
TAIL_SHARE    = 0.1         # share of the span tapered at its end
PHASE_STEP    = np.pi / 2   # largest phase turn between adjacent records
PHASE_FLOOR   = 0.01        # of the peak magnitude, below which steps go unchecked


def _hz(freq_hz):
    return f"{freq_hz / 1e9:.4g} GHz" if freq_hz >= 1e9 else f"{freq_hz / 1e6:.4g} MHz"


# ------------------------------------------------------------------------------
# Record spacing and band
# ------------------------------------------------------------------------------
def check_phase_steps(freq_hz, h, source="transfer"):
    """Refuse records whose phase turns more than PHASE_STEP from one to the next.

    The unwrap and the interpolation along the arc both take the shorter way
    round, so a turn beyond half a turn between records is read backwards and
    the pulse lands early. A quarter turn keeps a factor of 2 from that. Only
    the turn modulo a whole turn can be seen, so records more than a whole
    turn apart can still pass. Steps beside a record under PHASE_FLOOR of the
    peak magnitude are not checked, because a notch flips the phase by half a
    turn however closely it is sampled.
    """
    magnitude = np.abs(h)
    step = np.abs(np.diff(np.unwrap(np.angle(h))))
    floor = PHASE_FLOOR * magnitude.max()
    checked = (magnitude[:-1] >= floor) & (magnitude[1:] >= floor)
    too_far = np.nonzero(checked & (step > PHASE_STEP))[0]
    if too_far.size:
        index = too_far[0]
        spacing = freq_hz[index + 1] - freq_hz[index]
        raise ValueError(
            f"{source}: phase turns at least {np.degrees(step[index]):.0f} degrees "
            f"between {_hz(freq_hz[index])} and {_hz(freq_hz[index + 1])} "
            f"(limit {np.degrees(PHASE_STEP):.0f}). Records {_hz(spacing)} apart "
            f"follow a delay of up to {PHASE_STEP / (2 * np.pi * spacing) * 1e9:.3g} ns")


def _check_band(freq_hz, weighted, grid_hz, peak, band_share, source):
    """Refuse records that start above the grid's first step or end too early.

    Above the last record the builder holds the magnitude. That part of the
    weighted spectrum X can move the pulse by up to 2 df sum|X|, which must
    stay under band_share of the pulse's peak.
    """
    if freq_hz[0] > grid_hz[1]:
        raise ValueError(f"{source}: records start at {_hz(freq_hz[0])}, above the "
                         f"pulse grid's first step of {_hz(grid_hz[1])}")
    held = grid_hz > freq_hz[-1]
    share = 2 * grid_hz[1] * np.sum(np.abs(weighted[held])) / peak
    if share > band_share:
        raise ValueError(f"{source}: records end at {_hz(freq_hz[-1])}, and the "
                         f"magnitude held from there to {_hz(grid_hz[-1])} carries up to "
                         f"{100 * share:.3g} % of the pulse's peak "
                         f"(limit {100 * band_share:.3g} %)")


def _grid(ui_s, samples_per_ui, span_ui):
    count = int(round(span_ui * samples_per_ui))
    count += count % 2
    dt = ui_s / samples_per_ui
    return count, dt, np.fft.rfftfreq(count, dt)


def _uniform_spectrum(freq_hz, h, grid_hz, source="transfer"):
    """h on the uniform grid from DC, interpolated along the complex arc."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq_hz.ndim != 1 or freq_hz.shape != h.shape or len(freq_hz) < 2:
        raise ValueError("transfer needs matching 1-D frequency and value arrays, "
                         "at least two points")
    if not (np.all(np.isfinite(freq_hz)) and np.all(np.isfinite(h))):
        raise ValueError("transfer holds a non-finite value")
    order = np.argsort(freq_hz)
    freq_hz, h = freq_hz[order], h[order]
    if freq_hz[0] < 0 or np.any(np.diff(freq_hz) <= 0):
        raise ValueError("transfer frequencies must be distinct and not negative")
    check_phase_steps(freq_hz, h, source)

    # unwrap phase
    magnitude = np.abs(h)
    phase = np.unwrap(np.angle(h))

    # DC point
    slope = (phase[1] - phase[0]) / (freq_hz[1] - freq_hz[0])
    phase_dc = phase[0] - freq_hz[0] * slope
    half_turns = int(np.round(phase_dc / np.pi))
    phase -= 2 * np.pi * np.floor(half_turns / 2)
    if freq_hz[0] > 0:
        # magnitude follows its first slope, held within 10 % of the first point
        rise = (magnitude[1] - magnitude[0]) / (freq_hz[1] - freq_hz[0])
        magnitude_dc = np.clip(magnitude[0] - freq_hz[0] * rise,
                               0.9 * magnitude[0], 1.1 * magnitude[0])
        freq_hz = np.concatenate([[0.0], freq_hz])
        magnitude = np.concatenate([[magnitude_dc], magnitude])
        phase = np.concatenate([[np.pi * (half_turns % 2)], phase])
    else:
        phase[0] = np.pi * (half_turns % 2)

    # interpolate along the arc, then hold the magnitude and the last group delay
    top_slope = (phase[-1] - phase[-2]) / (freq_hz[-1] - freq_hz[-2])
    above = grid_hz > freq_hz[-1]
    magnitude_grid = np.interp(grid_hz, freq_hz, magnitude)
    phase_grid = np.interp(grid_hz, freq_hz, phase)
    phase_grid[above] = phase[-1] + top_slope * (grid_hz[above] - freq_hz[-1])
    return magnitude_grid * np.exp(1j * phase_grid)


def _rolloff(grid_hz):
    """Raised cosine from DC to zero at the grid's top frequency.

    A band ended sharply rings by 9 % at every edge of the pulse, and a
    roll-off over only the upper half still rings by 7 %, either of which
    would read as a false cursor. The full-band roll-off rings below 1 % and
    costs (pi f / 2 f_top)^2, 0.24 % at 1 GHz with 64 samples a 1 ns UI.
    """
    return 0.5 * (1 + np.cos(np.pi * grid_hz / grid_hz[-1]))


def _time_response(spectrum, count, dt, samples_per_ui):
    # mirror and IFFT
    response = np.fft.irfft(spectrum, n=count) / dt

    # causality shift
    pre = PRE_UI * samples_per_ui
    response = np.roll(response, pre)
    t = (np.arange(count) - pre) * dt

    # window the tail
    tail = max(int(TAIL_SHARE * count), 2)
    response[-tail:] *= 0.5 * (1 + np.cos(np.pi * np.arange(1, tail + 1) / tail))
    return t, response


def impulse_response(freq_hz, h, ui_s, samples_per_ui, span_ui):
    """(t_s, h_t) in 1/s: impulse response of transfer h."""
    count, dt, grid = _grid(ui_s, samples_per_ui, span_ui)
    spectrum = _uniform_spectrum(freq_hz, h, grid)
    return _time_response(spectrum * _rolloff(grid), count, dt, samples_per_ui)


def pulse_response(freq_hz, h, ui_s, samples_per_ui, span_ui, rise_s=0.0, band_share=None,
                   source="transfer"):
    """(t_s, p): response of transfer h to a unit pulse one UI wide.

    The pulse is held at 1 from t = 0 to t = ui_s between half-height points,
    with linear edges of rise_s (0 % to 100 %). t runs from -PRE_UI UI to
    span_ui - PRE_UI UI. With band_share given, records must start at the
    grid's first step and reach far enough that the magnitude held above
    them carries at most that share of the pulse's peak.
    """
    if rise_s < 0 or rise_s >= ui_s:
        raise ValueError(f"rise time {rise_s} s must lie in [0, one UI)")
    count, dt, grid = _grid(ui_s, samples_per_ui, span_ui)
    spectrum = _uniform_spectrum(freq_hz, h, grid, source)

    # launched pulse
    launched = (ui_s * np.sinc(grid * ui_s) * np.sinc(grid * rise_s)
                * np.exp(-1j * np.pi * grid * ui_s))
    weighted = spectrum * launched * _rolloff(grid)
    t, p = _time_response(weighted, count, dt, samples_per_ui)

    # band and causality
    peak = int(np.argmax(np.abs(p)))
    if band_share is not None:
        _check_band(np.sort(np.asarray(freq_hz, dtype=float)), weighted, grid,
                    abs(p[peak]), band_share, source)
    if t[peak] < 0:
        raise ValueError(f"{source}: pulse peaks at {t[peak] * 1e9:.3g} ns, before "
                         "it is launched")
    return t, p
