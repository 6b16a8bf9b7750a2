#!/usr/bin/env python3
"""Characteristics table of the datasheet"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- characteristics: begin -->"
END = "<!-- characteristics: end -->"
COMMAND = "signoff run signoff/orisrd.toml"

# figure, row of values.csv in each range, unit shown, scale, and the input level of the row's runs when the
# row holds several
ROWS = [
    ("f-3dB", "f3db_hi", "f3db_lo", "kHz", 1e-3),
    ("Bandwidth ratio", "bw_ratio", None, "", 1),
    ("DC gain", "dc_gain", "dc_gain", "dB", 1),
    ("Gain at 0.1 fc", "passband_gain", "passband_gain", "dB", 1),
    ("f-3dB at 1.2 V and 1.5 V input", "f3db_hi_input_range", "f3db_lo_input_range", "kHz", 1e-3),
    ("THD, 100 mVpp at 10 kHz", "thd", None, "dBc", 1),
    ("THD at 1.2 V and 1.5 V input", "thd_input_range", None, "dBc", 1),
    ("Output noise, 1 Hz to 1 MHz", "noise", None, "uVrms", 1),
    ("Supply current, 1.3 V input", "supply_hi", "supply_lo", "uA", 1),
    ("Supply current, 1.2 V input", "supply_hi_input_range", "supply_lo_input_range", "uA", 1, "1.2"),
    ("Supply current, 1.5 V input", "supply_hi_input_range", "supply_lo_input_range", "uA", 1, "1.5"),
    ("Supply current, en low", "standby_current", "standby_current", "nA", 1),
    ("Selectivity, 0.1 fc against 10 fc", "function", "function", "dB", 1),
    ("Stopband, 10 fc to 10 MHz, 1.3 V input", "stopband", "stopband", "dB", 1),
    ("Section Q of the second-order section", "section_q", "section_q", "", 1),
    ("Step overshoot, 50 mV", "step_overshoot", "step_overshoot", "%", 1),
    ("Offset, 3 sigma of 30 samples", "offset", "offset", "mV", 1),
    ("out - in at 1.2 V and 1.5 V input", "dc_transfer", "dc_transfer", "mV", 1),
    ("Start-up from en or a 1 us supply ramp", "startup", "startup", "us", 1),
    ("Rise of out above in during start-up", "startup_out_rise", "startup_out_rise", "mV", 1),
    ("Start-up in a 10 ms supply ramp", "startup_slow_ramp", "startup_slow_ramp", "us", 1),
    ("Recovery after 1 ms of overload", "overload_recovery", "overload_recovery", "us", 1),
    ("State move at a range change", "range_change_state", "range_change_state", "mV", 1),
    ("Settling after a range change, to within 5 mV of the level before the edge", "range_change_settle", "range_change_settle", "tau", 1),
    ("Supply rejection at 1 kHz", "psrr_1k", "psrr_1k", "dB", 1),
    ("Supply rejection at 10 kHz", "psrr_10k", "psrr_10k", "dB", 1),
    ("Supply rejection at 100 kHz", "psrr_100k", "psrr_100k", "dB", 1),
    ("Supply rejection at 1 MHz", "psrr_1m", "psrr_1m", "dB", 1),
    ("Least supply rejection, 1 kHz to 4 MHz", "psrr_min", "psrr_min", "dB", 1),
    ("Model f-3dB against the transistors", "model_f3db", "model_f3db", "%", 1),
]
MODEL_ROWS = {"model_f3db"}


def read_values(path):
    """Return {(row, range_hi or None): [(corner, vin or None, value)]}, failing on a missing or garbled file."""
    if not path.is_file():
        raise ValueError(f"{path} is missing: run {COMMAND} first")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: unexpected header {header}")
        values = {}
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != 5:
                raise ValueError(f"{path}:{number}: expected 5 fields, found {len(fields)}")
            row, where, text, _unit, _netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: value {text!r} is not finite")
            words = where.split()
            if not words:
                raise ValueError(f"{path}:{number}: no corner in {where!r}")
            match = re.search(r"\brange_hi=([01])(\.0)?\b", where)
            range_hi = int(match.group(1)) if match else None
            match = re.search(r"\bvin=([0-9.]+)(?=\s|$)", where)
            vin = float(match.group(1)) if match else None
            values.setdefault((row, range_hi), []).append((words[0], vin, value))
    if not values:
        raise ValueError(f"{path} holds no rows")
    return values


def figures(values, row, range_hi, vin=None):
    """Return (least, typical, greatest) of a row in one range, at one input level if vin is given, or None when
    it was not run."""
    found = values.get((row, range_hi)) or values.get((row, None))
    if vin is not None:
        found = [entry for entry in found or [] if entry[1] == float(vin)]
    if not found:
        return None
    numbers = [value for _corner, _vin, value in found]
    typical = [value for corner, _vin, value in found if corner == "tt"]
    return min(numbers), (max(typical, key=abs) if typical else None), max(numbers)


def cell(triple, scale):
    if triple is None:
        return "not run", "not run", "not run"
    return tuple("" if number is None else f"{number * scale:.4g}" for number in triple)


def source(row):
    return "model" if row in MODEL_ROWS else "extracted core"


def table(values, run=f"`{COMMAND}`"):
    lines = [
        BEGIN,
        f"This table was generated by `tools/datasheet.py` (`make datasheet`) from `build/signoff/orisrd/spec/values.csv`"
        f" of {run}. The minimum and maximum are over the corners tt, ss_cold and ff_hot (and the 30 seeded"
        " samples of the offset rows), the typical value is at tt. Each row is at a 1.3 V input unless its label names"
        " another level. \"not run\" marks a row of which that run left no"
        " value, because a run of it stopped or its bench does not exist yet. The transistor rows come from the"
        " extracted core, with the other blocks from their SPICE netlists, although values.csv labels them"
        " \"schematic\", because every bench simulates the core as `build/signoff/orisrd/netlists/srd_biquad.spice`"
        " (extracted by Magic).",
        "",
        "| Characteristic | Range | Min | Typ | Max | Unit | Source |",
        "|---|---|---|---|---|---|---|",
    ]
    for label, high, low, unit, scale, *level in ROWS:
        for range_name, row, range_hi in (("100 kHz", high, 1), ("25 kHz", low, 0)):
            if row is None:
                continue
            least, typical, greatest = cell(figures(values, row, range_hi, *level), scale)
            if row == "bw_ratio":
                range_name = "both"
            lines.append(f"| {label} | {range_name} | {least} | {typical} | {greatest} | {unit} | {source(row)} |")
    lines.append(END)
    return "\n".join(lines)


def rewrite(document, text):
    content = document.read_text()
    if content.count(BEGIN) != 1 or content.count(END) != 1:
        raise ValueError(f"{document} must hold each marker exactly once")
    head, rest = content.split(BEGIN)
    _old, tail = rest.split(END)
    document.write_text(head + text + tail)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", type=Path, default=ROOT / "build/signoff/orisrd/spec/values.csv")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc/datasheet.md")
    parser.add_argument("--run", default=f"`{COMMAND}`", help="the run that made the values, as the table names it")
    arguments = parser.parse_args()
    try:
        text = table(read_values(arguments.values), arguments.run)
        rewrite(arguments.doc, text)
    except ValueError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: table of {arguments.doc.name} rewritten from {arguments.values}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
