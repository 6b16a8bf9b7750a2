#!/usr/bin/env python3
"""Supply paths of orisrd"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/orisrd.toml"
RANGES = {"hi": 1, "lo": 0}
FREQUENCIES = [1e3, 10e3, 100e3, 1e6, 2.5e6, 4e6]
PROBES = ["out", "xdut.v1", "xdut.v2", "xdut.v3"]
# blocks whose ports carry currents or logic alone, so that holding their own supply still is a fair split
BLOCKS = {"xbias": "cgm_bias", "xservo": "dc_servo", "xhold": "state_hold", "xvdet": "vdd_detect"}

CONTROL = """.control
set wr_singlescale
set wr_vecnames
alter @vdrive[acmag] = 0
alter @vsup[acmag] = 1
{runs}
.endc
"""

WHOLE = """ac dec 10 1k 4meg
wrdata {out} {probes}
destroy all
"""

# the block's own source carries -1 V of ac, so its supply stands still while vdd moves
HELD = """alter {source}[acmag] = 1
alter {source}[acphase] = 180
ac dec 10 1k 4meg
wrdata {out} {probes}
alter {source}[acmag] = 0
destroy all
"""


def split_supply(deck):
    """Hang each listed block of the top level from its own supply node, a 0 V source from vdd."""
    lines, scope = [], None
    for line in deck.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            scope = words[1]
        elif words and words[0].lower() == ".ends":
            scope = None
        if scope == "orisrd" and words and words[0] in BLOCKS:
            node = f"vdd_{words[0]}"
            lines.append(" ".join([words[0]] + [node if w == "vdd" else w for w in words[1:]]))
            lines.append(f"vhold_{words[0]} {node} vdd dc 0 ac 0")
            continue
        lines.append(line)
    missing = [block for block in BLOCKS if f"vhold_{block}" not in "\n".join(lines)]
    if missing:
        raise SystemExit(f"the top level has no instance {', '.join(missing)}")
    return "\n".join(lines)


def read_wrdata(path):
    """Read one wrdata file of complex probes into {probe: [(frequency, value)]}."""
    rows = [line.split() for line in path.read_text().split("\n") if line.strip()]
    head, data = rows[0], [[float(x) for x in row] for row in rows[1:]]
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in head[1::2]]
    result = {}
    for row in data:
        for index, name in enumerate(names):
            result.setdefault(name, []).append((row[0], complex(row[1 + 2 * index], row[2 + 2 * index])))
    return result


def at(points, frequency):
    """Interpolate a complex response on a log frequency axis."""
    for (f0, v0), (f1, v1) in zip(points, points[1:]):
        if f0 <= frequency * 1.0001 and frequency <= f1 * 1.0001:
            weight = (math.log(frequency) - math.log(f0)) / (math.log(f1) - math.log(f0)) if f1 != f0 else 0
            return v0 + (v1 - v0) * min(max(weight, 0), 1)
    raise ValueError(f"{frequency} Hz lies outside the run")


def db(value):
    return 20 * math.log10(abs(value)) if abs(value) > 0 else -999


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--range", choices=RANGES, default="hi")
    parser.add_argument("--schematic", action="store_true", help="simulate the core's schematic")
    args = parser.parse_args()

    view = "schematic" if args.schematic else "extracted"
    folder = ROOT / "build/supply_paths" / f"{args.corner}_{args.range}_{view}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # let signoff write the psrr deck and its netlists at this corner
    print(f"writing the psrr deck at {args.corner}, {args.range} range, core {view}", flush=True)
    command = ["signoff", "sim", CONFIG, "psrr", "--corner", args.corner, "--at", f"range_hi={RANGES[args.range]}"]
    if args.schematic:
        command.append("--schematic")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    source = ROOT / "build/signoff/orisrd.sim.psrr/spec/psrr" / f"{args.corner}_range_hi_{RANGES[args.range]}.0"
    # signoff's own verdict does not matter here, and a schematic run stops on the nodesets,
    # which name the core's nodes as its extraction does
    if not (source / "run.sp").exists():
        sys.exit(f"signoff sim failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    deck = (source / "run.sp").read_text()
    if args.schematic:
        deck = re.sub(r"(\.nodeset v\(xdut\.xbq\.x[a-z0-9]+)_", r"\1.", deck)

    # hold each block's supply still in turn, after one run with the whole supply
    probes = " ".join(f"v({probe})" for probe in PROBES)
    runs = WHOLE.format(out="whole.txt", probes=probes)
    for block in BLOCKS:
        runs += HELD.format(source=f"@v.xdut.vhold_{block}", out=f"{block}.txt", probes=probes)
    deck = split_supply(deck)
    deck = re.sub(r"\.control.*?\.endc\n", lambda _: CONTROL.format(runs=runs), deck, flags=re.S)
    deck = re.sub(r"^\.save .*$", ".save " + " ".join(PROBES), deck, flags=re.M)
    (folder / "run.sp").write_text(deck.replace("$ROOT", str(ROOT)))
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    shutil.copytree(ROOT / "build/signoff/orisrd.sim.psrr/spice", folder / "spice")
    print(f"running {len(BLOCKS) + 1} ac analyses in {folder.relative_to(ROOT)}", flush=True)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder / "spice")}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if "Transient op started" in done.stdout + done.stderr:
        sys.exit("the operating point came from ngspice's transient fallback, so no figure is given")
    files = [folder / "whole.txt"] + [folder / f"{block}.txt" for block in BLOCKS]
    if not all(file.exists() for file in files):
        sys.exit(f"ngspice failed, see {folder / 'run.log'}")

    # table each probe's transfer from vdd, whole and with each block held still
    header = "".join(f"{f / 1e3:>9g}k" for f in FREQUENCIES)
    for probe in PROBES:
        print(f"\n{probe} against vdd in dB, {args.corner}, {args.range} range, core {view}")
        print(f"{'supply of':<36}{header}")
        for file in files:
            points = read_wrdata(file)[probe]
            label = "every block" if file.stem == "whole" else f"all but {BLOCKS[file.stem]}"
            print(f"{label:<36}" + "".join(f"{db(at(points, f)):>10.1f}" for f in FREQUENCIES))


if __name__ == "__main__":
    main()
