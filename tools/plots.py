#!/usr/bin/env python3
"""Plots of the orisrd datasheet"""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/orisrd.toml"
DOC = ROOT / "doc"
RANGES = [(1, "100 kHz range"), (0, "25 kHz range")]
CORNERS = ["tt", "ss_cold", "ff_hot"]

# file that each bench writes into its run folder, and the folder's extra settings
WAVES = {"ac": ("ac_response.txt", ""), "step": ("step_wave.txt", ""),
         "startup": ("startup_wave.txt", "_supply_ramp_0")}


class RunFailed(Exception):
    pass


def command(bench, corner, range_hi):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"range_hi={range_hi}"]


def wave_file(bench, corner, range_hi):
    name, settings = WAVES[bench]
    folder = f"build/signoff/orisrd.sim.{bench}/spec/{bench}/{corner}_range_hi_{float(range_hi)}{settings}"
    return ROOT / folder / name


def columns(path):
    """Read a wrdata file into its scale and one list a vector."""
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise RunFailed(f"{path} holds no data")
    scale = [row[0] for row in rows]
    vectors = [[row[index] for row in rows] for index in range(1, len(rows[0]), 2)]
    return scale, vectors


def simulate(bench, corner, range_hi):
    """Run one bench and return the columns of its wave file."""
    path = wave_file(bench, corner, range_hi)
    path.unlink(missing_ok=True)
    line = " ".join(command(bench, corner, range_hi))
    print(f"-- start {line}", flush=True)
    result = subprocess.run(command(bench, corner, range_hi), cwd=ROOT, capture_output=True, text=True)

    # accept exit 1 when the run printed its figures
    # signoff sim exits with 1 when any row is missed, and the ac bench always misses the other range's
    # f-3dB row, so only the run's own line tells a stopped simulation from a missed row.
    _, settings = WAVES[bench]
    head = f"{bench} {corner} range_hi={float(range_hi)}{settings.replace('_supply_ramp_', ' supply_ramp=')}:"
    own = [text for text in result.stdout.splitlines() if text.startswith(head)]
    stopped = not own or any("Error" in text or "run.log" in text for text in own)
    if result.returncode not in (0, 1) or stopped:
        sys.stdout.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise RunFailed(f"{line} exited with {result.returncode} and printed no figures for {head[:-1]}")
    if not path.exists():
        raise RunFailed(f"{line} left no {path.relative_to(ROOT)}")
    print(f"-- done  {line}", flush=True)
    return columns(path)


def bench_series(bench, cases):
    """Run the cases of one bench one after the other, because they share the bench's run folder."""
    return {case: simulate(bench, *case) for case in cases}


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6.5, color="#444444", ha="left", va="bottom")


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=90)
    plt.close(figure)
    size = path.stat().st_size
    print(f"-- wrote doc/{name} ({size // 1024} kB)", flush=True)
    if size > 100_000:
        raise RunFailed(f"doc/{name} is {size} bytes, more than 100 kB")


def plot_response(results):
    figure, axes = plt.subplots(figsize=(7, 4.2))
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    colours = {1: "tab:blue", 0: "tab:red"}
    for range_hi, label in RANGES:
        for corner in CORNERS:
            frequency, vectors = results[("ac", corner, range_hi)]
            magnitude = vectors[0]
            axes.semilogx(frequency, magnitude, styles[corner], color=colours[range_hi], label=f"{label}, {corner}")
    axes.set_xlim(100, 10e6)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("out / in (dB)")
    axes.set_title("orisrd magnitude response")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.subplots_adjust(bottom=0.2)
    caption(figure, "Made by tools/plots.py from signoff sim signoff/orisrd.toml ac --corner C --at range_hi=R,\n"
            "C = tt, ss_cold, ff_hot and R = 1, 0, core extracted")
    save(figure, "response.png")


def plot_transient(results, bench, name, title, signals, caption_text, marker=None, marker_label=None):
    figure, panels = plt.subplots(1, 2, figsize=(8, 3.6))
    for axes, (range_hi, label) in zip(panels, RANGES):
        time, vectors = results[(bench, "tt", range_hi)]
        time_us = [value * 1e6 for value in time]
        for vector, signal in zip(vectors, signals):
            axes.plot(time_us, vector, linewidth=0.9, label=signal)
        if marker:
            axes.axvline(marker * 1e6, color="#888888", linewidth=0.6, linestyle="--", label=marker_label)
        axes.set_title(label, fontsize=9)
        axes.set_xlabel("Time (us)")
        axes.set_ylabel("Voltage (V)")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    figure.suptitle(title, fontsize=10)
    figure.subplots_adjust(bottom=0.25, wspace=0.35)
    caption(figure, caption_text)
    save(figure, name)


def main():
    cases = {
        "ac": [(corner, range_hi) for range_hi, _ in RANGES for corner in CORNERS],
        "step": [("tt", range_hi) for range_hi, _ in RANGES],
        "startup": [("tt", range_hi) for range_hi, _ in RANGES],
    }
    results = {}

    # run two benches at a time, each bench's cases in turn
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {bench: pool.submit(bench_series, bench, cases[bench]) for bench in cases}
        failures = []
        for bench, future in futures.items():
            try:
                for case, data in future.result().items():
                    results[(bench, *case)] = data
            except RunFailed as error:
                failures.append(str(error))
    for failure in failures:
        print(f"FAILED: {failure}")

    # draw what the runs gave
    if all(("ac", corner, range_hi) in results for corner in CORNERS for range_hi, _ in RANGES):
        plot_response(results)
    if all(("step", "tt", range_hi) in results for range_hi, _ in RANGES):
        plot_transient(results, "step", "step.png", "orisrd step response, 50 mV step at tt", ["out", "in"],
                       "Made by tools/plots.py from signoff sim signoff/orisrd.toml step --corner tt "
                       "--at range_hi=R, R = 1, 0, core extracted")
    if all(("startup", "tt", range_hi) in results for range_hi, _ in RANGES):
        plot_transient(results, "startup", "startup.png", "orisrd start-up from en at tt", ["out", "in"],
                       "Made by tools/plots.py from signoff sim signoff/orisrd.toml startup --corner tt "
                       "--at range_hi=R, R = 1, 0, core extracted (supply_ramp = 0)",
                       marker=10e-6, marker_label="en rises")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunFailed as error:
        sys.exit(f"FAILED: {error}")
