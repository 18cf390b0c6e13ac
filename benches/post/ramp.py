"""Figures of the ramp bench."""

import stage


def report(folder):
    records = stage.conversions(folder / "conversions.txt")
    yield "code_errors", stage.code_errors(records)
    yield "codes_seen", len({record.code for record in records})
    yield "residue_max_vref", stage.largest_residue(records)
    yield "error_max_mv", stage.worst_error(records)[0] * 1e3


if __name__ == "__main__":
    stage.main(report)
