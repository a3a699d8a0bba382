# ==============================================================================
# test_budget.py  -  peak distortion, margins and eye height
# ==============================================================================
import numpy as np
import pytest

from model import budget
from model import equaliser as eq
from model import link

THRESHOLDS_MV = np.array([-225.0, -150.0, -75.0, 0.0, 75.0, 150.0, 225.0])
ALLOWANCE_MV = 3 * 8.0 + 7.034 * 2.0


# ------------------------------------------------------------------------------
# Eye height
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_eye_height_picks_worst_in_both_orders(order):
    values = np.array([120.0, 80.0, -20.0, -60.0])[::order]
    bits = np.array([1, 1, 0, 0])[::order]
    assert link.eye_height(values, bits) == pytest.approx(100.0)


def test_eye_height_closed_and_one_sided():
    assert link.eye_height([10.0, 30.0], [1, 0]) == pytest.approx(-20.0)
    with pytest.raises(ValueError):
        link.eye_height([10.0, 30.0], [1, 1])
    with pytest.raises(ValueError):
        link.eye_height([10.0], [1, 0])


# ------------------------------------------------------------------------------
# Peak distortion with quantisation
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(30.0, 10.0), (10.0, 30.0)])
def test_pda_without_taps(first, second):
    c = {-1: first, 0: 150.0, 1: second, 3: -5.0}
    assert budget.pda_margin(c, eq.Taps(), THRESHOLDS_MV) == pytest.approx(105.0)


def test_pda_dfe_moves_threshold_by_one_step():
    # h1 = 32 is two codes, 75 mV, so the threshold follows the post-cursor
    c = {0: 150.0, 1: 75.0}
    assert budget.pda_margin(c, eq.Taps(), THRESHOLDS_MV) == pytest.approx(75.0)
    assert budget.pda_margin(c, eq.Taps(h1=32), THRESHOLDS_MV) == pytest.approx(150.0)
    assert budget.pda_margin(c, eq.Taps(h1=-32), THRESHOLDS_MV) == pytest.approx(0.0)


def test_pda_rounds_threshold_to_comparator():
    # h1 = 20 asks for 47 mV and gets the 75 mV comparator
    c = {0: 150.0, 1: 60.0}
    assert budget.pda_margin(c, eq.Taps(h1=20), THRESHOLDS_MV) == pytest.approx(135.0)
    assert budget.pda_margin(c, eq.Taps(h1=12), THRESHOLDS_MV) == pytest.approx(90.0)


def test_pda_pre_tap_and_widened_neighbour():
    # x_n+1 = +-3 throughout, pre = -8 moves the threshold to +-75 mV
    c = {-1: 30.0, 0: 110.0}
    assert budget.pda_margin(c, eq.Taps(), THRESHOLDS_MV) == pytest.approx(80.0)
    assert budget.pda_margin(c, eq.Taps(pre=-8), THRESHOLDS_MV) == pytest.approx(65.0)
    assert budget.pda_margin(c, eq.Taps(pre=8), THRESHOLDS_MV) == pytest.approx(5.0)

    # widened by 90 mV, x_n+1 reaches 7 and the threshold 150 mV
    assert budget.pda_margin(c, eq.Taps(pre=-8), THRESHOLDS_MV, widen_mv=90.0) == pytest.approx(-10.0)


# ------------------------------------------------------------------------------
# Timing margin
# ------------------------------------------------------------------------------
def triangle(peak_mv=200.0, centre_ns=5.0):
    t = np.arange(0, 12e-9, link.UI_S / link.SAMPLES_PER_UI)
    p = peak_mv * np.clip(1 - np.abs(t - centre_ns * 1e-9) / link.UI_S, 0, None)
    return link.Pulse(t, p)


def test_timing_margin_of_triangle():
    # margin 200 - 400 |d| less the allowance, then jitter at 1e-12
    pulse = triangle()
    result = budget.timing_margin(pulse, 5e-9, eq.Taps(), THRESHOLDS_MV,
                                  offset_sigma_mv=8.0, noise_rms_mv=2.0, jitter_rms_ps=2.0)
    edge = (200.0 - ALLOWANCE_MV) / 400.0
    assert result["early_ui"] == pytest.approx(edge, abs=1e-3)
    assert result["late_ui"] == pytest.approx(edge, abs=1e-3)
    assert result["margin_ui"] == pytest.approx(edge - 7.034 * 2e-3, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_open_width_in_both_orders(order):
    offsets = np.linspace(-0.5, 0.5, 21)
    margins = 10.0 - 40.0 * np.abs(offsets - 0.1)
    early, late = budget.open_width(offsets[::order] * order, margins[::order])
    expected = (0.15, 0.35) if order == 1 else (0.35, 0.15)
    assert early == pytest.approx(expected[0])
    assert late == pytest.approx(expected[1])


def test_open_width_closed_at_centre():
    offsets = np.linspace(-0.5, 0.5, 11)
    assert budget.open_width(offsets, np.full(11, -1.0)) == (0.0, 0.0)


def test_voltage_budget_adds_up():
    pulse = triangle()
    parts = budget.voltage_budget(pulse, 5.1e-9, eq.Taps(), THRESHOLDS_MV,
                                  offset_sigma_mv=8.0, noise_rms_mv=2.0, jitter_rms_ps=2.0)
    assert parts["cursor_mv"] == pytest.approx(180.0, abs=0.5)
    assert parts["isi_mv"] == pytest.approx(20.0, abs=0.5)
    assert parts["offset_mv"] == pytest.approx(24.0)
    assert parts["noise_mv"] == pytest.approx(14.068)
    # slope 200 mV/UI on two cursors, 14 ps at 1e-12
    assert parts["jitter_mv"] == pytest.approx(400.0 * 7.034 * 2e-3, rel=0.02)
    losses = sum(parts[k] for k in ("isi_mv", "neighbour_mv", "offset_mv", "noise_mv", "jitter_mv"))
    assert parts["margin_mv"] == pytest.approx(parts["cursor_mv"] - losses)


# ------------------------------------------------------------------------------
# Flash converter
# ------------------------------------------------------------------------------
def test_quantise_codes_and_sub_adc_offsets():
    values = [0.0, 0.1, -300.0, 300.0, 74.0, 74.0, 74.0, 74.0]
    offsets = np.zeros((4, 7))
    offsets[1, 4] = -2.0
    codes = link.quantise(values, THRESHOLDS_MV, offsets)
    assert codes.tolist() == [3, 4, 0, 7, 4, 5, 4, 4]


# ------------------------------------------------------------------------------
# Sampling phase
# ------------------------------------------------------------------------------
def two_plateaus():
    # 180 mV held for 0.6 UI, then 200 mV held for only 0.25 UI
    t = np.arange(0, 12e-9, link.UI_S / link.SAMPLES_PER_UI)
    p = np.where((t >= 4.6e-9) & (t <= 5.2e-9), 180.0, 0.0)
    p = np.where((t >= 5.3e-9) & (t <= 5.55e-9), 200.0, p)
    return link.Pulse(t, p)


def test_phase_prefers_the_wide_plateau():
    t_main, score, _ = budget.choose_phase(two_plateaus(), THRESHOLDS_MV, ALLOWANCE_MV,
                                           lambda t: eq.Taps())
    assert 4.6e-9 + budget.WINDOW_UI * link.UI_S <= t_main <= 5.2e-9 - budget.WINDOW_UI * link.UI_S
    assert score == pytest.approx(180.0 - ALLOWANCE_MV, abs=1.0)


def test_narrow_window_would_take_the_short_plateau():
    pulse = two_plateaus()
    wide, short = 4.9e-9, 5.425e-9
    narrow = [budget.window_margin(pulse, t, eq.Taps(), THRESHOLDS_MV, ALLOWANCE_MV, 0.1)
              for t in (wide, short)]
    scored = [budget.window_margin(pulse, t, eq.Taps(), THRESHOLDS_MV, ALLOWANCE_MV)
              for t in (wide, short)]
    assert narrow[1] > narrow[0]
    assert scored[0] > scored[1]
