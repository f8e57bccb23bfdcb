"""The pulse bench at the crossings of process, passives, supply and temperature.

python3 -m opal_strip.crossings [FOLDER]   prints gain and peaking time at each crossing.
This runs outside signoff, on the schematic, because the locked corners do not include these.
"""

import sys
from pathlib import Path

from opal_strip import kit, post

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["bias", "preamp", "amp", "follower"]


def main(argv):
    folder = Path(argv[0]) if argv else ROOT / "build" / "crossings"
    cells = "".join((ROOT / "cells" / f"{name}.sp").read_text() for name in LEAVES)
    title, body = (ROOT / "benches/pulse.sp").read_text().split("\n", 1)
    for corner in kit.CROSSINGS:
        run_folder = folder / corner
        kit.run(f"{title}\n{kit.header(corner)}\n{cells}\n{body}", run_folder)
        figures = ", ".join(f"{name} = {value:.4g}" for name, value in post.pulse(run_folder))
        print(f"{corner}: {figures}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
