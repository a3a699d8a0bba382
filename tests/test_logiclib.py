# ==============================================================================
# test_logiclib.py  -  the Icarus harness reads a replica table as the logic does
# ==============================================================================
import pathlib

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
