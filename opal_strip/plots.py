"""Datasheet plots from a signoff run's folders.

python3 -m opal_strip.plots [RUN]   writes doc/pulse.png (the 4 fC pulse at the shaper output at
each corner) and doc/noise.png (the output noise density at each corner). RUN defaults to
build/signoff/opal_strip, the folder that `signoff run` fills.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from opal_strip import kit, measure, post


def main(argv):
    run = Path(argv[0]) if argv else Path("build/signoff/opal_strip")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in kit.CORNERS:
        folder = run / "spec" / "pulse" / corner
        vectors = measure.read_wrdata(folder / "tran.txt")
        (arrival, _), = post.read_hits(folder)
        time = (vectors["time"] - arrival) * 1e9
        window = (time > -20) & (time < 150)
        base = measure.baseline(vectors["time"], vectors["shaper"], arrival)
        axis.plot(time[window], (vectors["shaper"][window] - base) * 1e3, label=corner)
    axis.set_xlabel("time after the charge (ns)")
    axis.set_ylabel("shaper output (mV)")
    axis.set_title("4 fC at every corner, extracted core")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig("doc/pulse.png")

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in kit.CORNERS:
        spectrum = measure.read_wrdata(run / "spec" / "noise" / corner / "noise.txt")
        axis.loglog(spectrum["frequency"], spectrum["onoise_spectrum"] * 1e9, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("shaper output noise (nV/sqrt(Hz))")
    axis.set_title("output noise density, extracted core")
    axis.grid(alpha=0.3, which="both")
    axis.legend()
    figure.tight_layout()
    figure.savefig("doc/noise.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
