# Wiring capacitance per net of the extracted core

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    text = text.lower()
    if text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text)


def wiring(path):
    total = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        value = farads(words[3])
        for net in set(words[1:3]):
            total[net] = total.get(net, 0.0) + value
    return total


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Sum the extracted capacitors that touch each net")
    parser.add_argument("nets", nargs="*", help="nets to print (default: every net, largest first)")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/extracted/srd_biquad.spice")
    parser.add_argument("--limit", type=float, default=None, help="exit 1 when a printed net exceeds this many fF")
    arguments = parser.parse_args()
    if not arguments.netlist.exists():
        sys.exit(f"{arguments.netlist} is missing: run make layout first")

    total = wiring(arguments.netlist)
    missing = [net for net in arguments.nets if net not in total]
    if missing:
        sys.exit(f"no capacitor on {', '.join(missing)}")
    nets = arguments.nets or sorted(total, key=total.get, reverse=True)
    over = []
    for net in nets:
        femto = total[net] * 1e15
        print(f"{net:24s} {femto:8.1f} fF")
        if arguments.limit is not None and femto > arguments.limit:
            over.append(net)
    if over:
        sys.exit(f"over {arguments.limit:g} fF: {', '.join(over)}")
