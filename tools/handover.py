#!/usr/bin/env python3
"""Servo handover

Runs benches/handover.sp through signoff/handover.toml on seeded parts and prints, for each
part, out - in at the end of the servo's fast mode, 3.6 ms to 4 ms after en, and their
difference, then the mean and sigma of each. Outside CI: make handover.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["fade_end_us", "fast_mv", "after_mv", "late_mv", "handover_mv"]


def read_parts(folder):
    """Return the figures of each run under folder, and a line for each run that gave none."""
    logs = sorted(folder.glob("spec/handover/*/run.log"))
    if not logs:
        raise RuntimeError(f"no runs under {folder}")
    parts, failures = [], []
    for log in logs:
        text = log.read_text()
        if "Transient op started" in text:
            failures.append(f"{log}: operating point by the transient fallback")
            continue
        figures = {}
        for name in NAMES:
            found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
            if len(found) == 1 and math.isfinite(float(found[0])):
                figures[name] = float(found[0])
        if len(figures) != len(NAMES):
            failures.append(f"{log}: {len(figures)} of {len(NAMES)} figures")
        else:
            parts.append((log.parent.name, figures))
    return parts, failures


def spread(values):
    """Return the mean and the sample standard deviation (0 for a single value)."""
    mean = sum(values) / len(values)
    if len(values) < 2:
        return mean, 0.0
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default="tt,ss_cold")
    parser.add_argument("--ranges", default="0")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()

    rows, missing = [], 0
    for corner in args.corners.split(","):
        for range_hi in args.ranges.split(","):
            out = ROOT / f"build/handover/{corner}_{range_hi}"
            command = ["signoff", "sim", "signoff/handover.toml", "handover", "--corner", corner,
                       "--at", f"range_hi={range_hi}", "--samples", str(args.samples),
                       "-j", str(args.jobs), "--out", str(out)]
            print("running " + " ".join(command), flush=True)
            subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            parts, failures = read_parts(out)
            for failure in failures:
                print(f"  no figure: {failure}", flush=True)
            missing += len(failures)
            if not parts:
                continue

            # print each part
            for name, figures in parts:
                print(f"  {name}: fade ends {figures['fade_end_us']:.0f} us, fast {figures['fast_mv']:+.2f} mV, "
                      f"late {figures['late_mv']:+.2f} mV, difference {figures['handover_mv']:+.2f} mV", flush=True)

            # summarize the corner
            row = [corner, range_hi, len(parts), len(failures)]
            for name in NAMES:
                row.extend(spread([figures[name] for _, figures in parts]))
            rows.append(row)

    print("| Corner | range_hi | Parts | Without a figure | Fade end | Fast | 50 us later | Late | Difference (sigma) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner, range_hi, valued, failed, fade, _, fast, _, after, _, late, _, handover, sigma in rows:
        print(f"| {corner} | {range_hi} | {valued} | {failed} | {fade:.0f} us | {fast:+.2f} mV | {after:+.2f} mV | "
              f"{late:+.2f} mV | {handover:+.2f} mV ({sigma:.2f} mV) |")
    if missing:
        raise RuntimeError(f"{missing} runs gave no figure, so the table leaves them out")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, subprocess.CalledProcessError) as error:
        sys.exit(f"handover: {error}")
