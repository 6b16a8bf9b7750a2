#!/usr/bin/env python3
"""Tests of the core-minutes table and of the times that CI prints"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
from harness import run_all  # noqa: E402

START = 1_700_000_000


def make_run(spec, bench, run, seconds, first="run.sp", last="run.log"):
    """Write one run folder whose last file is the given number of seconds younger than its first."""
    folder = spec / bench / run
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    (folder / first).write_text("* deck\n")
    os.utime(folder / first, (START, START))
    if last:
        (folder / last).write_text("done\n")
        os.utime(folder / last, (START + seconds, START + seconds))


def tree(spec):
    """A small sign-off run: 13 runs over four benches, one of them a command bench."""
    for index in range(10):
        make_run(spec, "offset", f"tt_range_hi_1.0_sample_{index}", 120)
    make_run(spec, "ac", "tt_range_hi_1.0", 30)
    make_run(spec, "ac", "tt_range_hi_0.0", 60)
    make_run(spec, "model", "tt_range_hi_0.0", 600, "command.log.cmd", "command.log")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n")


def minutes(spec, *options):
    done = subprocess.run([sys.executable, "tools/bench_minutes.py", "--spec", str(spec), *options],
                          cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def rows(output):
    return re.findall(r"(?m)^\| (\w+) \| (\d+) \| (\d+\.\d) \|$", output)


CHECKS = []


def check(function):
    CHECKS.append(function)
    return function


@check
def sums_each_bench_largest_first():
    with tempfile.TemporaryDirectory() as folder:
        spec = Path(folder) / "spec"
        tree(spec)
        code, output = minutes(spec)
    assert code == 0, output
    assert rows(output) == [("offset", "10", "20.0"), ("model", "1", "10.0"), ("ac", "2", "1.5"),
                            ("Total", "13", "31.5")], output


@check
def missing_log_fails():
    for first, last in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
        with tempfile.TemporaryDirectory() as folder:
            spec = Path(folder) / "spec"
            tree(spec)
            make_run(spec, "thd", "tt_range_hi_1.0", 0, first, None)
            code, output = minutes(spec)
        assert code == 1 and f"no {last}" in output and "Total" not in output, output


@check
def unknown_or_backward_run_fails():
    with tempfile.TemporaryDirectory() as folder:
        spec = Path(folder) / "spec"
        tree(spec)
        (spec / "thd/tt_range_hi_1.0").mkdir(parents=True)
        code, output = minutes(spec)
    assert code == 1 and "neither" in output, output
    with tempfile.TemporaryDirectory() as folder:
        spec = Path(folder) / "spec"
        tree(spec)
        make_run(spec, "thd", "tt_range_hi_1.0", -5)
        code, output = minutes(spec)
    assert code == 1 and "older" in output, output


@check
def no_runs_fail():
    with tempfile.TemporaryDirectory() as folder:
        spec = Path(folder) / "spec"
        spec.mkdir()
        (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
        code, output = minutes(spec)
        assert code == 1 and "no run" in output, output
        (spec / "ac").mkdir()
        code, output = minutes(spec)
        assert code == 1 and "no run" in output, output
        code, output = minutes(Path(folder) / "absent")
        assert code == 1 and "not a folder" in output, output


@check
def core_design_is_read():
    done = subprocess.run([sys.executable, "tools/bench_minutes.py", "--design", "srd_biquad"],
                          cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    assert "build/signoff/srd_biquad/spec" in output, output
    assert (done.returncode, "Total" in output) in ((0, True), (1, False)), output


def run_ci(status):
    """Run .ci/run with a make that spends about two seconds of CPU and exits with the given status."""
    with tempfile.TemporaryDirectory() as folder:
        make = Path(folder) / "make"
        make.write_text("#!/bin/sh\npython3 -c 'import time\nwhile time.process_time() < 2: pass'\n"
                        f"echo stand-in make \"$@\"\nexit {status}\n")
        make.chmod(0o755)
        environment = dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")
        done = subprocess.run(["bash", ".ci/run"], cwd=ROOT, env=environment, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


@check
def ci_prints_its_times_and_keeps_its_status():
    for status in (0, 2):
        code, output = run_ci(status)
        assert code == status, f"exit {code} for a make that gave {status}:\n{output}"
        assert "stand-in make check" in output, output
        lines = output.rstrip().splitlines()
        match = re.fullmatch(r"== CI took (\d+) s, (\d+\.\d) core-minutes of CPU \(user (\d+) s, system (\d+) s\)", lines[-1])
        assert match, f"no times on the last line:\n{output}"
        seconds = int(match[3]) + int(match[4])
        assert seconds >= 1 and abs(float(match[2]) - seconds / 60) <= 0.06, lines[-1]
        table = "| Total |" in output
        failed = "== core-minutes per bench failed, which does not change the exit status" in output
        assert table != failed, output


def main():
    return run_all(CHECKS)


if __name__ == "__main__":
    sys.exit(main())
