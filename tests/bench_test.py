#!/usr/bin/env python3
"""Tests of the testbenches' own measurements

Each bench deck is run in plain ngspice on an ideal orisrd (tests/cases/ideal_orisrd.spice):
a third-order Butterworth built from controlled sources, whose figures are known. Its stand-in
bias closes the bias core's loop on kit devices, and alive_scale scales its reference current:
at 0, 0.5 and 2 every deck must hold back its figures.
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
from harness import run_all  # noqa: E402
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
IDEAL = ROOT / "tests/cases/ideal_orisrd.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def run(bench, params=(), alive_scale=1, ideal=IDEAL):
    """Run a bench deck on the ideal filter at tt and return {name: [values]}."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n")
    body = []
    for line in lines[1:]:
        if line.startswith(".include ../netlist/orisrd.spice"):
            body.append(f".include {ideal}")
        elif line.startswith(".include nodeset.inc"):
            continue
        elif line.startswith(".include "):
            body.append(f".include {ROOT / 'benches' / line.split()[1]}")
        else:
            body.append(line.replace("$ROOT", str(ROOT)))
    header = [lines[0]] + [f".lib {MODELS}/models/corner{part}.lib {section}" for part, section in
                           (("MOShv", "mos_tt"), ("MOSlv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"))]
    header += [f".param alive_scale={alive_scale}"]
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
    assert "transient op" not in done.stdout.lower(), f"{bench} reached its operating point only by the transient fallback"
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
def ac_stopband_at_its_low_end():
    # The ideal response falls steadily above 10 fc, so the worst gain is there, 60 dB down. The
    # output's pole at 4 MHz and the ideal's own f-3dB move it by about 0.1 dB.
    near(run("ac", [("range_hi", 1)]), "stopband_db", -60.0, 0.3)
    near(run("ac", [("range_hi", 0)]), "stopband_db", -60.0, 0.3)


@check
def ac_stopband_at_its_high_end():
    # 10 fF from in to out rises at 20 dB a decade into the 20 kOhm and 2 pF at out, so the worst
    # gain is at 10 MHz: 2 pi 10 MHz 10 fF / |50 uS + j 2 pi 10 MHz 2.01 pF| is -46.7 dB.
    with tempfile.TemporaryDirectory() as folder:
        ideal = Path(folder) / "ideal.spice"
        ideal.write_text(IDEAL.read_text().replace(".ends orisrd", "cfeed in out 10f\n.ends orisrd"))
        near(run("ac", [("range_hi", 1)], ideal=ideal), "stopband_db", -46.7, 1.0)
        near(run("ac", [("range_hi", 0)], ideal=ideal), "stopband_db", -46.7, 1.0)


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


SCAFFOLD_FIGURES = {"ac": "f3db_hz", "ratio": "bw_ratio", "thd": "thd_dbc", "noise": "noise_uvrms", "supply": "idd_ua",
                    "function": "selectivity_db", "step": "overshoot_pct", "standby": "idd_na"}


def held_back(scale, ideal=IDEAL):
    printed = []
    for bench, figure in SCAFFOLD_FIGURES.items():
        print(f"  {bench} at alive_scale={scale}", flush=True)
        values = run(bench, [("range_hi", 1)], alive_scale=scale, ideal=ideal)
        if figure in values:
            printed.append(f"{bench}.{figure}")
    assert not printed, f"printed {', '.join(printed)} with the reference current at {scale} of its value"


@check
def alive_ratio_of_closed_loop():
    # The stand-in bias closes the core's loop on the same devices as the replica, so the ratio is 1.
    values = run("ac", [("range_hi", 1)])
    near(values, "alive_iref_ratio", 1.0, 0.02)
    near(values, "f3db_hz", 100e3, 2e3)


@check
def alive_ratio_follows_current():
    # The ratio goes at least as fast as the current, in the right direction.
    low = run("ac", [("range_hi", 1)], alive_scale=0.5)["alive_iref_ratio"][0]
    high = run("ac", [("range_hi", 1)], alive_scale=2)["alive_iref_ratio"][0]
    assert 0.25 < low < 0.5, f"alive_iref_ratio = {low} at half current"
    assert 2.0 < high < 4.0, f"alive_iref_ratio = {high} at double current"


@check
def alive_filter_prints_every_figure():
    missing = []
    for bench, figure in SCAFFOLD_FIGURES.items():
        print(f"  {bench}", flush=True)
        if figure not in run(bench, [("range_hi", 1)]):
            missing.append(f"{bench}.{figure}")
    assert not missing, f"no {', '.join(missing)} from the alive ideal filter"


@check
def offset_start_time():
    # The ideal filter turns on 0.5 us after en starts to rise, with out at vsg and the states at zero.
    # With in at 1.5 V its response last leaves 15 mV of in 14.4 us (fc = 100 kHz) or 57.5 us
    # (25 kHz) later, on its undershoot of about 21 mV. At 1.3 V the undershoot sits at 15 mV.
    near(run("offset", [("range_hi", 1), ("vin", 1.5)]), "start_us", 14.9, 1.0)
    near(run("offset", [("range_hi", 0), ("vin", 1.5)]), "start_us", 58.0, 3.0)


@check
def dead_bias_prints_nothing():
    held_back(0)


@check
def half_current_prints_nothing():
    held_back(0.5)


@check
def double_current_prints_nothing():
    held_back(2)


@check
def missing_bias_node_prints_nothing():
    with tempfile.TemporaryDirectory() as folder:
        ideal = Path(folder) / "ideal.spice"
        ideal.write_text(IDEAL.read_text().replace("bnr nr vss", "bnr nr_moved vss").replace("rnr nr vss", "rnr nr_moved vss"))
        for bench, figure in SCAFFOLD_FIGURES.items():
            print(f"  {bench} with no node nr", flush=True)
            try:
                values = run(bench, [("range_hi", 1)], ideal=ideal)
            except AssertionError:
                continue
            assert figure not in values, f"{bench} printed {figure} with no bias node to read"


def main():
    return run_all(CHECKS)


if __name__ == "__main__":
    sys.exit(main())
