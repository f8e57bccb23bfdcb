"""Merge the parallel fingers of an extracted netlist into one multi-finger device each.

python3 layout/fingers.py EXTRACTED SCHEMATIC MERGED

Magic writes one kit transistor per drawn finger, so the extracted core holds several hundred
devices where the schematic has two dozen, and a channel bench on it runs ten to a hundred times
longer. Fingers of one type and length on the same gate, bulk and pair of channel nets are one
device with w summed, ng counted and the junction areas and perimeters summed on each side. Every
parasitic capacitor and every other line is kept as it is. A merged device takes the name of the
schematic device on the same nets, type and length, so benches find it by its schematic name
(the noise listing's input device, a channel current saved in a transient); a device with no such
partner, a dummy, keeps the name of its first finger.
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+_[np]mos)\s+(.*)$", re.I)
SIZE = re.compile(r"^(\d+(?:\.\d+)?(?:e-?\d+)?)([munpf]?)$", re.I)
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
JUNCTION = {"ad": "d", "pd": "d", "as": "s", "ps": "s"}


class FingerError(ValueError):
    pass


def value(text):
    found = SIZE.match(text)
    if not found:
        raise FingerError(f"'{text}' is not a size")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def parameters(text):
    pairs = {}
    for field in text.split():
        if "=" not in field:
            raise FingerError(f"'{field}' is not a parameter")
        key, setting = field.split("=", 1)
        pairs[key.lower()] = setting
    for key in ("w", "l"):
        if key not in pairs:
            raise FingerError(f"a device has no {key}")
    return pairs


def key_of(drain, gate, source, bulk, model, length):
    if source < drain:
        drain, source = source, drain
    return (model.lower(), length, gate, bulk, drain, source)


def schematic_names(lines):
    """Schematic device name by its merge key; the first of several parallel units names them."""
    names = {}
    for line in lines:
        found = MOS.match(line)
        if found:
            name, drain, gate, source, bulk, model, rest = found.groups()
            key = key_of(drain, gate, source, bulk, model, parameters(rest)["l"])
            names.setdefault(key, name)
    return names


def merge(lines, names=None):
    """The netlist's lines with parallel fingers merged, named after the schematic where it can."""
    names = names or {}
    groups = {}
    order = []
    for line in lines:
        found = MOS.match(line)
        if not found:
            order.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = found.groups()
        pairs = parameters(rest)
        swapped = source < drain
        key = key_of(drain, gate, source, bulk, model, pairs["l"])
        if key not in groups:
            groups[key] = {"name": names.get(key, name), "w": 0.0, "ng": 0,
                           "d": [0.0, 0.0], "s": [0.0, 0.0],
                           "extra": {k: v for k, v in pairs.items()
                                     if k not in ("w", "l", "ng", "ad", "pd", "as", "ps")}}
            order.append(key)
        group = groups[key]
        group["w"] += value(pairs["w"])
        group["ng"] += int(pairs.get("ng", "1"))
        for parameter, side in JUNCTION.items():
            if parameter in pairs:
                if swapped:
                    side = "s" if side == "d" else "d"
                group[side][0 if parameter.startswith("a") else 1] += value(pairs[parameter])

    merged = []
    for entry in order:
        if isinstance(entry, str):
            merged.append(entry)
            continue
        model, length, gate, bulk, drain, source = entry
        group = groups[entry]
        extra = "".join(f" {key}={setting}" for key, setting in group["extra"].items())
        merged.append(
            f"{group['name']} {drain} {gate} {source} {bulk} {model}"
            f" w={group['w'] * 1e6:.6g}u l={length} ng={group['ng']}"
            f" ad={group['d'][0] * 1e12:.6g}p pd={group['d'][1] * 1e6:.6g}u"
            f" as={group['s'][0] * 1e12:.6g}p ps={group['s'][1] * 1e6:.6g}u{extra}")
    return merged, len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 layout/fingers.py EXTRACTED SCHEMATIC MERGED", file=sys.stderr)
        return 2
    source, schematic, target = Path(argv[0]), Path(argv[1]), Path(argv[2])
    try:
        lines = source.read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise FingerError(f"{source}: no subcircuit")
        names = schematic_names(schematic.read_text().splitlines())
        if not names:
            raise FingerError(f"{schematic}: no transistors")
        merged, devices = merge(lines, names)
    except (OSError, FingerError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    if devices == 0:
        print(f"fingers: {source}: no transistors", file=sys.stderr)
        return 1
    target.write_text("\n".join(merged) + "\n")
    named = sum(1 for line in merged if MOS.match(line) and MOS.match(line).group(1) in names.values())
    print(f"{source}: {sum(1 for line in lines if MOS.match(line))} fingers into {devices} devices,"
          f" {named} named after the schematic")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
