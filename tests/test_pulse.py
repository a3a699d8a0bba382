# ==============================================================================
# test_pulse.py  -  pulse response known answers
# ==============================================================================
import numpy as np
import pytest

from model.pulse import check_phase_steps, impulse_response, pulse_response

UI      = 1e-9
PER_UI  = 64
SPAN_UI = 48
FREQ    = np.arange(1, 4001) * 10e6        # 10 MHz to 40 GHz


def delay_line(tau, gain=1.0, freq=FREQ):
    return gain * np.exp(-2j * np.pi * freq * tau)


def leading_edge(t, p, level):
    """Time of the first rising crossing of level."""
    index = np.nonzero((p[:-1] < level) & (p[1:] >= level))[0][0]
    return t[index] + (level - p[index]) / (p[index + 1] - p[index]) * (t[1] - t[0])


# ------------------------------------------------------------------------------
# Lossless delay
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("tau", [3.3e-9, 6.6e-9])
def test_delay_gives_unit_pulse_at_tau(tau):
    t, p = pulse_response(FREQ, delay_line(tau), UI, PER_UI, SPAN_UI)
    assert abs(np.max(p) - 1.0) < 0.02
    assert abs(np.interp(tau + UI / 2, t, p) - 1.0) < 0.02
    assert abs(leading_edge(t, p, 0.5) - tau) < 5e-12
    assert np.max(np.abs(p[t < tau - UI])) < 0.02


def test_doubled_delay_moves_pulse_by_tau():
    tau = 2.5e-9
    t, p1 = pulse_response(FREQ, delay_line(tau), UI, PER_UI, SPAN_UI)
    _, p2 = pulse_response(FREQ, delay_line(2 * tau), UI, PER_UI, SPAN_UI)
    shift = leading_edge(t, p2, 0.5) - leading_edge(t, p1, 0.5)
    assert abs(shift - tau) < 5e-12


def test_rise_time_keeps_half_height_points():
    tau = 4e-9
    t, p = pulse_response(FREQ, delay_line(tau), UI, PER_UI, SPAN_UI, rise_s=60e-12)
    assert abs(leading_edge(t, p, 0.5) - tau) < 5e-12
    assert abs(np.interp(tau + UI / 2, t, p) - 1.0) < 0.02
    rise = leading_edge(t, p, 0.9) - leading_edge(t, p, 0.1)
    assert 35e-12 < rise < 80e-12


def test_inverting_delay_gives_negative_pulse():
    tau = 3e-9
    t, p = pulse_response(FREQ, delay_line(tau, gain=-1.0), UI, PER_UI, SPAN_UI)
    assert abs(np.interp(tau + UI / 2, t, p) + 1.0) < 0.02


def test_dc_extrapolated_from_first_points():
    # a gain of 0.5 known only from 100 MHz keeps its area
    freq = np.arange(10, 2001) * 10e6
    t, p = pulse_response(freq, delay_line(2e-9, 0.5, freq), UI, PER_UI, SPAN_UI)
    area = np.sum(p) * (t[1] - t[0])
    assert abs(area / UI - 0.5) < 0.01


def test_band_limited_transfer_rings_less_than_2_percent():
    freq = np.arange(1, 501) * 10e6          # ends at 5 GHz
    t, p = pulse_response(freq, delay_line(3e-9, freq=freq), UI, PER_UI, SPAN_UI)
    assert abs(np.max(p) - 1.0) < 0.02
    assert np.min(p) > -0.02


def test_impulse_area_is_dc_gain():
    t, h = impulse_response(FREQ, delay_line(3e-9, 0.8), UI, PER_UI, SPAN_UI)
    assert abs(np.sum(h) * (t[1] - t[0]) - 0.8) < 0.01
    assert abs(t[np.argmax(h)] - 3e-9) < UI / PER_UI


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_bad_transfer_fails():
    with pytest.raises(ValueError):
        pulse_response(FREQ, delay_line(1e-9)[:-1], UI, PER_UI, SPAN_UI)
    h = delay_line(1e-9)
    h[5] = np.nan
    with pytest.raises(ValueError):
        pulse_response(FREQ, h, UI, PER_UI, SPAN_UI)
    with pytest.raises(ValueError):
        pulse_response(FREQ[[0, 0, 1]], h[:3], UI, PER_UI, SPAN_UI)
    with pytest.raises(ValueError):
        pulse_response(FREQ, delay_line(1e-9), UI, PER_UI, SPAN_UI, rise_s=-1e-12)


# ------------------------------------------------------------------------------
# Record spacing, band and causality
# ------------------------------------------------------------------------------
def records_turning(degrees, tau=3e-9, top_hz=10e9):
    """Delay line sampled so the phase turns `degrees` from record to record."""
    step = degrees / 360.0 / tau
    freq = np.arange(1, int(top_hz / step) + 1) * step
    return freq, delay_line(tau, freq=freq)


def test_phase_step_of_70_degrees_kept_exact():
    freq, h = records_turning(70.0)
    t, p = pulse_response(freq, h, UI, PER_UI, SPAN_UI)
    assert abs(leading_edge(t, p, 0.5) - 3e-9) < 5e-12


@pytest.mark.parametrize("degrees, reported", [(120.0, 120), (250.0, 110)])
def test_phase_step_beyond_90_degrees_fails(degrees, reported):
    # 250 degrees unwraps backwards to 110, the turn that can be seen
    freq, h = records_turning(degrees)
    with pytest.raises(ValueError, match=f"phase turns at least {reported} degrees"):
        pulse_response(freq, h, UI, PER_UI, SPAN_UI)


@pytest.mark.parametrize("depth, refused", [(0.007, False), (0.014, True)])
def test_notch_flips_phase_below_floor_only(depth, refused):
    # half a turn across 2 GHz, the two records beside it at `depth` of the peak
    h = delay_line(3e-9) * np.where(FREQ < 2e9, 1.0, -1.0)
    beside = np.searchsorted(FREQ, 2e9)
    h[beside - 1:beside + 1] *= depth
    if refused:
        with pytest.raises(ValueError, match="between 1.99 GHz and 2 GHz"):
            check_phase_steps(FREQ, h)
    else:
        check_phase_steps(FREQ, h)


def held_share(cut_hz):
    """Share of a unit pulse that a flat transfer carries above cut_hz."""
    top = PER_UI / (2 * UI)
    freq = np.linspace(cut_hz, top, 200001)
    density = UI * np.abs(np.sinc(freq * UI)) * 0.5 * (1 + np.cos(np.pi * freq / top))
    return 2 * np.sum((density[1:] + density[:-1]) / 2 * np.diff(freq))


def test_band_share_known_answer():
    cut = 12e9
    freq = FREQ[FREQ <= cut]
    expected = held_share(cut)
    with pytest.raises(ValueError, match="records end at 12 GHz") as error:
        pulse_response(freq, delay_line(3e-9, freq=freq), UI, PER_UI, SPAN_UI,
                       band_share=expected / 1.4)
    reported = float(str(error.value).split("carries up to ")[1].split(" %")[0]) / 100
    assert reported == pytest.approx(expected, rel=0.05)
    pulse_response(freq, delay_line(3e-9, freq=freq), UI, PER_UI, SPAN_UI,
                   band_share=expected * 1.4)


def test_records_must_start_at_first_grid_step():
    # the grid steps by 1 / 48 ns, 20.8 MHz
    for first, refused in ((15e6, False), (40e6, True)):
        freq = np.arange(first, 20e9, 10e6)
        if refused:
            with pytest.raises(ValueError, match="records start at 40 MHz"):
                pulse_response(freq, delay_line(3e-9, freq=freq), UI, PER_UI, SPAN_UI,
                               band_share=1.0)
        else:
            pulse_response(freq, delay_line(3e-9, freq=freq), UI, PER_UI, SPAN_UI,
                           band_share=1.0)


def test_pulse_ahead_of_launch_fails():
    with pytest.raises(ValueError, match="before it is launched"):
        pulse_response(FREQ, delay_line(-1.5e-9), UI, PER_UI, SPAN_UI)
