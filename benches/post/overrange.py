"""Figures of the overrange bench."""

import stage

COLUMNS = stage.COLUMNS + ("shift",)
LEVELS = (-0.3, -0.1, 0.1, 0.3)


def expected_code(vin, shift):
    """D from the moved decision levels."""
    return sum(1 for level in LEVELS if vin > level + shift) - 2


def report(folder):
    rows = stage.read(folder / "conversions.txt", COLUMNS)
    records = stage.from_rows(rows)
    wrong = sum(1 for row, record in zip(rows, records) if record.code != expected_code(row["vin"], row["shift"]))
    yield "code_errors", wrong
    yield "residue_max_vref", stage.largest_residue(records)


if __name__ == "__main__":
    stage.main(report)
