# ==============================================================================
# __main__.py  -  link model commands and the logic bench files
# ==============================================================================
import argparse
import csv
import json
import os
import sys

import numpy as np

from model import budget
from model import equaliser as eq
from model import link
from model import logic
from model import prbs

CHECK_SYMBOLS  = 16 * prbs.PERIOD     # frozen-tap error count after ADAPT
HISTORY_SETTLE = 2                    # symbols before the DFE history is the stream's own
SETTLED_BAND   = 2                    # steps from the mean at the end of ADAPT
SETTLED_WORDS  = 256
SMOOTH_WORDS   = 32


# ------------------------------------------------------------------------------
# Training
# ------------------------------------------------------------------------------
def settled_word(history):
    """First word from which the moving mean of every tap stays within
    SETTLED_BAND of its mean over the last SETTLED_WORDS words of ADAPT.
    Sign-sign LMS dithers about its end point, so single words are not used."""
    fields = ("pre", "post", "h1", "h2", "dlev")
    table = np.array([[getattr(taps, f) for f in fields] for taps in history], dtype=float)
    kernel = np.ones(SMOOTH_WORDS) / SMOOTH_WORDS
    smooth = np.array([np.convolve(column, kernel, mode="valid") for column in table.T]).T
    centre = table[-SETTLED_WORDS:].mean(axis=0)
    outside = np.any(np.abs(smooth - centre) > SETTLED_BAND, axis=1)
    return int(np.nonzero(outside)[0][-1] + SMOOTH_WORDS) if outside.any() else SMOOTH_WORDS - 1


def stream(pulse, front_end, t_main_s, count):
    """Bits sent, held samples and codes of symbols 0 .. count - 1."""
    bits = link.sent_bits(count + link.launched_ahead(t_main_s))
    held = link.samples(pulse, bits, t_main_s, np.arange(count))
    codes = link.quantise(held, front_end.thresholds_mv, link.comparator_offsets(),
                          link.NOISE_RMS_MV)
    return bits[:count], held, codes


def adapt(pulse, front_end, t_main_s):
    """Model codes at one instant, ADAPT from reset, then the frozen check."""
    adapt_symbols = eq.ADAPT_WORDS * eq.WORD + 1
    count = adapt_symbols + CHECK_SYMBOLS
    bits, held, codes = stream(pulse, front_end, t_main_s, count)
    trained = eq.train(codes)

    # frozen taps over the rest of the stream
    start = adapt_symbols - 1
    decided = eq.frozen(codes[start:], trained.taps).decisions[HISTORY_SETTLE:]
    sent = bits[start + HISTORY_SETTLE:start + HISTORY_SETTLE + len(decided)]
    return {"trained": trained, "errors": int(np.sum(decided != sent)),
            "compared": int(len(decided)), "held": held[start:], "bits": bits[start:]}


def operating_point(channel_dir, fe_path, delay_ns=None):
    """Front end, pulse, channel check and the sampling instant, chosen
    unless `delay_ns` gives it."""
    front_end = link.read_front_end(fe_path)
    freq, sdd21, check = link.channel_sdd21(channel_dir)
    pulse = link.link_pulse(freq, sdd21, front_end, os.path.join(channel_dir, "measured.s4p"))
    if delay_ns is not None:
        return front_end, pulse, check, delay_ns * 1e-9

    # sampling instant, ADAPT at each candidate
    t_main, _, _ = budget.choose_phase(
        pulse, front_end.thresholds_mv, budget.allowance_mv(),
        lambda t: adapt(pulse, front_end, t)["trained"].taps)
    return front_end, pulse, check, t_main


def train(channel_dir, fe_path):
    front_end, pulse, check, t_main = operating_point(channel_dir, fe_path)
    thresholds = front_end.thresholds_mv
    run = adapt(pulse, front_end, t_main)
    taps = run["trained"].taps
    settled = settled_word(run["trained"].history)
    errors, compared = run["errors"], run["compared"]
    held, bits = run["held"], run["bits"]

    volts = budget.voltage_budget(pulse, t_main, taps, thresholds)
    timing = budget.timing_margin(pulse, t_main, taps, thresholds)
    adc_eye = link.eye_height(held, bits)

    result = {
        "corner":            front_end.corner,
        "sample_delay_ns":   t_main * 1e9,
        "clock_edge_ns":     t_main * 1e9 - front_end.clock_to_hold_ns,
        **taps.as_dict(),
        "model_errors":      errors,
        "model_bits":        compared,
        "training_us":       eq.training_us(),
        "settled_us":        settled * eq.WORD * eq.SYMBOL_NS / 1000.0,
        "timing_margin_ui":  timing["margin_ui"],
        "early_margin_ui":   timing["early_ui"],
        "late_margin_ui":    timing["late_ui"],
        "eye_adc_mv":        adc_eye,
        "adc_peak_mv":       float(np.max(np.abs(held))),
        "budget":            volts,
        "stated": {
            "offset_sigma_mv": link.OFFSET_SIGMA_MV,
            "offset_sigmas":   budget.OFFSET_SIGMAS,
            "noise_rms_mv":    link.NOISE_RMS_MV,
            "jitter_rms_ps":   link.JITTER_RMS_PS,
            "ber":             1e-12,
        },
        "channel":           check,
    }
    return result


def print_train(result):
    lines = [("sample_delay_ns", result["sample_delay_ns"]),
             ("clock_edge_ns", result["clock_edge_ns"])]
    lines += [(name, result[name]) for name in ("pre", "post", "h1", "h2", "dlev")]
    lines += [(name, result[name]) for name in ("model_errors", "model_bits", "training_us",
                                                "settled_us", "timing_margin_ui",
                                                "eye_adc_mv", "adc_peak_mv")]
    lines += [(f"budget_{name}", value) for name, value in result["budget"].items()]
    lines += [("noise_rms_mv", link.NOISE_RMS_MV), ("jitter_rms_ps", link.JITTER_RMS_PS),
              ("offset_sigma_mv", link.OFFSET_SIGMA_MV),
              ("deembed_error_db", result["channel"]["deembed_error_db"])]
    for name, value in lines:
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


# ------------------------------------------------------------------------------
# Judging the transistor lane
# ------------------------------------------------------------------------------
def read_taps(path):
    data = link.read_json_object(path, "taps")
    values = {}
    for name in ("pre", "post", "h1", "h2", "dlev"):
        value = data.get(name)
        if isinstance(value, bool) or not isinstance(value, int):
            raise ValueError(f"{path}: '{name}' must be an integer")
        values[name] = value
    delay = data.get("sample_delay_ns")
    if isinstance(delay, bool) or not isinstance(delay, (int, float)) or not np.isfinite(delay):
        raise ValueError(f"{path}: 'sample_delay_ns' must be a finite number")
    return eq.Taps(**values).check(), float(delay)


def read_samples(path):
    """Rows (n, code, held_mv) with n rising by one from row to row."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: samples file not found")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [cell.strip() for cell in rows[0]] != ["n", "code", "held_mv"]:
        raise ValueError(f"{path}: header must be n,code,held_mv")

    index, codes, held = [], [], []
    for line, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != 3:
            raise ValueError(f"{path}:{line}: expected 3 fields, got {len(row)}")
        try:
            n, code, value = int(row[0]), int(row[1]), float(row[2])
        except ValueError:
            raise ValueError(f"{path}:{line}: unreadable row {row}") from None
        if not 0 <= code <= eq.CODE_MAX or not np.isfinite(value) or n < 0:
            raise ValueError(f"{path}:{line}: value out of range in {row}")
        if index and n != index[-1] + 1:
            raise ValueError(f"{path}:{line}: symbol {n} follows {index[-1]}, a gap")
        index.append(n)
        codes.append(code)
        held.append(value)
    if len(index) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    return np.array(index), np.array(codes), np.array(held)


def judge(channel_dir, fe_path, taps_path, samples_path, skip=0):
    taps, delay_ns = read_taps(taps_path)
    index, codes, held = read_samples(samples_path)
    if not 0 <= skip < len(index) - 1:
        raise ValueError(f"--skip {skip} leaves no decided symbol of {len(index)}")

    # frozen decisions; the last row is look-ahead only
    decisions = eq.frozen(codes, taps).decisions
    bits = prbs.bits_at(index)
    errors = int(np.sum(decisions[skip:] != bits[skip:len(decisions)]))
    compared = len(decisions) - skip

    # eye at the ADC input over the same rows
    front_end = link.read_front_end(fe_path)
    freq, sdd21, _ = link.channel_sdd21(channel_dir)
    pulse = link.link_pulse(freq, sdd21, front_end, os.path.join(channel_dir, "measured.s4p"))
    sent = prbs.prbs7(index[-1] + 1 + link.launched_ahead(delay_ns * 1e-9))
    model = link.samples(pulse, sent, delay_ns * 1e-9, index[skip:])
    eye_model = link.eye_height(model, bits[skip:])
    eye_transistor = link.eye_height(held[skip:], bits[skip:])
    if eye_model == 0:
        raise ValueError("model eye height is zero, no relative error")

    # held against modelled samples over the compared symbols
    difference = held[skip:skip + compared] - model[:compared]

    return {"errors": errors, "bits": compared,
            "eye_model_mv": eye_model, "eye_transistor_mv": eye_transistor,
            "eye_error_pct": abs(eye_transistor - eye_model) / abs(eye_model) * 100.0,
            "sample_error_mv": float(np.sqrt(np.mean(difference ** 2)))}


# ------------------------------------------------------------------------------
# Logic bench: codes, replica tables and the per-word log
# ------------------------------------------------------------------------------
def stimulus(channel_dir, fe_path, out, periods, delay_ns=None):
    """Codes at the sampling instant, a whole number of PRBS7 periods, so that
    the bench can repeat the file without a break in the pattern."""
    if periods < 1:
        raise ValueError("stimulus needs at least one PRBS7 period")
    front_end, pulse, _, t_main = operating_point(channel_dir, fe_path, delay_ns)
    _, _, codes = stream(pulse, front_end, t_main, periods * prbs.PERIOD)
    logic.write_lines(out, codes)
    return {"codes": len(codes), "sample_delay_ns": t_main * 1e9}


def check_logic(log_path, sent_path, actions_path=None):
    rows, _, _ = logic.read_log(log_path)
    sent = logic.read_codes(sent_path)
    result = logic.check(rows, sent, logic.read_clears(actions_path))
    cycles = logic.training_cycles(rows)
    if cycles is not None:
        result["training_cycles"] = cycles
        result["training_us"] = cycles * logic.WORD_NS / 1000.0
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("train", help="sampling phase, ADAPT and budget")
    command.add_argument("--channel", required=True)
    command.add_argument("--fe", required=True)
    command.add_argument("--out", required=True)

    command = commands.add_parser("judge", help="transistor codes and held voltages")
    command.add_argument("--channel", required=True)
    command.add_argument("--fe", required=True)
    command.add_argument("--taps", required=True)
    command.add_argument("--samples", required=True)
    command.add_argument("--skip", type=int, default=0)

    command = commands.add_parser("prbs", help="the PRBS7 bits that the bench transmitter sends")
    command.add_argument("count", type=int)

    command = commands.add_parser("stimulus", help="ADC codes for the logic bench")
    command.add_argument("--channel", required=True)
    command.add_argument("--fe", required=True)
    command.add_argument("--out", required=True)
    command.add_argument("--periods", type=int, default=320)
    command.add_argument("--delay", type=float, help="sampling instant (ns), chosen if absent")

    command = commands.add_parser("table", help="replica decision table for the logic bench")
    command.add_argument("--out", required=True)
    command.add_argument("--threshold", type=int, default=32)
    command.add_argument("--offset", type=int, default=0)
    command.add_argument("--open", action="store_true", help="rref open")
    command.add_argument("--stuck", type=int, choices=(0, 1))

    command = commands.add_parser("check-logic", help="per-word log of the logic against the model")
    command.add_argument("--log", required=True)
    command.add_argument("--sent", required=True)
    command.add_argument("--actions")

    args = parser.parse_args(argv)
    if args.command == "prbs":
        print("".join(str(bit) for bit in prbs.prbs7(args.count)))
        return 0
    try:
        if args.command == "table":
            logic.write_lines(args.out, logic.decision_table(args.threshold, args.offset,
                                                             args.open, args.stuck))
            return 0
        if args.command in ("stimulus", "check-logic"):
            if args.command == "stimulus":
                result = stimulus(args.channel, args.fe, args.out, args.periods, args.delay)
            else:
                result = check_logic(args.log, args.sent, args.actions)
            for name, value in result.items():
                print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
            return 0
        if args.command == "train":
            result = train(args.channel, args.fe)
            with open(args.out, "w") as handle:
                json.dump(result, handle, indent=2)
            print_train(result)
        else:
            result = judge(args.channel, args.fe, args.taps, args.samples, args.skip)
            for name, value in result.items():
                print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    except (ValueError, OSError) as error:
        print(f"model {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
