#!/usr/bin/env python3
"""Nodesets for the testbenches

Newton's method rarely finds the operating point of the whole filter from zero,
so every bench seeds it with .nodeset lines. This script powers the filter up
with a transient run at each corner and range, and at two more input levels at
the typical corner, then fits each node as a quadratic in vdd (one point per
corner) for each range, plus a slope in vin. The corners of crossings/orisrd.toml
pair process, temperature and supply otherwise, so each is powered up too and
takes its own values where its parameter corner_id is set. It writes
benches/nodeset.inc, and benches/nodeset_biquad.inc for the section bench, which
holds only the section and its bias. Run it again (make nodesets) after a change
to the netlist.
"""

import concurrent.futures
import os
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
# process, passives, temperature and supply of the sign-off corners, and of each crossing with its corner_id;
# the decks take one corner for the resistors and the capacitors
CORNERS = {"ss_cold": ("ss", "wcs", -40, 3.0), "tt": ("tt", "typ", 27, 3.3), "ff_hot": ("ff", "bcs", 125, 3.6)}


def read_crossings():
    crossings = {}
    for corner in tomllib.loads((ROOT / "crossings/orisrd.toml").read_text())["corner"]:
        passives = corner.get("res", "typ")
        if corner.get("cap", passives) != passives:
            raise ValueError(f"crossing {corner['name']} pairs res {passives} with cap {corner['cap']}, which the decks cannot")
        crossings[corner["name"]] = (corner["process"], passives, corner["temp"], corner["vdd"], corner["params"]["corner_id"])
    return crossings


CROSSINGS = read_crossings()
SETTLE, KEEP = "1500u", "1495u"
STEPS = ["0.5u", "0.2u", "0.1u"]
# nodes that the section bench shares with orisrd: the section, its bias and the nets between them
SECTION_BLOCKS = ("xdut.xbq.", "xdut.xctl.", "xdut.xbias.", "xdut.xi0.", "xdut.xls.")
SECTION_NETS = {f"xdut.{net}" for net in ("bgood", "en_b", "range_b", "ib_i0", "ib_ls", "i0u", "i0v1", "i0v2",
                                          "vn1", "vn2", "vp1", "vp2", "vlim", "v1", "v2", "n3")}
EXTRACTED = ROOT / "build/extracted/srd_biquad.spice"
# take the simulator options of the sign-off runs, so the seeds come from the same solver settings
OPTIONS = tomllib.loads((ROOT / "signoff/orisrd.toml").read_text())["spice"]["options"]

DECK = """* power-up for nodesets
.lib {models}/models/cornerMOShv.lib mos_{process}
.lib {models}/models/cornerMOSlv.lib mos_{process}
.lib {models}/models/cornerRES.lib res_{passives}
.lib {models}/models/cornerCAP.lib cap_{passives}
.temp {temp}
{cells}
.include {root}/netlist/orisrd.spice
vsup vdd 0 pwl 0 0 1u {vdd}
vrange range 0 pwl 0 0 1u {range_level}
ven en 0 pwl 0 0 1u {vdd}
vdrive drive 0 {vin}
rdrive drive in 10k
* a large capacitance at in, which does not move the state that the power-up ends in, kept these
* runs clear of the Newton failures of the design notes (Cause of the timestep failures)
cdriver in 0 50p
xdut vdd 0 in out range en orisrd
xload out 0 cap_cmim w=36.5u l=36.5u
* a tight truncation tolerance, without which the power-up at ss_cold stopped with NaN
.options {options} trtol=1
.control
set wr_singlescale
set wr_vecnames
save all
tran 0.1u {settle} {keep} {step} uic
wrdata {out} all
.endc
.end
"""


def power_up(folder, corner, range_hi, vin):
    """Power the filter up once and return {node: final voltage}."""
    process, passives, temp, vdd = (CORNERS.get(corner) or CROSSINGS[corner])[:4]
    tag = f"{corner}_{range_hi}_{vin}"
    out = folder / f"{tag}.txt"
    cells = "\n".join(f".include {path}" for path in sorted((ROOT / "cells").glob("*.spice")))
    # Retry a run that stops with shorter time steps. Newton's method fails now and then in the power-up
    # at ss_cold, and the kit's compiled models then return NaN (design notes, Cause of the timestep failures).
    for step in STEPS:
        (folder / f"{tag}.sp").write_text(DECK.format(
            models=MODELS, process=process, passives=passives, temp=temp, cells=cells, root=ROOT, step=step,
            vdd=vdd, range_level=vdd * range_hi, vin=vin, settle=SETTLE, keep=KEEP, out=out, options=OPTIONS))
        done = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=folder, capture_output=True, text=True)
        if not done.returncode and out.exists():
            break
        print(f"  {tag} stopped with a largest step of {step}", flush=True)
    else:
        raise RuntimeError(f"ngspice failed at {tag}:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    lines = [line.split() for line in out.read_text().split("\n") if line.strip()]
    print(f"  {tag} done, out = {dict(zip(lines[0], lines[-1]))['out']} V", flush=True)
    return {name: float(value) for name, value in zip(lines[0], lines[-1])}


def quadratic(points):
    """Coefficients (a, b, c) of a + b*x + c*x^2 through three (x, y) points."""
    (x0, y0), (x1, y1), (x2, y2) = points
    c = ((y2 - y0) / (x2 - x0) - (y1 - y0) / (x1 - x0)) / (x2 - x1)
    b = (y1 - y0) / (x1 - x0) - c * (x0 + x1)
    return y0 - b * x0 - c * x0 * x0, b, c


def polynomial(coefficients):
    a, b, c = coefficients
    return f"{a:.4f}{b:+.4f}*vdd{c:+.4f}*vdd*vdd"


def extracted_nets():
    """Every net name of the extracted core, or None when the schematic's names are kept."""
    if os.environ.get("NODESET_VIEW") == "schematic":
        return None
    if not EXTRACTED.exists():
        raise RuntimeError(f"{EXTRACTED.relative_to(ROOT)} is missing: run signoff extract signoff/srd_biquad.toml first")
    nets = set()
    for line in EXTRACTED.read_text().split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            nets.update(words[2:])
        elif words and words[0][0].lower() in "xc":
            nets.update(word for word in words[1:] if "=" not in word)
    return nets


def main():
    nets = extracted_nets()
    jobs = [(corner, range_hi, 1.3) for corner in [*CORNERS, *CROSSINGS] for range_hi in (1, 0)]
    jobs += [("tt", range_hi, vin) for range_hi in (1, 0) for vin in (1.2, 1.5)]
    init = "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in sorted((MODELS / "osdi").glob("*.osdi")))
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text(init)
        print(f"powering up {len(jobs)} times", flush=True)
        with concurrent.futures.ThreadPoolExecutor(int(os.environ.get("JOBS", os.cpu_count() or 2))) as pool:
            runs = dict(zip(jobs, pool.map(lambda job: power_up(folder, *job), jobs)))
    nodes = [node for node in runs[jobs[0]] if node.startswith("xdut.") and "#" not in node
             and all(node in run for run in runs.values())]
    # Leave out the core's nodes that the extraction does not name: nodes inside the kit's device
    # subcircuits and the joints of the lead resistors. ngspice stops on a .nodeset of a missing node.
    if nets is not None:
        dropped = [node for node in nodes if node.startswith("xdut.xbq.") and drawn(node).removeprefix("xdut.xbq.") not in nets]
        nodes = [node for node in nodes if node not in dropped]
        print(f"left out {len(dropped)} core nodes that the extracted netlist does not have", flush=True)
    write(runs, nodes, "nodeset.inc")
    write(runs, [node for node in nodes if node.startswith(SECTION_BLOCKS) or node in SECTION_NETS], "nodeset_biquad.inc")


def drawn(node):
    """Name a node of the drawn core as the extracted netlist does (xbq.xsu.c becomes xbq.xsu_c).

    The sign-off simulates the core extracted, and ngspice stops on a .nodeset expression whose
    node does not exist. NODESET_VIEW=schematic keeps the schematic's names for --schematic runs.
    """
    if os.environ.get("NODESET_VIEW") == "schematic" or not node.startswith("xdut.xbq."):
        return node
    return "xdut.xbq." + node.removeprefix("xdut.xbq.").replace(".", "_")


def write(runs, nodes, name):
    lines = ["* Nodesets for the operating point, written by tools/nodesets.py; do not edit by hand"]
    lines.append(".param corner_id=0")
    for node in nodes:
        slopes = {range_hi: (runs[("tt", range_hi, 1.5)][node] - runs[("tt", range_hi, 1.2)][node]) / 0.3 for range_hi in (1, 0)}
        terms = []
        for range_hi in (1, 0):
            fit = quadratic([(CORNERS[corner][3], runs[(corner, range_hi, 1.3)][node]) for corner in CORNERS])
            terms.append(f"{polynomial(fit)}{slopes[range_hi]:+.4f}*(vin-1.3)")
        expression = f"range_hi ? {terms[0]} : {terms[1]}"
        # each crossing at its own operating point
        for corner, (*_, index) in sorted(CROSSINGS.items(), key=lambda item: -item[1][4]):
            high, low = (f"{runs[(corner, range_hi, 1.3)][node]:.4f}{slopes[range_hi]:+.4f}*(vin-1.3)" for range_hi in (1, 0))
            expression = f"corner_id == {index} ? (range_hi ? {high} : {low}) : ({expression})"
        lines.append(f".nodeset v({drawn(node)})={{{expression}}}")
    target = ROOT / "benches" / name
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {len(nodes)} nodesets to {target.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        sys.exit(str(error))
