"""Branch currents of the channel at its operating point, at every corner, on the extracted core.

python3 -m opal_strip.currents [FOLDER]   writes doc/currents.md.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from opal_strip import kit, post
from opal_strip.crossings import commit, publish
from opal_strip.measure import MeasureError

DOC = kit.ROOT / "doc" / "currents.md"
PARALLEL = 2
# block, branch, instance path and kit device
BRANCHES = [
    ("preamplifier core", "input device", "xchan.xpre.xcore.xm1", "nmos"),
    ("preamplifier core", "input-branch source", "xchan.xpre.xcore.xm2", "pmos"),
    ("preamplifier core", "folded cascode", "xchan.xpre.xcore.xm3", "pmos"),
    ("preamplifier core", "output sink", "xchan.xpre.xcore.xm4", "nmos"),
    ("preamplifier periphery", "fold booster tail", "xchan.xpre.xbias.xb3t", "nmos"),
    ("preamplifier periphery", "fold booster follower", "xchan.xpre.xbias.xb3s", "nmos"),
    ("preamplifier periphery", "sink booster", "xchan.xpre.xbias.xb4", "nmos"),
    ("preamplifier periphery", "input cascode gate reference", "xchan.xpre.xbias.xm1cr", "nmos"),
    ("bias", "output branch", "xchan.xbias.xmpo", "pmos"),
    ("lowpass 1", "amplifier input", "xchan.xlp1.xamp.xm1", "nmos"),
    ("lowpass 1", "amplifier output", "xchan.xlp1.xamp.xm7", "pmos"),
    ("lowpass 2", "amplifier input", "xchan.xlp2.xamp.xm1", "nmos"),
    ("lowpass 2", "amplifier output", "xchan.xlp2.xamp.xm7", "pmos"),
    ("follower", "source follower", "xchan.xfol.xmf", "nmos"),
]


def probe(path, device):
    return f"@n.{path}.nsg13_lv_{device}[ids]"


def deck(corner):
    probes = [probe(path, device) for _, _, path, device in BRANCHES]
    lines = [f"operating currents at {corner}", kit.header(corner), kit.leaf_cells(extracted=True),
             ".include $ROOT/benches/frame.sp", "vsupply vdd_source 0 {vdd}", "vdrive drive 0 0",
             ".control", "save " + " ".join(probes) + " vsupply#branch v(xchan.xpre.st)",
             "optran 0 0 0 10n 20u 10u", "op",
             "echo \"supply $&vsupply#branch\" > state.txt",
             "echo \"st_pre $&v(xchan.xpre.st)\" >> state.txt"]
    lines += [f"echo \"{path} $&{name}\" >> state.txt"
              for (_, _, path, _), name in zip(BRANCHES, probes)]
    return "\n".join(lines + [".endc", ".end", ""])


def read(folder):
    """Supply current and each branch's current in A, from the run's state.txt."""
    state = post.read_state(folder)
    post.check_started({"time": [0.0], "st_pre": [state.get("st_pre", 1.0)]}, "state.txt")
    missing = [path for _, _, path, _ in BRANCHES if path not in state] + (
        [] if "supply" in state else ["supply"])
    if missing:
        raise MeasureError(f"{folder}/state.txt has no {', '.join(missing)}")
    return {key: abs(value) for key, value in state.items() if key != "st_pre"}


def simulate(task):
    corner, folder = task
    try:
        kit.run(deck(corner), folder)
        return read(folder), None
    except (MeasureError, kit.KitError) as error:
        return None, str(error).strip().splitlines()[0]


def write_doc(results):
    corners = list(kit.CORNERS)
    lines = ["# Operating currents", "",
             "This file is written by `python3 -m opal_strip.currents` (`make currents`) and is not"
             " edited by hand. It was generated on commit " + commit() + ".", "",
             "Each figure is a device's drain current at the channel's operating point, idle, on the"
             " extracted preamplifier core and the other blocks' schematics, read by its instance"
             " name in ngspice. The supply row is the whole channel's current from VDD.", "",
             "| Block | Branch | Device | " + " | ".join(f"{corner} (µA)" for corner in corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    failures = [f"{corner}: {error}" for corner, (_, error) in results.items() if error]
    for block, branch, path, _ in BRANCHES + [("channel", "supply", "supply", "")]:
        cells = [f"{values[path] * 1e6:.1f}" if values else "no figure"
                 for values, _ in (results[corner] for corner in corners)]
        device = path.split(".")[-1] if path != "supply" else "VDD"
        lines.append(f"| {block} | {branch} | {device} | " + " | ".join(cells) + " |")
    return publish(DOC, lines, failures)


def main(argv):
    folder = Path(argv[0]) if argv else kit.ROOT / "build" / "currents"
    tasks = [(corner, folder / corner) for corner in kit.CORNERS]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        outcomes = list(pool.map(simulate, tasks))
    return 1 if write_doc(dict(zip(kit.CORNERS, outcomes))) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
