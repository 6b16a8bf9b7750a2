#!/usr/bin/env python3
"""Tests of the real-number model"""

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


@check
def verilator_lint():
    done = subprocess.run(["verilator", "--lint-only", "--timing", "-Wall", "model/orisrd.sv"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


if __name__ == "__main__":
    sys.exit(run_all(CHECKS))
