"""DNL and spectrum plots of a pipeline model run (make pipeline)."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "model"))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import pipeline


def main(argv):
    if len(argv) != 4:
        print("usage: plot_pipeline.py RUN_FOLDER DNL_PNG SPECTRUM_PNG", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        figures = pipeline.read_figures(folder / "figures.txt")
        codes, values = pipeline.read_dnl(folder / "dnl.txt")
        frequency, level = pipeline.read_spectrum(folder / "spectrum.txt")
    except pipeline.RecordError as error:
        print(f"plot_pipeline: {error}", file=sys.stderr)
        return 1
    source = Path(figures["params"]).name
    backoff = 20 * math.log10(pipeline.AMPLITUDE)

    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    axes.plot(codes, values, color="tab:blue", linewidth=0.5)
    for bound in (-0.5, 0.5):
        axes.axhline(bound, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlim(0, pipeline.CODES)
    axes.set_xlabel("output code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_title(f"pipeline model, {source}: largest |DNL| {figures['pipeline_dnl_lsb']:.2f} LSB, "
                   f"{figures['hits_per_code']:.0f} hits a code", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[2])

    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    axes.plot(frequency[1:], level[1:], color="tab:blue", linewidth=0.5)
    axes.set_xlim(0, frequency[-1])
    axes.set_ylim(max(-140, level[1:].min() - 5), 5)
    axes.set_xlabel("frequency (MHz) at 40 MS/s")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"pipeline model, {source}: {figures['sine_mhz']:.3f} MHz at {backoff:.1f} dBFS, "
                   f"SNDR {figures['pipeline_sndr_db']:.1f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
