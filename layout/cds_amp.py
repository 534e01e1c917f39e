"""Draws the cds_amp core: kit devices from Magic's generators, placed and wired by hand.

python3 layout/cds_amp.py --spice spice/cds_amp.spice --out build/layout/cds_amp.gds
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

import gdstk

GRID = 0.005

DIFF = (65, 20)
NWELL = (64, 20)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
RPM = (86, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

# wires and vias
BAR = 0.32
TRACK = 0.4
STRAP4 = 0.6
ROW_GAP = 1.2
HOLD_TOP = -0.8
LOAD_Y = 0.2
PITCH = 50.0
PLATE_GAP = 1.3
CELL_GAP = 0.6

# finger plan: parts, widest finger (um); a device with m > 1 keeps one finger a unit
PLAN = {
    "xin1": (2, 8.0), "xin2": (2, 8.0),
    "xtail": (4, None), "xsa": (5, None), "xsb": (5, None),
    "xswa": (2, 4.0), "xswb": (2, 4.0),
    "xca": (1, 3.0), "xcb": (1, 3.0), "xna": (1, 1.5), "xnb": (1, 1.5),
    "xma": (1, 2.0), "xmb": (1, 2.0), "xaz": (1, 3.0), "xtsw": (1, 4.0),
}

# rows from the bottom; a part named with a dot is one piece of a split device
ROWS = [
    ("hold_n", "n", ["xhbn@1.0", "xhbnd", "xhbp", "xhcpn", "xhldn@12.6", "xhlddn@16.0", "xpdbn@19.4",
                     "xazbn@22.8", "xazdn@26.2", "xcinbn@29.6", "xcindn@33.0"]),
    ("hold_p", "p", ["xhcn@1.0", "xhcnd@4.56", "xhcpp", "xhldp", "xhlddp", "xpdbp", "xazbp", "xazdp",
                     "xcinbp", "xcindp"]),
    ("tail", "n", ["xtail.0@3.6", "xtail.1", "xtail.2"]),
    ("sink", "n", ["xtsw@1.0", "xtail.3@3.6", "xssw@23.4", "xclamp", "xcin", "xisink"]),
    ("pair", "n", ["xin1.0@7.0", "xin2.0", "xin2.1", "xin1.1"]),
    ("mirror", "n", ["xma@1.0", "xna", "xnb", "xmb"]),
    ("cascode", "p", ["xca@1.0", "xswa.0", "xswa.1", "xswb.0@22.6", "xswb.1", "xcb", "xaz", "xazd"]),
] + [(f"fold{k}", "p", [f"xsa.{k}@1.0", f"xsb.{k}@23.0"]) for k in range(5)]

# inverter halves share their x
ALIGN = {"xhldp": "xhldn", "xhlddp": "xhlddn", "xpdbp": "xpdbn", "xazbp": "xazbn",
         "xazdp": "xazdn", "xcinbp": "xcinbn", "xcindp": "xcindn", "xsb.0": None}

# parts whose drain takes the even stripes, so it lies on the upper bar
SWAP = {"xhbn", "xhbp", "xhcpn", "xhcn", "xhcpp", "xtsw"}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def parse_spice(path):
    devices = {}
    ports = []
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
            continue
        if not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        entry = {"name": words[0], "model": model.replace("sky130_fd_pr__", ""),
                 "w": float(params["w"]), "l": float(params["l"]),
                 "m": int(params.get("m", "1"))}
        if "cap_mim" in model:
            entry.update(top=nodes[0], bottom=nodes[1])
        elif "__res_" in model:
            entry.update(ends=nodes[:2], body=nodes[2])
        else:
            entry.update(d=nodes[0], g=nodes[1], s=nodes[2], b=nodes[3])
        devices[entry["name"]] = entry
    if not devices:
        sys.exit(f"no devices in {path}")
    return ports, devices


def split_device(device):
    parts, widest = PLAN.get(device["name"], (1, None))
    total = device["w"] * device["m"]
    if device["m"] > 1:
        fingers = device["m"]
    elif widest is None:
        fingers = parts
    else:
        fingers = parts * max(1, math.ceil(total / parts / widest - 1e-9))
    if device["l"] <= 0.15 and fingers > parts:
        sys.exit(f"{device['name']}: fingers of 0.15 um devices are split into parts")
    finger_w = snap(total / fingers)
    counts = [fingers // parts + (1 if k < fingers % parts else 0) for k in range(parts)]
    return [(f"{device['name']}.{k}" if parts > 1 else device["name"], nf, finger_w)
            for k, nf in enumerate(counts)]


def generate(requests, workdir):
    """Writes one GDS cell for each (model, w, l, nf) with Magic and returns them by key."""
    keys = sorted(set(requests))
    script = ["load top -force"]
    for index, (model, w, l, nf) in enumerate(keys):
        script.append(f"box {index * 100}um 0 {index * 100}um 0")
        if model.startswith("cap_mim"):
            script.append(f"magic::gencell sky130::sky130_fd_pr__{model} c{index} w {w} l {l} nx 1 ny 1")
        elif model.startswith("res_"):
            # the kit has one generator for each width (res_high_po_0p35), and a guard ring would make
            # a 45 um resistor longer than the column pitch
            variant = f"{model}_{w:.2f}".replace(".", "p")
            script.append(f"magic::gencell sky130::sky130_fd_pr__{variant} r{index} w {w} l {l} nx 1 guard 0")
        else:
            script.append(f"magic::gencell sky130::sky130_fd_pr__{model} m{index} w {w} l {l} nf {nf} m 1 "
                          "topc 1 botc 0 viagb 100")
    script += ["select top cell", "gds write devices.gds", "quit -noprompt"]
    (workdir / "devices.tcl").write_text("\n".join(script) + "\n")
    rcfile = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "devices.tcl"],
                            cwd=workdir, capture_output=True, text=True)
    gds = workdir / "devices.gds"
    if result.returncode != 0 or not gds.exists():
        sys.exit("magic failed to write the devices:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    library = gdstk.read_gds(str(gds))
    top = [cell for cell in library.top_level() if cell.name == "top"][0]
    cells = {}
    for reference in top.references:
        cells[keys[round(reference.origin[0] / 100)]] = reference.cell
    if len(cells) != len(keys):
        sys.exit("magic wrote fewer devices than asked for")
    return cells


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


class Mos:
    """A placed device cell with its terminal geometry in layout coordinates."""

    def __init__(self, name, device, cell, nf, finger_w):
        self.name, self.device, self.cell, self.nf, self.finger_w = name, device, cell, nf, finger_w
        self.kind = "p" if device["model"].startswith("pfet") else "n"
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        self.box = (bx0, by0, bx1, by1)
        diffs = boxes(cell, DIFF)
        if len(diffs) != 1:
            sys.exit(f"{name}: expected one diffusion, found {len(diffs)}")
        self.diff = diffs[0]
        dx0, dy0, dx1, dy1 = self.diff
        metal = boxes(cell, MET1)
        self.stripes = sorted((b for b in metal if b[1] < dy1 and b[3] > dy0 and dx0 - 0.2 < b[0] and b[2] < dx1 + 0.2),
                              key=lambda b: b[0])
        self.pads = [b for b in metal if b[1] >= dy1 and b[0] > bx0 + 0.3 and b[2] < bx1 - 0.3]
        below = [b for b in metal if b[3] <= dy0]
        if len(self.stripes) != nf + 1 or not self.pads or not below:
            sys.exit(f"{name}: unexpected generator geometry")
        if any(b[1] < dy0 - 0.3 and b[3] > dy0 for b in metal) or any(p[3] <= dy0 for p in self.pads):
            sys.exit(f"{name}: gate contacts below the channel")
        self.ring = (min(b[1] for b in below), max(b[3] for b in below))
        self.offset = (0.0, 0.0)

    def width(self):
        return self.box[2] - self.box[0]

    def place(self, x_left, ring_bottom):
        self.offset = (snap(x_left - self.box[0]), snap(ring_bottom - self.ring[0]))

    def at(self, box):
        ox, oy = self.offset
        return (box[0] + ox, box[1] + oy, box[2] + ox, box[3] + oy)

    def left(self):
        return self.box[0] + self.offset[0]

    def right(self):
        return self.box[2] + self.offset[0]

    def top(self):
        return self.box[3] + self.offset[1]


class Layout:
    def __init__(self):
        self.top = gdstk.Cell("cds_amp")
        self.shapes = []

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        if net is not None:
            self.shapes.append((layer, net, (x0, y0, x1, y1)))

    def via1(self, x, y, net):
        self.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16, net)
        self.rect(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16, net)

    def via2(self, x, y, net):
        self.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET2, x - 0.185, y - 0.16, x + 0.185, y + 0.16, net)
        self.rect(MET3, x - TRACK / 2, y - 0.2, x + TRACK / 2, y + 0.2, net)

    def via3(self, x, y, net):
        self.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET3, x - TRACK / 2, y - 0.2, x + TRACK / 2, y + 0.2, net)
        self.rect(MET4, x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)

    def via4(self, x, y, net):
        self.rect(VIA4, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        self.rect(MET4, x - 0.6, y - 0.6, x + 0.6, y + 0.6, net)
        self.rect(MET5, x - 0.8, y - 0.8, x + 0.8, y + 0.8, net)

    def label(self, layer, text, x, y):
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def check(self):
        """Stops on two nets whose drawn wires touch or sit closer than the layer's spacing."""
        spacing = {MET1: 0.14, MET2: 0.14, MET3: 0.3, MET4: 0.3, MET5: 1.6}
        problems = []
        by_layer = {}
        for layer, net, box in self.shapes:
            by_layer.setdefault(layer, []).append((net, box))
        for layer, items in by_layer.items():
            gap = spacing[layer] - 1e-6
            items.sort(key=lambda item: item[1][0])
            for i, (net, a) in enumerate(items):
                for other, b in items[i + 1:]:
                    if b[0] > a[2] + gap:
                        break
                    if other != net and b[1] < a[3] + gap and a[1] < b[3] + gap:
                        problems.append(f"{layer}: {net} {a} against {other} {b}")
        if problems:
            sys.exit("wires too close:\n" + "\n".join(problems[:40]))


def body_net(kind):
    return "VDD" if kind == "p" else "VSS"


def wire_mos(layout, part):
    """Gate strap, stripe vias and bars inside one device; returns its bars by terminal."""
    device = part.device
    dx0, dy0, dx1, dy1 = part.at(part.diff)
    ring_top = part.ring[1] + part.offset[1]
    stripes = [part.at(b) for b in part.stripes]
    even, odd = ("d", "s") if part.name.split(".")[0] in SWAP else ("s", "d")
    bars = {}
    narrow = dy1 - dy0 < 2 * BAR + 0.14
    for role, terminal in ((0, even), (1, odd)):
        net = device[terminal]
        mine = stripes[role::2]
        if net == body_net(part.kind) and net == device["b"]:
            for x0, y0, x1, y1 in mine:
                layout.rect(MET1, x0, ring_top - 0.05, x1, y1, net)
            continue
        if narrow:
            y = (dy0 + dy1) / 2
        else:
            y = dy1 - BAR / 2 if role == 0 else dy0 + BAR / 2
        xs = [(b[0] + b[2]) / 2 for b in mine]
        for x in xs:
            layout.via1(x, y, net)
        layout.rect(MET2, min(xs) - 0.13, y - BAR / 2, max(xs) + 0.13, y + BAR / 2, net)
        bars.setdefault(terminal, []).append([min(xs) - 0.13, max(xs) + 0.13, y, net])
    pads = [part.at(p) for p in part.pads]
    y0 = min(p[1] for p in pads)
    x0, x1 = min(p[0] for p in pads), max(p[2] for p in pads)
    net = device["g"]
    layout.rect(MET1, x0, y0, x1, y0 + BAR, net)
    centres = [(p[0] + p[2]) / 2 for p in pads]
    for x in centres:
        layout.via1(x, y0 + BAR / 2, net)
    layout.rect(MET2, min(centres) - 0.13, y0, max(centres) + 0.13, y0 + BAR, net)
    bars["g"] = [[min(centres) - 0.13, max(centres) + 0.13, y0 + BAR / 2, net]]
    return bars


def place_rows(layout, placed):
    """Stacks the rows above the hold capacitors; returns each row's rail and extent."""
    rows = {}
    top = HOLD_TOP + 2.0
    for name, kind, entries in ROWS:
        names = [entry.split("@")[0] for entry in entries]
        parts = [placed[n] for n in names]
        base = top + max(p.ring[0] - p.box[1] for p in parts)
        x = 0.0
        for entry, part in zip(entries, parts):
            anchor = ALIGN.get(part.name)
            if anchor:
                x = placed[anchor].left()
            if "@" in entry:
                x = float(entry.split("@")[1])
            part.place(x, base)
            layout.top.add(gdstk.Reference(part.cell, part.offset))
            x = part.right() + CELL_GAP
        rail = (base, base + min(p.ring[1] - p.ring[0] for p in parts))
        bottom = min(p.box[1] + p.offset[1] for p in parts)
        top = max(p.top() for p in parts)
        rows[name] = {"kind": kind, "rail": rail, "bottom": bottom, "top": top, "parts": names}
        top += ROW_GAP
    return rows


class Wiring:
    """Vertical metal 3 tracks, horizontal metal 4 jumpers and the taps they reach."""

    def __init__(self, layout, placed, bars, rows, width):
        self.layout, self.placed, self.bars, self.rows, self.width = layout, placed, bars, rows, width

    def L(self, name):
        return self.placed[name].left()

    def track(self, net, x, taps=(), ys=()):
        layout = self.layout
        points = list(ys)
        vias = []
        for tap in taps:
            if tap[0] == "rail":
                y0, y1 = self.rows[tap[1]]["rail"]
                y = y1 - 0.16
                layout.rect(MET1, x - 0.2, y1 - 0.32, x + 0.2, y1, net)
                layout.via1(x, y, net)
                layout.via2(x, y, net)
                points.append(y)
                continue
            part, terminal = tap
            found = self.bars[part].get(terminal)
            if not found:
                sys.exit(f"{part} has no {terminal} bar")
            for x0, x1, y, bar_net in found:
                if bar_net != net:
                    sys.exit(f"{part}.{terminal} is {bar_net}, not {net}")
                layout.rect(MET2, min(x0, x - 0.185), y - BAR / 2, max(x1, x + 0.185), y + BAR / 2, net)
                if all(abs(y - other) > 0.45 for other in vias):
                    layout.via2(x, y, net)
                    vias.append(y)
                points.append(y)
        layout.rect(MET3, x - TRACK / 2, min(points) - 0.2, x + TRACK / 2, max(points) + 0.2, net)
        return x

    def jumper(self, net, y, xs):
        for x in xs:
            self.layout.via3(x, y, net)
        self.layout.rect(MET4, min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2, net)

    def rails(self):
        for name, row in self.rows.items():
            y0, y1 = row["rail"]
            self.layout.rect(MET1, 0, y0, self.width, y1, "VDD" if row["kind"] == "p" else "VSS")


def place_cap(layout, cell, x_left, y_bottom, mirror=False):
    """Places a MIM cell; returns its plate, top plate and contact strip in layout coordinates."""
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    plate = max(boxes(cell, MET3), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    metal4 = sorted(boxes(cell, MET4), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    top, strip = metal4[-1], metal4[0]
    if mirror:
        origin = (snap(x_left + bx1), snap(y_bottom - by0))
        layout.top.add(gdstk.Reference(cell, origin, rotation=math.pi, x_reflection=True))
        move = lambda b: (origin[0] - b[2], b[1] + origin[1], origin[0] - b[0], b[3] + origin[1])
    else:
        origin = (snap(x_left - bx0), snap(y_bottom - by0))
        layout.top.add(gdstk.Reference(cell, origin))
        move = lambda b: (b[0] + origin[0], b[1] + origin[1], b[2] + origin[0], b[3] + origin[1])
    return {"plate": move(plate), "top": move(top), "strip": move(strip), "box": move((bx0, by0, bx1, by1))}


def place_resistor(layout, cell, x_centre, y_centre):
    """Places a resistor cell turned to run along x; returns its end pads from left to right."""
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    origin = (snap(x_centre + (by0 + by1) / 2), snap(y_centre - (bx0 + bx1) / 2))
    layout.top.add(gdstk.Reference(cell, origin, rotation=math.pi / 2))
    move = lambda b: (origin[0] - b[3], origin[1] + b[0], origin[0] - b[1], origin[1] + b[2])
    pads = sorted(move(b) for b in boxes(cell, MET1))
    marks = [move(b) for b in boxes(cell, RPM)]
    if len(pads) != 2 or len(marks) != 1:
        sys.exit(f"expected two resistor ends and one marker, found {len(pads)} and {len(marks)}")
    return {"pads": pads, "marker": marks[0], "box": move((bx0, by0, bx1, by1))}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spice", default="spice/cds_amp.spice")
    parser.add_argument("--out", default="build/layout/cds_amp.gds")
    args = parser.parse_args()

    ports, devices = parse_spice(args.spice)

    # devices from the generators
    pieces = {}
    requests = []
    for device in devices.values():
        if device["model"].startswith(("cap_mim", "res_")):
            requests.append((device["model"], device["w"], device["l"], 1))
            continue
        for name, nf, finger_w in split_device(device):
            pieces[name] = (device, nf, finger_w)
            requests.append((device["model"], finger_w, device["l"], nf))
    with tempfile.TemporaryDirectory() as workdir:
        cells = generate(requests, pathlib.Path(workdir))

    placed = {}
    for name, (device, nf, finger_w) in pieces.items():
        placed[name] = Mos(name, device, cells[(device["model"], finger_w, device["l"], nf)], nf, finger_w)
    in_rows = [entry.split("@")[0] for _, _, entries in ROWS for entry in entries]
    missing = sorted(set(placed) - set(in_rows))
    unknown = sorted(set(in_rows) - set(placed))
    if missing or unknown:
        sys.exit(f"row plan differs from the netlist: missing {missing}, unknown {unknown}")

    layout = Layout()
    caps = {d["name"]: d for d in devices.values() if d["model"].startswith("cap_mim")}
    cap_cell = lambda d: cells[(d["model"], d["w"], d["l"], 1)]

    # hold capacitors, the supply side of each column shared
    holds = {d["top"]: d for d in caps.values() if d["w"] > 20}
    if sorted(holds) != ["cn", "cp", "nb", "pb"]:
        sys.exit(f"expected four hold capacitors, found {sorted(holds)}")
    hold_w = max(cap_cell(d).bounding_box()[1][0] - cap_cell(d).bounding_box()[0][0] for d in holds.values())
    hold_h = max(cap_cell(d).bounding_box()[1][1] - cap_cell(d).bounding_box()[0][1] for d in holds.values())
    width = snap(2 * hold_w + PLATE_GAP)
    hold = {}
    for net, column, row in (("nb", 0, 0), ("cn", 0, 1), ("pb", 1, 0), ("cp", 1, 1)):
        supply = holds[net]["bottom"]
        if supply != ("VSS" if column == 0 else "VDD"):
            sys.exit(f"hold capacitor on {net} returns to {supply}")
        x_left = column * (hold_w + PLATE_GAP)
        y_bottom = HOLD_TOP - hold_h - (1 - row) * (hold_h + PLATE_GAP)
        hold[net] = place_cap(layout, cap_cell(holds[net]), x_left, y_bottom, mirror=column == 0)

    # plates are reached from metal 4 only, because metal 3 must keep clear of the MIM layer
    for lower, upper, supply, x in (("nb", "cn", "VSS", 0.4), ("pb", "cp", "VDD", width - 0.4)):
        strips = [hold[lower]["strip"], hold[upper]["strip"]]
        layout.rect(MET4, min(b[0] for b in strips), strips[0][1], max(b[2] for b in strips), strips[1][3], supply)
        layout.rect(MET4, min(x - 0.3, strips[1][0]), strips[1][3] - 0.5, max(x + 0.3, strips[1][2]), 1.9, supply)
        layout.via3(x, 1.7, supply)

    rows = place_rows(layout, placed)
    bars = {name: wire_mos(layout, part) for name, part in placed.items()}
    wiring = Wiring(layout, placed, bars, rows, width)
    wiring.rails()
    T, J, L = wiring.track, wiring.jumper, wiring.L

    # column load, across the cell between the hold capacitors and the switch rows
    loads = [d for d in devices.values() if d["model"].startswith("res_")]
    if len(loads) != 1 or sorted(loads[0]["ends"]) != ["VSS", "sk"] or loads[0]["body"] != "VSS":
        sys.exit("expected one load resistor from sk to VSS")
    sink = loads[0]
    load = place_resistor(layout, cells[(sink["model"], sink["w"], sink["l"], 1)], width / 2, LOAD_Y)

    # the marker spans the pitch, so the loads of neighbouring columns share it rather than
    # leave 0.44 um between their markers, where rpm.2 asks for 0.84 um
    marker = load["marker"]
    layout.rect(RPM, width / 2 - PITCH / 2, marker[1], width / 2 + PITCH / 2, marker[3])
    ground_x, sk_x = [snap((pad[0] + pad[2]) / 2) for pad in load["pads"]]
    layout.rect(MET1, ground_x - 0.2, LOAD_Y, ground_x + 0.2, rows["hold_n"]["rail"][1], "VSS")
    layout.rect(MET1, sk_x - 0.13, LOAD_Y, sk_x + 0.13, 0.8, "sk")
    layout.via1(sk_x, 0.8, "sk")
    layout.via2(sk_x, 0.8, "sk")

    # wells over the pfet rows
    groups = [["hold_p"], ["cascode"] + [f"fold{k}" for k in range(5)]]
    for group in groups:
        parts = [placed[n] for g in group for n in rows[g]["parts"]]
        layout.rect(NWELL, min(p.left() for p in parts), min(rows[g]["bottom"] for g in group),
                    max(p.right() for p in parts), max(rows[g]["top"] for g in group))

    # cds capacitor array
    units = {d["name"]: d for d in caps.values() if d["w"] < 20}
    cs = sorted(n for n, d in units.items() if d["bottom"] == "ci")
    cf = sorted(n for n, d in units.items() if d["bottom"] == "OUT")
    if len(cs) != 3 or len(cf) != 1 or any(units[n]["top"] != "x" for n in cs + cf):
        sys.exit("expected three Cs units and one Cf unit on x")
    unit_cell = cap_cell(units[cf[0]])
    if any(cap_cell(units[n]) is not unit_cell for n in cs):
        sys.exit("Cs and Cf units differ")
    (ux0, uy0), (ux1, uy1) = unit_cell.bounding_box()
    unit_w, unit_h = ux1 - ux0, uy1 - uy0
    array_y = snap(rows["fold4"]["top"] + 3.0)
    columns = [1.4, 1.4 + unit_w + 2.4, 1.4 + 2 * unit_w + 4.6]
    pattern = {1: cs[0], 2: cs[1], 3: cf[0], 6: cs[2]}
    side = {name: units[name]["bottom"] for name in pattern.values()}
    array = {}
    for row in range(8):
        for column in range(3):
            y = array_y + row * (unit_h + PLATE_GAP)
            mirror = column == 2 or column == 1 and side.get(pattern.get(row)) == "OUT"
            array[row, column] = place_cap(layout, unit_cell, columns[column], y, mirror=mirror)
    x_main = snap(columns[1] + unit_w / 2)
    out_gap = snap(columns[1] - 1.2)
    ci_strap = snap(columns[2] - 1.0)

    # supplies
    T("VSS", 0.4, [("rail", r) for r in ("hold_n", "tail", "sink", "pair", "mirror")], ys=[1.7, array_y - 2.4])
    T("VDD", width - 0.4, [("rail", r) for r in ("hold_p", "cascode", "fold0", "fold1", "fold2", "fold3", "fold4")],
      ys=[1.7])

    # hold switches and their capacitors
    T("VBN", 1.2, [("xhbn", "d")], ys=[3.0])
    T("VCN", 1.2, [("xhcn", "d")], ys=[6.4])
    T("VBP", 6.5, [("xhbp", "d")], ys=[3.0])
    T("VCP", 8.4, [("xhcpn", "d"), ("xhcpp", "d")])
    nb = T("nb", 3.45, [("xhbn", "s"), ("xhbnd", "s"), ("xhbnd", "d"), ("xtail.0", "g"), ("xtail.1", "g"),
                        ("xtail.2", "g"), ("xtail.3", "g")], ys=[2.5, 20.9])
    cn = T("cn", 4.26, [("xhcn", "s"), ("xhcnd", "s"), ("xhcnd", "d"), ("xna", "g"), ("xnb", "g")], ys=[0.6])
    T("pb", 7.7, [("xhbp", "s")], ys=[8.6])
    pb = T("pb", 22.15, [("xsa.%d" % k, "g") for k in range(5)] + [("xsb.%d" % k, "g") for k in range(5)],
           ys=[2.5, 8.6])
    J("pb", 8.6, [7.7, pb])
    T("cp", 11.5, [("xhcpn", "s"), ("xhcpp", "s")], ys=[7.2])
    cp = T("cp", 25.5, [("xca", "g"), ("xcb", "g")], ys=[0.6, 7.2])
    J("cp", 7.2, [11.5, cp])
    for net, x in (("cn", cn), ("cp", cp)):
        top = hold[net]["top"]
        layout.rect(MET4, x - 0.3, top[3] - 0.5, x + 0.3, 0.8, net)
        layout.rect(MET4, min(x - 0.3, top[0] + 0.5), top[3] - 0.5, max(x + 0.3, top[0] + 1.1), top[3], net)
        layout.via3(x, 0.6, net)
    for net, x, land in (("nb", nb, nb), ("pb", 26.5, pb)):
        top = hold[net]["top"]
        y = (top[1] + top[3]) / 2
        layout.via4(x, y, net)
        layout.rect(MET5, x - 0.8, y, x + 0.8, 3.3, net)
        layout.rect(MET5, min(x, land) - 0.8, 1.7, max(x, land) + 0.8, 3.3, net)
        layout.via4(land, 2.5, net)
        layout.via3(land, 2.5, net)

    # control inverters
    T("HOLD", 1.95, [("xhbn", "g")], ys=[3.9])
    T("HOLD", 12.9, [("xhbp", "g"), ("xhcpn", "g"), ("xhldn", "g"), ("xhldp", "g")], ys=[3.9])
    J("HOLD", 3.9, [1.95, 12.9])
    T("holdb", 2.75, [("xhbnd", "g"), ("xhcn", "g")], ys=[4.6])
    T("holdb", 14.4, [("xhldn", "d"), ("xhldp", "d"), ("xhlddn", "g"), ("xhlddp", "g"), ("xhcpp", "g")], ys=[4.6])
    J("holdb", 4.6, [2.75, 14.4])
    T("holdd", 5.71, [("xhcnd", "g")], ys=[7.9])
    T("holdd", 17.8, [("xhlddn", "d"), ("xhlddp", "d")], ys=[7.9])
    J("holdd", 7.9, [5.71, 17.8])
    T("PD", 19.7, [("xpdbn", "g"), ("xpdbp", "g")] + [(n, "g") for n in ("xswa.0", "xswa.1", "xswb.0", "xswb.1")])
    T("pdb", 21.2, [("xpdbn", "d"), ("xpdbp", "d"), ("xssw", "g")], ys=[21.8])
    T("pdb", 2.0, [("xtsw", "g")], ys=[21.8])
    J("pdb", 21.8, [2.0, 21.2])
    T("AZ", 23.1, [("xazbn", "g"), ("xazbp", "g")])
    T("azb", 24.6, [("xazbn", "d"), ("xazbp", "d"), ("xazdn", "g"), ("xazdp", "g")], ys=[7.9])
    # X runs between the gate lines of the AZ switch and its dummy, which swing in opposite
    # directions when AZ opens, so their couplings to X (about 1.05 fF each) cancel.
    T("azb", 35.5, [("xaz", "g")], ys=[7.9])
    J("azb", 7.9, [24.6, 35.5])
    T("azd", 28.0, [("xazdn", "d"), ("xazdp", "d")], ys=[8.6])
    T("azd", 38.7, [("xazd", "g")], ys=[8.6])
    J("azd", 8.6, [28.0, 38.7])
    T("CIN", 29.9, [("xcinbn", "g"), ("xcinbp", "g")])
    T("cinb", 31.4, [("xcinbn", "d"), ("xcinbp", "d"), ("xcindn", "g"), ("xcindp", "g")])
    T("cind", 34.8, [("xcindn", "d"), ("xcindp", "d"), ("xcin", "g")])

    # tail, sink and column switches
    T("td", 17.0, [("xtail.0", "d"), ("xtail.1", "d"), ("xtail.2", "d"), ("xtail.3", "d"), ("xtsw", "s")])
    T("tail", 1.2, [("xtsw", "d"), ("xin1.0", "s"), ("xin2.0", "s"), ("xin2.1", "s"), ("xin1.1", "s")])
    T("sk", 23.1, [("xssw", "s")], ys=[18.5])
    T("sk", 33.6, [("xisink", "d")], ys=[18.5])
    T("sk", sk_x, [], ys=[0.8, 18.5])
    J("sk", 18.5, [23.1, 33.6, sk_x])
    T("nb", 32.8, [("xisink", "g")], ys=[20.9])
    J("nb", 20.9, [nb, 32.8])
    T("COL", 27.7, [("xssw", "d"), ("xclamp", "d"), ("xcin", "d")], ys=[17.2])
    T("FLUSH", 26.6, [("xclamp", "g")], ys=[19.3])
    ci = T("ci", 30.2, [("xcin", "s")], ys=[array_y - 2.4])

    # input pair, mirror and cascodes
    T("fb", 12.0, [("xin1.0", "d")], ys=[23.9])
    T("fb", 33.0, [("xin1.1", "d"), ("xcb", "s")], ys=[23.9])
    J("fb", 23.9, [12.0, 33.0])
    T("fb", 27.72, [("xswb.0", "d"), ("xswb.1", "d"), ("xcb", "s")])
    T("fa", 21.34, [("xin2.0", "d"), ("xin2.1", "d"), ("xswa.0", "d"), ("xswa.1", "d")])
    T("fa", 6.13, [("xca", "s"), ("xswa.0", "d")])
    T("VREF", 18.8, [("xin2.0", "g"), ("xin2.1", "g")], ys=[32.0])
    T("x", 8.0, [("xin1.0", "g")], ys=[32.6])
    T("x", x_main, [], ys=[32.6, 44.5, array_y - 2.4])
    J("x", 32.6, [8.0, x_main])
    T("x", 37.6, [("xin1.1", "g"), ("xaz", "s"), ("xazd", "s"), ("xazd", "d")], ys=[44.5])
    J("x", 44.5, [x_main, 37.6])
    T("ba", 12.0, [("xma", "d"), ("xna", "s")])
    T("bb", 23.0, [("xnb", "s"), ("xmb", "d")])
    T("md", 14.4, [("xna", "d"), ("xma", "g"), ("xmb", "g")])
    T("md", 5.0, [("xma", "g"), ("xca", "d")])
    T("OUT", 18.0, [("xnb", "d")], ys=[37.5])
    T("OUT", 31.0, [("xcb", "d"), ("xaz", "d")], ys=[37.5])
    out = T("OUT", out_gap, [], ys=[37.5, array_y - 2.4])
    J("OUT", 37.5, [out, 18.0, 31.0])
    T("sa", 10.6, [("xswa.0", "s"), ("xswa.1", "s")] + [("xsa.%d" % k, "d") for k in range(5)])
    T("sb", 28.0, [("xswb.0", "s"), ("xswb.1", "s")] + [("xsb.%d" % k, "d") for k in range(5)])

    # array wiring: x on metal 5 over the active column, OUT on metal 5 and ci on metal 4 beside it
    low = array_y - 2.4
    rows_to = lambda net: [r for r, n in pattern.items() if side[n] == net]
    centre = lambda r: (array[r, 1]["plate"][1] + array[r, 1]["plate"][3]) / 2
    for net, x, top in (("x", x_main, max(pattern)), ("OUT", out_gap, max(rows_to("OUT")))):
        layout.via3(x, low, net)
        layout.via4(x, low, net)
        layout.rect(MET5, x - 0.8, low, x + 0.8, centre(top) + 0.8, net)
    for r in pattern:
        layout.via4(x_main, centre(r), "x")
    for r in rows_to("OUT"):
        layout.via4(out_gap, centre(r), "OUT")
        layout.rect(MET4, out_gap, centre(r) - 1, array[r, 1]["strip"][2] - 0.1, centre(r) + 1, "OUT")
    layout.via3(ci, low, "ci")
    layout.rect(MET4, ci - 0.2, low - 0.2, ci_strap + 0.3, low + 0.2, "ci")
    layout.rect(MET4, ci_strap - 0.3, low - 0.2, ci_strap + 0.3, centre(max(rows_to("ci"))) + 1, "ci")
    for r in rows_to("ci"):
        layout.rect(MET4, array[r, 1]["strip"][0] + 0.1, centre(r) - 1, ci_strap, centre(r) + 1, "ci")

    # dummies: each shorted on metal 4 and tied to VSS through its neighbours
    for row in range(8):
        y = centre(row)
        for column in range(3):
            unit = array[row, column]
            if column == 1 and row in pattern:
                continue
            a, b = sorted((unit["top"], unit["strip"]))
            layout.rect(MET4, a[2] - 0.2, y - 2, b[0] + 0.2, y + 2, "VSS")
        left, middle, right = array[row, 0], array[row, 1], array[row, 2]
        layout.rect(MET4, 0.2, y - 2, left["top"][0] + 0.2, y + 2, "VSS")
        layout.rect(MET4, right["top"][2] - 0.2, y - 2, width - 0.2, y + 2, "VSS")
        if row not in pattern:
            layout.rect(MET4, left["strip"][2] - 0.2, y - 2, middle["top"][0] + 0.2, y + 2, "VSS")
        if row == 7:
            layout.rect(MET4, middle["strip"][2] - 0.2, y - 2, right["strip"][0] + 0.2, y + 2, "VSS")
    for x0 in (0.2, width - 1.0):
        layout.rect(MET4, x0, low - 0.2, x0 + 0.8, array[7, 0]["plate"][3], "VSS")
    layout.via3(0.4, low, "VSS")

    # ports and the probe on x
    marks = {"VDD": (width - 0.4, 10.0), "VSS": (0.4, 10.0), "COL": (27.7, 17.0), "OUT": (out, 50.0),
             "VREF": (18.8, 31.8), "AZ": (23.1, 4.0), "CIN": (29.9, 4.0), "PD": (19.7, 10.0),
             "HOLD": (12.9, 4.0), "FLUSH": (26.6, 19.0), "VBN": (1.2, 2.8), "VBP": (6.5, 2.8),
             "VCN": (1.2, 6.2), "VCP": (8.4, 4.0), "x": (x_main, 50.0)}
    if sorted(set(ports)) != sorted(set(marks) - {"x"}):
        sys.exit(f"ports {ports} are not all labelled")
    for text, (x, y) in marks.items():
        layout.label(MET3, text, x, y)

    # the held gates, so that a bench can probe them on the extracted core
    for net in ("nb", "pb", "cn", "cp"):
        layer, box = next((layer, box) for layer, name, box in layout.shapes
                          if name == net and layer in (MET1, MET2, MET3))
        layout.label(layer, net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    layout.check()
    out_path = pathlib.Path(args.out)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("cds_amp")
    library.add(layout.top, *layout.top.dependencies(True))
    library.write_gds(str(out_path))
    (bx0, by0), (bx1, by1) = layout.top.bounding_box()
    print(f"cds_amp: {bx1 - bx0:.2f} x {by1 - by0:.2f} um, {out_path}")


if __name__ == "__main__":
    main()
