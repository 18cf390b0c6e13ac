"""Conversion records written by the whole-stage benches, and the figures taken from them."""

import dataclasses
import math
import os
import sys
from pathlib import Path

VREF = 0.4
CODES = (-2, -1, 0, 1, 2)
COLUMNS = ("k", "vin", "vres", "d2", "d1", "d0", "vddd")

# decks reset every measured value to 1e9 before measuring it again
UNMEASURED = 1e8


class RecordError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Conversion:
    index: int
    vin: float
    vres: float
    bits: tuple
    vddd: float

    @property
    def code(self):
        """D from the three output bits, which carry D + 2."""
        value = 0
        for bit in self.bits:
            if 0.1 * self.vddd <= bit <= 0.9 * self.vddd:
                raise RecordError(f"conversion {self.index}: output bit at {bit:.3f} V is neither 0 nor 1")
            value = 2 * value + (bit > 0.5 * self.vddd)
        if value > 4:
            raise RecordError(f"conversion {self.index}: output code {value} is not D + 2 of any D")
        return value - 2

    @property
    def ideal(self):
        return 2 * self.vin - self.code * VREF

    @property
    def error(self):
        return abs(self.vres - self.ideal)


def read(path, columns=COLUMNS, unmeasured=UNMEASURED):
    """Rows of numbers under a header line that names the columns. A value at
    or beyond unmeasured is a failed measurement, unless it is None."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != tuple(columns):
        raise RecordError(f"{path}: header is not {' '.join(columns)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(columns):
            raise RecordError(f"{path}:{number}: {len(words)} fields, not {len(columns)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: not a finite number")
        if unmeasured is not None and not all(abs(value) < unmeasured for value in values):
            raise RecordError(f"{path}:{number}: a measurement failed")
        rows.append(dict(zip(columns, values)))
    if not rows:
        raise RecordError(f"{path}: no rows")
    return rows


def from_rows(rows):
    return [Conversion(int(row["k"]), row["vin"], row["vres"], (row["d2"], row["d1"], row["d0"]), row["vddd"]) for row in rows]


def conversions(path, columns=COLUMNS):
    return from_rows(read(path, columns))


def code_errors(records):
    """Conversions whose ideal residue leaves +-Vref, plus one for each code never produced."""
    outside = sum(1 for record in records if abs(record.ideal) > VREF * (1 + 1e-9))
    missing = len(set(CODES) - {record.code for record in records})
    return outside + missing


def worst_error(records):
    """The largest |Vres - (2Vin - D Vref)| and the conversion that gave it."""
    return max(((record.error, record) for record in records), key=lambda pair: pair[0])


def errors_by_code(records):
    worst = {}
    for record in records:
        worst[record.code] = max(worst.get(record.code, 0.0), record.error)
    return worst


def residue_offset(records):
    """Mean Vres - (2Vin - D Vref) at zero input, where gain errors add nothing."""
    at_zero = [record.vres - record.ideal for record in records if abs(record.vin) < 1e-9]
    if not at_zero:
        raise RecordError("no conversion at zero input")
    return sum(at_zero) / len(at_zero)


def end_residue(records, full_scale=0.6):
    """The largest |Vres| at the ends of the input range, in units of Vref."""
    ends = [abs(record.vres) for record in records if abs(abs(record.vin) - full_scale) < 1e-9]
    if not ends:
        raise RecordError(f"no conversion at +-{full_scale} V")
    return max(ends) / VREF


def largest_residue(records):
    """The largest |Vres| in units of Vref."""
    return max(abs(record.vres) for record in records) / VREF


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    return Path(folder)


def main(report):
    """Run one bench's report, and fail loudly on a missing or garbled record."""
    try:
        for name, value in report(run_folder()):
            print(f"{name} = {value:.6g}")
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
