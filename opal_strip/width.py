"""Input-width sweep of the preamplifier at fixed input-branch current.

Runs the noise bench with the input device's width scaled from 0.25 to 4 times the chosen one
in nine steps and prints enc_excess_pct, the ENC at the chosen width over the sweep's minimum.
It is a signoff command bench: it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR. The current does not change with width, because the mirrors set it.
"""

import re
import sys

import numpy as np

from opal_strip import kit, post
from opal_strip.measure import MeasureError

FACTORS = 2.0 ** np.linspace(-2, 2, 9)
FINGER_UM = 10.0
INPUT = re.compile(r"^(xm1 \S+ \S+ \S+ \S+ sg13_lv_nmos) w=([0-9.]+)u (l=\S+) ng=(\d+)", re.M)


def scaled(netlist, factor):
    """The netlist with the input device's fingers scaled by factor; also its new width in um."""
    found = INPUT.search(netlist)
    if not found:
        raise MeasureError("no input device xm1 with w, l and ng in the netlist")
    fingers = max(1, round(float(found.group(2)) * factor / FINGER_UM))
    width = fingers * FINGER_UM
    line = f"{found.group(1)} w={width:g}u {found.group(3)} ng={fingers}"
    return netlist[:found.start()] + line + netlist[found.end():], width


def sweep(header, netlist, folder, simulate=True):
    """(factor, width in um, ENC) of the noise bench at each factor, each run in folder/width_N.

    With simulate false, the runs already in folder are read again.
    """
    rows = []
    for step, factor in enumerate(FACTORS):
        cells, width = scaled(netlist, factor)
        run_folder = folder / f"width_{step}"
        if simulate:
            kit.run(kit.bench_deck("noise.sp", header, cells), run_folder)
        rows.append((factor, width, dict(post.noise(run_folder))["enc_e"]))
    return rows


def main():
    try:
        header, netlist, folder = kit.signoff_inputs()
    except kit.KitError as error:
        print(f"width: {error}", file=sys.stderr)
        return 2
    try:
        rows = sweep(header, netlist, folder)
    except (MeasureError, kit.KitError) as error:
        print(f"width: {error}", file=sys.stderr)
        return 1

    table = "\n".join(f"{factor:.3f} {width:g} {enc:.1f}" for factor, width, enc in rows)
    (folder / "sweep.txt").write_text("factor width_um enc_e\n" + table + "\n")
    chosen = rows[len(FACTORS) // 2][2]
    lowest = min(enc for _, _, enc in rows)
    print(f"enc_excess_pct = {(chosen / lowest - 1) * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
