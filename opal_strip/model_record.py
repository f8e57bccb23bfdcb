"""The model's predictions beside transistor points, at every corner, and its width optimum.

python3 -m opal_strip.model_record [FOLDER]   runs outside signoff on the extracted core and
writes doc/model.md and doc/model_enc.png.
python3 -m opal_strip.model_record --render [FOLDER]   writes them again from the runs in FOLDER.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy import optimize, signal

from opal_strip import currents, kit, model, model_bench, width
from opal_strip.crossings import commit, publish
from opal_strip.measure import MeasureError
from opal_strip.points import read_point, transistor_point

DOC = kit.ROOT / "doc" / "model.md"
PLOT = kit.ROOT / "doc" / "model_enc.png"
GMID_TABLE = kit.ROOT / "build" / "gmid" / "nmos_l0.5.csv"
PARALLEL = 5
# (detector capacitance, time scale); the fit runs are at 2, 10 and 20 pF and time scale 1
POINTS = [(2e-12, 1.0), (5e-12, 1.0), (10e-12, 1.0), (20e-12, 1.0), (10e-12, 0.7), (10e-12, 1.5)]
TOLERANCE_PCT = {"gain_mv_fc": 5, "peaking_ns": 10, "enc_e": 10, "supply_fc": 25}
FIGURES = [("gain_mv_fc", "gain (mV/fC)"), ("peaking_ns", "peaking time (ns)"),
           ("enc_e", "ENC (e rms)"), ("supply_fc", "supply step (fC)")]
PULSE_WINDOW = 150e-9
LOOP_RESOLVED = 1000
GRID = np.linspace(0, 400e-9, 8001)
WIDTH_FACTORS = np.exp(np.linspace(math.log(0.25), math.log(4), 97))


# pulse shape: CR-RC^2 of time constant tau0 behind the preamplifier's rise, one pole of tau_r

def response(time, tau0, rise):
    """Shaper output for a unit step at the preamplifier's input: tau0 / ((1 + s tau0)^3 (1 + s rise))."""
    denominator = np.polymul(np.polymul([tau0, 1], [tau0, 1]), np.polymul([tau0, 1], [rise, 1]))
    _, value = signal.impulse(signal.lti([tau0], denominator), T=time)
    return value


def peak(tau0, rise):
    """Peaking time and height of the response; 2/e^2 at tau0 * 2 with no rise."""
    value = response(GRID, tau0, rise)
    index = int(np.argmax(value))
    if index in (0, GRID.size - 1):
        raise MeasureError("the pulse model peaks at the end of its grid")
    return GRID[index], value[index]


def charge_gain(ctot, ctot_design, loop):
    """The charge amplifier's gain at ctot over its gain at ctot_design, for a loop A0 Cf."""
    return (1 + ctot_design / loop) / (1 + ctot / loop)


class CornerModel:
    """Densities, shape and pulse model of one corner, from the model bench's three runs."""

    def __init__(self, points):
        self.densities = model.fit([point.run for point in points])
        self.design, = [point for point in points if point.cdet == model_bench.DESIGN_CDET]
        self.device = model.fit([self.design.device], cin=self.densities.cin, parallel=False)
        self.branch = model.fit([self.design.branch], cin=self.densities.cin)
        self.points = points
        self.supply_voltage = None

        # the three 1 fC pulses, on the uniform grid that the response is computed on
        time = np.linspace(0, PULSE_WINDOW, 601)
        pulses = {point.cdet: np.interp(time, point.pulse_time, point.pulse) for point in points}
        self.measured = (self.design.gain_mv_fc, self.design.peaking_ns)
        self.tau0, self.rise, self.scale, self.loop = self._fit_pulses(time, pulses)
        self.design_peak = peak(self.tau0, self.rise)

    def ctot(self, cdet):
        return model.total_capacitance(self.densities, cdet)

    def rise_at(self, cdet, rise=None):
        return (self.rise if rise is None else rise) * self.ctot(cdet) / self.ctot(model_bench.DESIGN_CDET)

    def _fit_pulses(self, time, pulses):
        """tau0, the rise at 10 pF, the scale and A0 Cf, fitted to the pulses of every run."""
        design = self.ctot(model_bench.DESIGN_CDET)

        def residuals(x):
            tau0, rise, scale, loop = np.exp(x)
            return np.concatenate([
                (scale * charge_gain(self.ctot(cdet), design, loop)
                 * response(time, tau0, self.rise_at(cdet, rise)) - value) / np.max(value)
                for cdet, value in pulses.items()])
        value = pulses[model_bench.DESIGN_CDET]
        start = np.log([6e-9, 3e-9, float(np.max(value)) / 0.25, 1e-9])
        solution = optimize.least_squares(residuals, start, method="lm", xtol=1e-12)
        if not solution.success:
            raise MeasureError(f"the pulse fit did not converge: {solution.message}")
        return tuple(float(value) for value in np.exp(solution.x))

    def predict(self, cdet, scale):
        """Figures at cdet and time scale, each moved from the 10 pF run by the model's ratio."""
        design = model_bench.DESIGN_CDET
        gain, peaking = self.measured
        tau, height = peak(scale * self.tau0, self.rise_at(cdet))
        tau_design, height_design = self.design_peak
        charge = charge_gain(self.ctot(cdet), self.ctot(design), self.loop)
        figures = {"gain_mv_fc": gain * charge * height / height_design,
                   "peaking_ns": peaking * tau / tau_design}
        shape = model.at_peaking(self.design.shape, figures["peaking_ns"] * 1e-9)
        figures["enc_e"] = model.enc_electrons(self.densities, cdet, shape)
        if self.supply_voltage is not None:
            figures["supply_fc"] = self.supply_voltage * self.ctot(cdet) * 1e15
        return figures


def calibrate_supply(corner_model, transistor):
    """The input-referred supply voltage, from the 10 pF point at time scale 1."""
    charge = transistor[(model_bench.DESIGN_CDET, 1.0)]["supply_fc"] * 1e-15
    corner_model.supply_voltage = charge / corner_model.ctot(model_bench.DESIGN_CDET)


def compare(corner, predicted, simulated):
    """Table cells and failures of one point: model, transistor and error for each figure."""
    cells, failures = [], []
    for key, label in FIGURES:
        error = (predicted[key] / simulated[key] - 1) * 100
        missed = abs(error) > TOLERANCE_PCT[key]
        cells += [f"{predicted[key]:.4g}", f"{simulated[key]:.4g}",
                  f"{error:+.1f}" + (" missed" if missed else "")]
        if missed:
            failures.append((corner, key, label, predicted[key], simulated[key], error))
    return cells, failures


# width optimum at tt

def width_optimum(corner_model, folder, render=False):
    """The model's ENC against the input width, and the transistors' sweep, at tt and 10 pF."""
    if not render:
        kit.run(currents.deck("tt"), folder / "op")
    current = currents.read(folder / "op")[model_bench.INPUT_DEVICE]
    if not GMID_TABLE.is_file():
        raise MeasureError(f"{GMID_TABLE}: no gm/ID table, run make tables first")
    table = np.genfromtxt(GMID_TABLE, delimiter=",", names=True)
    order = np.argsort(table["id_w"])
    id_w, gm_id, cgg_w = table["id_w"][order], table["gm_id"][order], table["cgg_w"][order]
    netlist = kit.leaf_cells(extracted=True)
    found = width.INPUT.search(netlist)
    if not found:
        raise MeasureError("no input device xm1 with w, l and ng in the netlist")
    width_um = float(found.group(2))

    def density(factor):
        return current / (factor * width_um)

    def gm_of(factor):
        return np.interp(density(factor), id_w, gm_id) * current

    def cgg_of(factor):
        return np.interp(density(factor), id_w, cgg_w) * factor * width_um

    encs = model.input_width_optimum(corner_model.densities, corner_model.device, corner_model.branch,
                                     model_bench.DESIGN_CDET, corner_model.design.shape,
                                     WIDTH_FACTORS, gm_of, cgg_of)
    sweep = width.sweep(kit.header("tt"), netlist, folder, simulate=not render)
    return current, width_um, encs, sweep


# the record

def corner_task(task):
    corner, folder, render = task
    try:
        if render:
            points = model_bench.read_points(folder)
        else:
            points = model_bench.run_points(kit.header(corner), kit.leaf_cells(extracted=True), folder)
        corner_model = CornerModel(points)
    except (MeasureError, kit.KitError) as error:
        return corner, None, {}, [f"{corner}: model fit: {str(error).strip().splitlines()[0]}"]
    transistor, failures = {}, []
    for cdet, scale in POINTS:
        point_folder = folder / f"point_{cdet * 1e12:g}p_{scale:g}"
        try:
            transistor[(cdet, scale)] = (read_point(point_folder) if render else
                                         transistor_point(corner, cdet, scale, point_folder))
        except (MeasureError, kit.KitError) as error:
            failures.append(f"{corner}, {cdet * 1e12:g} pF, time scale {scale:g}: no figure"
                            f" ({str(error).strip().splitlines()[0]})")
    if (model_bench.DESIGN_CDET, 1.0) in transistor:
        calibrate_supply(corner_model, transistor)
    else:
        failures.append(f"{corner}: no 10 pF point, so the supply model is not calibrated")
    return corner, corner_model, transistor, failures


def plot(models, transistors):
    figure, (by_capacitance, by_time) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100, sharey=True)
    capacitances = np.linspace(2e-12, 20e-12, 37)
    scales = np.linspace(0.5, 2.0, 31)
    for color, (corner, corner_model) in zip(plt.cm.tab10.colors, models.items()):
        by_capacitance.plot(capacitances * 1e12,
                            [corner_model.predict(cdet, 1.0)["enc_e"] for cdet in capacitances],
                            color=color, label=corner)
        predicted = [corner_model.predict(model_bench.DESIGN_CDET, scale) for scale in scales]
        by_time.plot([figures["peaking_ns"] for figures in predicted],
                     [figures["enc_e"] for figures in predicted], color=color, label=corner)
        for (cdet, scale), figures in transistors[corner].items():
            if scale == 1.0:
                by_capacitance.plot(cdet * 1e12, figures["enc_e"], "o", color=color, markersize=4)
            if cdet == model_bench.DESIGN_CDET:
                by_time.plot(figures["peaking_ns"], figures["enc_e"], "o", color=color, markersize=4)
    by_capacitance.set_xlabel("detector capacitance (pF)")
    by_capacitance.set_ylabel("ENC (e rms)")
    by_time.set_xlabel("peaking time at 10 pF (ns)")
    for axis in (by_capacitance, by_time):
        axis.grid(alpha=0.3)
    by_capacitance.legend(fontsize=7)
    figure.suptitle("ENC from the model (lines) and the extracted-core transistors (dots)", fontsize=10)
    figure.tight_layout()
    figure.savefig(PLOT)


def loop_text(corner_model):
    """The fitted loop gain at 10 pF; above LOOP_RESOLVED the pulses cannot tell it from infinite."""
    loop = corner_model.loop / corner_model.ctot(model_bench.DESIGN_CDET)
    return f"{loop:.3g}" if loop < LOOP_RESOLVED else f"over {LOOP_RESOLVED:g}"


def least_enc(sweep):
    """The sweep's row of least ENC, the smaller width factor on a tie."""
    if not sweep:
        raise MeasureError("no width sweep to take the least ENC of")
    return min(sweep, key=lambda row: (row[2], row[0]))


def write_doc(models, transistors, failures, widths, ran_on):
    written = commit()
    origin = ("It was generated on commit " + written if ran_on == written else
              "It was written on commit " + written + " from runs made on commit " + ran_on)
    lines = [
        "# Noise and error model",
        "",
        "This file is written by `python3 -m opal_strip.model_record` (`make model-record`) and is"
        " not edited by hand. " + origin + ". Every run is on the"
        " extracted preamplifier core, outside signoff.",
        "",
        "The model follows \"The state-of-the-art of low noise design in particle physics\","
        " section 2. ENC² = (A1/τ)·Ctot²·ew² + 2π·A2·Af·Ctot² + A3·τ·in², with τ the peaking time"
        " and Ctot the detector's capacitance plus the input's (Cin). The densities are the"
        " reference's two-sided ones. The table prints them one-sided, as ngspice does"
        " (ew and in per root hertz, and the 1/f density's value at 1 Hz).",
        "",
        "The densities come from the noise bench run with the detector at 2, 10 and 20 pF. Each"
        " run's output noise is referred to a current at the input through the injection"
        " capacitor, and one set of densities and one Cin are fitted to all three spectra, each"
        " frequency weighted by its share of the output noise power. Three detector capacitances"
        " separate the series noise, which grows with Ctot², from the parallel noise, which does"
        " not, and give Cin, which the predictions against detector capacitance need. A current"
        " and a voltage source at the input would separate them as well, but give no Cin."
        " A1, A2 and A3 come from the 10 pF run's own 1 fC pulse, the channel's weighting function."
        " The model's ENC at 10 pF against the transistors' is what the model bench prints as"
        " enc_error_pct for the model_enc row, from the same three runs.",
        "",
        "Gain and peaking time are predicted by a CR-RC² of time constant τ0 behind the"
        " preamplifier's rise, one pole whose time constant grows with Ctot, and the charge"
        " amplifier's finite loop gain A0·Cf. τ0, the rise and A0·Cf are fitted to the 2, 10 and"
        " 20 pF pulses together. A loop gain over 1000 means that the pulses change with the"
        " detector through the rise alone, within what the fit resolves. The supply step is referred to the input as a voltage"
        " on Ctot, set from the 10 pF point, so its charge grows with Ctot and does not depend on τ."
        " A time scale k multiplies the shaper's resistors (and so τ0), as the transistor points do.",
        "",
        "## Parameters",
        "",
        "| Corner | ew (nV/√Hz) | Af at 1 Hz (nV/√Hz) | in (fA/√Hz) | Cin (pF) | input device ew (nV/√Hz)"
        " | A1 | A2 | A3 | τ (ns) | optimum τ (ns) | τ0 (ns) | rise (ns) | A0·Cf/Ctot | fit rms (%)"
        " | model ENC (e) | transistor ENC (e) | error (%) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, corner_model in models.items():
        densities, shape = corner_model.densities, corner_model.design.shape
        fit_rms = max(model.fit_error_pct(densities, point.run) for point in corner_model.points)
        enc = model.enc_electrons(densities, model_bench.DESIGN_CDET, shape)
        lines.append(
            f"| {corner} | {math.sqrt(2 * densities.ew2) * 1e9:.3f} | {math.sqrt(2 * densities.af) * 1e9:.4g}"
            f" | {math.sqrt(2 * densities.in2) * 1e15:.4g} | {densities.cin * 1e12:.3f}"
            f" | {math.sqrt(2 * corner_model.device.ew2) * 1e9:.3f} | {shape.a1:.3f} | {shape.a2:.3f}"
            f" | {shape.a3:.3f} | {shape.tau * 1e9:.2f}"
            f" | {model.optimum_peaking(densities, model_bench.DESIGN_CDET, shape) * 1e9:.1f}"
            f" | {corner_model.tau0 * 1e9:.2f} | {corner_model.rise * 1e9:.2f}"
            f" | {loop_text(corner_model)} | {fit_rms:.1f} | {enc:.1f} | {corner_model.design.enc_e:.1f}"
            f" | {(enc / corner_model.design.enc_e - 1) * 100:+.2f} |")
    lines += ["", "For reference, the analytic CR-RC² has A1, A2, A3 = "
              f"{model.CR_RC2.a1:.3f}, {model.CR_RC2.a2:.3f}, {model.CR_RC2.a3:.3f}, and the"
              " symmetric piecewise-quadratic weighting function 2.67, 1.15, 0.77.", "",
              "## Predictions against transistor points", "",
              "Each point is a pulse, a noise and a supply run of the channel at that detector"
              " capacitance and time scale. Errors beyond "
              + ", ".join(f"{TOLERANCE_PCT[key]} % ({label.split(' (')[0]})" for key, label in FIGURES)
              + " are marked missed. The 2, 10 and 20 pF points at scale 1 carry the fit (10 pF"
              " alone for the supply step), so 5 pF and the two time scales are the true"
              " predictions.", ""]
    header = "| Corner | Cdet (pF) | k |" + "".join(
        f" {label} model | transistor | error (%) |" for _, label in FIGURES)
    lines += [header, "|---|---|---|" + "---|---|---|" * len(FIGURES)]
    for corner, corner_model in models.items():
        for (cdet, scale), simulated in transistors[corner].items():
            cells, missed = compare(corner, corner_model.predict(cdet, scale), simulated)
            failures += [f"{corner}, {cdet * 1e12:g} pF, k = {scale:g}: {label} model {value:.4g}"
                         f" against transistors {truth:.4g} ({error:+.1f} %)"
                         for _, _, label, value, truth, error in missed]
            lines.append(f"| {corner} | {cdet * 1e12:g} | {scale:g} | " + " | ".join(cells) + " |")

    if widths is not None:
        current, width_um, encs, sweep = widths
        best = WIDTH_FACTORS[int(np.argmin(encs))]
        swept = least_enc(sweep)
        lines += ["", "## Input width at tt", "",
                  f"The input device carries {current * 1e3:.3g} mA at {width_um:g} µm. At fixed"
                  " current its white density is scaled as 1/gm and its 1/f density as 1/W, and its"
                  " gate capacitance replaces its share of Cin, with gm and Cgg per width from the"
                  " kit's gm/ID table at L = 0.5 µm (`make tables`). The series noise of the rest"
                  " of the preamplifier is current noise that the input device turns into voltage,"
                  " so it is scaled as 1/gm². The densities of each group are fitted to its own"
                  " devices' share of the 10 pF run's noise listing. The shaper's and the"
                  " detector's noise stay. The transistor sweep is the width bench's, run here"
                  " with the same factors.", "",
                  "| Width factor | Width (µm) | Transistor ENC (e) | Model ENC (e) |", "|---|---|---|---|"]
        for factor, scaled_width, enc in sweep:
            modelled = float(np.interp(math.log(factor), np.log(WIDTH_FACTORS), encs))
            lines.append(f"| {factor:.3f} | {scaled_width:g} | {enc:.1f} | {modelled:.1f} |")
        drawn = [enc for factor, _, enc in sweep if factor == 1.0]
        if len(drawn) != 1:
            raise MeasureError("the width sweep has no single run at the drawn width")
        modelled_drawn = float(np.interp(0.0, np.log(WIDTH_FACTORS), encs))
        lines += ["", f"The model's optimum is at {best:.2f} times the drawn width"
                  f" ({best * width_um:.0f} µm), the sweep's least ENC at {swept[0]:.2f} times"
                  f" ({swept[1]:g} µm, {swept[2]:.1f} e). At the drawn width the model's ENC is"
                  f" {(modelled_drawn / float(np.min(encs)) - 1) * 100:.1f} % over its own minimum,"
                  f" the sweep's {(drawn[0] / swept[2] - 1) * 100:.1f} %."]
    plot(models, transistors)
    lines += ["", "![ENC against detector capacitance](model_enc.png)"]
    return publish(DOC, lines, failures)


def main(argv):
    render = "--render" in argv
    argv = [argument for argument in argv if argument != "--render"]
    folder = Path(argv[0]) if argv else kit.ROOT / "build" / "model_record"
    folder.mkdir(parents=True, exist_ok=True)
    if render:
        ran_on = (folder / "commit.txt").read_text().strip() if (folder / "commit.txt").is_file() else "unknown"
    else:
        ran_on = commit()
        (folder / "commit.txt").write_text(ran_on + "\n")
    tasks = [(corner, folder / corner, render) for corner in kit.CORNERS]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        outcomes = list(pool.map(corner_task, tasks))
    models, transistors, failures = {}, {}, []
    for corner, corner_model, transistor, corner_failures in outcomes:
        failures += corner_failures
        if corner_model is not None:
            models[corner] = corner_model
            transistors[corner] = transistor
    widths = None
    if "tt" in models:
        try:
            widths = width_optimum(models["tt"], folder / "width", render)
        except (MeasureError, kit.KitError) as error:
            failures.append(f"tt: width optimum: {str(error).strip().splitlines()[0]}")
    return 1 if write_doc(models, transistors, failures, widths, ran_on) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
