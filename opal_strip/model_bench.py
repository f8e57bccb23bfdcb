"""Model bench: the noise model fitted to the channel at one corner, set beside its transistors.

Runs the noise bench with the detector at 2, 10 and 20 pF, fits the series white, 1/f and
parallel densities and the input capacitance to the three input-referred spectra together, and
takes A1, A2 and A3 from each run's own 1 fC pulse. It prints the model's ENC at 10 pF beside
the transistors' as enc_error_pct. It is a signoff command bench: it reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and works in $SIGNOFF_DIR.
"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from opal_strip import kit, measure, model, post
from opal_strip.measure import MeasureError

CAPACITANCES = (2e-12, 10e-12, 20e-12)
DESIGN_CDET = 10e-12
INPUT_DEVICE = post.INPUT_DEVICE
PREAMPLIFIER = "xchan.xpre."
# the weighting function is read from a little before the charge to the end of the record
LEAD = 2e-9


def injection_capacitance():
    """The detector model's injection capacitor, in F, from benches/detector.sp."""
    text = (kit.ROOT / "benches" / "detector.sp").read_text()
    found = re.findall(r"^cinj drive in (\d+(?:\.\d+)?)f\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError("benches/detector.sp has no single 'cinj drive in NNf' line")
    return float(found[0]) * 1e-15


@dataclass(frozen=True)
class Point:
    cdet: float
    run: model.Run
    device: model.Run
    branch: model.Run
    shape: model.Shape
    enc_e: float
    # the pulse after the charge's arrival, per coulomb, with its gain and peaking time
    pulse_time: np.ndarray
    pulse: np.ndarray
    gain_mv_fc: float
    peaking_ns: float


def read_point(folder, cdet, cinj):
    """The input-referred spectra, the pulse's shape coefficients and the transistor ENC of one run."""
    variables = measure.read_raw_ascii(Path(folder) / "noise_devices.raw")
    frequency, onoise, devices = measure.device_noise(variables)
    named = dict(variables)
    if "inoise_spectrum" not in named:
        raise MeasureError(f"{folder}: noise listing has no inoise_spectrum")
    paths = {post.device_path(stem): density for stem, density in devices.items()}
    if INPUT_DEVICE not in paths:
        raise MeasureError(f"{folder}: noise listing has no {INPUT_DEVICE}")

    vectors = post.tran(folder)
    (arrival, charge, base, peak_time, amplitude), = post.pulses(vectors["time"], vectors["shaper"],
                                                                  post.read_hits(folder))
    per_electron = amplitude / (charge / model.ELECTRON)
    enc = measure.enc_electrons(frequency, onoise, per_electron, *post.NOISE_BAND)
    after = vectors["time"] >= arrival - LEAD
    pulse_shape = model.shape(vectors["time"][after], vectors["shaper"][after] - base, start=arrival)

    low, high = post.NOISE_BAND
    band = (frequency >= low) & (frequency <= high)
    density = model.input_density(frequency, onoise, named["inoise_spectrum"], cinj)[band]
    run = model.Run(cdet, frequency[band], density, onoise[band] ** 2)

    def group(names):
        output = sum(paths[name][band] ** 2 for name in names)
        return model.Run(cdet, frequency[band], density * output / onoise[band] ** 2, output)
    rest = [name for name in paths if name.startswith(PREAMPLIFIER) and name != INPUT_DEVICE]
    if not rest:
        raise MeasureError(f"{folder}: noise listing has no preamplifier device beside {INPUT_DEVICE}")
    return Point(cdet, run, group([INPUT_DEVICE]), group(rest), pulse_shape, enc,
                 vectors["time"][after] - arrival, (vectors["shaper"][after] - base) / charge,
                 amplitude / charge * 1e-12, (peak_time - arrival) * 1e9)


def error_pct(predicted, simulated):
    return abs(predicted / simulated - 1) * 100


def worst(errors):
    """Capacitance and value of the largest error, the smaller capacitance on a tie."""
    if not errors:
        raise MeasureError("no errors to take the worst of")
    cdet = min(errors, key=lambda key: (-errors[key], key))
    return cdet, errors[cdet]


def figures(points):
    """The fitted densities and the model against the transistors, as (name, value) pairs."""
    densities = model.fit([point.run for point in points])
    design, = [point for point in points if point.cdet == DESIGN_CDET]
    device = model.fit([design.device], cin=densities.cin, parallel=False)

    errors = {point.cdet: error_pct(model.enc_electrons(densities, point.cdet, point.shape),
                                    point.enc_e) for point in points}
    _, worst_error = worst(errors)
    terms = model.enc_terms(densities, DESIGN_CDET, design.shape)
    total = sum(terms)
    rows = [
        ("enc_error_pct", errors[DESIGN_CDET]),
        ("enc_error_worst_pct", worst_error),
        ("enc_e", model.enc_electrons(densities, DESIGN_CDET, design.shape)),
        ("enc_transistor_e", design.enc_e),
        ("ew_nv", math.sqrt(2 * densities.ew2) * 1e9),
        ("af_nv_1hz", math.sqrt(2 * densities.af) * 1e9),
        ("in_fa", math.sqrt(2 * densities.in2) * 1e15),
        ("cin_pf", densities.cin * 1e12),
        ("input_ew_nv", math.sqrt(2 * device.ew2) * 1e9),
        ("input_af_nv_1hz", math.sqrt(2 * device.af) * 1e9),
        ("a1", design.shape.a1),
        ("a2", design.shape.a2),
        ("a3", design.shape.a3),
        ("tau_ns", design.shape.tau * 1e9),
        ("white_share_pct", 100 * terms[0] / total),
        ("flicker_share_pct", 100 * terms[1] / total),
        ("parallel_share_pct", 100 * terms[2] / total),
        ("tau_optimum_ns", model.optimum_peaking(densities, DESIGN_CDET, design.shape) * 1e9),
        ("fit_error_pct", max(model.fit_error_pct(densities, point.run) for point in points)),
    ]
    return rows, densities, device


def run_folder(folder, cdet):
    return Path(folder) / f"cdet_{cdet * 1e12:g}p"


def run_points(header, netlist, folder):
    cinj = injection_capacitance()
    points = []
    for cdet in CAPACITANCES:
        kit.run(kit.with_detector(kit.bench_deck("noise.sp", header, netlist), cdet),
                run_folder(folder, cdet))
        points.append(read_point(run_folder(folder, cdet), cdet, cinj))
    return points


def read_points(folder):
    """The points of the runs at every capacitance in folder."""
    cinj = injection_capacitance()
    return [read_point(run_folder(folder, cdet), cdet, cinj) for cdet in CAPACITANCES]


def main():
    try:
        header, netlist, folder = kit.signoff_inputs()
    except kit.KitError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    try:
        points = run_points(header, netlist, folder)
        rows, _, _ = figures(points)
    except (MeasureError, kit.KitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    lines = [f"{'cdet_pf':>8} {'transistor_e':>13} {'a1':>7} {'a2':>7} {'a3':>7} {'tau_ns':>7}"]
    lines += [f"{point.cdet * 1e12:8g} {point.enc_e:13.1f} {point.shape.a1:7.3f} {point.shape.a2:7.3f}"
              f" {point.shape.a3:7.3f} {point.shape.tau * 1e9:7.2f}" for point in points]
    (folder / "model.txt").write_text("\n".join(lines) + "\n")
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
