#!/usr/bin/env python3
"""Tests of the make model_check reader"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
from harness import run_all  # noqa: E402

EXTRACTED = "* srd_biquad, extracted by Magic\n.subckt srd_biquad vdd vss in v1 v2\n"

# what signoff sim leaves for the model bench at tt in each range
RUNS = {
    "hi": {
        "where": "tt range_hi=1.0",
        "values": """row,where,value,unit,netlist
model_f3db,tt range_hi=1.0,-0.1686,%,schematic
model_f3db_lo_window,tt range_hi=1.0,95274.9,Hz,schematic
section_q,tt range_hi=1.0,0.988911,,schematic
""",
        "log": """model bench: running filter
model bench: running standby
model bench: running the model in Icarus
f0_hz = 96755.5
q = 0.988911
transistor_f3db_hz = 95435.8
f3db_hz = 95274.9
f3db_error_pct = -0.1686
""",
        "signoff": """model tt range_hi=1.0: f0_hz=96756, transistor_f3db_hz=95436, f3db_hz=95275, f3db_error_pct=-0.1686
row model_f3db, met on the schematic: -0.1686 % (at least -5, at most 5) at tt range_hi=1.0
row model_f3db_lo_window, missed on the schematic: 95274.9 Hz (at least 18750, at most 31250) at tt range_hi=1.0
row section_q, met on the schematic: 0.988911 (at least 0.95, at most 1.05) at tt range_hi=1.0
Not a sign-off. Schematic of ctl, cgm_bias, i0_mirror, ls_bias, ls_mirror_n and 7 more; runs in build/model_check/hi-tt/spec
""",
    },
    "lo": {
        "where": "tt range_hi=0.0",
        "values": """row,where,value,unit,netlist
model_f3db,tt range_hi=0.0,-0.004662,%,schematic
model_f3db_lo_window,tt range_hi=0.0,24450.5,Hz,schematic
section_q,tt range_hi=0.0,0.992314,,schematic
""",
        "log": """transistor_f3db_hz = 24451.6
f3db_hz = 24450.5
f3db_error_pct = -0.004662
""",
        "signoff": """row model_f3db, met on the schematic: -0.004662 % (at least -5, at most 5) at tt range_hi=0.0
row model_f3db_lo_window, met on the schematic: 24450.5 Hz (at least 18750, at most 31250) at tt range_hi=0.0
row section_q, met on the schematic: 0.992314 (at least 0.95, at most 1.05) at tt range_hi=0.0
""",
    },
}


def run_folder(folder, run, values=None, log=None, signoff=None, netlist=EXTRACTED):
    """Lay out a run folder of the model bench, with any of its files replaced or left out (None)."""
    parts = {"values": values, "log": log, "signoff": signoff}
    parts = {name: run[name] if text is None else text for name, text in parts.items()}
    paths = {"values": folder / "spec/values.csv",
             "log": folder / "spec/model" / run["where"].replace(" ", "_").replace("=", "_") / "command.log",
             "signoff": folder / "signoff.txt"}
    for name, text in parts.items():
        if text is not False:
            paths[name].parent.mkdir(parents=True, exist_ok=True)
            paths[name].write_text(text)
    if netlist is not False:
        (folder / "netlists").mkdir()
        (folder / "netlists/srd_biquad.spice").write_text(netlist)


def read(range_name, run=None, **parts):
    """Run the reader on a run folder of one range and return (exit code, output)."""
    with tempfile.TemporaryDirectory() as folder:
        run_folder(Path(folder), RUNS[run or range_name], **parts)
        done = subprocess.run([sys.executable, "tools/model_check.py", "--read-only", "--out", folder,
                               "--range", range_name, "--corner", "tt"], cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def figure(output, label):
    """Return the value, unit, corner, range and source of one line of the table."""
    lines = [line for line in output.splitlines() if line.startswith(label + "  ")]
    assert len(lines) == 1, f"no single line for {label} in:\n{output}"
    columns = re.split(r"\s{2,}", lines[0])
    assert len(columns) == 6, f"not six columns in {lines[0]!r}"
    return (float(columns[1]), *columns[2:])


def verdicts(output):
    """Rows listed under the table, each with its verdict."""
    return dict(re.findall(r"(?m)^((?:model|section)_\w+)\s{2,}(.+)$", output))


CHECKS = []


def check(function):
    CHECKS.append(function)
    return function


@check
def high_range_shows_its_own_row():
    code, output = read("hi")
    assert code == 0, output
    assert figure(output, "f-3dB, model") == (95.27, "kHz", "tt", "100 kHz", "core extracted")
    assert figure(output, "f-3dB, transistors") == (95.44, "kHz", "tt", "100 kHz", "core extracted")
    assert figure(output, "Model against transistors")[:2] == (-0.169, "%")
    rows = verdicts(output)
    assert list(rows) == ["model_f3db", "section_q"], output
    assert rows["model_f3db"].startswith("met on the schematic: -0.1686 %"), output


@check
def low_range_shows_both_rows():
    code, output = read("lo")
    assert code == 0, output
    assert figure(output, "f-3dB, model") == (24.45, "kHz", "tt", "25 kHz", "core extracted")
    rows = verdicts(output)
    assert sorted(rows) == ["model_f3db", "model_f3db_lo_window", "section_q"], output
    assert rows["model_f3db_lo_window"].startswith("met on the schematic: 24450.5 Hz"), output


@check
def missed_row_is_printed_not_judged():
    missed = RUNS["lo"]["signoff"].replace("row model_f3db_lo_window, met", "row model_f3db_lo_window, missed")
    code, output = read("lo", signoff=missed)
    assert code == 0, output
    assert verdicts(output)["model_f3db_lo_window"].startswith("missed on the schematic"), output


@check
def other_range_run_fails():
    for range_name, other in (("hi", "lo"), ("lo", "hi")):
        code, output = read(range_name, run=other)
        assert code != 0 and "FAIL" in output, output


@check
def garbled_or_missing_values_fail():
    for range_name in ("hi", "lo"):
        for text in ("figure;value\nmodel_f3db;-0.17\n", False,
                     RUNS[range_name]["values"].replace("model_f3db,", "other,"),
                     RUNS[range_name]["values"].replace("-0.", "nan "),
                     RUNS[range_name]["values"].replace("-0.", "- 0.")):
            code, output = read(range_name, values=text)
            assert code != 0 and "FAIL" in output, f"{range_name} {text!r}:\n{output}"


@check
def missing_figure_fails():
    for range_name in ("hi", "lo"):
        log = RUNS[range_name]["log"]
        for text in (False, log.replace("transistor_f3db_hz", "other"), re.sub(r"(?m)^f3db_hz = .*$", "f3db_hz = nan", log),
                     log + "f3db_error_pct = 1.0\n"):
            code, output = read(range_name, log=text)
            assert code != 0 and "FAIL" in output, f"{range_name} {text!r}:\n{output}"


@check
def missing_verdict_fails():
    for range_name in ("hi", "lo"):
        for text in (False, RUNS[range_name]["signoff"].replace("row model_f3db,", "model_f3db,")):
            code, output = read(range_name, signoff=text)
            assert code != 0 and "signoff.txt" in output, output


@check
def missing_netlist_fails():
    for range_name in ("hi", "lo"):
        code, output = read(range_name, netlist=False)
        assert code != 0 and "netlists" in output, output


@check
def schematic_core_is_named():
    code, output = read("lo", netlist="* srd_biquad\n.subckt srd_biquad vdd vss in v1 v2\n")
    assert code == 0, output
    assert figure(output, "f-3dB, model")[4] == "schematic", output


def main():
    return run_all(CHECKS)


if __name__ == "__main__":
    sys.exit(main())
