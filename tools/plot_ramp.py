"""Plot of a ramp run: output code and residue against the stage input."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import stage


def main(argv):
    if len(argv) != 3:
        print("usage: plot_ramp.py CONVERSIONS PNG", file=sys.stderr)
        return 2
    records = stage.conversions(argv[1])
    vin = [record.vin for record in records]

    figure, (codes, residue) = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=100)
    codes.step(vin, [record.code for record in records], where="mid", color="tab:blue")
    codes.set_ylabel("D")
    codes.set_yticks(stage.CODES)
    codes.grid(alpha=0.3)

    residue.plot(vin, [record.vres for record in records], "o-", color="tab:red", markersize=3, label="transistors")
    residue.plot(vin, [record.ideal for record in records], "--", color="gray", linewidth=1, label="2Vin - D Vref")
    for bound in (-stage.VREF, stage.VREF):
        residue.axhline(bound, color="black", linewidth=0.5)
    residue.set_xlabel("Vin, differential (V)")
    residue.set_ylabel("Vres, differential (V)")
    residue.legend(loc="upper left", fontsize=8)
    residue.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
