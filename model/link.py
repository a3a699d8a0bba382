# ==============================================================================
# link.py  -  pulse, samples and codes at the ADC input
# ==============================================================================
import json
import math
import os
from dataclasses import dataclass

import numpy as np

from model import prbs
from model import touchstone
from model.pulse import check_phase_steps, pulse_response

# ------------------------------------------------------------------------------
# Bench transmitter and analysis grid
# ------------------------------------------------------------------------------
UI_S            = 1.0e-9
SAMPLES_PER_UI  = 64
SPAN_UI         = 96
TX_INCIDENT_V   = 0.4        # incident wave of one symbol, 800 mVppd into 100 ohm
TX_RISE_S       = 60e-12
TX_PAD_F        = 250e-15    # per side
TX_SOURCE_OHM   = 50.0       # per side
DEEMBED_TOL_DB  = 0.5        # de-embedded against channel.s4p, up to 2 GHz
DEEMBED_BAND_HZ = 2.0e9
BAND_SHARE      = 0.01       # of the pulse peak, held above the last record

# ------------------------------------------------------------------------------
# Flash converter and stated impairments
# ------------------------------------------------------------------------------
COMPARATORS     = 7
SUB_ADCS        = 4
OFFSET_SIGMA_MV = 8.0        # comparator offset, the specification's limit
OFFSET_SEED     = 1207
NOISE_RMS_MV    = 2.0        # random noise at the ADC input
NOISE_SEED      = 4099
JITTER_RMS_PS   = 2.0        # sampling clock, random
HOLD_TERMS      = 4          # symbols back in the track-and-hold residue


# ------------------------------------------------------------------------------
# Front end measured by the block benches
# ------------------------------------------------------------------------------
@dataclass
class FrontEnd:
    corner:            str
    freq_hz:           np.ndarray
    h:                 np.ndarray
    thresholds_mv:     np.ndarray
    clock_to_hold_ns:  float
    track_tau_ns:      float
    hold_reconnect_ns: float    # next track-and-hold reconnects this long before
    hold_beta:         float    # share of the response at that instant
    hold_alpha:        tuple    # shares of symbols n-1 .. n-4


def _finite_list(data, key, path):
    values = data.get(key)
    if not isinstance(values, list) or not values:
        raise ValueError(f"{path}: '{key}' must be a non-empty list")
    try:
        array = np.array([float(v) for v in values])
    except (TypeError, ValueError):
        raise ValueError(f"{path}: '{key}' holds a non-number") from None
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{path}: '{key}' holds a non-finite value")
    return array


def _finite_number(data, key, path):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: '{key}' must be a finite number")
    return float(value)


def read_json_object(path, what):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: {what} file not found")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not valid JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(data, dict):
        raise ValueError(f"{path}: expected a JSON object")
    return data


def read_front_end(path):
    data = read_json_object(path, "front-end")

    corner = data.get("corner")
    if not isinstance(corner, str) or not corner:
        raise ValueError(f"{path}: 'corner' must be a name")

    freq = _finite_list(data, "freq_hz", path)
    h_re = _finite_list(data, "h_re", path)
    h_im = _finite_list(data, "h_im", path)
    if not len(freq) == len(h_re) == len(h_im):
        raise ValueError(f"{path}: freq_hz, h_re and h_im differ in length")
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or freq[0] < 0:
        raise ValueError(f"{path}: freq_hz must rise from 0 Hz or above")

    thresholds = _finite_list(data, "thresholds_mv", path)
    if len(thresholds) != COMPARATORS or np.any(np.diff(thresholds) <= 0):
        raise ValueError(f"{path}: thresholds_mv must be {COMPARATORS} ascending values")

    clock_to_hold = _finite_number(data, "clock_to_hold_ns", path)
    track_tau = _finite_number(data, "track_tau_ns", path)
    if track_tau < 0:
        raise ValueError(f"{path}: track_tau_ns is negative")

    # track-and-hold residue from the block transient
    reconnect = _finite_number(data, "hold_reconnect_ns", path)
    if not 0 < reconnect < SUB_ADCS * UI_S * 1e9:
        raise ValueError(f"{path}: hold_reconnect_ns must lie between 0 and {SUB_ADCS} UI")
    beta = _finite_number(data, "hold_beta", path)
    alpha = _finite_list(data, "hold_alpha", path)
    if len(alpha) != HOLD_TERMS:
        raise ValueError(f"{path}: hold_alpha must hold {HOLD_TERMS} values, symbol n-1 first")
    if abs(beta) >= 1 or np.any(np.abs(alpha) >= 1):
        raise ValueError(f"{path}: hold_beta and hold_alpha must be shares under 1")

    return FrontEnd(corner, freq, h_re + 1j * h_im, thresholds, clock_to_hold, track_tau,
                    reconnect, beta, tuple(alpha))


def front_end_response(front_end, freq_hz):
    """H_fe on another grid, tracking pole included.

    Magnitude and unwrapped phase are interpolated separately. Outside the
    measured band both are held at the end values, where the channel's loss
    makes the product negligible.
    """
    magnitude = np.interp(freq_hz, front_end.freq_hz, np.abs(front_end.h))
    phase = np.interp(freq_hz, front_end.freq_hz, np.unwrap(np.angle(front_end.h)))
    tracking = 1.0 / (1.0 + 2j * np.pi * freq_hz * front_end.track_tau_ns * 1e-9)
    return magnitude * np.exp(1j * phase) * tracking


# ------------------------------------------------------------------------------
# Channel from the Touchstone files
# ------------------------------------------------------------------------------
def channel_sdd21(channel_dir):
    """SDD21 of measured.s4p with the launch fixture de-embedded.

    The result is checked against channel.s4p, the bare channel, within
    DEEMBED_TOL_DB of complex error up to DEEMBED_BAND_HZ.
    """
    files = {}
    for name in ("channel", "fixture", "measured"):
        path = os.path.join(channel_dir, f"{name}.s4p")
        if not os.path.isfile(path):
            raise ValueError(f"{path}: Touchstone file not found")
        files[name] = touchstone.read_network(path)
        check_phase_steps(*touchstone.mixed_mode_sdd21(files[name]), source=f"{path} (SDD21)")

    deembedded = touchstone.deembed(files["measured"], files["fixture"])
    freq, sdd21 = touchstone.mixed_mode_sdd21(deembedded)
    freq_ref, sdd21_ref = touchstone.mixed_mode_sdd21(files["channel"])

    # reference covers the check band
    band = (freq > 0) & (freq <= DEEMBED_BAND_HZ)
    if not band.any():
        raise ValueError(f"{channel_dir}: measured.s4p has no record up to "
                         f"{DEEMBED_BAND_HZ / 1e9:g} GHz")
    if freq_ref[0] > freq[band][0] or freq_ref[-1] < freq[band][-1]:
        raise ValueError(f"{channel_dir}: channel.s4p covers {freq_ref[0] / 1e9:.4g} to "
                         f"{freq_ref[-1] / 1e9:.4g} GHz, short of the de-embedding check "
                         f"from {freq[band][0] / 1e9:.4g} to {freq[band][-1] / 1e9:.4g} GHz")

    # complex error, so a delay or sign slip shows as well as a loss
    reference = (np.interp(freq[band], freq_ref, sdd21_ref.real)
                 + 1j * np.interp(freq[band], freq_ref, sdd21_ref.imag))
    error_db = 20 * np.log10(1 + np.max(np.abs(sdd21[band] / reference - 1)))
    if not np.isfinite(error_db) or error_db > DEEMBED_TOL_DB:
        raise ValueError(f"{channel_dir}: de-embedded SDD21 differs from channel.s4p "
                         f"by {error_db:.2f} dB (limit {DEEMBED_TOL_DB} dB)")

    check = {"deembed_error_db": float(error_db),
             "port_map_measured": touchstone.port_map(files["measured"]),
             "port_map_channel": touchstone.port_map(files["channel"])}
    return np.asarray(freq, dtype=float), np.asarray(sdd21), check


def tx_response(freq_hz):
    """Incident wave per volt of source wave, through the TX pad capacitance.

    Each side sees its 50 ohm source in parallel with the 50 ohm channel
    input, 25 ohm, across the pad capacitance.
    """
    tau = TX_PAD_F * TX_SOURCE_OHM / 2.0
    return 1.0 / (1.0 + 2j * np.pi * freq_hz * tau)


# ------------------------------------------------------------------------------
# Pulse at the ADC input
# ------------------------------------------------------------------------------
@dataclass
class Pulse:
    t_s:  np.ndarray
    p_mv: np.ndarray       # differential response to one symbol of +1

    @property
    def dt_s(self):
        return self.t_s[1] - self.t_s[0]

    def at(self, t_s):
        """Pulse at arbitrary instants, zero outside the span."""
        return np.interp(t_s, self.t_s, self.p_mv, left=0.0, right=0.0)


def hold_residue(pulse, front_end):
    """Pulse at the held sample, with the track-and-hold residue:

    p_held(t) = p(t) + beta * p(t - t_rc) + sum_j alpha_j * p(t - j UI)

    t_rc is the time from the next track-and-hold's reconnection to the hold
    instant, and j = 1 .. HOLD_TERMS.
    """
    t_s = pulse.t_s
    held = pulse.p_mv + front_end.hold_beta * pulse.at(t_s - front_end.hold_reconnect_ns * 1e-9)
    for back, alpha in enumerate(front_end.hold_alpha, start=1):
        held = held + alpha * pulse.at(t_s - back * UI_S)
    return Pulse(t_s, held)


def link_pulse(freq_hz, sdd21, front_end, source="channel"):
    h = TX_INCIDENT_V * 1e3 * tx_response(freq_hz) * sdd21 * front_end_response(front_end, freq_hz)
    t_s, p_mv = pulse_response(freq_hz, h, UI_S, SAMPLES_PER_UI, SPAN_UI, rise_s=TX_RISE_S,
                               band_share=BAND_SHARE, source=source)
    pulse = Pulse(np.asarray(t_s, dtype=float), np.asarray(p_mv, dtype=float))
    return hold_residue(pulse, front_end)


def launched_ahead(delay_s):
    """Symbols launched after symbol n and before its sampling instant."""
    return int(math.floor(delay_s / UI_S))


def samples(pulse, bits, delay_s, indices=None):
    """Held voltage (mV) of symbols `indices` sampled `delay_s` after their launch.

    `bits[m]` is symbol m, and the line rests at the common mode before
    symbol 0, as the lane bench's transmitter holds it. Symbols launched before the
    instant count too, so `bits` must reach that far beyond the last index.
    """
    levels = 2.0 * np.asarray(bits, dtype=float) - 1.0
    first = -launched_ahead(delay_s)
    last = int(math.ceil((pulse.t_s[-1] - delay_s) / UI_S))
    if indices is None:
        indices = np.arange(len(levels) + first)
    indices = np.asarray(indices, dtype=np.int64)
    if indices.size and indices.max() - first >= len(levels):
        raise ValueError(f"samples: bits end before symbol {indices.max() - first}, "
                         "launched before the last instant")
    cursors = pulse.at(delay_s + np.arange(first, last + 1) * UI_S)

    # line at the common mode before symbol 0
    padded = np.concatenate((np.zeros(last), levels))
    held = np.convolve(padded, cursors)[last - first:last - first + len(levels)]
    return held[indices]


def eye_height(values_mv, bits):
    """min(v | bit 1) - max(v | bit 0), both levels required."""
    values_mv = np.asarray(values_mv, dtype=float)
    bits = np.asarray(bits)
    if values_mv.shape != bits.shape:
        raise ValueError("eye height: values and bits differ in length")
    ones = values_mv[bits == 1]
    zeros = values_mv[bits == 0]
    if not ones.size or not zeros.size:
        raise ValueError("eye height needs symbols of both bits")
    return float(ones.min() - zeros.max())


# ------------------------------------------------------------------------------
# Flash converter
# ------------------------------------------------------------------------------
def comparator_offsets(sigma_mv=OFFSET_SIGMA_MV, seed=OFFSET_SEED):
    """Fixed offset of each comparator, one row per sub-ADC."""
    return np.random.default_rng(seed).normal(0.0, sigma_mv, (SUB_ADCS, COMPARATORS))


def quantise(values_mv, thresholds_mv, offsets_mv=None, noise_mv=0.0, seed=NOISE_SEED,
             first_index=0):
    """Codes 0..7, symbol n on sub-ADC n mod 4; noise is seeded Gaussian RMS."""
    values_mv = np.asarray(values_mv, dtype=float)
    if offsets_mv is None:
        offsets_mv = np.zeros((SUB_ADCS, COMPARATORS))
    noisy = values_mv
    if noise_mv > 0:
        noisy = values_mv + np.random.default_rng(seed).normal(0.0, noise_mv, values_mv.shape)
    sub_adc = (first_index + np.arange(len(values_mv))) % SUB_ADCS
    levels = np.asarray(thresholds_mv)[None, :] + offsets_mv[sub_adc]
    return np.sum(noisy[:, None] > levels, axis=1).astype(np.int64)


def sent_bits(count):
    return prbs.prbs7(count)
