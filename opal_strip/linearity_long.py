"""The channel's linearity from 0 to 16 fC in 1 fC steps at every corner.

python3 -m opal_strip.linearity_long [FOLDER]   runs benches/linearity_long.sp on the extracted
core at the five corners and writes doc/linearity.md and doc/linearity.png.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from opal_strip import kit, measure, post
from opal_strip.crossings import commit, publish, run_extracted, spec_bounds
from opal_strip.measure import MeasureError

BENCH = "linearity_long.sp"
PARALLEL = 2
DOC = kit.ROOT / "doc" / "linearity.md"
PICTURE = kit.ROOT / "doc" / "linearity.png"
FULL_SCALE = 16e-15
FEMTO = 1e-15
# the level just before the next hit, against the hit's own baseline
TAIL_WINDOW = 100e-9


def deviations_pct(charges, amplitudes, full_scale):
    """INL, each point's signed distance from the line, and the line's slope and offset.

    The line and the scale are those of measure.inl_pct: the least-squares line with its own
    offset, and the distances in percent of its value at full scale.
    """
    inl = measure.inl_pct(charges, amplitudes, full_scale)
    charges = np.asarray(charges, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    slope, intercept = np.polyfit(charges, amplitudes, 1)
    span = slope * full_scale + intercept
    return inl, 100 * (amplitudes - (slope * charges + intercept)) / abs(span), slope, intercept


def largest(charges, deviations):
    """Charge and signed deviation of the largest deviation in magnitude, the lower charge on a tie."""
    charges = np.asarray(charges, dtype=float)
    deviations = np.asarray(deviations, dtype=float)
    if charges.size == 0 or charges.shape != deviations.shape:
        raise MeasureError(f"{charges.size} charges and {deviations.size} deviations")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(deviations))):
        raise MeasureError("a charge or a deviation is not finite")
    index = min(range(charges.size), key=lambda i: (-abs(deviations[i]), charges[i]))
    return float(charges[index]), float(deviations[index])


def hit_figures(time, value, hits):
    """Charge, amplitude, residual from 175 ns to 1 us, and tail before the next hit of every hit.

    The residual and the tail are shares of the hit's own peak, each against its own baseline.
    """
    results = post.pulses(time, value, hits)
    arrivals = [arrival for arrival, _ in hits] + [time[-1]]
    if np.any(np.diff(arrivals) <= 0):
        raise MeasureError("hits are not in time order inside the run")
    figures = []
    for (arrival, charge, base, _, amplitude), following in zip(results, arrivals[1:]):
        if following < arrival + post.SETTLE_STOP + TAIL_WINDOW:
            raise MeasureError(f"the hit at {arrival:g} s is followed {following - arrival:g} s later,"
                               " too soon for its settling window")
        residual = measure.settling_residual_pct(time, value, base, amplitude,
                                                 arrival + post.SETTLE_START,
                                                 arrival + post.SETTLE_STOP)
        before = (time > following - TAIL_WINDOW) & (time < following)
        if np.count_nonzero(before) < 3:
            raise MeasureError(f"{np.count_nonzero(before)} points before {following:g} s,"
                               " at least 3 are needed for the tail")
        tail = 100 * (float(np.mean(value[before])) - base) / abs(amplitude)
        figures.append({"charge": charge, "amplitude": amplitude, "residual_pct": residual,
                        "tail_pct": tail})
    return figures


def corner_figures(folder):
    """A corner's figures from its run folder: every hit, the INL and its largest deviation."""
    vectors = post.tran(folder)
    hits = post.read_hits(folder)
    figures = hit_figures(vectors["time"], vectors["shaper"], hits)
    charges = np.array([hit["charge"] for hit in figures])
    amplitudes = np.array([hit["amplitude"] for hit in figures])
    if np.any(amplitudes <= 0):
        raise MeasureError("a hit gives a negative peak at the shaper output")
    inl, deviations, slope, intercept = deviations_pct(charges, amplitudes, FULL_SCALE)
    for hit, deviation in zip(figures, deviations):
        hit["gain_mv_fc"] = hit["amplitude"] / hit["charge"] * 1e-12
        hit["deviation_pct"] = float(deviation)
    worst_charge, worst_deviation = largest(charges, deviations)
    return {
        "hits": figures,
        "inl_pct": inl,
        "worst_charge_fc": worst_charge / FEMTO,
        "worst_deviation_pct": worst_deviation,
        "slope_mv_fc": slope * 1e-12,
        "offset_mv": intercept * 1e3,
        "residual_pct": max(hit["residual_pct"] for hit in figures),
        "tail_pct": max((hit["tail_pct"] for hit in figures), key=abs),
    }


def simulate(task):
    corner, folder = task
    return run_extracted(BENCH, corner, folder, corner_figures)


def limits():
    """The specification's INL and settling limits, in percent."""
    return {name: high for name, (_, high) in spec_bounds(["inl", "settling"]).items()}


def summary(results, bounds):
    """Summary table lines and the failures, one row a corner."""
    lines = ["| Corner | Gain at 1 fC (mV/fC) | Gain at 16 fC (mV/fC) | Slope of the line (mV/fC)"
             " | Offset of the line (mV) | INL (%) | Largest deviation (%) | at (fC)"
             " | Worst residual (%) | Largest tail (%) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    failures = []
    for corner in kit.CORNERS:
        figures, error = results[corner]
        if error:
            failures.append(f"{corner}: {error}")
            reason = "crashed" if error.startswith("crashed") else "no figure"
            lines.append(f"| {corner} | " + " | ".join([reason] * 9) + " |")
            continue
        gains = {round(hit["charge"] / FEMTO): hit["gain_mv_fc"] for hit in figures["hits"]}
        cells = [gains.get(1), gains.get(16), figures["slope_mv_fc"], figures["offset_mv"]]
        cells = ["none" if value is None else f"{value:.3f}" for value in cells]
        inl = figures["inl_pct"]
        cells.append(f"{inl:.3f}" + (" missed" if inl > bounds["inl"] else ""))
        cells.append(f"{figures['worst_deviation_pct']:+.3f}")
        cells.append(f"{figures['worst_charge_fc']:g}")
        residual = figures["residual_pct"]
        cells.append(f"{residual:.3f}" + (" missed" if residual > bounds["settling"] else ""))
        cells.append(f"{figures['tail_pct']:+.4f}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
        if inl > bounds["inl"]:
            failures.append(f"{corner}: INL {inl:.3f} % against at most {bounds['inl']:g} %")
        for hit in figures["hits"]:
            if hit["residual_pct"] > bounds["settling"]:
                failures.append(f"{corner}: residual {hit['residual_pct']:.3f} % after"
                                f" {hit['charge'] / FEMTO:g} fC against at most"
                                f" {bounds['settling']:g} %")
    return lines, failures


def fixed(value, digits):
    """value to digits decimals, with no minus sign on a value that rounds to zero."""
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


def per_step(results, key, digits):
    """A table of one figure of every hit, one row a charge and one column a corner."""
    charges = sorted({round(hit["charge"] / FEMTO) for figures, _ in results.values() if figures
                      for hit in figures["hits"]})
    lines = ["| Charge (fC) | " + " | ".join(kit.CORNERS) + " |",
             "|---|" + "---|" * len(kit.CORNERS)]
    for charge in charges:
        cells = []
        for corner in kit.CORNERS:
            figures, _ = results[corner]
            found = [hit[key] for hit in figures["hits"]
                     if round(hit["charge"] / FEMTO) == charge] if figures else []
            cells.append(fixed(found[0], digits) if found else "none")
        lines.append(f"| {charge} | " + " | ".join(cells) + " |")
    return lines


def plot(results, path):
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for corner in kit.CORNERS:
        figures, _ = results[corner]
        if figures:
            charges = [hit["charge"] / FEMTO for hit in figures["hits"]]
            deviations = [hit["deviation_pct"] for hit in figures["hits"]]
            axis.plot(charges, deviations, marker="o", markersize=3, linewidth=1, label=corner)
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel("charge (fC)")
    axis.set_ylabel("deviation from the line (% of full scale)")
    axis.set_title("INL at every corner, extracted core", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, ncol=3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def write_doc(results, bounds):
    lines = [
        "# Linearity from 0 to 16 fC",
        "",
        "This file is written by `python3 -m opal_strip.linearity_long` (`make linearity-long`)"
        " and is not edited by hand, and so is doc/linearity.png. It was generated on commit "
        + commit() + ".",
        "",
        "The long linearity bench puts 16 hits of 1, 2, ... 16 fC into the strip, 2 µs apart and in"
        " rising order, in one transient at each of the five corners. The preamplifier core is its"
        " merged extracted netlist and the other blocks are schematics. The runs are outside"
        " signoff, through the kit's corner models, with the bench frame of the signoff benches.",
        "",
        "Each hit is measured at the shaper output against the mean level over the 500 ns before it"
        " (as the signoff benches do), so the slow drift that the preamplifier's long decay leaves"
        " on the baseline does not enter its amplitude. The spacing of 2 µs comes from a run of one"
        " 16 fC hit, given in the design note Spacing and step of the long linearity bench, which"
        " also gives the reason for its 0.5 ns maximum step. The"
        " residual is the largest distance from the hit's baseline between 175 ns and 1 µs after"
        f" it, as a share of its peak (at most {bounds['settling']:g} % by the specification). The"
        " tail is the mean level over the 100 ns before the next hit (or the end of the run)"
        " against the hit's baseline, as a share of its peak.",
        "",
        "The INL is the definition of the linearity row: the least-squares line through the 16"
        " points with its own offset (not forced through the origin), and the largest distance of a"
        " point from it as a share of the line's value at 16 fC"
        f" (at most {bounds['inl']:g} % by the specification). The 0 fC end of the range is the"
        " baseline itself, so it is not a hit, and the offset of the line shows how far the line"
        " passes from the origin. The gain of a step is that hit's peak over its charge.",
        "",
        "## Summary",
        "",
    ]
    table, failures = summary(results, bounds)
    lines += table
    lines += ["", "## Gain of every step (mV/fC)", ""] + per_step(results, "gain_mv_fc", 3)
    lines += ["", "## Deviation from the line (% of full scale)", "",
              "![INL at every corner](linearity.png)", ""]
    lines += per_step(results, "deviation_pct", 4)
    lines += ["", "## Residual from 175 ns to 1 µs after every hit (% of its peak)", ""]
    lines += per_step(results, "residual_pct", 3)
    lines += ["", "## Tail before the next hit (% of the hit's peak)", ""]
    lines += per_step(results, "tail_pct", 4)
    return publish(DOC, lines, failures)


def main(argv):
    folder = Path(argv[0]) if argv else kit.ROOT / "build" / "linearity_long"
    bounds = limits()
    tasks = [(corner, folder / corner) for corner in kit.CORNERS]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        outcomes = list(pool.map(simulate, tasks))
    results = dict(zip(kit.CORNERS, outcomes))
    plot(results, PICTURE)
    return 1 if write_doc(results, bounds) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
