"""Loop gain and phase of the amplify-phase loop at every corner of a run."""

import itertools
import sys

import plot_common
from plot_common import RecordError

COLUMNS = ("frequency", "loop_db", "loop_deg")


def crossing(rows):
    """Frequency, phase and phase margin where the loop gain first falls through 0 dB.

    Between points the gain and phase are interpolated linearly in frequency, as
    ngspice's meas does, so the figures match the deck's own.
    """
    for low, high in zip(rows, rows[1:]):
        if low["loop_db"] >= 0 > high["loop_db"]:
            share = low["loop_db"] / (low["loop_db"] - high["loop_db"])
            frequency = low["frequency"] + share * (high["frequency"] - low["frequency"])
            phase = low["loop_deg"] + share * (high["loop_deg"] - low["loop_deg"])
            margin = phase + 180
            while margin > 180:
                margin -= 360
            while margin <= -180:
                margin += 360
            return frequency, phase, margin
    raise RecordError("the loop gain never falls through 0 dB")


def read_loop(folder):
    rows = plot_common.read_columns(folder / "loop_gain.txt", COLUMNS)
    if any(row["frequency"] <= 0 for row in rows):
        raise RecordError(f"{folder / 'loop_gain.txt'}: a frequency is not positive")
    if any(high["frequency"] <= low["frequency"] for low, high in zip(rows, rows[1:])):
        raise RecordError(f"{folder / 'loop_gain.txt'}: frequencies do not rise")
    return rows


def plot(run, path):
    loops = [(corner, read_loop(folder)) for corner, folder in plot_common.bench_runs(run, "ota_ac")]

    page, (gain, phase) = plot_common.figure(height=5.0, rows=2, sharex=True)
    for color, (corner, rows) in zip(itertools.cycle(plot_common.COLORS), loops):
        frequency, at_crossing, margin = crossing(rows)
        megahertz = [row["frequency"] / 1e6 for row in rows]
        gain.semilogx(megahertz, [row["loop_db"] for row in rows], color=color, linewidth=1,
                      label=f"{corner}: {frequency / 1e6:.0f} MHz, PM {margin:.1f}°")
        phase.semilogx(megahertz, [row["loop_deg"] for row in rows], color=color, linewidth=1)
        gain.plot(frequency / 1e6, 0, "o", color=color, markersize=4)
        phase.plot(frequency / 1e6, at_crossing, "o", color=color, markersize=4)
        phase.vlines(frequency / 1e6, -180, at_crossing, color=color, linewidth=1.5)

    gain.axhline(0, color="black", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title("Differential loop gain in PHI2 with the 400 fF load", fontsize=9)
    gain.text(0.99, 0.95, "below 100 kHz the bench's 10 MOhm bias paths\nat the summing nodes lower the loop gain",
              transform=gain.transAxes, ha="right", va="top", fontsize=7, color="dimgray")
    gain.legend(loc="lower left", fontsize=7)
    gain.grid(alpha=0.3, which="both")
    phase.axhline(-180, color="black", linestyle="--", linewidth=0.8)
    phase.set_ylabel("loop phase (°)")
    phase.set_xlabel("frequency (MHz)")
    phase.set_yticks(range(-360, 181, 90))
    phase.grid(alpha=0.3, which="both")
    plot_common.finish(page, run, "ota_ac", path)


if __name__ == "__main__":
    sys.exit(plot_common.main(plot, sys.argv))
