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
INPUT = re.compile(r"^(xm1 \S+ \S+ \S+ \S+ sg13_lv_nmos) w=([0-9.]+)u (l=\S+) ng=(\d+)", re.M)
CORE = re.compile(r"^\.subckt preamp_core\s.*?^\.ends\b", re.M | re.S | re.I)
JUNCTION = re.compile(r"(?<=\s)(as|ad|ps|pd)=([0-9.]+(?:e[-+]?\d+)?)([a-z]*)(?=\s|$)", re.I)


def junctions(fields, ratio):
    """The instance's remaining fields with as, ad, ps and pd multiplied by ratio.

    The extracted areas and perimeters are kept per finger, so all four scale with the finger
    count at the drawn finger width. A line with none of them is the schematic, whose areas the
    kit computes from w and ng, and a line with only some of them is refused.
    """
    found = {match.group(1).lower() for match in JUNCTION.finditer(fields)}
    if not found:
        return fields
    if found != {"as", "ad", "ps", "pd"}:
        raise MeasureError(f"xm1 gives {', '.join(sorted(found))} but not all of as, ad, ps and pd")
    return JUNCTION.sub(lambda match: f"{match.group(1)}={float(match.group(2)) * ratio:.6g}"
                                      f"{match.group(3)}", fields)


def scaled(netlist, factor):
    """The netlist with the input device's fingers scaled by factor; also its new width in um."""
    core = CORE.search(netlist)
    if not core:
        raise MeasureError("no subcircuit preamp_core in the netlist")
    found = INPUT.search(netlist, core.start(), core.end())
    if not found:
        raise MeasureError("no input device xm1 with w, l and ng in preamp_core")
    end = netlist.find("\n", found.end())
    end = len(netlist) if end < 0 else end
    if netlist[end + 1:end + 2] == "+":
        raise MeasureError("xm1 goes on over a continuation line, which the sweep does not read")

    # whole fingers of the drawn width
    drawn, drawn_fingers = float(found.group(2)), int(found.group(4))
    finger = drawn / drawn_fingers
    fingers = max(1, round(drawn * factor / finger))
    width = fingers * finger
    fields = junctions(netlist[found.end():end], fingers / drawn_fingers)
    line = f"{found.group(1)} w={width:g}u {found.group(3)} ng={fingers}{fields}"
    return netlist[:found.start()] + line + netlist[end:], width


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
