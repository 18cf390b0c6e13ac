"""Figures of the overrange trip-point bench."""

import overrange
import stage
import trip

CONVERSIONS = trip.CONVERSIONS + ("shift",)
TIMING = ("k", "clock", "decided", "done", "finished", "all_done", "bound", "release", "select", "phase2", "held", "final")
MOVES = {"raised": 0.06, "lowered": -0.06}
TRIAL_CODES = (1, 2)


def move_name(shift):
    for name, value in MOVES.items():
        if abs(shift - value) < 1e-6:
            return name
    raise stage.RecordError(f"a level shift of {shift * 1e3:.3f} mV is neither +60 nor -60 mV")


def records(folder):
    rows = stage.read(folder / "conversions.txt", CONVERSIONS)
    timing = stage.read(folder / "timing.txt", TIMING)
    if [row["k"] for row in rows] != [row["k"] for row in timing]:
        raise stage.RecordError("conversions.txt and timing.txt list different conversions")
    if not {row["kind"] for row in rows} <= {trip.FULL_SCALE, trip.TRIAL}:
        raise stage.RecordError("a conversion of unknown kind")
    for line in timing:
        for flag in ("decided", "finished"):
            if line[flag] not in (0, 1):
                raise stage.RecordError(f"conversion {line['k']:.0f}: {flag} is {line[flag]}, not 0 or 1")
    entries = []
    for record, row, line in zip(stage.from_rows(rows), rows, timing):
        entries.append((record, int(row["kind"]), move_name(row["shift"]), row["shift"], line))
    for name in MOVES:
        if not any(kind == trip.TRIAL and move == name for _, kind, move, _, _ in entries):
            raise stage.RecordError(f"no trial with the levels {name}")
    return entries


def bound_first(line):
    """The bound came before all four DONE, or they never came."""
    return not line["finished"] or line["bound"] < line["all_done"]


def released_by_bound(line):
    """The release came before all four DONE, so only the bound can have made it."""
    return bound_first(line) and (not line["finished"] or line["release"] < line["all_done"])


def wrong_code(record, kind, shift):
    if kind == trip.TRIAL:
        return record.code not in TRIAL_CODES
    return record.code != overrange.expected_code(record.vin, shift)


def report(folder):
    entries = records(folder)
    conversions = [record for record, _, _, _, _ in entries]
    trials = [(record, move, line) for record, kind, move, _, line in entries if kind == trip.TRIAL]
    late = [(record, move, line) for record, move, line in trials if released_by_bound(line)]

    yield "dac_code_mismatches", sum(1 for record in conversions if trip.dac_code(record) != record.code)
    yield "code_errors", sum(1 for record, kind, _, shift, _ in entries if wrong_code(record, kind, shift))
    yield "residue_max_vref", stage.largest_residue(conversions)
    yield "error_max_mv", stage.worst_error(conversions)[0] * 1e3

    for name, shift in MOVES.items():
        last = [record for record, move, _ in trials if move == name][-1]
        yield f"trip_offset_{name}_uv", (last.vin - trip.LEVEL - shift) * 1e6
        yield f"bound_first_{name}", sum(1 for _, move, line in trials if move == name and bound_first(line))
        yield f"bound_releases_{name}", sum(1 for _, move, _ in late if move == name)

    decided = [line["done"] - line["clock"] for _, _, line in trials if line["decided"]]
    if decided:
        yield "decision_max_ns", max(decided) * 1e9
    yield "undecided_trials", sum(1 for _, _, line in trials if not line["decided"])
    yield "bound_max_ns", max(line["bound"] - line["clock"] for _, _, line in trials) * 1e9
    yield "bound_min_ns", min(line["bound"] - line["clock"] for _, _, line in trials) * 1e9
    yield "dac_delay_max_ns", max(line["select"] - line["phase2"] for _, _, line in trials) * 1e9

    prompt = [line["release"] - line["all_done"] for _, _, line in trials if not bound_first(line)]
    if prompt:
        yield "all_done_to_release_min_ps", min(prompt) * 1e12

    if late:
        lags = [line["release"] - line["bound"] for _, _, line in late]
        yield "bound_residue_max_vref", stage.largest_residue([record for record, _, _ in late])
        yield "bound_to_release_min_ps", min(lags) * 1e12
        yield "bound_to_release_max_ps", max(lags) * 1e12
        margins = [line["all_done"] - line["release"] for _, _, line in late if line["finished"]]
        if margins:
            yield "all_done_after_release_min_ps", min(margins) * 1e12
        yield "bound_releases_never_done", sum(1 for _, _, line in late if not line["finished"])
        yield "late_decisions_against_held_bit", sum(1 for _, _, line in late if round(line["held"]) != round(line["final"]))
        early = [record.error for record, _, line in trials if not bound_first(line)]
        if early:
            yield "late_dac_cost_mv", (max(record.error for record, _, _ in late) - max(early)) * 1e3

    for name in MOVES:
        if not any(move == name for _, move, _ in late):
            raise stage.RecordError(f"the bound released no trial with the levels {name}")


if __name__ == "__main__":
    stage.main(report)
