#!/usr/bin/env python3
"""Trip points of the supply level detector

Runs vdd_detect with the real bias core, I0 mirror and control cells in a 10 ms supply ramp,
with en tied to vdd, up to the corner's supply and back down to 2.0 V, and prints the supply
at which ok rises after bgood and falls again, and the detector's current at the top. With --samples N it runs
N seeded parts on the kit's mismatch models and prints their mean and sigma instead.
"""

import argparse
import concurrent.futures
import os
import re
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
sys.path.insert(0, str(ROOT / "tools"))
from nodesets import CORNERS as SIGNOFF_CORNERS, CROSSINGS  # noqa: E402
# process, passives, temperature, supply: the sign-off corners, then every corner of the crossings
# configuration (design notes, Crossings), as tools/nodesets.py reads them
CORNERS = {**SIGNOFF_CORNERS, **{name: corner[:4] for name, corner in CROSSINGS.items()}}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

DECK = """* vdd_detect in a slow supply ramp
.lib {models}/models/cornerMOShv.lib mos_{process}{mismatch}
.lib {models}/models/cornerMOSlv.lib mos_{process}
.lib {models}/models/cornerRES.lib res_{passives}{mismatch}
.lib {models}/models/cornerCAP.lib cap_{passives}
.temp {temp}
.include {root}/cells/ctl.spice
.include {root}/cells/cgm_bias.spice
.include {root}/cells/i0_mirror.spice
.include {root}/cells/vdd_detect.spice

* ramp up over 10 ms, hold, ramp down to 2.0 V, with en on vdd and range following it
vsup vdd 0 pwl 0 0 10m {vdd} 12m {vdd} 22m 2.0
vrange range 0 pwl 0 0 10m {range_top} 12m {range_top} 22m {range_bottom}
xctl vdd 0 range vdd range_b en_b ctl
xbias vdd 0 vdd en_b ib_i0 ib_ls bgood cgm_bias
vls ib_ls 0 0
xi0 vdd 0 ib_i0 vdd en_b range range_b vdd vdd vdd vdd vdd isrv2 i0_mirror
xsrv2 isrv2 isrv2 vdd vdd sg13_hv_pmos w=10u l=10u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
vdetect vdd vdetect 0
xdut vdetect 0 ib_i0 ok vdd_detect
cok ok 0 5f
.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16 itl1=1000 rshunt=1e12{seed}

.control
tran 2u 22m 0 5u
meas tran t_bgood when v(bgood)=1.0 rise=last from=0 to=10m
meas tran ok_at_bgood find v(ok) at=$&t_bgood
meas tran t_rise when v(ok)=1.0 rise=1 from=$&t_bgood to=12m
meas tran v_rise find v(vdd) at=$&t_rise
meas tran rises_after_bgood when v(ok)=1.0 rise=2 from=$&t_bgood to=12m
meas tran t_fall when v(ok)=1.0 fall=1 from=12m to=22m
meas tran v_fall find v(vdd) at=$&t_fall
meas tran ok_top find v(ok) at=11m
meas tran idd find i(vdetect) at=11m
let idd_na = idd*1e9
print idd_na
.endc
.end
"""


def ramp(corner, range_hi, seed=None):
    """Run the detector at one corner and range and return {measure: value}."""
    process, passives, temp, vdd = CORNERS[corner]
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in sorted((MODELS / "osdi").glob("*.osdi"))))
        (Path(folder) / "deck.sp").write_text(DECK.format(
            models=MODELS, process=process, passives=passives, temp=temp, root=ROOT, vdd=vdd,
            range_top=vdd * range_hi, range_bottom=2.0 * range_hi,
            mismatch="" if seed is None else "_mismatch", seed="" if seed is None else f"\n.options seed={seed}"))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode:
        raise RuntimeError(f"ngspice failed at {corner}, range_hi={range_hi}, exit code {done.returncode}:\n{done.stdout[-1500:]}")
    return {match[1]: float(match[2]) for match in re.finditer(rf"(?m)^(\w+)\s*=\s*({NUMBER})", done.stdout)}


def volts(values, name):
    return f"{values[name]:.3f} V" if name in values else "none"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=list(CORNERS), help="one corner only (repeatable)")
    parser.add_argument("--samples", type=int, default=0, help="seeded mismatch samples at each corner and range")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", 2)))
    args = parser.parse_args()
    corners = args.corner or list(CORNERS)
    jobs = [(corner, range_hi) for corner in corners for range_hi in (1, 0)]
    print(f"running {len(jobs) * max(args.samples, 1)} ramps", flush=True)

    # nominal parts
    if not args.samples:
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            runs = dict(zip(jobs, pool.map(lambda job: ramp(*job), jobs)))
        print("| Corner | Range | ok rises | ok falls | Current at the top |")
        print("|---|---|---|---|---|")
        for (corner, range_hi), values in runs.items():
            current = f"{values['idd_na']:.0f} nA" if "idd_na" in values else "none"
            print(f"| {corner} | {'100 kHz' if range_hi else '25 kHz'} | {volts(values, 'v_rise')} | {volts(values, 'v_fall')} | {current} |")
        return 0 if all("v_rise" in values for values in runs.values()) else 1

    # seeded parts
    missing = 0
    for corner, range_hi in jobs:
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            runs = list(pool.map(lambda seed: ramp(corner, range_hi, seed), range(1, args.samples + 1)))
        rises = [values["v_rise"] for values in runs if "v_rise" in values]
        missing += len(runs) - len(rises)
        if len(rises) < 2:
            print(f"{corner} range_hi={range_hi}: {len(rises)} of {len(runs)} parts tripped")
            continue
        print(f"{corner} range_hi={range_hi}: ok rises at {statistics.mean(rises):.3f} V mean, sigma {statistics.stdev(rises) * 1e3:.1f} mV, "
              f"{min(rises):.3f} V to {max(rises):.3f} V, {len(rises)} of {len(runs)} parts tripped", flush=True)
    return 1 if missing else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as error:
        sys.exit(str(error))
