# ==============================================================================
# test_link.py  -  front end, link pulse, samples and the commands
# ==============================================================================
import json
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from model import link
from model import prbs

ROOT = pathlib.Path(__file__).resolve().parent.parent
THRESHOLDS_MV = [-225.0, -150.0, -75.0, 0.0, 75.0, 150.0, 225.0]


def write_front_end(path, h_of_f, track_tau_ns=0.1, **changes):
    freq = np.linspace(0.0, 20e9, 801)
    h = h_of_f(freq)
    data = {"corner": "tt", "freq_hz": freq.tolist(), "h_re": h.real.tolist(),
            "h_im": h.imag.tolist(), "thresholds_mv": THRESHOLDS_MV,
            "clock_to_hold_ns": 0.5, "track_tau_ns": track_tau_ns,
            "hold_reconnect_ns": 0.8, "hold_beta": 0.0, "hold_alpha": [0.0, 0.0, 0.0, 0.0]}
    data.update(changes)
    path.write_text(json.dumps(data))
    return path


def ctle(freq):
    # zero 200 MHz, poles 560 MHz and 2 GHz, DC gain 0.8, pad pole
    s = 2j * np.pi * freq
    return (0.8 * (1 + s / (2 * np.pi * 200e6)) / (1 + s / (2 * np.pi * 560e6))
            / (1 + s / (2 * np.pi * 2e9)) / (1 + s * 25 * 250e-15))


def flat(freq):
    return np.ones_like(freq, dtype=complex)


# ------------------------------------------------------------------------------
# Front-end file
# ------------------------------------------------------------------------------
def test_front_end_reads_and_adds_tracking_pole(tmp_path):
    front_end = link.read_front_end(write_front_end(tmp_path / "fe.json", flat, track_tau_ns=0.1))
    corner = 1.0 / (2 * np.pi * 0.1e-9)
    h = link.front_end_response(front_end, np.array([0.0, corner]))
    assert abs(h[0]) == pytest.approx(1.0)
    assert abs(h[1]) == pytest.approx(2 ** -0.5, rel=1e-3)
    assert np.angle(h[1]) == pytest.approx(-np.pi / 4, rel=1e-3)


@pytest.mark.parametrize("changes", [
    {"thresholds_mv": THRESHOLDS_MV[::-1]},
    {"thresholds_mv": THRESHOLDS_MV[:6]},
    {"h_re": [1.0, 2.0]},
    {"freq_hz": "none"},
    {"track_tau_ns": "fast"},
    {"clock_to_hold_ns": None},
    {"corner": 3},
])
def test_front_end_garbled_fails(tmp_path, changes):
    path = write_front_end(tmp_path / "fe.json", flat, **changes)
    with pytest.raises(ValueError):
        link.read_front_end(path)


def test_front_end_missing_or_truncated_fails(tmp_path):
    with pytest.raises(ValueError):
        link.read_front_end(tmp_path / "absent.json")
    path = write_front_end(tmp_path / "fe.json", flat)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(ValueError):
        link.read_front_end(path)


# ------------------------------------------------------------------------------
# Pulse and samples
# ------------------------------------------------------------------------------
def test_tx_pad_pole():
    corner = 1.0 / (2 * np.pi * 25.0 * 250e-15)
    assert abs(link.tx_response(np.array([corner]))[0]) == pytest.approx(2 ** -0.5)


def test_lossless_delay_pulse(tmp_path):
    # 2 ns delay, flat front end: 400 mV for one UI from 2 ns
    front_end = link.read_front_end(write_front_end(tmp_path / "fe.json", flat, track_tau_ns=0.0))
    freq = np.linspace(0.0, 20e9, 2001)
    pulse = link.link_pulse(freq, np.exp(-2j * np.pi * freq * 2e-9), front_end)
    assert pulse.at(2.5e-9) == pytest.approx(400.0, rel=0.02)
    assert abs(pulse.at(1.6e-9)) < 8.0
    assert abs(pulse.at(3.4e-9)) < 8.0
    above = pulse.t_s[pulse.p_mv > 200.0]
    assert above[0] == pytest.approx(2.0e-9, abs=0.03e-9)
    assert above[-1] == pytest.approx(3.0e-9, abs=0.03e-9)


def test_samples_known_answer():
    # cursors at lags -2..3 of a sample 4 UI after launch
    t = np.arange(-2e-9, 12e-9, link.UI_S / link.SAMPLES_PER_UI)
    cursors = {-2: 5.0, -1: 20.0, 0: 100.0, 1: 30.0, 3: 7.0}
    p = np.zeros_like(t)
    for lag, value in cursors.items():
        p[int(np.argmin(np.abs(t - (4 + lag) * 1e-9)))] = value
    pulse = link.Pulse(t, p)

    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0])
    held = link.samples(pulse, bits, 4e-9, np.arange(8))
    # the line rests at the common mode before symbol 0, so the post-cursors
    # of symbols 0 to 2 reach back to no level
    assert held.tolist() == pytest.approx([85, -45, 85, 112, -92, -108, 62, -52])
    with pytest.raises(ValueError):
        link.samples(pulse, bits, 4e-9, np.arange(9))


def test_samples_rest_at_the_common_mode_before_symbol_0():
    # a pulse of a lone post-cursor, 3 UI after the sampling instant
    t = np.arange(-2e-9, 12e-9, link.UI_S / link.SAMPLES_PER_UI)
    p = np.zeros_like(t)
    p[int(np.argmin(np.abs(t - 7e-9)))] = 10.0
    pulse = link.Pulse(t, p)
    for bits, after in (([1, 0, 0, 1, 1], [10, -10]), ([0, 1, 1, 0, 0], [-10, 10])):
        held = link.samples(pulse, np.array(bits + [0] * 4), 4e-9, np.arange(5))
        assert held.tolist() == pytest.approx([0, 0, 0] + after)


# ------------------------------------------------------------------------------
# Commands on the bench channel
# ------------------------------------------------------------------------------
def command(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "model", *map(str, args)], cwd=cwd,
                          capture_output=True, text=True, timeout=300)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


@pytest.fixture(scope="module")
def trained(tmp_path_factory):
    folder = tmp_path_factory.mktemp("link")
    subprocess.run([sys.executable, "-m", "channel.build", str(folder / "channel")],
                   cwd=ROOT, check=True, capture_output=True, timeout=300)
    fe = write_front_end(folder / "fe.json", ctle)
    result = command("train", "--channel", folder / "channel", "--fe", fe,
                     "--out", folder / "taps.json")
    assert result.returncode == 0, result.stderr
    return folder, figures(result.stdout)


def write_samples(path, taps_path, folder, scale=1.0, drop=None):
    front_end = link.read_front_end(folder / "fe.json")
    freq, sdd21, _ = link.channel_sdd21(folder / "channel")
    pulse = link.link_pulse(freq, sdd21, front_end)
    delay = json.loads(taps_path.read_text())["sample_delay_ns"] * 1e-9
    index = np.arange(200)
    held = link.samples(pulse, prbs.prbs7(400), delay, index)
    codes = link.quantise(held, front_end.thresholds_mv)
    rows = [f"{n},{c},{v * scale:.4f}" for n, c, v in zip(index, codes, held) if n != drop]
    path.write_text("n,code,held_mv\n" + "\n".join(rows) + "\n")
    return path


def test_train_on_bench_channel(trained):
    folder, values = trained
    assert values["model_errors"] == 0 and values["model_bits"] > 2000
    assert values["training_us"] < 100.0
    assert values["settled_us"] < values["training_us"]
    assert 6.0 < values["sample_delay_ns"] < 10.0
    assert values["eye_adc_mv"] > 0
    taps = json.loads((folder / "taps.json").read_text())
    assert set(("sample_delay_ns", "pre", "post", "h1", "h2", "dlev", "model_errors",
                "model_bits", "training_us")) <= set(taps)


def test_judge_counts_and_eye_error(trained):
    folder, _ = trained
    samples = write_samples(folder / "samples.csv", folder / "taps.json", folder, scale=1.1)
    result = command("judge", "--channel", folder / "channel", "--fe", folder / "fe.json",
                     "--taps", folder / "taps.json", "--samples", samples, "--skip", 20)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["errors"] == 0 and values["bits"] == 179
    assert values["eye_transistor_mv"] == pytest.approx(1.1 * values["eye_model_mv"], rel=1e-3)
    assert values["eye_error_pct"] == pytest.approx(10.0, abs=0.05)


def test_judge_counts_inverted_bits(trained):
    folder, _ = trained
    samples = write_samples(folder / "inverted.csv", folder / "taps.json", folder)
    lines = samples.read_text().splitlines()
    flipped = [lines[0]] + [f"{n},{7 - int(c)},{v}" for n, c, v in
                            (line.split(",") for line in lines[1:])]
    samples.write_text("\n".join(flipped) + "\n")
    result = command("judge", "--channel", folder / "channel", "--fe", folder / "fe.json",
                     "--taps", folder / "taps.json", "--samples", samples, "--skip", 20)
    values = figures(result.stdout)
    assert values["errors"] > 150


def test_judge_sample_error(trained):
    folder, _ = trained
    samples = write_samples(folder / "offset.csv", folder / "taps.json", folder)
    lines = samples.read_text().splitlines()
    moved = [lines[0]] + [f"{n},{c},{float(v) + (5.0 if int(n) % 2 else -5.0):.4f}" for n, c, v in
                          (line.split(",") for line in lines[1:])]
    samples.write_text("\n".join(moved) + "\n")
    result = command("judge", "--channel", folder / "channel", "--fe", folder / "fe.json",
                     "--taps", folder / "taps.json", "--samples", samples, "--skip", 20)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["sample_error_mv"] == pytest.approx(5.0, abs=0.01)

    # a gain error of 10 % gives a tenth of the model's RMS
    samples = write_samples(folder / "gain.csv", folder / "taps.json", folder, scale=1.1)
    result = command("judge", "--channel", folder / "channel", "--fe", folder / "fe.json",
                     "--taps", folder / "taps.json", "--samples", samples, "--skip", 20)
    held = np.array([float(line.split(",")[2]) for line in samples.read_text().splitlines()[1:]])
    expected = 0.1 / 1.1 * np.sqrt(np.mean(held[20:199] ** 2))
    assert figures(result.stdout)["sample_error_mv"] == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("damage", ["gap", "header", "code", "text", "missing"])
def test_judge_bad_samples_fail(trained, damage):
    folder, _ = trained
    path = folder / f"{damage}.csv"
    if damage == "gap":
        write_samples(path, folder / "taps.json", folder, drop=50)
    elif damage != "missing":
        write_samples(path, folder / "taps.json", folder)
        text = path.read_text()
        text = {"header": text.replace("held_mv", "volts", 1),
                "code": text.replace("\n30,", "\n30,9", 1),
                "text": text.replace("\n40,", "\n40,x", 1)}[damage]
        path.write_text(text)
    result = command("judge", "--channel", folder / "channel", "--fe", folder / "fe.json",
                     "--taps", folder / "taps.json", "--samples", path)
    assert result.returncode != 0
    assert result.stderr.strip() and "Traceback" not in result.stderr


def test_train_missing_or_truncated_input_fails(trained, tmp_path):
    folder, _ = trained
    result = command("train", "--channel", tmp_path / "absent", "--fe", folder / "fe.json",
                     "--out", tmp_path / "taps.json")
    assert result.returncode != 0 and "not found" in result.stderr

    shutil.copytree(folder / "channel", tmp_path / "channel")
    measured = tmp_path / "channel" / "measured.s4p"
    measured.write_text(measured.read_text()[:-5000])
    result = command("train", "--channel", tmp_path / "channel", "--fe", folder / "fe.json",
                     "--out", tmp_path / "taps.json")
    assert result.returncode != 0 and "Traceback" not in result.stderr
    assert not (tmp_path / "taps.json").exists()

    result = command("judge", "--channel", folder / "channel", "--fe", folder / "fe.json",
                     "--taps", tmp_path / "absent.json", "--samples", folder / "samples.csv")
    assert result.returncode != 0


def test_deembedding_checked_against_bare_channel(trained, tmp_path):
    folder, _ = trained
    shutil.copytree(folder / "channel", tmp_path / "channel")
    shutil.copy(tmp_path / "channel" / "fixture.s4p", tmp_path / "channel" / "channel.s4p")
    with pytest.raises(ValueError, match="differs from channel.s4p"):
        link.channel_sdd21(tmp_path / "channel")
    freq, sdd21, check = link.channel_sdd21(folder / "channel")
    assert check["deembed_error_db"] < 0.1
    at_500 = abs(np.interp(500e6, freq, np.abs(sdd21)))
    assert 20 * np.log10(at_500) == pytest.approx(-14.0, abs=0.5)


# ------------------------------------------------------------------------------
# Record spacing and band of the channel files
# ------------------------------------------------------------------------------
def keep_records(path, keep):
    """Rewrite a built Touchstone file with only the records whose frequency passes."""
    header, blocks = [], []
    for line in path.read_text().splitlines(keepends=True):
        if line.startswith(("!", "#")):
            header.append(line)
        elif line[0].isspace():
            blocks[-1].append(line)
        else:
            blocks.append([line])
    kept = [line for block in blocks if keep(float(block[0].split()[0])) for line in block]
    path.write_text("".join(header + kept))


def channel_copy(folder, tmp_path, keep, names):
    shutil.copytree(folder / "channel", tmp_path / "channel")
    for name in names:
        keep_records(tmp_path / "channel" / f"{name}.s4p", keep)
    return tmp_path / "channel"


def train_refused(folder, channel, tmp_path):
    result = command("train", "--channel", channel, "--fe", folder / "fe.json",
                     "--out", tmp_path / "taps.json")
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "taps.json").exists()
    return result.stderr


def on_100_mhz(freq):
    return round(freq / 1e6) % 100 == 0


@pytest.mark.parametrize("names, named", [(("channel", "fixture", "measured"), "channel.s4p"),
                                          (("measured",), "measured.s4p")])
def test_train_refuses_100_mhz_steps(trained, tmp_path, names, named):
    folder, _ = trained
    channel = channel_copy(folder, tmp_path, on_100_mhz, names)
    stderr = train_refused(folder, channel, tmp_path)
    assert f"{named} (SDD21): phase turns at least" in stderr
    assert "between 100 MHz and 200 MHz (limit 90)" in stderr


@pytest.mark.parametrize("names", [("channel", "fixture", "measured"), ("measured",)])
def test_train_refuses_file_cut_at_1_5_ghz(trained, tmp_path, names):
    folder, _ = trained
    channel = channel_copy(folder, tmp_path, lambda freq: freq <= 1.5e9, names)
    stderr = train_refused(folder, channel, tmp_path)
    assert "measured.s4p: records end at 1.5 GHz" in stderr
    assert "carries up to 9.3" in stderr and "(limit 1 %)" in stderr


@pytest.mark.parametrize("name, message", [("channel", "short of the de-embedding check"),
                                           ("fixture", "fixture does not cover")])
def test_reference_or_fixture_cut_at_1_5_ghz_fails(trained, tmp_path, name, message):
    folder, _ = trained
    channel = channel_copy(folder, tmp_path, lambda freq: freq <= 1.5e9, (name,))
    with pytest.raises(ValueError, match=message):
        link.channel_sdd21(channel)


def test_train_refuses_empty_file(trained, tmp_path):
    folder, _ = trained
    shutil.copytree(folder / "channel", tmp_path / "channel")
    (tmp_path / "channel" / "measured.s4p").write_text("")
    stderr = train_refused(folder, tmp_path / "channel", tmp_path)
    assert "measured.s4p: file is empty" in stderr


@pytest.mark.parametrize("first_hz, last_hz, refused", [
    (0.0, 2.4e9, "records end at 2.4 GHz"),     # carries 1.4 % above the last record
    (0.0, 2.7e9, None),                         # 0.7 %
    (20e6, 20e9, "records start at 20 MHz"),    # first grid step 10.4 MHz
    (10e6, 20e9, None),
    (0.0, 20e9, None),
])
def test_band_needed_by_the_pulse(trained, first_hz, last_hz, refused):
    folder, _ = trained
    front_end = link.read_front_end(folder / "fe.json")
    freq, sdd21, _ = link.channel_sdd21(folder / "channel")
    kept = (freq >= first_hz - 1) & (freq <= last_hz + 1)
    if refused:
        with pytest.raises(ValueError, match=refused):
            link.link_pulse(freq[kept], sdd21[kept], front_end)
    else:
        link.link_pulse(freq[kept], sdd21[kept], front_end)
