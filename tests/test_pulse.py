# ==============================================================================
# test_pulse.py  -  pulse response known answers
# ==============================================================================
import numpy as np
import pytest

from model.pulse import impulse_response, pulse_response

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
