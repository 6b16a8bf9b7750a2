#!/usr/bin/env python3
"""Tests of make sim, make crossings and their readers"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
from harness import run_all  # noqa: E402
sys.path.insert(0, str(ROOT / "tools"))
from crossings import figures_of  # noqa: E402
HEADER = "row,where,value,unit,netlist\n"

# rows of the configuration at tt in the high range, as signoff sim leaves them
HIGH = """f3db_hi,tt range_hi=1.0 vin=1.3,93866.39,Hz,schematic
f3db_lo,tt range_hi=1.0 vin=1.3,93866.39,Hz,schematic
dc_gain,tt range_hi=1.0 vin=1.3,0.002000093,dB,schematic
thd,tt range_hi=1.0 vin=1.3,-60.73197,dBc,schematic
supply_hi,tt range_hi=1.0 vin=1.3,33.57391,uA,schematic
"""
LOW = """f3db_lo,tt range_hi=0.0 vin=1.3,23668.13,Hz,schematic
dc_gain,tt range_hi=0.0 vin=1.3,-0.5,dB,schematic
thd,tt range_hi=0.0 vin=1.3,-50.87446,dBc,schematic
supply_lo,tt range_hi=0.0 vin=1.3,24.57609,uA,schematic
"""


EXTRACTED = "* srd_biquad, extracted by Magic\n.subckt srd_biquad vdd vss in v1 v2\n"
SCHEMATIC = "* srd_biquad\n.subckt srd_biquad vdd vss in v1 v2\n"


def run_folder(folder, text, netlist=EXTRACTED, netlist_name="srd_biquad.spice"):
    """Lay out a run folder as signoff sim leaves it, with a values.csv and the core's netlist."""
    if text is not None:
        (folder / "spec").mkdir(parents=True)
        (folder / "spec/values.csv").write_text(text)
    if netlist is not None:
        (folder / "netlists").mkdir()
        if netlist_name:
            (folder / "netlists" / netlist_name).write_text(netlist)


def read(text, range_name="hi", **netlist):
    """Run the reader alone on a values.csv and return (exit code, output)."""
    with tempfile.TemporaryDirectory() as folder:
        run_folder(Path(folder), text, **netlist)
        done = subprocess.run([sys.executable, "tools/sim.py", "--read-only", "--out", folder, "--range", range_name,
                               "--corner", "tt"], cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def figure(output, label):
    """Return the value, unit, corner, range and source of one line of the table."""
    lines = [line for line in output.splitlines() if line.startswith(label + "  ")]
    assert len(lines) == 1, f"no single line for {label} in:\n{output}"
    columns = re.split(r"\s{2,}", lines[0])
    assert len(columns) == 6, f"not six columns in {lines[0]!r}"
    return (float(columns[1]), *columns[2:])


CHECKS = []


def check(function):
    CHECKS.append(function)
    return function


@check
def reads_high_range():
    code, output = read(HEADER + HIGH + LOW)
    assert code == 0, output
    assert figure(output, "f-3dB") == (93.87, "kHz", "tt", "100 kHz", "core extracted")
    assert figure(output, "DC gain")[0] == 0.002
    assert figure(output, "THD, 100 mVpp at 10 kHz")[0] == -60.7
    assert figure(output, "Supply current")[0] == 33.6


@check
def reads_low_range_in_either_order():
    for text in (HEADER + HIGH + LOW, HEADER + LOW + HIGH):
        code, output = read(text, "lo")
        assert code == 0, output
        assert figure(output, "f-3dB") == (23.67, "kHz", "tt", "25 kHz", "core extracted")
        assert figure(output, "DC gain")[0] == -0.5
        assert figure(output, "Supply current")[0] == 24.6


@check
def missing_figure_fails():
    code, output = read(HEADER + HIGH.replace("thd,", "other,"))
    assert code != 0 and "thd.thd_dbc" in output, output


@check
def other_range_alone_fails():
    code, output = read(HEADER + LOW)
    assert code != 0, output


@check
def garbled_value_fails():
    code, output = read(HEADER + HIGH.replace("33.57391", "33.5 uA"))
    assert code != 0, output
    code, output = read(HEADER + HIGH.replace("33.57391", "nan"))
    assert code != 0, output


@check
def garbled_table_fails():
    for range_name in ("hi", "lo"):
        code, output = read("figure;value\nf3db_hi;93866\n", range_name)
        assert code != 0 and "FAIL" in output, output
        code, output = read(None, range_name)
        assert code != 0 and "FAIL" in output, output


@check
def schematic_core_is_named():
    for range_name in ("hi", "lo"):
        for netlist, name in ((SCHEMATIC, "srd_biquad.spice"), (SCHEMATIC, "srd_biquad.schematic.spice")):
            code, output = read(HEADER + HIGH + LOW, range_name, netlist=netlist, netlist_name=name)
            assert code == 0, output
            assert figure(output, "Supply current")[4] == "schematic", output


@check
def missing_netlist_fails():
    for range_name in ("hi", "lo"):
        code, output = read(HEADER + HIGH + LOW, range_name, netlist=None)
        assert code != 0 and "netlists" in output, output
        code, output = read(HEADER + HIGH + LOW, range_name, netlist_name="")
        assert code != 0 and "no netlist of srd_biquad" in output, output


@check
def disagreeing_rows_fail():
    code, output = read(HEADER + HIGH.replace("f3db_lo,tt range_hi=1.0 vin=1.3,93866.39", "f3db_lo,tt range_hi=1.0 vin=1.3,46933.2"))
    assert code != 0, output


def crossing_log(text, names=("f3db_hz", "start_us")):
    with tempfile.TemporaryDirectory() as folder:
        log = Path(folder) / "run.log"
        if text is not None:
            log.write_text(text)
        return figures_of(log, list(names))


@check
def crossing_reader_reads_figures():
    values, problem = crossing_log("alive_step_ratio = 9.75e-01\nf3db_hz = -9.3866e+04\nstart_us = 7.0e+01\nf3db_hz = 4.7e+04\n")
    assert problem == "", problem
    assert values == {"f3db_hz": ["-9.3866e+04", "4.7e+04"], "start_us": ["7.0e+01"]}, values


@check
def crossing_reader_flags_bad_runs():
    assert crossing_log("start_us = nan\n")[0]["start_us"] == ["nan"]
    assert crossing_log(None)[1] == "no log"
    assert crossing_log("Transient op started\nf3db_hz = 1e5\n")[1] == "operating point from the transient fallback"
    assert crossing_log("orisrd is not alive, so no figure is printed\n")[1] == "not alive"
    assert crossing_log("Error: no such vector\nf3db_hz = 1e5\n")[1] == "ngspice error"


@check
def make_sim_high_range_at_tt():
    done = subprocess.run(["make", "--no-print-directory", "sim", "RANGE=hi", "CORNER=tt"], cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    assert done.returncode == 0, f"make sim exited with {done.returncode}:\n{output}"
    for label, unit in (("f-3dB", "kHz"), ("DC gain", "dB"), ("THD, 100 mVpp at 10 kHz", "dBc"), ("Supply current", "uA")):
        assert figure(output, label)[1:] == (unit, "tt", "100 kHz", "core extracted"), output


def main():
    return run_all(CHECKS)


if __name__ == "__main__":
    sys.exit(main())
