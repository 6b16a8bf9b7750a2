#!/usr/bin/env python3
"""Main figures of orisrd at one corner and range"""

import argparse
import csv
import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/orisrd.toml"
RANGES = {"hi": (1, "100 kHz"), "lo": (0, "25 kHz")}

# figure of the configuration, its label, and the unit it is shown in with its scale
FIGURES = [
    ("ac.f3db_hz", "f-3dB", "kHz", 1e-3, "{:.2f}"),
    ("ac.gain_db", "DC gain", "dB", 1, "{:+.3f}"),
    ("thd.thd_dbc", "THD, 100 mVpp at 10 kHz", "dBc", 1, "{:.1f}"),
    ("supply.idd_ua", "Supply current", "uA", 1, "{:.1f}"),
]


class Missing(Exception):
    pass


def specs_of(config):
    """Map each spec row of a configuration and its includes to its whole entry."""
    specs = {}
    pending = [config]
    while pending:
        data = tomllib.loads((ROOT / pending.pop()).read_text())
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else include
        for spec in data.get("spec", []):
            specs[spec["name"]] = spec
    return specs


def rows_of(config):
    """Map each spec row of a configuration and its includes to its figure."""
    return {name: spec["figure"] for name, spec in specs_of(config).items()}


def source_of(out):
    """Name the core that a run folder simulated, from the netlist that signoff left there."""
    folder = out / "netlists"
    if not folder.is_dir():
        raise Missing(f"{folder} was not written, so the core of the runs is unknown")
    drawn = folder / "srd_biquad.spice"
    if drawn.is_file():
        title = drawn.read_text(errors="replace").split("\n", 1)[0]
        return "core extracted" if "extracted" in title.lower() else "schematic"
    if (folder / "srd_biquad.schematic.spice").is_file():
        return "schematic"
    raise Missing(f"{folder} holds no netlist of srd_biquad, so the core of the runs is unknown")


def place(where):
    """Split a values.csv place such as 'tt range_hi=1.0 vin=1.3' into its corner and parameters."""
    corner, *settings = where.split()
    params = {}
    for setting in settings:
        name, _, value = setting.partition("=")
        params[name] = float(value)
    return corner, params


def read(values_csv, figures, corner, params):
    """Return {figure: value} for the wanted figures at one corner and set of parameters."""
    if not values_csv.exists():
        raise Missing(f"{values_csv} was not written")
    found = {}
    with values_csv.open(newline="") as handle:
        table = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(table.fieldnames or ()):
            raise Missing(f"{values_csv} has no row, where and value columns")
        for line in table:
            figure = figures.get(line["row"])
            if figure not in {name for name, *_ in FIGURES}:
                continue
            if place(line["where"]) != (corner, params):
                continue
            try:
                value = float(line["value"])
            except ValueError:
                raise Missing(f"{line['row']} at {line['where']} reads {line['value']!r}") from None
            if not math.isfinite(value):
                raise Missing(f"{line['row']} at {line['where']} reads {value}")
            if figure in found and found[figure] != value:
                raise Missing(f"rows of {figure} disagree at {line['where']}")
            found[figure] = value
    missing = [name for name, *_ in FIGURES if name not in found]
    if missing:
        raise Missing(f"no {', '.join(missing)} at {corner} {params}")
    return found


def table(found, corner, range_name, source):
    lines = [f"{'Figure':<26}{'Value':>10}  {'Unit':<5} Corner   Range    Source"]
    for name, label, unit, scale, style in FIGURES:
        value = found[name]
        lines.append(f"{label:<26}{style.format(value * scale):>10}  {unit:<5} {corner:<8} {RANGES[range_name][1]:<8} {source}")
    return "\n".join(lines)


def fallbacks(out):
    """Runs whose operating point came from ngspice's transient fallback."""
    return [log for log in sorted((out / "spec").glob("*/*/run.log")) if "transient op" in log.read_text().lower()]


def arguments(description, folder, read_help):
    """Parse the options that make sim and make model_check share, and return them with the run folder."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--range", choices=RANGES, default="hi")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path)
    parser.add_argument("--read-only", action="store_true", help=read_help)
    args = parser.parse_args()
    return args, args.out or ROOT / folder / f"{args.range}-{args.corner}"


def run_signoff(command, out, shown):
    """Run signoff sim into an empty folder, keep its output there and echo the lines that shown picks."""
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "signoff.txt").write_text(done.stdout + done.stderr)
    for line in (done.stdout + done.stderr).splitlines():
        if shown(line):
            print(line, flush=True)


def main():
    args, out = arguments(__doc__, "build/sim", "read the runs already in --out")
    range_hi = RANGES[args.range][0]
    params = {"range_hi": float(range_hi), "vin": 1.3}

    # run the three benches
    if not args.read_only:
        command = ["signoff", "sim", CONFIG, "ac", "thd", "supply", "--corner", args.corner,
                   "--at", f"range_hi={range_hi}", "--at", "vin=1.3", "-j", str(args.jobs), "--out", str(out)]
        print(f"running ac, thd and supply at {args.corner} in the {RANGES[args.range][1]} range", flush=True)
        run_signoff(command, out, lambda line: "ngspice:" in line or "error" in line.lower())

    # read what the runs left
    try:
        found = read(out / "spec/values.csv", rows_of(CONFIG), args.corner, params)
        source = source_of(out)
    except Missing as error:
        print(f"FAIL {error}; runs in {out}")
        return 1
    stale = fallbacks(out)
    if stale:
        print(f"FAIL the operating point came from ngspice's transient fallback in {', '.join(map(str, stale))}")
        return 1
    print(table(found, args.corner, args.range, source))
    print(f"runs in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
