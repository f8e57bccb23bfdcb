"""Noise contributions of the channel's devices at one corner, in electrons rms.

python3 -m opal_strip.contributions CORNER [FOLDER]
Runs the noise bench outside signoff on the schematic, asks ngspice for each device's
integrated output noise, and scales the shares to the bench's ENC, so the quadrature sum of the
listed figures is the ENC. Prints the largest devices and the sum of each block.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

from opal_strip import kit, post

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["bias", "preamp", "amp", "follower"]
DEVICE = re.compile(r"^onoise_total_(\S+)\s*=\s*([-+0-9.eE]+)", re.M)


def deck(corner):
    cells = "".join((ROOT / "cells" / f"{name}.sp").read_text() for name in LEAVES)
    bench = (ROOT / "benches/noise.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = bench.split("\n", 1)
    summary = ("noise v(xchan.shaper) vdrive dec 20 1k 1g 1\nsetplot noise2\n"
               "print all > contributions.txt\n")
    body = body.replace(".control\n", ".control\n" + summary, 1)
    return f"{title}\n{kit.header(corner)}\n{cells}\n{body}"


def block_of(device):
    """The instance path above the device (r.xchan.xlp1.xrd.nr1 is in xchan.xlp1)."""
    names = [part for part in device.split(".")[1:] if part.startswith("x")]
    return ".".join(names[:-1]) or "bench"


def main(argv):
    corner = argv[0] if argv else "tt"
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "contributions" / corner
    kit.run(deck(corner), folder)
    (_, enc), = post.noise(folder)
    shares = defaultdict(float)
    for device, value in DEVICE.findall((folder / "contributions.txt").read_text()):
        name = re.sub(r"_(idid|igig|igs|igd|flicker|thermal|rgate|ibs|rbulk|rwell|rjund|rjuns|rdrain|rsource|ididedge|1overf)$", "", device)
        shares[name] += float(value)
    total = sum(shares.values())
    if not total > 0:
        print("no device contributions were written", file=sys.stderr)
        return 1
    electrons = {name: enc * (value / total) ** 0.5 for name, value in shares.items()}
    blocks = defaultdict(float)
    for name, value in electrons.items():
        blocks[block_of(name)] += value ** 2
    print(f"{corner}: enc {enc:.0f} e rms")
    for name, value in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"  block {name:24s} {value ** 0.5:7.0f} e")
    for name, value in sorted(electrons.items(), key=lambda item: -item[1])[:20]:
        print(f"  {name:48s} {value:7.0f} e")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
