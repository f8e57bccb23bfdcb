"""The settling residual and the channel's baseline over fixed-seed mismatch samples.

python3 -m opal_strip.mismatch [FOLDER]   runs them at three corners and writes doc/mismatch.md.
This runs outside signoff, on the schematic, because signoff samples only the rows that ask for
samples, and no row samples the channel bench.
"""

import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from opal_strip import kit, post
from opal_strip.crossings import commit, publish
from opal_strip.measure import MeasureError

CORNERS = ["tt", "ss_hot", "ff_cold"]
SEEDS = list(range(1, 17))
PARALLEL = 2
DOC = kit.ROOT / "doc" / "mismatch.md"
RESIDUAL_ROW = "settling_mismatch"


def mismatch_header(corner, seed):
    """The kit's model lines for one corner with each library's mismatch section and a fixed seed."""
    lines = []
    for line in kit.header(corner).splitlines():
        if line.startswith(".lib "):
            line += "_mismatch"
        lines.append(line)
    return "\n".join(lines + [f".option seed={seed}"]) + "\n"


def spread(values):
    """Mean, sample standard deviation, least and greatest of a set of samples."""
    try:
        values = np.asarray(list(values), dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"samples must be numbers, got {values!r}") from None
    if values.ndim != 1 or values.size < 2:
        raise MeasureError(f"{values.size} samples, at least 2 are needed for a spread")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a sample is not finite")
    return {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
            "min": float(values.min()), "max": float(values.max())}


def worst_sample(samples):
    """Seed and value of the largest sample, the lowest seed on a tie."""
    if not samples:
        raise MeasureError("no samples to take the worst of")
    values = list(samples.values())
    if not all(np.isfinite(values)):
        raise MeasureError("a sample is not finite")
    seed = min(samples, key=lambda key: (-samples[key], key))
    return seed, samples[seed]


def simulate(task):
    bench, corner, seed, folder = task
    header = kit.header(corner) if seed is None else mismatch_header(corner, seed)
    try:
        kit.run(kit.bench_deck(f"{bench}.sp", header, kit.leaf_cells()), folder)
        return dict(post.BENCHES[bench](folder)), None
    except (kit.KitError, MeasureError, subprocess.TimeoutExpired) as error:
        return None, str(error).strip().splitlines()[0]


def limit():
    limits = tomllib.loads((kit.ROOT / "signoff" / "opal_strip.limits.toml").read_text())
    row, = [row for row in limits["spec"] if row["name"] == RESIDUAL_ROW]
    return row["max"]


def corner_rows(corner, results, residual_max):
    """The corner's table cells and its failures, from the runs' figures keyed by (bench, seed)."""
    failures = []
    baselines = {}
    residuals = {}
    for seed in SEEDS:
        for bench, store, name in [("channel", baselines, "baseline_mv"),
                                   ("settling", residuals, "residual_pct")]:
            figures, error = results[(bench, corner, seed)]
            if error:
                failures.append(f"{corner} seed {seed}, {bench} bench: crashed or gave no figure"
                                f" ({error})")
            else:
                store[seed] = figures[name]

    cells = {"samples": f"{len(baselines)} and {len(residuals)} of {len(SEEDS)}"}
    try:
        stats = spread(baselines.values())
        if stats["sigma"] == 0:
            raise MeasureError("every sample gives the same baseline, so no mismatch was applied")
        cells.update({key: f"{value:.2f}" for key, value in stats.items()})
    except MeasureError as error:
        failures.append(f"{corner}: no baseline spread ({error})")
    try:
        seed, value = worst_sample(residuals)
        cells["worst"] = f"{value:.3f} (seed {seed})"
        over = [seed for seed, value in residuals.items() if value > residual_max]
        cells["over"] = str(len(over))
        failures += [f"{corner} seed {seed}: residual {residuals[seed]:.3f} % against at most"
                     f" {residual_max:g} %" for seed in over]
    except MeasureError as error:
        failures.append(f"{corner}: no residual ({error})")
    return cells, failures


def fmt(figures, error, name, digits):
    return f"{figures[name]:.{digits}f}" if figures else f"no figure ({error})"


def write_doc(results, residual_max):
    lines = [
        "# Mismatch of the baseline and the settling residual",
        "",
        "This file is written by `python3 -m opal_strip.mismatch` (`make mismatch`) and is not"
        " edited by hand. It was generated on commit " + commit() + ".",
        "",
        "The pole-zero cancellation and the level chain from the preamplifier to the comparator"
        " input rest on matching, so the settling bench and the channel bench are run over"
        f" {len(SEEDS)} fixed-seed mismatch samples at {', '.join(CORNERS[:-1])} and {CORNERS[-1]},"
        " on the schematic.",
        "",
        "Mismatch is switched on outside signoff by loading each kit library's mismatch section"
        " (`mos_ss_mismatch` in place of `mos_ss`, and the same for `res_` and `cap_`) and by"
        " `.option seed=N`, which draws every device's own `agauss` offsets. These are the same"
        " libraries and seeds that signoff uses for its own samples. `signoff sim` serves only"
        " for the settling bench, because it samples only the rows that ask for samples and no"
        " row samples the channel bench, so both benches run here through the kit.",
        "",
        "The baseline is the comparator input's level before the first hit (`baseline_mv` of the"
        " channel bench). The residual is the distance from baseline 175 ns after a 16 fC hit as"
        f" a share of its peak (`residual_pct` of the settling bench, at most {residual_max:g} %"
        " by the specification).",
        "",
        "## Summary",
        "",
        "| Corner | Samples (baseline, residual) | Baseline mean (mV) | Sigma (mV) | Least (mV)"
        " | Greatest (mV) | Worst residual (%) | Samples over the limit |",
        "|---|---|---|---|---|---|---|---|",
    ]
    failures = []
    for corner in CORNERS:
        cells, corner_failures = corner_rows(corner, results, residual_max)
        failures += corner_failures
        keys = ["samples", "mean", "sigma", "min", "max", "worst", "over"]
        lines.append(f"| {corner} | " + " | ".join(cells.get(key, "none") for key in keys) + " |")

    lines += ["", "## Without mismatch", "",
              "| Corner | Baseline (mV) | Residual (%) |", "|---|---|---|"]
    for corner in CORNERS:
        channel = results[("channel", corner, None)]
        settling = results[("settling", corner, None)]
        lines.append(f"| {corner} | {fmt(*channel, 'baseline_mv', 2)}"
                     f" | {fmt(*settling, 'residual_pct', 3)} |")
        for (figures, error), bench in [(channel, "channel"), (settling, "settling")]:
            if error:
                failures.append(f"{corner} without mismatch, {bench} bench: {error}")

    lines += ["", "## Samples", "",
              "| Seed | " + " | ".join(f"{corner} baseline (mV) | {corner} residual (%)"
                                      for corner in CORNERS) + " |",
              "|---|" + "---|---|" * len(CORNERS)]
    for seed in SEEDS:
        cells = []
        for corner in CORNERS:
            cells.append(fmt(*results[("channel", corner, seed)], "baseline_mv", 2))
            cells.append(fmt(*results[("settling", corner, seed)], "residual_pct", 3))
        lines.append(f"| {seed} | " + " | ".join(cells) + " |")

    return publish(DOC, lines, failures)


def main(argv):
    folder = Path(argv[0]) if argv else kit.ROOT / "build" / "mismatch"
    residual_max = limit()
    tasks = []
    for corner in CORNERS:
        for seed in [None] + SEEDS:
            for bench in ["settling", "channel"]:
                name = "nominal" if seed is None else f"seed_{seed}"
                tasks.append((bench, corner, seed, folder / corner / name / bench))
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        outcomes = list(pool.map(simulate, tasks))
    results = {(bench, corner, seed): outcome
               for (bench, corner, seed, _), outcome in zip(tasks, outcomes)}
    return 1 if write_doc(results, residual_max) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
