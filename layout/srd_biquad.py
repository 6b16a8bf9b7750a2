# Layout of srd_biquad

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

TOP = "srd_biquad"
CELL_FILES = ["sq_input", "ls_mirror_p", "sqrt_cell", "ls_mirror_n", "state_cap"]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal3.label": (30, 25), "Metal3.pin": (30, 2), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}

# Track pitch of every channel and spine, set by a rotated one-cut via_stack (0.29 um) beside a
# 0.2 um wire at 0.21 um spacing.
PITCH = 0.46
WIRE = 0.2
STUB = 0.16
WELL_GAP = 3.0       # different-net wells: NW.b1 and the ntap's nBuLay (NBL.c, NBL.d)
ROW_GAP = 3.2        # device outline to the next row's outline
TAP_EVERY = 12.0     # well and substrate ties at least this often, inside LU.b's 20 um
CAP_GAP = 1.0        # Metal5 plate to plate (Mn.f)
RES_PITCH = 2.0      # segment pitch of the lead resistors, the PCell's own segment spacing


# Netlist

def read_subckts(path):
    subckts = {}
    current = None
    for raw in Path(path).read_text().split("\n"):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = {"ports": words[2:], "instances": []}
            subckts[words[1]] = current
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            current["instances"].append((words[0], nodes[:-1], nodes[-1], params))
    return subckts


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", text.strip().lower())
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def flatten(root):
    """Every kit device of srd_biquad as {name: (model, nets, w, l)}, named as in the schematic (xs1.xmc2)."""
    subckts = {}
    for name in CELL_FILES:
        subckts.update(read_subckts(root / "cells" / f"{name}.spice"))
    subckts.update(read_subckts(root / "netlist" / f"{TOP}.spice"))
    devices = {}

    def walk(cell, prefix, netmap):
        for name, nodes, model, params in subckts[cell]["instances"]:
            nets = [netmap.get(node, prefix + node) for node in nodes]
            if model in subckts:
                walk(model, f"{prefix}{name}.", dict(zip(subckts[model]["ports"], nets)))
            elif model in ("sg13_hv_pmos", "sg13_hv_nmos", "cap_cmim"):
                if int(params.get("ng", "1")) != 1:
                    raise SystemExit(f"{prefix}{name}: only single-finger devices are drawn")
                devices[prefix + name] = (model, nets, microns(params["w"]), microns(params["l"]))
            elif model == "rppd":
                if int(params.get("b", "0")) != 0:
                    raise SystemExit(f"{prefix}{name}: only straight resistors are drawn")
                devices[prefix + name] = (model, nets, microns(params["w"]), microns(params["l"]))
            else:
                raise SystemExit(f"{prefix}{name}: {model} is no kit device that this script draws")

    top = subckts[TOP]
    walk(TOP, "", {port: port for port in top["ports"]})
    return devices, top["ports"]


# Placement of the devices, bottom row first

CELLS = ["xsu", "xs1", "xs2"]
MIRRORS_P = ["xpu", "xp1", "xp2"]
CONVERTERS = ["xcu", "xc1", "xc2"]
SINKS = ["xn1", "xn2"]
STATES = ["xk1", "xk2"]


def centroid(instances, units):
    """Units of several instances in mirrored runs (ABCCBA...), so that every instance shares one centroid."""
    order = []
    for index, unit in enumerate(units):
        run = instances if index % 2 == 0 else instances[::-1]
        order += [f"{instance}.{unit}" for instance in run]
    return order


def each(instances, unit):
    return [f"{instance}.{unit}" for instance in instances]


def dummy(name):
    return ("dummy", name)


def floorplan():
    """Rows of devices (bottom first). A dummy takes the size of the device that it names."""
    converters = [dummy("xcu.xmc"), *each(CONVERTERS, "xmc"), dummy("xc2.xmc"), *each(CONVERTERS, "xms")]
    # Devices on the mirrors' gate nodes stand first in their rows, next to the spine
    mirror_p_n = [*each(MIRRORS_P, "xm7"), *each(MIRRORS_P, "xcl"),
                  dummy("xpu.xm6a"), *centroid(MIRRORS_P, ["xm6a", "xm6b"]), dummy("xpu.xm6a")]
    sink_pairs = [dummy("xn1.xm1"), "xn1.xm1", "xn2.xm1", "xn2.xm2", "xn1.xm2", dummy("xn1.xm1"),
                  *each(SINKS, "xm3")]
    sink_bias = [*centroid(SINKS, ["xm5a", "xm5b"]), *each(SINKS, "xm4"), *each(SINKS, "xoff"),
                 *each(STATES, "xsn"), *centroid(STATES, ["xk3", "xk4"]), *each(STATES, "xkz")]
    mirror_p = [dummy("xpu.xm1"), *centroid(MIRRORS_P, ["xm1", "xo1", "xo2", "xo3"]), dummy("xpu.xm1"),
                *each(MIRRORS_P, "xm4")]
    mirror_p_bias = [*centroid(MIRRORS_P, ["xm5a", "xm5b"]), *each(STATES, "xkb")]
    switches = [*each(MIRRORS_P, "xoff"), *each(STATES, "xsp"), *each(STATES, "xkt"),
                *centroid(SINKS, ["xm6a", "xm6b"])]
    loop = [dummy("xsu.xmc1"), *centroid(CELLS, ["xmc1", "xmc2", "xya1", "xya2"]), dummy("xsu.xmc1")]
    copies = [dummy("xsu.xmc1"), *centroid(CELLS, ["xyb1", "xyb2", "xyb3", "xyb4"]), dummy("xsu.xmc1")]
    copies_c = [dummy("xsu.xmc1"), *centroid(CELLS, ["xyc1", "xyc2", "xyc3", "xyc4"]), dummy("xsu.xmc1")]
    # Every device on a da node sits in its cell's own group, to keep the node's wiring short
    followers = [f"{cell}.{unit}" for cell in CELLS for unit in ("xmb", "xmd1", "xmd2", "xma", "xoff")]
    followers += centroid(STATES, ["xk1", "xk2"])
    leads = [("chain", state) for state in STATES]
    return [leads, converters, mirror_p_n, sink_pairs, sink_bias, mirror_p, mirror_p_bias, copies, copies_c,
            switches, loop, followers]


def capacitor_rows():
    """Rows of MIM capacitors above the devices (bottom first)."""
    return [[*each(CELLS, "xcc"), *each(MIRRORS_P, "xcc"), *each(SINKS, "xcc")],
            ["xk1.xcf", "xk2.xcf", "xk1.xcs", "xk2.xcs"]]


# Drawing

class Drawing:
    def __init__(self, devices, ports):
        self.devices = devices
        self.ports = ports
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.library = db.Library.library_by_name("SG13_dev")
        self.variants = {}
        self.tracks = {}      # net: [(y, layer of the track, x of its near end, x of its far end)]
        self.stubs = {}       # net: x of every stub in the channel of its last track
        self.local = set()    # nets joined in their own channel and kept off the spine

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layer(name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            declaration = self.library.layout().pcell_id(name)
            self.variants[key] = self.layout.add_pcell_variant(self.library, declaration, params)
        return self.variants[key]

    def place(self, index, x, y, rotation=0):
        self.top.insert(db.DCellInstArray(index, db.DCplxTrans(1, rotation, False, x, y)))

    def bbox(self, index):
        return self.layout.cell(index).dbbox()

    def extent(self, index, name):
        return db.Region(self.layout.cell(index).begin_shapes_rec(self.layer(name))).bbox().to_dtype(self.layout.dbu)

    def via(self, bottom, top, x, y, rotation=0):
        self.place(self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y, rotation)

    # one device or tie in a row: its cell, outline and terminals [(x, net, kind)]
    def slot(self, entry):
        if isinstance(entry, tuple) and entry[0] == "chain":
            return self.chain(entry[1])
        if isinstance(entry, tuple) and entry[0] == "tap":
            _, kind, net = entry
            if kind == "n":
                index = self.pcell("ntap1", w="1u", l="1u")
                margin = 0.62     # NWell around a tie inside ThickGateOx
                width, height = 1.0, 1.0
            else:
                index = self.pcell("ptap1", w="0.78u", l="0.78u")
                margin = 0.3
                width, height = 0.78, 0.78
            return {"cell": index, "left": margin, "width": width + 2 * margin, "height": height,
                    "terminals": [(width / 2, net, "tap")], "bulk": net}
        if isinstance(entry, tuple):
            model, nets, w, l = self.devices[entry[1]]
            rail = "vdd" if model == "sg13_hv_pmos" else "vss"
            nets = [rail, rail, rail, rail]
        else:
            model, nets, w, l = self.devices[entry]
        drain, gate, source, bulk = nets
        pcell = "pmosHV" if model == "sg13_hv_pmos" else "nmosHV"
        index = self.pcell(pcell, w=f"{w:.3f}u", l=f"{l:.3f}u", ng=1)
        outline = self.bbox(index)
        terminals = [(0.15, source, "sd"), (0.34 + l / 2, gate, "gate"), (l + 0.53, drain, "sd")]
        return {"cell": index, "left": -outline.left, "width": outline.width(), "height": w,
                "terminals": terminals, "bulk": bulk, "length": l}

    def chain(self, state):
        """The series rppd segments of one state capacitor, side by side, joined at alternate ends in Metal1."""
        names = sorted(name for name, device in self.devices.items()
                       if name.startswith(f"{state}.") and device[0] == "rppd")
        if len(names) % 2:
            raise SystemExit(f"{state}: an even number of lead segments is drawn, not {len(names)}")
        _, _, w, l = self.devices[names[0]]
        if any(self.devices[name][2:] != (w, l) for name in names):
            raise SystemExit(f"{state}: lead segments of different sizes")

        # Order the segments from one end of the chain to the other
        count = {}
        for name in names:
            for net in self.devices[name][1][:2]:
                count[net] = count.get(net, 0) + 1
        ends = [net for net in count if count[net] == 1]
        net = next(net for net in self.devices[names[0]][1][:2] if net in ends)
        order = []
        while len(order) < len(names):
            name = next(name for name in names if name not in order and net in self.devices[name][1][:2])
            order.append(name)
            first, second = self.devices[name][1][:2]
            net = second if net == first else first
        first_net = next(n for n in self.devices[order[0]][1][:2] if n in ends)
        last_net = next(n for n in self.devices[order[-1]][1][:2] if n in ends)

        key = ("chain", len(order), w, l)
        if key not in self.variants:
            cell = self.layout.create_cell(f"lead_chain_{len(order)}")
            segment = self.pcell("rppd", w=f"{w:.3f}u", l=f"{l:.3f}u", b=0)
            metal = self.layer("Metal1")
            for index in range(len(order)):
                cell.insert(db.DCellInstArray(segment, db.DTrans(index * RES_PITCH, 0)))
            # Join neighbours at the bottom, then the top, and so on, so both ends come out on top
            for index in range(len(order) - 1):
                bottom = index % 2 == 0
                y0, y1 = (-0.43, -0.13) if bottom else (l + 0.13, l + 0.43)
                cell.shapes(metal).insert(db.DBox(index * RES_PITCH + 0.02, y0, (index + 1) * RES_PITCH + w - 0.02, y1))
            self.variants[key] = cell.cell_index()
        width = (len(order) - 1) * RES_PITCH + w
        return {"cell": self.variants[key], "left": 1.0, "width": width + 2.0, "height": l + 0.43,
                "terminals": [(w / 2, first_net, "sd"), ((len(order) - 1) * RES_PITCH + w / 2, last_net, "sd")],
                "bulk": "vss", "length": l}

    def row(self, entries, y, x0):
        """Place one row with its ties and return (terminals, top of the devices, top of the outlines)."""
        kind = {"sg13_hv_pmos": "p", "rppd": "r"}.get(self.model(entries[0]), "n")
        slots = []
        for entry in entries:
            slot = self.slot(entry)
            if kind != "p":
                if not slots or slots[-1]["x_end"] - slots[-1]["tap_x"] > TAP_EVERY:
                    self.append(slots, self.slot(("tap", "p", "vss")), 0.0, True)
                self.append(slots, slot, 0.0, False)
            else:
                new_well = not slots or slots[-1]["bulk"] != slot["bulk"]
                if new_well or slots[-1]["x_end"] - slots[-1]["tap_x"] > TAP_EVERY:
                    gap = WELL_GAP if slots and new_well else 0.0
                    self.append(slots, self.slot(("tap", "n", slot["bulk"])), gap, True, new_well)
                self.append(slots, slot, 0.0, False)
        # Close every row with a tie, because a bias unit is longer than half of LU.a's 20 um
        if kind != "p":
            self.append(slots, self.slot(("tap", "p", "vss")), 0.0, True)
        else:
            self.append(slots, self.slot(("tap", "n", slots[-1]["bulk"])), 0.0, True)

        terminals = []
        device_top = y
        wells = {}
        for slot in slots:
            x = x0 + slot["x"]
            self.place(slot["cell"], x + slot["left"], y)
            device_top = max(device_top, y + slot["height"] + 0.37)
            for dx, net, use in slot["terminals"]:
                terminals.append((x + slot["left"] + dx, net, use, y + slot["height"] - 0.1))
                if use == "gate":
                    self.gate_contact(x + slot["left"], y, slot["height"], slot["length"])
            if kind == "p":
                well = wells.setdefault(slot["well"], [x, x, 0])
                well[1] = x + slot["width"]
                well[2] = max(well[2], slot["height"])
        outline_bottom = y - 0.62
        outline_top = y + max(slot["height"] for slot in slots) + 0.62
        for x_start, x_end, height in wells.values():
            self.box("NWell", x_start, outline_bottom, x_end, y + height + 0.62)
        if kind != "r":
            self.box("ThickGateOx", x0, outline_bottom, x0 + slots[-1]["x_end"], outline_top)
        return terminals, device_top, outline_top, x0 + slots[-1]["x_end"]

    def append(self, slots, slot, gap, is_tap, new_well=False):
        x = (slots[-1]["x_end"] if slots else 0.0) + gap
        slot["x"] = x
        slot["x_end"] = x + slot["width"]
        slot["tap_x"] = x if is_tap else slots[-1]["tap_x"]
        well = (slots[-1]["well"] + 1 if new_well else slots[-1]["well"]) if slots else 0
        slot["well"] = well
        slots.append(slot)

    def model(self, entry):
        if isinstance(entry, tuple) and entry[0] == "chain":
            return "rppd"
        return self.devices[entry[1] if isinstance(entry, tuple) else entry][0]

    def gate_contact(self, x, y, w, l):
        # Contact the poly above the channel, 0.14 um clear of Activ (Cnt.e).
        center = x + 0.34 + l / 2
        top = y + w
        self.box("GatPoly", x + 0.34, top, x + 0.34 + l, top + 0.37)
        self.box("Cont", center - 0.08, top + 0.14, center + 0.08, top + 0.30)
        self.box("Metal1", center - STUB / 2, top + 0.09, center + STUB / 2, top + 0.35)

    def channel(self, terminals, bottom, stub_layer, track_layer, via_layers, rotation):
        """Tracks above a row, one per net, with a stub from each terminal up to its net's track."""
        nets = []
        for _, net, _, _ in sorted(terminals):
            if net not in nets:
                nets.append(net)
        y_of = {net: bottom + 0.6 + index * PITCH for index, net in enumerate(nets)}
        spans = {}
        for x, net, use, y_start in terminals:
            y = y_of[net]
            width = STUB if stub_layer == "Metal1" else 0.3
            self.box(stub_layer, x - width / 2, y_start, x + width / 2, y + 0.145)
            self.via(*via_layers, x, y, rotation)
            span = spans.setdefault(net, [x, x])
            span[0], span[1] = min(span[0], x), max(span[1], x)
        for net, (x_start, x_end) in spans.items():
            self.tracks.setdefault(net, []).append((y_of[net], track_layer, x_start, x_end))
            self.stubs[net] = sorted(x for x, _, _, _ in terminals)
        return bottom + 0.6 + len(nets) * PITCH + 0.4

    def capacitor_row(self, names, y, x0):
        terminals = []
        x = x0
        top = y
        for name in names:
            _, (top_plate, bottom_plate), w, l = self.devices[name]
            index = self.pcell("cmim", w=f"{w:.3f}u", l=f"{l:.3f}u")
            left = x + 0.6
            if top_plate in self.local:
                via_x = self.clear_x(top_plate)
                left = max(left, via_x - w / 2)
            self.place(index, left, y)
            plate_top = y + l + 0.6

            # bottom plate: a Metal5 tab at the left edge
            terminals.append((left - 0.3, bottom_plate, "plate", plate_top - 0.01))
            x = left + w + 0.6 + CAP_GAP
            if top_plate in self.local:
                self.drop(index, top_plate, left + w / 2, y)
                continue

            # top plate: TopMetal1 up to a TopVia1 clear of the Metal5 plate, then Metal5
            plate = self.extent(index, "TopMetal1")
            via_x = left + plate.right - 0.82
            via_y = plate_top + 0.6 + 0.31
            self.box("TopMetal1", via_x - 0.82, y + plate.top - 1.0, via_x + 0.82, via_y)
            self.via("Metal5", "TopMetal1", via_x, via_y)
            terminals.append((via_x, top_plate, "plate", via_y))
            top = max(top, via_y + 0.82)
        return terminals, top, x

    def clear_x(self, net):
        """A point on the net's track halfway between two stubs, farthest from either."""
        (_, _, x_start, x_end), = self.tracks[net]
        stubs = self.stubs[net]
        gaps = [(right - left, (left + right) / 2) for left, right in zip(stubs, stubs[1:])
                if x_start <= (left + right) / 2 <= x_end]
        return max(gaps)[1]

    def drop(self, index, net, via_x, y):
        """Take a top plate straight down in TopMetal1 to a via stack on the net's own Metal2 track."""
        (track_y, _, _, _), = self.tracks[net]
        plate = self.extent(index, "TopMetal1")
        self.box("TopMetal1", via_x - 0.82, track_y - 0.82, via_x + 0.82, y + plate.bottom + 1.0)
        self.via("Metal2", "TopMetal1", via_x, track_y)
        # Widen the one-cut pads of Metal3 and Metal4 to their least area (M3.d, M4.d).
        self.box("Metal3", via_x - 0.45, track_y - WIRE / 2, via_x + 0.45, track_y + WIRE / 2)
        self.box("Metal4", via_x - 0.45, track_y - WIRE / 2, via_x + 0.45, track_y + WIRE / 2)
        if net in self.ports:
            self.label(net, via_x, track_y)

    def spine(self, x0):
        """One Metal3 column per net that several channels share or that is a port, leftwards from x0.

        The spine stands left of the rows, where the narrow rows of the square-root cells begin, so
        that the tracks of their inner nodes stop at their last terminal.
        """
        order = [port for port in self.ports if port in self.tracks and port not in self.local]
        order += [net for net in self.tracks if net not in order and net not in self.local and
                  (len(self.tracks[net]) > 1 or self.tracks[net][0][1] == "Metal4")]
        columns = {}
        for index, net in enumerate(order):
            x = x0 - index * PITCH
            columns[net] = x
            ys = []
            for y, layer, _, x_end in self.tracks[net]:
                self.box(layer, x - 0.145, y - WIRE / 2, x_end + 0.145, y + WIRE / 2)
                if layer == "Metal2":
                    self.via("Metal2", "Metal3", x, y, 90)
                else:
                    self.via("Metal3", "Metal4", x, y, 90)
                ys.append(y)
            # Give a column with one via the least Metal3 area (M3.d).
            self.box("Metal3", x - WIRE / 2, min(ys) - 0.145, x + WIRE / 2, max(max(ys) + 0.145, min(ys) + 0.6))
            if net in self.ports:
                self.label(net, x, min(ys))
        for net, tracks in self.tracks.items():
            if net not in columns:
                for y, layer, x_start, x_end in tracks:
                    self.box(layer, x_start - 0.145, y - WIRE / 2, x_end + 0.145, y + WIRE / 2)
        missing = [port for port in self.ports if port not in columns and port not in self.local]
        if missing:
            raise SystemExit(f"ports with no device: {missing}")
        return x0 - len(order) * PITCH

    def label(self, net, x, y):
        self.top.shapes(self.layer("Metal3.label")).insert(db.DText(net, db.DTrans(x, y)))


def draw(root, output):
    devices, ports = flatten(root)
    drawing = Drawing(devices, ports)
    drawing.local = {devices[f"{cell}.xcc"][1][0] for cell in CELLS}
    placed = [entry for row in floorplan() for entry in row if not isinstance(entry, tuple)]
    placed += [name for name, device in devices.items() if device[0] == "rppd"]
    placed += [name for row in capacitor_rows() for name in row]
    unplaced = sorted(set(devices) - set(placed))
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if unplaced or twice:
        raise SystemExit(f"devices not placed: {unplaced}, placed twice: {twice}")

    # Place the device rows, each with its channel above
    y = 0.0
    right = 0.0
    for entries in floorplan():
        terminals, device_top, outline_top, x_end = drawing.row(entries, y, 0.0)
        channel_top = drawing.channel(terminals, device_top, "Metal1", "Metal2", ("Metal1", "Metal2"), 90)
        right = max(right, x_end)
        y = max(channel_top, outline_top) + ROW_GAP + 0.62
        print(f"row of {len(entries)} devices, {x_end:.1f} um wide, next row at {y:.1f} um")

    # Place the capacitor rows, each with its channel above
    for names in capacitor_rows():
        terminals, top, x_end = drawing.capacitor_row(names, y, 0.0)
        channel_top = drawing.channel(terminals, top, "Metal5", "Metal4", ("Metal4", "Metal5"), 0)
        right = max(right, x_end)
        y = channel_top + 1.0
        print(f"row of {len(names)} capacitors, {x_end:.1f} um wide, next row at {y:.1f} um")

    # Join the channels on the spine
    spine_end = drawing.spine(-1.0)
    print(f"{TOP}: {right - spine_end:.1f} um by {y:.1f} um, {len(devices)} devices")

    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(output))
    print(f"wrote {output}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=f"Draw {TOP} from the kit's PCells")
    parser.add_argument("--root", type=Path, default=ROOT, help="project whose cells/ and netlist/ are drawn")
    parser.add_argument("--out", type=Path, default=None)
    arguments = parser.parse_args()
    draw(arguments.root, arguments.out or arguments.root / "build/gds" / f"{TOP}.gds")
