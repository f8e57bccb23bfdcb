import math
import os
import re
import sys
import tempfile
from pathlib import Path

# compiled kit modules go to a temporary folder, never into the kit or the repository
sys.pycache_prefix = os.environ.get("PYTHONPYCACHEPREFIX") or os.path.join(tempfile.gettempdir(), "preamp-pycache")

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = (30, 25)

TRUNK_PITCH = 1.4
TRUNK_WIDTH = 0.6
ROW_GAP = 0.6
TAP = 0.78
DUMMY_GAP = 0.42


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
                points = [(p.x * self.layout.dbu, p.y * self.layout.dbu) for p in shape.polygon.each_point_hull()]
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


def row(kit, kind, width, length, source, strips, dummies):
    """The PCells of one row as (cell, offset, net of each strip, indices of its dummy gates)."""
    fingers = len(strips) - 1
    if not dummies or strips[0] == strips[-1] == source:
        total = fingers + 2 * dummies
        ends = [source] * dummies
        spare = set(range(dummies)) | set(range(total - dummies, total))
        return [(kit.cell(kind, w=width * total, l=length, ng=total), 0.0, ends + strips + ends, spare)]

    # a row that ends on a drain keeps its dummies on their own active, so they stay shorted
    spare = kit.cell(kind, w=width * dummies, l=length, ng=dummies)
    main = kit.cell(kind, w=width * fingers, l=length, ng=fingers)
    step = extent(kit, spare) + DUMMY_GAP
    ends = [source] * (dummies + 1)
    return [(spare, 0.0, ends, set(range(dummies))), (main, step, strips, set()),
            (spare, step + extent(kit, main) + DUMMY_GAP, ends, set(range(dummies)))]


def extent(kit, cell):
    return max(c for a, b, c, d in kit.geometry(cell, ACTIV))


def mos(kit, draw, kind, x0, y0, width, length, nets, dummies=0):
    """One row of fingers; nets = (gate, source, net of each diffusion strip), dummies at each end
    on the source."""
    gate, source, strips = nets
    xs, owners, used, spare = [], [], [], []
    for cell, offset, row_nets, dummy in row(kit, kind, width, length, source, strips, dummies):
        draw.cell.add(gdstk.Reference(cell, (x0 + offset, y0)))
        found = [x0 + offset + (a + c) / 2 for a, b, c, d in kit.geometry(cell, METAL[1])]
        if len(found) != len(row_nets):
            sys.exit(f"{len(found)} metal1 strips in {cell.name}, {len(row_nets)} nets")
        xs += found
        owners += row_nets
        for index, (a, b, c, d) in enumerate(kit.geometry(cell, GATPOLY)):
            (spare if index in dummy else used).append((x0 + offset + a, x0 + offset + c))
    top = y0 + width

    # sources down to a bar
    sources = [x for x, net in zip(xs, owners) if net == source]
    for x in sources:
        draw.box(METAL[1], x - 0.08, y0 - 0.3, x + 0.08, y0)
    bar = (y0 - 0.62, y0 - 0.3)
    left, right = min(sources) - 0.15, max(sources) + 0.15
    draw.box(METAL[1], left, bar[0], right, bar[1])
    draw.box(METAL[2], left, bar[0], right, bar[1])
    for x in sources:
        draw.via(1, x, sum(bar) / 2)
    draw.connect(source, right, sum(bar) / 2, 2)

    # gates to a strap over the top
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

    # drains to a bar across the middle, one bar a net
    # a diode's drain strips under the gate strap join it instead, so that no second wire of the
    # gate's net runs beside the others to the trunks
    barred = []
    for x, net in zip(xs, owners):
        if net == source:
            continue
        if net == gate and centres[0] < x < centres[-1]:
            draw.box(METAL[1], x - 0.08, top - 0.3, x + 0.08, top + 0.3)
        else:
            barred.append((x, net))
    bars = list(dict.fromkeys(net for _, net in barred))
    if width < 1.2 * len(bars):
        sys.exit(f"fingers {width:g} um tall cannot carry the drain bars of {' '.join(bars)}")
    right = max(x for x, _ in barred) + 0.3
    for index, net in enumerate(bars):
        # bars of several nets as far apart as the fingers allow
        spread = index / (len(bars) - 1) - 0.5 if len(bars) > 1 else 0.0
        middle = y0 + width / 2 + (width - 1.2) * spread
        own = [x for x, owner in barred if owner == net]
        for x in own:
            draw.box(METAL[1], x - 0.15, middle - 0.25, x + 0.15, middle + 0.25)
            draw.via(1, x, middle)
        draw.box(METAL[2], min(own) - 0.3, middle - 0.25, right, middle + 0.25)
        draw.connect(net, right, middle, 2)

    # dummy gates down to the source bar
    for a, b in spare:
        x = (a + b) / 2
        draw.box(GATPOLY, a, y0 - 0.70, b, y0)
        draw.box(GATPOLY, x - 0.15, y0 - 0.70, x + 0.15, y0 - 0.22)
        draw.box(CONT, x - 0.08, y0 - 0.54, x + 0.08, y0 - 0.38)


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

# placement, bottom to top: fingers a row at most, dummy fingers at each end of a row; a pair of
# names shares one row, its fingers in the order ABBA
GROUPS = [
    ("ptap1", [("xm4", 30, 0), ("xm4c", 60, 0), ("xmrep", 60, 0), ("xm1", 70, 1), ("xm1c", 80, 0),
               ("xmrm xmrd", 80, 1)]),
    ("ntap1", [("xm3", 80, 0)]),
    ("ntap1", [("xm2c", 50, 0), ("xm2d", 50, 0), ("xm2", 50, 0)]),
]


def plan(devices, entry, most):
    """Model, finger width, length, (gate, source, body) and the net of every strip of each row."""
    names = entry.split()
    first = devices[names[0]]
    drain, gate, source, body = first["nets"]
    ng = int(first.get("ng", 1))
    finger = first["w"] / ng
    if len(names) == 1:
        rows = [[drain if index % 2 else source for index in range(count + 1)] for count in split(ng, most)]
        return first["model"], finger, first["l"], (gate, source, body), rows

    # a matched pair: the first's drain strips at both ends, so that each pair of middle fingers
    # shares a drain strip and the row reads A BB AA .. B(B) A
    shape = (first["model"], round(finger, 4), first["l"], ng, gate, source, body)
    drains = []
    for name in names:
        device = devices[name]
        count = int(device.get("ng", 1))
        own = (device["model"], round(device["w"] / count, 4), device["l"], count, *device["nets"][1:])
        if own != shape:
            sys.exit(f"{entry} share a row only with one finger shape, finger count, gate, source and body")
        drains.append(device["nets"][0])
    if len(names) != 2 or 2 * ng > most:
        sys.exit(f"{entry} must be two devices in one row of at most {most} fingers")
    strips = [source] * (2 * ng + 1)
    strips[::2] = [drains[index % 2] for index in range(ng + 1)]
    return first["model"], finger, first["l"], (gate, source, body), [strips]


def column_width(kit, devices):
    widest = 0.0
    for _, placed in GROUPS:
        for entry, most, dummies in placed:
            model, finger, length, (_, source, _), rows = plan(devices, entry, most)
            kind = "pmos" if "pmos" in model else "nmos"
            for strips in rows:
                cell, offset, _, _ = row(kit, kind, finger, length, source, strips, dummies)[-1]
                widest = max(widest, offset + extent(kit, cell))
    return widest


def transistors(kit, draw, devices, column, width):
    """Every transistor of the amplifier in one column, NMOS below and PMOS above, a tie strip
    under and over every row."""
    y = 0.0
    for tie, placed in GROUPS:
        body = {devices[name]["nets"][3] for entry, _, _ in placed for name in entry.split()}
        if len(body) != 1:
            sys.exit(f"one tie net a group, not {' '.join(sorted(body))}")
        body = body.pop()
        well = y
        tap_strip(kit, draw, tie, column - 2.0, y, width + 4.0, body)
        y += TAP
        for entry, most, dummies in placed:
            model, finger, length, (gate, source, _), rows = plan(devices, entry, most)
            kind = "pmos" if "pmos" in model else "nmos"
            for strips in rows:
                y += 0.62 + ROW_GAP
                mos(kit, draw, kind, column, y, finger, length, (gate, source, strips), dummies)
                y += finger + 0.54 + ROW_GAP
                tap_strip(kit, draw, tie, column - 2.0, y, width + 4.0, body)
                y += TAP
        if tie == "ntap1":
            draw.box(NWELL, column - 3.0, well - 1.0, column + width + 3.0, y + 1.0)
            y += 1.0
        y += 3.0
    return y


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

    def unit(name):
        device = devices[rf[0] if name == "dummy" else name]
        cell = kit.cell("nmos", w=device["w"], l=device["l"], ng=1)
        centres = sorted((a + c) / 2 for a, b, c, d in kit.geometry(cell, ACTIV))
        return cell, centres[0], centres[-1], kit.geometry(cell, GATPOLY)[0][3]

    span = max(unit(name)[2] for name in order) + 0.15
    pitch = 2.4
    last = x0 + pitch * (len(order) - 1)
    units = [devices[name]["nets"] for name in order if name != "dummy"]

    # bars: below for the drains, above for the sources, gates across the middle
    def spread(nets, start, step):
        return {net: start + step * index for index, net in enumerate(dict.fromkeys(nets))}

    # the input bar goes outermost, beside the quiet replica bar, since any coupling from it to
    # out or pz adds to Cf
    sources = [nets[2] for nets in units if nets[2] != devices[rf[0]]["nets"][2]]
    below = spread([nets[0] for nets in units] + ["vss"], y0 - 1.6, -1.2)
    above = spread(sources + [devices[rf[0]]["nets"][2]], y0 + span + 1.6, 1.2)
    gates = spread([nets[1] for nets in units], y0 + span / 2, 1.2)
    gates["vss"] = y0 + span / 4

    # each bar reaches only as far as its farthest unit
    reach = {}
    for index, name in enumerate(order):
        nets = ("vss", "vss", "vss") if name == "dummy" else devices[name]["nets"][:3]
        for key, net in zip(("below", "gates", "above"), nets):
            reach[key, net] = x0 + pitch * index
    reach["below", "vss"] = last + 1.2 + TAP
    for key, bars in (("below", below), ("above", above), ("gates", gates)):
        for net, y in bars.items():
            draw.box(METAL[2], x0 - 3.2, y - 0.25, reach[key, net] + 0.2, y + 0.25)
            draw.stack(2, 4, x0 - 1.5, y)
            draw.connect(net, x0 - 1.5, y, 4)

    # substrate ties on both sides of the row
    tap_column(kit, draw, x0 - 3.2, y0, span, below["vss"])
    tap_column(kit, draw, last + 1.2, y0, span, below["vss"])

    for index, name in enumerate(order):
        x = x0 + pitch * index
        cell, low, high, edge = unit(name)
        low, high = y0 + low, y0 + high
        if name == "dummy":
            drain, gate, source = "vss", "vss", None
        else:
            drain, gate, source, _ = devices[name]["nets"]

        # turned upright: the device's length runs up the row
        draw.cell.add(gdstk.Reference(cell, (x, y0), rotation=math.pi / 2))
        gate_y = gates[gate]
        tab_x = x - edge - 0.5
        draw.box(GATPOLY, x - edge + 0.1, gate_y - 0.2, tab_x - 0.2, gate_y + 0.2)
        draw.box(CONT, tab_x - 0.08, gate_y - 0.08, tab_x + 0.08, gate_y + 0.08)
        draw.box(METAL[1], tab_x - 0.2, gate_y - 0.2, tab_x + 0.2, gate_y + 0.2)
        draw.via(1, tab_x, gate_y)

        pad = x - 0.15
        draw.box(METAL[1], pad - 0.15, low - 0.2, pad + 0.15, low + 0.2)
        draw.box(METAL[1], pad - 0.15, high - 0.2, pad + 0.15, high + 0.2)
        draw.box(METAL[1], pad - 0.15, below[drain] - 0.2, pad + 0.15, low)
        draw.via(1, pad, below[drain])
        if source is None:
            # dummy: shorted, both ends and the gate on vss
            draw.box(METAL[1], pad - 0.15, low, pad + 0.15, high)
        else:
            draw.box(METAL[1], pad - 0.15, high, pad + 0.15, above[source] + 0.2)
            draw.via(1, pad, above[source])
    return last + 2.0, max(above.values()) + 1.0


def capacitors(kit, draw, devices, x0, y0, across=3):
    """MIM units side by side, Cf among the Cpz units, rows under a top-plate strap each."""
    cpz = sorted(name for name in devices if name.startswith("xcpz"))
    order = cpz[:across // 2] + ["xcf"] + cpz[across // 2:]
    size = max(devices[name]["w"] for name in order)
    height = max(devices[name]["l"] for name in order)
    pitch = size + 2.0
    last = x0 + pitch * (min(across, len(order)) - 1) + size

    tops = {devices[name]["nets"][0] for name in order}
    if len(tops) != 1:
        sys.exit(f"the MIM units' top plates are on {' '.join(sorted(tops))}, not one net")
    top_net = tops.pop()
    for start in range(0, len(order), across):
        row = order[start:start + across]
        plates = dict.fromkeys(devices[name]["nets"][1] for name in row)
        bottom = {net: y0 - 2.2 - 3.0 * index for index, net in enumerate(plates)}
        reach = {}
        strap = y0 + height + 3.0
        for index, name in enumerate(row):
            device = devices[name]
            cell = kit.cell("cmim", w=device["w"], l=device["l"])
            x = x0 + pitch * index
            draw.cell.add(gdstk.Reference(cell, (x, y0)))
            # bottom plate: a metal5 tab below the plate down to its bar
            centre = x + device["w"] / 2
            target = bottom[device["nets"][1]]
            draw.box(METAL[5], centre - 0.6, target - 0.3, centre + 0.6, y0 - 0.6)
            draw.via(4, centre - 0.25, target)
            draw.via(4, centre + 0.25, target)
            reach[device["nets"][1]] = centre + 0.6
            # top plate: topmetal1 up to the strap
            draw.box(METAL[6], centre - 1.5, y0 + device["l"] - 0.275, centre + 1.5, strap + 1.0)

        for net, y in bottom.items():
            draw.box(METAL[4], x0 - 1.5, y - 0.3, reach[net], y + 0.3)
            draw.connect(net, x0 - 1.5, y, 4)
        draw.box(METAL[6], x0 - 3.0, strap - 1.0, last, strap + 1.0)
        draw.box(METAL[5], x0 - 3.0, strap - 1.0, x0 - 1.0, strap + 1.0)
        draw.via(5, x0 - 2.0, strap, size=0.42)
        draw.stack(4, 5, x0 - 2.0, strap, half=0.6)
        draw.connect(top_net, x0 - 2.0, strap, 4)
        y0 = strap + 4.0 + 3.0 * across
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
        draw.cell.add(gdstk.Label(net, (x, (min(ys) + max(ys)) / 2), layer=LABEL[0], texttype=LABEL[1]))



# trunk order, left to right; nets not listed follow. The input's trunk sits last, beside the quiet
# replica, and away from out and pz
TRUNKS = ["vss", "snk", "nc", "nd", "out", "pz", "vgf", "gate", "src1", "g1c", "fold", "g3",
          "gcfilt", "sense", "src", "gfilt", "vdd", "rep", "in"]


def main(output):
    devices = read_devices(ROOT / "cells/preamp_core.sp")
    placed = {name for _, group in GROUPS for entry, _, _ in group for name in entry.split()}
    placed |= {name for name in devices if re.match(r"x(rf|rpz|rfr|cf|cpz)\d*$", name)}
    if unplaced := sorted(set(devices) - placed):
        sys.exit(f"no place in the layout for {' '.join(unplaced)}")

    library = gdstk.Library("preamp_core", unit=1e-6, precision=1e-9)
    kit = Kit(library)
    top = library.new_cell("preamp_core")
    draw = Drawing(top)

    width = column_width(kit, devices)
    transistors(kit, draw, devices, 3.0, width)
    every = {net for device in devices.values() for net in device["nets"]}
    nets = TRUNKS + sorted(every - set(TRUNKS))
    channel = 3.0 + width + 5.0
    blocks = channel + TRUNK_PITCH * len(nets) + 5.0
    _, resistor_top = resistors(kit, draw, devices, blocks, 6.0)
    capacitors(kit, draw, devices, blocks, resistor_top + 6.0)
    trunks(draw, channel, nets)

    ports = re.search(r"^\.subckt\s+preamp_core\s+(.*)$", (ROOT / "cells/preamp_core.sp").read_text(), re.M | re.I)
    if missing := [net for net in ports.group(1).split() if net not in draw.points]:
        sys.exit(f"no wire drawn for the ports {' '.join(missing)}")

    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {output}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/preamp_core.gds")
