#!/usr/bin/env python3
"""Tests of the real-number model"""

import csv
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
from harness import run_all  # noqa: E402

CHECKS = []


def check(function):
    CHECKS.append(function)
    return function


def run_testbench(parameters):
    """Build the testbench in Icarus, run it on a parameter file and return (exit code, output)."""
    with tempfile.TemporaryDirectory() as folder:
        binary = Path(folder) / "orisrd_tb.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-I", "model", "-o", str(binary), "model/orisrd.sv",
                                "model/orisrd_tb.sv"],
                               cwd=ROOT, capture_output=True, text=True)
        assert build.returncode == 0, build.stdout + build.stderr
        done = subprocess.run(["vvp", "-n", str(binary), f"+orisrd_parameters={parameters}"],
                              cwd=ROOT, capture_output=True, text=True, timeout=600)
    return done.returncode, done.stdout + done.stderr


@check
def known_answers_pass():
    code, output = run_testbench("tests/cases/butterworth.par")
    print(output, end="")
    assert code == 0 and "PASS orisrd_tb" in output, output


@check
def garbled_file_fails():
    code, output = run_testbench("tests/cases/garbled.par")
    assert code != 0 and "not 'set name value'" in output, output


@check
def missing_file_fails():
    code, output = run_testbench("tests/cases/no_such_file.par")
    assert code != 0 and "cannot open" in output, output


def figures_of(text):
    """Every 'name = value' line of a testbench's output."""
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", text)}


@check
def sweep_known_answers():
    """The sweep testbench on the ideal Butterworth set, one point a decade, against the textbook figures."""
    with tempfile.TemporaryDirectory() as folder:
        binary = Path(folder) / "orisrd_sweep_tb.vvp"
        build = subprocess.run(["iverilog", "-g2012", "-I", "model", "-o", str(binary), "model/orisrd.sv",
                                "model/orisrd_sweep_tb.sv"], cwd=ROOT, capture_output=True, text=True)
        assert build.returncode == 0, build.stdout + build.stderr
        done = subprocess.run(["vvp", "-n", str(binary), "+range=hi", "+points=1",
                               "+orisrd_parameters=tests/cases/butterworth.par"],
                              cwd=ROOT, capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    figures = figures_of(output)
    points = re.findall(r"(?m)^point ", output)
    assert len(points) == 5, output
    # |H|^2 = 1 / (1 + (f / fc)^6): -3.01 dB at fc, -60 dB at 10 fc, -120 dB at 100 fc
    expected = {"f3db_hz": (100e3, 500), "gain_0p1fc_db": (0, 0.01), "gain_10fc_db": (-60, 0.1),
                "gain_100fc_db": (-120, 1.0), "overshoot_pct": (8.15, 0.05), "settling_us": (15.0, 0.2)}
    for name, (target, tolerance) in expected.items():
        assert name in figures, f"{name} missing:\n{output}"
        assert abs(figures[name] - target) <= tolerance, f"{name} = {figures[name]}, expected {target} +- {tolerance}"


def fake_sim(out, parameters, extracted=True):
    """Lay out what the model bench leaves at tt in the high range, with a given parameter file."""
    sim = out / "sim" / "tt"
    run = sim / "spec" / "model" / "tt_range_hi_1.0"
    run.mkdir(parents=True)
    (run / "orisrd.par").write_text((ROOT / parameters).read_text())
    (run / "command.log").write_text("transistor_f3db_hz = 100000\n")
    (sim / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nmodel_f3db,tt range_hi=1.0,0,%,schematic\n")
    (sim / "netlists").mkdir()
    source = "extracted by Magic" if extracted else "schematic"
    (sim / "netlists" / "srd_biquad.spice").write_text(f"* srd_biquad, {source}\n")


def run_sweep(out):
    done = subprocess.run([sys.executable, "tools/model_sweep.py", "--no-sim", "--corner", "tt", "--range", "hi",
                           "--points", "1", "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    return done.returncode, done.stdout + done.stderr


@check
def sweep_driver_prints_misses():
    """make model_sweep's driver writes its CSVs and prints a missed f-3dB plainly, with exit 0."""
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder)
        fake_sim(out, "tests/cases/slow.par")
        code, output = run_sweep(out)
        assert code == 0, output
        assert "MISS tt hi: f3db_khz" in output and "1 of 1 cases valued" in output, output
        with (out / "model_sweep.csv").open(newline="") as handle:
            rows = list(csv.DictReader(handle))
        assert len(rows) == 1 and rows[0]["corner"] == "tt" and rows[0]["range"] == "hi", rows
        assert 55 < float(rows[0]["f3db_khz"]) < 65 and "f3db_khz" in rows[0]["misses"], rows
        with (out / "response.csv").open(newline="") as handle:
            assert len(list(csv.DictReader(handle))) == 5


@check
def sweep_driver_fails_on_missing_parameters():
    """A missing parameter file or a core that is not extracted ends the driver with exit 1, never skipped."""
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder)
        fake_sim(out, "tests/cases/butterworth.par")
        (out / "sim" / "tt" / "spec" / "model" / "tt_range_hi_1.0" / "orisrd.par").unlink()
        code, output = run_sweep(out)
        assert code == 1 and "MISSING tt range_hi=1: no parameter file" in output, output
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder)
        fake_sim(out, "tests/cases/butterworth.par", extracted=False)
        code, output = run_sweep(out)
        assert code == 1 and "not the extracted one" in output, output


@check
def verilator_lint():
    done = subprocess.run(["verilator", "--lint-only", "--timing", "-Wall", "model/orisrd.sv"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


if __name__ == "__main__":
    sys.exit(run_all(CHECKS))
