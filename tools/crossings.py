#!/usr/bin/env python3
"""Shortest benches at the crossings of the specification's ranges"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/orisrd.toml"
CORNERS = ["ss_cold_bcs", "ss_cold_wcs", "ff_hot_3v0_wcs", "ff_hot_3v0_bcs", "tt_cold_3v0", "tt_cold_3v6", "tt_hot_3v0",
           "tt_hot_3v6", "ss_cold_3v6_wcs", "ss_hot_3v0_wcs", "ss_hot_3v6_wcs", "ff_cold_3v0_bcs", "ff_cold_3v6_bcs"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|none"

# bench, its input levels, its extra settings, and the figures it prints
BENCHES = [
    ("ac", ["1.2", "1.3", "1.5"], [], ["f3db_hz", "gain_db"]),
    ("thd", ["1.3"], [], ["thd_dbc"]),
    ("step", ["1.3"], [], ["overshoot_pct"]),
    ("startup", ["1.3"], ["--at", "supply_ramp=0"], ["start_us"]),
    ("loops", ["1.3"], [], ["overshoot_pct"]),
]


def figures_of(log, names):
    """Every value printed under each name in a run's log, and whether the run is usable."""
    text = log.read_text(errors="replace") if log.exists() else ""
    values = {name: [] for name in names}
    for match in re.finditer(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", text):
        if match[1] in values:
            values[match[1]].append(match[2])
    if not text:
        problem = "no log"
    elif "transient op" in text.lower():
        problem = "operating point from the transient fallback"
    elif re.search(r"(?m)^(Error|ERROR)", text) or "Simulation interrupted" in text:
        problem = "ngspice error"
    elif "not alive" in text:
        problem = "not alive"
    else:
        problem = ""
    return values, problem


def shorten(value):
    try:
        return f"{float(value):.4g}"
    except ValueError:
        return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build/crossings")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="one corner only (repeatable)")
    parser.add_argument("--bench", action="append", choices=[name for name, *_ in BENCHES], help="one bench only (repeatable)")
    args = parser.parse_args()
    corners = args.corner or CORNERS
    benches = [bench for bench in BENCHES if not args.bench or bench[0] in args.bench]

    rows = []
    failed = 0
    for corner in corners:
        for bench, levels, settings, names in benches:
            # run the bench in both ranges
            out = args.out / f"{corner}-{bench}"
            shutil.rmtree(out, ignore_errors=True)
            command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", "range_hi=0,1", "--at", "vin=" + ",".join(levels),
                       *settings, "-j", str(args.jobs), "--out", str(out.relative_to(ROOT) if out.is_relative_to(ROOT) else out)]
            print(f"running {bench} at {corner}: {' '.join(command)}", flush=True)
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            out.mkdir(parents=True, exist_ok=True)
            (out / "signoff.txt").write_text(done.stdout + done.stderr)

            # read each range's log at each input level
            for range_hi, label in ((1, "100 kHz"), (0, "25 kHz")):
                for level in levels:
                    logs = sorted((out / "spec" / bench).glob(f"{corner}_range_hi_{range_hi}.0_*vin_{level}*/run.log"))
                    values, problem = figures_of(logs[0], names) if logs else ({name: [] for name in names}, "no run")
                    for name in names:
                        shown = ", ".join(shorten(value) for value in values[name]) or "none"
                        if problem or not values[name] or "nan" in values[name]:
                            failed += 1
                        rows.append((corner, label, level, f"{bench}.{name}", shown, problem))
                        print(f"  {label:<8} {level} V {bench}.{name} = {shown} {problem}", flush=True)

    # print the record
    print()
    print("| Corner | Range | Input | Figure | Value | Note |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        print("| " + " | ".join(row) + " |")
    print(f"{failed} figures missing or unusable")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
