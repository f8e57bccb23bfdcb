"""Transistor points of the channel against detector capacitance and peaking time.

python3 -m opal_strip.points [FOLDER]   runs the points of POINTS at tt on the extracted core and
writes points.txt in FOLDER (default build/points).

The peaking time is moved by scaling the shaper's resistors, not its capacitors. The
differentiator's capacitor Cpz sits in the drawn core, and Rpz Cpz must equal Rf Cf for the
pole-zero cancellation, so it stays. With every rppd of both low-pass stages scaled by one factor
the stage gains R1/Rd and R3/R2 hold, and so do the level voltages, which are set by ratios of
rppd. Rd alone is scaled so that Rd plus the preamplifier's closed-loop output resistance scales,
because that resistance is in series with it in the differentiator and does not move with Rd.
C1, C3, the 200 fF output load and the amplifiers stay as drawn, so each stage's compensation and
capacitive load are unchanged. What does move is the resistive load on the amplifiers, the
thermal current noise of each resistor (4kT/R) and the DC drop of the pole-zero network's current
through R1.
"""

import math
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from opal_strip import kit, post
from opal_strip.kit import KitError
from opal_strip.measure import MeasureError

BENCHES = ["pulse", "noise", "supply"]
SHAPER_CELLS = ["lowpass1", "lowpass2"]
# every rppd of the shaper, by subcircuit
RESISTORS = {"lowpass1": ["xrd", "xr1", "xrl"], "lowpass2": ["xr2", "xr3", "xrl"]}
DIFFERENTIATOR = ("lowpass1", "xrd")
# the preamplifier's closed-loop output resistance Ctot/(Cf gm1) at 10 pF and Cf = 200 fF, in series with Rd
PREAMP_OUTPUT_OHM = 2e3
# typical sheet resistance and width bias of rppd, only to turn that resistance into a length
RPPD_SHEET_OHM = 260.0
RPPD_WIDTH_BIAS_UM = 0.006

CORNER = "tt"
# (detector capacitance in F, time scale)
POINTS = [(2e-12, 1.0), (5e-12, 1.0), (10e-12, 1.0), (20e-12, 1.0), (10e-12, 0.7), (10e-12, 1.5)]
PARALLEL = 2


def _subcircuit(netlist, name):
    pattern = re.compile(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", re.I | re.M | re.S)
    found = list(pattern.finditer(netlist))
    if len(found) != 1:
        raise KitError(f"subcircuit {name} is defined {len(found)} times, not once")
    return found[0]


def _number(line, key):
    """Value in um of key=VALUEu on a device line, which must hold it exactly once."""
    found = re.findall(rf"(?<=\s){key}=([^\s]+)", line)
    if len(found) != 1:
        raise KitError(f"'{line.strip()}' does not give {key}= exactly once")
    value = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)u", found[0], re.I)
    if not value:
        raise KitError(f"'{line.strip()}': {key}={found[0]} is not a length in um")
    return float(value.group(1))


def _with_length(line, length):
    return re.sub(r"(?<=\s)l=[^\s]+", f"l={length:.6g}u", line)


def _scale_cell(text, cell, factor, preamp_ohm):
    lines = text.split("\n")
    devices = {}
    for index, line in enumerate(lines):
        fields = line.lower().split()
        if fields and not fields[0].startswith("*") and "rppd" in fields:
            devices.setdefault(fields[0], []).append(index)
    expected = RESISTORS[cell]
    for name in expected:
        if len(devices.get(name, [])) != 1:
            raise KitError(f"{cell}: rppd {name} found {len(devices.get(name, []))} times, not once")
    unknown = sorted(set(devices) - set(expected))
    if unknown:
        raise KitError(f"{cell}: rppd {', '.join(unknown)} has no scaling rule")

    for name in expected:
        index, = devices[name]
        length = _number(lines[index], "l")
        if (cell, name) == DIFFERENTIATOR:
            # the fixed series resistance, as a length of this resistor
            width = _number(lines[index], "w") + RPPD_WIDTH_BIAS_UM
            series = preamp_ohm * width / RPPD_SHEET_OHM
            scaled = factor * (length + series) - series
        else:
            scaled = factor * length
        if scaled <= 0:
            raise KitError(f"{cell}: {name} would get length {scaled:g} um at factor {factor:g}")
        lines[index] = _with_length(lines[index], scaled)
    return "\n".join(lines)


def scale_shaper(netlist, factor, preamp_ohm=PREAMP_OUTPUT_OHM):
    """The netlist with the time constants of the CR-RC2 shaper scaled by factor.

    netlist must define lowpass1 and lowpass2 once each. Every rppd in them is lengthened by
    factor, and Rd so that Rd + preamp_ohm scales. A device that is missing, repeated or not
    listed in RESISTORS stops it with KitError.
    """
    if not (isinstance(factor, (int, float)) and math.isfinite(factor) and factor > 0):
        raise KitError(f"time scale {factor!r} is not a positive number")
    pieces = []
    position = 0
    for cell, span in sorted(((cell, _subcircuit(netlist, cell).span()) for cell in SHAPER_CELLS),
                             key=lambda item: item[1]):
        start, stop = span
        pieces += [netlist[position:start],
                   _scale_cell(netlist[start:stop], cell, factor, preamp_ohm)]
        position = stop
    return "".join(pieces + [netlist[position:]])


def shaper_netlist(factor):
    """lowpass1 and lowpass2 from cells/, scaled by factor."""
    text = "".join((kit.ROOT / "cells" / f"{cell}.sp").read_text() for cell in SHAPER_CELLS)
    return scale_shaper(text, factor)


def point_deck(bench, header, cells, cdet, time_scale):
    """A bench deck with the detector at cdet (F) and the shaper's cells scaled by time_scale.

    The frame's includes of the shaper cells give way to their scaled text, put in place of the
    first one.
    """
    deck = kit.with_detector(kit.bench_deck(f"{bench}.sp", header, cells), cdet)
    shaper = shaper_netlist(time_scale)
    for index, cell in enumerate(SHAPER_CELLS):
        include = f".include $ROOT/cells/{cell}.sp\n"
        if deck.count(include) != 1:
            raise KitError(f"{bench} deck does not include {cell} exactly once")
        deck = deck.replace(include, shaper if index == 0 else "")
    return deck


def referred_charge(shift_mv, gain_mv_fc):
    """A shaper-output shift referred to the input, in fC."""
    for value, name in [(shift_mv, "shift"), (gain_mv_fc, "gain")]:
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasureError(f"{name} {value!r} is not a finite number")
    if gain_mv_fc <= 0:
        raise MeasureError(f"gain {gain_mv_fc:g} mV/fC is not positive, so no charge is referred")
    return shift_mv / gain_mv_fc


def _figure(figures, name, bench):
    values = [value for key, value in figures if key == name]
    if len(values) != 1:
        raise MeasureError(f"{bench} bench printed {name} {len(values)} times, not once")
    if not math.isfinite(values[0]):
        raise MeasureError(f"{bench} bench printed {name} = {values[0]}")
    return values[0]


def transistor_point(corner, cdet, time_scale, folder, extracted=True):
    """Gain, peaking time, ENC and supply shift of the channel at one corner, cdet and time scale.

    Each bench runs in its own subfolder of folder, emptied first so that no earlier run's files
    are read. A failed run raises KitError or MeasureError.
    """
    folder = Path(folder)
    header = kit.header(corner)
    cells = kit.leaf_cells(extracted=extracted)
    for bench in BENCHES:
        run_folder = folder / bench
        if run_folder.exists():
            shutil.rmtree(run_folder)
        # no time limit, because the extracted core's runs take minutes on a loaded machine
        kit.run(point_deck(bench, header, cells, cdet, time_scale), run_folder)
    return read_point(folder)


def read_point(folder):
    """The figures of a point from its benches' run folders."""
    figures = {bench: post.BENCHES[bench](Path(folder) / bench) for bench in BENCHES}
    point = {
        "gain_mv_fc": _figure(figures["pulse"], "gain_mv_fc", "pulse"),
        "peaking_ns": _figure(figures["pulse"], "peaking_ns", "pulse"),
        "enc_e": _figure(figures["noise"], "enc_e", "noise"),
        "supply_mv": _figure(figures["supply"], "shift_mv", "supply"),
    }
    point["supply_fc"] = referred_charge(point["supply_mv"], point["gain_mv_fc"])
    return point


def _run(task):
    cdet, time_scale, folder = task
    start = time.monotonic()
    try:
        point = transistor_point(CORNER, cdet, time_scale, folder)
    except (KitError, MeasureError) as error:
        return None, str(error).strip().splitlines()[0], time.monotonic() - start
    return point, None, time.monotonic() - start


def main(argv):
    root = Path(argv[0]) if argv else kit.ROOT / "build" / "points"
    tasks = [(cdet, time_scale, root / f"{CORNER}_{cdet * 1e12:g}p_x{time_scale:g}")
             for cdet, time_scale in POINTS]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        outcomes = list(pool.map(_run, tasks))

    keys = ["gain_mv_fc", "peaking_ns", "enc_e", "supply_mv", "supply_fc"]
    lines = [" ".join(["cdet_pf", "time_scale"] + keys + ["seconds"])]
    failed = 0
    for (cdet, time_scale, folder), (point, error, seconds) in zip(tasks, outcomes):
        if point is None:
            failed += 1
            print(f"{folder.name}: {error}", file=sys.stderr)
            values = ["failed"] * len(keys)
        else:
            values = [f"{point[key]:.5g}" for key in keys]
        lines.append(" ".join([f"{cdet * 1e12:g}", f"{time_scale:g}"] + values + [f"{seconds:.0f}"]))
    root.mkdir(parents=True, exist_ok=True)
    (root / "points.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
