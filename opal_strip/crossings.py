"""Each block's shortest bench at the crossings of process, passives, supply and temperature.

python3 -m opal_strip.crossings [FOLDER]   runs them and writes doc/crossings.md.
This runs outside signoff, on the extracted core, because the locked corners do not include these.
"""

import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from opal_strip import kit, measure, post
from opal_strip.measure import MeasureError

# start-up of the bias and the preamplifier, the preamplifier's loops at 10 pF and 1 pF, the
# supply step, the pulse, and the level windows
BENCHES = ["startup", "stability", "supply", "pulse", "levels"]
PARALLEL = 4
DOC = kit.ROOT / "doc" / "crossings.md"
RAMPS = ["1 us ramp", "1 ms ramp"]


def rows():
    """The specification's rows and the project's own, as (name, figure, min, max, own)."""
    found = []
    for path, own in [("opal_strip.limits.toml", False), ("opal_strip.toml", True)]:
        table = tomllib.loads((kit.ROOT / "signoff" / path).read_text())
        for row in table.get("spec", []):
            if row.get("stretch") or "corners" in row:
                continue
            found.append((row["name"], row["figure"], row.get("min"), row.get("max"), own))
    return found


def spec_bounds(names):
    """(least, greatest) of each of the specification's rows named, from its limits file."""
    table = tomllib.loads((kit.ROOT / "signoff" / "opal_strip.limits.toml").read_text())
    found = {row["name"]: (row.get("min"), row.get("max")) for row in table["spec"]}
    missing = set(names) - set(found)
    if missing:
        raise MeasureError(f"the limits file lacks the rows {', '.join(sorted(missing))}")
    return {name: found[name] for name in names}


def run_extracted(bench, corner, folder, read):
    """One deck at one corner on the extracted core, and read(folder) of it, as (figures, error)."""
    try:
        kit.run(kit.bench_deck(bench, kit.header(corner), kit.leaf_cells(extracted=True)), folder)
    except kit.KitError as error:
        return None, "crashed: " + failure_reason(error, folder)
    try:
        return read(folder), None
    except MeasureError as error:
        return None, f"no figure: {error}"


def judge(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def labels(bench, folder, name, count):
    """Names of repeated figures, in the order the bench's post prints them."""
    folder = Path(folder)
    found = []
    if bench == "startup" and name == "start_us":
        found = RAMPS
    elif bench == "stability" and name == "phase_margin_deg":
        found = [path.stem[len("loop_"):] for path in sorted(folder.glob("loop_*.txt"))]
    elif bench == "levels" and name == "margin_mv":
        vectors = measure.read_wrdata(folder / "levels.txt")
        found = sorted(key[len("margin_"):] for key in vectors if key.startswith("margin_"))
    if len(found) != count:
        found = [str(index) for index in range(1, count + 1)] if count > 1 else [""]
    return found


def simulate(task):
    bench, crossing, folder = task
    try:
        kit.run(kit.bench_deck(f"{bench}.sp", kit.header(crossing), kit.leaf_cells(extracted=True)),
                folder)
    except kit.KitError as error:
        return None, "crashed: " + str(error).strip().splitlines()[0]
    try:
        figures = post.BENCHES[bench](folder)
        named = []
        for name in dict.fromkeys(name for name, _ in figures):
            values = [value for key, value in figures if key == name]
            named += zip([name] * len(values), labels(bench, folder, name, len(values)), values)
        return named, None
    except MeasureError as error:
        return None, f"no figure: {error}"


# the records and pictures that the long runs write
GENERATED = ["doc/crossings.md", "doc/mismatch.md", "doc/linearity.md", "doc/linearity.png",
             "doc/spectra.md", "doc/noise_spectrum.png", "doc/model.md", "doc/model_enc.png",
             "doc/currents.md", "doc/supply_budget.md"]


def commit():
    """The short hash of HEAD, and whether the tree differs from it outside the generated pages."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=kit.ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    changes = subprocess.run(["git", "status", "--porcelain", "--", "."]
                             + [f":!{path}" for path in GENERATED], cwd=kit.ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if changes else "")


def failure_reason(error, folder):
    """The first line of a failed run's error, with ngspice's first error line from its log."""
    first = (str(error).strip().splitlines() or [type(error).__name__])[0]
    folder = Path(folder)
    if folder.is_absolute() and folder.is_relative_to(kit.ROOT):
        first = first.replace(str(folder), str(folder.relative_to(kit.ROOT)))
    log = folder / "run.log"
    if log.is_file():
        errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
                  if line.strip().lower().startswith("error")]
        if errors:
            return f"{first.rstrip(':')}: {errors[0]}"
    return first


def _fault(error):
    return "crashed" if error.startswith("crashed") else "no figure"


def table(results, limits):
    """Result table lines and the failures, a row for every figure that any crossing printed."""
    crossings = list(kit.CROSSINGS)
    failures = []
    lines = ["| Bench | Figure | Limit | " + " | ".join(crossings) + " |",
             "|---|---|---|" + "---|" * len(crossings)]
    for bench in BENCHES:
        keys = []
        for crossing in crossings:
            named, error = results[(bench, crossing)]
            if error:
                failures.append(f"{crossing}, {bench} bench: {error}")
            for name, label, _ in named or []:
                if (name, label) not in keys:
                    keys.append((name, label))
        if not keys:
            cells = []
            for crossing in crossings:
                _, error = results[(bench, crossing)]
                cells.append(_fault(error) if error else "not printed")
                if not error:
                    failures.append(f"{crossing}, {bench} bench: no figure printed")
            lines.append(f"| {bench} | none | | " + " | ".join(cells) + " |")
            continue
        for name, label in keys:
            applied = [row for row in limits if row[1] == f"{bench}.{name}"]
            limit = "; ".join(limit_text(low, high) + (" (own)" if own else "")
                              for _, _, low, high, own in applied) or "none"
            figure = f"{name} ({label})" if label else name
            cells = []
            for crossing in crossings:
                named, error = results[(bench, crossing)]
                values = [value for key, tag, value in named or [] if (key, tag) == (name, label)]
                if error:
                    cells.append(_fault(error))
                    continue
                if not values:
                    cells.append("not printed")
                    failures.append(f"{crossing}, {bench} bench: {figure} not printed")
                    continue
                value = values[0]
                missed = [row for row in applied if not judge(value, row[2], row[3])]
                cells.append(f"{value:.4g}" + (" missed" if missed else ""))
                for row_name, _, low, high, own in missed:
                    failures.append(f"{crossing}, {bench} bench: {figure} = {value:.4g}"
                                    f" against {limit_text(low, high)}"
                                    f" ({'own row' if own else 'row'} {row_name})")
            lines.append(f"| {bench} | {figure} | {limit} | " + " | ".join(cells) + " |")
    return lines, failures


def write_doc(results):
    lines = [
        "# Crossings",
        "",
        "This file is written by `python3 -m opal_strip.crossings` (`make crossings`) and is not"
        " edited by hand. It was generated on commit " + commit() + ".",
        "",
        "Each block's shortest bench is run once at every crossing of process, passives, supply"
        " and temperature that the specification's ranges allow, beyond the five corners that"
        " signoff runs. The runs are outside signoff, on the preamplifier core's merged extraction and"
        " the other blocks' schematics, with the kit's models for each crossing and the benches unchanged. Every figure is held to the"
        " specification's row for it, and the project's own rows are marked (own). A figure"
        " with no row is printed for reference.",
        "",
        "| Crossing | MOS | Passives | Supply (V) | Temperature (C) |",
        "|---|---|---|---|---|",
    ]
    for name, (process, passive, vdd, temp) in kit.CROSSINGS.items():
        lines.append(f"| {name} | {process} | {passive} | {vdd:g} | {temp:g} |")
    lines += ["", "The benches are startup (bias and preamplifier start-up, with a 1 µs and a 1 ms"
              " supply ramp), stability (the preamplifier at 10 pF and 1 pF and both low-pass"
              " loops), supply (the 20 mV step), pulse (4 fC at the shaper output) and levels"
              " (every listed node's window, idle and at the 16 fC peak).", "",
              "## Results", ""]
    body, failures = table(results, rows())
    lines += body
    return publish(DOC, lines, failures)


def publish(doc, lines, failures):
    """Write a generated record with its failures, list them on the console, and return them."""
    lines = lines + ["", "## Failures", ""] + ([f"- {failure}" for failure in failures] or ["None."])
    doc.write_text("\n".join(lines) + "\n")
    print(f"{doc.relative_to(kit.ROOT)}: {len(failures)} failures")
    for failure in failures:
        print(f"  {failure}")
    return failures


def main(argv):
    folder = Path(argv[0]) if argv else kit.ROOT / "build" / "crossings"
    # the 1 ms ramp is the longest run, so the start-up benches go first
    tasks = [(bench, crossing, folder / crossing / bench)
             for bench in BENCHES for crossing in kit.CROSSINGS]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        outcomes = list(pool.map(simulate, tasks))
    results = {(bench, crossing): outcome for (bench, crossing, _), outcome in zip(tasks, outcomes)}
    return 1 if write_doc(results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
