"""Figures of the common-mode settling bench."""

import stage

COLUMNS = ("time", "cm", "target", "phase")
BAND = 0.03


def settle_time(samples):
    """Time of the first sample after which every sample lies within the band."""
    inside = [abs(cm - target) <= BAND for _, cm, target in samples]
    if not inside[-1]:
        raise stage.RecordError("the output common mode is outside the band at the end of the record")
    first = len(inside)
    while first > 0 and inside[first - 1]:
        first -= 1
    return samples[first][0]


def report(folder):
    rows = stage.read(folder / "common_mode.txt", COLUMNS)
    yield "settle_ns", settle_time([(row["time"], row["cm"], row["target"]) for row in rows]) * 1e9
    phase2 = [row for row in rows if row["phase"] == 2]
    for number, row in enumerate(phase2, start=1):
        yield f"cm_error_phase2_{number:02d}_mv", (row["cm"] - row["target"]) * 1e3


if __name__ == "__main__":
    stage.main(report)
