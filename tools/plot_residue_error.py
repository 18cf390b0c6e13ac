"""Residue error against the stage input at every corner of a run."""

import itertools
import sys

import plot_common
from plot_common import stage

LIMIT_MV = 2.0


def errors_mv(records):
    """Input and |Vres - (2Vin - D Vref)| in mV of each conversion, in input order."""
    return sorted((record.vin, record.error * 1e3) for record in records)


def worst_corner(traces):
    """The corner with the largest error, and that error in mV."""
    corner = max(traces, key=lambda name: max(error for _, error in traces[name]))
    return corner, max(error for _, error in traces[corner])


def plot(run, path):
    traces = {}
    for corner, folder in plot_common.bench_runs(run, "residue"):
        traces[corner] = errors_mv(stage.conversions(folder / "conversions.txt"))
    corner, worst = worst_corner(traces)

    page, axes = plot_common.figure()
    for color, (name, points) in zip(itertools.cycle(plot_common.COLORS), traces.items()):
        largest = max(error for _, error in points)
        axes.plot([vin for vin, _ in points], [error for _, error in points], "o-", color=color, markersize=3,
                  linewidth=1, label=f"{name}, {largest:.2f} mV")
    axes.axhline(LIMIT_MV, color="black", linestyle="--", linewidth=1)
    axes.text(-0.6, LIMIT_MV, " limit 2 mV", va="bottom", fontsize=8)
    axes.set_ylim(0, max(LIMIT_MV * 1.2, worst * 1.1))
    axes.set_xlabel("Vin, differential (V)")
    axes.set_ylabel("|Vres - (2Vin - D Vref)| (mV)")
    axes.set_title(f"Residue error at the end of PHI2, worst {worst:.2f} mV at {corner}", fontsize=9)
    axes.legend(loc="upper right", fontsize=7)
    axes.grid(alpha=0.3)
    plot_common.finish(page, run, "residue", path)


if __name__ == "__main__":
    sys.exit(plot_common.main(plot, sys.argv))
