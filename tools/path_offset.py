#!/usr/bin/env python3
"""Uncorrected path offset

Copies the project into build/path_offset, takes the DC servo out of the copy and runs
the offset bench there on seeded mismatch samples, one corner and range at a time.
Prints the mean and sigma of out - in for each. Outside CI: make path_offset.
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"(?m)^offset_mv\s*=\s*(\S+)\s*$")


def read_samples(folder):
    """Return the offsets of the sample runs under folder, and a line for each run that gave none."""
    logs = sorted(folder.glob("spec/offset/*sample_*/run.log"))
    if not logs:
        raise RuntimeError(f"no sample runs under {folder}")
    values, failures = [], []
    for log in logs:
        text = log.read_text()
        found = FIGURE.findall(text)
        if "Transient op started" in text:
            failures.append(f"{log}: operating point by the transient fallback")
        elif "Timestep too small" in text:
            failures.append(f"{log}: ngspice stopped with timestep too small")
        elif len(found) != 1:
            failures.append(f"{log}: {len(found)} values of offset_mv")
        elif not math.isfinite(float(found[0])):
            failures.append(f"{log}: offset_mv = {found[0]}")
        else:
            values.append(float(found[0]))
    return values, failures


def spread(values):
    """Return the mean and the sample standard deviation."""
    if len(values) < 2:
        raise RuntimeError("at least two samples are needed for a sigma")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def copy_without_servo(target):
    """Copy the tracked files of the project into target and take the servo out."""
    if target.exists():
        shutil.rmtree(target)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target / name)
    top = target / "netlist/orisrd.spice"
    text, count = re.subn(r"(?m)^xservo ", "* xservo ", top.read_text())
    if count != 1:
        raise RuntimeError("the servo instance was not found in netlist/orisrd.spice")
    top.write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--ranges", default="1,0")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    copy = ROOT / "build/path_offset/project"
    print(f"copying the project without the servo to {copy.relative_to(ROOT)}", flush=True)
    copy_without_servo(copy)
    rows = []
    for corner in args.corners.split(","):
        for range_hi in args.ranges.split(","):
            out = ROOT / f"build/path_offset/{corner}_{range_hi}"
            command = ["signoff", "sim", "signoff/orisrd.toml", "offset", "--corner", corner,
                       "--at", f"range_hi={range_hi}", "--at", "vin=1.3", "--samples", str(args.samples),
                       "--schematic", "-j", str(args.jobs), "--out", str(out)]
            print("running " + " ".join(command), flush=True)
            subprocess.run(command, cwd=copy, capture_output=True, text=True)
            values, failures = read_samples(out)
            for failure in failures:
                print(f"  no figure: {failure}", flush=True)
            mean, sigma = spread(values)
            rows.append((corner, range_hi, mean, sigma, min(values), max(values), len(values), len(failures)))
            print(f"  {corner} range_hi={range_hi}: mean {mean:+.1f} mV, sigma {sigma:.1f} mV over {len(values)} samples",
                  flush=True)
    print("| Corner | range_hi | Mean | Sigma | Least | Greatest | Samples valued | Samples without a figure |")
    print("|---|---|---|---|---|---|---|---|")
    for corner, range_hi, mean, sigma, least, greatest, valued, missing in rows:
        print(f"| {corner} | {range_hi} | {mean:+.1f} mV | {sigma:.1f} mV | {least:+.1f} mV | {greatest:+.1f} mV | {valued} | {missing} |")
    if any(row[-1] for row in rows):
        raise RuntimeError("some samples gave no figure, so the sigmas above leave them out")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, subprocess.CalledProcessError) as error:
        sys.exit(f"path_offset: {error}")
