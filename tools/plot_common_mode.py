"""Output common mode after enable at every corner of a run."""

import itertools
import sys

import plot_common
from plot_common import stage

import cm_settle

LIMIT_NS = 200.0


def excursion(rows):
    """Time after enable in ns and output CM minus its target in mV, at the end of each phase."""
    return [(row["time"] * 1e9, (row["cm"] - row["target"]) * 1e3) for row in rows]


def plot(run, path):
    traces = []
    for corner, folder in plot_common.bench_runs(run, "cm_settle"):
        rows = stage.read(folder / "common_mode.txt", cm_settle.COLUMNS)
        settle = cm_settle.settle_time([(row["time"], row["cm"], row["target"]) for row in rows]) * 1e9
        traces.append((corner, excursion(rows), settle))

    page, axes = plot_common.figure()
    band = cm_settle.BAND * 1e3
    axes.axhspan(-band, band, color="tab:green", alpha=0.12, linewidth=0)
    axes.axvline(LIMIT_NS, color="black", linestyle="--", linewidth=1)
    axes.text(LIMIT_NS, band * 3, " 200 ns", fontsize=8)
    for color, (corner, points, settle) in zip(itertools.cycle(plot_common.COLORS), traces):
        axes.plot([time for time, _ in points], [error for _, error in points], "o-", color=color, markersize=3,
                  linewidth=1, label=f"{corner}, within 30 mV from {settle:.0f} ns")

    # the first phases after enable sit hundreds of mV off, so the scale is
    # logarithmic beyond the band and the band itself stays readable
    axes.set_yscale("symlog", linthresh=2 * band)
    ticks = [-1000, -300, -100, -30, 0, 30, 100, 300, 1000]
    axes.set_yticks(ticks, [str(tick) for tick in ticks])
    low, high = axes.get_ylim()
    axes.set_ylim(min(low, -100), max(high, 100))
    axes.set_xlabel("time after EN rises (ns)")
    axes.set_ylabel("output CM - VCM (mV)")
    axes.set_title("Output common mode at the end of each phase, 30 mV band shaded", fontsize=9)
    axes.legend(loc="upper right", fontsize=7)
    axes.grid(alpha=0.3)
    plot_common.finish(page, run, "cm_settle", path)


if __name__ == "__main__":
    sys.exit(plot_common.main(plot, sys.argv))
