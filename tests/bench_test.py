#!/usr/bin/env python3
"""Tests of the testbenches' own measurements

Each bench deck is run in plain ngspice on an ideal orisrd (tests/cases/ideal_orisrd.spice):
a third-order Butterworth built from controlled sources, whose figures are known. A second
copy with a dead bias must make every deck hold back its figures.
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
IDEAL = ROOT / "tests/cases/ideal_orisrd.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def run(bench, params=(), alive_scale=1):
    """Run a bench deck on the ideal filter at tt and return {name: [values]}."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n")
    body = []
    for line in lines[1:]:
        if line.startswith(".include ../netlist/orisrd.spice"):
            body.append(f".include {IDEAL}")
        elif line.startswith(".include nodeset.inc"):
            continue
        else:
            body.append(line)
    header = [lines[0]] + [f".lib {MODELS}/models/corner{part}.lib {section}" for part, section in
                           (("MOShv", "mos_tt"), ("MOSlv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"))]
    header += [".param beta_unit=3.09e-6", f".param alive_scale={alive_scale}"]
    tail = [".param vdd=3.3"] + [f".param {name}={value}" for name, value in params]
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in sorted((MODELS / "osdi").glob("*.osdi"))))
        deck = Path(folder) / "deck.sp"
        end = body.index(".end") if ".end" in body else len(body)
        deck.write_text("\n".join(header + body[:end] + tail + [".end"]) + "\n")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    values = {}
    for match in re.finditer(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", done.stdout):
        values.setdefault(match[1].lower(), []).append(float(match[2]))
    assert done.returncode == 0, f"ngspice failed on {bench} with exit code {done.returncode}"
    return values


CHECKS = []


def check(function):
    CHECKS.append(function)
    return function


def near(values, name, expected, tolerance):
    got = values.get(name)
    assert got, f"{name} was not printed (printed: {sorted(values)})"
    assert all(abs(value - expected) <= tolerance for value in got), f"{name} = {got}, expected {expected} +- {tolerance}"


@check
def ac_corner_high():
    near(run("ac", [("range_hi", 1)]), "f3db_hz", 100e3, 2e3)


@check
def ac_corner_low():
    near(run("ac", [("range_hi", 0)]), "f3db_hz", 25e3, 0.5e3)


@check
def ratio_of_ideal_ranges():
    near(run("ratio"), "bw_ratio", 4.0, 0.08)


@check
def function_selectivity():
    # A third-order Butterworth passes 0.1 fc at 0 dB and rejects 10 fc by 60 dB.
    near(run("function", [("range_hi", 1)]), "selectivity_db", 60.0, 1.5)


@check
def step_overshoot():
    # The ideal third-order Butterworth overshoots by 8.15 % on a step either way.
    values = run("step", [("range_hi", 1)])
    near(values, "overshoot_pct", 8.15, 1.5)


@check
def offset_sign():
    # The ideal filter's last integrator holds out 4 mV above in, so the offset is +4 mV, not -4 mV.
    near(run("offset", [("range_hi", 1)]), "offset_mv", 4.0, 0.3)


@check
def offset_start_time():
    # The ideal filter turns on 0.5 us after en starts to rise, with out at vsg and the states at zero.
    # With in at 1.5 V its response last leaves 15 mV of in 14.4 us (fc = 100 kHz) or 57.5 us
    # (25 kHz) later, on its undershoot of about 21 mV. At 1.3 V the undershoot sits at 15 mV.
    near(run("offset", [("range_hi", 1), ("vin", 1.5)]), "start_us", 14.9, 1.0)
    near(run("offset", [("range_hi", 0), ("vin", 1.5)]), "start_us", 58.0, 3.0)


@check
def dead_bias_prints_nothing():
    for bench in ("ac", "supply", "function"):
        values = run(bench, [("range_hi", 1)], alive_scale=0)
        figures = {"ac": "f3db_hz", "supply": "idd_ua", "function": "selectivity_db"}[bench]
        assert figures not in values, f"{bench} printed {figures} with a dead bias"


def main():
    passed = failed = 0
    for function in CHECKS:
        print(f"running {function.__name__}", flush=True)
        try:
            function()
        except AssertionError as error:
            failed += 1
            print(f"FAIL {function.__name__}: {error}", flush=True)
        else:
            passed += 1
            print(f"ok   {function.__name__}", flush=True)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
