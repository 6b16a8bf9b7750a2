#!/usr/bin/env python3
"""Tests of the datasheet generator"""

import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
from harness import run_all  # noqa: E402
CASE = ROOT / "tests/cases/datasheet_values.csv"
DOC = "# Datasheet\n\n<!-- characteristics: begin -->\nstale table\n<!-- characteristics: end -->\n\nAfter.\n"


def generate(values_text):
    """Run the generator on a values.csv text (None for no file) and return (exit code, document)."""
    with tempfile.TemporaryDirectory() as folder:
        values = Path(folder) / "values.csv"
        document = Path(folder) / "datasheet.md"
        document.write_text(DOC)
        if values_text is not None:
            values.write_text(values_text)
        done = subprocess.run([sys.executable, "tools/datasheet.py", "--values", str(values), "--doc", str(document)],
                              cwd=ROOT, capture_output=True, text=True)
        return done.returncode, document.read_text()


def line_of(document, label, range_name):
    for line in document.splitlines():
        if line.startswith(f"| {label} | {range_name} |"):
            return [part.strip() for part in line.strip("|").split("|")]
    raise AssertionError(f"no line for {label}, {range_name}")


def test_min_typ_max():
    code, document = generate(CASE.read_text())
    assert code == 0, "generator failed on the known case"
    assert line_of(document, "f-3dB", "100 kHz")[2:5] == ["78", "94", "118"], line_of(document, "f-3dB", "100 kHz")
    assert line_of(document, "f-3dB", "25 kHz")[2:5] == ["20", "24", "29"], line_of(document, "f-3dB", "25 kHz")
    assert line_of(document, "Supply rejection at 1 kHz", "100 kHz")[2:5] == ["52.3", "56.2", "56.5"]
    assert line_of(document, "Supply rejection at 1 kHz", "25 kHz")[2:5] == ["48.9", "56.9", "57"]
    assert "stale table" not in document and "After." in document


def test_rows_split_by_input_level():
    _code, document = generate(CASE.read_text())
    assert line_of(document, "Supply current, 1.3 V input", "100 kHz")[2:5] == ["38", "38", "38"]
    assert line_of(document, "Supply current, 1.2 V input", "100 kHz")[2:5] == ["35", "35", "35"]
    assert line_of(document, "Supply current, 1.5 V input", "100 kHz")[2:5] == ["45", "45", "45"]
    assert line_of(document, "Supply current, 1.5 V input", "25 kHz")[2:5] == ["not run"] * 3


def test_absent_rows_not_run():
    _code, document = generate(CASE.read_text())
    assert line_of(document, "Model f-3dB against the transistors", "100 kHz")[2:5] == ["not run"] * 3
    assert line_of(document, "Model f-3dB against the transistors", "100 kHz")[6] == "model"


def test_missing_file_fails():
    code, document = generate(None)
    assert code != 0, "a missing values.csv passed"
    assert "stale table" in document, "the document was rewritten without values"


def test_garbled_file_fails():
    for text in ("row,where,value\nf3db_hi,tt,1\n",
                 "row,where,value,unit,netlist\nf3db_hi,tt range_hi=1,ninety,Hz,schematic\n",
                 "row,where,value,unit,netlist\nf3db_hi,tt range_hi=1,nan,Hz,schematic\n",
                 "row,where,value,unit,netlist\n",
                 ""):
        code, _document = generate(text)
        assert code != 0, f"garbled values.csv passed: {text!r}"


if __name__ == "__main__":
    sys.exit(run_all([test_min_typ_max, test_rows_split_by_input_level, test_absent_rows_not_run, test_missing_file_fails, test_garbled_file_fails]))
