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


def table(crossing0, crossing1):
    """swap 0: 1 below the crossing; swap 1: 1 from the crossing up"""
    return [1 if code < crossing0 else 0 for code in range(64)] + \
           [1 if code >= crossing1 else 0 for code in range(64)]


def search(full):
    """the logic's twelve steps on a full table: (swap, code, decision)"""
    steps = []
    for swap in (0, 1):
        found = 0
        for bit in range(5, -1, -1):
            code = found | (1 << bit)
            level = full[64 * swap + code]
            steps.append((swap, code, level))
            if level == (0 if swap else 1):
                found = code
    return steps


def deck_output(steps, high=1.8, low=0.001):
    return "\n".join(f"decision {k} {swap} {code} {high if level else low}"
                     for k, (swap, code, level) in enumerate(steps))


def partial(full):
    entries = ["x"] * 128
    for swap, code, level in search(full):
        entries[64 * swap + code] = str(level)
    return "".join(entries)


# the logic's search, one step
def test_search_step_keeps_by_swap_and_sets_the_next_bit(tmp_path):
    # swap 0 keeps a 1, swap 1 keeps a 0
    assert value("search_step {0 32 5 0} 1", tmp_path) == "0 48 4 32"
    assert value("search_step {0 32 5 0} 0", tmp_path) == "0 16 4 0"
    assert value("search_step {1 32 5 0} 0", tmp_path) == "1 48 4 32"
    assert value("search_step {1 32 5 0} 1", tmp_path) == "1 16 4 0"
    # after bit 0 the swapped search starts at mid code
    assert value("search_step {0 41 0 40} 1", tmp_path) == "1 32 5 0"


# decisions from the ngspice output
def test_parse_decisions_known_answer(tmp_path):
    full = table(33, 30)
    output = "noise line\n" + deck_output(search(full)) + "\nngspice-45 done\n"
    (tmp_path / "out.txt").write_text(output)
    done = value("join [parse_decisions [slurp out.txt] 1.8] {}", tmp_path)
    assert done == partial(full)
    assert done.count("x") == 116
    # swap 0 reads 32 (1), then 48, 40, 36, 34 and 33 (all 0), never 31
    assert done[32] == "1" and done[33] == "0" and done[31] == "x"


def test_parse_decisions_refuses_missing_repeated_off_path_and_mid_levels(tmp_path):
    steps = search(table(40, 38))
    good = deck_output(steps)
    lines = good.split("\n")
    swap, code, level = steps[3]
    cases = {
        "missing": "\n".join(lines[:11]),
        "repeated": good + "\n" + lines[5],
        # a step at a code the search would not read
        "off_path": good.replace(f"decision 3 {swap} {code} ", f"decision 3 {swap} {code + 1} "),
        "swap": good.replace("decision 0 0 32 ", "decision 0 1 32 "),
        "mid": good.replace(lines[7], lines[7].rsplit(" ", 1)[0] + " 0.9"),
        "garbled": good.replace(lines[2], lines[2] + "e"),
        "short_line": good.replace(lines[4], lines[4].rsplit(" ", 1)[0]),
        "step_range": good + "\ndecision 12 1 32 1.8",
        "empty": "",
    }
    for name, text in cases.items():
        (tmp_path / f"{name}.txt").write_text(text + "\n")
        assert tcl(f"parse_decisions [slurp {name}.txt] 1.8", tmp_path).returncode != 0, name


# decision table of the interface
def test_table_round_trip(tmp_path):
    entries = " ".join(partial(table(40, 38)))
    done = value(f"write_decisions t.txt {{{entries}}}; join [read_decisions t.txt] {{}}", tmp_path)
    assert done == entries.replace(" ", "")
    text = (tmp_path / "t.txt").read_text()
    assert text.count("\n") == 128 and set(text) <= {"0", "1", "x", "\n"}


def test_table_reader_refuses_bad_files(tmp_path):
    (tmp_path / "short.txt").write_text("1\n" * 127)
    (tmp_path / "long.txt").write_text("1\n" * 129)
    (tmp_path / "letters.txt").write_text("1\n" * 127 + "y\n")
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
    # the entries that the search read are enough
    entries = " ".join(partial(table(41, 27)))
    assert value(f"search_code {{{entries}}} 0", tmp_path) == "40"
    assert value(f"search_code {{{entries}}} 1", tmp_path) == "26"


def test_search_code_rails(tmp_path):
    low = " ".join(["0"] * 64 + ["1"] * 64)
    high = " ".join(["1"] * 64 + ["0"] * 64)
    assert value(f"search_code {{{low}}} 0", tmp_path) == "0"
    assert value(f"search_code {{{low}}} 1", tmp_path) == "0"
    assert value(f"search_code {{{high}}} 0", tmp_path) == "63"
    assert value(f"search_code {{{high}}} 1", tmp_path) == "63"


def test_search_code_refuses_an_entry_not_read(tmp_path):
    entries = list(partial(table(41, 27)))
    entries[48] = "x"        # swap 0 reads code 48 second
    assert tcl(f"search_code {{{' '.join(entries)}}} 0", tmp_path).returncode != 0
    assert tcl(f"search_code {{{' '.join(['x'] * 128)}}} 1", tmp_path).returncode != 0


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


def test_worst_threshold_error_picks_largest_in_either_order(tmp_path):
    assert float(value("worst_threshold_error {1v2 0.44 1v1 2.9 1v3 1.1}", tmp_path)) == pytest.approx(2.9)
    assert float(value("worst_threshold_error {1v3 1.1 1v1 2.9 1v2 0.44}", tmp_path)) == pytest.approx(2.9)


def test_worst_threshold_error_refuses_empty_garbled_and_signed(tmp_path):
    assert tcl("worst_threshold_error {}", tmp_path).returncode != 0
    assert tcl("worst_threshold_error {1v2 0.4 1v1 abc}", tmp_path).returncode != 0
    assert tcl("worst_threshold_error {1v2 -0.4}", tmp_path).returncode != 0


# ladder deck
LADDER = ("ladder title\n* banner\n.param tcode  = -1\n.param common = 1.2\n"
          "Vtx tx 0 {common}\n.end")


def test_ladder_deck_sets_code_common_and_includes(tmp_path):
    deck = value(f"ladder_deck {{{LADDER}}} /h.spice /n.spice 46 1.1", tmp_path).split("\n")
    assert deck[0] == "ladder title"
    assert deck[1:3] == ['.include "/h.spice"', '.include "/n.spice"']
    assert ".param tcode = 46" in deck and ".param common = 1.1" in deck
    assert ".param tcode  = -1" not in deck and ".param common = 1.2" not in deck


def test_ladder_deck_refuses_bad_code_common_or_deck(tmp_path):
    assert tcl(f"ladder_deck {{{LADDER}}} h n 64 1.1", tmp_path).returncode != 0
    assert tcl(f"ladder_deck {{{LADDER}}} h n x 1.1", tmp_path).returncode != 0
    assert tcl(f"ladder_deck {{{LADDER}}} h n 30 volt", tmp_path).returncode != 0
    no_common = LADDER.replace(".param common = 1.2\n", "")
    assert tcl(f"ladder_deck {{{no_common}}} h n 30 1.2", tmp_path).returncode != 0
    twice = LADDER + "\n.param tcode = 3"
    assert tcl(f"ladder_deck {{{twice}}} h n 30 1.2", tmp_path).returncode != 0
