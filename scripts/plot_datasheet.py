# ---------------------------------------------------------------------------
# plot_datasheet.py    datasheet figures from a signoff run
# ---------------------------------------------------------------------------

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Sequence timing, as scripts/sequence.tcl applies it
PERIOD_NS = 10.0
EARLY_NS  = 1.5
LATE_NS   = 1.0

# Specification limits drawn on the plots
DV_LIMIT_MV           = 60
OFFSET_SIGMA_LIMIT_MV = 8

WIDTH_IN = 6.4
DPI      = 100

ENERGY_GROUPS = ["latch", "decoder", "control", "precharge", "reference",
                 "switch", "sense", "write", "array"]


class MissingInput(Exception):
    pass


# ------------------------------------------------------------ inputs
def need_file(path):
    if not path.is_file():
        raise MissingInput(f"{path} missing")
    return path


def read_values(run):
    path = need_file(run / "spec" / "values.csv")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    for column in ("row", "where", "value", "unit"):
        if not rows or column not in rows[0]:
            raise MissingInput(f"{path}: column {column} missing")
    return rows


def values_of(rows, name, path):
    found = [(row["where"], float(row["value"])) for row in rows
             if row["row"] == name and row["value"] != ""]
    if not found:
        raise MissingInput(f"{path}: row {name} missing")
    return found


def read_sequence(path):
    cycles = []
    for line in need_file(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 5:
            raise MissingInput(f"{path}: cannot read '{line}'")
        read, write, _, expect, timing = fields
        cycles.append({"read": read, "write": write, "expect": expect, "timing": timing})
    return cycles


def read_waveforms(path):
    with open(need_file(path)) as handle:
        names = handle.readline().lower().split()
    if not names or names[0] != "time":
        raise MissingInput(f"{path}: no header line")
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, i] for i, name in enumerate(names)}, path


def column(waves, name):
    table, path = waves
    if name not in table:
        raise MissingInput(f"{path}: column {name} missing")
    return table[name]


def printed_figures(path):
    figures = {}
    for line in need_file(path).read_text().splitlines():
        match = re.match(r"^([a-z0-9_]+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_corners(run):
    folder = run / "spec" / "read"
    if not folder.is_dir():
        raise MissingInput(f"{folder} missing")
    return sorted(p.name for p in folder.iterdir() if (p / "read.dat").is_file())


# The worst corner is ss_cold when it was run, else the slowest read
def worst_corner(run, values):
    corners = read_corners(run)
    if "ss_cold" in corners:
        return "ss_cold"
    access = dict(values_of(values, "read_access", run / "spec" / "values.csv"))
    ranked = [corner for corner in sorted(access, key=access.get, reverse=True) if corner in corners]
    if not ranked:
        raise MissingInput(f"{run / 'spec' / 'read'}: no read.dat of a corner with read_access")
    return ranked[0]


# First early read cycle in which bit 0 turns to value, so Q0 moves
def read_cycle(cycles, value):
    previous = None
    for k, cycle in enumerate(cycles, start=1):
        if cycle["read"] == "-":
            continue
        bit = int(cycle["expect"], 16) & 1
        if cycle["timing"] == "early" and bit == value and previous == 1 - value:
            return k, cycle
        previous = bit
    raise MissingInput(f"sequence: no early read that turns bit 0 to {value}")


def word(text):
    return int(text[:-1]), text[-1]


# ------------------------------------------------------------ figure helpers
def new_figure(height_in, rows=1, cols=1, **options):
    return plt.subplots(rows, cols, figsize=(WIDTH_IN, height_in), dpi=DPI, **options)


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path}: {path.stat().st_size // 1024} KB")


def window(waves, start, stop):
    time = column(waves, "time") * 1e9
    keep = (time >= start) & (time <= stop)
    return time, keep


# ------------------------------------------------------------ read waveforms
def plot_read_waveforms(run, values, sequence, out):
    corner = worst_corner(run, values)
    waves = read_waveforms(run / "spec" / "read" / corner / "read.dat")
    cycles = read_sequence(sequence)
    figure, axes = new_figure(4.8, 3, 2, sharex="col")

    for col, value in enumerate((1, 0)):
        k, cycle = read_cycle(cycles, value)
        row, side = word(cycle["read"])
        read_side, ref_side = ("r", "l") if side == "R" else ("l", "r")
        edge = k * PERIOD_NS
        time, keep = window(waves, edge - 1, edge + 8)
        t = time[keep] - edge

        top = axes[0][col]
        top.plot(t, column(waves, f"v(xdut.rwl{row})")[keep], label="RWL of the read row")
        top.plot(t, column(waves, "v(xdut.pre_b)")[keep], label="PRE_B")
        top.plot(t, column(waves, "v(xdut.sae)")[keep], label="SAE")
        top.set_title(f"read of {value}, word {cycle['read']}", fontsize=9)

        middle = axes[1][col]
        middle.plot(t, column(waves, f"v(xdut.xp0.rbl_{read_side})")[keep], label="read RBL")
        middle.plot(t, column(waves, f"v(xdut.xp0.rbl_{ref_side})")[keep], label="reference RBL")

        bottom = axes[2][col]
        bottom.plot(t, column(waves, "v(q0)")[keep], label="Q0", color="black")
        bottom.set_ylim(-0.1, float(column(waves, "v(vdd)")[0]) + 0.1)
        bottom.set_xlabel("time after CLK rise (ns)")

    for row_axes in axes:
        row_axes[0].set_ylabel("V", fontsize=8)
        row_axes[1].legend(fontsize=7, loc="upper right")
        for axis in row_axes:
            axis.tick_params(labelsize=7)
            axis.grid(alpha=0.3)
    figure.suptitle(f"Read of 1 and of 0, bit 0, {corner}, extracted slice, 16x16 bench",
                    fontsize=9)
    figure.tight_layout()
    save(figure, out / "read_waveforms.png")


# ------------------------------------------------------------ timing diagram
def plot_timing(run, sequence, corner, out):
    waves = read_waveforms(run / "spec" / "read" / corner / "read.dat")
    cycles = read_sequence(sequence)
    k, cycle = read_cycle(cycles, 1)
    row, _ = word(cycle["read"])
    edge = k * PERIOD_NS
    time, keep = window(waves, edge - 2, edge + PERIOD_NS)
    t = time[keep] - edge
    vdd = float(column(waves, "v(vdd)")[0])

    traces = [("CLK", "v(clk)"), ("PRE_B", "v(xdut.pre_b)"), ("C_SHARE", "v(xdut.c_share)"),
              (f"RWL{row}", f"v(xdut.rwl{row})"), ("SAE", "v(xdut.sae)"), ("Q0", "v(q0)")]
    figure, axis = new_figure(3.8)
    pitch = 1.4
    for i, (label, name) in enumerate(traces):
        level = (len(traces) - i) * pitch
        axis.plot(t, level + column(waves, name)[keep] / vdd, color="black", linewidth=1)
        axis.text(-2.2, level + 0.4, label, ha="right", va="center", fontsize=8)

    # input window
    level = 0
    setup, hold = -LATE_NS, EARLY_NS
    axis.fill_between([-2, setup], level, level + 1, color="0.8", hatch="xx", edgecolor="0.5", linewidth=0)
    axis.fill_between([hold, PERIOD_NS], level, level + 1, color="0.8", hatch="xx", edgecolor="0.5", linewidth=0)
    axis.plot([setup, hold], [level, level], color="black", linewidth=1)
    axis.plot([setup, hold], [level + 1, level + 1], color="black", linewidth=1)
    axis.text(-2.2, level + 0.5, "inputs", ha="right", va="center", fontsize=8)
    axis.text((setup + hold) / 2, level + 0.5, "valid", ha="center", va="center", fontsize=7)
    for x in (setup, 0, hold):
        axis.axvline(x, color="tab:blue", linewidth=0.6, linestyle=":")
    axis.annotate("", xy=(setup, -0.3), xytext=(0, -0.3), arrowprops={"arrowstyle": "<->", "lw": 0.7})
    axis.text(setup - 0.1, -0.3, f"setup {LATE_NS:.1f} ns", ha="right", va="center", fontsize=7)
    axis.annotate("", xy=(0, -0.3), xytext=(hold, -0.3), arrowprops={"arrowstyle": "<->", "lw": 0.7})
    axis.text(hold + 0.1, -0.3, f"hold {EARLY_NS:.1f} ns", ha="left", va="center", fontsize=7)

    axis.set_xlim(-2, PERIOD_NS)
    axis.set_ylim(-1.0, (len(traces) + 1) * pitch + 0.2)
    axis.set_yticks([])
    axis.set_xlabel("time after CLK rise (ns)", fontsize=8)
    axis.tick_params(labelsize=7)
    for side in ("left", "right", "top"):
        axis.spines[side].set_visible(False)
    axis.set_title(f"Read cycle of word {cycle['read']} at {corner}, extracted slice, 16x16 bench",
                   fontsize=9)
    figure.subplots_adjust(left=0.13, right=0.98, top=0.92, bottom=0.13)
    save(figure, out / "timing.png")


# ------------------------------------------------------------ read margins
def plot_margins(run, values, out):
    path = run / "spec" / "values.csv"
    read0 = dict(values_of(values, "dv_read0", path))
    read1 = dict(values_of(values, "dv_read1", path))
    corners = [corner for corner in read0 if corner in read1]
    if not corners:
        raise MissingInput(f"{path}: no corner with both dv_read0 and dv_read1")

    figure, axis = new_figure(3.0)
    x = np.arange(len(corners))
    axis.bar(x - 0.2, [read0[c] for c in corners], 0.4, label="dv_read0")
    axis.bar(x + 0.2, [read1[c] for c in corners], 0.4, label="dv_read1")
    axis.axhline(DV_LIMIT_MV, color="tab:red", linewidth=1, linestyle="--",
                 label=f"limit {DV_LIMIT_MV} mV")
    axis.set_xticks(x, corners, fontsize=7)
    axis.set_ylabel("mV at SAE", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7)
    axis.grid(axis="y", alpha=0.3)
    axis.set_title("Read margins at every corner, extracted slice, 16x16 read bench", fontsize=9)
    figure.tight_layout()
    save(figure, out / "margins.png")


# ------------------------------------------------------------ offset histogram
def plot_offset(run, values, corner, out):
    path = run / "spec" / "values.csv"
    sigma_rows = [(where, value) for where, value in values_of(values, "offset_sigma", path)
                  if where.startswith(corner + ",")]
    if not sigma_rows:
        raise MissingInput(f"{path}: no offset_sigma at {corner}")
    where, sigma = sigma_rows[0]

    folder = run / "spec" / "offset"
    samples = sorted((p for p in folder.glob(f"{corner}_sample_*") if p.is_dir()),
                     key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not samples:
        raise MissingInput(f"{folder}/{corner}_sample_* missing")
    offsets = []
    for sample in samples:
        figures = printed_figures(sample / "run.log")
        if "offset_mv" not in figures:
            raise MissingInput(f"{sample / 'run.log'}: offset_mv missing")
        offsets.append(figures["offset_mv"])
    offsets = np.array(offsets)

    figure, axis = new_figure(3.0)
    axis.hist(offsets, bins=np.arange(-16, 16.5, 2), color="tab:blue", edgecolor="white")
    for x in (-sigma, sigma):
        axis.axvline(x, color="black", linewidth=1, linestyle=":")
    for x in (-OFFSET_SIGMA_LIMIT_MV, OFFSET_SIGMA_LIMIT_MV):
        axis.axvline(x, color="tab:red", linewidth=1, linestyle="--")
    axis.text(sigma, axis.get_ylim()[1] * 0.92, f" sigma {sigma:.2f} mV", fontsize=7)
    axis.text(OFFSET_SIGMA_LIMIT_MV, axis.get_ylim()[1] * 0.80,
              f" sigma limit {OFFSET_SIGMA_LIMIT_MV} mV", fontsize=7, color="tab:red")
    axis.set_xlabel("offset (mV)", fontsize=8)
    axis.set_ylabel("samples", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.set_title(f"Sense amplifier offset, {len(offsets)} mismatch samples at {corner}, "
                   "extracted slice", fontsize=9)
    figure.tight_layout()
    save(figure, out / "offset_histogram.png")


# ------------------------------------------------------------ energy split
def plot_energy(run, corner, out):
    path = run / "spec" / "read" / corner / "post.log"
    figures = printed_figures(path)
    names = ["energy_pj"] + [f"energy_{group}_pj" for group in ENERGY_GROUPS]
    missing = [name for name in names if name not in figures]
    if missing:
        raise MissingInput(f"{path}: {', '.join(missing)} missing")
    total = figures["energy_pj"]
    parts = [(group, figures[f"energy_{group}_pj"]) for group in ENERGY_GROUPS]
    parts.sort(key=lambda part: part[1])

    figure, axis = new_figure(3.0)
    y = np.arange(len(parts))
    axis.barh(y, [value for _, value in parts], color="tab:blue")
    axis.set_yticks(y, [group for group, _ in parts], fontsize=7)
    for i, (_, value) in enumerate(parts):
        axis.text(max(value, 0) + 0.03, i, f"{value:.2f}", va="center", fontsize=7)
    axis.axvline(0, color="black", linewidth=0.6)
    axis.set_xlabel("pJ", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.set_xlim(min(0, min(v for _, v in parts)) - 0.1, max(v for _, v in parts) * 1.2)
    axis.set_title(f"Worst read cycle, {total:.2f} pJ by block group, {corner}, extracted slice",
                   fontsize=9)
    figure.tight_layout()
    save(figure, out / "energy_split.png")


# ------------------------------------------------------------ main
def main():
    parser = argparse.ArgumentParser(description="datasheet figures from a signoff run")
    parser.add_argument("run", type=Path, help="signoff output folder holding spec/")
    parser.add_argument("out", type=Path, nargs="?", default=ROOT / "doc" / "figures")
    parser.add_argument("--sequence", type=Path, default=ROOT / "benches" / "read.seq")
    parser.add_argument("--typical", default="tt", help="corner of the timing, offset and energy figures")
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        values = read_values(arguments.run)
        plot_read_waveforms(arguments.run, values, arguments.sequence, arguments.out)
        plot_timing(arguments.run, arguments.sequence, arguments.typical, arguments.out)
        plot_margins(arguments.run, values, arguments.out)
        plot_offset(arguments.run, values, arguments.typical, arguments.out)
        plot_energy(arguments.run, arguments.typical, arguments.out)
    except MissingInput as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
