# ---------------------------------------------------------------------------
# plot_side_line.py    steering side, SAE and Q around one macro read
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

PERIOD_NS = 10.0
WIDTH_IN  = 6.4
DPI       = 100

TRACES = [
    ("v(clk)",                "CLK",          "0.6"),
    ("v(xdut.sae)",           "SAE",          "tab:red"),
    ("v(xdut.side_s)",        "SIDE_S",       "tab:blue"),
    ("v(xdut.xp0.xsl.xsa_dl)", "DL, pair 0",  "tab:olive"),
    ("v(xdut.xp0.xsl.xsa_dr)", "DR, pair 0",  "tab:cyan"),
    ("v(q0)",                 "Q0",           "k"),
    ("v(q15)",                "Q15",          "tab:purple"),
]


def read_waveforms(path):
    if not path.is_file():
        sys.exit(f"plot_side_line: {path} missing")
    with open(path) as handle:
        names = handle.readline().lower().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        sys.exit(f"plot_side_line: {path} has no table of {len(names)} columns")
    waves = {name: data[:, index] for index, name in enumerate(names)}
    for name, _, _ in TRACES:
        if name not in waves:
            sys.exit(f"plot_side_line: {path} has no column {name}")
    return waves


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cycle", type=int, help="cycle whose rising edge starts the window")
    parser.add_argument("output", type=Path)
    parser.add_argument("runs", nargs="+", help="LABEL=WAVEFORM_FILE, one panel each")
    arguments = parser.parse_args()

    panels = []
    for run in arguments.runs:
        label, _, path = run.partition("=")
        if not path:
            sys.exit(f"plot_side_line: '{run}' is not LABEL=FILE")
        panels.append((label, read_waveforms(Path(path))))

    edge = arguments.cycle * PERIOD_NS
    figure, axes = plt.subplots(len(panels), 1, sharex=True, squeeze=False,
                                figsize=(WIDTH_IN, 2.4 * len(panels)))
    for axis, (label, waves) in zip(axes[:, 0], panels):
        time_ns = waves["time"] * 1e9 - edge
        shown = (time_ns >= -1.0) & (time_ns <= 7.0)
        for name, legend, colour in TRACES:
            axis.plot(time_ns[shown], waves[name][shown], color=colour, label=legend, linewidth=1.2)
        axis.set_ylabel("V")
        axis.set_title(label, fontsize=9)
        axis.grid(True, linewidth=0.3)
    axes[0, 0].legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axes[-1, 0].set_xlabel("time after the rising edge of CLK (ns)")
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=DPI)


if __name__ == "__main__":
    main()
