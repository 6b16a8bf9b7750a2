#!/usr/bin/env python3
"""Core-minutes per bench of a sign-off run"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = {"orisrd": "build/signoff/orisrd/spec", "srd_biquad": "build/signoff/srd_biquad/spec"}

# first and last file of a run: a deck bench, then a command bench
KINDS = [("run.sp", "run.log"), ("command.log.cmd", "command.log")]


class Unreadable(Exception):
    pass


def run_seconds(folder):
    """Time from a run's first file to its log, which is its CPU time, since a run uses one thread."""
    for first, last in KINDS:
        if not (folder / first).is_file():
            continue
        if not (folder / last).is_file():
            raise Unreadable(f"{folder} has {first} but no {last}, so its run did not finish")
        seconds = (folder / last).stat().st_mtime - (folder / first).stat().st_mtime
        if seconds < 0:
            raise Unreadable(f"{folder / last} is older than {folder / first}")
        return seconds
    raise Unreadable(f"{folder} holds neither run.sp nor command.log.cmd, so its time is unknown")


def bench_seconds(spec):
    """Return {bench: (runs, seconds)} for every run folder spec/BENCH/RUN."""
    if not spec.is_dir():
        raise Unreadable(f"{spec} is not a folder")
    totals = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise Unreadable(f"{bench} holds no run")
        totals[bench.name] = (len(runs), sum(run_seconds(run) for run in runs))
    if not totals:
        raise Unreadable(f"{spec} holds no run")
    return totals


def table(totals):
    lines = ["| Bench | Runs | Core-minutes |", "|---|---:|---:|"]
    for bench, (runs, seconds) in sorted(totals.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {runs} | {seconds / 60:.1f} |")
    runs = sum(count for count, _ in totals.values())
    seconds = sum(time for _, time in totals.values())
    lines.append(f"| Total | {runs} | {seconds / 60:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", choices=DESIGNS, default="orisrd", help="read the last sign-off run of this design")
    parser.add_argument("--spec", type=Path, help="read this spec folder instead")
    args = parser.parse_args()
    spec = args.spec or ROOT / DESIGNS[args.design]

    # add up the runs of each bench
    print(f"core-minutes per bench in {spec}", flush=True)
    try:
        totals = bench_seconds(spec)
    except Unreadable as error:
        print(f"FAIL {error}")
        return 1
    print(table(totals))
    return 0


if __name__ == "__main__":
    sys.exit(main())
