"""Figures of the trip-point bench."""

import stage

CONVERSIONS = ("k", "kind", "vin", "vres", "d2", "d1", "d0", "vddd")
TIMING = ("k", "clock", "decided", "done", "bound", "release", "select", "phase2", "held", "final")
FULL_SCALE = 1
TRIAL = 2
LEVEL = 0.3


def dac_code(record):
    """The code that the DAC applied, read back from the residue."""
    return round((2 * record.vin - record.vres) / stage.VREF)


def records(folder):
    rows = stage.read(folder / "conversions.txt", CONVERSIONS)
    timing = stage.read(folder / "timing.txt", TIMING)
    if [row["k"] for row in rows] != [row["k"] for row in timing]:
        raise stage.RecordError("conversions.txt and timing.txt list different conversions")
    kinds = {row["kind"] for row in rows}
    if not kinds <= {FULL_SCALE, TRIAL} or TRIAL not in kinds:
        raise stage.RecordError("the records hold no trial, or a conversion of unknown kind")
    for row in timing:
        if row["decided"] not in (0, 1):
            raise stage.RecordError(f"conversion {row['k']:.0f}: decided is {row['decided']}, not 0 or 1")
    return [(record, int(row["kind"]), line) for record, row, line in zip(stage.from_rows(rows), rows, timing)]


def released_by_bound(line):
    """The bound came before the comparator's DONE, or DONE never rose."""
    return not line["decided"] or line["bound"] < line["done"]


def report(folder):
    entries = records(folder)
    trials = [(record, line) for record, kind, line in entries if kind == TRIAL]

    mismatches = sum(1 for record, _, _ in entries if dac_code(record) != record.code)
    yield "dac_code_mismatches", mismatches
    yield "residue_max_vref", stage.largest_residue([record for record, _, _ in entries])
    yield "error_max_mv", stage.worst_error([record for record, _, _ in entries])[0] * 1e3

    last, _ = trials[-1]
    yield "trip_offset_uv", (last.vin - LEVEL) * 1e6
    decided = [line["done"] - line["clock"] for _, line in trials if line["decided"]]
    if not decided:
        raise stage.RecordError("the comparator never decided within a trial")
    yield "decision_max_ns", max(decided) * 1e9
    yield "undecided_trials", sum(1 for _, line in trials if not line["decided"])
    yield "bound_max_ns", max(line["bound"] - line["clock"] for _, line in trials) * 1e9
    yield "bound_min_ns", min(line["bound"] - line["clock"] for _, line in trials) * 1e9
    yield "dac_delay_max_ns", max(line["select"] - line["phase2"] for _, line in trials) * 1e9

    late = [record.error for record, line in trials if released_by_bound(line)]
    early = [record.error for record, line in trials if not released_by_bound(line)]
    if not late or not early:
        raise stage.RecordError("the trials need releases both by DONE and by the bound")
    yield "bound_releases", len(late)
    yield "late_dac_cost_mv", (max(late) - max(early)) * 1e3
    changed = sum(1 for record, line in trials if released_by_bound(line) and round(line["held"]) != round(line["final"]))
    yield "late_decisions_against_held_bit", changed


if __name__ == "__main__":
    stage.main(report)
