# ==============================================================================
# touchstone.py  -  4-port files, port maps and de-embedding
# ==============================================================================
"""Touchstone 1.0 reading and writing for the channel's 4-port files.

Port maps are named by the port that carries input p through: "13" has
ports 1, 2 as input p, n and 3, 4 as output p, n; "12" has 1 -> 2 and
3 -> 4 (Approaching Perfect Receiver Tolerance Tests, section "HDMI").
"""
import os
import re

import numpy as np
import skrf

NEAR_0DB        = 10 ** (-6.0 / 20)     # a through term at the lowest frequency
UNIT_SCALE      = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
TO_13_FROM_12   = [0, 2, 1, 3]          # port order of a "12" file, as 1->3


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------
def write_touchstone(path, freq_hz, s, z0=50.0, comments=()):
    """Real/imaginary pairs, one matrix row a line, frequency in Hz."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    s = np.asarray(s)
    nports = s.shape[1]
    lines = [f"! {text}" for text in comments]
    lines.append(f"# Hz S RI R {z0:g}")
    for index, freq in enumerate(freq_hz):
        for row in range(nports):
            pairs = " ".join(f"{v.real: .10e} {v.imag: .10e}" for v in s[index, row])
            lines.append((f"{freq:.10e} " if row == 0 else " " * 17) + pairs)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def _option_line(tokens, path):
    unit, parameter, form, z0 = "ghz", "s", "ma", 50.0
    index = 1
    while index < len(tokens):
        token = tokens[index].lower()
        if token in UNIT_SCALE:
            unit = token
        elif token in ("s", "y", "z", "h", "g"):
            parameter = token
        elif token in ("db", "ma", "ri"):
            form = token
        elif token == "r" and index + 1 < len(tokens):
            try:
                z0 = float(tokens[index + 1])
            except ValueError:
                raise ValueError(f"{path}: reference impedance '{tokens[index + 1]}' "
                                 "is not a number") from None
            index += 1
        else:
            raise ValueError(f"{path}: option line holds '{tokens[index]}'")
        index += 1
    if parameter != "s":
        raise ValueError(f"{path}: only S parameters are read, file holds "
                         f"{parameter.upper()}")
    return UNIT_SCALE[unit], form, z0


def read_network(path):
    """Strict Touchstone 1.0 reader.

    Raises ValueError on an empty file, a garbled number, an option line
    missing or repeated, a record cut short, a frequency out of order or a
    last line without its newline. A file cut exactly at the end of a
    frequency record reads as a shorter valid file, so the band it covers is
    checked where the pulse is built.
    """
    match = re.search(r"\.s(\d+)p$", str(path).lower())
    if not match:
        raise ValueError(f"{path}: name must end in .sNp")
    nports = int(match.group(1))
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, "rb") as handle:
        raw = handle.read()
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        raise ValueError(f"{path}: file is not plain text") from None
    if not text.strip():
        raise ValueError(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last line has no newline, file is truncated")

    # option line and data lines
    option = None
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        body = line.split("!", 1)[0].strip()
        if not body:
            continue
        if body.startswith("#"):
            if option is not None:
                raise ValueError(f"{path}:{number}: second option line")
            option = _option_line(body.split(), path)
            continue
        if body.startswith("["):
            raise ValueError(f"{path}:{number}: Touchstone 2.0 keyword '{body}' not read")
        if option is None:
            raise ValueError(f"{path}:{number}: data before the option line")
        try:
            values = [float(token) for token in body.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: garbled number in '{body[:60]}'") from None
        lines.append((number, values))
    if option is None:
        raise ValueError(f"{path}: no option line")
    if not lines:
        raise ValueError(f"{path}: option line but no frequency records")
    scale, form, z0 = option

    # records, each opened by a line with the frequency and an odd count
    size = 1 + 2 * nports * nports
    records = []
    for number, values in lines:
        if len(values) % 2 == 1:
            if records and len(records[-1]) != size:
                raise ValueError(f"{path}:{number}: previous record holds "
                                 f"{len(records[-1])} of {size} numbers")
            records.append(list(values))
        elif not records:
            raise ValueError(f"{path}:{number}: data line without a frequency")
        else:
            records[-1].extend(values)
    if len(records[-1]) != size:
        raise ValueError(f"{path}: last record holds {len(records[-1])} of {size} "
                         "numbers, file is truncated")
    data = np.array(records)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    freq = data[:, 0] * scale
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: frequencies must rise, at least two points")

    # values as complex S
    first, second = data[:, 1::2], data[:, 2::2]
    if form == "ri":
        values = first + 1j * second
    elif form == "ma":
        values = first * np.exp(1j * np.deg2rad(second))
    else:
        values = 10 ** (first / 20) * np.exp(1j * np.deg2rad(second))
    s = values.reshape(len(freq), nports, nports)
    if nports == 2:
        s = s.transpose(0, 2, 1)          # Touchstone 1.0 writes 2-ports as S11 S21 S12 S22

    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=z0)
    network.name = os.path.splitext(os.path.basename(path))[0]
    return network


# ------------------------------------------------------------------------------
# Port maps and mixed mode
# ------------------------------------------------------------------------------
def port_map(network):
    """"13" or "12", by which through term starts near 0 dB."""
    if network.nports != 4:
        raise ValueError(f"{network.name}: port map needs a 4-port, got {network.nports}")
    s = np.abs(network.s[0])
    through_13 = min(s[2, 0], s[3, 1]) >= NEAR_0DB
    through_12 = min(s[1, 0], s[3, 2]) >= NEAR_0DB
    if through_13 == through_12:
        raise ValueError(f"{network.name}: at {network.f[0]:.4g} Hz |S31| = "
                         f"{20 * np.log10(s[2, 0] + 1e-300):.1f} dB and |S21| = "
                         f"{20 * np.log10(s[1, 0] + 1e-300):.1f} dB, "
                         "port map can't be told")
    return "13" if through_13 else "12"


def as_13(network):
    """Copy of a 4-port in the "13" map."""
    out = network.copy()
    if port_map(network) == "12":
        out.renumber(TO_13_FROM_12, [0, 1, 2, 3])
    return out


def mixed_mode(network):
    """(freq_hz, sdd), sdd of shape (F, 2, 2) for 100 ohm differential ports."""
    s = as_13(network).s
    z0 = np.asarray(network.z0)
    if not np.allclose(z0, z0.flat[0]):
        raise ValueError(f"{network.name}: mixed mode needs one reference impedance")
    m = np.array([[1, -1, 0, 0], [0, 0, 1, -1]]) / np.sqrt(2)
    return network.f.copy(), m @ s @ m.T


def mixed_mode_sdd21(network):
    freq, sdd = mixed_mode(network)
    return freq, sdd[:, 1, 0]


# ------------------------------------------------------------------------------
# De-embedding
# ------------------------------------------------------------------------------
def deembed(measured, fixture):
    """Channel in the "13" map with the launch fixture taken off its input.

    The fixture's inverse is cascaded before the measured network
    (Approaching Perfect Receiver Tolerance Tests, section
    "Embedding/de-embedding a channel model").
    """
    measured_13 = as_13(measured)
    fixture_13 = as_13(fixture)
    if not np.array_equal(measured_13.f, fixture_13.f):
        if fixture_13.f[0] > measured_13.f[0] or fixture_13.f[-1] < measured_13.f[-1]:
            raise ValueError("fixture does not cover the measured band")
        fixture_13 = fixture_13.interpolate(measured_13.frequency)
    channel = fixture_13.inv ** measured_13
    channel.name = f"{measured.name}_deembedded"
    return channel
