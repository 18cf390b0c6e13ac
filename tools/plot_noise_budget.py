"""Input-referred noise budget of the sampled term and the amplify-phase groups at every corner of a run."""

import itertools
import math
import sys

import plot_common
from plot_common import RecordError

LIMIT_UV = 250.0

# groups under this share of a corner's total go into one "other" segment
SMALL = 0.01
OTHER = "other amplify-phase groups"


def budget(found):
    """Input-referred variance in µV² of the sampled term and of each amplify-phase group.

    The noise script prints the amplify-phase and sampled terms in µV rms and each
    group's share of the amplify-phase variance in per cent.
    """
    for name in ("input_uv", "amplify_uv", "sampled_uv"):
        if name not in found:
            raise RecordError(f"no {name} figure")
    shares = {name[len("share_"):-len("_pct")]: value for name, value in found.items()
              if name.startswith("share_") and name.endswith("_pct")}
    if not shares:
        raise RecordError("no group shares")
    if any(value < 0 for value in shares.values()):
        raise RecordError("a group share is negative")
    if abs(sum(shares.values()) - 100) > 0.5:
        raise RecordError(f"group shares add up to {sum(shares.values()):.2f} %, not 100 %")
    total = found["input_uv"] ** 2
    if abs(found["sampled_uv"] ** 2 + found["amplify_uv"] ** 2 - total) > 0.01 * total:
        raise RecordError("the sampled and amplify-phase terms do not add up to the total")

    amplify = found["amplify_uv"] ** 2
    parts = {"sampled kT/C": found["sampled_uv"] ** 2}
    other = 0.0
    for group, share in sorted(shares.items(), key=lambda item: -item[1]):
        power = amplify * share / 100
        if power < SMALL * total:
            other += power
        else:
            parts[group.replace("_", " ")] = power
    if other > 0:
        parts[OTHER] = other
    return parts


def plot(run, path):
    corners = []
    for corner, folder in plot_common.bench_runs(run, "noise"):
        found = plot_common.figures(folder / "post.log")
        try:
            parts = budget(found)
        except RecordError as error:
            raise RecordError(f"{folder / 'post.log'}: {error}") from None
        corners.append((corner, parts))

    names = []
    for _, parts in corners:
        names += [name for name in parts if name not in names]
    names.sort(key=lambda name: (name != "sampled kT/C", name == OTHER))
    colors = dict(zip(names, itertools.chain(["tab:gray"], itertools.cycle(plot_common.COLORS))))

    page, axes = plot_common.figure(height=2.5 + 0.45 * len(corners))
    for row, (corner, parts) in enumerate(corners):
        left = 0.0
        for name, power in parts.items():
            axes.barh(row, power, left=left, color=colors[name], height=0.6, edgecolor="white", linewidth=0.5)
            left += power
        axes.text(left, row, f" {math.sqrt(left):.0f} µV", va="center", fontsize=8)
    axes.axvline(LIMIT_UV ** 2, color="black", linestyle="--", linewidth=1)
    axes.text(LIMIT_UV ** 2, len(corners) - 0.45, " 250 µV rms", fontsize=8, va="bottom")

    axes.set_yticks(range(len(corners)), [corner for corner, _ in corners], fontsize=8)
    axes.invert_yaxis()
    axes.set_xlim(0, max(LIMIT_UV ** 2, max(sum(parts.values()) for _, parts in corners)) * 1.25)
    axes.set_ylim(len(corners) - 0.4, -0.9)
    axes.set_xlabel("input-referred noise power (µV²)")
    title = "Noise estimate, .noise of the amplify phase plus sampled kT/C"
    extracted, _ = plot_common.views(run, "noise")
    if extracted:
        title += "\nthe extracted cells have no device names, so each counts as one group"
    axes.set_title(title, fontsize=8)
    handles = [axes.bar(0, 0, color=colors[name])[0] for name in names]
    axes.legend(handles, names, fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.3), ncol=3, frameon=False)
    axes.grid(alpha=0.3, axis="x")
    plot_common.finish(page, run, "noise", path)


if __name__ == "__main__":
    sys.exit(plot_common.main(plot, sys.argv))
