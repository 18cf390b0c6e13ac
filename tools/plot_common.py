"""Run folders, records and page layout shared by the datasheet plots."""

import io
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

import stage

RecordError = stage.RecordError

CORNERS = ("typ_1p20V_27C", "slow_1p08V_85C", "slow_1p08V_m40C", "fast_1p32V_m40C")
COLORS = ("tab:blue", "tab:red", "tab:purple", "tab:green", "tab:orange", "tab:brown", "tab:pink", "tab:olive")

# 6 x 4 in at 100 dpi keeps every page 600 px wide
WIDTH = 6.0
DPI = 100


def corner_key(name):
    """Sign-off corners in their table order, then anything else (samples, crossings) by name."""
    base = re.sub(r"_sample_(\d+)$", "", name)
    sample = re.search(r"_sample_(\d+)$", name)
    rank = CORNERS.index(base) if base in CORNERS else len(CORNERS)
    return rank, base, int(sample.group(1)) if sample else 0


def bench_runs(run, bench):
    """Run folder of each corner (or sample) of one bench, in table order."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise RecordError(f"{folder}: missing, the run has no {bench} bench")
    runs = sorted((path for path in folder.iterdir() if path.is_dir()), key=lambda path: corner_key(path.name))
    if not runs:
        raise RecordError(f"{folder}: no corner folders")
    return [(path.name, path) for path in runs]


def bench_cells(run, bench):
    """Cells that signoff handed to the bench, from the subcircuits in each run's cells.spice."""
    cells = set()
    for _, folder in bench_runs(run, bench):
        path = folder / "cells.spice"
        if not path.is_file():
            raise RecordError(f"{path}: missing, so the cells of the bench are unknown")
        cells.update(re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I))
    if not cells:
        raise RecordError(f"{Path(run) / 'spec' / bench}: no subcircuit in any cells.spice")
    return cells


def views(run, bench):
    """Cells of the bench that the run simulated from their layout, and cells that stayed schematic."""
    folder = Path(run) / "netlists"
    if not folder.is_dir():
        raise RecordError(f"{folder}: missing, so the view of each cell is unknown")
    extracted, schematic = [], []
    for cell in sorted(bench_cells(run, bench)):
        if (folder / f"{cell}.schematic.spice").is_file():
            schematic.append(cell)
        elif (folder / f"{cell}.spice").is_file():
            extracted.append(cell)
        else:
            raise RecordError(f"{folder}: no netlist of {cell}")
    return extracted, schematic


def source_lines(run, bench):
    extracted, schematic = views(run, bench)
    cells = []
    if extracted:
        cells.append("extracted " + " ".join(extracted))
    if schematic:
        cells.append("schematic " + " ".join(schematic))
    return f"{run}, {bench} bench\n" + "; ".join(cells)


def figure(height=4.0, rows=1, sharex=False):
    return plt.subplots(rows, 1, figsize=(WIDTH, height), dpi=DPI, sharex=sharex)


def finish(page, run, bench, path):
    """Name the run and the views on the page, and write it."""
    page.tight_layout(rect=(0, 0.06, 1, 1))
    page.text(0.01, 0.01, source_lines(run, bench), fontsize=6.5, color="dimgray", ha="left", va="bottom")
    buffer = io.BytesIO()
    page.savefig(buffer, format="png")
    plt.close(page)
    Image.open(buffer).convert("RGB").quantize(palette=palette(), dither=Image.Dither.NONE).save(path, optimize=True)


def palette():
    """The trace colors faded toward white in eight steps, and 32 grays.

    A page in this palette is about a quarter of its full-color size. An adaptive
    palette drops a color that only a small legend line uses, so it is fixed here.
    """
    entries = []
    for name in COLORS + ("tab:gray", "black"):
        red, green, blue = matplotlib.colors.to_rgb(name)
        for step in range(8):
            fade = step / 8
            entries += [round(255 * (value + (1 - value) * fade)) for value in (red, green, blue)]
    for level in range(32):
        entries += [round(255 * level / 31)] * 3
    image = Image.new("P", (1, 1))
    image.putpalette(entries + [0] * (768 - len(entries)))
    return image


def read_columns(path, columns):
    """Rows of a whitespace table under a header that names the columns, as ngspice's wrdata writes it."""
    rows = stage.read(path, columns, unmeasured=None)
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two rows")
    return rows


def figures(path):
    """The "name = value" figures that a bench or its script printed."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"{path}: {match.group(1)} = {match.group(2)} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: {match.group(1)} is not finite")
        found[match.group(1)] = value
    return found


def main(plot, argv):
    """Run one plot from RUN to PNG, and fail with a message on a missing or garbled record."""
    if len(argv) != 3:
        print(f"usage: {Path(argv[0]).name} RUN PNG", file=sys.stderr)
        return 2
    try:
        plot(Path(argv[1]), Path(argv[2]))
    except RecordError as error:
        print(f"{Path(argv[0]).name}: {error}", file=sys.stderr)
        return 1
    return 0
