# ==============================================================================
# eye_plot.py  -  eye at the ADC input, transistors against the model
# ==============================================================================
"""Plot of one lane run: usage python3 benches/eye_plot.py RUN_DIR OUT.png [LABEL]."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import link, prbs
from model.__main__ import read_samples, read_taps

TX_START_NS = 2.0
SKIP        = 16
PHASES      = 48


def lane_waveform(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: unreadable waveform table")
    column = {name: index for index, name in enumerate(names)}
    for name in ("time", "v(xlane.ctlp)", "v(xlane.ctln)"):
        if name not in column:
            raise ValueError(f"{path}: no column {name}")
    time_ns = data[:, column["time"]] * 1e9
    diff_mv = (data[:, column["v(xlane.ctlp)"]] - data[:, column["v(xlane.ctln)"]]) * 1e3
    return time_ns, diff_mv


def lane_segments(run):
    """lane waveform, first symbol and the symbols each lane segment gives the
    joined samples"""
    path = os.path.join(run, "segments.csv")
    with open(path) as handle:
        lines = handle.read().split()
    if not lines or lines[0] != "segment,first,from,to":
        raise ValueError(f"{path}: no segment table")
    segments = []
    for line in lines[1:]:
        folder, first, low, high = line.split(",")
        time_ns, diff_mv = lane_waveform(os.path.join(run, folder, "lane.txt"))
        segments.append((int(first), int(low), int(high), time_ns, diff_mv))
    return segments


def main(run, out, label):
    taps, delay_ns = read_taps(os.path.join(run, "taps.json"))
    index, codes, held = read_samples(os.path.join(run, "samples.csv"))
    front_end = link.read_front_end(os.path.join(run, "fe.json"))
    freq, sdd21, _ = link.channel_sdd21(os.path.join("build", "channel"))
    pulse = link.link_pulse(freq, sdd21, front_end)
    compared = index[SKIP:-1]
    bits = prbs.bits_at(compared)
    sent = prbs.prbs7(index[-1] + 2 + link.launched_ahead((delay_ns + 1.0) * 1e-9))

    # transistor traces folded on the sampling instant, two UI wide, each
    # symbol from the lane segment whose sample the joined sequence takes
    segments = lane_segments(run)
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 3.2), dpi=100)
    for n in compared:
        kept = [segment for segment in segments if segment[1] <= n <= segment[2]]
        if len(kept) != 1:
            raise ValueError(f"symbol {n} lies in {len(kept)} lane segments")
        first, _, _, time_ns, diff_mv = kept[0]
        instant = TX_START_NS + delay_ns + n - first
        window = (time_ns >= instant - 1.0) & (time_ns <= instant + 1.0)
        left.plot(time_ns[window] - instant, diff_mv[window], color="0.6", linewidth=0.4)

    # model traces over the same symbols
    offsets = np.linspace(-1.0, 1.0, PHASES + 1)
    traces = np.array([link.samples(pulse, sent, (delay_ns + offset) * 1e-9, compared)
                       for offset in offsets])
    for trace in traces.T:
        left.plot(offsets, trace, color="tab:blue", linewidth=0.5, alpha=0.6)
    left.axvline(0.0, color="k", linewidth=0.6, linestyle="--")
    left.set_xlabel("time from sampling instant (UI)")
    left.set_ylabel("differential (mV)")
    left.set_title("CTLE output: transistors (grey), model (blue)", fontsize=8)

    # held samples against the model's
    model_mv = link.samples(pulse, sent, delay_ns * 1e-9, compared)
    right.scatter(model_mv[bits == 1], held[SKIP:-1][bits == 1], s=6, label="bit 1")
    right.scatter(model_mv[bits == 0], held[SKIP:-1][bits == 0], s=6, label="bit 0")
    span = [min(model_mv.min(), held.min()) - 20, max(model_mv.max(), held.max()) + 20]
    right.plot(span, span, color="k", linewidth=0.6)
    right.set_xlabel("model sample (mV)")
    right.set_ylabel("transistor held sample (mV)")
    right.set_title(f"held at the ADC input, {len(compared)} bits", fontsize=8)
    right.legend(fontsize=7)

    figure.suptitle(label, fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        print("usage: eye_plot.py RUN_DIR OUT.png [LABEL]", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else sys.argv[1])
