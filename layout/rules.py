import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech"

LATCHUP = 20.0

# layer: (space, width above which it applies, parallel run above which it applies)
WIDE = {
    "Metal1": [(0.22, 0.3, 1.0), (0.6, 10.0, 10.0)],
    "Metal2": [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)],
    "Metal3": [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)],
    "Metal4": [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)],
    "Metal5": [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)],
    "TopMetal2": [(5.0, 5.0, 50.0)],
}


class Unreadable(Exception):
    pass


def layer_numbers(path=TECH / "sg13g2.lyp"):
    """Drawing layers by name from the kit's layer properties."""
    text = path.read_text()
    pairs = re.findall(r"<name>(\w+)\.drawing</name>\s*<source>(\d+)/(\d+)</source>", text)
    if not pairs:
        raise Unreadable(f"no drawing layers in {path}")
    return {name: (int(layer), int(datatype)) for name, layer, datatype in pairs}


def load(path):
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise Unreadable(f"{path} cannot be read: {problem}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{path} has {len(tops)} top cells")
    return layout, tops[0]


def region(layout, top, numbers, name):
    index = layout.find_layer(*numbers[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def latchup(layout, top, numbers):
    """N+ active outside every n-well that lies farther than 20 um from a contacted P+ tie."""
    active = region(layout, top, numbers, "Activ")
    implant = region(layout, top, numbers, "pSD")
    well = region(layout, top, numbers, "NWell")
    contacts = region(layout, top, numbers, "Cont")
    outside = active - well
    nplus = outside - implant
    ties = (outside & implant).interacting(contacts)
    distance = int(round(LATCHUP / layout.dbu))
    reach = ties.sized(distance, distance, 2)
    return (nplus - reach).merged()


def wide_spacing(layout, top, numbers):
    """Edge pairs closer than the wide-metal space, per rule."""
    found = {}
    dbu = layout.dbu
    for name, rules in WIDE.items():
        metal = region(layout, top, numbers, name)
        for space, width, run in rules:
            half = int(round(width / 2 / dbu))
            wide = metal.sized(-half).sized(half) & metal
            pairs = metal.separation_check(wide, int(round(space / dbu)), min_projection=int(round(run / dbu)) + 1)
            found[f"{name} {space:g} um beside {width:g} um over {run:g} um"] = pairs.count()
    return found


def check(path):
    """{rule: violations}; raises Unreadable for a file that cannot be judged."""
    numbers = layer_numbers()
    layout, top = load(path)
    needed = ["Activ", "Metal1"]
    empty = [name for name in needed if region(layout, top, numbers, name).is_empty()]
    if empty:
        raise Unreadable(f"{path} has no shapes on {', '.join(empty)}")
    counts = {"LU.b N+ active within 20 um of a substrate tie": latchup(layout, top, numbers).count()}
    counts.update(wide_spacing(layout, top, numbers))
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="latch-up tie distance and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        counts = check(args.gds)
    except Unreadable as problem:
        print(f"error: {problem}")
        return 2
    for rule, count in counts.items():
        print(f"{rule}: {count} violations")
    total = sum(counts.values())
    print("clean" if total == 0 else f"{total} violations")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
