"""Figures of the residue bench."""

import stage

DETAILS = ("k", "vref", "cm", "charge_p", "charge_n", "clock", "done", "select")
PHASE2_RISE = 12.55e-9
LEVEL = 0.3


def report(folder):
    records = stage.conversions(folder / "conversions.txt")
    details = stage.read(folder / "details.txt", DETAILS)
    if [row["k"] for row in details] != [record.index for record in records]:
        raise stage.RecordError("details.txt and conversions.txt list different conversions")

    yield "error_max_mv", stage.worst_error(records)[0] * 1e3
    for code, error in sorted(stage.errors_by_code(records).items()):
        yield f"error_code_{'m' if code < 0 else 'p'}{abs(code)}_mv", error * 1e3

    yield "offset_mv", stage.residue_offset(records) * 1e3
    yield "end_residue_vref", stage.end_residue(records)

    yield "vref_min_mv", min(row["vref"] for row in details) * 1e3
    yield "vref_max_mv", max(row["vref"] for row in details) * 1e3
    common = [row["cm"] for row in details]
    yield "cm_drift_mv", (max(common) - min(common)) * 1e3
    yield "cm_error_max_mv", max(abs(value) for value in common) * 1e3
    yield "load_charge_max_fc", max(max(abs(row["charge_p"]), abs(row["charge_n"])) for row in details) * 1e15

    decisions = [(row["done"] - row["clock"], record) for row, record in zip(details, records)]
    on_level = [time for time, record in decisions if abs(abs(record.vin) - LEVEL) < 1e-6]
    if not on_level:
        raise stage.RecordError("no conversion sits on a decision level")
    yield "decision_level_ns", max(on_level) * 1e9
    yield "decision_max_ns", max(time for time, _ in decisions) * 1e9

    yield "dac_delay_max_ns", max(row["select"] - PHASE2_RISE for row in details) * 1e9
    yield "select_after_done_min_ns", min(row["select"] - row["done"] for row in details) * 1e9


if __name__ == "__main__":
    stage.main(report)
