"""The supply bench's shaper shift at every corner, whole and with one mechanism at a time ideal.

python3 -m opal_strip.supply_budget [--schematic] [FOLDER]   runs the copies on the extracted core
(or on the schematic core) in FOLDER (default build/supply_budget) and writes doc/supply_budget.md.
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
# the fold-charge replica: a dummy of the cascode's fingers on sense, its diode and the mirror on fold
SENSOR = "xm2d"
SENSE = "sense"
SENSE_WIRES = ["vdd", "gcfilt"]
DIODE = "xmrd"
MIRROR = "xmrm"

DOC = kit.ROOT / "doc" / "supply_budget.md"
PARALLEL = 2
# operating values are read over the quiet stretch before the first edge
QUIET = 500e-9
CHARGE_WINDOW = 10e-9
# the probe's and the channel's DC currents must agree this closely, or the probe is wired wrong
PROBE_AGREEMENT = 1e-3
# the replica's targets: the share of the fold charge it removes, and its diode's standing current
# over the current it senses at the steepest supply edge
REPLICA_SHARE = 0.85
STEEPEST_EDGE = 20e-3 / 1e-9
STANDING_OVER_SENSED = 3
CELL_FILES = {"preamp": kit.ROOT / "cells" / "preamp.sp", "channel": kit.ROOT / "cells" / "channel.sp"}

MECHANISMS = [
    ("whole", "whole channel", []),
    ("gate", "source cascode's gate follows VDD", ["gate"]),
    ("source", "source device's current independent of the source node", ["source"]),
    ("fold", "supply's charge into the fold node removed", ["replica", "fold"]),
    ("replica", "no fold-charge replica", ["replica"]),
    ("bias", "bias generator held", ["bias"]),
    ("output", "preamplifier output held (shaper, follower and bias alone)", ["output"]),
    ("floor", "every preamplifier mechanism ideal", ["gate", "source", "replica", "fold", "bias"]),
]
SHARES = ["gate", "source", "fold", "replica", "bias"]


@dataclass(frozen=True)
class Operating:
    """What the whole channel's run gives the copies: levels before the edge and the fold charge."""
    gate_drop: float
    source_drop: float
    output: float
    supply: float
    fold_capacitance: float
    fold_level: float
    mirror_current: float


@dataclass(frozen=True)
class Replica:
    """The replica in the whole channel's run: share of the fold charge it removes at each edge,
    its sensing capacitance, and its diode's standing current."""
    removed: tuple
    capacitance: float
    standing: float

    @property
    def sensed(self):
        return self.capacitance * STEEPEST_EDGE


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


def with_probe(cells, device, node, wires, probe):
    """Cells whose device and node's wires to the supply side reach node through a 0 V probe."""
    def chosen(fields):
        return fields[0].lower() == device

    def wire(fields):
        return fields[0][0].lower() == "c" and node in fields[1:3] and \
            len({node, *wires} & set(fields[1:3])) == 2
    cells = rewire(cells, CORE[0], chosen, node, f"budget_{probe}")
    # the schematic has no wire capacitors, so only the extraction must have them
    cells = rewire(cells, CORE[0], wire, node, f"budget_{probe}", required=False)
    return add_lines(cells, CORE[0], [f"vbudget{probe} budget_{probe} {node} 0"])


def with_fold_probe(cells):
    """Cells with 0 V probes in the cascode's drain and in the replica's sensing dummy's drain."""
    cells = with_probe(cells, CASCODE, FOLD, FOLD_WIRES, "probe")
    return with_probe(cells, SENSOR, SENSE, SENSE_WIRES, "sensed")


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
        elif mechanism == "replica":
            # the mirror's drain leaves fold for a node held at fold's level, and its idle
            # current is drawn from fold, so fold keeps its operating point and loses only the
            # charge that the replica senses
            added.append((CORE[0], [f"vbudgetmirror budget_mirror vss {operating.fold_level:.9g}",
                                    f"ibudgetmirror {FOLD} vss {operating.mirror_current:.9g}"]))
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
               "budget_fold": f"v({path(FOLD)})",
               "budget_probe": f"v.{path(CORE[1], 'vbudgetprobe')}#branch",
               "budget_sensed": f"v.{path(CORE[1], 'vbudgetsensed')}#branch",
               "budget_diode": f"@n.{path(CORE[1], DIODE)}.nsg13_lv_nmos[ids]",
               "budget_mirror": f"@n.{path(CORE[1], MIRROR)}.nsg13_lv_nmos[ids]"}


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
    if "replica" in mechanisms:
        cells = rewire(cells, CORE[0], lambda fields: fields[0].lower() == MIRROR, FOLD,
                       "budget_mirror")
    for name, lines in added:
        if name == CORE[0]:
            cells = add_lines(cells, name, lines)
        else:
            texts[name] = add_lines(texts[name], name, lines)
    if quiet_bias:
        texts["channel"] = rewire(texts["channel"], CHANNEL[0],
                                  lambda fields: fields[0].lower() == BIAS, "vdd", "budget_quiet")
    return cells, texts


def deck(corner, mechanisms, operating=None, extracted=True):
    """The supply bench at corner on the extracted core, with the mechanisms made ideal.

    The whole channel (no mechanisms) gets the probes and writes budget.txt for the others.
    """
    cells, texts = edit(kit.leaf_cells(extracted=extracted),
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


def edge_charge(time, trace, edge):
    """Charge of trace within CHARGE_WINDOW of an edge, against its level before the edge."""
    recent = time >= edge - QUIET
    level = measure.baseline(time[recent], trace[recent], edge)
    return window_integral(time, trace - level, edge, edge + CHARGE_WINDOW)


def replica_figures(time, extra, charges, edges):
    """The replica's share of the capacitive fold charge at each edge, its capacitance and its
    diode's standing current, from the whole channel's probes.

    The mirror's extra current over the window is the charge it takes out of fold. The sensing
    dummy's extra current over the window of the first (rising) edge, over the step, is its
    capacitance.
    """
    removed = []
    for edge, (probe, channel, _) in zip(edges, charges):
        capacitive = probe - channel
        if capacitive == 0:
            raise MeasureError(f"the fold node takes no capacitive charge at {edge:g} s")
        direction = post.edge_direction(time, extra["budget_supply"], edge)
        removed.append(edge_charge(time, extra["budget_mirror"], edge) * direction / capacitive)
    _, _, step = charges[0]
    quiet = time >= edges[0] - QUIET
    standing = measure.baseline(time[quiet], extra["budget_diode"][quiet], edges[0])
    if standing <= 0:
        raise MeasureError(f"the replica's diode carries {standing:g} A before the first edge")
    capacitance = edge_charge(time, extra["budget_sensed"], edges[0]) * \
        post.edge_direction(time, extra["budget_supply"], edges[0]) / step
    return Replica(removed=tuple(removed), capacitance=capacitance, standing=standing)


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
                          fold_capacitance=(probe - channel) / step,
                          fold_level=level("budget_fold"), mirror_current=level("budget_mirror"))
    if operating.fold_capacitance <= 0:
        raise MeasureError(f"the fold node takes {probe - channel:g} C on a rising edge, not a"
                           " positive charge")
    return operating, charges, replica_figures(time, extra, charges, edges)


def figures_of(folder):
    figures = post.supply(folder)
    found = {}
    for name in ["shift_mv", "branch_20ns_ua", "branch_400ns_ua", "src_lag_pct"]:
        values = [value for key, value in figures if key == name]
        if len(values) != 1:
            raise MeasureError(f"the supply bench printed {name} {len(values)} times, not once")
        found[name] = values[0]
    return found


def simulate(task):
    """(figures, whole-channel reading, error, seconds) of one copy at one corner."""
    corner, mechanisms, operating, folder, extracted = task
    start = time.monotonic()
    if folder.exists():
        shutil.rmtree(folder)
    try:
        kit.run(deck(corner, mechanisms, operating, extracted), folder)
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


def write_doc(results, wholes, seconds, extracted=True):
    corners = list(kit.CORNERS)
    heading = "| Copy | " + " | ".join(corners) + " |"
    rule = "|---|" + "---|" * len(corners)

    def shift(key, corner):
        figures = results.get((key, corner), (None,))[0]
        return None if figures is None else figures["shift_mv"]

    lines = [
        "# Supply-step budget", "",
        "This file is written by "
        + ("`python3 -m opal_strip.supply_budget` (`make supply-budget`)" if extracted
           else "`python3 -m opal_strip.supply_budget --schematic`")
        + " and is not edited by hand. It was generated on commit " + commit() + ".", "",
        "Each figure is the supply bench's shaper-output shift (shift_mv, against the"
        " specification's 5 mV) on the "
        + ("extracted preamplifier core" if extracted else "preamplifier core's schematic")
        + " and the other blocks' schematics. The whole channel is run as the bench stands. In every other copy one"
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
        f"| fold | as in the replica copy, and a current copied from the measured fold capacitance"
        f" times dVDD/dt is drawn from {FOLD}, which removes the charge that the edge pushes"
        f" through {CASCODE}'s drain and the fold wires to the supply side, with no load added |",
        f"| replica | the replica's mirror ({MIRROR}) works into a node held at {FOLD}'s operating"
        f" level, and its operating current is drawn from {FOLD} by an ideal source, so {FOLD}"
        " keeps its operating point and loses nothing that the replica senses |",
        "| bias | the bias generator runs from an ideal supply at its operating value |",
        f"| output | the preamplifier output ({PREAMP_OUTPUT}) is an ideal source at its operating"
        " value, so the shaper, follower and bias alone show |",
        "| floor | gate, source, replica, fold and bias together |", "",
        f"Holding {SOURCE} itself to VDD would put the whole step across {CASCODE}, whose output"
        " conductance then moves the branch far more than the lag does, so the source copy"
        " removes the lag's effect instead. Every ideal source takes its operating value from"
        f" the whole channel's run at the same corner, over the {QUIET * 1e9:g} ns before the"
        f" first edge. The replica copy keeps {DIODE}'s standing current, which then reaches"
        f" {FOLD} through nothing but the ideal source, so that the copy differs from the whole"
        " channel only in the sensed charge.", "",
        "## Shaper shift", "",
        heading.replace("Copy", "Copy (mV)"), rule]
    for key, _, _ in MECHANISMS:
        lines.append(f"| {key} | " + " | ".join(cell(shift(key, corner), ".2f")
                                                for corner in corners) + " |")

    lines += ["", "## Share of each mechanism", "",
              "Each share is the whole channel's shift less the shift with that mechanism ideal,"
              " taken one at a time, so the shares need not add up. The fold share is what an"
              " ideal replica gains over the drawn one, and a negative replica share is the"
              " shift that the replica saves.", "",
              heading.replace("Copy", "Mechanism (mV)"), rule]
    for key in SHARES:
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
                      ("branch after 400 ns (µA)", "branch_400ns_ua"),
                      (f"{SOURCE} lag after 20 ns (% of the step)", "src_lag_pct")]:
        lines.append(f"| {name} | " + " | ".join(
            cell(None if whole[corner] is None else whole[corner][key], ".2f")
            for corner in corners) + " |")
    rows = [("fold charge, probe (fC)", lambda _, charges, __: charges[0][0] * 1e15, ".2f"),
            ("fold charge, channel (fC)", lambda _, charges, __: charges[0][1] * 1e15, ".2f"),
            ("fold charge, capacitive (fC)",
             lambda _, charges, __: (charges[0][0] - charges[0][1]) * 1e15, ".2f"),
            ("falling edge, probe (fC)", lambda _, charges, __: charges[1][0] * 1e15, ".2f"),
            ("fold capacitance (pF)",
             lambda operating, _, __: operating.fold_capacitance * 1e12, ".3f")]
    replica_rows = [
        ("removed, rising edge (%)", lambda replica: replica.removed[0] * 100, ".1f"),
        ("removed, falling edge (%)", lambda replica: replica.removed[1] * 100, ".1f"),
        ("sensing capacitance (pF)", lambda replica: replica.capacitance * 1e12, ".3f"),
        ("diode standing current (µA)", lambda replica: replica.standing * 1e6, ".1f"),
        ("sensed at 20 mV/ns (µA)", lambda replica: replica.sensed * 1e6, ".1f"),
        ("standing over sensed", lambda replica: replica.standing / replica.sensed, ".2f")]
    rows += [(name, lambda _, __, replica, value=value: value(replica), form)
             for name, value, form in replica_rows]
    for name, value, form in rows:
        lines.append(f"| {name} | " + " | ".join(
            cell(None if wholes.get(corner) is None else value(*wholes[corner]), form)
            for corner in corners) + " |")

    lines += ["", "## Fold-charge replica", "",
              f"The replica rows come from the whole channel's run. The charge that the mirror"
              f" ({MIRROR}) takes out of {FOLD} over {CHARGE_WINDOW * 1e9:g} ns from an edge, less"
              " its DC, is given as a share of the capacitive fold charge of the same edge. The"
              f" sensing capacitance is the charge through a 0 V probe in series with the dummy"
              f" ({SENSOR}) and the {SENSE} wires to {', '.join(SENSE_WIRES)} over the same window"
              " of the rising edge, divided by the step, and the sensed current is that"
              f" capacitance at {STEEPEST_EDGE * 1e-6:g} mV/ns. The replica must remove at least"
              f" {REPLICA_SHARE * 100:g} % of the fold charge at every corner and on both edges,"
              " the falling edge at ss_cold being the case that checks the standing current, and"
              f" the diode's standing current ({DIODE}) must be at least {STANDING_OVER_SENSED:g}"
              " times the sensed current at tt."]

    lines += ["", f"The {len(results)} runs took {seconds / 60:.1f} minutes, {PARALLEL} at a time"
              " on one ngspice thread each."]
    failures = [f"{corner}, {key}: {error}" for (key, corner), (_, error) in sorted(results.items())
                if error]
    return publish(DOC, lines, failures)


def main(argv):
    extracted = "--schematic" not in argv
    argv = [argument for argument in argv if argument != "--schematic"]
    folder = Path(argv[0]) if argv else kit.ROOT / "build" / "supply_budget"
    start = time.monotonic()
    corners = list(kit.CORNERS)
    results, wholes = {}, {}
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        tasks = [(corner, [], None, folder / corner / "whole", extracted) for corner in corners]
        for corner, (figures, whole, error, _) in zip(corners, pool.map(simulate, tasks)):
            results[("whole", corner)] = (figures, error)
            wholes[corner] = whole
        tasks = [(corner, mechanisms, wholes[corner] and wholes[corner][0], folder / corner / key,
                  extracted) for key, _, mechanisms in MECHANISMS[1:] for corner in corners]
        for (corner, _, operating, _, _), key in zip(
                tasks, [key for key, _, _ in MECHANISMS[1:] for _ in corners]):
            if operating is None:
                results[(key, corner)] = (None, "not run: the whole channel gave no operating values")
        runnable = [task for task in tasks if task[2] is not None]
        for task, (figures, _, error, _) in zip(runnable, pool.map(simulate, runnable)):
            results[(task[3].name, task[0])] = (figures, error)
    return 1 if write_doc(results, wholes, time.monotonic() - start, extracted) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
