# ==============================================================================
# test_logiclib.py  -  the Icarus harness reads a replica table as the logic does
# ==============================================================================
import pathlib
import tomllib

import tclrun

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "benches" / "logiclib.tcl"
USES = "".join(f"source {{{ROOT / 'benches' / name}}}\n" for name in ("lanelib.tcl", "termlib.tcl"))

# The entries of a full table that the logic's search reads, the rest x.
PARTIAL = """
proc partial {full} {
    set table [lrepeat 128 x]
    set state {0 32 5 0}
    for {set step 0} {$step < 12} {incr step} {
        lassign $state swap code
        set index [expr {64 * $swap + $code}]
        lset table $index [lindex $full $index]
        set state [search_step $state [lindex $full $index]]
    }
    return $table
}
"""


def full_table(crossing):
    """the replica reads above rref up to code `crossing`, no offset"""
    return [int(code <= crossing) for code in range(64)] + \
           [int(code > crossing) for code in range(64)]


def calibrate(tmp_path, edit=""):
    bits = " ".join(str(bit) for bit in full_table(30))
    script = (USES + PARTIAL +
              f"set table [partial {{{bits}}}]\n{edit}\n"
              "write_decisions t.txt $table\n"
              "puts [dict get [logic_calibrate [file join [pwd] logic] [file join [pwd] t.txt]] term_code]")
    return tclrun.tcl(LIBRARY, script, tmp_path)


def test_calibration_on_the_entries_that_the_search_reads(tmp_path):
    done = calibrate(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "30"
    assert (tmp_path / "t.txt").read_text().count("x") == 116


def test_a_read_of_an_entry_not_decided_fails(tmp_path):
    # swap 1 reads code 16 second, after code 32
    done = calibrate(tmp_path, "lset table [expr {64 + 16}] x")
    assert done.returncode != 0
    log = "".join(path.read_text() for path in tmp_path.glob("logic/*/vvp.log"))
    assert "cal_swap 1 cal_code 16" in log


def test_a_child_takes_its_parent_testbenches(tmp_path):
    for bench in ("tb_lane", "tb_reset"):
        (tmp_path / f"{bench}.vvp").write_text("")
    done = tclrun.tcl(LIBRARY, USES + "logic_compiled_in [pwd]\nputs [expr {[pwd] in $logic_compiled}]", tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "1"


def test_a_child_without_a_compiled_testbench_fails(tmp_path):
    (tmp_path / "tb_lane.vvp").write_text("")
    done = tclrun.tcl(LIBRARY, USES + "logic_compiled_in [pwd]", tmp_path)
    assert done.returncode != 0
    assert "no compiled tb_reset" in done.stderr


def test_a_later_case_needs_its_name_and_state(tmp_path):
    done = tclrun.subprocess.run(["tclsh", str(ROOT / "benches" / "logic.tcl"), "later", "capture"],
                                 capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "usage" in done.stderr


# ------------------------------------------------------------------------------
# Training time of a run that never froze
# ------------------------------------------------------------------------------
# word lines from {cycle state} pairs, every other field 0
WORDS = """
proc words {pairs} {
    global logic_fields logic_states
    set rows {}
    foreach {cycle state} $pairs {
        set row [lrepeat [llength $logic_fields] 0]
        lset row [lsearch -exact $logic_fields cycle] $cycle
        lset row [lsearch -exact $logic_fields status] [lsearch -exact $logic_states $state]
        lappend rows $row
    }
    return $rows
}
"""


def unfrozen(tmp_path, pairs):
    return tclrun.tcl(LIBRARY, USES + WORDS + f"puts [logic_unfrozen_us [words {{{pairs}}}]]", tmp_path)


def test_a_failed_run_gives_its_whole_length(tmp_path):
    done = unfrozen(tmp_path, "1 CAL 2 RANGE 3 ADAPT 4275 FAIL 6400 FAIL")
    assert done.returncode == 0, done.stderr
    assert float(done.stdout) == 102.4
    done = unfrozen(tmp_path, "1 ADAPT 7000 FAIL")
    assert done.returncode == 0, done.stderr
    assert float(done.stdout) == 112.0


def test_a_run_that_froze_or_stopped_short_fails(tmp_path):
    cases = {"3 ADAPT 1139 FROZEN 6400 FAIL": "the taps froze at word 1139",
             "3 ADAPT 6400 ADAPT": "not in FAIL",
             "3 ADAPT 4275 FAIL 4291 FAIL": "short of its 6400",
             "": "no word lines"}
    for pairs, said in cases.items():
        done = unfrozen(tmp_path, pairs)
        assert done.returncode != 0, pairs
        assert said in done.stderr, (pairs, done.stderr)


def test_the_training_window_is_longer_than_the_training_limit(tmp_path):
    limits = tomllib.loads((ROOT / "signoff" / "lane.limits.toml").read_text())
    limit = next(row["max"] for row in limits["spec"] if row["name"] == "training")
    window = float(tclrun.value(LIBRARY, USES + "expr {$logic_train_words * $logic_word_us}", tmp_path))
    assert window > limit
