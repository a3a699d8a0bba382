# ==============================================================================
# test_ip_devices.py  -  device kinds inside the IP's netlists
# ==============================================================================
import glob
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = ["rx_pad", "rx_term", "rx_termcal", "rx_ctle", "rx_th", "rx_ladder", "rx_cmp", "rx_subadc", "rx_clkbuf", "rx_bias", "rx_boost"]


def lister(*paths):
    return subprocess.run(["tclsh", str(ROOT / "scripts" / "ip_devices.tcl"), *map(str, paths)],
                          capture_output=True, text=True)


def test_lane_holds_only_kit_devices():
    netlists = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in CELLS]
    missing = [path.name for path in netlists if not path.exists()]
    assert not missing, f"netlists not built: {missing}"
    done = lister(*netlists, ROOT / "spice" / "bazora_lane.spice")
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    assert "sky130_fd_pr__nfet_01v8" in done.stdout


def test_kit_devices_pass_and_are_counted():
    done = lister(CASES / "ip_kit_only.spice")
    assert done.returncode == 0, done.stderr
    counts = dict(line.rsplit(None, 1) for line in done.stdout.splitlines())
    assert counts["x sky130_fd_pr__nfet_01v8"] == "1"
    assert counts["x inv_load"] == "2"
    assert counts["c"] == "1"


def test_behavioural_source_fails():
    done = lister(CASES / "ip_behavioural.spice")
    assert done.returncode != 0
    assert "voltage-controlled voltage source" in done.stderr


def test_switch_and_code_model_fail():
    done = lister(CASES / "ip_switch.spice")
    assert done.returncode != 0


def test_undefined_cell_fails():
    done = lister(CASES / "ip_unknown_cell.spice")
    assert done.returncode != 0
    assert "amp_behavioural" in done.stderr


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert lister(tmp_path / "absent.spice").returncode != 0
    assert lister().returncode != 0
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt cut a b\nxm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    assert lister(garbled).returncode != 0
    loose = tmp_path / "loose.spice"
    loose.write_text("xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    assert lister(loose).returncode != 0
