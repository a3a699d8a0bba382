# ==============================================================================
# test_stress.py  -  held terminal and junction voltages of MOSFETs
# ==============================================================================
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import stress  # noqa: E402

FREE = CASES / "stress_free.sp"
FREE_NODES = ["da", "ga", "sa", "ba", "db", "gb", "sb", "bb", "dp", "gp", "sp", "bp"]
T_END = 200e-12


def write_raw(path, time, nodes, binary=True, extra=()):
    names = ["time"] + [f"v({name})" for name in nodes] + list(extra)
    columns = [np.asarray(time, dtype=float)]
    for name in nodes:
        columns.append(np.broadcast_to(np.asarray(nodes[name], dtype=float), columns[0].shape))
    columns += [np.zeros_like(columns[0]) for _ in extra]
    values = np.column_stack(columns)
    lines = ["Title: stress case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    if binary:
        lines.append("Binary:")
        path.write_bytes(("\n".join(lines) + "\n").encode() + values.astype("<f8").tobytes())
    else:
        lines.append("Values:")
        for index, row in enumerate(values):
            lines.append(f" {index}\t{row[0]:.12e}")
            lines += [f"\t{value:.12e}" for value in row[1:]]
        path.write_text("\n".join(lines) + "\n")
    return path


def free_nodes(**levels):
    nodes = {name: 0.0 for name in FREE_NODES}
    nodes.update(levels)
    return nodes


def run(tmp_path, deck, time, nodes, binary=True, keep=False):
    raw = write_raw(tmp_path / "stress.raw", time, nodes, binary)
    args = [sys.executable, str(ROOT / "benches" / "stress.py"), str(tmp_path), "--deck", str(deck)]
    if keep:
        args.append("--keep")
    done = subprocess.run(args, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done, figures


def measured(tmp_path, time, nodes, deck=FREE):
    devices = stress.read_netlist(str(deck))
    raw = write_raw(tmp_path / "case.raw", time, nodes)
    results = stress.measure(devices, *stress.read_raw(str(raw)))
    terminal = stress.worst(results, "terminal")
    junction = stress.worst(results, "junction")
    return terminal, junction


def pulse(base, top, start, width, edge=1e-12):
    """A trapezoid on a sparse, uneven time axis."""
    time = [0.0, start - 7.3e-12, start, start + edge, start + edge + width, start + 2 * edge + width,
            start + 2 * edge + width + 13.1e-12, T_END]
    value = [base, base, base, top, top, base, base, base]
    return np.array(time), np.array(value)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def test_devices_flattened_with_ngspice_names():
    devices = {d.name: d for d in stress.read_netlist(str(CASES / "stress_pair.sp"))}
    assert sorted(devices) == ["m1", "xbuf.x1.xmn", "xbuf.x1.xmp", "xbuf.x2.xmn", "xbuf.x2.xmp"]
    inner = devices["xbuf.x2.xmp"]
    assert (inner.drain, inner.gate, inner.source, inner.body) == ("y", "xbuf.mid", "vdd", "vdd")
    assert inner.polarity == "p" and inner.cell == "inverter"
    first = devices["xbuf.x1.xmn"]
    assert (first.drain, first.gate, first.source, first.body) == ("xbuf.mid", "a", "0", "0")
    assert first.polarity == "n"
    assert devices["m1"].cell == "top" and devices["m1"].polarity == "n"


@pytest.mark.parametrize("text, words", [
    ("xbad a b c sky130_fd_pr__nfet_01v8 w=1 l=0.15", "four nodes"),
    ("xbad a b c d amp_behavioural", "not defined"),
    ("m1 a b c", "fewer than four"),
    ("m1 a b c d resistor_model", "neither"),
    ("&1 a b", "unknown element"),
    (".subckt open a b\nxm a b a b sky130_fd_pr__nfet_01v8", "no .ends"),
    ("xm a b 'c d sky130_fd_pr__nfet_01v8", "unbalanced"),
    ("vdd vdd 0 1.8", "no MOSFET"),
])
def test_garbled_netlist_fails(tmp_path, text, words):
    deck = tmp_path / "bad.sp"
    deck.write_text(f"garbled case\n{text}\n.end\n")
    with pytest.raises(stress.StressError, match=words):
        stress.read_netlist(str(deck))


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("include case\n.include absent.spice\n.end\n")
    with pytest.raises(stress.StressError, match="no such netlist"):
        stress.read_netlist(str(deck))


# ------------------------------------------------------------------------------
# Known answers, pairs and signs
# ------------------------------------------------------------------------------
def test_known_answer_gate_source(tmp_path):
    terminal, junction = measured(tmp_path, [0.0, T_END], free_nodes(ga=1.2, da=0.5))
    device, _, pair, value, _, _ = terminal
    assert device.name == "xa" and pair == "vgs"
    assert value == pytest.approx(1.2, abs=1e-9)
    assert junction[3] == pytest.approx(0.0, abs=1e-9)


def test_factor_of_two(tmp_path):
    small, _ = measured(tmp_path, [0.0, T_END], free_nodes(gb=0.9, db=0.3))
    large, _ = measured(tmp_path, [0.0, T_END], free_nodes(gb=1.8, db=0.6))
    assert small[3] == pytest.approx(0.9) and large[3] == pytest.approx(1.8)


@pytest.mark.parametrize("levels, pair, value", [
    ({"da": 1.0, "ga": 0.5}, "vds", 1.0),
    ({"ga": 0.4, "da": -1.1, "sa": -0.2}, "vgd", 1.5),
    ({"ga": -1.3, "da": -1.2, "sa": 0.0}, "vgs", 1.3),
])
def test_largest_pair_of_a_device(tmp_path, levels, pair, value):
    terminal, _ = measured(tmp_path, [0.0, T_END], free_nodes(**levels))
    assert terminal[2] == pair and terminal[3] == pytest.approx(value)


@pytest.mark.parametrize("first, second, name", [(1.5, 1.7, "xb"), (1.7, 1.5, "xa")])
def test_worst_device_either_order(tmp_path, first, second, name):
    terminal, junction = measured(tmp_path, [0.0, T_END],
                                  free_nodes(ga=first, gb=second, ba=first - 1.3, bb=second - 1.3))
    assert terminal[0].name == name and terminal[3] == pytest.approx(max(first, second))
    assert junction[0].name == name and junction[3] == pytest.approx(max(first, second) - 1.3)


@pytest.mark.parametrize("levels, name, pair", [
    ({"ba": 0.45}, "xa", "vbs"),
    ({"ba": 0.45, "sa": 0.45, "da": -0.1}, "xa", "vbd"),
    ({"sp": 0.45}, "xp", "vsb"),
    ({"dp": 0.45}, "xp", "vdb"),
])
def test_forward_bias_sign_by_polarity(tmp_path, levels, name, pair):
    _, junction = measured(tmp_path, [0.0, T_END], free_nodes(**levels))
    device, _, found, value, _, _ = junction
    assert (device.name, found) == (name, pair)
    assert value == pytest.approx(0.45 if pair != "vbd" else 0.55)


@pytest.mark.parametrize("levels", [{"sa": 0.45}, {"da": 0.45}, {"bp": 0.45}])
def test_reverse_bias_is_not_forward(tmp_path, levels):
    done, figures = run(tmp_path, FREE, [0.0, T_END], free_nodes(**levels))
    assert done.returncode == 0, done.stderr
    assert figures["forward_v"] == pytest.approx(0.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Hold window
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("width, counted", [(5e-12, False), (8e-12, False), (12e-12, True), (30e-12, True)])
def test_pulse_against_hold_window(tmp_path, width, counted):
    time, gate = pulse(0.8, 2.4, 60.3e-12, width)
    terminal, _ = measured(tmp_path, time, free_nodes(ga=gate))
    assert terminal[3] == pytest.approx(2.4 if counted else 0.8, abs=2e-3)
    assert terminal[5] == pytest.approx(2.4, abs=1e-9)
    if counted:
        assert 60e-12 <= terminal[4] <= 62e-12 + width - 10e-12


def test_short_forward_pulse_not_counted(tmp_path):
    time, body = pulse(0.0, 0.7, 40e-12, 6e-12)
    _, junction = measured(tmp_path, time, free_nodes(ba=body))
    assert junction[3] < 0.01
    time, body = pulse(0.0, 0.7, 40e-12, 15e-12)
    _, junction = measured(tmp_path, time, free_nodes(ba=body))
    assert junction[3] == pytest.approx(0.7, abs=2e-3)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def test_command_prints_figures_and_logs(tmp_path):
    time, gate = pulse(0.0, 2.2, 50e-12, 40e-12)
    done, figures = run(tmp_path, FREE, time, free_nodes(gp=gate, sp=1.8, bp=1.5), binary=False)
    assert done.returncode == 0, done.stderr
    assert figures == {"device_v": pytest.approx(2.2, abs=2e-3), "forward_v": pytest.approx(0.3, abs=1e-6)}
    log = (tmp_path / "stress.log").read_text()
    assert "xp (top, pfet) vgd 2.200" in log and "xp (top, pfet) vsb 0.300" in log
    assert not (tmp_path / "stress.raw").exists()


@pytest.mark.parametrize("mid, cell, top, inverter", [(0.0, "top", 1.6, 1.0), (-1.2, "inverter", 1.6, 2.2)])
def test_worst_device_of_each_cell_either_order(tmp_path, mid, cell, top, inverter):
    # m1 holds 1.6 V from gate a to drain y, the first inverter a - mid
    done, figures = run(tmp_path, CASES / "stress_pair.sp", [0.0, T_END],
                        {"a": 1.0, "y": -0.6, "vdd": 0.0, "xbuf.mid": mid})
    assert done.returncode == 0, done.stderr
    assert figures["device_v"] == pytest.approx(max(top, inverter))
    log = (tmp_path / "stress.log").read_text()
    summary = next(line for line in log.splitlines() if line.startswith("worst terminal voltage:"))
    assert f"({cell}, " in summary and f" vgd {max(top, inverter):.3f} V" in summary
    rows = [line.split() for line in log.splitlines() if line.startswith(("top ", "inverter "))]
    terminal = {row[0]: (row[2], float(row[4])) for row in rows if row[1] == "terminal"}
    assert terminal["top"] == ("m1", pytest.approx(top))
    assert terminal["inverter"][1] == pytest.approx(inverter)


def test_raw_kept_on_request(tmp_path):
    done, _ = run(tmp_path, FREE, [0.0, T_END], free_nodes(), keep=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "stress.raw").exists()


def test_missing_inputs_fail(tmp_path):
    command = [sys.executable, str(ROOT / "benches" / "stress.py"), str(tmp_path)]
    missing_raw = subprocess.run(command + ["--deck", str(FREE)], capture_output=True, text=True)
    assert missing_raw.returncode != 0 and "no such raw" in missing_raw.stderr
    assert missing_raw.stdout == ""

    write_raw(tmp_path / "stress.raw", [0.0, T_END], free_nodes())
    missing_deck = subprocess.run(command, capture_output=True, text=True)
    assert missing_deck.returncode != 0 and "no such netlist" in missing_deck.stderr

    nothing = subprocess.run(command[:2], capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert nothing.returncode != 0


def test_node_missing_from_raw_fails(tmp_path):
    nodes = free_nodes()
    del nodes["gb"]
    done, figures = run(tmp_path, FREE, [0.0, T_END], nodes)
    assert done.returncode != 0 and "gb" in done.stderr and not figures


def test_record_shorter_than_window_fails(tmp_path):
    done, figures = run(tmp_path, FREE, [0.0, 6e-12], free_nodes())
    assert done.returncode != 0 and not figures


@pytest.mark.parametrize("damage", ["truncate", "count", "value", "complex", "nan", "backwards"])
def test_garbled_raw_fails(tmp_path, damage):
    raw = tmp_path / "stress.raw"
    time = [0.0, 1e-10, T_END]
    write_raw(raw, time, free_nodes(), binary=damage not in ("value", "backwards"))
    data = raw.read_bytes()
    if damage == "truncate":
        data = data[:-16]
    elif damage == "count":
        data = data.replace(b"No. Variables: 13", b"No. Variables: 14")
    elif damage == "value":
        data = data.replace(b"0.000000000000e+00", b"0.00000000zz00e+00", 5)
    elif damage == "complex":
        data = data.replace(b"Flags: real", b"Flags: complex")
    elif damage == "nan":
        header, _, body = data.partition(b"Binary:\n")
        values = np.frombuffer(body, dtype="<f8").copy()
        values[5] = np.nan
        data = header + b"Binary:\n" + values.tobytes()
    elif damage == "backwards":
        data = data.replace(b" 1\t1.000000000000e-10", b" 1\t3.000000000000e-10")
    raw.write_bytes(data)
    with pytest.raises(stress.StressError):
        stress.read_raw(str(raw))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "stress.py"), str(tmp_path),
                           "--deck", str(FREE)], capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""
