#!/usr/bin/env python3
"""Model against the transistors at one corner and range"""

import csv
import math
import re
import sys

from sim import CONFIG, RANGES, Missing, arguments, run_signoff, source_of, specs_of

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# figure of the model bench's log, its label, and the unit it is shown in with its scale
FIGURES = [
    ("f3db_hz", "f-3dB, model", "kHz", 1e-3, "{:.2f}"),
    ("transistor_f3db_hz", "f-3dB, transistors", "kHz", 1e-3, "{:.2f}"),
    ("f3db_error_pct", "Model against transistors", "%", 1, "{:+.3f}"),
]


def rows_of_range(specs, range_hi):
    """Names of the model bench's rows that hold in one range."""
    names = []
    for name, spec in specs.items():
        if not spec["figure"].startswith("model."):
            continue
        ranges = spec.get("at", {}).get("range_hi", [0, 1])
        ranges = ranges if isinstance(ranges, list) else [ranges]
        if range_hi in [float(value) for value in ranges]:
            names.append(name)
    return sorted(names)


def values_of(values_csv, names, where):
    """Return {row: value} for the named rows at one place of values.csv."""
    if not values_csv.is_file():
        raise Missing(f"{values_csv} was not written")
    found = {}
    with values_csv.open(newline="") as handle:
        table = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(table.fieldnames or ()):
            raise Missing(f"{values_csv} has no row, where and value columns")
        for line in table:
            if line["row"] not in names or line["where"] != where:
                continue
            try:
                value = float(line["value"])
            except ValueError:
                raise Missing(f"{line['row']} at {where} reads {line['value']!r}") from None
            if not math.isfinite(value) or line["row"] in found:
                raise Missing(f"{line['row']} at {where} reads {value} or is given twice")
            found[line["row"]] = value
    lacking = [name for name in names if name not in found]
    if lacking:
        raise Missing(f"no {', '.join(lacking)} at {where} in {values_csv}")
    return found


def figures_of(log):
    """Return the model bench's printed figures from its run log."""
    if not log.is_file():
        raise Missing(f"{log} was not written")
    text = log.read_text(errors="replace")
    found = {}
    for name, *_ in FIGURES:
        values = re.findall(rf"(?m)^{name} = ({NUMBER}|nan|inf)$", text)
        if len(values) != 1:
            raise Missing(f"{name} is missing from {log} or given twice")
        found[name] = float(values[0])
        if not math.isfinite(found[name]):
            raise Missing(f"{name} reads {values[0]} in {log}")
    return found


def verdicts_of(output, names):
    """Return signoff's own words on each named row, such as 'met on the schematic: -0.17 % (...) at tt range_hi=1.0'."""
    if not output.is_file():
        raise Missing(f"{output} was not written")
    found = {}
    for name, verdict in re.findall(r"(?m)^row (\w+), (.+)$", output.read_text(errors="replace")):
        if name in names:
            found[name] = verdict
    lacking = [name for name in names if name not in found]
    if lacking:
        raise Missing(f"signoff gave no verdict on {', '.join(lacking)} in {output}")
    return found


def read(out, range_name, corner):
    """Return the figures, the range's rows with their verdicts, and the source of one run folder."""
    range_hi = float(RANGES[range_name][0])
    where = f"{corner} range_hi={range_hi}"
    names = rows_of_range(specs_of(CONFIG), range_hi)
    if not names:
        raise Missing(f"{CONFIG} holds no row of the model bench in the {RANGES[range_name][1]} range")
    # require a value of each row, although signoff's own line gives it too
    values_of(out / "spec/values.csv", names, where)
    figures = figures_of(out / "spec/model" / re.sub(r"[^\w.+-]", "_", where) / "command.log")
    verdicts = verdicts_of(out / "signoff.txt", names)
    return figures, verdicts, source_of(out)


def table(figures, verdicts, corner, range_name, source):
    label = RANGES[range_name][1]
    lines = [f"{'Figure':<27}{'Value':>8}  {'Unit':<5} Corner   Range    Source"]
    for name, title, unit, scale, style in FIGURES:
        lines.append(f"{title:<27}{style.format(figures[name] * scale):>8}  {unit:<5} {corner:<8} {label:<8} {source}")
    lines += ["", f"{'Row of the ' + label + ' range':<27}  Verdict of signoff"]
    lines += [f"{name:<27}  {verdict}" for name, verdict in verdicts.items()]
    return "\n".join(lines)


def main():
    args, out = arguments(__doc__, "build/model_check", "read the run already in --out")

    # run the model bench
    if not args.read_only:
        command = ["signoff", "sim", CONFIG, "model", "--corner", args.corner, "--at",
                   f"range_hi={RANGES[args.range][0]}", "-j", str(args.jobs), "--out", str(out)]
        print(f"running the model bench at {args.corner} in the {RANGES[args.range][1]} range", flush=True)
        run_signoff(command, out, lambda line: line.startswith("model ") or "error" in line.lower())

    # read what the run left
    try:
        figures, verdicts, source = read(out, args.range, args.corner)
    except Missing as error:
        print(f"FAIL {error}; run in {out}")
        return 1
    print(table(figures, verdicts, args.corner, args.range, source))
    print(f"run in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
