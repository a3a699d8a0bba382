# ==============================================================================
# test_termlib.py  -  replica decisions and termination figures
# ==============================================================================
import pathlib

import pytest

import tclrun

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "benches" / "termlib.tcl"


def tcl(script, tmp_path):
    return tclrun.tcl(LIBRARY, script, tmp_path)


def value(script, tmp_path):
    return tclrun.value(LIBRARY, script, tmp_path)


def decision_lines(levels):
    return "\n".join(f"decision {k} {level}" for k, level in enumerate(levels))


def table(crossing0, crossing1):
    """swap 0: 1 below the crossing; swap 1: 1 from the crossing up"""
    return [1 if code < crossing0 else 0 for code in range(64)] + \
           [1 if code >= crossing1 else 0 for code in range(64)]


# decisions from the ngspice output
def test_parse_decisions_known_answer(tmp_path):
    levels = [1.8 if bit else 0.001 for bit in table(33, 30)]
    output = "noise line\n" + decision_lines(levels) + "\nngspice-45 done\n"
    (tmp_path / "out.txt").write_text(output)
    done = value("join [parse_decisions [slurp out.txt] 1.8] {}", tmp_path)
    assert done == "".join(str(bit) for bit in table(33, 30))


def test_parse_decisions_refuses_missing_repeated_and_mid_levels(tmp_path):
    good = [1.8] * 64 + [0.0] * 64
    cases = {
        "missing": decision_lines(good[:127]),
        "repeated": decision_lines(good) + "\ndecision 5 1.8",
        "mid": decision_lines(good[:10] + [0.9] + good[11:]),
        "garbled": decision_lines(good).replace("decision 7 1.8", "decision 7 1.8e"),
        "empty": "",
    }
    for name, text in cases.items():
        (tmp_path / f"{name}.txt").write_text(text + "\n")
        assert tcl(f"parse_decisions [slurp {name}.txt] 1.8", tmp_path).returncode != 0, name


# decision table of the interface
def test_table_round_trip(tmp_path):
    bits = " ".join(str(bit) for bit in table(40, 38))
    done = value(f"write_decisions t.txt {{{bits}}}; join [read_decisions t.txt] {{}}", tmp_path)
    assert done == bits.replace(" ", "")
    text = (tmp_path / "t.txt").read_text()
    assert text.count("\n") == 128 and set(text) <= {"0", "1", "\n"}


def test_table_reader_refuses_bad_files(tmp_path):
    (tmp_path / "short.txt").write_text("1\n" * 127)
    (tmp_path / "long.txt").write_text("1\n" * 129)
    (tmp_path / "letters.txt").write_text("1\n" * 127 + "x\n")
    (tmp_path / "blank.txt").write_text("")
    for name in ("short", "long", "letters", "blank", "absent"):
        assert tcl(f"read_decisions {name}.txt", tmp_path).returncode != 0, name
    assert tcl("write_decisions t.txt {1 0 2}", tmp_path).returncode != 0


# the logic's search on each half
def test_search_code_finds_the_last_code_that_asks_for_more_legs(tmp_path):
    bits = " ".join(str(bit) for bit in table(41, 27))
    assert value(f"search_code {{{bits}}} 0", tmp_path) == "40"
    assert value(f"search_code {{{bits}}} 1", tmp_path) == "26"
    # swapped halves read the other way round
    bits = " ".join(str(bit) for bit in table(27, 41))
    assert value(f"search_code {{{bits}}} 0", tmp_path) == "26"
    assert value(f"search_code {{{bits}}} 1", tmp_path) == "40"


def test_search_code_rails(tmp_path):
    low = " ".join(["0"] * 64 + ["1"] * 64)
    high = " ".join(["1"] * 64 + ["0"] * 64)
    assert value(f"search_code {{{low}}} 0", tmp_path) == "0"
    assert value(f"search_code {{{low}}} 1", tmp_path) == "0"
    assert value(f"search_code {{{high}}} 0", tmp_path) == "63"
    assert value(f"search_code {{{high}}} 1", tmp_path) == "63"


# worst figures
def test_worst_rdiff_picks_farthest_from_nominal_in_either_order(tmp_path):
    assert float(value("worst_rdiff {a 99.0 b 104.5 c 97.0}", tmp_path)) == pytest.approx(104.5)
    assert float(value("worst_rdiff {c 97.0 b 104.5 a 99.0}", tmp_path)) == pytest.approx(104.5)
    assert float(value("worst_rdiff {a 101.0 b 95.0}", tmp_path)) == pytest.approx(95.0)
    assert float(value("worst_rdiff {b 95.0 a 101.0}", tmp_path)) == pytest.approx(95.0)


def test_worst_return_loss_picks_highest_in_either_order(tmp_path):
    assert float(value("worst_return_loss {a -25.0 b -18.5 c -30.0}", tmp_path)) == pytest.approx(-18.5)
    assert float(value("worst_return_loss {c -30.0 b -18.5 a -25.0}", tmp_path)) == pytest.approx(-18.5)


def test_worst_figures_refuse_empty_and_garbled(tmp_path):
    assert tcl("worst_rdiff {}", tmp_path).returncode != 0
    assert tcl("worst_rdiff {a 100.0 b nan}", tmp_path).returncode != 0
    assert tcl("worst_return_loss {}", tmp_path).returncode != 0
    assert tcl("worst_return_loss {a -20 b x}", tmp_path).returncode != 0


# stimulus of the decision deck
def test_step_pwl_changes_on_step_starts(tmp_path):
    done = value("step_pwl {0 1 1 0} 1.8", tmp_path)
    words = done[len("PWL("):-1].split()
    # start 320 ns, 128 ns a step, 0.1 ns edges
    assert words[:2] == ["0", "0.0"]
    assert words[2:6] == ["448.000n", "0.0", "448.100n", "1.8"]
    assert words[6:10] == ["704.000n", "1.8", "704.100n", "0.0"]
    assert len(words) == 10
