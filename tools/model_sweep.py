#!/usr/bin/env python3
"""Magnitude and step response of the real-number model at each corner and range

For each corner and range, the model bench of signoff/orisrd.toml (tools/model_bench.py, core extracted)
writes the model's parameter file; the model then runs in Icarus with model/orisrd_sweep_tb.sv, which
sweeps its magnitude response from 0.01 fc to 100 fc and steps its input by 50 mV. The figures go to
build/model_sweep/model_sweep.csv, the response points to build/model_sweep/response.csv, and a table
with every miss of the specification's limits is printed. The exit code is 1 when a simulation, a
parameter file or a figure is missing; a figure that misses its limit is printed as a miss and does not
change the exit code, because the sweep records the model and gates nothing.
"""

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/orisrd.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
# range name, range_hi, nominal fc
RANGES = [("hi", 1, 100e3), ("lo", 0, 25e3)]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# figures that the sweep testbench prints
FIGURES = ["f3db_hz", "gain_0p01fc_db", "gain_0p1fc_db", "gain_10fc_db", "gain_100fc_db", "step_rise_v",
           "overshoot_pct", "settling_us"]
# parameters of the file, copied into the CSV
PARAMETERS = ["f0_hz", "q", "pole_hz", "gain", "offset_v"]

# the specification's limits: figure, range or None for both, least, greatest, name
LIMITS = [
    ("f3db_khz", "hi", 75.0, 125.0, "the specification's f-3dB, 100 kHz range (f3db_hi)"),
    ("f3db_khz", "lo", 18.75, 31.25, "the specification's f-3dB, 25 kHz range (f3db_lo)"),
    ("selectivity_db", None, 40.0, None, "the specification's selectivity, 0.1 fc against 10 fc (function)"),
    ("overshoot_pct", None, None, 15.0, "the specification's step overshoot (step_overshoot)"),
    ("gain_0p1fc_db", None, -0.3, 0.3, "the project's gain at 0.1 fc (passband_gain), not the specification's"),
]

COLUMNS = ["corner", "range", "fc_khz", "f3db_khz", "transistor_f3db_khz", "gain_0p1fc_db", "attenuation_10fc_db",
           "attenuation_100fc_db", "selectivity_db", "overshoot_pct", "settling_us"] + PARAMETERS + ["parameter_file"]


PRINT = threading.Lock()


def say(line):
    """Print one line whole, although runs in threads print too."""
    with PRINT:
        print(line, flush=True)


class Missing(Exception):
    """A simulation, a parameter file or a figure that is not there."""


def sim_folder(out, corner):
    return out / "sim" / corner


def run_folder(out, corner, range_hi):
    return sim_folder(out, corner) / "spec" / "model" / f"{corner}_range_hi_{float(range_hi)}"


def simulate(out, corner, ranges, jobs):
    """Run the model bench at one corner in the chosen ranges, and return its printed lines."""
    folder = sim_folder(out, corner)
    shutil.rmtree(folder, ignore_errors=True)
    at = ",".join(str(range_hi) for _name, range_hi, _fc in ranges)
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--at", f"range_hi={at}", "-j", str(jobs),
               "--out", str(folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder)]
    say(f"-- start {' '.join(command)}")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.txt").write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        if line.startswith("model "):
            say(f"   {line}")
    # signoff sim exits with 1 when a row is missed, and it holds the high range's model f-3dB to the
    # low range's window (model_f3db_lo_window) too, so the exit code cannot tell a stopped run; the
    # parameter file and the run's row in values.csv do, and parameter_file() checks both.
    say(f"-- done  {corner} (signoff sim exit {done.returncode}, which a missed row gives too, so each run is"
        f" judged by its own files; log {folder / 'signoff.txt'})")
    return done.returncode


def parameter_file(out, corner, range_hi):
    """Return the parameter file of one run, after checking that the run completed on the extracted core."""
    folder = sim_folder(out, corner)
    path = run_folder(out, corner, range_hi) / "orisrd.par"
    if not path.is_file():
        raise Missing(f"{corner} range_hi={range_hi}: no parameter file {path}; see {folder / 'signoff.txt'}")
    values = folder / "spec" / "values.csv"
    where = f"{corner} range_hi={float(range_hi)}"
    rows = []
    if values.is_file():
        with values.open(newline="") as handle:
            rows = [row for row in csv.DictReader(handle)
                    if row.get("row") == "model_f3db" and row.get("where") == where]
    if len(rows) != 1:
        raise Missing(f"{corner} range_hi={range_hi}: the model bench left no model_f3db row in {values}, so its run"
                      f" did not complete; see {run_folder(out, corner, range_hi) / 'command.log'}")
    netlist = folder / "netlists" / "srd_biquad.spice"
    if not netlist.is_file() or "extracted" not in netlist.read_text().split("\n", 1)[0]:
        raise Missing(f"{corner} range_hi={range_hi}: the core of the run is not the extracted one ({netlist})")
    log = run_folder(out, corner, range_hi) / "command.log"
    found = re.findall(rf"(?m)^transistor_f3db_hz = ({NUMBER})$", log.read_text() if log.is_file() else "")
    if len(found) != 1:
        raise Missing(f"{corner} range_hi={range_hi}: no transistor_f3db_hz in {log}")
    return path, float(found[0])


def read_parameters(path, set_name):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == set_name and words[1] in PARAMETERS:
            found[words[1]] = float(words[2])
    lacking = [name for name in PARAMETERS if name not in found]
    if lacking:
        raise Missing(f"{path} lacks the {set_name} set's {', '.join(lacking)}")
    return found


def build(out):
    image = out / "orisrd_sweep.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(image),
               str(ROOT / "model" / "orisrd.sv"), str(ROOT / "model" / "orisrd_sweep_tb.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise Missing("iverilog failed:\n" + done.stdout + done.stderr)
    return image


def sweep(out, image, corner, range_name, parameters, points):
    """Run the sweep testbench on one parameter file, and return its figures and response points."""
    folder = out / f"{corner}_{range_name}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(parameters, folder / "orisrd.par")
    command = ["vvp", "-n", str(image), f"+range={range_name}", f"+points={points}",
               f"+orisrd_parameters={folder / 'orisrd.par'}"]
    say(f"-- start {corner} {range_name}: {' '.join(command)}")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "sweep.log").write_text(text)
    say(f"-- done  {corner} {range_name}")
    if done.returncode != 0 or re.search(r"(?i)fatal|error", text):
        raise Missing(f"{corner} {range_name}: the sweep testbench failed, see {folder / 'sweep.log'}")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = ({NUMBER})$", text)
        if len(found) != 1 or not math.isfinite(float(found[0])):
            raise Missing(f"{corner} {range_name}: {name} is missing or given twice in {folder / 'sweep.log'}")
        figures[name] = float(found[0])
    response = [(float(f), float(g)) for f, g in re.findall(rf"(?m)^point ({NUMBER}) ({NUMBER})$", text)]
    if len(response) != 4 * points + 1:
        raise Missing(f"{corner} {range_name}: {len(response)} response points, expected {4 * points + 1}")
    return figures, response


def row_of(corner, range_name, fc, figures, parameters, path):
    row = {
        "corner": corner,
        "range": range_name,
        "fc_khz": fc / 1e3,
        "f3db_khz": figures["f3db_hz"] / 1e3,
        "gain_0p1fc_db": figures["gain_0p1fc_db"],
        "attenuation_10fc_db": -figures["gain_10fc_db"],
        "attenuation_100fc_db": -figures["gain_100fc_db"],
        "selectivity_db": figures["gain_0p1fc_db"] - figures["gain_10fc_db"],
        "overshoot_pct": figures["overshoot_pct"],
        "settling_us": figures["settling_us"],
        "parameter_file": str(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path),
    }
    row.update(parameters)
    return row


def misses(row):
    found = []
    for figure, range_name, least, greatest, name in LIMITS:
        if range_name is not None and range_name != row["range"]:
            continue
        value = row[figure]
        if (least is not None and value < least) or (greatest is not None and value > greatest):
            if least is not None and greatest is not None:
                bounds = f"{least:g} to {greatest:g}"
            else:
                bounds = f"at least {least:g}" if least is not None else f"at most {greatest:g}"
            found.append(f"MISS {row['corner']} {row['range']}: {figure} = {value:.4g} against {bounds}, {name}")
    return found


def table(rows):
    head = ["Corner", "Range", "f-3dB kHz", "Transistors' f-3dB kHz", "Gain 0.1 fc dB", "Atten. 10 fc dB",
            "Atten. 100 fc dB", "Selectivity dB", "Overshoot %", "Settling 1 % us"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in rows:
        cells = [row["corner"], "100 kHz" if row["range"] == "hi" else "25 kHz", f"{row['f3db_khz']:.2f}",
                 f"{row['transistor_f3db_khz']:.2f}", f"{row['gain_0p1fc_db']:.3f}", f"{row['attenuation_10fc_db']:.1f}",
                 f"{row['attenuation_100fc_db']:.1f}", f"{row['selectivity_db']:.1f}",
                 f"{row['overshoot_pct']:.2f}", f"{row['settling_us']:.1f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--jobs", type=int, default=2, help="Icarus runs at once; corners run at once take 2 each")
    parser.add_argument("--out", type=Path, default=ROOT / "build/model_sweep")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="one corner only (repeatable)")
    parser.add_argument("--range", action="append", choices=[name for name, *_ in RANGES],
                        help="one range only (repeatable)")
    parser.add_argument("--points", type=int, default=10, help="points a decade (default 10)")
    parser.add_argument("--no-sim", action="store_true",
                        help="take the parameter files of the last run in OUT/sim, without running the model bench")
    args = parser.parse_args()
    out = args.out.resolve()
    corners = [corner for corner in CORNERS if not args.corner or corner in args.corner]
    ranges = [entry for entry in RANGES if not args.range or entry[0] in args.range]
    if args.points < 1:
        parser.error("--points must be at least 1")
    out.mkdir(parents=True, exist_ok=True)

    # the model bench at each corner, both ranges at once
    if not args.no_sim:
        with ThreadPoolExecutor(max_workers=max(1, min(len(corners), args.jobs // 2))) as pool:
            list(pool.map(lambda corner: simulate(out, corner, ranges, 2), corners))

    # take every parameter file, then sweep the model on each
    problems = []
    cases = []
    for corner in corners:
        for range_name, range_hi, fc in ranges:
            try:
                path, transistor_f3db_hz = parameter_file(out, corner, range_hi)
                parameters = read_parameters(path, range_name)
                parameters["transistor_f3db_khz"] = transistor_f3db_hz / 1e3
                cases.append((corner, range_name, fc, path, parameters))
            except Missing as error:
                problems.append(str(error))
    results = {}
    if cases:
        try:
            image = build(out)
        except Missing as error:
            problems.append(str(error))
            cases = []

        def one(case):
            corner, range_name, fc, path, parameters = case
            try:
                figures, response = sweep(out, image, corner, range_name, path, args.points)
            except Missing as error:
                return case, None, None, str(error)
            return case, figures, response, None

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            for case, figures, response, problem in pool.map(one, cases):
                if problem:
                    problems.append(problem)
                else:
                    results[case[:2]] = (case, figures, response)

    # write the CSVs in a fixed order
    rows = []
    with (out / "response.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "range", "f_hz", "f_over_fc", "gain_db"])
        for corner in corners:
            for range_name, _range_hi, fc in ranges:
                if (corner, range_name) not in results:
                    continue
                (_, _, _, path, parameters), figures, response = results[(corner, range_name)]
                rows.append(row_of(corner, range_name, fc, figures, parameters, path))
                for frequency, gain_db in response:
                    writer.writerow([corner, range_name, f"{frequency:.6g}", f"{frequency / fc:.6g}", f"{gain_db:.6g}"])
    with (out / "model_sweep.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS + ["misses"])
        writer.writeheader()
        for row in rows:
            written = {key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()}
            written["misses"] = "; ".join(misses(row))
            writer.writerow(written)

    # print the table, the misses and what is missing
    print()
    print("Model sweep: the real-number model with its parameters from the model bench (core extracted)")
    print(table(rows))
    print(f"\nfigures in {out / 'model_sweep.csv'}, response points in {out / 'response.csv'}")
    missed = [line for row in rows for line in misses(row)]
    print("\n".join(missed) if missed else "no miss: every figure is within its limit")
    expected = len(corners) * len(ranges)
    if problems or len(rows) != expected:
        for problem in problems:
            print(f"MISSING {problem}")
        print(f"model sweep: {len(rows)} of {expected} cases valued, exit 1")
        return 1
    print(f"model sweep: {len(rows)} of {expected} cases valued")
    return 0


if __name__ == "__main__":
    sys.exit(main())
