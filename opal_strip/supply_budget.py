"""The supply bench's shaper shift at every corner, whole and with one mechanism at a time ideal.

python3 -m opal_strip.supply_budget [FOLDER]   runs the copies on the extracted core in FOLDER
(default build/supply_budget) and writes doc/supply_budget.md.
"""

import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from opal_strip import kit, measure, post
from opal_strip.crossings import commit, failure_reason, publish
from opal_strip.measure import MeasureError

# every subcircuit, instance and node that the copies edit or read
CHANNEL = ("channel", "xchan")
PREAMP = ("preamp", "xpre")
CORE = ("preamp_core", "xcore")
BIAS = "xbias"
PREAMP_OUTPUT = "pre"
CASCODE = "xm2c"
SOURCE_DEVICE = "xm2"
CASCODE_GATE = "gcfilt"
SOURCE = "src"
FOLD = "fold"
FOLD_WIRES = ["src", "vdd", "gcfilt"]

DOC = kit.ROOT / "doc" / "supply_budget.md"
PARALLEL = 2
# operating values are read over the quiet stretch before the first edge
QUIET = 500e-9
CHARGE_WINDOW = 10e-9
# the probe's and the channel's DC currents must agree this closely, or the probe is wired wrong
PROBE_AGREEMENT = 1e-3
CELL_FILES = {"preamp": kit.ROOT / "cells" / "preamp.sp", "channel": kit.ROOT / "cells" / "channel.sp"}

MECHANISMS = [
    ("whole", "whole channel", []),
    ("gate", "source cascode's gate follows VDD", ["gate"]),
    ("source", "source device's current independent of the source node", ["source"]),
    ("fold", "supply's charge into the fold node removed", ["fold"]),
    ("bias", "bias generator held", ["bias"]),
    ("output", "preamplifier output held (shaper, follower and bias alone)", ["output"]),
    ("floor", "every preamplifier mechanism ideal", ["gate", "source", "fold", "bias"]),
]


@dataclass(frozen=True)
class Operating:
    """What the whole channel's run gives the copies: levels before the edge and the fold charge."""
    gate_drop: float
    source_drop: float
    output: float
    supply: float
    fold_capacitance: float


def path(*names):
    return ".".join([CHANNEL[1], PREAMP[1]] + list(names))


def subcircuit_span(netlist, name):
    found = list(re.finditer(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b[^\n]*\n?", netlist,
                             re.I | re.M | re.S))
    if len(found) != 1:
        raise kit.KitError(f"subcircuit {name} is defined {len(found)} times, not once")
    return found[0].span()


def add_lines(netlist, name, lines):
    """The netlist with lines put at the end of subcircuit name."""
    start, stop = subcircuit_span(netlist, name)
    body = netlist[start:stop]
    ends = body.lower().rindex(".ends")
    return netlist[:start] + body[:ends] + "".join(f"{line}\n" for line in lines) + body[ends:] + \
        netlist[stop:]


def rewire(netlist, name, choose, node, new, required=True):
    """The netlist with node renamed to new on each line of subcircuit name that choose(fields) picks.

    Only the element's terminals are renamed. Unless required is false, a line must be picked.
    """
    start, stop = subcircuit_span(netlist, name)
    lines = netlist[start:stop].split("\n")
    count = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0][0] in "*." or not choose(fields):
            continue
        terminals = 2
        if fields[0][0].lower() in "xm":
            # every field up to the model or subcircuit name, which is the last one before parameters
            named = [field for field in fields[1:] if "=" not in field]
            terminals = len(named) - 1
        if node not in fields[1:1 + terminals]:
            raise kit.KitError(f"{name}: '{line.strip()}' has no terminal {node}")
        fields[1:1 + terminals] = [new if field == node else field
                                   for field in fields[1:1 + terminals]]
        lines[index] = " ".join(fields)
        count += 1
    if required and not count:
        raise kit.KitError(f"{name}: no line to rewire from {node}")
    return netlist[:start] + "\n".join(lines) + netlist[stop:]


def with_fold_probe(cells):
    """Cells whose source cascode drain and fold wires to the supply side reach fold through a 0 V probe."""
    def cascode(fields):
        return fields[0].lower() == CASCODE

    def wire(fields):
        return fields[0][0].lower() == "c" and FOLD in fields[1:3] and \
            len({FOLD, *FOLD_WIRES} & set(fields[1:3])) == 2
    cells = rewire(cells, CORE[0], cascode, FOLD, "budget_push")
    # the schematic has no wire capacitors, so only the extraction must have them
    cells = rewire(cells, CORE[0], wire, FOLD, "budget_push", required=False)
    return add_lines(cells, CORE[0], [f"vbudgetprobe budget_push {FOLD} 0"])


def ideal_edits(mechanisms, operating):
    """(subcircuit, lines) added for each ideal mechanism, and the channel's rewired bias supply."""
    added = []
    quiet_bias = False
    for mechanism in mechanisms:
        if mechanism == "gate":
            added.append((PREAMP[0], [f"vbudgetgate vdd {CASCODE_GATE} {operating.gate_drop:.9g}"]))
        elif mechanism == "source":
            # holding src itself would put the whole step across the cascode, whose output
            # conductance then moves the branch more than the lag does; instead the source device
            # works into an ideal drain referred to VDD, and its current is copied into src
            added.append((CORE[0], [f"vbudgetsource vdd budget_drain {operating.source_drop:.9g}",
                                    f"fbudgetsource {SOURCE} vdd vbudgetsource 1"]))
        elif mechanism == "fold":
            # a copy of the supply drives the measured capacitance, and its current is drawn from
            # fold, so the fold node loses the charge with no load added
            added.append((PREAMP[0], [
                "ebudgetfold budget_copy vss vdd vss 1",
                "vbudgetfold budget_copy budget_cap 0",
                f"cbudgetfold budget_cap vss {operating.fold_capacitance:.9g}",
                f"fbudgetfold {FOLD} vss vbudgetfold 1"]))
        elif mechanism == "bias":
            added.append((CHANNEL[0], [f"vbudgetquiet budget_quiet vss {operating.supply:.9g}"]))
            quiet_bias = True
        elif mechanism == "output":
            added.append((CHANNEL[0], [f"vbudgetoutput {PREAMP_OUTPUT} vss {operating.output:.9g}"]))
        else:
            raise kit.KitError(f"no ideal copy is known for {mechanism}")
    return added, quiet_bias


WHOLE_SAVES = {"budget_supply": "v(vdd)", "budget_gate": f"v({path(CASCODE_GATE)})",
               "budget_source": f"v({path(CORE[1], SOURCE)})",
               "budget_output": f"v({CHANNEL[1]}.{PREAMP_OUTPUT})",
               "budget_probe": f"v.{path(CORE[1], 'vbudgetprobe')}#branch"}


def edit(cells, texts, mechanisms, operating):
    """The leaf cells and the texts of the preamp and channel cells with the mechanisms made ideal.

    With no mechanisms, the cells get the fold probe instead.
    """
    texts = dict(texts)
    if not mechanisms:
        return with_fold_probe(cells), texts
    added, quiet_bias = ideal_edits(mechanisms, operating)
    if "source" in mechanisms:
        cells = rewire(cells, CORE[0], lambda fields: fields[0].lower() == SOURCE_DEVICE,
                       SOURCE, "budget_drain")
    for name, lines in added:
        if name == CORE[0]:
            cells = add_lines(cells, name, lines)
        else:
            texts[name] = add_lines(texts[name], name, lines)
    if quiet_bias:
        texts["channel"] = rewire(texts["channel"], CHANNEL[0],
                                  lambda fields: fields[0].lower() == BIAS, "vdd", "budget_quiet")
    return cells, texts


def deck(corner, mechanisms, operating=None):
    """The supply bench at corner on the extracted core, with the mechanisms made ideal.

    The whole channel (no mechanisms) gets the fold probe and writes budget.txt for the others.
    """
    cells, texts = edit(kit.leaf_cells(extracted=True),
                        {name: file.read_text() for name, file in CELL_FILES.items()},
                        mechanisms, operating)

    frame = (kit.ROOT / "benches" / "frame.sp").read_text()
    for name, text in texts.items():
        include = f".include $ROOT/cells/{name}.sp\n"
        if frame.count(include) != 1:
            raise kit.KitError(f"the bench frame does not include {name} exactly once")
        frame = frame.replace(include, text if text.endswith("\n") else text + "\n")
    text = kit.bench_deck("supply.sp", kit.header(corner), cells)
    if text.count(kit.FRAME_INCLUDE) != 1:
        raise kit.KitError("the supply bench does not include the frame exactly once")
    text = text.replace(kit.FRAME_INCLUDE, frame)

    if not mechanisms:
        saves = "save " + " ".join(WHOLE_SAVES.values()) + "\n"
        lets = "".join(f"let {name} = {vector}\n" for name, vector in WHOLE_SAVES.items())
        lets += "wrdata budget.txt " + " ".join(WHOLE_SAVES) + "\n"
        for anchor, extra in [("optran ", saves), (".endc\n", lets)]:
            if text.count("\n" + anchor) != 1:
                raise kit.KitError(f"the supply bench has no single line starting '{anchor.strip()}'")
            text = text.replace("\n" + anchor, "\n" + extra + anchor)
    return text


def window_integral(time, value, start, stop):
    """Integral of value over [start, stop], with the ends interpolated."""
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the data")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, value)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2))


def fold_charges(time, probe, branch, supply_voltage, edges):
    """Charge into the fold node within CHARGE_WINDOW of each edge, through the probe and the channel.

    Each is taken against its level before the edge and returned per rising edge, with the supply
    step there, as (probe, channel, step) in C, C and V.
    """
    results = []
    for edge in edges:
        recent = time >= edge - QUIET
        levels = [measure.baseline(time[recent], trace[recent], edge) for trace in (probe, branch)]
        if abs(levels[0] - levels[1]) > PROBE_AGREEMENT * abs(levels[1]):
            raise MeasureError(f"the fold probe carries {levels[0]:g} A before {edge:g} s, but the"
                               f" source cascode {levels[1]:g} A")
        direction = post.edge_direction(time, supply_voltage, edge)
        step = float(np.interp(edge + post.EDGE_SETTLE, time, supply_voltage)) - \
            measure.baseline(time[recent], supply_voltage[recent], edge)
        charges = [window_integral(time, trace - level, edge, edge + CHARGE_WINDOW)
                   for trace, level in zip((probe, branch), levels)]
        results.append((charges[0] * direction, charges[1] * direction, abs(step)))
    return results


def read_whole(folder):
    """The whole channel's operating values and fold charges, from its budget.txt and tran.txt."""
    extra = measure.read_wrdata(Path(folder) / "budget.txt")
    post.need(extra, list(WHOLE_SAVES), "budget.txt")
    vectors = post.tran(folder)
    edges = [arrival for arrival, _ in post.read_hits(folder)]
    if extra["time"].shape != vectors["time"].shape or \
            not np.allclose(extra["time"], vectors["time"], rtol=0, atol=1e-15):
        raise MeasureError(f"{folder}: budget.txt and tran.txt have different time points")
    time = extra["time"]
    quiet = time >= edges[0] - QUIET

    def level(key):
        return measure.baseline(time[quiet], extra[key][quiet], edges[0])
    charges = fold_charges(time, extra["budget_probe"], vectors["branch"], extra["budget_supply"],
                           edges)
    probe, channel, step = charges[0]
    operating = Operating(gate_drop=level("budget_supply") - level("budget_gate"),
                          source_drop=level("budget_supply") - level("budget_source"),
                          output=level("budget_output"), supply=level("budget_supply"),
                          fold_capacitance=(probe - channel) / step)
    if operating.fold_capacitance <= 0:
        raise MeasureError(f"the fold node takes {probe - channel:g} C on a rising edge, not a"
                           " positive charge")
    return operating, charges


def figures_of(folder):
    figures = post.supply(folder)
    found = {}
    for name in ["shift_mv", "branch_20ns_ua", "branch_400ns_ua"]:
        values = [value for key, value in figures if key == name]
        if len(values) != 1:
            raise MeasureError(f"the supply bench printed {name} {len(values)} times, not once")
        found[name] = values[0]
    return found


def simulate(task):
    """(figures, whole-channel reading, error, seconds) of one copy at one corner."""
    corner, mechanisms, operating, folder = task
    start = time.monotonic()
    if folder.exists():
        shutil.rmtree(folder)
    try:
        kit.run(deck(corner, mechanisms, operating), folder)
    except kit.KitError as error:
        return None, None, "crashed: " + failure_reason(error, folder), time.monotonic() - start
    try:
        figures = figures_of(folder)
        whole = None if mechanisms else read_whole(folder)
    except MeasureError as error:
        return None, None, f"no figure: {error}", time.monotonic() - start
    return figures, whole, None, time.monotonic() - start


def cell(value, form):
    return "failed" if value is None else format(value, form)


def write_doc(results, wholes, seconds):
    corners = list(kit.CORNERS)
    heading = "| Copy | " + " | ".join(corners) + " |"
    rule = "|---|" + "---|" * len(corners)

    def shift(key, corner):
        figures = results.get((key, corner), (None,))[0]
        return None if figures is None else figures["shift_mv"]

    lines = [
        "# Supply-step budget", "",
        "This file is written by `python3 -m opal_strip.supply_budget` (`make supply-budget`) and"
        " is not edited by hand. It was generated on commit " + commit() + ".", "",
        "Each figure is the supply bench's shaper-output shift (shift_mv, against the"
        " specification's 5 mV) on the extracted preamplifier core and the other blocks'"
        " schematics. The whole channel is run as the bench stands. In every other copy one"
        " mechanism is made ideal in a diagnostic copy of the cells written into the run folder,"
        " never into the cells, and the remaining shift is what the other mechanisms leave.", "",
        "| Copy | What is ideal |", "|---|---|",
        "| whole | nothing |",
        f"| gate | the source cascode's gate ({CASCODE_GATE}) is an ideal source referred to VDD"
        " at its operating value |",
        f"| source | the input-branch source ({SOURCE_DEVICE}) works into an ideal drain referred"
        f" to VDD at its operating value, and a copy of its current feeds {SOURCE}, so the lag"
        f" of {SOURCE} no longer moves the branch current through {SOURCE_DEVICE}'s output"
        " conductance |",
        f"| fold | a current copied from the measured fold capacitance times dVDD/dt is drawn from"
        f" {FOLD}, which removes the charge that the edge pushes through {CASCODE}'s drain and"
        " the fold wires to the supply side, with no load added |",
        "| bias | the bias generator runs from an ideal supply at its operating value |",
        f"| output | the preamplifier output ({PREAMP_OUTPUT}) is an ideal source at its operating"
        " value, so the shaper, follower and bias alone show |",
        "| floor | gate, source, fold and bias together |", "",
        f"Holding {SOURCE} itself to VDD would put the whole step across {CASCODE}, whose output"
        " conductance then moves the branch far more than the lag does, so the source copy"
        " removes the lag's effect instead. Every ideal source takes its operating value from"
        f" the whole channel's run at the same corner, over the {QUIET * 1e9:g} ns before the"
        " first edge.", "",
        "## Shaper shift", "",
        heading.replace("Copy", "Copy (mV)"), rule]
    for key, _, _ in MECHANISMS:
        lines.append(f"| {key} | " + " | ".join(cell(shift(key, corner), ".2f")
                                                for corner in corners) + " |")

    lines += ["", "## Share of each mechanism", "",
              "Each share is the whole channel's shift less the shift with that mechanism ideal,"
              " taken one at a time, so the shares need not add up.", "",
              heading.replace("Copy", "Mechanism (mV)"), rule]
    for key, _, _ in MECHANISMS[1:5]:
        values = [None if shift("whole", corner) is None or shift(key, corner) is None
                  else shift("whole", corner) - shift(key, corner) for corner in corners]
        lines.append(f"| {key} | " + " | ".join(cell(value, ".2f") for value in values) + " |")

    lines += ["", "## Input branch and fold charge", "",
              "The branch figures are the change of the source cascode's channel current 20 ns and"
              " 400 ns after an edge against its level before it, for the edge with the larger"
              " change, referred to a rising supply (positive means more current). The fold"
              " charge is read in the whole channel through a 0 V probe in series with"
              f" {CASCODE}'s drain and the fold wires to {', '.join(FOLD_WIRES)}, less its DC,"
              f" over {CHARGE_WINDOW * 1e9:g} ns from the rising edge. The channel part is"
              " the change of the cascode's channel current over the same window, and the rest"
              " is capacitive. The fold copy removes the capacitive part, divided by the supply"
              " step, as a capacitance.", "",
              heading.replace("Copy", "Whole channel"), rule]
    whole = {corner: results.get(("whole", corner), (None,))[0] for corner in corners}
    for name, key in [("branch after 20 ns (µA)", "branch_20ns_ua"),
                      ("branch after 400 ns (µA)", "branch_400ns_ua")]:
        lines.append(f"| {name} | " + " | ".join(
            cell(None if whole[corner] is None else whole[corner][key], ".2f")
            for corner in corners) + " |")
    rows = [("fold charge, probe (fC)", lambda _, charges: charges[0][0] * 1e15, ".2f"),
            ("fold charge, channel (fC)", lambda _, charges: charges[0][1] * 1e15, ".2f"),
            ("fold charge, capacitive (fC)",
             lambda _, charges: (charges[0][0] - charges[0][1]) * 1e15, ".2f"),
            ("falling edge, probe (fC)", lambda _, charges: charges[1][0] * 1e15, ".2f"),
            ("fold capacitance (pF)", lambda operating, _: operating.fold_capacitance * 1e12, ".3f")]
    for name, value, form in rows:
        lines.append(f"| {name} | " + " | ".join(
            cell(None if wholes.get(corner) is None else value(*wholes[corner]), form)
            for corner in corners) + " |")

    lines += ["", f"The {len(results)} runs took {seconds / 60:.1f} minutes, {PARALLEL} at a time"
              " on one ngspice thread each."]
    failures = [f"{corner}, {key}: {error}" for (key, corner), (_, error) in sorted(results.items())
                if error]
    return publish(DOC, lines, failures)


def main(argv):
    folder = Path(argv[0]) if argv else kit.ROOT / "build" / "supply_budget"
    start = time.monotonic()
    corners = list(kit.CORNERS)
    results, wholes = {}, {}
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        tasks = [(corner, [], None, folder / corner / "whole") for corner in corners]
        for corner, (figures, whole, error, _) in zip(corners, pool.map(simulate, tasks)):
            results[("whole", corner)] = (figures, error)
            wholes[corner] = whole
        tasks = [(corner, mechanisms, wholes[corner] and wholes[corner][0], folder / corner / key)
                 for key, _, mechanisms in MECHANISMS[1:] for corner in corners]
        for (corner, _, operating, run_folder), key in zip(
                tasks, [key for key, _, _ in MECHANISMS[1:] for _ in corners]):
            if operating is None:
                results[(key, corner)] = (None, "not run: the whole channel gave no operating values")
        runnable = [task for task in tasks if task[2] is not None]
        for task, (figures, _, error, _) in zip(runnable, pool.map(simulate, runnable)):
            results[(task[3].name, task[0])] = (figures, error)
    return 1 if write_doc(results, wholes, time.monotonic() - start) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
