# ==============================================================================
# test_lanelib.py  -  measurements of the lane bench
# ==============================================================================
import pathlib

import pytest

import tclrun

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "benches" / "lanelib.tcl"


def tcl(script, tmp_path):
    return tclrun.tcl(LIBRARY, script, tmp_path)


def value(script, tmp_path):
    return tclrun.value(LIBRARY, script, tmp_path)


# energy
def test_energy_per_bit_known_answer(tmp_path):
    assert float(value("energy_pj_bit -1.0e-9 1.8 100", tmp_path)) == pytest.approx(18.0)
    assert float(value("energy_pj_bit -2.0e-9 1.8 100", tmp_path)) == pytest.approx(36.0)


def test_energy_refuses_charge_into_the_supply_and_no_bits(tmp_path):
    assert tcl("energy_pj_bit 1.0e-9 1.8 100", tmp_path).returncode != 0
    assert tcl("energy_pj_bit -1.0e-9 1.8 0", tmp_path).returncode != 0


# converter
def test_thermometer_code_counts_the_high_latches(tmp_path):
    assert value("thermometer_code 1110000", tmp_path) == "3"
    assert value("thermometer_code 0000001", tmp_path) == "1"
    assert value("thermometer_code 0000000", tmp_path) == "0"
    for bad in ('""', "11x0000", "1.8"):
        assert tcl(f"thermometer_code {bad}", tmp_path).returncode != 0, bad


# capture at clk250
def table(tmp_path, columns, name="w.txt", step=1e-11):
    """A wrdata table with time first, one row a grid step."""
    path = tmp_path / name
    lines = [" time " + " ".join(f"v(c{j})" for j in range(len(columns)))]
    for i, values in enumerate(zip(*columns)):
        lines.append(f"{i * step:.6e} " + " ".join(str(v) for v in values))
    path.write_text("\n".join(lines) + "\n")
    return f"lassign [read_table {path} {len(columns) + 1}] names rows\n"


def numbers(script, tmp_path):
    done = tcl(script, tmp_path)
    assert done.returncode == 0, done.stderr
    return [float(word) for word in done.stdout.split()]


def test_clock_edges_interpolate_rising_and_falling_crossings(tmp_path):
    # 0 V to 1.8 V in one step at 20 ps to 30 ps, back down at 60 ps to 70 ps
    clock = [0.0, 0.0, 0.0, 1.8, 1.8, 1.8, 1.8, 0.0, 0.0]
    read = table(tmp_path, [clock])
    assert numbers(read + "puts [clock_edges $rows 1 0.9 rise]", tmp_path) == pytest.approx([2.5e-11])
    assert numbers(read + "puts [clock_edges $rows 1 0.9 fall]", tmp_path) == pytest.approx([6.5e-11])
    # a lower level crosses earlier on the rise and later on the fall
    assert numbers(read + "puts [clock_edges $rows 1 0.45 rise]", tmp_path) == pytest.approx([2.25e-11])
    assert numbers(read + "puts [clock_edges $rows 1 0.45 fall]", tmp_path) == pytest.approx([6.75e-11])


def test_clock_edges_refuse_a_bad_direction_or_column(tmp_path):
    read = table(tmp_path, [[0.0, 1.8, 0.0]])
    assert tcl(read + "clock_edges $rows 1 0.9 up", tmp_path).returncode != 0
    assert tcl(read + "clock_edges $rows 2 0.9 rise", tmp_path).returncode != 0


def test_own_edge_is_the_first_edge_after_the_instant(tmp_path):
    edges = "{1e-9 5e-9 9e-9}"
    assert float(value(f"own_edge {edges} 4.2e-9", tmp_path)) == pytest.approx(5e-9)
    assert float(value(f"own_edge {edges} 0", tmp_path)) == pytest.approx(1e-9)
    assert float(value(f"own_edge {edges} 5e-9", tmp_path)) == pytest.approx(9e-9)
    assert tcl(f"own_edge {edges} 9.5e-9", tmp_path).returncode != 0
    assert tcl("own_edge {} 0", tmp_path).returncode != 0


def test_latch_bits_read_each_output_at_half_the_supply(tmp_path):
    read = table(tmp_path, [[1.8, 0.0], [0.91, 0.89], [0.0, 1.8]])
    assert value(read.strip() + "\nlatch_bits $rows 0 1 3 1.8", tmp_path) == "110"
    assert value(read.strip() + "\nlatch_bits $rows 1e-11 1 3 1.8", tmp_path) == "001"
    assert value(read.strip() + "\nlatch_bits $rows 1e-11 2 2 1.8", tmp_path) == "01"
    assert tcl(read + "latch_bits $rows 5e-11 1 3 1.8", tmp_path).returncode != 0


def test_capture_passes_mark_the_delays_that_read_the_reference(tmp_path):
    # the output holds 1 from 30 ps to 60 ps after an edge at 10 ps
    output = [0.0, 0.0, 0.0, 0.0, 1.8, 1.8, 1.8, 1.8, 0.0, 0.0, 0.0]
    read = table(tmp_path, [output])
    assert value(read.strip() + "\ncapture_passes $rows 1e-11 1 1 1.8 0.0 0.08 0.01", tmp_path) == "000111100"
    assert value(read.strip() + "\ncapture_passes $rows 1e-11 1 0 1.8 0.0 0.08 0.01", tmp_path) == "111000011"
    for bad in ("x 1.8 0.0 0.08 0.01", "1 1.8 0.0 0.08 0", "1 1.8 0.08 0.0 0.01"):
        assert tcl(read + f"capture_passes $rows 1e-11 1 {bad}", tmp_path).returncode != 0, bad


def capture_range(strings, tmp_path, start=0.0, step=0.01):
    done = value(f"capture_range {{{' '.join(strings)}}} {start} {step}", tmp_path)
    least, most, runs = done.split()
    return float(least), float(most), int(runs)


def test_capture_range_takes_the_delays_that_every_capture_passes(tmp_path):
    least, most, runs = capture_range(["0011111100", "0001111110"], tmp_path)
    assert (least, most, runs) == (pytest.approx(0.03), pytest.approx(0.07), 1)
    least, most, _ = capture_range(["0011111100", "0001111110"], tmp_path, start=0.5, step=0.02)
    assert (least, most) == (pytest.approx(0.56), pytest.approx(0.64))


def test_capture_range_takes_the_longest_run_in_either_order(tmp_path):
    for passes in ("1100111110", "0111110011"):
        least, most, runs = capture_range([passes], tmp_path)
        start = passes.index("11111")
        assert (least, most, runs) == (pytest.approx(0.01 * start), pytest.approx(0.01 * (start + 4)), 2)


def test_capture_range_fails_without_a_common_delay_or_on_garbled_strings(tmp_path):
    assert tcl("capture_range {1100 0011} 0 0.01", tmp_path).returncode != 0
    assert tcl("capture_range {} 0 0.01", tmp_path).returncode != 0
    assert tcl("capture_range {1100 110} 0 0.01", tmp_path).returncode != 0
    assert tcl("capture_range {1120 1100} 0 0.01", tmp_path).returncode != 0


# timing
def test_bench_phase_places_the_hold_on_the_sampling_instant(tmp_path):
    # 2 + 7.86 - 0.4 - 2 = 7.46, modulo 4
    assert float(value("bench_phase 2.0 7.86 0.4", tmp_path)) == pytest.approx(3.46)
    assert float(value("bench_phase 2.0 0.1 0.4", tmp_path)) == pytest.approx(3.7)


def test_symbol_at_maps_hold_instants_to_symbols(tmp_path):
    assert value("symbol_at 19.86 2.0 7.86 1.0", tmp_path) == "10"
    assert value("symbol_at 9.86 2.0 7.86 1.0", tmp_path) == "0"
    assert tcl("symbol_at 10.36 2.0 7.86 1.0", tmp_path).returncode != 0


def test_tx_pwl_edges_and_levels(tmp_path):
    done = value("tx_pwl {0 0 1 0} 2.0 1.0 0.06 1.2 0.4", tmp_path)
    p, n = done.split("} {")
    p = p.strip("{}").split()
    n = n.strip("{}").split()
    assert p[:2] == ["0", "0.8000"] and n[:2] == ["0", "1.6000"]
    # rise of p at symbol 2, fall at symbol 3, each 60 ps long
    assert p[2:6] == ["4.0000n", "0.8000", "4.0600n", "1.6000"]
    assert p[6:10] == ["5.0000n", "1.6000", "5.0600n", "0.8000"]
    assert n[2:6] == ["4.0000n", "1.6000", "4.0600n", "0.8000"]


def test_tx_pwl_from_rest_at_the_common_mode(tmp_path):
    done = value("tx_pwl {1 0 0} 2.0 1.0 0.06 1.2 0.4 1", tmp_path)
    p, n = (side.strip("{}").split() for side in done.split("} {"))
    assert p[:6] == ["0", "1.2000", "2.0000n", "1.2000", "2.0600n", "1.6000"]
    assert n[:6] == ["0", "1.2000", "2.0000n", "1.2000", "2.0600n", "0.8000"]
    # then the fall of p at symbol 1
    assert p[6:10] == ["3.0000n", "1.6000", "3.0600n", "0.8000"]
    # a first bit of 0 leaves the common mode the other way
    done = value("tx_pwl {0 1} 2.0 1.0 0.06 1.2 0.4 1", tmp_path)
    p, n = (side.strip("{}").split() for side in done.split("} {"))
    assert p[:6] == ["0", "1.2000", "2.0000n", "1.2000", "2.0600n", "0.8000"]
    assert n[:6] == ["0", "1.2000", "2.0000n", "1.2000", "2.0600n", "1.6000"]


# tables and figures
def test_sample_takes_the_nearest_grid_point(tmp_path):
    table = tmp_path / "t.txt"
    table.write_text(" time v(a) v(b)\n0 0 5\n1e-11 1 6\n2e-11 2 7\n3e-11 3 8\n")
    script = f"lassign [read_table {table} 3] names rows\nputs [sample $rows 1.9e-11 1]\nputs [sample $rows 1.1e-11 2]"
    done = tcl(script, tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == ["2", "6"]
    assert tcl(script.replace("1.9e-11 1]", "9e-11 1]"), tmp_path).returncode != 0


def test_a_transient_that_ends_early_fails(tmp_path):
    table = tmp_path / "t.txt"
    table.write_text(" time v(a)\n0 0\n1e-11 1\n2e-11 2\n3e-11 3\n")
    read = f"lassign [read_table {table} 2] names rows\n"
    assert tcl(read + "check_run_end $rows 3e-11 1e-11", tmp_path).returncode == 0
    assert tcl(read + "check_run_end $rows 3.5e-11 1e-11", tmp_path).returncode == 0
    done = tcl(read + "check_run_end $rows 6e-11 1e-11", tmp_path)
    assert done.returncode != 0 and "stopped at 3e-11 s" in done.stderr
    # a stop time in ns against a table in s
    assert tcl(read + "check_run_end $rows 30 1e-11", tmp_path).returncode != 0


def test_garbled_or_missing_tables_fail(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text(" time v(a) v(b)\n0 0 5\n1e-11 1\n")
    text = tmp_path / "text.txt"
    text.write_text(" time v(a) v(b)\n0 0 5\n1e-11 1 nan?\n")
    for path in (short, text, tmp_path / "absent.txt"):
        assert tcl(f"read_table {path} 3", tmp_path).returncode != 0
    assert tcl(f"read_table {short} 4", tmp_path).returncode != 0


def test_figure_takes_the_last_value_and_fails_when_absent(tmp_path):
    output = "clk_to_hold_ns = 0.5\\nother = 2\\nclk_to_hold_ns = 0.404\\n"
    assert value(f'figure "{output}" clk_to_hold_ns', tmp_path) == "0.404"
    assert tcl(f'figure "{output}" track_tau_ns', tmp_path).returncode != 0
    assert tcl('figure "charge = nan" charge', tmp_path).returncode != 0


def test_spice_problems_are_found_unless_a_search_expects_them(tmp_path):
    failed = "Error: measure  up  when(WHEN) : out of interval"
    assert value(f'spice_problem "ok\\n{failed}" {{up down}}', tmp_path) == ""
    assert value(f'spice_problem "ok\\n{failed}"', tmp_path) == failed
    assert value('spice_problem "Warning: gmin stepping"', tmp_path) == ""
    assert "Timestep too small" in value('spice_problem "doAnalyses: TRAN:  Timestep too small"', tmp_path)


def test_stepping_failures_pass_only_after_a_transient_operating_point(tmp_path):
    stepping = "Warning: source stepping failed"
    ramped = "Note: Transient op finished successfully"
    assert value(f'spice_problem "{stepping}\\n{ramped}"', tmp_path) == ""
    assert value(f'spice_problem "{stepping}"', tmp_path) == stepping
    dynamic = "Warning: Dynamic gmin stepping failed"
    assert value(f'spice_problem "{dynamic}\\nNote: True gmin stepping completed"', tmp_path) == ""
    assert value(f'spice_problem "Warning: True gmin stepping failed\\nNote: Transient op started"',
                 tmp_path) == "Warning: True gmin stepping failed"


# ngspice runner
def test_run_ngspice_returns_the_log_of_a_good_deck(tmp_path):
    deck = "divider\\nv1 a 0 2\\nr1 a b 1k\\nr2 b 0 3k\\n.control\\nop\\nprint v(b)\\n.endc\\n.end\\n"
    done = value(f'run_ngspice run divider "{deck}" divider', tmp_path)
    assert "v(b) = 1.500000e+00" in done
    assert (tmp_path / "run" / "divider.sp").exists() and (tmp_path / "run" / "divider.log").exists()


def test_run_ngspice_fails_on_an_error_or_a_failed_measure(tmp_path):
    broken = "broken\\nv1 a 0 2\\nr1 a nowhere\\n.end\\n"
    done = tcl(f'run_ngspice run broken "{broken}" broken', tmp_path)
    assert done.returncode != 0 and "broken" in done.stderr
    missing = "missing\\nv1 a 0 2\\nr1 a 0 1k\\n.control\\nop\\nmeas dc x find v(nope) at=0\\n.endc\\n.end\\n"
    assert tcl(f'run_ngspice run missing "{missing}" missing', tmp_path).returncode != 0



def test_started_decks_run_together_and_finish_with_their_own_logs(tmp_path):
    first = "first\\nv1 a 0 2\\nr1 a b 1k\\nr2 b 0 3k\\n.control\\nop\\nprint v(b)\\n.endc\\n.end\\n"
    second = "second\\nv1 a 0 2\\nr1 a b 3k\\nr2 b 0 1k\\n.control\\nop\\nprint v(b)\\n.endc\\n.end\\n"
    script = (f'set one [start_ngspice one deck "{first}" first]\n'
              f'set two [start_ngspice two deck "{second}" second]\n'
              'puts [finish_ngspice $two]\nputs [finish_ngspice $one]')
    done = tcl(script, tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.index("v(b) = 5.000000e-01") < done.stdout.index("v(b) = 1.500000e+00")
    assert (tmp_path / "one" / "deck.log").exists() and (tmp_path / "two" / "deck.log").exists()


def test_a_deck_runs_at_a_lower_priority_and_refuses_a_bad_one(tmp_path):
    deck = "divider\\nv1 a 0 2\\nr1 a b 1k\\nr2 b 0 3k\\n.control\\nop\\nprint v(b)\\n.endc\\n.end\\n"
    done = tcl(f'set ngspice_niceness 10\nputs [run_ngspice run divider "{deck}" divider]', tmp_path)
    assert done.returncode == 0, done.stderr
    assert "v(b) = 1.500000e+00" in done.stdout
    for niceness in ("-1", "20", "low"):
        assert tcl(f'set ngspice_niceness {niceness}\nrun_ngspice run divider "{deck}" divider', tmp_path).returncode != 0


def test_a_started_deck_that_fails_fails_when_finished(tmp_path):
    broken = "broken\\nv1 a 0 2\\nr1 a nowhere\\n.end\\n"
    done = tcl(f'set run [start_ngspice run broken "{broken}" broken]\nputs started\nfinish_ngspice $run', tmp_path)
    assert done.returncode != 0 and "broken" in done.stderr
    assert done.stdout.strip() == "started"

# in-situ ADC thresholds
def threshold_error(rows, first, tmp_path):
    text = " ".join("{" + " ".join(str(word) for word in row) + "}" for row in rows)
    done = value(f"adc_threshold_error {{{text}}} {first}", tmp_path)
    fields = done.split()
    return dict(zip(fields[0::2], fields[1::2]))


def test_threshold_error_known_answers(tmp_path):
    # 71.5 mV decided above 75 mV, -71 mV decided below -75 mV
    high = threshold_error([[0, 5, 71.5]], 0, tmp_path)
    assert float(high["error_mv"]) == pytest.approx(3.5)
    low = threshold_error([[0, 2, -71.0]], 0, tmp_path)
    assert float(low["error_mv"]) == pytest.approx(4.0)
    # two thresholds passed: the distance runs to the higher one
    assert float(threshold_error([[0, 6, 70.0]], 0, tmp_path)["error_mv"]) == pytest.approx(80.0)
    assert float(threshold_error([[0, 3, 80.0]], 0, tmp_path)["error_mv"]) == pytest.approx(80.0)


def test_threshold_error_is_zero_when_every_code_agrees(tmp_path):
    done = threshold_error([[0, 4, 10.0], [1, 3, -10.0], [2, 7, 300.0], [3, 0, -300.0]], 0, tmp_path)
    assert float(done["error_mv"]) == 0.0
    assert done["disagree"] == "0" and done["compared"] == "4"


def test_threshold_error_takes_the_worst_in_either_order(tmp_path):
    high, low = [0, 5, 70.0], [1, 2, -71.0]
    for rows in ([high, low], [low, high]):
        done = threshold_error(rows, 0, tmp_path)
        assert float(done["error_mv"]) == pytest.approx(5.0)
        assert done["disagree"] == "2"
    high, low = [0, 5, 71.5], [1, 2, -71.0]
    for rows in ([high, low], [low, high]):
        assert float(threshold_error(rows, 0, tmp_path)["error_mv"]) == pytest.approx(4.0)


def test_threshold_error_leaves_out_the_skipped_symbols(tmp_path):
    done = threshold_error([[0, 7, -200.0], [1, 5, 72.0]], 1, tmp_path)
    assert float(done["error_mv"]) == pytest.approx(3.0)
    assert done["compared"] == "1"


def test_threshold_error_refuses_garbled_samples(tmp_path):
    assert tcl("adc_threshold_error {} 0", tmp_path).returncode != 0
    assert tcl("adc_threshold_error {{0 5 70.0}} 1", tmp_path).returncode != 0
    for row in ("{0 5 abc}", "{0 x 70.0}", "{0 8 70.0}", "{0 -1 70.0}", "{0 3.5 70.0}", "{0 5}"):
        assert tcl(f"adc_threshold_error {{{row}}} 0", tmp_path).returncode != 0, row


def test_read_samples_reads_the_lane_file_and_refuses_others(tmp_path):
    good = tmp_path / "samples.csv"
    good.write_text("n,code,held_mv\n0,4,12.500\n1,2,-80.250\n")
    assert value(f"read_samples {good}", tmp_path) == "{0 4 12.500} {1 2 -80.250}"
    headless = tmp_path / "headless.csv"
    headless.write_text("0,4,12.500\n")
    for path in (headless, tmp_path / "absent.csv"):
        assert tcl(f"read_samples {path}", tmp_path).returncode != 0
    garbled = tmp_path / "garbled.csv"
    for text in ("n,code,held_mv\n0,4,nan\n", "n,code,held_mv\n0,4\n", "n,code,held_mv\n"):
        garbled.write_text(text)
        assert tcl(f"adc_threshold_error [read_samples {garbled}] 0", tmp_path).returncode != 0, text


# lane segments
def segment_ranges(tmp_path, segments, skip, per, overlap):
    ranges = []
    for segment in range(segments):
        low, high = value(f"segment_symbols {segment} {segments} {skip} {per} {overlap}",
                          tmp_path).split()
        ranges.append((segment * per + int(low), segment * per + int(high)))
    return ranges


def test_one_segment_keeps_the_samples_of_a_whole_run(tmp_path):
    assert segment_ranges(tmp_path, 1, 16, 144, 6) == [(0, 160)]


def test_segments_keep_the_overlap_after_their_compared_symbols(tmp_path):
    assert segment_ranges(tmp_path, 2, 16, 72, 6) == [(0, 93), (88, 160)]
    assert segment_ranges(tmp_path, 3, 16, 48, 6) == [(0, 69), (64, 117), (112, 160)]
    assert segment_ranges(tmp_path, 2, 16, 72, 0) == [(0, 87), (88, 160)]


def test_a_segment_outside_the_count_fails(tmp_path):
    for arguments in ("2 2 16 72 6", "-1 2 16 72 6", "0 0 16 72 6", "0 2 16 0 6", "0 2 -1 72 6",
                      "0 2 x 72 6", "0 2 16 72 -1", "0 2 16 72 73", "0 2 16 72", "0 2 16 72 y"):
        assert tcl(f"segment_symbols {arguments}", tmp_path).returncode != 0, arguments


def rows(first, held, codes=None):
    codes = codes or [4] * len(held)
    return "{" + " ".join(f"{{{first + i} {c} {v}}}" for i, (c, v) in enumerate(zip(codes, held))) + "}"


def seam(segments, tmp_path):
    done = value(f"seam_error {{{' '.join(segments)}}}", tmp_path)
    fields = done.split()
    return {name: float(number) for name, number in zip(fields[0::2], fields[1::2])}


def test_seam_known_answers(tmp_path):
    earlier = [10.0, 20.0, 30.0, 40.0, 50.0, 60.0]
    alternate = [v + d for v, d in zip(earlier, [3, -3, 3, -3, 3, -3])]
    done = seam([rows(88, earlier), rows(88, alternate)], tmp_path)
    assert done["seam_mv"] == pytest.approx(3.0)
    assert done["step_mv"] == pytest.approx(0.0)
    assert done["symbols"] == 6 and done["codes"] == 0 and done["segment"] == 0
    # steps 1 to 6 mV, then twice as large
    for scale in (1.0, 2.0):
        later = [v + scale * d for v, d in zip(earlier, range(1, 7))]
        done = seam([rows(88, earlier), rows(88, later)], tmp_path)
        assert done["seam_mv"] == pytest.approx(scale * (91 / 6) ** 0.5)
        assert done["step_mv"] == pytest.approx(scale * 3.5)


def test_seam_step_is_the_later_segment_less_the_earlier(tmp_path):
    low = [-100.0, 50.0, 0.0, 75.0, -20.0, 10.0]
    high = [v + 2.0 for v in low]
    done = seam([rows(88, low), rows(88, high)], tmp_path)
    assert done["seam_mv"] == pytest.approx(2.0) and done["step_mv"] == pytest.approx(2.0)
    done = seam([rows(88, high), rows(88, low)], tmp_path)
    assert done["seam_mv"] == pytest.approx(2.0) and done["step_mv"] == pytest.approx(-2.0)
    # equal samples, not their sum
    assert seam([rows(88, low), rows(88, low)], tmp_path)["seam_mv"] == 0.0


def test_seam_counts_only_the_shared_symbols_and_their_codes(tmp_path):
    earlier = [0.0] * 10 + [5.0, 6.0, 7.0, 8.0, 9.0, 10.0]
    later = [6.0, 7.0, 8.0, 9.0, 10.0, 11.0] + [500.0] * 10
    done = seam([rows(78, earlier), rows(88, later, [4, 5, 4, 4, 3, 4] + [7] * 10)], tmp_path)
    assert done["seam_mv"] == pytest.approx(1.0)
    assert done["symbols"] == 6 and done["codes"] == 2


def test_seam_takes_the_worst_in_either_order(tmp_path):
    base = [10.0, -10.0, 20.0, -20.0, 30.0, -30.0]
    for small, large in ((2.0, 5.0), (5.0, 2.0)):
        # seam 0 steps by SMALL over 88 to 93, seam 1 by LARGE over 98 to 103
        first = rows(82, [0.0] * 6 + base)
        second = rows(88, [v + small for v in base] + [0.0] * 10)
        third = rows(98, [large] * 6)
        done = seam([first, second, third], tmp_path)
        assert done["seam_mv"] == pytest.approx(max(small, large))
        assert done["segment"] == (0 if small > large else 1)


def test_an_overlap_shorter_than_six_symbols_fails(tmp_path):
    five = tcl(f"seam_error {{{rows(88, [1.0] * 5)} {rows(88, [2.0] * 80)}}}", tmp_path)
    assert five.returncode != 0 and "fewer than 6" in five.stderr
    apart = tcl(f"seam_error {{{rows(0, [1.0] * 88)} {rows(88, [2.0] * 80)}}}", tmp_path)
    assert apart.returncode != 0
    assert tcl(f"seam_error {{{rows(88, [1.0] * 6)}}}", tmp_path).returncode != 0


def test_seam_refuses_garbled_samples(tmp_path):
    good = rows(88, [1.0] * 6)
    for bad in ("{{88 4 1.0} {89 4 abc} {90 4 1} {91 4 1} {92 4 1} {93 4 1}}",
                "{{88 4} {89 4 1} {90 4 1} {91 4 1} {92 4 1} {93 4 1}}",
                "{{88 9 1.0} {89 4 1} {90 4 1} {91 4 1} {92 4 1} {93 4 1}}",
                "{{88 4 1.0} {88 4 1} {90 4 1} {91 4 1} {92 4 1} {93 4 1}}",
                "{}"):
        assert tcl(f"seam_error {{{good} {bad}}}", tmp_path).returncode != 0, bad
        assert tcl(f"seam_error {{{bad} {good}}}", tmp_path).returncode != 0, bad


def test_join_takes_each_symbol_from_the_latest_segment_that_keeps_it(tmp_path):
    earlier = rows(0, [1.0] * 94, [3] * 94)
    later = rows(88, [2.0] * 73, [5] * 73)
    script = (f"set joined [join_segments {{{earlier} {later}}}]\n"
              "puts [dict get $joined ranges]\n"
              "foreach row [dict get $joined rows] {puts [join $row ,]}")
    done = tcl(script, tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.split("\n")
    assert lines[0] == "{0 87} {88 160}"
    joined = [line.split(",") for line in lines[1:] if line]
    assert [int(n) for n, _, _ in joined] == list(range(161))
    assert {(c, v) for n, c, v in joined if int(n) < 88} == {("3", "1.0")}
    assert {(c, v) for n, c, v in joined if int(n) >= 88} == {("5", "2.0")}


def test_join_fails_on_a_gap_or_segments_out_of_order(tmp_path):
    early = rows(0, [1.0] * 80)
    late = rows(88, [2.0] * 73)
    assert tcl(f"join_segments {{{early} {late}}}", tmp_path).returncode != 0
    assert tcl(f"join_segments {{{late} {rows(0, [1.0] * 94)}}}", tmp_path).returncode != 0
    holed = "{{0 4 1.0} {1 4 1.0} {3 4 1.0}}"
    assert tcl(f"join_segments {{{holed}}}", tmp_path).returncode != 0
    assert tcl("join_segments {}", tmp_path).returncode != 0


def test_samples_written_read_back(tmp_path):
    path = tmp_path / "samples.csv"
    done = tcl(f"write_samples {path} {{{{5 2 -80.250}} {{6 4 12.5}}}}\nputs [read_samples {path}]",
               tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "{5 2 -80.250} {6 4 12.5}"
    assert path.read_text() == "n,code,held_mv\n5,2,-80.250\n6,4,12.5\n"


# decks shared between benches
DIVIDER = "divider\\nv1 a 0 2\\nr1 a b 1k\\nr2 b 0 3k\\n.control\\nop\\nprint v(b)\\nwrdata data.txt v(b)\\n.endc\\n.end\\n"


def test_a_shared_deck_runs_once_and_reaches_both_folders(tmp_path):
    script = (f'set deck_store [file join [pwd] store]\n'
              f'set one [start_ngspice one deck "{DIVIDER}" first]\n'
              f'set two [start_ngspice two deck "{DIVIDER}" second]\n'
              'puts [lindex $two 0]\nputs [finish_ngspice $one]\nputs [finish_ngspice $two]')
    done = tcl(script, tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == "wait"
    assert done.stdout.count("v(b) = 1.500000e+00") == 2
    assert (tmp_path / "two" / "data.txt").read_text() == (tmp_path / "one" / "data.txt").read_text()
    keys = [path for path in (tmp_path / "store").iterdir()]
    assert len(keys) == 1 and (keys[0] / "done").exists()


def test_a_deck_with_other_text_or_included_values_runs_apart(tmp_path):
    (tmp_path / "a.spice").write_text("* cells of bench lane\nr2 b 0 3k\n")
    (tmp_path / "b.spice").write_text("* cells of bench model\nr2 b 0 3k\n")
    (tmp_path / "c.spice").write_text("* cells of bench model\nr2 b 0 1k\n")
    deck = "divider\\nv1 a 0 2\\nr1 a b 1k\\n.include \\\"{}\\\"\\n.control\\nop\\nprint v(b)\\n.endc\\n.end\\n"
    script = ('set deck_store [file join [pwd] store]\n'
              f'puts [finish_ngspice [start_ngspice one deck "{deck.format(tmp_path / "a.spice")}" a]]\n'
              f'puts [finish_ngspice [start_ngspice two deck "{deck.format(tmp_path / "b.spice")}" b]]\n'
              f'puts [finish_ngspice [start_ngspice three deck "{deck.format(tmp_path / "c.spice")}" c]]')
    done = tcl(script, tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.count("v(b) = 1.500000e+00") == 2
    assert done.stdout.count("v(b) = 1.000000e+00") == 1
    assert len(list((tmp_path / "store").iterdir())) == 2
    assert not (tmp_path / "two" / "deck.sp").read_text().count("b.spice")


def test_a_shared_deck_that_fails_fails_in_the_waiting_bench(tmp_path):
    broken = "broken\\nv1 a 0 2\\nr1 a nowhere\\n.end\\n"
    store = 'set deck_store [file join [pwd] store]\n'
    first = tcl(store + f'finish_ngspice [start_ngspice one deck "{broken}" first]', tmp_path)
    assert first.returncode != 0 and "first" in first.stderr
    second = tcl(store + f'finish_ngspice [start_ngspice two deck "{broken}" second]', tmp_path)
    assert second.returncode != 0 and "in the bench that ran it" in second.stderr


def test_a_shared_deck_left_unfinished_fails_after_its_polls(tmp_path):
    script = (f'set deck_store [file join [pwd] store]\nset deck_store_polls 3\n'
              f'set key [file join $deck_store [deck_key "{DIVIDER}"]]\n'
              'file mkdir $key\nclose [open [file join $key lock] w]\n'
              f'finish_ngspice [start_ngspice two deck "{DIVIDER}" second]')
    done = tcl(script, tmp_path)
    assert done.returncode != 0 and "did not finish" in done.stderr
