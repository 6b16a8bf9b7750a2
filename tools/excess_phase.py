#!/usr/bin/env python3
"""Excess phase of the integrators"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PYTHON_EXE = os.environ.get("PYTHON_EXE", "python3")
FIGURES = ("excess_v1_deg", "excess_v2_deg", "excess_v3_deg", "unity_v1_hz", "unity_v2_hz", "unity_v3_hz")
RPPD = re.compile(r"(?im)^(x\w+)\s+(\S+)\s+(\S+)\s+\S+\s+rppd\b.*$")
BENCH = '\n[[bench]]\nname = "excess_phase"\ndeck = "benches/excess_phase.sp"\n'


def run(command, folder, env=None):
    print("running " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env)
    if done.returncode:
        raise RuntimeError(f"{command[0]} failed in {folder}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def short_leads(text, where, expected=None):
    """Replace every rppd instance by a 0 V source between its two ends."""
    shorted, count = RPPD.subn(lambda match: f"v{match[1][1:]}_short {match[2]} {match[3]} 0", text)
    if count == 0 or (expected is not None and count != expected):
        raise RuntimeError(f"{count} lead segments found in {where}, expected {expected or 'some'}")
    print(f"  shorted {count} lead segments in {where}", flush=True)
    return shorted


def copy_project(target, leads):
    """Copy the tracked files into target, draw and extract the core there, short the leads."""
    if target.exists():
        shutil.rmtree(target)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target / name)

    # draw and extract the core in the copy
    run([PYTHON_EXE, "layout/srd_biquad.py"], target)
    run(["signoff", "extract", "signoff/srd_biquad.toml"], target)

    # short the leads, and simulate the extracted core from its patched netlist
    config = target / "signoff/orisrd.toml"
    text = config.read_text()
    if leads == "shorted":
        state_cap = target / "cells/state_cap.spice"
        segments = [match[1] for match in RPPD.finditer(state_cap.read_text())]
        state_cap.write_text(short_leads(state_cap.read_text(), "cells/state_cap.spice", 4))

        # drop the nodesets inside the shorted segments, since ngspice stops on a missing node
        for name in ("nodeset.inc", "nodeset_biquad.inc"):
            nodesets = target / "benches" / name
            lines = nodesets.read_text().split("\n")
            kept = [line for line in lines if not any(f".{segment}." in line for segment in segments)]
            nodesets.write_text("\n".join(kept))
        extracted = target / "build/extracted/srd_biquad.spice"
        instances = len(re.findall(r"(?m)^x\w+ .* state_cap\s*$", (target / "netlist/srd_biquad.spice").read_text()))
        extracted.write_text(short_leads(extracted.read_text(), "the extracted core", 4 * instances))
    layout = 'layout = "build/gds/srd_biquad.gds"'
    if layout not in text:
        raise RuntimeError("the core's layout key was not found in signoff/orisrd.toml")
    config.write_text(text.replace(layout, 'netlist = "build/extracted/srd_biquad.spice"') + BENCH)


def read_runs(folder):
    """Return {(corner, range_hi): {figure: value}} from the run logs, and a line for each run without them."""
    results, failures = {}, []
    logs = sorted(folder.glob("spec/excess_phase/*/run.log"))
    if not logs:
        raise RuntimeError(f"no runs under {folder}")
    for log in logs:
        match = re.fullmatch(r"(\w+?)_range_hi_([01])\.0", log.parent.name)
        if not match:
            continue
        text = log.read_text()
        values = {}
        for name in FIGURES:
            found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
            if len(found) == 1 and math.isfinite(float(found[0])):
                values[name] = float(found[0])
        if "Transient op started" in text:
            failures.append(f"{log}: operating point by the transient fallback")
        elif len(values) != len(FIGURES):
            failures.append(f"{log}: {len(values)} of {len(FIGURES)} figures")
        else:
            results[(match[1], int(match[2]))] = values
    return results, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--views", default="extracted,schematic")
    parser.add_argument("--leads", choices=("shorted", "kept"), default="shorted")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    base = ROOT / "build/excess_phase"
    copy = base / "project"
    print(f"copying the project to {copy.relative_to(ROOT)} with the leads {args.leads}", flush=True)
    copy_project(copy, args.leads)

    tables, failures = {}, []
    views = args.views.split(",")
    for view in views:
        # the schematic's inner nodes have their own names, so it needs its own nodesets
        if view == "schematic":
            env = dict(os.environ, NODESET_VIEW="schematic", JOBS=str(args.jobs))
            run(["python3", "tools/nodesets.py"], copy, env=env)
        out = base / f"{view}_{args.leads}"
        command = ["signoff", "sim", "signoff/orisrd.toml", "excess_phase", "--corner", args.corners,
                   "--at", "range_hi=1,0", "-j", str(args.jobs), "--out", str(out)]
        if view == "schematic":
            command.append("--schematic")
        run(command, copy)
        tables[view], missing = read_runs(out)
        failures += missing

    print(f"\nIntegrators at fc with the leads {args.leads}")
    print("| Core | Corner | Range | V1 | V2 | V3 | Unity V1 | Unity V2 | Unity V3 |")
    print("|---|---|---|---:|---:|---:|---:|---:|---:|")
    for view in views:
        for corner in args.corners.split(","):
            for range_hi in (1, 0):
                values = tables[view].get((corner, range_hi))
                if values is None:
                    continue
                fc = 100e3 if range_hi else 25e3
                cells = [f"{values[f'excess_v{k}_deg']:+.1f} deg" for k in (1, 2, 3)]
                cells += [f"{values[f'unity_v{k}_hz'] / fc:.3f} fc" for k in (1, 2, 3)]
                label = "100 kHz" if range_hi else "25 kHz"
                print(f"| {view} | {corner} | {label} | " + " | ".join(cells) + " |")
    for failure in failures:
        print(f"no figure: {failure}")
    if failures:
        raise RuntimeError(f"{len(failures)} runs gave no figures")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, subprocess.CalledProcessError) as error:
        sys.exit(f"excess_phase: {error}")
