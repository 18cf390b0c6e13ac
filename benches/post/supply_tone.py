"""Figures of the supply-tone bench."""

import stage

COLUMNS = stage.COLUMNS + ("tone",)


def residue_shift(quiet, toned):
    """Largest change of the sampled residue under the tone, against the quiet mean."""
    if not quiet or not toned:
        raise stage.RecordError("the record needs conversions both without and with the tone")
    reference = sum(quiet) / len(quiet)
    return max(abs(value - reference) for value in toned)


def report(folder):
    rows = stage.read(folder / "conversions.txt", COLUMNS)
    records = stage.from_rows(rows)
    if len({record.code for record in records}) != 1:
        raise stage.RecordError("the held input did not give one code throughout")
    quiet = [record.vres for row, record in zip(rows, records) if row["tone"] == 0]
    toned = [record.vres for row, record in zip(rows, records) if row["tone"] == 1]
    yield "residue_shift_mv", residue_shift(quiet, toned) * 1e3
    yield "quiet_spread_mv", (max(quiet) - min(quiet)) * 1e3


if __name__ == "__main__":
    stage.main(report)
