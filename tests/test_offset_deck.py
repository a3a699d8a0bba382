# ==============================================================================
# test_offset_deck.py  -  trip point search of the offset deck
# ==============================================================================
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "offset.sp"
STANDINS = ROOT / "tests" / "cases" / "offset_standins.spice"


def run_deck(tmp_path, offset, swing=1.0, memory=0.0):
    title, body = DECK.read_text().split("\n", 1)
    path = tmp_path / "offset.sp"
    path.write_text(
        f"{title}\n"
        f".param vdd=1.8 cmp_offset={offset} cmp_swing={swing} cmp_memory={memory}\n"
        f".include {STANDINS}\n"
        f"{body}"
    )
    return subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)


def figure(done, name):
    found = re.findall(rf"^{name} = (\S+)$", done.stdout, re.MULTILINE)
    assert len(found) == 1, done.stdout
    return float(found[0])


# known answer on both sides of the threshold
@pytest.mark.parametrize("offset_mv", [3.0, -7.5, 0.0, 31.0])
def test_search_finds_the_stand_in_offset(tmp_path, offset_mv):
    done = run_deck(tmp_path, offset_mv * 1e-3)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figure(done, "offset_mv") == pytest.approx(offset_mv, abs=0.1)
    assert figure(done, "vcm_v") == pytest.approx(0.9, abs=1e-3)


# trip approached from below, as on a slow ramp
@pytest.mark.parametrize("offset_mv", [2.0, -2.0])
def test_trip_is_taken_after_a_low_decision(tmp_path, offset_mv):
    done = run_deck(tmp_path, offset_mv * 1e-3, memory=0.3e-3)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figure(done, "offset_mv") == pytest.approx(offset_mv + 0.3, abs=0.1)


# trip point outside the span
@pytest.mark.parametrize("offset_mv", [45.0, -45.0])
def test_trip_outside_the_span_voids_the_run(tmp_path, offset_mv):
    done = run_deck(tmp_path, offset_mv * 1e-3)
    assert done.returncode != 0
    assert "offset_mv" not in done.stdout


# outputs with no logic level
def test_outputs_without_logic_level_void_the_run(tmp_path):
    done = run_deck(tmp_path, 3e-3, swing=0.3)
    assert done.returncode != 0
    assert "offset_mv" not in done.stdout
