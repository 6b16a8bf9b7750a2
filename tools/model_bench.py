#!/usr/bin/env python3
"""orisrd model bench"""
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FILTER_DECK = """orisrd model bench, whole filter with the core extracted
.include {header}
.include {netlist}
.include {root}/netlist/srd_pole.spice
{top}
.include {root}/benches/nodeset.inc
.include {root}/benches/scaffold.inc
.param range_hi={range_hi} vdd={vdd}
{extra}
.save xdut.v2 vsup#branch
vtone tone 0 0

.control
setplot const
let t_max = 0.02/fc
{rest}
.endc
.end
"""

RESPONSE_CONTROL = """
* read the sections at their own ports
ac dec 200 1 10meg
let section = mag(v(xdut.v2)/v(in))
let section_phase = 180/pi*cph(v(xdut.v2)/v(in))
let whole = mag(v(out)/v(in))
let pole_part = mag(v(out)/v(xdut.v2))
meas ac section_dc find section at=1
meas ac f0_hz when section_phase=-90
meas ac section_f0 find section at=f0_hz
meas ac whole_dc find whole at=1
let whole_corner = whole_dc/sqrt(2)
meas ac f3db_hz when whole=whole_corner fall=1
meas ac pole_dc find pole_part at=1
let pole_corner = pole_dc/sqrt(2)
meas ac pole_hz when pole_part=pole_corner fall=1
let q = section_f0/section_dc
let gain = whole_dc
print f0_hz
print q
print pole_hz
print gain
print f3db_hz

* read offset and current from a transient, before the alive step
let t_stop = t_check+0.1/fc
tran $&t_max $&t_stop 0 $&t_max
let difference = v(out)-v(in)
meas tran offset_v avg difference from=0 to=$&t_step
meas tran supply avg i(vsup) from=0 to=$&t_step
let idd_a = -supply
print offset_v
print idd_a
source {root}/benches/alive.ctl
print alive
"""

# take en low after 7.5/fc, as the standby bench does
STANDBY_EXTRA = ".param t_main={7.5/fc} en_to=0 t_en={t_main}\n.csparam t_main={t_main}"

STANDBY_CONTROL = """
let t_window = t_main+110u
let t_stop = t_main+210u
tran 10n $&t_stop 0 $&t_max
meas tran supply avg i(vsup) from=$&t_window to=$&t_stop
let idd_a = -supply
print idd_a
"""


def fail(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


def top_netlist():
    # drop the top's includes, so that the extracted core from the netlist stands
    lines = []
    with open(os.path.join(ROOT, "netlist", "orisrd.spice")) as handle:
        for line in handle:
            if line.lower().startswith(".include"):
                continue
            lines.append(line.rstrip("\n"))
    return "\n".join(lines)


def run_ngspice(name, deck, folder):
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(deck)
    print(f"model bench: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(text)
    if result.returncode != 0:
        fail(f"ngspice {name} exited with {result.returncode}, see {log}")
    # match whole words, so that a node such as xvdet.mirror is not read as an error
    for pattern in (r"(?i)\berror", "imestep too small", "ransient op", r"\bfailed\b"):
        if re.search(pattern, text):
            fail(f"ngspice {name} reports '{pattern}', see {log}")
    return text


def figure(text, name):
    # take the print line, whose name stands flush against its equals sign
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)$", text, re.MULTILINE)
    if len(found) != 1:
        fail(f"{name} is missing or given twice")
    value = float(found[0])
    if not math.isfinite(value):
        fail(f"{name} is not a number")
    return value


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    range_hi = int(float(environment("SIGNOFF_RANGE_HI")))
    vdd = float(environment("SIGNOFF_VDD"))
    set_name = "hi" if range_hi else "lo"
    common = dict(header=header, netlist=netlist, root=ROOT, top=top_netlist(), range_hi=range_hi, vdd=vdd)

    # simulate the transistors, enabled and with en low
    enabled = run_ngspice("filter", FILTER_DECK.format(extra="", rest=RESPONSE_CONTROL.format(root=ROOT), **common), folder)
    if figure(enabled, "alive") != 1:
        fail("orisrd is not alive in the filter run")
    standby = run_ngspice("standby", FILTER_DECK.format(extra=STANDBY_EXTRA, rest=STANDBY_CONTROL, **common), folder)
    values = {name: figure(enabled, name) for name in ("idd_a", "offset_v", "f0_hz", "q", "pole_hz", "gain", "f3db_hz")}
    idd_off_a = figure(standby, "idd_a")

    # write the model's parameters
    parameters = os.path.join(folder, "orisrd.par")
    with open(parameters, "w") as handle:
        handle.write(f"# written by tools/model_bench.py at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}\n")
        handle.write("all vin_v 1.3\n")
        handle.write(f"all idd_off_a {idd_off_a:.6g}\n")
        for name in ("f0_hz", "q", "pole_hz", "gain", "offset_v", "idd_a"):
            handle.write(f"{set_name} {name} {values[name]:.6g}\n")

    # run the model for its f-3dB
    print("model bench: running the model in Icarus", flush=True)
    image = os.path.join(folder, "orisrd_f3db.vvp")
    sources = [os.path.join(ROOT, "model", "orisrd.sv"), os.path.join(ROOT, "model", "orisrd_f3db_tb.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", image] + sources,
                           capture_output=True, text=True)
    if build.returncode != 0:
        fail("iverilog failed:\n" + build.stdout + build.stderr)
    model = subprocess.run(["vvp", "-n", image, f"+range={set_name}", f"+orisrd_parameters={parameters}"],
                           cwd=folder, capture_output=True, text=True)
    if model.returncode != 0 or "FATAL" in model.stdout + model.stderr:
        fail("the model run failed:\n" + model.stdout + model.stderr)
    model_f3db_hz = figure(model.stdout, "model_f3db_hz")

    # compare with the transistors
    error_pct = 100 * (model_f3db_hz - values["f3db_hz"]) / values["f3db_hz"]
    print(f"f0_hz = {values['f0_hz']:.6g}")
    print(f"q = {values['q']:.6g}")
    print(f"pole_hz = {values['pole_hz']:.6g}")
    print(f"gain_db = {20 * math.log10(values['gain']):.6g}")
    print(f"offset_mv = {1000 * values['offset_v']:.6g}")
    print(f"idd_ua = {1e6 * values['idd_a']:.6g}")
    print(f"idd_off_na = {1e9 * idd_off_a:.6g}")
    print(f"transistor_f3db_hz = {values['f3db_hz']:.6g}")
    print(f"f3db_hz = {model_f3db_hz:.6g}")
    print(f"f3db_error_pct = {error_pct:.4g}")


if __name__ == "__main__":
    main()
