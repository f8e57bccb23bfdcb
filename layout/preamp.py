import os
import re
import sys
import tempfile
from pathlib import Path

os.environ.setdefault("PYTHONPYCACHEPREFIX", tempfile.mkdtemp(prefix="pycache"))
sys.dont_write_bytecode = True

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

ACTIV, GATPOLY, PSD, CONT, NWELL = (1, 0), (5, 0), (14, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = {3: (30, 25), 4: (50, 25)}

TRUNK_PITCH = 2.0
TRUNK_WIDTH = 0.8
ROW_GAP = 1.0
TAP = 0.78


# netlist

def read_devices(path):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        devices[words[0].lower()] = {"nets": plain[:-1], "model": plain[-1],
                                     **{key: microns(value) for key, value in params.items()}}
    return devices


def microns(value):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    value = value.lower()
    if value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]]
    return float(value)


# kit cells

class Kit:
    def __init__(self, library):
        self.layout = db.Layout()
        self.library = library
        self.cells = {}

    def cell(self, name, **params):
        key = (name,) + tuple(sorted(params.items()))
        if key in self.cells:
            return self.cells[key]
        text = {k: (f"{v:g}u" if isinstance(v, float) else str(v)) for k, v in params.items()}
        source = self.layout.create_cell(name, "SG13_dev", text)
        label = "_".join([name] + [f"{k}{v}" for k, v in sorted(text.items())]).replace(".", "p")
        target = gdstk.Cell(label)
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            for shape in source.shapes(index).each():
                if shape.is_text():
                    continue
                points = [(p.x * 1e-3, p.y * 1e-3) for p in shape.polygon.each_point_hull()]
                target.add(gdstk.Polygon(points, info.layer, info.datatype))
        self.library.add(target)
        self.cells[key] = target
        return target

    def geometry(self, cell, layer):
        boxes = set()
        for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
        return sorted(boxes)


# drawing

class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.points = {}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def via(self, level, x, y, size=0.19):
        self.box(VIA[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, low, high, x, y, half=0.25):
        # landing pads on each level between, vias centred
        for level in range(low, high + 1):
            self.box(METAL[level], x - half, y - half, x + half, y + half)
        for level in range(low, high):
            self.via(level, x, y)

    def connect(self, net, x, y, level):
        self.points.setdefault(net, []).append((x, y, level))


def mos(kit, draw, kind, x0, y0, width, length, fingers, nets, dummies=0):
    """One row of fingers; nets = (gate, source, drain); dummies at each end tie to the source."""
    total = fingers + 2 * dummies
    cell = kit.cell(kind, w=width * total, l=length, ng=total)
    draw.cell.add(gdstk.Reference(cell, (x0, y0)))
    strips = [(x0 + (a + c) / 2) for a, b, c, d in kit.geometry(cell, METAL[1])]
    polys = [(x0 + a, x0 + c) for a, b, c, d in kit.geometry(cell, GATPOLY)]
    gate, source, drain = nets
    top = y0 + width

    # strips: dummies' outer sides on the source, then source and drain in turn
    roles = []
    for index in range(len(strips)):
        inner = index - dummies
        if inner < 0 or inner > fingers:
            roles.append("s")
        else:
            roles.append("s" if inner % 2 == 0 else "d")

    # sources down to a bar
    sources = [x for x, role in zip(strips, roles) if role == "s"]
    for x in sources:
        draw.box(METAL[1], x - 0.08, y0 - 0.3, x + 0.08, y0)
    bar = (y0 - 0.62, y0 - 0.3)
    left, right = min(sources) - 0.15, max(sources) + 0.15
    draw.box(METAL[1], left, bar[0], right, bar[1])
    draw.box(METAL[2], left, bar[0], right, bar[1])
    for x in sources:
        draw.via(1, x, sum(bar) / 2)
    draw.connect(source, right, sum(bar) / 2, 2)

    # drains to a bar across the middle
    drains = [x for x, role in zip(strips, roles) if role == "d"]
    middle = y0 + width / 2
    for x in drains:
        draw.box(METAL[1], x - 0.15, middle - 0.25, x + 0.15, middle + 0.25)
        draw.via(1, x, middle)
    draw.box(METAL[2], min(drains) - 0.3, middle - 0.25, max(drains) + 0.3, middle + 0.25)
    draw.connect(drain, max(drains) + 0.3, middle, 2)

    # gates to a strap over the top
    used = polys[dummies:len(polys) - dummies]
    centres = [(a + b) / 2 for a, b in used]
    draw.box(GATPOLY, min(used[0][0], centres[0] - 0.18), top + 0.10, max(used[-1][1], centres[-1] + 0.18), top + 0.54)
    for x in centres:
        draw.box(CONT, x - 0.08, top + 0.25, x + 0.08, top + 0.41)
    reach = max(0.15, 0.2 - (centres[-1] - centres[0]) / 2)
    draw.box(METAL[1], centres[0] - reach, top + 0.20, centres[-1] + reach, top + 0.46)
    draw.box(METAL[2], centres[0] - reach, top + 0.20, centres[-1] + reach, top + 0.46)
    for x in sorted(set(centres[::4] + [centres[-1]])):
        draw.via(1, x, top + 0.33)
    draw.connect(gate, centres[-1] + 0.15, top + 0.33, 2)

    # dummy gates down to the source bar
    for a, b in polys[:dummies] + polys[len(polys) - dummies:]:
        x = (a + b) / 2
        draw.box(GATPOLY, a, y0 - 0.70, b, y0)
        draw.box(GATPOLY, x - 0.15, y0 - 0.70, x + 0.15, y0 - 0.22)
        draw.box(CONT, x - 0.08, y0 - 0.54, x + 0.08, y0 - 0.38)
    return max(x0 + c for a, b, c, d in kit.geometry(cell, ACTIV))


def tap_column(kit, draw, x0, y0, length, down_to):
    """Upright substrate tie, joined in metal1 to the vss bar at down_to."""
    cell = kit.cell("ptap1", w=TAP, l=length)
    draw.cell.add(gdstk.Reference(cell, (x0, y0)))
    x = x0 + TAP / 2
    draw.box(METAL[1], x - 0.25, down_to - 0.25, x + 0.25, y0 + length - 0.1)
    draw.via(1, x, down_to)


def tap_strip(kit, draw, kind, x0, y0, length, net):
    cell = kit.cell(kind, w=length, l=TAP)
    draw.cell.add(gdstk.Reference(cell, (x0, y0)))
    y = y0 + TAP / 2
    draw.box(METAL[1], x0 + 0.1, y - 0.25, x0 + length - 0.1, y + 0.25)
    draw.box(METAL[2], x0 + 0.1, y - 0.25, x0 + length - 0.1, y + 0.25)
    for index in range(int((length - 0.6) // 4) + 1):
        draw.via(1, x0 + 0.3 + 4 * index, y)
    draw.via(1, x0 + length - 0.3, y)
    draw.connect(net, x0 + length - 0.1, y, 2)


def split(fingers, most):
    rows = -(-fingers // most)
    return [fingers // rows + (1 if index < fingers % rows else 0) for index in range(rows)]


# blocks

def transistors(kit, draw, devices, column):
    """Every transistor of the amplifier in one column, NMOS below and PMOS above."""
    y = 0.0
    right = 0.0

    def row(name, most, kind, dummies=0):
        nonlocal y, right
        device = devices[name]
        drain, gate, source, _ = device["nets"]
        ng = int(device.get("ng", 1))
        finger = device["w"] / ng
        for count in split(ng, most):
            y += 0.62 + ROW_GAP
            end = mos(kit, draw, kind, column, y, finger, device["l"], count, (gate, source, drain), dummies)
            right = max(right, end)
            y += finger + 0.54 + ROW_GAP
            yield

    def ptap():
        nonlocal y
        tap_strip(kit, draw, "ptap1", column - 2.0, y, WIDTH + 4.0, "vss")
        y += TAP

    def ntap(net):
        nonlocal y
        tap_strip(kit, draw, "ntap1", column - 2.0, y, WIDTH + 4.0, net)
        y += TAP

    # substrate ties between every NMOS row
    nmos = [("xm4", 30, 0), ("xm4c", 60, 0), ("xmrep", 60, 0), ("xm1", 70, 1), ("xm1c", 80, 0)]
    ptap()
    for name, most, dummies in nmos:
        for _ in row(name, most, "nmos", dummies):
            ptap()
    nmos_top = y

    # folded cascode in a well of its own on the fold node
    y += 3.0
    well = y
    ntap("fold")
    for _ in row("xm3", 80, "pmos"):
        ntap("fold")
    draw.box(NWELL, column - 3.0, well - 1.0, column + WIDTH + 3.0, y + 1.0)

    # source and its cascode in the vdd well
    y += 4.0
    well = y
    ntap("vdd")
    for name in ("xm2c", "xm2"):
        for _ in row(name, 50, "pmos"):
            ntap("vdd")
    draw.box(NWELL, column - 3.0, well - 1.0, column + WIDTH + 3.0, y + 1.0)
    return nmos_top, y


def width_of(kit, devices):
    widest = 0.0
    table = [("xm4", 30, "nmos", 0), ("xm4c", 60, "nmos", 0), ("xmrep", 60, "nmos", 0), ("xm1", 70, "nmos", 1),
             ("xm1c", 80, "nmos", 0), ("xm3", 80, "pmos", 0), ("xm2c", 50, "pmos", 0), ("xm2", 50, "pmos", 0)]
    for name, most, kind, dummies in table:
        device = devices[name]
        ng = int(device.get("ng", 1))
        count = max(split(ng, most)) + 2 * dummies
        pitch = device["l"] + (0.38 if device["l"] >= 0.5 else 0.38)
        widest = max(widest, count * pitch + 0.5)
    return widest


def resistors(kit, draw, devices, x0, y0):
    """Rf, the Rpz units and the replica units interleaved in one row, a dummy at each end."""
    rf = [name for name in devices if name == "xrf"]
    rpz = sorted(name for name in devices if name.startswith("xrpz"))
    replica = sorted(name for name in devices if name.startswith("xrfr"))
    others = []
    for pair in zip(rpz, replica):
        others += pair
    others += rpz[len(replica):] + replica[len(rpz):]
    half = len(others) // 2
    order = ["dummy"] + others[:half] + rf + others[half:] + ["dummy"]

    unit = devices[rf[0]]
    length, width = unit["l"], unit["w"]
    cell = kit.cell("nmos", w=width, l=length, ng=1)
    active = kit.geometry(cell, ACTIV)
    poly = kit.geometry(cell, GATPOLY)[0]
    ends = sorted((a + c) / 2 for a, b, c, d in active)
    ends = ends[0], ends[-1]
    span = max(c for a, b, c, d in active)
    pitch = 2.4
    tab = poly[3] + 0.5

    # bars: below for the first terminal, above for the second, gates across the middle
    below = {"out": y0 - 1.6, "vgf": y0 - 2.8, "vss": y0 - 4.0}
    above = {"in": y0 + span + 1.6, "pz": y0 + span + 2.8, "rep": y0 + span + 4.0}
    gates = {"vgf": y0 + span / 2, "vss": y0 + span / 4}
    last = x0 + pitch * (len(order) - 1)
    for bars in (below, above):
        for net, y in bars.items():
            draw.box(METAL[2], x0 - 3.2, y - 0.25, last + 2.0, y + 0.25)
            draw.stack(2, 4, x0 - 1.5, y)
            draw.connect(net, x0 - 1.5, y, 4)
    for net, y in gates.items():
        draw.box(METAL[2], x0 - 1.5, y - 0.25, last + 0.5, y + 0.25)
        draw.stack(2, 4, x0 - 1.5, y)
        draw.connect(net, x0 - 1.5, y, 4)

    # substrate ties on both sides of the row
    tap_column(kit, draw, x0 - 3.2, y0, span, below["vss"])
    tap_column(kit, draw, last + 1.2, y0, span, below["vss"])

    for index, name in enumerate(order):
        x = x0 + pitch * index
        # turned upright: the device's length runs up the row
        draw.cell.add(gdstk.Reference(cell, (x, y0), rotation=1.5707963267948966))
        gate_y = y0 + (span / 4 if name == "dummy" else span / 2)
        tab_x = x - tab
        draw.box(GATPOLY, x - poly[3] + 0.1, gate_y - 0.2, tab_x - 0.2, gate_y + 0.2)
        draw.box(CONT, tab_x - 0.08, gate_y - 0.08, tab_x + 0.08, gate_y + 0.08)
        draw.box(METAL[1], tab_x - 0.2, gate_y - 0.2, tab_x + 0.2, gate_y + 0.2)
        draw.via(1, tab_x, gate_y)
        low, high = y0 + ends[0], y0 + ends[1]
        pad = x - 0.15
        draw.box(METAL[1], pad - 0.15, low - 0.2, pad + 0.15, low + 0.2)
        draw.box(METAL[1], pad - 0.15, high - 0.2, pad + 0.15, high + 0.2)
        if name == "dummy":
            # shorted: both ends and the gate on vss
            draw.box(METAL[1], pad - 0.15, low, pad + 0.15, high)
            first, second = "vss", None
        else:
            first, _, second, _ = devices[name]["nets"]
        target = below[first]
        draw.box(METAL[1], pad - 0.15, target - 0.2, pad + 0.15, low)
        draw.via(1, pad, target)
        if second is None:
            continue
        target = above[second]
        draw.box(METAL[1], pad - 0.15, high, pad + 0.15, target + 0.2)
        draw.via(1, pad, target)
    return last + 2.0, y0 + span + 5.0


def capacitors(kit, draw, devices, x0, y0, across=3):
    """MIM units side by side, Cf among the Cpz units, rows under a top-plate strap each."""
    cpz = sorted(name for name in devices if name.startswith("xcpz"))
    order = cpz[:across // 2] + ["xcf"] + cpz[across // 2:]
    size = max(devices[name]["w"] for name in order)
    height = max(devices[name]["l"] for name in order)
    pitch = size + 2.0
    last = x0 + pitch * (min(across, len(order)) - 1) + size

    for start in range(0, len(order), across):
        bottom = {"pz": y0 - 2.2, "in": y0 - 3.4}
        strap = y0 + height + 3.0
        for index, name in enumerate(order[start:start + across]):
            device = devices[name]
            cell = kit.cell("cmim", w=device["w"], l=device["l"])
            x = x0 + pitch * index
            draw.cell.add(gdstk.Reference(cell, (x, y0)))
            top_net, bottom_net = device["nets"][:2]
            # bottom plate: a metal5 tab below the plate down to its bar
            centre = x + device["w"] / 2
            target = bottom[bottom_net]
            draw.box(METAL[5], centre - 0.6, target - 0.3, centre + 0.6, y0 - 0.6)
            draw.via(4, centre - 0.25, target)
            draw.via(4, centre + 0.25, target)
            # top plate: topmetal1 up to the strap
            draw.box(METAL[6], centre - 1.5, y0 + device["l"] - 0.275, centre + 1.5, strap + 1.0)

        nets = {device_net for name in order[start:start + across] for device_net in devices[name]["nets"][1:2]}
        for net in sorted(nets):
            y = bottom[net]
            draw.box(METAL[4], x0 - 1.5, y - 0.3, last, y + 0.3)
            draw.connect(net, x0 - 1.5, y, 4)
        draw.box(METAL[6], x0 - 3.0, strap - 1.0, last, strap + 1.0)
        draw.box(METAL[5], x0 - 3.0, strap - 1.0, x0 - 1.0, strap + 1.0)
        draw.via(5, x0 - 2.0, strap, size=0.42)
        draw.stack(4, 5, x0 - 2.0, strap, half=0.6)
        draw.connect("out", x0 - 2.0, strap, 4)
        y0 = strap + 6.0
    return last, y0


def trunks(draw, x0, order):
    """One metal3 trunk a net, landed on by every bar that names it; returns the port labels."""
    for index, net in enumerate(order):
        x = x0 + TRUNK_PITCH * index
        ends = draw.points.get(net, [])
        if not ends:
            continue
        ys = [y for _, y, _ in ends]
        draw.box(METAL[3], x - TRUNK_WIDTH / 2, min(ys) - 0.4, x + TRUNK_WIDTH / 2, max(ys) + 0.4)
        for end_x, y, level in ends:
            if level == 2:
                draw.box(METAL[2], min(end_x, x) - 0.05, y - 0.25, max(end_x, x + 0.4), y + 0.25)
                draw.via(2, x, y)
            else:
                draw.box(METAL[4], min(end_x, x - 0.4), y - 0.3, max(end_x, x) + 0.05, y + 0.3)
                draw.via(3, x, y)
        draw.cell.add(gdstk.Label(net, (x, (min(ys) + max(ys)) / 2), layer=TEXT[3][0], texttype=TEXT[3][1]))


PORTS = "vdd vss in gate out pz fold gfilt gcfilt g1c g3 nc nd vgf rep".split()


def main():
    devices = read_devices(ROOT / "cells/preamp_core.sp")
    library = gdstk.Library("preamp_core", unit=1e-6, precision=1e-9)
    kit = Kit(library)
    top = gdstk.Cell("preamp_core")
    library.add(top)
    draw = Drawing(top)

    global WIDTH
    WIDTH = width_of(kit, devices)
    nmos_top, height = transistors(kit, draw, devices, 3.0)
    nets = ["vss", "snk", "nc", "nd", "out", "rep", "gate", "src1", "g1c", "fold", "g3",
            "gcfilt", "src", "gfilt", "vdd", "in", "pz", "vgf"]
    channel = 3.0 + WIDTH + 5.0
    blocks = channel + TRUNK_PITCH * len(nets) + 3.0
    _, resistor_top = resistors(kit, draw, devices, blocks + 2.0, 6.0)
    capacitors(kit, draw, devices, blocks + 2.0, resistor_top + 6.0)
    trunks(draw, channel, nets)

    internal = set(nets) - set(PORTS)
    missing = [net for net in PORTS if net not in draw.points]
    if missing:
        sys.exit(f"no wire drawn for the ports {' '.join(missing)}")
    del internal

    output = ROOT / "build/gds/preamp_core.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    print(f"wrote {output.relative_to(ROOT)}: {top.bounding_box()[1][0]:.1f} x {top.bounding_box()[1][1]:.1f} um")


if __name__ == "__main__":
    main()
