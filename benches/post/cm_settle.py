"""Figures of the common-mode settling bench."""

import stage

COLUMNS = ("time", "cm", "target", "phase", "cmc", "vctrl", "high", "low")
BIAS_COLUMNS = ("time", "reference", "vbn_line", "vbp_line")
BAND = 0.03
CURRENT_BAND = 0.05
SLACK = 1e-4


def entry_time(samples, inside, what):
    """Time of the first sample after which every sample is inside."""
    flags = [inside(sample) for sample in samples]
    if not flags or not flags[-1]:
        raise stage.RecordError(f"{what} is outside its band at the end of the record")
    first = len(flags)
    while first > 0 and flags[first - 1]:
        first -= 1
    return samples[first][0]


def settle_time(samples):
    """Time after which the output common mode stays within the band of its target."""
    return entry_time(samples, lambda sample: abs(sample[1] - sample[2]) <= BAND, "the output common mode")


def current_rise(samples, what):
    """Peak as a share of the final value, the first time within 5 % of it, and the time after which it stays there."""
    final = samples[-1][1]
    if final <= 0:
        raise stage.RecordError(f"{what}: no current at the end of the record")
    peak = max(value for _, value in samples)
    inside = lambda sample: abs(sample[1] - final) <= CURRENT_BAND * final
    first = next(time for time, value in samples if inside((time, value)))
    up = entry_time(samples, inside, what)
    return 100 * peak / final, first, up


def largest(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def phase2_after(rows, settled):
    """PHI2 rows of the phases that lie wholly after the settling time."""
    chosen = [row for row in rows if row["phase"] == 2 and row["time"] > settled]
    if not chosen:
        raise stage.RecordError("no PHI2 ends after the common mode settles")
    return chosen


def excursion(row):
    """Largest CM error inside a phase, with its sign. The phase's window ends at
    its sampling instant, so the sampled error must lie between the extremes."""
    error = row["cm"] - row["target"]
    if not row["low"] - SLACK <= error <= row["high"] + SLACK:
        raise stage.RecordError(f"phase ending at {row['time'] * 1e9:.2f} ns: CM error outside its own extremes")
    return largest((row["high"], row["low"]))


def last_of_phase(rows, phase):
    chosen = [row for row in rows if row["phase"] == phase]
    if not chosen:
        raise stage.RecordError(f"no phase {phase} sample")
    return chosen[-1]


def report(folder):
    rows = stage.read(folder / "common_mode.txt", COLUMNS)
    if any(row["phase"] not in (1, 2) for row in rows):
        raise stage.RecordError("a phase is neither 1 nor 2")
    settled = settle_time([(row["time"], row["cm"], row["target"]) for row in rows])
    yield "settle_ns", settled * 1e9

    # in operation: sampled ends of PHI2 and the bump inside PHI2, once settled
    operating = phase2_after(rows, settled)
    yield "cm_error_phase2_worst_mv", largest([row["cm"] - row["target"] for row in operating]) * 1e3
    yield "cm_excursion_phase2_mv", largest([excursion(row) for row in operating]) * 1e3

    # settled figures at the end of the record
    phase1 = last_of_phase(rows, 1)
    phase2 = last_of_phase(rows, 2)
    yield "cm_error_phase1_mv", (phase1["cm"] - phase1["target"]) * 1e3
    yield "cm_error_phase2_mv", (phase2["cm"] - phase2["target"]) * 1e3
    yield "cmc_minus_vctrl_mv", (phase1["cmc"] - phase1["vctrl"]) * 1e3

    for number, row in enumerate([row for row in rows if row["phase"] == 2], start=1):
        yield f"cm_error_phase2_{number:02d}_mv", (row["cm"] - row["target"]) * 1e3

    # bias currents after enable
    currents = stage.read(folder / "bias.txt", BIAS_COLUMNS)
    for name in BIAS_COLUMNS[1:]:
        peak, first, up = current_rise([(row["time"], row[name]) for row in currents], name)
        yield f"{name}_peak_pct", peak
        yield f"{name}_first_ns", first * 1e9
        yield f"{name}_up_ns", up * 1e9


if __name__ == "__main__":
    stage.main(report)
