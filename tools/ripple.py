#!/usr/bin/env python3
"""Ripple on the supply and on the input of orisrd"""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from crossings import figures_of

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "ripple/orisrd.toml"
FIGURES = ["move_mv", "prior_move_mv", "settled", "out_ripple_mvpp", "in_ripple_mvpp", "supply_min_v", "hold_rearmed"]
LIMIT_MV = 2.0

# corners and ranges of the runs, each with both tones on vdd and on in
SETS = [("tt", 1), ("ss_cold_3v05", 1), ("tt", 0)]
TONES = [(target, frequency) for target in ("vdd", "in") for frequency in ("1meg", "2.5meg")]


def run(corner, range_hi, jobs):
    """Run the four tones of one corner and range, and return (case, figures, problem) for each."""
    command = ["signoff", "sim", CONFIG, "ripple", "--corner", corner, "--at", f"range_hi={range_hi}",
               "--at", "ripple_vdd=1,0", "--at", "ripple_f=1meg,2.5meg", "-j", str(jobs)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # keep the logs, since the next corner's run empties signoff's folder
    kept = ROOT / "build/ripple" / f"{corner}_range_hi_{range_hi}"
    if kept.exists():
        shutil.rmtree(kept)
    runs = ROOT / "build/signoff/orisrd.sim.ripple/spec/ripple"
    if runs.exists():
        shutil.copytree(runs, kept, ignore=shutil.ignore_patterns("*.raw", "cells.spice"))
    results = []
    for target, frequency in TONES:
        case = (corner, range_hi, target, frequency)
        folder = (kept /
                  f"{corner}_range_hi_{range_hi}.0_ripple_f_{frequency}_ripple_vdd_{1 if target == 'vdd' else 0}.0")
        log = folder / "run.log"
        printed, problem = figures_of(log, FIGURES)
        if problem == "no log":
            problem = f"no log ({done.stdout[-300:]}{done.stderr[-300:]})"
        if problem:
            results.append((case, None, problem))
            continue
        values = {name: float(found[-1]) for name, found in printed.items() if found and found[-1] not in ("nan", "none")}
        missing = [name for name in FIGURES if name not in values]
        if missing:
            results.append((case, None, f"{', '.join(missing)} missing, see {log.relative_to(ROOT)}"))
            continue
        results.append((case, values, ""))
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corner", action="append", choices=sorted({corner for corner, _ in SETS}), help="one corner only (repeatable)")
    parser.add_argument("--range", choices=["hi", "lo"], help="one range only")
    args = parser.parse_args()
    sets = [(corner, range_hi) for corner, range_hi in SETS if (not args.corner or corner in args.corner)
            and (not args.range or range_hi == (args.range == "hi"))]

    # run each corner and range in turn, since signoff empties the bench's run folder every time
    results = []
    for corner, range_hi in sets:
        print(f"running four tones at {corner}, {'100 kHz' if range_hi else '25 kHz'} range, {args.jobs} at a time",
              flush=True)
        for case, values, problem in run(corner, range_hi, args.jobs):
            print(f"  {case[2]} {case[3]}: {problem or 'done'}", flush=True)
            results.append((case, values, problem))

    # table the figures and judge each tone
    failed = 0
    print(f"\n{'corner':<14}{'range':<7}{'on':<5}{'tone':<8}{'move mV':>9}{'at 4/5':>9}{'out mVpp':>10}"
          f"{'in mVpp':>9}{'vdd min':>9}  verdict")
    for (corner, range_hi, target, frequency), values, problem in results:
        label = f"{corner:<14}{'100k' if range_hi else '25k':<7}{target:<5}{frequency:<8}"
        if values is None:
            failed += 1
            print(f"{label}{'':>55}  no figure: {problem}")
            continue
        verdict = []
        if values["settled"] != 1:
            verdict.append("not settled")
        if values["hold_rearmed"] != 0:
            verdict.append("hold re-armed")
        if abs(values["move_mv"]) > LIMIT_MV:
            verdict.append(f"move beyond {LIMIT_MV:g} mV")
        failed += bool(verdict)
        print(f"{label}{values['move_mv']:>9.2f}{values['prior_move_mv']:>9.2f}{values['out_ripple_mvpp']:>10.2f}"
              f"{values['in_ripple_mvpp']:>9.2f}{values['supply_min_v']:>9.3f}  {', '.join(verdict) or 'met'}")
    print(f"\n{failed} of {len(results)} tones failed or gave no figure" if failed else f"\nall {len(results)} tones met")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
