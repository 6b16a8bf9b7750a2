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
TAP_REACH = 19.0     # far end of a device to the last tie before it, inside LU.a's 20 um
CAP_GAP = 1.0        # Metal5 plate to plate (Mn.f)
RES_PITCH = 2.0      # segment pitch of the lead resistors, the PCell's own segment spacing
LEAD_MODELS = ("rppd", "rsil")   # the lead's resistor kinds
LEAD_CHAINS = [("rppd", "xrz"), ("rppd", "xrw"), ("rsil", "xrt")]   # the lead's chains, split at the tap of the switched part

# Spine columns that end it on the left: the states, with vss between them and quiet nets on their right.
# This keeps en, range, the PMOS bias lines and vdd, which follow the supply, two pitches or more from V1 and V2.
SPINE_END = ["in", "vn1", "v1", "vss", "v2"]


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
            elif model in LEAD_MODELS:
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


def flip(name):
    return ("flip", name)


def widened(name, wider):
    return ("widened", name, wider)


def align(name):
    return ("align", name)


def capacitors(*names):
    return ("caps", list(names))


def copies(cell):
    """The twelve units on a square-root cell's c node in two rows of six between dummies.

    The 2 Iy copies form a quad ABBA over BAAB around a smaller quad of the Iy diode and the Iy copy.
    """
    lower = [f"{cell}.{unit}" for unit in ("xyb1", "xyc1", "xmc1", "xya1", "xyc2", "xyb2")]
    upper = [f"{cell}.{unit}" for unit in ("xyc3", "xyb3", "xya2", "xmc2", "xyb4", "xyc4")]
    end = dummy(f"{cell}.xmc1")
    return [[end, *lower, end], [end, *upper, end]]


def floorplan():
    """Rows of devices and of capacitors (bottom first). A dummy takes the size of the device that it names."""
    converters = [dummy("xcu.xmc"), *each(CONVERTERS, "xmc"), dummy("xc2.xmc"), *each(CONVERTERS, "xms")]
    degeneration = [("chain", converter, "rppd") for converter in CONVERTERS]

    # Level-shift mirrors: bias units in 2 by 3 common-centroid arrays, then one quad per mirror
    mirror_sources = [each(MIRRORS_P, "xm5a"), each(MIRRORS_P[::-1], "xm5b")]
    mirror_sinks = [each(MIRRORS_P, "xm6a"), each(MIRRORS_P[::-1], "xm6b")]
    quads = [[dummy("xpu.xm1")], [dummy("xpu.xm1")]]
    for mirror in MIRRORS_P:
        quads[0] += [f"{mirror}.xm1", f"{mirror}.xo2", f"{mirror}.xm4"]
        quads[1] += [f"{mirror}.xo3", f"{mirror}.xo1", widened(f"{mirror}.xoff", f"{mirror}.xm4")]
    quads[0].append(dummy("xpu.xm1"))
    quads[1].append(dummy("xpu.xm1"))
    # each mirror's cascode and clamp under its own quad
    clamps = []
    for mirror in MIRRORS_P:
        clamps += [align(f"{mirror}.xm1"), f"{mirror}.xm7", f"{mirror}.xcl"]
    mirrors = [*mirror_sources, *mirror_sinks, *quads, clamps, capacitors(*each(MIRRORS_P, "xcc"))]

    # Square-root cells, one above the other
    cells = []
    for cell in CELLS:
        followers = [f"{cell}.{unit}" for unit in ("xmd1", "xmd2", "xmb", "xma", "xoff")]
        cells += [*copies(cell), followers, capacitors(f"{cell}.xcc")]

    # Node sinks: the mirror pairs in one quad, their 2 Ib sources drain to drain in the middle
    sink_bias = [["xn1.xm5a", "xn2.xm5a"], ["xn2.xm5b", "xn1.xm5b"]]
    pairs = [[dummy("xn1.xm1"), "xn1.xm1", "xn2.xm1", dummy("xn1.xm1")],
             [dummy("xn1.xm1"), "xn2.xm2", "xn1.xm2", dummy("xn1.xm1")]]
    sink_cascodes = each(SINKS, "xm3")
    sink_feedback = [align("xn2.xm1"), "xn1.xm4", "xn1.xoff", "xn2.xm4", "xn2.xoff"]
    sink_sources = [["xn1.xm6a", flip("xn2.xm6a")], ["xn1.xm6b", flip("xn2.xm6b")]]
    sinks = [*sink_bias, sink_cascodes, *pairs, sink_feedback, *sink_sources, capacitors(*each(SINKS, "xcc"))]

    # State capacitors: switches and keepers, lead resistors, then the capacitors
    keeper_n = [*each(STATES, "xsn"), *centroid(STATES, ["xk3", "xk4"]), *each(STATES, "xkz")]
    keeper_p = [*each(STATES, "xsp"), *each(STATES, "xkt"), *each(STATES, "xkb"), *centroid(STATES, ["xk1", "xk2"])]
    leads = [("chain", state, model, prefix) for state in STATES for model, prefix in LEAD_CHAINS]
    states = [keeper_n, keeper_p, leads, capacitors("xk1.xcf", "xk2.xcf", "xk1.xcs", "xk2.xcs")]

    return [converters, degeneration, *mirrors, *cells, *sinks, *states]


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
        self.tracks = {}      # net: [[y, layer, x of the near end, x of the far end, channel]]
        self.channels = []    # x of every terminal in each channel
        self.placed = {}      # device: x of its slot
        self.drops = []       # (x, y) of every via stack that takes a top plate down
        self.columns = []     # (x, bottom, top) of every Metal3 strap inside the rows
        self.dropped = set()  # nets whose capacitor is taken straight down to a Metal2 track
        self.local = set()    # nets joined in their own channel and kept off the spine
        self.quiet = set()    # nets that keep a free track on either side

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

    def place(self, index, x, y, rotation=0, mirror=False):
        self.top.insert(db.DCellInstArray(index, db.DCplxTrans(1, rotation, mirror, x, y)))

    def bbox(self, index):
        return self.layout.cell(index).dbbox()

    def extent(self, index, name):
        return db.Region(self.layout.cell(index).begin_shapes_rec(self.layer(name))).bbox().to_dtype(self.layout.dbu)

    def via(self, bottom, top, x, y, rotation=0):
        self.place(self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y, rotation)

    # one device or tie in a row: its cell, outline and terminals [(x, net, kind)] from the cell's origin
    def slot(self, entry):
        kind = entry[0] if isinstance(entry, tuple) else "device"
        if kind == "chain":
            return self.chain(*entry[1:])
        if kind == "tap":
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
        if kind == "widened":
            slot = self.slot(entry[1])
            slot["width"] = max(slot["width"], self.slot(entry[2])["width"])
            return slot
        name = entry if kind == "device" else entry[1]
        model, nets, w, l = self.devices[name]
        if kind == "dummy":
            rail = "vdd" if model == "sg13_hv_pmos" else "vss"
            nets = [rail, rail, rail, rail]
        drain, gate, source, bulk = nets
        pcell = "pmosHV" if model == "sg13_hv_pmos" else "nmosHV"
        index = self.pcell(pcell, w=f"{w:.3f}u", l=f"{l:.3f}u", ng=1)
        outline = self.bbox(index)
        terminals = [(0.15, source, "sd"), (0.34 + l / 2, gate, "gate"), (l + 0.53, drain, "sd")]
        return {"cell": index, "left": -outline.left, "right": outline.right, "width": outline.width(),
                "height": w, "terminals": terminals, "bulk": bulk, "length": l, "flip": kind == "flip",
                "name": None if kind == "dummy" else name}

    def chain(self, group, model, prefix="x"):
        """The series segments of one kind in a group, side by side, joined at alternate ends in Metal1.

        Only segments whose names start with the prefix are taken, so that a tap splits a lead into two chains.
        """
        names = sorted(name for name, device in self.devices.items()
                       if name.startswith(f"{group}.{prefix}") and device[0] == model)
        _, _, w, l = self.devices[names[0]]
        if any(self.devices[name][2:] != (w, l) for name in names):
            raise SystemExit(f"{group}: segments of different sizes")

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
        last_net = next(n for n in self.devices[order[-1]][1][:2] if n in ends and n != first_net)

        key = ("chain", model, len(order), w, l)
        if key not in self.variants:
            cell = self.layout.create_cell(f"lead_{model}_{len(order)}")
            if model == "rppd":
                segment = self.pcell(model, w=f"{w:.3f}u", l=f"{l:.3f}u", b=0)
            else:
                segment = self.pcell(model, w=f"{w:.3f}u", l=f"{l:.3f}u")
            metal = self.layer("Metal1")
            for index in range(len(order)):
                cell.insert(db.DCellInstArray(segment, db.DTrans(index * RES_PITCH, 0)))
            # Join neighbours at the bottom, then the top, and so on, so both ends come out on top
            for index in range(len(order) - 1):
                bottom = index % 2 == 0
                y0, y1 = (-0.43, -0.13) if bottom else (l + 0.13, l + 0.43)
                cell.shapes(metal).insert(db.DBox(index * RES_PITCH + 0.02, y0, (index + 1) * RES_PITCH + w - 0.02, y1))
            # Bring the bottom end of an odd chain up beside its last segment
            last = (len(order) - 1) * RES_PITCH
            if len(order) % 2:
                leg = last + w + 0.75
                cell.shapes(metal).insert(db.DBox(last + 0.02, -0.43, leg + 0.15, -0.13))
                cell.shapes(metal).insert(db.DBox(leg - 0.15, -0.43, leg + 0.15, l + 0.43))
            self.variants[key] = cell.cell_index()
        last = (len(order) - 1) * RES_PITCH
        end = last + w + 0.75 if len(order) % 2 else last + w / 2
        return {"cell": self.variants[key], "left": 1.0, "width": last + w + 2.0, "height": l + 0.43,
                "terminals": [(w / 2, first_net, "sd"), (end, last_net, "sd")], "bulk": "vss", "length": l}

    def row(self, entries, y, x0):
        """Place one row with its ties and return (terminals, top of the devices, top of the outlines)."""
        devices = [entry for entry in entries if not (isinstance(entry, tuple) and entry[0] == "align")]
        first = self.model(devices[0])
        kind = "p" if first == "sg13_hv_pmos" else "r" if first in LEAD_MODELS else "n"
        slots = []
        for entry in entries:
            if isinstance(entry, tuple) and entry[0] == "align":
                # Stand under a device placed before, so that the nets of both rows meet in a short strap
                if not slots:
                    self.append(slots, self.slot(("tap", "p", "vss")), 0.0, True)
                start = slots[-1]["x_end"]
                target = self.placed[entry[1]] - x0
                if target > start:
                    self.append(slots, {"cell": None, "width": target - start, "terminals": [], "height": 0.0,
                                        "bulk": slots[-1]["bulk"]}, 0.0, False)
                continue
            slot = self.slot(entry)
            far = bool(slots) and not slots[-1]["tap"] and \
                slots[-1]["x_end"] + slot["width"] - slots[-1]["tap_x"] > TAP_REACH
            if kind != "p":
                if not slots or far:
                    self.append(slots, self.slot(("tap", "p", "vss")), 0.0, True)
            else:
                new_well = not slots or slots[-1]["bulk"] != slot["bulk"]
                if new_well or far:
                    gap = WELL_GAP if slots and new_well else 0.0
                    self.append(slots, self.slot(("tap", "n", slot["bulk"])), gap, True, new_well)
            self.append(slots, slot, 0.0, False)
            # Tie a long device at its far end too
            if slot["x_end"] - slot["tap_x"] > TAP_REACH:
                self.append(slots, self.slot(("tap", "n" if kind == "p" else "p", slot["bulk"])), 0.0, True)
        if not slots[-1]["tap"]:
            self.append(slots, self.slot(("tap", "n" if kind == "p" else "p", slots[-1]["bulk"])), 0.0, True)

        terminals = []
        device_top = y
        wells = {}
        for slot in slots:
            x = x0 + slot["x"]
            if slot["cell"] is None:
                continue
            if slot.get("name"):
                self.placed[slot["name"]] = x
            if slot.get("flip"):
                origin = x + slot["right"]
                self.place(slot["cell"], origin, y, 180, True)
                poly = origin - 0.68 - slot["length"]
                points = [(origin - dx, net, use) for dx, net, use in slot["terminals"]]
            else:
                origin = x + slot["left"]
                self.place(slot["cell"], origin, y)
                poly = origin
                points = [(origin + dx, net, use) for dx, net, use in slot["terminals"]]
            device_top = max(device_top, y + slot["height"] + 0.37)
            for point, net, use in points:
                terminals.append((point, net, use, y + slot["height"] - 0.1))
                if use == "gate":
                    self.gate_contact(poly, y, slot["height"], slot["length"])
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
        slot["tap"] = is_tap
        slot["tap_x"] = x if is_tap else slots[-1]["tap_x"]
        well = (slots[-1]["well"] + 1 if new_well else slots[-1]["well"]) if slots else 0
        slot["well"] = well
        slots.append(slot)

    def model(self, entry):
        if isinstance(entry, tuple) and entry[0] == "chain":
            return entry[2]
        if isinstance(entry, tuple):
            entry = entry[1]
        return self.devices[entry][0]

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
        # Keep a free track on either side of a quiet net, to cut its coupling to the neighbours
        y_of = {}
        index = 0
        for net in nets:
            if y_of and (net in self.quiet or previous in self.quiet):
                index += 1
            y_of[net] = bottom + 0.6 + index * PITCH
            previous = net
            index += 1
        spans = {}
        for x, net, use, y_start in terminals:
            y = y_of[net]
            width = STUB if stub_layer == "Metal1" else 0.3
            self.box(stub_layer, x - width / 2, y_start, x + width / 2, y + 0.145)
            self.via(*via_layers, x, y, rotation)
            span = spans.setdefault(net, [x, x])
            span[0], span[1] = min(span[0], x), max(span[1], x)
        self.channels.append(sorted(x for x, _, _, _ in terminals))
        for net, (x_start, x_end) in spans.items():
            self.tracks.setdefault(net, []).append([y_of[net], track_layer, x_start, x_end, len(self.channels) - 1])
        return bottom + 0.6 + index * PITCH + 0.4

    def capacitor_row(self, names, y, x0):
        """Place one row of MIM capacitors. A dropped net's capacitor stands above a point of its last track."""
        placed = []
        for name in names:
            _, (top_plate, _), _, _ = self.devices[name]
            track = self.last_track(top_plate, y) if top_plate in self.dropped else None
            placed.append((track[2] if track else 0.0, name, track))
        if any(track for _, _, track in placed):
            placed.sort(key=lambda item: item[0])

        terminals = []
        x = x0
        top = y
        for _, name, track in placed:
            _, (top_plate, bottom_plate), w, l = self.devices[name]
            index = self.pcell("cmim", w=f"{w:.3f}u", l=f"{l:.3f}u")
            left = x + 0.6
            if track:
                via_x = self.drop_point(track, left + w / 2)
                left = via_x - w / 2
            self.place(index, left, y)
            plate_top = y + l + 0.6
            top = max(top, plate_top)

            # bottom plate: a Metal5 tab at the left edge
            terminals.append((left - 0.3, bottom_plate, "plate", plate_top - 0.01))
            x = left + w + 0.6 + CAP_GAP
            if track:
                self.drop(index, top_plate, track, via_x, y)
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

    def last_track(self, net, y):
        """The Metal2 track of the net nearest below y."""
        below = [track for track in self.tracks.get(net, []) if track[1] == "Metal2" and track[0] < y]
        if not below:
            raise SystemExit(f"{net}: no Metal2 track below its capacitor")
        return max(below, key=lambda track: track[0])

    def drop_point(self, track, least):
        """A point of the track at or right of least, as near its middle as the capacitors before it allow."""
        _, _, x_start, x_end, _ = track
        return max(least, (x_start + x_end) / 2)

    def drop(self, index, net, track, via_x, y):
        """Take a top plate straight down in TopMetal1 to a via stack on the net's Metal2 track."""
        track_y = track[0]
        track[2], track[3] = min(track[2], via_x), max(track[3], via_x)
        plate = self.extent(index, "TopMetal1")
        self.box("TopMetal1", via_x - 0.82, track_y - 0.82, via_x + 0.82, y + plate.bottom + 1.0)
        self.via("Metal2", "TopMetal1", via_x, track_y)
        # Widen the one-cut pads of Metal3 and Metal4 to their least area (M3.d, M4.d).
        self.box("Metal3", via_x - 0.45, track_y - WIRE / 2, via_x + 0.45, track_y + WIRE / 2)
        self.box("Metal4", via_x - 0.45, track_y - WIRE / 2, via_x + 0.45, track_y + WIRE / 2)
        self.drops.append((via_x, track_y))
        if net in self.ports:
            self.label(net, via_x, track_y)

    def strap(self, net):
        """Join the Metal2 tracks of a net inside the rows with one Metal3 column.

        The column stands clear of every terminal of the channels that it takes a via in, of the
        via stacks of the dropped capacitors and of the other columns, where the tracks need the
        least lengthening.
        """
        tracks = self.tracks[net]
        bottom = min(track[0] for track in tracks)
        top = max(track[0] for track in tracks)
        terminals = [x for track in tracks for x in self.channels[track[4]]]
        drops = [x for x, y in self.drops if bottom - 1.0 <= y <= top + 1.0]
        columns = [x for x, low, high in self.columns if low - 1.0 <= top and bottom <= high + 1.0]
        low = min(track[2] for track in tracks)
        high = max(track[3] for track in tracks)
        middle = sorted(x for track in tracks for x in (track[2], track[3]))[len(tracks)]
        best = None
        steps = int((high - low + 10.0) / 0.05)
        for step in range(steps + 1):
            x = round(low - 5.0 + step * 0.05, 3)
            if any(abs(x - other) < 0.6 for other in terminals + columns) or any(abs(x - other) < 0.9 for other in drops):
                continue
            cost = sum(max(0.0, track[2] - x) + max(0.0, x - track[3]) for track in tracks)
            key = (round(cost, 3), abs(x - middle))
            if best is None or key < best[0]:
                best = (key, x)
        if best is None:
            raise SystemExit(f"{net}: no clear place for its strap")
        x = best[1]
        for track in tracks:
            track[2], track[3] = min(track[2], x), max(track[3], x)
            self.via("Metal2", "Metal3", x, track[0], 90)
        self.box("Metal3", x - WIRE / 2, bottom - 0.145, x + WIRE / 2, max(top + 0.145, bottom + 0.6))
        self.columns.append((x, bottom, top))

    def spine(self, x0):
        """One Metal3 column per port and per net with a Metal4 track, leftwards from x0.

        The spine stands left of the rows. Every other net with several tracks is strapped inside the rows.
        """
        order = [port for port in self.ports if port in self.tracks and port not in self.local]
        order += [net for net in self.tracks if net not in order and net not in self.local and
                  any(track[1] == "Metal4" for track in self.tracks[net])]
        order = [net for net in order if net not in SPINE_END] + [net for net in SPINE_END if net in order]
        for net in self.tracks:
            if net not in order and net not in self.local and len(self.tracks[net]) > 1:
                self.strap(net)
        columns = {}
        for index, net in enumerate(order):
            x = x0 - index * PITCH
            columns[net] = x
            ys = []
            for y, layer, _, x_end, _ in self.tracks[net]:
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
                for y, layer, x_start, x_end, _ in tracks:
                    self.box(layer, x_start - 0.145, y - WIRE / 2, x_end + 0.145, y + WIRE / 2)
        missing = [port for port in self.ports if port not in columns and port not in self.local]
        if missing:
            raise SystemExit(f"ports with no device: {missing}")
        return x0 - len(order) * PITCH

    def label(self, net, x, y):
        self.top.shapes(self.layer("Metal3.label")).insert(db.DText(net, db.DTrans(x, y)))


def names(entries):
    """The devices that a row or a capacitor row places."""
    found = []
    for entry in entries:
        if isinstance(entry, str):
            found.append(entry)
        elif entry[0] in ("flip", "widened"):
            found.append(entry[1])
    return found


def draw(root, output):
    devices, ports = flatten(root)
    drawing = Drawing(devices, ports)
    drawing.local = {devices[f"{cell}.xcc"][1][0] for cell in CELLS}
    drawing.dropped = drawing.local | {devices[f"{group}.xcc"][1][0] for group in MIRRORS_P + SINKS}
    drawing.quiet = {devices[f"{group}.xcc"][1][0] for group in MIRRORS_P + SINKS}
    drawing.quiet |= {devices[f"{cell}.xmc1"][1][0] for cell in CELLS}
    drawing.quiet |= {"v1", "v2"} | {devices[f"{state}.{part}"][1][0] for state in STATES for part in ("xcf", "xcs")}
    plan = floorplan()
    placed = [name for item in plan for name in (item[1] if isinstance(item, tuple) else names(item))]
    placed += [name for name, device in devices.items() if device[0] in LEAD_MODELS]
    unplaced = sorted(set(devices) - set(placed))
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if unplaced or twice:
        raise SystemExit(f"devices not placed: {unplaced}, placed twice: {twice}")

    # Place the rows, each with its channel above
    y = 0.0
    right = 0.0
    for item in plan:
        if isinstance(item, tuple):
            terminals, top, x_end = drawing.capacitor_row(item[1], y, 0.0)
            channel_top = drawing.channel(terminals, top, "Metal5", "Metal4", ("Metal4", "Metal5"), 0)
            y = channel_top + 1.0 + ROW_GAP
            print(f"row of {len(item[1])} capacitors, {x_end:.1f} um wide, next row at {y:.1f} um")
        else:
            terminals, device_top, outline_top, x_end = drawing.row(item, y, 0.0)
            channel_top = drawing.channel(terminals, device_top, "Metal1", "Metal2", ("Metal1", "Metal2"), 90)
            y = max(channel_top, outline_top) + ROW_GAP + 0.62
            print(f"row of {len(names(item))} devices, {x_end:.1f} um wide, next row at {y:.1f} um")
        right = max(right, x_end)

    # Join the channels on the spine and by straps
    spine_end = drawing.spine(-1.0)
    print(f"{TOP}: {right - spine_end:.1f} um by {y:.1f} um, {len(devices)} devices, {len(drawing.columns)} straps")

    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(output))
    print(f"wrote {output}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=f"Draw {TOP} from the kit's PCells")
    parser.add_argument("--root", type=Path, default=ROOT, help="project whose cells/ and netlist/ are drawn")
    parser.add_argument("--out", type=Path, default=None)
    arguments = parser.parse_args()
    draw(arguments.root, arguments.out or arguments.root / "build/gds" / f"{TOP}.gds")
