# ==============================================================================
# test_equaliser.py  -  PRBS7, FFE, DFE and LMS known answers
# ==============================================================================
import numpy as np
import pytest

from model import equaliser as eq
from model import link
from model import prbs


# ------------------------------------------------------------------------------
# PRBS7
# ------------------------------------------------------------------------------
def test_prbs7_first_bits_and_recurrence():
    bits = prbs.prbs7(300)
    assert "".join(map(str, bits[:14])) == "00000010000011"
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 300))


def test_prbs7_period_is_127():
    bits = prbs.prbs7(2 * prbs.PERIOD)
    assert np.array_equal(bits[:prbs.PERIOD], bits[prbs.PERIOD:])
    assert all(not np.array_equal(np.roll(bits[:127], shift), bits[:127]) for shift in range(1, 127))
    assert int(bits[:127].sum()) == 64


def test_prbs7_bits_at_wraps():
    assert np.array_equal(prbs.bits_at([0, 6, 127 + 6]), [0, 1, 1])
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)


# ------------------------------------------------------------------------------
# FFE and DFE
# ------------------------------------------------------------------------------
def test_ffe_dfe_known_answer():
    # x = 5, -5, 3, -3 after reset history x = -1, b = -1, -1
    taps = eq.Taps(pre=3, post=-2, h1=5, h2=-7, dlev=60)
    result = eq.frozen([6, 1, 5, 2], taps)
    assert result.y.tolist() == [65, -93, 61]
    assert result.decisions.tolist() == [1, 0, 1]
    assert result.error.tolist() == [1, -1, 1]
    assert result.taps == taps


def test_decision_at_zero_is_one():
    # 16 x - h1 b1 - h2 b2 = 16 - 16 = 0 with reset history
    result = eq.frozen([4, 4], eq.Taps(h1=-8, h2=-8))
    assert result.y.tolist() == [0]
    assert result.decisions.tolist() == [1]


def test_codes_out_of_range_fail():
    with pytest.raises(ValueError):
        eq.frozen([3, 8, 2], eq.Taps())
    with pytest.raises(ValueError):
        eq.frozen([3, -1, 2], eq.Taps())
    with pytest.raises(ValueError):
        eq.Taps(pre=32).check()


# ------------------------------------------------------------------------------
# Sign-sign LMS, one step a word
# ------------------------------------------------------------------------------
def one_word(codes, taps, step):
    return eq.run(codes, taps, lambda word: step if word == 0 else 0)


def test_lms_all_high_word():
    # y = 112 > dlev: every error sign +1
    result = one_word([7] * 17, eq.Taps(dlev=100), 2)
    assert result.taps == eq.Taps(pre=-2, post=-2, h1=2, h2=2, dlev=102)
    assert result.history[0] == eq.Taps(dlev=100)


def test_lms_directions_reverse_with_error():
    # y = 112 < dlev: every error sign -1
    result = one_word([7] * 17, eq.Taps(dlev=120), 2)
    assert result.taps == eq.Taps(pre=2, post=2, h1=-2, h2=-2, dlev=118)


def test_lms_alternating_word():
    result = one_word([7, 0] * 8 + [7], eq.Taps(dlev=100), 3)
    assert result.taps == eq.Taps(pre=3, post=3, h1=-3, h2=3, dlev=103)


def test_lms_tied_votes_hold():
    # pre, post and h1 votes sum to zero
    result = one_word([7, 7, 0, 0] * 4 + [7], eq.Taps(dlev=100), 3)
    assert result.taps == eq.Taps(pre=0, post=0, h1=0, h2=-3, dlev=103)


def test_lms_saturates_high():
    # y = 421, 545, then 423, all above dlev
    start = eq.Taps(pre=31, post=31, h1=62, h2=61, dlev=254)
    result = one_word([7] * 17, start, 4)
    assert result.taps == eq.Taps(pre=27, post=27, h1=63, h2=63, dlev=255)


def test_lms_saturates_low():
    # y = 236, 104, then 230, all below dlev
    start = eq.Taps(pre=31, post=-32, h1=-62, h2=-63, dlev=255)
    result = one_word([7] * 17, start, 4)
    assert result.decisions.tolist() == [1] * 16
    assert result.taps == eq.Taps(pre=31, post=-28, h1=-64, h2=-64, dlev=251)
    assert eq.saturate(-40, eq.PRE_RANGE) == -32 and eq.saturate(0, eq.DLEV_RANGE) == 0


def test_lms_partial_word_holds():
    result = eq.run([7] * 10, eq.Taps(dlev=100), lambda word: 4)
    assert result.taps == eq.Taps(dlev=100)


def test_gears_and_length():
    assert eq.adapt_step(0) == eq.FAST_STEP > eq.SLOW_STEP == 1
    assert eq.adapt_step(eq.FAST_WORDS - 1) == eq.FAST_STEP
    assert eq.adapt_step(eq.FAST_WORDS) == 1
    assert eq.adapt_step(eq.ADAPT_WORDS) == 0
    assert eq.training_us() < 100.0
    with pytest.raises(ValueError):
        eq.train([3] * (eq.ADAPT_WORDS * eq.WORD))


# ------------------------------------------------------------------------------
# Training on a two-tap channel
# ------------------------------------------------------------------------------
THRESHOLDS_MV = [-225.0, -150.0, -75.0, 0.0, 75.0, 150.0, 225.0]


def two_tap_codes(main_mv, other_mv, lag):
    bits = link.sent_bits(eq.ADAPT_WORDS * eq.WORD + 1 + 2000)
    level = 2.0 * bits - 1.0
    other = np.roll(level, lag)
    if lag > 0:
        other[:lag] = -1.0
    values = main_mv * level + other_mv * other
    return bits, link.quantise(values, THRESHOLDS_MV, noise_mv=2.0)


def frozen_errors(bits, codes, taps):
    start = eq.ADAPT_WORDS * eq.WORD
    decided = eq.frozen(codes[start:], taps).decisions[2:]
    return int(np.sum(decided != bits[start + 2:start + 2 + len(decided)]))


def test_training_cancels_post_cursor():
    bits, codes = two_tap_codes(150.0, 70.0, 1)
    taps = eq.train(codes).taps

    # codes are x = 4 b_n + b_n-1, a post-cursor of 16 units that the FFE
    # post tap (times |x| = 4) and h1 share
    assert taps.h1 > 0 and taps.post < 0
    assert 12 <= taps.h1 - 4 * taps.post <= 20
    assert abs(taps.pre) <= 1 and 60 <= taps.dlev <= 68
    assert frozen_errors(bits, codes, taps) == 0


def test_training_cancels_pre_cursor():
    bits, codes = two_tap_codes(150.0, 70.0, -1)
    taps = eq.train(codes).taps

    # x = 4 b_n + b_n+1, so pre = -4 cancels it
    assert -5 <= taps.pre <= -3
    assert abs(taps.h1) <= 1 and abs(taps.post) <= 1 and 60 <= taps.dlev <= 68
    assert frozen_errors(bits, codes, taps) == 0
