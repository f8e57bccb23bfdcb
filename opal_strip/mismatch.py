"""The settling residual, the baseline, the gain and the level margins over fixed-seed mismatch.

python3 -m opal_strip.mismatch [FOLDER]   runs them on the extracted core, the first three at three
corners and the level margins at two hot ones, and writes doc/mismatch.md. This runs outside
signoff, because signoff samples only the rows that ask for samples, and no row samples the
channel, the pulse or the levels bench.
"""

import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from opal_strip import kit, measure, post
from opal_strip.crossings import commit, failure_reason, publish, spec_bounds
from opal_strip.measure import MeasureError

CORNERS = ["tt", "ss_hot", "ff_cold"]
SEEDS = list(range(1, 17))
PARALLEL = 4
DOC = kit.ROOT / "doc" / "mismatch.md"
BENCHES = ["settling", "channel", "pulse"]
LEVEL_CORNERS = ["ss_hot", "ff_hot"]

# key, bench, printed name, its place among the bench's figures of that name, heading, unit,
# digits, and the specification's row that holds it (none for the baseline)
FIGURES = [
    ("baseline", "channel", "baseline_mv", 0, "Baseline at the comparator input", "mV", 2, None),
    ("residual", "settling", "residual_pct", 0, "Residual 175 ns after 16 fC", "%", 3,
     "settling_mismatch"),
    ("out_1fc", "channel", "out_gain_mv_fc", 0, "Gain at the comparator input, 1 fC", "mV/fC", 3,
     "function"),
    ("out_4fc", "channel", "out_gain_mv_fc", 1, "Gain at the comparator input, 4 fC", "mV/fC", 3,
     "function"),
    ("out_16fc", "channel", "out_gain_mv_fc", 2, "Gain at the comparator input, 16 fC", "mV/fC", 3,
     "function"),
    ("shaper", "pulse", "gain_mv_fc", 0, "Gain at the shaper output, 4 fC", "mV/fC", 3, "gain"),
    ("peaking", "pulse", "peaking_ns", 0, "Peaking time, 4 fC", "ns", 2, "peaking"),
]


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


def extremes(samples):
    """(seed, value) of the least and of the greatest sample, the lowest seed on a tie."""
    if not samples:
        raise MeasureError("no samples to take the extremes of")
    values = list(samples.values())
    if not all(np.isfinite(values)):
        raise MeasureError("a sample is not finite")
    least = min(samples, key=lambda key: (samples[key], key))
    greatest = min(samples, key=lambda key: (-samples[key], key))
    return (least, samples[least]), (greatest, samples[greatest])


def level_margins(folder):
    """(window, margin in mV) of every margin_mv that the levels bench prints.

    The windows are named after the bench's margin_* vectors, in the sorted order in which the
    bench prints their margins.
    """
    figures = [figure for figure in post.levels(folder) if figure[0] == "margin_mv"]
    vectors = measure.read_wrdata(Path(folder) / "levels.txt")
    names = sorted(key for key in vectors if key.startswith("margin_"))
    if len(names) != len(figures):
        raise MeasureError(f"{len(figures)} figures for the {len(names)} windows of levels.txt")
    return [(window.removeprefix("margin_"), value) for window, (_, value) in zip(names, figures)]


def simulate(task):
    bench, corner, seed, folder = task
    header = kit.header(corner) if seed is None else mismatch_header(corner, seed)
    read = level_margins if bench == "levels" else post.BENCHES[bench]
    try:
        kit.run(kit.bench_deck(f"{bench}.sp", header, kit.leaf_cells(extracted=True)), folder)
    except kit.KitError as error:
        return None, "crashed: " + failure_reason(error, folder)
    try:
        return list(read(folder)), None
    except MeasureError as error:
        return None, f"no figure: {error}"


def pick(figures, name, index):
    """The index-th figure printed under name, or None when the run printed fewer."""
    values = [value for key, value in figures if key == name]
    return values[index] if index < len(values) else None


def limits():
    """(least, greatest) of every row that FIGURES names, from the specification's limits, and of
    the project's own levels row, from the channel's configuration."""
    bounds = spec_bounds({figure[7] for figure in FIGURES if figure[7]})
    table = tomllib.loads((kit.ROOT / "signoff" / "opal_strip.toml").read_text())
    found = [(row.get("min"), row.get("max")) for row in table.get("spec", [])
             if row.get("name") == "levels"]
    if len(found) != 1:
        raise MeasureError("the channel's configuration has no single levels row")
    bounds["levels"] = found[0]
    return bounds


def limit_text(bounds):
    if bounds is None:
        return "none"
    low, high = bounds
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def outside(value, bounds):
    if bounds is None:
        return False
    low, high = bounds
    return (low is not None and value < low) or (high is not None and value > high)


def collect(results, corner, seeds):
    """Every figure of every seed at a corner, and a failure for each run that gave none."""
    values = {figure[0]: {} for figure in FIGURES}
    failures = []
    for seed in seeds:
        for bench in BENCHES:
            figures, error = results[(bench, corner, seed)]
            where = f"{corner} seed {seed}" if seed is not None else f"{corner} without mismatch"
            if error:
                failures.append(f"{where}, {bench} bench: {error}")
                continue
            for key, figure_bench, name, index, *_ in FIGURES:
                if figure_bench != bench:
                    continue
                value = pick(figures, name, index)
                if value is None:
                    failures.append(f"{where}, {bench} bench: {name} number {index + 1} not printed")
                else:
                    values[key][seed] = value
    return values, failures


def lower(heading):
    return heading[0].lower() + heading[1:]


def corner_rows(corner, results, bounds):
    """Summary table lines of one corner over its seeds, and its failures."""
    values, failures = collect(results, corner, SEEDS)
    lines = []
    for key, _, _, _, heading, unit, digits, row in FIGURES:
        samples = values[key]
        limit = bounds.get(row) if row else None
        cells = [f"{len(samples)} of {len(SEEDS)}"]
        try:
            stats = spread(samples.values())
            if key == "baseline" and stats["sigma"] == 0:
                raise MeasureError("every sample gives the same baseline, so no mismatch was applied")
            (low_seed, low), (high_seed, high) = extremes(samples)
            cells += [f"{stats['mean']:.{digits}f}", f"{stats['sigma']:.{digits}f}",
                      f"{low:.{digits}f} (seed {low_seed})", f"{high:.{digits}f} (seed {high_seed})"]
        except MeasureError as error:
            failures.append(f"{corner}: no spread of the {lower(heading)} ({error})")
            cells += ["none"] * 4
        missed = [seed for seed, value in samples.items() if outside(value, limit)]
        cells += [limit_text(limit) + (f" ({row})" if limit else ""),
                  str(len(missed)) if limit else ""]
        lines.append(f"| {corner} | {heading} ({unit}) | " + " | ".join(cells) + " |")
        failures += [f"{corner} seed {seed}: {lower(heading)} {samples[seed]:.{digits}f} {unit}"
                     f" against {limit_text(limit)} (row {row})" for seed in sorted(missed)]
    return lines, failures


def sample_table(results, rows, first):
    """One line a run, given as (label, corner, seed), with every figure or why it has none."""
    lines = [f"| {first} | " + " | ".join(f"{heading} ({unit})" for _, _, _, _, heading, unit, _, _
                                         in FIGURES) + " |",
             "|---|" + "---|" * len(FIGURES)]
    for label, corner, seed in rows:
        cells = []
        for _, bench, name, index, _, _, digits, _ in FIGURES:
            figures, error = results[(bench, corner, seed)]
            value = pick(figures, name, index) if figures else None
            if error:
                cells.append("crashed" if error.startswith("crashed") else "no figure")
            else:
                cells.append("not printed" if value is None else f"{value:.{digits}f}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def least_margin(margins):
    """(window, margin) of the smallest margin of one run, the first window on a tie."""
    if not margins:
        raise MeasureError("no level margins")
    return min(margins, key=lambda margin: margin[1])


def level_rows(corner, results, bound):
    """Summary line of the level margins at one corner, its sample lines, its failures and a
    console line."""
    least, failures, samples = {}, [], []
    for seed in [None] + SEEDS:
        margins, error = results[("levels", corner, seed)]
        where = f"{corner} seed {seed}" if seed is not None else f"{corner} without mismatch"
        label = "without mismatch" if seed is None else str(seed)
        if error:
            failures.append(f"{where}, levels bench: {error}")
            samples.append(f"| {label} | {'crashed' if error.startswith('crashed') else 'no figure'} | |")
            continue
        window, value = least_margin(margins)
        samples.append(f"| {label} | {value:.2f} | {window} |")
        if seed is not None:
            least[seed] = (window, value)

    nominal = results[("levels", corner, None)][0]
    cells = [f"{len(least)} of {len(SEEDS)}"]
    values = {seed: value for seed, (_, value) in least.items()}
    try:
        stats = spread(values.values())
        (low_seed, low), _ = extremes(values)
        cells += [f"{stats['mean']:.2f}", f"{stats['sigma']:.2f}", f"{low:.2f}", str(low_seed),
                  least[low_seed][0]]
        console = (f"levels at {corner}: least margin {low:.2f} mV, seed {low_seed},"
                   f" {least[low_seed][0]}")
    except MeasureError as error:
        failures.append(f"{corner}: no spread of the least level margin ({error})")
        cells += ["none"] * 5
        console = f"levels at {corner}: no least margin ({error})"
    if nominal:
        window, value = least_margin(nominal)
        cells.append(f"{value:.2f} ({window})")
    else:
        cells.append("none")
    missed = [seed for seed, value in values.items() if outside(value, bound)]
    cells += [limit_text(bound) + " (levels)", str(len(missed))]
    failures += [f"{corner} seed {seed}: least level margin {values[seed]:.2f} mV at"
                 f" {least[seed][0]} against {limit_text(bound)} (row levels)"
                 for seed in sorted(missed)]
    return f"| {corner} | " + " | ".join(cells) + " |", samples, failures, console


def write_doc(results, bounds):
    lines = [
        "# Mismatch of the baseline, the settling residual, the gain and the levels",
        "",
        "This file is written by `python3 -m opal_strip.mismatch` (`make mismatch`) and is not"
        " edited by hand. It was generated on commit " + commit() + ".",
        "",
        "The pole-zero cancellation, the level chain from the preamplifier to the comparator input"
        " and the gain rest on matching, so the settling, channel and pulse benches are run over"
        f" {len(SEEDS)} fixed-seed mismatch samples at {', '.join(CORNERS[:-1])} and {CORNERS[-1]}."
        " The preamplifier core is its merged extracted netlist and the other blocks are"
        " schematics.",
        "",
        "Mismatch is switched on outside signoff by loading each kit library's mismatch section"
        " (`mos_ss_mismatch` in place of `mos_ss`, and the same for `res_` and `cap_`) and by"
        " `.option seed=N`, which draws every device's own `agauss` offsets. These are the same"
        " libraries and seeds that signoff uses for its own samples. `signoff sim` serves only"
        " for the settling bench, because it samples only the rows that ask for samples and no"
        " row samples the channel, the pulse or the levels bench, so every bench runs here"
        " through the kit.",
        "",
        "The baseline is the comparator input's level before the first hit (`baseline_mv` of the"
        " channel bench). The residual is the distance from baseline 175 ns after a 16 fC hit as"
        " a share of its peak (`residual_pct` of the settling bench). The gains at the comparator"
        " input are the channel bench's three hits (`out_gain_mv_fc`), and the gain at the shaper"
        " output and the peaking time are the pulse bench's (`gain_mv_fc`, `peaking_ns`). Each"
        " figure is held to the specification's row named beside its limit, and every sample"
        " outside it is listed under Failures.",
        "",
        f"The levels bench runs over the same seeds at {' and '.join(LEVEL_CORNERS)}. Each of its"
        " margins is the distance of a node to the edge of its window, idle and at the 16 fC peak"
        " (`margin_mv`), and the window is named after the bench's vector (`margin_source_cascode`"
        " is source_cascode). A sample's figure is its least margin, held to the project's own"
        " levels row.",
        "",
        "## Summary",
        "",
        "| Corner | Figure | Samples | Mean | Sigma | Least | Greatest | Limit"
        " | Samples outside the limit |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    failures = []
    for corner in CORNERS:
        rows, corner_failures = corner_rows(corner, results, bounds)
        lines += rows
        failures += corner_failures

    lines += ["", "## Without mismatch", ""]
    lines += sample_table(results, [(corner, corner, None) for corner in CORNERS], "Corner")
    for corner in CORNERS:
        failures += collect(results, corner, [None])[1]

    for corner in CORNERS:
        lines += ["", f"## Samples at {corner}", ""]
        lines += sample_table(results, [(seed, corner, seed) for seed in SEEDS], "Seed")

    lines += ["", "## Level margins", "",
              "| Corner | Samples | Mean (mV) | Sigma (mV) | Least (mV) | Seed | Window"
              " | Without mismatch (mV) | Limit (mV) | Samples outside the limit |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    level_samples = []
    for corner in LEVEL_CORNERS:
        summary, samples, corner_failures, console = level_rows(corner, results, bounds["levels"])
        lines.append(summary)
        level_samples += ["", f"### Least level margin of each sample at {corner}", "",
                          "| Seed | Least margin (mV) | Window |", "|---|---|---|"] + samples
        failures += corner_failures
        print(console)
    lines += level_samples

    return publish(DOC, lines, failures)


def main(argv):
    folder = Path(argv[0]) if argv else kit.ROOT / "build" / "mismatch"
    bounds = limits()
    tasks = []
    for corner in CORNERS:
        for seed in [None] + SEEDS:
            for bench in BENCHES:
                name = "nominal" if seed is None else f"seed_{seed}"
                tasks.append((bench, corner, seed, folder / corner / name / bench))
    for corner in LEVEL_CORNERS:
        for seed in [None] + SEEDS:
            name = "nominal" if seed is None else f"seed_{seed}"
            tasks.append(("levels", corner, seed, folder / corner / name / "levels"))
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        outcomes = list(pool.map(simulate, tasks))
    results = {(bench, corner, seed): outcome
               for (bench, corner, seed, _), outcome in zip(tasks, outcomes)}
    return 1 if write_doc(results, bounds) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
