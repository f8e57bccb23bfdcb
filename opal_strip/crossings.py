"""The pulse bench at the crossings of process, passives, supply and temperature.

python3 -m opal_strip.crossings [FOLDER]   prints gain and peaking time at each crossing.
This runs outside signoff, on the schematic, because the locked corners do not include these.
"""

import sys
from pathlib import Path

from opal_strip import kit, post


def main(argv):
    folder = Path(argv[0]) if argv else kit.ROOT / "build" / "crossings"
    cells = kit.leaf_cells()
    for corner in kit.CROSSINGS:
        run_folder = folder / corner
        kit.run(kit.bench_deck("pulse.sp", kit.header(corner), cells), run_folder)
        figures = ", ".join(f"{name} = {value:.4g}" for name, value in post.pulse(run_folder))
        print(f"{corner}: {figures}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
