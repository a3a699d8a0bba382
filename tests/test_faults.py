# ==============================================================================
# test_faults.py  -  planted faults apply to the tree and rebuild
# ==============================================================================
import pathlib
import shutil
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
CTLE_PATCH = FAULTS / "ctle_degeneration_size.patch"
SUBADC_PATCH = FAULTS / "subadc_crossed_reference.patch"


def entries():
    return tomllib.loads((ROOT / "signoff" / "lane.toml").read_text()).get("fault", [])


def dry_run(patch, where=ROOT):
    return subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)],
                          capture_output=True, text=True, cwd=where)


def capacitors(netlist):
    """{name: (W, L, m)} of the degeneration capacitors of an rx_ctle netlist"""
    found = {}
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in ("XCs1", "XCs2"):
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            found[fields[0]] = (float(values["W"]), float(values["L"]), int(values["m"]))
    return found


# ------------------------------------------------------------------------------
# Every patch
# ------------------------------------------------------------------------------
def test_each_patch_has_its_fault_entry_and_each_entry_its_patch():
    named = {ROOT / entry["patch"] for entry in entries() if "patch" in entry}
    assert named == set(FAULTS.glob("*.patch"))


@pytest.mark.parametrize("patch", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.stem)
def test_a_patch_says_what_it_is_and_applies_cleanly(patch):
    head = patch.read_text().splitlines()[:10]
    assert any("deliberate test bug" in line.lower() for line in head)
    done = dry_run(patch)
    assert done.returncode == 0, done.stdout + done.stderr


def test_a_patch_that_no_longer_fits_is_refused(tmp_path):
    (tmp_path / "xschem").mkdir()
    text = (ROOT / "xschem" / "rx_ctle.sch").read_text()
    (tmp_path / "xschem" / "rx_ctle.sch").write_text(text.replace("W=20.5 L=20.5 MF=4", "W=20 L=20 MF=4"))
    assert dry_run(CTLE_PATCH, tmp_path).returncode != 0


# ------------------------------------------------------------------------------
# CTLE fault: the schematic is netlisted again by the entry's build
# ------------------------------------------------------------------------------
def test_the_ctle_fault_builds_with_the_netlists():
    entry = next(entry for entry in entries() if entry.get("patch") == str(CTLE_PATCH.relative_to(ROOT)))
    assert entry["build"] == "make netlist"
    rule = subprocess.run(["make", "-n", "netlist"], capture_output=True, text=True, cwd=ROOT)
    assert rule.returncode == 0, rule.stderr
    assert "rx_ctle" in rule.stdout


def copy_for_netlisting(tmp_path):
    for folder in ("xschem", "scripts", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)


def netlist_cell(tmp_path, cell):
    done = subprocess.run(["tclsh", "scripts/netlist.tcl", "build", cell],
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    return tmp_path / "build" / f"{cell}.spice"


def apply(tmp_path, patch):
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout


def test_the_patched_ctle_netlists_with_default_size_capacitors(tmp_path):
    copy_for_netlisting(tmp_path)
    assert capacitors(netlist_cell(tmp_path, "rx_ctle")) == {"XCs1": (20.5, 20.5, 4), "XCs2": (20.5, 20.5, 4)}
    apply(tmp_path, CTLE_PATCH)
    assert capacitors(netlist_cell(tmp_path, "rx_ctle")) == {"XCs1": (1.0, 1.0, 1), "XCs2": (1.0, 1.0, 1)}


# ------------------------------------------------------------------------------
# Sub-ADC fault: one comparator's reference pair crossed
# ------------------------------------------------------------------------------
def comparators(netlist):
    """{instance: (refp, refn)} of the comparators of an rx_subadc netlist"""
    found = {}
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[-1] == "rx_cmp":
            found[fields[0]] = (fields[3], fields[4])
    return found


def test_the_subadc_fault_crosses_one_reference_pair(tmp_path):
    entry = next(entry for entry in entries() if entry.get("patch") == str(SUBADC_PATCH.relative_to(ROOT)))
    assert entry["build"] == "make netlist"
    copy_for_netlisting(tmp_path)
    product = comparators(netlist_cell(tmp_path, "rx_subadc"))
    assert product["xc5"] == ("lp2", "lm2")
    apply(tmp_path, SUBADC_PATCH)
    faulty = comparators(netlist_cell(tmp_path, "rx_subadc"))
    assert faulty["xc5"] == ("lm2", "lp2")
    assert {name: pair for name, pair in faulty.items() if name != "xc5"} == \
        {name: pair for name, pair in product.items() if name != "xc5"}
