"""Results table for the README, from a sign-off run's spec/values.csv and the locked limits."""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("typ_1p20V_27C", "slow_1p08V_85C", "slow_1p08V_m40C", "fast_1p32V_m40C")


class TableError(Exception):
    pass


def limits(path):
    rows = {}
    for row in tomllib.loads(Path(path).read_text())["spec"]:
        bound = []
        if "min" in row:
            bound.append(f"≥ {row['min']:g}")
        if "max" in row:
            bound.append(f"≤ {row['max']:g}")
        rows[row["name"]] = (" and ".join(bound), row.get("unit", ""), "max" in row)
    return rows


def values(path):
    """{row: {corner: [values]}} with mismatch samples gathered under their corner,
    and {row: {netlist}}, the views that the row's figures were simulated on."""
    found = {}
    views = {}
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values table")
        for record in reader:
            corner = record["where"].split()[0].rstrip(",")
            if corner not in CORNERS:
                raise TableError(f"{path}: unknown corner {record['where']}")
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}: {record['row']} has no number") from None
            if not record["netlist"]:
                raise TableError(f"{path}: {record['row']} names no netlist")
            found.setdefault(record["row"], {}).setdefault(corner, []).append(value)
            views.setdefault(record["row"], set()).add(record["netlist"])
    return found, views


def cells_of(limit_rows, measured, views):
    """Each row's name, limit, unit, view and worst figure at every corner."""
    for name, (bound, unit, upper) in limit_rows.items():
        cells = []
        for corner in CORNERS:
            numbers = measured.get(name, {}).get(corner)
            if not numbers:
                cells.append("")
                continue
            worst = max(numbers) if upper else min(numbers)
            cells.append(f"{worst:.4g}" + (f" (worst of {len(numbers)})" if len(numbers) > 1 else ""))
        yield [name, bound, unit, " and ".join(sorted(views.get(name, ()))), *cells]


def table(limit_rows, measured, views):
    lines = ["| row | limit | unit | view | " + " | ".join(CORNERS) + " |", "|---" * (4 + len(CORNERS)) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in cells_of(limit_rows, measured, views)]
    return "\n".join(lines)


def rst_table(limit_rows, measured, views):
    """The same table as an RST list-table, for the datasheet."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [["row", "limit", "unit", "view", *CORNERS], *cells_of(limit_rows, measured, views)]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return "\n".join(lines)


def main(argv):
    rst = "--rst" in argv
    argv = [word for word in argv if word != "--rst"]
    if len(argv) != 3:
        print("usage: results_table.py [--rst] VALUES_CSV LIMITS_TOML", file=sys.stderr)
        return 2
    try:
        print((rst_table if rst else table)(limits(argv[2]), *values(argv[1])))
    except (TableError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
