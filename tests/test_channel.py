# ==============================================================================
# test_channel.py  -  channel files, loss and SPICE ladder
# ==============================================================================
import re
import shutil
import subprocess

import numpy as np
import pytest

from channel import build, description, ladder
from model import touchstone
from model.pulse import pulse_response

UI        = 1e-9
PER_UI    = 64
RISE      = 20e-12
LAUNCH    = 1e-9          # half-height point of the bench pulse's leading edge
SOURCE_V  = 1.0           # differential, open circuit

BENCH = """bench_channel pulse into 100 ohm differential
.include {spice}

* differential source behind 50 ohm a side, 1 UI pulse
Vp  sp 0  PULSE(0 {half} {start} {rise} {rise} {flat} 100n)
Vn  sn 0  PULSE(0 {minus} {start} {rise} {rise} {flat} 100n)
Rsp sp ip 50
Rsn sn in 50

X1  ip in op on  bench_channel
Rlp op 0 50
Rln on 0 50

.control
set num_threads=1
tran 2p 20n 0 2p
wrdata {out} v(op)-v(on)
.endc
.end
"""


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    outdir = tmp_path_factory.mktemp("channel")
    figures = build.build(str(outdir))
    return outdir, figures


def channel_sdd21(outdir):
    return touchstone.mixed_mode_sdd21(touchstone.read_network(str(outdir / "channel.s4p")))


# ------------------------------------------------------------------------------
# Loss
# ------------------------------------------------------------------------------
def test_sdd21_at_500mhz(built):
    outdir, figures = built
    freq, sdd21 = channel_sdd21(outdir)
    loss = 20 * np.log10(np.abs(sdd21[np.argmin(np.abs(freq - 500e6))]))
    assert freq[np.argmin(np.abs(freq - 500e6))] == 500e6
    assert -14.5 <= loss <= -13.5
    assert abs(loss - figures["sdd21_500mhz_db"]) < 0.01


def test_dc_loss_matches_ladder_resistance(built):
    _, figures = built
    freq = np.array([1e3])
    sdd = description.sdd(description.abcd_to_s(ladder.ladder_abcd(freq)))
    assert abs(20 * np.log10(abs(sdd[0, 1, 0])) - figures["dc_loss_db"]) < 0.05
    assert -1.5 < figures["dc_loss_db"] < -0.5


def test_ladder_follows_description_to_1ghz():
    freq = np.arange(1, 101) * 10e6
    exact = description.sdd(description.abcd_to_s(description.channel_abcd(freq)))[:, 1, 0]
    fitted = description.sdd(description.abcd_to_s(ladder.ladder_abcd(freq)))[:, 1, 0]
    assert np.max(np.abs(20 * np.log10(np.abs(fitted / exact)))) < 0.5
    assert np.max(np.abs(np.angle(fitted / exact, deg=True))) < 3.0


# ------------------------------------------------------------------------------
# SPICE ladder
# ------------------------------------------------------------------------------
def test_spice_text_uses_allowed_elements(built):
    outdir, _ = built
    text = (outdir / "channel.spice").read_text()
    assert ".subckt bench_channel ip in op on" in text.splitlines()
    letters = {line.split()[0][0].upper() for line in text.splitlines()
               if line.strip() and not line.startswith(("*", "."))}
    assert letters <= set("RLCKT")
    for line in text.splitlines():
        if line.startswith("T"):
            assert re.search(r"Z0=\S+ TD=\S+ rel=10$", line), line


def test_ngspice_pulse_matches_touchstone(built, tmp_path):
    outdir, _ = built
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found"

    # transient of the ladder
    out = tmp_path / "pulse.txt"
    deck = tmp_path / "pulse.sp"
    deck.write_text(BENCH.format(spice=outdir / "channel.spice", half=SOURCE_V / 2,
                                 minus=-SOURCE_V / 2, start=LAUNCH - RISE / 2, rise=RISE,
                                 flat=UI - RISE, out=out))
    run = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stderr[-2000:]
    data = np.loadtxt(out)
    t_spice, v_spice = data[:, 0] - LAUNCH, data[:, 1] / (SOURCE_V / 2)

    # pulse from the Touchstone SDD21
    freq, sdd21 = channel_sdd21(outdir)
    t, p = pulse_response(freq, sdd21, UI, PER_UI, 64, rise_s=RISE)
    peak = np.argmax(p)
    spice_peak = np.argmax(v_spice)
    assert abs(v_spice[spice_peak] / p[peak] - 1) < 0.03
    assert abs(t_spice[spice_peak] - t[peak]) < 20e-12

    window = (t >= t[peak] - UI) & (t < t[peak] + 9 * UI)
    error = np.interp(t[window], t_spice, v_spice) - p[window]
    assert np.sqrt(np.mean(error ** 2)) < 0.02 * p[peak]


def test_ngspice_operating_point_with_capacitive_termination(built, tmp_path):
    # the receiver's termination has no DC path, as in the lane
    outdir, _ = built
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found"
    deck = tmp_path / "op.sp"
    deck.write_text(f"""bench_channel operating point
.include {outdir / "channel.spice"}
Vp  sp 0  1.4
Vn  sn 0  1.0
Rsp sp ip 50
Rsn sn in 50
X1  ip in op on  bench_channel
Rtp op ct 50
Rtn on ct 50
Cct ct 0  10p
.control
set num_threads=1
op
echo "vdiff = $&v(op) $&v(on)"
.endc
.end
""")
    run = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr[-2000:]
    assert "singular" not in (run.stdout + run.stderr).lower()
    match = re.search(r"vdiff = (\S+) (\S+)", run.stdout)
    assert match, run.stdout[-2000:]
    loop = 2 * description.LINE.r_dc * description.LINE.length
    expected = 0.4 * 100 / (200 + loop)
    assert abs(float(match.group(1)) - float(match.group(2)) - expected) < 1e-3
