"""One channel bench at one corner or crossing outside signoff, and the figures its post prints.

python3 -m opal_strip.bench BENCH CORNER FOLDER [--extracted]   runs on the preamplifier core's
schematic unless --extracted is given.
"""

import sys
from pathlib import Path

from opal_strip import kit, post
from opal_strip.measure import MeasureError


def main(argv):
    extracted = "--extracted" in argv
    argv = [argument for argument in argv if argument != "--extracted"]
    if len(argv) != 3 or argv[0] not in post.BENCHES or argv[1] not in {**kit.CORNERS, **kit.CROSSINGS}:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    bench, corner, folder = argv[0], argv[1], Path(argv[2])
    try:
        kit.run(kit.bench_deck(f"{bench}.sp", kit.header(corner), kit.leaf_cells(extracted)), folder)
        figures = post.BENCHES[bench](folder)
    except (kit.KitError, MeasureError) as error:
        print(f"{bench} at {corner}: {error}", file=sys.stderr)
        return 1
    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
