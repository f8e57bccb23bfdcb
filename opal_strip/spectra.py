"""The channel's noise spectra from 1 Hz to 10 GHz at every corner, with their split by block.

python3 -m opal_strip.spectra [FOLDER]   runs benches/noise_long.sp on the extracted core at the
five corners and writes doc/spectra.md and doc/noise_spectrum.png.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from opal_strip import kit, measure, post
from opal_strip.crossings import commit, publish, run_extracted, spec_bounds
from opal_strip.measure import MeasureError

BENCH = "noise_long.sp"
PARALLEL = 2
DOC = kit.ROOT / "doc" / "spectra.md"
PICTURE = kit.ROOT / "doc" / "noise_spectrum.png"
BAND = (1.0, 10e9)
# the injection capacitor of the detector model, through which the hits' charge is defined
INJECTION = 100e-15
INJECTION_LINE = "cinj drive in 100f"
FRACTIONS = (0.05, 0.5, 0.95)
DECADES = [10.0 ** exponent for exponent in range(11)]
BISECTIONS = 60
LARGEST = 5


def band_edges(frequency, density, band, fractions=FRACTIONS):
    """Frequencies below which each fraction of the band's output noise power lies."""
    total = measure.band_power(frequency, density, *band)
    if not total > 0:
        raise MeasureError("output noise integrates to zero over the band")
    edges = []
    for fraction in fractions:
        if not 0 < fraction < 1:
            raise MeasureError(f"fraction {fraction!r} lies outside 0 to 1")
        low, high = math.log(band[0]), math.log(band[1])
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            if measure.band_power(frequency, density, band[0], math.exp(middle)) < fraction * total:
                low = middle
            else:
                high = middle
        edges.append(math.exp((low + high) / 2))
    return edges


def input_current(frequency, input_density, injection=INJECTION):
    """Input current density (A/sqrt(Hz)) from ngspice's density referred to the drive source.

    The drive source's voltage times the injection capacitor is the charge that a hit brings, so
    the equivalent current at a frequency is 2 pi f times that capacitor times the drive density.
    """
    frequency = np.asarray(frequency, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    if frequency.shape != input_density.shape or frequency.ndim != 1:
        raise MeasureError("frequency and input density differ in length")
    if np.any(frequency <= 0) or np.any(input_density < 0):
        raise MeasureError("frequency must be positive and the input density not negative")
    return 2 * np.pi * frequency * injection * input_density


def corner_spectrum(folder, band=BAND):
    """A corner's spectra and figures from the long noise bench's run folder."""
    folder = Path(folder)
    spectrum = measure.read_wrdata(folder / "noise.txt")
    post.need(spectrum, ["frequency", "onoise_spectrum", "inoise_spectrum"], "noise.txt")
    frequency = spectrum["frequency"]
    output = spectrum["onoise_spectrum"]
    listed_frequency, listed, densities = measure.device_noise(
        measure.read_raw_ascii(folder / "noise_devices.raw"))
    if listed_frequency.shape != frequency.shape or not np.allclose(listed_frequency, frequency):
        raise MeasureError("noise.txt and noise_devices.raw hold different frequencies")

    vectors = post.tran(folder)
    (_, charge, _, _, amplitude), = post.pulses(vectors["time"], vectors["shaper"],
                                                post.read_hits(folder))
    per_electron = amplitude / (charge / post.ELECTRON)
    devices, blocks = post.noise_shares(frequency, listed, densities, per_electron, band)
    shares = {name: share for name, share, _ in devices}
    if post.INPUT_DEVICE not in shares:
        raise MeasureError(f"noise listing has no {post.INPUT_DEVICE}")
    total = measure.band_power(frequency, output, *band)
    low, high = post.NOISE_BAND
    return {
        "frequency": frequency,
        "output": output,
        "current": input_current(frequency, spectrum["inoise_spectrum"]),
        "per_electron": per_electron,
        "enc_band": measure.enc_electrons(frequency, output, per_electron, *band),
        "enc_row": measure.enc_electrons(frequency, output, per_electron, *post.NOISE_BAND),
        "edges": band_edges(frequency, output, band),
        "below_row": measure.band_power(frequency, output, band[0], low) / total,
        "above_row": measure.band_power(frequency, output, high, band[1]) / total,
        "input_share": shares[post.INPUT_DEVICE],
        "blocks": blocks,
        "devices": devices,
    }


def simulate(task):
    corner, folder = task
    return run_extracted(BENCH, corner, folder, corner_spectrum)


def enc_limit():
    return spec_bounds(["enc"])["enc"][1]


def engineering(value, digits=3):
    return f"{value:.{digits}g}"


def summary(results, limit):
    lines = ["| Corner | Peak per electron (µV) | ENC, 1 Hz to 10 GHz (e rms)"
             " | ENC, 1 kHz to 1 GHz (e rms) | 5 % below (Hz) | 50 % below (Hz) | 95 % below (Hz)"
             " | Below 1 kHz (%) | Above 1 GHz (%) | Input device's share (%) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    failures = []
    for corner in kit.CORNERS:
        figures, error = results[corner]
        if error:
            failures.append(f"{corner}: {error}")
            reason = "crashed" if error.startswith("crashed") else "no figure"
            lines.append(f"| {corner} | " + " | ".join([reason] * 9) + " |")
            continue
        row = figures["enc_row"]
        cells = [f"{figures['per_electron'] * 1e6:.3f}", f"{figures['enc_band']:.1f}",
                 f"{row:.1f}" + (" missed" if row > limit else "")]
        cells += [engineering(edge) for edge in figures["edges"]]
        cells += [f"{100 * figures[key]:.2f}" for key in ["below_row", "above_row"]]
        cells.append(f"{100 * figures['input_share']:.1f}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
        if row > limit:
            failures.append(f"{corner}: ENC {row:.1f} e rms over 1 kHz to 1 GHz against at most"
                            f" {limit:g} e rms")
    return lines, failures


def block_table(results):
    """ENC and share of every block at every corner, in the order of post.NOISE_BLOCKS."""
    names = [block for block, _ in post.NOISE_BLOCKS] + ["testbench"]
    lines = ["| Block | " + " | ".join(kit.CORNERS) + " |", "|---|" + "---|" * len(kit.CORNERS)]
    for name in names:
        cells = []
        for corner in kit.CORNERS:
            figures, _ = results[corner]
            found = [(share, enc) for block, share, enc in figures["blocks"]
                     if block == name] if figures else []
            cells.append(f"{found[0][1]:.1f} ({100 * found[0][0]:.1f} %)" if found else "none")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def device_table(results):
    lines = ["| Corner | Rank | Device | ENC (e rms) | Share (%) |", "|---|---|---|---|---|"]
    for corner in kit.CORNERS:
        figures, _ = results[corner]
        if not figures:
            lines.append(f"| {corner} | none | | | |")
            continue
        for rank, (name, share, enc) in enumerate(figures["devices"][:LARGEST], 1):
            lines.append(f"| {corner} | {rank} | {name} | {enc:.1f} | {100 * share:.1f} |")
    return lines


def decade_table(results, key, scale):
    lines = ["| Frequency (Hz) | " + " | ".join(kit.CORNERS) + " |",
             "|---|" + "---|" * len(kit.CORNERS)]
    for decade in DECADES:
        cells = []
        for corner in kit.CORNERS:
            figures, _ = results[corner]
            if not figures:
                cells.append("none")
                continue
            try:
                value = measure.magnitude_at(figures["frequency"], figures[key], decade)
                cells.append(engineering(value * scale))
            except MeasureError:
                cells.append("none")
        lines.append(f"| {decade:.0e} | " + " | ".join(cells) + " |")
    return lines


def plot(results, path):
    figure, axis = plt.subplots(figsize=(5.5, 3.3), dpi=100)
    for corner in kit.CORNERS:
        figures, _ = results[corner]
        if figures:
            axis.loglog(figures["frequency"], figures["output"] * 1e9, linewidth=1, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/√Hz)")
    axis.set_title("shaper output noise density, extracted core", fontsize=10)
    axis.grid(alpha=0.3, which="major")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def write_doc(results, limit):
    lines = [
        "# Noise spectra",
        "",
        "This file is written by `python3 -m opal_strip.spectra` (`make spectra`) and is not edited"
        " by hand, and so is doc/noise_spectrum.png. It was generated on commit " + commit() + ".",
        "",
        "The long noise bench runs `.noise` at the shaper output from 1 Hz to 10 GHz at 20 points a"
        " decade, with the drive source of the detector model as the input, and then the 1 fC"
        " transient of the noise bench for the peak response to one electron. The preamplifier"
        " core is its merged extracted netlist and the other blocks are schematics. The runs are"
        " outside signoff, through the kit's corner models, with the bench frame of the signoff"
        " benches.",
        "",
        "The ENC is the output noise power integrated over the band, square-rooted and divided by"
        " the peak per electron. It is given over the whole 1 Hz to 10 GHz and over the 1 kHz to"
        f" 1 GHz band of the noise row (at most {limit:g} e rms by the specification). The band that"
        " carries the noise is given by the frequencies below which 5 %, 50 % and 95 % of the"
        " output noise power of the whole band lie, and by the shares of that power that lie below"
        " and above the noise row's band.",
        "",
        "The input-referred density is a current at the strip. ngspice refers the output density"
        " to the drive source through the channel's own transfer function, and a drive voltage"
        " times the 100 fF injection capacitor is the charge that a hit brings, so the current"
        " density is that referred density times 2πf·100 fF. Above the shaping band the channel's"
        " gain falls and the referred density grows with it, so it means little there.",
        "",
        "The split by block takes every device's total from the per-device listing (not its parts),"
        " integrates its square over the whole band and sums the devices by instance path. The"
        " devices must add up to the output noise within"
        f" {100 * post.NOISE_SUM_TOLERANCE:g} %. A block's ENC is the square root of its share of"
        " the output noise power over the peak per electron, so the blocks' ENCs add in quadrature"
        " to the total.",
        "",
        "## Summary",
        "",
    ]
    table, failures = summary(results, limit)
    lines += table
    lines += ["", "## ENC by block, 1 Hz to 10 GHz (e rms, share of the output noise power)", ""]
    lines += block_table(results)
    lines += ["", f"## The {LARGEST} largest devices, 1 Hz to 10 GHz", ""] + device_table(results)
    lines += ["", "## Output density at the shaper (nV/√Hz)", "",
              "![Shaper output noise density at every corner](noise_spectrum.png)", ""]
    lines += decade_table(results, "output", 1e9)
    lines += ["", "## Input current density at the strip (fA/√Hz)", ""]
    lines += decade_table(results, "current", 1e15)
    return publish(DOC, lines, failures)


def check_injection():
    """The detector model must still inject through the capacitor that INJECTION assumes."""
    text = (kit.ROOT / "benches" / "detector.sp").read_text()
    if INJECTION_LINE not in text.splitlines():
        raise MeasureError(f"benches/detector.sp has no '{INJECTION_LINE}' line")


def main(argv):
    folder = Path(argv[0]) if argv else kit.ROOT / "build" / "spectra"
    check_injection()
    limit = enc_limit()
    tasks = [(corner, folder / corner) for corner in kit.CORNERS]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        outcomes = list(pool.map(simulate, tasks))
    results = dict(zip(kit.CORNERS, outcomes))
    plot(results, PICTURE)
    return 1 if write_doc(results, limit) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
