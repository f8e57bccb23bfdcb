"""Noise and error model of the channel, after "The state-of-the-art of low noise design in
particle physics", section 2:

    ENC^2 = (A1 / tau) Ctot^2 ew^2 + 2 pi A2 Af Ctot^2 + A3 tau in^2

with tau the peaking time and Ctot = Cdet + Cin. The densities are the paper's mathematical
(two-sided) ones, so each is half of the one-sided density that ngspice's .noise prints:
ew^2 (V^2/Hz) series white, Af/|f| (V^2/Hz) series 1/f, in^2 (A^2/Hz) parallel white.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import interpolate, optimize

from opal_strip.measure import MeasureError

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23
SAMPLES = 2 ** 16
PADDING = 8


@dataclass(frozen=True)
class Densities:
    ew2: float
    af: float
    in2: float
    cin: float


@dataclass(frozen=True)
class Shape:
    a1: float
    a2: float
    a3: float
    tau: float


# shape coefficients

def shape(time, weight, start=None):
    """A1, A2 and A3 of a weighting function sampled at time, and its peaking time from start.

    A1 = tau int(w'^2 dt), A3 = int(w^2 dt) / tau and A2 = 2 pi int(|f| |W(f)|^2 df) over
    both signs of f, with w normalised to its peak.
    """
    time = np.asarray(time, dtype=float)
    weight = np.asarray(weight, dtype=float)
    if time.ndim != 1 or time.shape != weight.shape or time.size < 8:
        raise MeasureError("a weighting function needs matching time and value arrays of 8 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(weight))):
        raise MeasureError("the weighting function is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the weighting function's time does not increase strictly")
    start = time[0] if start is None else float(start)

    # uniform grid
    grid = np.linspace(time[0], time[-1], SAMPLES)
    step = grid[1] - grid[0]
    curve = interpolate.PchipInterpolator(time, weight)
    value = curve(grid)
    peak_index = int(np.argmax(value))
    peak = value[peak_index]
    if not peak > 0:
        raise MeasureError("the weighting function has no positive peak")
    if peak_index in (0, SAMPLES - 1):
        raise MeasureError("the weighting function peaks at the end of its record")
    tau = grid[peak_index] - start
    if not tau > 0:
        raise MeasureError("the weighting function peaks before its start")
    value = value / peak
    slope = curve.derivative()(grid) / peak

    a1 = tau * np.trapezoid(slope ** 2, grid)
    a3 = np.trapezoid(value ** 2, grid) / tau

    # A2 from the spectrum, twice the one-sided integral
    spectrum = step * np.fft.rfft(value, PADDING * SAMPLES)
    frequency = np.fft.rfftfreq(PADDING * SAMPLES, step)
    a2 = 2 * math.pi * 2 * np.sum(frequency * np.abs(spectrum) ** 2) * frequency[1]
    return Shape(float(a1), float(a2), float(a3), float(tau))


def cr_rc2(time, tau):
    """CR-RC^2 weighting function of peaking time tau, peak 1 at t = tau."""
    x = np.asarray(time, dtype=float) / tau
    return np.where(x > 0, x ** 2 * np.exp(2 * (1 - x)), 0.0)


CR_RC2 = Shape(math.e ** 4 / 32, math.e ** 4 / (16 * math.pi), 3 * math.e ** 4 / 128, 1.0)


def piecewise_quadratic(time, half_width):
    """Symmetric weighting function of parabolic arcs, peak 1 at t = half_width, zero outside 0 to 2 half_width."""
    x = np.abs(np.asarray(time, dtype=float) / half_width - 1)
    return np.where(x <= 0.5, 1 - 2 * x ** 2, np.where(x < 1, 2 * (1 - x) ** 2, 0.0))


# equivalent noise charge

def total_capacitance(densities, cdet):
    return cdet + densities.cin


def enc_terms(densities, cdet, shape):
    """Series white, 1/f and parallel parts of ENC^2, in C^2."""
    ctot = total_capacitance(densities, cdet)
    return (shape.a1 / shape.tau * ctot ** 2 * densities.ew2,
            2 * math.pi * shape.a2 * densities.af * ctot ** 2,
            shape.a3 * shape.tau * densities.in2)


def enc_electrons(densities, cdet, shape):
    return math.sqrt(sum(enc_terms(densities, cdet, shape))) / ELECTRON


def optimum_peaking(densities, cdet, shape):
    """Peaking time at which the series white and parallel terms are equal."""
    ctot = total_capacitance(densities, cdet)
    return ctot * math.sqrt(densities.ew2 / densities.in2) * math.sqrt(shape.a1 / shape.a3)


def at_peaking(shape, tau):
    return Shape(shape.a1, shape.a2, shape.a3, tau)


# input-referred density

def input_density(frequency, onoise, inoise, cinj):
    """Two-sided parallel-equivalent current density at the input, from a .noise run.

    The run refers its output to a voltage source behind the injection capacitor cinj, so
    the current it puts into the input is j 2 pi f cinj times that voltage.
    """
    frequency, onoise, inoise = (np.asarray(array, dtype=float) for array in (frequency, onoise, inoise))
    if not (frequency.shape == onoise.shape == inoise.shape) or frequency.ndim != 1:
        raise MeasureError("noise vectors differ in length")
    if np.any(inoise <= 0) or np.any(onoise <= 0) or np.any(frequency <= 0):
        raise MeasureError("noise densities and frequencies must be positive")
    return (2 * math.pi * frequency * cinj * inoise) ** 2 / 2


def density_of(densities, frequency, cdet):
    """Two-sided input current density of the model at cdet."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    ctot = total_capacitance(densities, cdet)
    return densities.in2 + omega ** 2 * ctot ** 2 * (densities.ew2 + densities.af / (omega / (2 * math.pi)))


@dataclass(frozen=True)
class Run:
    """One .noise run: detector capacitance, frequency, two-sided input current density, and the
    output noise power density, whose share at each frequency weights the fit."""
    cdet: float
    frequency: np.ndarray
    density: np.ndarray
    output: np.ndarray


def weights(run):
    """Each frequency's share of the run's output noise power on a logarithmic grid."""
    log_step = np.gradient(np.log(run.frequency))
    share = run.output * run.frequency * log_step
    return share / np.sum(share)


def fit(runs, cin=None, parallel=True):
    """Densities fitted to one or more runs, each frequency weighted by its share of the noise.

    With cin given, the input capacitance is held; with parallel false, in^2 is held at zero
    (a single device's series noise).
    """
    if not runs:
        raise MeasureError("no noise runs to fit")
    for run in runs:
        if not (run.frequency.shape == run.density.shape == run.output.shape):
            raise MeasureError("a noise run's vectors differ in length")
        if np.any(run.density <= 0) or np.any(run.output <= 0):
            raise MeasureError("a noise run holds a density that is not positive")
    if cin is None and len({run.cdet for run in runs}) < 2:
        raise MeasureError("the input capacitance needs runs at two detector capacitances or more")

    # start: white from the top of the band that carries the noise, parallel from its floor
    cin_start = 3e-12 if cin is None else cin
    first = runs[0]
    ctot = first.cdet + cin_start
    omega = 2 * math.pi * first.frequency
    carried = weights(first) > 1e-4 / first.frequency.size
    ew2_start = float(np.median((first.density / (omega * ctot) ** 2)[carried][-5:]))
    in2_start = float(np.min(first.density[carried]))
    start = [math.log(ew2_start), math.log(ew2_start * 1e5), math.log(in2_start),
             math.log(cin_start)]

    def unpack(x):
        return Densities(math.exp(x[0]), math.exp(x[1]),
                         math.exp(x[2]) if parallel else 0.0,
                         math.exp(x[3]) if cin is None else cin)

    def residuals(x):
        densities = unpack(x)
        return np.concatenate([np.sqrt(weights(run)) *
                               (density_of(densities, run.frequency, run.cdet) / run.density - 1)
                               for run in runs])

    free = [0, 1] + ([2] if parallel else []) + ([3] if cin is None else [])

    def reduced(values):
        x = np.array(start)
        x[free] = values
        return residuals(x)

    solution = optimize.least_squares(reduced, np.array(start)[free], method="lm",
                                      xtol=1e-12, ftol=1e-12, max_nfev=20000)
    if not solution.success:
        raise MeasureError(f"the density fit did not converge: {solution.message}")
    x = np.array(start)
    x[free] = solution.x
    return unpack(x)


def fit_error_pct(densities, run):
    """Share-weighted rms of the fit's relative error on one run, in per cent."""
    ratio = density_of(densities, run.frequency, run.cdet) / run.density - 1
    return 100 * math.sqrt(float(np.sum(weights(run) * ratio ** 2)))


# capacitive matching of the input device

def input_width_optimum(densities, device, branch, cdet, shape, factors, gm_of, cgg_of):
    """ENC against the input device's width factor, at fixed drain current.

    device holds the input device's own densities at factor 1, branch those of the rest of the
    preamplifier. The input device's white density scales as 1/gm and its 1/f density as 1/W.
    The rest of the preamplifier's series noise is current noise turned into voltage by the
    input device, so it scales as 1/gm^2; its parallel noise stays. The input device's gate
    capacitance replaces its share of cin. gm_of and cgg_of give gm and Cgg at a width factor.
    """
    gm_1, cgg_1 = gm_of(1.0), cgg_of(1.0)
    encs = []
    for factor in factors:
        transfer = gm_1 / gm_of(factor)
        scaled = Densities(
            densities.ew2 + device.ew2 * (transfer - 1) + branch.ew2 * (transfer ** 2 - 1),
            densities.af + device.af * (1 / factor - 1) + branch.af * (transfer ** 2 - 1),
            densities.in2,
            densities.cin - cgg_1 + cgg_of(factor))
        encs.append(enc_electrons(scaled, cdet, shape))
    return np.array(encs)
