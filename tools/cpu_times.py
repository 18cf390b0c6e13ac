"""CPU time of every bench run under a sign-off folder, and the CI time it projects."""

import re
import sys
from pathlib import Path

CORES = 8
PATTERN = re.compile(r"^cpu_s = ([0-9.]+)\s*$", re.M)


class LogError(Exception):
    pass


def cpu_seconds(text):
    """The CPU time that a deck printed at its end, from tools/cpu_seconds.sh."""
    found = PATTERN.findall(text)
    if len(found) != 1:
        raise LogError(f"{len(found)} cpu_s lines in the log, not one")
    return float(found[0])


def collect(folder):
    """(bench, run, seconds) for every run log below folder/spec: a deck's
    run.log, or a command bench's command.log."""
    spec = Path(folder) / "spec"
    logs = sorted([*spec.glob("*/**/run.log"), *spec.glob("*/**/command.log")])
    if not logs:
        raise LogError(f"{spec}: no run logs")
    rows = []
    for log in logs:
        parts = log.relative_to(spec).parts
        try:
            rows.append((parts[0], "/".join(parts[1:-1]), cpu_seconds(log.read_text(errors="replace"))))
        except LogError as error:
            raise LogError(f"{log}: {error}") from None
    return rows


def projection(rows, cores=CORES):
    """Total seconds, and the longest single run, which bounds the wall time from below."""
    total = sum(seconds for _, _, seconds in rows)
    longest = max(seconds for _, _, seconds in rows)
    return total, max(total / cores, longest)


def main(argv):
    if len(argv) != 2:
        print("usage: cpu_times.py SIGNOFF_FOLDER", file=sys.stderr)
        return 2
    try:
        rows = collect(argv[1])
    except LogError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("| bench | run | CPU s |")
    print("|---|---|---|")
    for bench, run, seconds in rows:
        print(f"| {bench} | {run} | {seconds:.1f} |")
    total, wall = projection(rows)
    print(f"\n{len(rows)} runs, {total:.0f} s in all, at least {wall / 60:.1f} min on {CORES} cores")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
