"""Run ngspice on the IHP SG13G2 kit outside signoff (sizing tables, design sweeps)."""

import os
import re
import subprocess
from pathlib import Path

MODELS = "libs.tech/ngspice/models"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

CORNERS = {
    "tt": ("tt", "typ", 1.2, 27),
    "ss_cold": ("ss", "wcs", 1.08, -20),
    "ss_hot": ("ss", "wcs", 1.08, 85),
    "ff_cold": ("ff", "bcs", 1.32, -20),
    "ff_hot": ("ff", "bcs", 1.32, 85),
}

# crossings that the specification's ranges allow, run outside signoff
CROSSINGS = {
    "ss_bcs_cold": ("ss", "bcs", 1.08, -20),
    "ss_bcs_hot": ("ss", "bcs", 1.08, 85),
    "ff_wcs_cold": ("ff", "wcs", 1.32, -20),
    "ff_wcs_hot": ("ff", "wcs", 1.32, 85),
    "ff_hot_low": ("ff", "bcs", 1.08, 85),
    "sf": ("sf", "typ", 1.2, 27),
    "fs": ("fs", "typ", 1.2, 27),
}


ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["bias", "preamp_core", "preamp_bias", "amp", "follower"]


class KitError(RuntimeError):
    pass


EXTRACTED = {"preamp_core": ROOT / "build" / "extracted" / "preamp_core.merged.spice"}


def leaf_cells(extracted=False):
    """The leaf blocks' netlists, as signoff lists them, for decks run outside signoff.

    With extracted, the drawn core comes from its merged extraction (made by make extract).
    """
    texts = []
    for name in LEAVES:
        path = EXTRACTED.get(name) if extracted else None
        if path is not None and not path.is_file():
            raise KitError(f"{path}: no extraction, run make extract first")
        texts.append((path or ROOT / "cells" / f"{name}.sp").read_text())
    return "".join(texts)


def bench_deck(bench, header, cells):
    """A bench deck of benches/ with the model lines and cells put after its title line."""
    title, body = (ROOT / "benches" / bench).read_text().split("\n", 1)
    return f"{title}\n{header}\n{cells}\n{body}"


FRAME_INCLUDE = ".include $ROOT/benches/frame.sp"
DETECTOR = "xdet in drive detector"


def with_detector(deck, cdet):
    """A bench deck whose frame is written out with the detector's capacitance set to cdet (F)."""
    frame = (ROOT / "benches" / "frame.sp").read_text()
    if deck.count(FRAME_INCLUDE) != 1:
        raise KitError("the deck does not include the bench frame exactly once")
    if frame.count(DETECTOR + "\n") != 1:
        raise KitError(f"the bench frame has no single '{DETECTOR}' line")
    return deck.replace(FRAME_INCLUDE, frame.replace(DETECTOR + "\n", f"{DETECTOR} cdet={cdet:.6g}\n"))


def signoff_inputs():
    """A command bench's model lines, cells and run folder, as signoff hands them over."""
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                Path(os.environ["SIGNOFF_NETLIST"]).read_text(), Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise KitError(f"{missing} is not set, so this is not a signoff run") from None


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not (kit / MODELS / "cornerMOSlv.lib").is_file():
        raise KitError(f"no sg13g2 models under {kit}")
    return kit


def header(corner="tt"):
    """Model and temperature lines for one corner, as a deck's first lines."""
    process, passive, vdd, temp = {**CORNERS, **CROSSINGS}[corner]
    models = kit_root() / MODELS
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def run(deck, folder):
    """Write deck into folder and run ngspice in batch mode there; return its log.

    A run is bounded by its deck's simulated time, never by a wall-clock time-out, so a slow
    corner still gets its figure.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit_root() / "libs.tech/ngspice/osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi '{osdi / name}'" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "run.sp").write_text(deck)
    # benches include their frame through $ROOT, as signoff runs them
    environment = dict(os.environ, ROOT=str(ROOT))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise KitError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    return log
