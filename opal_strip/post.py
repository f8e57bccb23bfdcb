"""Figures of the channel benches, from what each deck writes in its run folder.

python3 -m opal_strip.post BENCH [FOLDER]   prints "name = value" lines for signoff.
The folder defaults to $SIGNOFF_DIR. Any file that is missing, short or garbled stops the
script with an error and no figure.
"""

import os
import sys
from pathlib import Path

import numpy as np

from opal_strip import measure
from opal_strip.measure import MeasureError

ELECTRON = 1.602176634e-19
# each start-up branch is off below its level: the preamplifier's st node, and the gate-source
# voltage of the bias generator's start-up device
START_OFF_V = {"st_pre": 0.15, "st_pre_b": 0.15, "st_bias": 0.2}
PEAK_WINDOW = 150e-9
NOISE_BAND = (1e3, 1e9)
NOISE_SUM_TOLERANCE = 0.005
INPUT_DEVICE = "xchan.xpre.xcore.xm1"
# the element inside each kit device's subcircuit, which the listing names after the instance
KIT_ELEMENTS = {"nsg13_lv_nmos", "nsg13_lv_pmos", "nr1", "r1"}
NOISE_BLOCKS = [("xpre.xcore", "xchan.xpre.xcore."), ("xpre.xbias", "xchan.xpre.xbias."),
                ("xbias", "xchan.xbias."), ("xlp1", "xchan.xlp1."), ("xlp2", "xchan.xlp2."),
                ("xfol", "xchan.xfol."), ("detector", "xdet.")]
SETTLE_START = 175e-9
SETTLE_STOP = 1e-6
STARTUP_TOLERANCE = 0.05
STARTUP_SETTLED = 0.1
READY_BAND_V = 1e-3
# the ideal source has ended its ramp once it is this close to its final value
RAMP_END_V = 1e-6
# the comparator input's sensitivity to the supply is read on the slow ramp, from this share of the
# final supply to the end of the ramp
SENSITIVITY_FROM = 0.95
# the preamplifier's open-loop gain is read in its flat band and the capacitive divider well above
# the feedback zero of rf cf, so their product is A0 cf / ctot
MIDBAND_GAIN_AT = 1e3
MIDBAND_FEEDBACK_AT = 10e6
# the source cascode's gm/gds, vds and vdss, and the source's output conductance, with their scales
LEVELS_AT_IDLE = [("cascode_gain", "cascode_gain", 1), ("cascode_vds", "cascode_vds_mv", 1e3),
                  ("vdss_source_cascode", "cascode_vdss_mv", 1e3),
                  ("source_gds", "source_gds_ms", 1e3)]


def _records(path, form, width):
    """Lines of a small text file that a deck echoes, each with width fields; numbers after the first."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{path}: line {number} is not '{form}'")
        try:
            records.append((fields[0], [float(field) for field in fields[1:]]))
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a non-number") from None
    if not records:
        raise MeasureError(f"{path}: no records")
    return records


def read_hits(folder):
    """Arrival time and charge of each hit, from the deck's hits.txt (one 'hit TIME CHARGE' a line)."""
    path = Path(folder) / "hits.txt"
    records = _records(path, "hit TIME CHARGE", 3)
    if any(key != "hit" for key, _ in records):
        raise MeasureError(f"{path}: a line is not 'hit TIME CHARGE'")
    return [tuple(values) for _, values in records]


def check_started(vectors, name, after=None):
    """Every st_* vector must stay low from after on: a start-up branch left on voids the run."""
    flags = [key for key in vectors if key.startswith("st_")]
    if not flags:
        raise MeasureError(f"{name}: no start-up state (st_*) was written")
    window = slice(None) if after is None else vectors["time"] >= after
    for key in flags:
        if key not in START_OFF_V:
            raise MeasureError(f"{name}: no off level is known for {key}")
        highest = float(np.max(np.atleast_1d(vectors[key])[window]))
        if highest > START_OFF_V[key]:
            raise MeasureError(f"{name}: start-up branch {key} reaches {highest:.3f} V, not off")


def need(vectors, keys, name):
    missing = [key for key in keys if key not in vectors]
    if missing:
        raise MeasureError(f"{name}: no vector {', '.join(missing)}")


def tran(folder, name="tran.txt"):
    vectors = measure.read_wrdata(Path(folder) / name)
    check_started(vectors, name)
    return vectors


def read_state(folder):
    """Operating-point values that a deck echoes into state.txt, one 'NAME VALUE' a line."""
    records = _records(Path(folder) / "state.txt", "NAME VALUE", 2)
    return {key: values[0] for key, values in records}


def pulses(time, value, hits):
    """Baseline, peak time and signed amplitude of each hit, each against the baseline before it."""
    results = []
    for arrival, charge in hits:
        recent = time > arrival - 500e-9
        base = measure.baseline(time[recent], value[recent], arrival)
        peak_time, amplitude = measure.find_peak(time, value, base, arrival, arrival + PEAK_WINDOW)
        results.append((arrival, charge, base, peak_time, amplitude))
    return results


def pulse(folder):
    vectors = tran(folder)
    (arrival, charge, _, peak_time, amplitude), = pulses(vectors["time"], vectors["shaper"],
                                                          read_hits(folder))
    return [("gain_mv_fc", amplitude / charge * 1e-12), ("peaking_ns", (peak_time - arrival) * 1e9)]


def device_path(stem):
    """Instance path of a noise listing's device, such as xchan.xpre.xcore.xm1."""
    parts = stem.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) > 1 and parts[-1] in KIT_ELEMENTS and parts[-2].startswith("x"):
        parts = parts[:-1]
    return ".".join(parts)


def noise_block(path):
    for block, prefix in NOISE_BLOCKS:
        if path.startswith(prefix):
            return block
    return "testbench"


def noise_shares(frequency, spectrum, densities, per_electron, band=NOISE_BAND):
    """Share of the output noise power and ENC of each device and each block, largest first."""
    powers = {}
    for stem, density in densities.items():
        path = device_path(stem)
        if path in powers:
            raise MeasureError(f"noise listing names {path} twice")
        powers[path] = measure.band_power(frequency, density, *band)
    total = measure.band_power(frequency, spectrum, *band)
    shares = measure.power_shares(powers, total, NOISE_SUM_TOLERANCE)

    blocks = {block: 0.0 for block, _ in NOISE_BLOCKS + [("testbench", "")]}
    for path, share in shares.items():
        blocks[noise_block(path)] += share

    def rows(table):
        ordered = sorted(table.items(), key=lambda item: (-item[1], item[0]))
        return [(name, share, np.sqrt(share * total) / per_electron) for name, share in ordered]
    return rows(shares), rows(blocks)


def write_noise_shares(path, devices, blocks, enc):
    lines = [f"{'device':<40} {'share_pct':>10} {'enc_e':>10}"]
    lines += [f"{name:<40} {100 * share:>10.3f} {electrons:>10.2f}"
              for name, share, electrons in devices]
    lines += ["", f"{'block':<40} {'share_pct':>10} {'enc_e':>10}"]
    lines += [f"{name:<40} {100 * share:>10.3f} {electrons:>10.2f}"
              for name, share, electrons in blocks]
    lines += ["", f"{'total':<40} {100.0:>10.3f} {enc:>10.2f}"]
    Path(path).write_text("\n".join(lines) + "\n")


def noise(folder):
    spectrum = measure.read_wrdata(Path(folder) / "noise.txt")
    frequency, listed, densities = measure.device_noise(
        measure.read_raw_ascii(Path(folder) / "noise_devices.raw"))
    vectors = tran(folder)
    (_, charge, _, _, amplitude), = pulses(vectors["time"], vectors["shaper"], read_hits(folder))
    per_electron = amplitude / (charge / ELECTRON)
    enc = measure.enc_electrons(spectrum["frequency"], spectrum["onoise_spectrum"], per_electron,
                                *NOISE_BAND)

    devices, blocks = noise_shares(frequency, listed, densities, per_electron)
    shares = {name: share for name, share, _ in devices}
    if INPUT_DEVICE not in shares:
        raise MeasureError(f"noise listing has no {INPUT_DEVICE}")
    write_noise_shares(Path(folder) / "noise_shares.txt", devices, blocks, enc)
    return [("enc_e", enc), ("input_share_pct", 100 * shares[INPUT_DEVICE])]


def linearity(folder):
    vectors = tran(folder)
    results = pulses(vectors["time"], vectors["shaper"], read_hits(folder))
    charges = [charge for _, charge, _, _, _ in results]
    amplitudes = [amplitude for _, _, _, _, amplitude in results]
    return [("inl_pct", measure.inl_pct(charges, amplitudes, max(charges)))]


def settling(folder):
    vectors = tran(folder)
    time, value = vectors["time"], vectors["shaper"]
    (arrival, _, base, _, amplitude), = pulses(time, value, read_hits(folder))
    residual = measure.settling_residual_pct(time, value, base, amplitude, arrival + SETTLE_START,
                                             arrival + SETTLE_STOP)
    return [("residual_pct", residual)]


BRANCH_DELAYS = [("branch_20ns_ua", 20e-9), ("branch_400ns_ua", 400e-9)]
EDGE_LEVEL_WINDOW = 20e-9
# an edge is read 20 ns after it starts, and must move the supply by at least a quarter of 20 mV
EDGE_SETTLE = 20e-9
EDGE_LEAST = 5e-3


def edge_direction(time, supply_voltage, edge):
    """+1 for a rising supply edge at edge, -1 for a falling one."""
    recent = time >= edge - EDGE_LEVEL_WINDOW
    before = measure.baseline(time[recent], supply_voltage[recent], edge)
    step = float(np.interp(edge + EDGE_SETTLE, time, supply_voltage)) - before
    if abs(step) < EDGE_LEAST:
        raise MeasureError(f"the supply moves {step * 1e3:.3g} mV at {edge:g} s, so no edge is there")
    return 1.0 if step > 0 else -1.0


def branch_changes(time, branch, supply_voltage, edges, delays):
    """Change of the input-branch current at each delay after the edges, worst edge, in A.

    Each change is taken against the level just before its edge and referred to a rising supply
    and to the branch's own direction of flow, so a positive figure means more current when the
    supply rises. Of the edges, the one with the larger magnitude is returned, sign kept.
    """
    changes = {delay: [] for delay in delays}
    for edge in edges:
        if edge + max(delays) > time[-1]:
            raise MeasureError(f"the run ends at {time[-1]:g} s, before {edge + max(delays):g} s")
        direction = edge_direction(time, supply_voltage, edge)
        recent = time >= edge - EDGE_LEVEL_WINDOW
        level = measure.baseline(time[recent], branch[recent], edge)
        if level == 0:
            raise MeasureError(f"the input branch carries no current before {edge:g} s")
        for delay in delays:
            moved = float(np.interp(edge + delay, time, branch)) - level
            changes[delay].append(float(moved * np.sign(level) * direction))
    return [max(changes[delay], key=abs) for delay in delays]


def source_lag(time, source, supply_voltage, edges, delay=EDGE_SETTLE):
    """How far the source node falls behind the supply delay after the edges, as a share of the step.

    Both moves are taken against their levels just before each edge. A positive share means the
    node moves less than the supply. Of the edges, the one with the larger lag is returned, sign kept.
    """
    lags = []
    for edge in edges:
        if edge + delay > time[-1]:
            raise MeasureError(f"the run ends at {time[-1]:g} s, before {edge + delay:g} s")
        edge_direction(time, supply_voltage, edge)
        recent = time >= edge - EDGE_LEVEL_WINDOW
        moves = [float(np.interp(edge + delay, time, trace))
                 - measure.baseline(time[recent], trace[recent], edge)
                 for trace in (supply_voltage, source)]
        lags.append((moves[0] - moves[1]) / moves[0])
    return max(lags, key=abs)


def supply(folder):
    vectors = tran(folder)
    time = vectors["time"]
    steps = [arrival for arrival, _ in read_hits(folder)]
    traces = [("shaper", "shift_mv", 1e3), ("fold", "fold_mv", 1e3), ("input", "input_uv", 1e6),
              ("branch", "branch_ua", 1e6), ("sink", "sink_ua", 1e6)]
    need(vectors, [key for key, _, _ in traces] + ["source", "supply"], "tran.txt")
    figures = []
    for key, name, scale in traces:
        base = measure.baseline(time, vectors[key], steps[0])
        figures.append((name, measure.shift_max(time, vectors[key], base, steps[0], time[-1]) * scale))
    changes = branch_changes(time, vectors["branch"], vectors["supply"], steps,
                             [delay for _, delay in BRANCH_DELAYS])
    figures += [(name, change * 1e6) for (name, _), change in zip(BRANCH_DELAYS, changes)]
    lag = source_lag(time, vectors["source"], vectors["supply"], steps)
    return figures + [("src_lag_pct", lag * 100)]


def idle_mean(vectors, key):
    """Mean of a vector over the second half of an idle run."""
    return float(np.mean(vectors[key][vectors["time"] > vectors["time"][-1] / 2]))


def power(folder):
    vectors = tran(folder)
    current = -idle_mean(vectors, "supply_current")
    volts = idle_mean(vectors, "supply")
    if current <= 0:
        raise MeasureError(f"idle supply current {current:g} A is not positive")
    return [("power_mw", volts * current * 1e3)]


def channel(folder):
    vectors = tran(folder)
    results = pulses(vectors["time"], vectors["out"], read_hits(folder))
    figures = [("out_gain_mv_fc", amplitude / charge * 1e-12)
               for _, charge, _, _, amplitude in results]
    _, _, first_base, _, _ = min(results)
    return figures + [("baseline_mv", first_base * 1e3)]


def stability(folder):
    check_started(read_state(folder), "state.txt")
    figures = []
    for path in sorted(Path(folder).glob("loop_*.txt")):
        vectors = measure.read_wrdata(path)
        figures.append(("phase_margin_deg",
                        measure.phase_margin_deg(vectors["frequency"], vectors["loop"])))
    if not figures:
        raise MeasureError(f"{folder}: no loop_*.txt files")
    opened = measure.read_wrdata(Path(folder) / "open_pre_10p.txt")
    need(opened, ["forward", "feedback"], "open_pre_10p.txt")
    gain = measure.magnitude_at(opened["frequency"], opened["forward"], MIDBAND_GAIN_AT)
    feedback = measure.magnitude_at(opened["frequency"], opened["feedback"], MIDBAND_FEEDBACK_AT)
    figures.append(("loop_gain_midband", gain * feedback))
    return figures


def off_from(vectors, name):
    """Earliest time from which every start-up branch (st_*) stays below its off level."""
    check_started(vectors, name, after=vectors["time"][-1])
    time = vectors["time"]
    latest = float(time[0])
    for key in vectors:
        if key.startswith("st_"):
            on = np.flatnonzero(vectors[key] > START_OFF_V[key])
            if on.size:
                latest = max(latest, float(time[on[-1] + 1]))
    return latest


def ramp_end(time, supply_source):
    """Time at which the ideal supply source first reaches its final value."""
    final = supply_source[-1]
    at_end = np.flatnonzero(np.abs(supply_source - final) <= RAMP_END_V)
    if at_end.size == 0 or at_end[0] == time.size - 1:
        raise MeasureError("the supply source is still ramping at the end of the run")
    return float(time[at_end[0]])


def ramp_sensitivity(vectors, name, end):
    """Slope of the comparator input against the supply over the ramp's last stretch, in V/V.

    The stretch runs from SENSITIVITY_FROM of the final supply to the end of the ramp, and every
    start-up branch must be off over it.
    """
    time, supply_voltage = vectors["time"], vectors["supply"]
    start = float(time[np.argmax(vectors["supply_source"] >= SENSITIVITY_FROM
                                 * vectors["supply_source"][-1])])
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 3:
        raise MeasureError(f"{name}: {np.count_nonzero(window)} points on the ramp's last stretch")
    for key in vectors:
        if key.startswith("st_"):
            highest = float(np.max(vectors[key][window]))
            if highest > START_OFF_V[key]:
                raise MeasureError(f"{name}: start-up branch {key} reaches {highest:.3f} V on the"
                                   " ramp's last stretch")
    rise = supply_voltage[window] - supply_voltage[window].mean()
    if np.ptp(supply_voltage[window]) <= 0:
        raise MeasureError(f"{name}: the supply does not rise on the ramp's last stretch")
    output = vectors["out"][window] - vectors["out"][window].mean()
    return float(np.dot(rise, output) / np.dot(rise, rise))


def startup(folder):
    # a channel whose run from the operating point still has a start-up branch on has no operating
    # state to settle to, so each ramp gets its lower bound and the row fails rather than voids
    idle = measure.read_wrdata(Path(folder) / "idle.txt")
    need(idle, ["supply_current", "out"], "idle.txt")
    try:
        check_started(idle, "idle.txt")
        target = idle_mean(idle, "supply_current")
        level = idle_mean(idle, "out")
    except MeasureError as error:
        print(f"startup: {error}; no operating state to settle to", file=sys.stderr)
        target = level = None
    figures = []
    for name in ["ramp_fast.txt", "ramp_slow.txt"]:
        ramp = measure.read_wrdata(Path(folder) / name)
        need(ramp, ["supply_source", "supply", "supply_current", "out"], name)
        time, supply_voltage = ramp["time"], ramp["supply"]
        final = supply_voltage[-1]
        reached = time[np.argmax(supply_voltage >= 0.9 * final)]
        end = ramp_end(time, ramp["supply_source"])
        # a channel that never reaches its idle current with every start-up branch off gets the
        # run's length after 90 % as a lower bound, which fails the row, so no false pass is printed
        try:
            if target is None:
                raise MeasureError("the run from the operating point never left start-up")
            check_started(ramp, name, after=time[-1] - STARTUP_SETTLED * (time[-1] - time[0]))
            settled = measure.settle_time(time, ramp["supply_current"], target, STARTUP_TOLERANCE,
                                          reached)
        except MeasureError as error:
            print(f"startup: {error}; printing the run after 90 % as a lower bound", file=sys.stderr)
            settled = time[-1]
        figures.append(("start_us", (settled - reached) * 1e6))

        # the comparator input is ready once it stays within READY_BAND_V of its idle level and
        # every start-up branch has turned off for good, counted from the end of the ramp, with
        # the rest of the run as a lower bound otherwise
        try:
            if level is None:
                raise MeasureError("the run from the operating point never left start-up")
            if abs(level) <= READY_BAND_V:
                raise MeasureError(f"idle comparator input {level:g} V is no level to settle to")
            ready = max(off_from(ramp, name),
                        measure.settle_time(time, ramp["out"], level, READY_BAND_V / abs(level),
                                            end))
        except MeasureError as error:
            print(f"startup: {error}; printing the run after the ramp as a lower bound",
                  file=sys.stderr)
            ready = time[-1]
        figures.append(("ready_us", (max(ready, end) - end) * 1e6))

    # a failed reading prints no sensitivity, since the figure has no row to fail
    try:
        figures.append(("ramp_sensitivity_mv_v", ramp_sensitivity(ramp, name, end) * 1e3))
    except MeasureError as error:
        print(f"startup: {error}; no sensitivity printed", file=sys.stderr)
    return figures


def operating_point(vectors, key, before):
    """A vector's mean over the idle stretch before the first hit."""
    return measure.baseline(vectors["time"], vectors[key], before)


def levels(folder):
    vectors = measure.read_wrdata(Path(folder) / "levels.txt")
    check_started(vectors, "levels.txt")
    need(vectors, [key for key, _, _ in LEVELS_AT_IDLE], "levels.txt")
    # a saturation voltage of the wrong sign would widen its window, so it voids the run
    for key in sorted(vectors):
        if key.startswith("vdss_") and float(np.min(vectors[key])) <= 0:
            raise MeasureError(f"levels.txt: {key} reaches {float(np.min(vectors[key])):g} V,"
                               " not a positive saturation voltage")
    figures = []
    for key in sorted(vectors):
        if key.startswith("margin_"):
            figures.append(("margin_mv", float(np.min(vectors[key])) * 1e3))
    if not figures:
        raise MeasureError("levels.txt: no margin_* vectors")

    (arrival, _), = read_hits(folder)
    return figures + [(name, operating_point(vectors, key, arrival) * scale)
                      for key, name, scale in LEVELS_AT_IDLE]


BENCHES = {function.__name__: function for function in
           [pulse, noise, linearity, settling, supply, power, channel, stability, startup, levels]}


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main(argv):
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m opal_strip.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasureError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
