"""Per-sample figures of the residue mismatch runs, as reStructuredText tables for doc/recorded.rst."""

import re
import statistics
import sys
from pathlib import Path

FIGURES = ("error_max_mv", "end_residue_vref", "offset_mv")
SAMPLE = re.compile(r"(\w+)_sample_(\d+)")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class SampleError(Exception):
    pass


def figures(text):
    """The figures of FIGURES that one post.log printed, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in FIGURES:
            continue
        if match[1] in found:
            raise SampleError(f"{match[1]} printed twice")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise SampleError(f"{match[1]} = {match[2]} is not a number") from None
        if found[match[1]] != found[match[1]] or abs(found[match[1]]) == float("inf"):
            raise SampleError(f"{match[1]} is not finite")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SampleError(f"no {', '.join(missing)}")
    return found


def samples(folder, bench="residue"):
    """(corner, {sample: figures}) from a signoff sim output folder. Every sample run must
    have printed every figure, because a silently dropped sample would shrink the sigma."""
    runs = Path(folder) / "spec" / bench
    found = {}
    corners = set()
    for run in sorted(runs.glob("*_sample_*")):
        match = SAMPLE.fullmatch(run.name)
        if not match:
            raise SampleError(f"{run}: not a sample folder")
        corners.add(match[1])
        log = run / "post.log"
        if not log.is_file():
            raise SampleError(f"{run}: no post.log, so the run or its post script failed")
        try:
            found[int(match[2])] = figures(log.read_text(errors="replace"))
        except SampleError as error:
            raise SampleError(f"{log}: {error}") from None
    if len(found) < 2:
        raise SampleError(f"{runs}: {len(found)} samples, a sigma needs 2 or more")
    if len(corners) != 1:
        raise SampleError(f"{runs}: samples of {len(corners)} corners ({', '.join(sorted(corners))})")
    if sorted(found) != list(range(1, len(found) + 1)):
        raise SampleError(f"{runs}: samples {sorted(found)} are not 1 to {len(found)}")
    return corners.pop(), found


def summary(found):
    """Count, worst error, worst end residue, largest offset by magnitude, offset mean and sigma.
    The sigma is the sample standard deviation, as the specification's sigma rows use."""
    rows = [found[sample] for sample in sorted(found)]
    offsets = [row["offset_mv"] for row in rows]
    return {
        "count": len(rows),
        "error_max_mv": max(row["error_max_mv"] for row in rows),
        "end_residue_vref": max(row["end_residue_vref"] for row in rows),
        "offset_largest_mv": max(offsets, key=abs),
        "offset_mean_mv": statistics.fmean(offsets),
        "offset_sigma_mv": statistics.stdev(offsets),
    }


def sample_table(found):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - sample", "     - largest residue error (mV)", "     - residue at +-0.6 V (Vref)", "     - residue offset (mV)"]
    for sample in sorted(found):
        row = found[sample]
        lines += [f"   * - {sample}", f"     - {row['error_max_mv']:.3f}",
                  f"     - {row['end_residue_vref']:.4f}", f"     - {row['offset_mv']:+.2f}"]
    return "\n".join(lines)


def summary_table(named):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - run", "     - corner", "     - samples", "     - offset sigma (mV)", "     - offset mean (mV)",
             "     - largest offset (mV)", "     - largest residue at +-0.6 V (Vref)", "     - largest residue error (mV)"]
    for name, (corner, found) in named.items():
        values = summary(found)
        lines += [f"   * - {name}", f"     - {corner}", f"     - {values['count']}",
                  f"     - {values['offset_sigma_mv']:.3f}", f"     - {values['offset_mean_mv']:+.3f}",
                  f"     - {values['offset_largest_mv']:+.3f}", f"     - {values['end_residue_vref']:.4f}",
                  f"     - {values['error_max_mv']:.3f}"]
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        print("usage: mismatch_table.py FULL_RUN_FOLDER [PARTIAL_RUN_FOLDER ...]", file=sys.stderr)
        return 2
    try:
        named = {Path(folder).name: samples(folder) for folder in argv[1:]}
    except (SampleError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if len(named) != len(argv) - 1:
        print("error: two run folders share a name", file=sys.stderr)
        return 1
    print(sample_table(next(iter(named.values()))[1]))
    print()
    print(summary_table(named))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
