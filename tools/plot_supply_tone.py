"""Sampled residue without and with the 3.125 MHz tone on VDDA, for each run of the supply-tone bench."""

import itertools
import sys

import plot_common
from plot_common import RecordError, stage

import supply_tone

LIMIT_MV = 0.5
PERIOD = 25e-9


def deviation(rows):
    """Time in µs and residue minus its mean without the tone in mV, with the tone flag, for each conversion."""
    records = stage.from_rows(rows)
    if len({record.code for record in records}) != 1:
        raise RecordError("the held input did not give one code throughout")
    if any(row["tone"] not in (0, 1) for row in rows):
        raise RecordError("a tone flag is neither 0 nor 1")
    quiet = [record.vres for row, record in zip(rows, records) if row["tone"] == 0]
    toned = [record.vres for row, record in zip(rows, records) if row["tone"] == 1]
    shift = supply_tone.residue_shift(quiet, toned)
    reference = sum(quiet) / len(quiet)
    points = [(record.index * PERIOD * 1e6, (record.vres - reference) * 1e3, int(row["tone"]))
              for row, record in zip(rows, records)]
    return points, shift * 1e3


def plot(run, path):
    traces = []
    for name, folder in plot_common.bench_runs(run, "supply_tone"):
        rows = stage.read(folder / "conversions.txt", supply_tone.COLUMNS)
        traces.append((name, *deviation(rows)))

    page, axes = plot_common.figure()
    start = min(time for _, points, _ in traces for time, _, tone in points if tone)
    end = max(time for _, points, _ in traces for time, _, _ in points)
    axes.axvspan(start, end, color="tab:orange", alpha=0.12, linewidth=0)
    axes.text(start, LIMIT_MV * 1.05, " 20 mV, 3.125 MHz on VDDA", fontsize=8, va="bottom")
    for bound in (-LIMIT_MV, LIMIT_MV):
        axes.axhline(bound, color="black", linestyle="--", linewidth=1)
    for color, (name, points, shift) in zip(itertools.cycle(plot_common.COLORS), traces):
        axes.plot([time for time, _, _ in points], [value for _, value, _ in points], "o-", color=color,
                  markersize=2.5, linewidth=0.8, label=f"{name}, {shift:.3f} mV largest")
    largest = max(abs(value) for _, points, _ in traces for _, value, _ in points)
    axes.set_ylim(-max(LIMIT_MV * 1.4, largest * 1.1), max(LIMIT_MV * 1.4, largest * 1.1))
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("Vres - quiet mean (mV)")
    axes.set_title("Sampled residue at the end of PHI2, limit 0.5 mV", fontsize=9)
    axes.legend(loc="lower left", fontsize=7)
    axes.grid(alpha=0.3)
    plot_common.finish(page, run, "supply_tone", path)


if __name__ == "__main__":
    sys.exit(plot_common.main(plot, sys.argv))
