#!/usr/bin/env python3
"""Plot of the model sweep: draws the model's magnitude responses from the sweep's CSV

It reads build/model_sweep/response.csv, which `make model_sweep` (tools/model_sweep.py) writes, and
runs no simulation itself. It draws doc/model_sweep.png and fails when a case is missing from the CSV
or the picture exceeds 100 kB. Run it with python3, which has matplotlib.
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
RANGES = [("hi", "100 kHz range"), ("lo", "25 kHz range")]
STYLES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
COLOURS = {"hi": "tab:blue", "lo": "tab:red"}  # one colour a range


def read(path):
    """Return {(corner, range): ([f / fc], [gain_db])} from the sweep's response CSV."""
    if not path.is_file():
        raise ValueError(f"{path} is missing: run make model_sweep first")
    curves = {}
    with path.open(newline="") as handle:
        for row in csv.DictReader(handle):
            points = curves.setdefault((row["corner"], row["range"]), ([], []))
            points[0].append(float(row["f_over_fc"]))
            points[1].append(float(row["gain_db"]))
    lacking = [f"{corner} {name}" for corner in CORNERS for name, _ in RANGES if (corner, name) not in curves]
    if lacking:
        raise ValueError(f"{path} lacks {', '.join(lacking)}")
    return curves


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--csv", type=Path, default=ROOT / "build/model_sweep/response.csv")
    parser.add_argument("--png", type=Path, default=ROOT / "doc/model_sweep.png")
    arguments = parser.parse_args()
    try:
        curves = read(arguments.csv)
    except ValueError as error:
        print(f"model sweep plot: {error}", file=sys.stderr)
        return 1

    figure, panels = plt.subplots(1, 2, figsize=(8, 3.8), sharey=True)
    for axes, (name, label) in zip(panels, RANGES):
        for corner in CORNERS:
            ratio, gain = curves[(corner, name)]
            axes.semilogx(ratio, gain, STYLES[corner], color=COLOURS[name], linewidth=1.0, label=corner)
        axes.set_xlim(0.01, 100)
        axes.set_ylim(-130, 5)
        axes.set_title(label, fontsize=9)
        axes.set_xlabel("Frequency / nominal fc")
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=7, loc="lower left")
    panels[0].set_ylabel("out / in (dB)")
    figure.suptitle("orisrd real-number model, magnitude response", fontsize=10)
    figure.subplots_adjust(bottom=0.25, wspace=0.1)
    figure.text(0.01, 0.01,
                "Made by tools/model_sweep_plot.py from build/model_sweep/response.csv of make model_sweep:\n"
                "the model in Icarus, parameters from the model bench with the core extracted", fontsize=6.5,
                color="#444444", ha="left", va="bottom")
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.png, dpi=90)
    plt.close(figure)
    size = arguments.png.stat().st_size
    print(f"model sweep plot: wrote {arguments.png} ({size // 1024} kB)")
    if size > 100_000:
        print(f"model sweep plot: {arguments.png} is {size} bytes, more than 100 kB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
