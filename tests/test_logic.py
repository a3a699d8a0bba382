# ==============================================================================
# test_logic.py  -  logic bench files and the per-word log replay
# ==============================================================================
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from model import equaliser as eq
from model import logic
from model import prbs

ROOT = pathlib.Path(__file__).resolve().parent.parent


def search(table, swap):
    """Binary search of rx_termcal_fsm on one half of a decision table."""
    found = 0
    for bit in range(5, -1, -1):
        trial = found | (1 << bit)
        decision = table[64 * swap + trial]
        if decision != swap:
            found = trial
    return found


# ------------------------------------------------------------------------------
# Replica decision tables
# ------------------------------------------------------------------------------
def test_table_searches_straddle_the_threshold():
    table = logic.decision_table(30, offset=2)
    assert len(table) == 128
    assert table[32] == 1 and table[33] == 0
    assert table[64 + 28] == 0 and table[64 + 29] == 1
    assert (search(table, 0), search(table, 1)) == (32, 28)


def test_table_negative_offset_and_faults():
    table = logic.decision_table(45, offset=-3)
    assert (search(table, 0), search(table, 1)) == (42, 48)
    assert (search(logic.decision_table(0, stuck=1), 0), search(logic.decision_table(0, stuck=1), 1)) == (63, 0)
    assert (search(logic.decision_table(0, stuck=0), 0), search(logic.decision_table(0, stuck=0), 1)) == (0, 63)
    assert (search(logic.decision_table(0, rref_open=True), 0),
            search(logic.decision_table(0, rref_open=True), 1)) == (0, 0)


@pytest.mark.parametrize("text", ["0\n" * 127, "0\n" * 129, "0\n" * 127 + "2\n",
                                  "0\n" * 127 + "x\n", "", "0\n" * 64 + " \n" + "1\n" * 63])
def test_table_garbled_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        logic.read_table(path)


def test_table_round_trip_and_missing(tmp_path):
    path = tmp_path / "table.txt"
    logic.write_lines(path, logic.decision_table(30, 2))
    assert logic.read_table(path) == logic.decision_table(30, 2)
    with pytest.raises(ValueError):
        logic.read_table(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["3\n8\n", "3\n-1\n", "3\na\n", "", "3 4\n"])
def test_codes_garbled_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        logic.read_codes(path)


# ------------------------------------------------------------------------------
# PRBS7 checker
# ------------------------------------------------------------------------------
def pack(bits):
    return sum(int(b) << i for i, b in enumerate(bits))


def prbs_words(count, flip=None):
    bits = prbs.prbs7(16 * count).copy()
    if flip is not None:
        bits[flip] ^= 1
    return [pack(bits[16 * k:16 * k + 16]) for k in range(count)]


def test_checker_locks_after_two_clean_words():
    words = prbs_words(6)
    clean, counts = logic.prbs_replay(words, [True] * 6, [False] * 6)
    # the first word meets an all-zero history, the next two build the lock
    assert clean == [False, False, False, True, True, True]
    assert counts == [0] * 6


def test_one_bit_error_counts_three():
    words = prbs_words(8, flip=16 * 5 + 3)
    clean, counts = logic.prbs_replay(words, [True] * 8, [False] * 8)
    assert counts[-1] == 3 and counts[4] == 0
    assert clean[5] is False and clean[7] is True


def test_count_needs_enable_and_clears():
    words = prbs_words(8, flip=16 * 5 + 3)
    _, counts = logic.prbs_replay(words, [False] * 8, [False] * 8)
    assert counts[-1] == 0
    _, counts = logic.prbs_replay(words, [True] * 8, [False] * 7 + [True])
    assert counts[-2] == 3 and counts[-1] == 0


def test_quiet_words_never_lock():
    clean, _ = logic.prbs_replay([0] * 6, [True] * 6, [False] * 6)
    assert not any(clean)


# ------------------------------------------------------------------------------
# Per-word log
# ------------------------------------------------------------------------------
def log_text(rows, end=True):
    lines = []
    for row in rows:
        values = " ".join(str(v) for v in row[:-2])
        lines.append(f"w {values} {row[-2]:04x} {row[-1]:012x}")
    if end:
        lines.append(f"end {rows[-1][0] if rows else 0}")
    return "\n".join(lines) + "\n"


def frozen_log(taps, words=12, seed=5):
    """Rows of a lane frozen at `taps` by a load, decided by the model."""
    codes = np.random.default_rng(seed).integers(0, 8, 16 * (words + 1)).tolist()
    load = logic.SKIP_LINES
    decided = eq.frozen(codes[16 * (load + 1):], taps).decisions.tolist()
    rows = []
    for k in range(words):
        word_codes = codes[16 * k:16 * k + 16]
        row = {"cycle": k + 1, "state": 4 if k > load else 1, "mode": 1, "pd": 0,
               "restart": int(k == load), "pre": taps.pre, "post": taps.post, "h1": taps.h1,
               "h2": taps.h2, "dlev": taps.dlev, "term": 32, "cal_code": 32, "cal_en": 0,
               "cal_swap": 0, "cal_clk": 0, "status": 4, "errors": 0, "codes_valid": 0,
               "pd_now": 0, "word": 0, "codes": pack_codes(word_codes)}
        if k > load:
            row["word"] = pack(decided[16 * (k - load - 1):16 * (k - load)])
        rows.append([row[name] for name in logic.COLUMN])
    return rows, codes


def pack_codes(codes):
    return sum(int(c) << (3 * i) for i, c in enumerate(codes))


TAPS = eq.Taps(pre=-3, post=5, h1=9, h2=-4, dlev=70)


def test_replay_of_a_clean_log_passes(tmp_path):
    rows, codes = frozen_log(TAPS)
    path = tmp_path / "words.log"
    path.write_text(log_text(rows))
    words, dumps, end = logic.read_log(path)
    result = logic.check(words, codes)

    # the last word has no look-ahead code in the log
    assert result["words_checked"] == 2
    assert all(result[name] == 0 for name in ("decision_mismatches", "tap_mismatches",
                                              "code_mismatches", "pass_mismatches"))
    assert end == 12 and dumps == []


def test_replay_finds_a_wrong_decision_tap_and_code():
    rows, codes = frozen_log(TAPS)
    rows = np.array(rows)
    bad = rows.copy()
    bad[10, logic.COLUMN["word"]] ^= 1 << 7
    assert logic.check(bad, codes)["decision_mismatches"] == 1
    bad = rows.copy()
    bad[10, logic.COLUMN["h1"]] = -TAPS.h1
    assert logic.check(bad, codes)["tap_mismatches"] == 1
    bad = rows.copy()
    bad[9, logic.COLUMN["codes"]] ^= 1
    assert logic.check(bad, codes)["code_mismatches"] == 1


def test_training_cycles_known_answer():
    rows, _ = frozen_log(TAPS)
    rows = np.array(rows)
    rows[:, logic.COLUMN["status"]] = 3
    rows[6:, logic.COLUMN["status"]] = 4
    assert logic.training_cycles(rows) == 7
    rows[:, logic.COLUMN["status"]] = 5
    assert logic.training_cycles(rows) is None


@pytest.mark.parametrize("damage", ["no end", "garbled", "gap", "after end", "short"])
def test_log_garbled_fails(tmp_path, damage):
    rows, _ = frozen_log(TAPS)
    text = log_text(rows)
    if damage == "no end":
        text = log_text(rows, end=False)
    elif damage == "garbled":
        text = text.replace("w 5 ", "w 5 x", 1)
    elif damage == "gap":
        text = log_text(rows[:4] + rows[5:])
    elif damage == "after end":
        text += "w 13 0\n"
    else:
        text = text.replace(" 0000 ", " ", 1)
    path = tmp_path / "words.log"
    path.write_text(text)
    with pytest.raises(ValueError):
        logic.read_log(path)


def test_check_logic_command_fails_on_missing_files(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model", "check-logic", "--log",
                             str(tmp_path / "none.log"), "--sent", str(tmp_path / "none.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and "not found" in result.stderr


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def stimulus_inputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stimulus")
    subprocess.run([sys.executable, "-m", "channel.build", str(folder / "channel")],
                   cwd=ROOT, check=True, capture_output=True, timeout=300)
    shutil.copy(ROOT / "tests" / "cases" / "logic_fe.json", folder / "fe.json")
    return folder


def stimulus(folder, *extra):
    out = folder / "codes.txt"
    out.unlink(missing_ok=True)
    result = subprocess.run([sys.executable, "-m", "model", "stimulus", "--channel",
                             str(folder / "channel"), "--fe", str(folder / "fe.json"),
                             "--out", str(out), *extra],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    return result, out


@pytest.mark.parametrize("extra", [("--periods", "2"), ("--periods", "3", "--delay", "7.8")])
def test_stimulus_codes_follow_the_prbs(stimulus_inputs, extra):
    result, out = stimulus(stimulus_inputs, *extra)
    assert result.returncode == 0, result.stderr
    codes = np.array(logic.read_codes(out))
    assert len(codes) == int(extra[1]) * prbs.PERIOD

    # the main cursor outweighs the rest, so the sign of each code is its bit
    assert np.array_equal(codes >= 4, prbs.prbs7(len(codes)) == 1)


def test_stimulus_garbled_input_fails(stimulus_inputs):
    (stimulus_inputs / "fe_bad.json").write_text("{")
    result, out = stimulus(stimulus_inputs, "--periods", "0")
    assert result.returncode == 1 and not out.exists()
    result = subprocess.run([sys.executable, "-m", "model", "stimulus", "--channel",
                             str(stimulus_inputs / "channel"), "--fe",
                             str(stimulus_inputs / "fe_bad.json"), "--out",
                             str(stimulus_inputs / "bad.txt")],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 1 and not (stimulus_inputs / "bad.txt").exists()
