# ==============================================================================
# plot.py  -  channel loss figure for the datasheet
# ==============================================================================
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from channel import description as desc
from channel.build import FREQ_HZ

FIGURE = os.path.join(os.path.dirname(__file__), os.pardir, "doc", "channel_loss.png")


def main(argv):
    path = argv[1] if len(argv) > 1 else FIGURE
    freq = FREQ_HZ[FREQ_HZ <= 2e9]
    sdd = desc.sdd(desc.abcd_to_s(desc.channel_abcd(freq)))
    sdd21_db = 20 * np.log10(np.abs(sdd[:, 1, 0]))
    sdd11_db = 20 * np.log10(np.abs(sdd[:, 0, 0]))
    at_500 = float(np.interp(500e6, freq, sdd21_db))

    figure, axes = plt.subplots(figsize=(7.0, 4.5), dpi=100)
    axes.plot(freq / 1e9, sdd21_db, label="SDD21")
    axes.plot(freq / 1e9, sdd11_db, label="SDD11")
    axes.plot([0.5], [at_500], "o", color="black")
    axes.annotate(f"{at_500:.2f} dB at 500 MHz", (0.5, at_500), xytext=(0.6, at_500 + 4))
    axes.set_xlim(0, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_title("Bench channel, 100 ohm differential")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left")
    figure.text(0.99, 0.01, "run: python3 -m channel.plot (channel description, model)",
                ha="right", va="bottom", fontsize=7, color="gray")
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    figure.savefig(path)
    print(f"sdd21_500mhz_db = {at_500:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
