"""Figures of merit of the opal-strip benches, taken from ngspice wrdata files."""

import math
from pathlib import Path

import numpy as np

SPAN_TOLERANCE = 1e-3


class MeasureError(ValueError):
    pass


def read_wrdata(path):
    """Vectors of a wrdata file by name, each pair of equally named columns joined as complex."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    header_number, names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: line {header_number} holds numbers, not a header of vector names")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields but the header has"
                               f" {len(names)} (truncated or garbled row)")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasureError(f"{path}: line {number} has the non-numeric field '{bad}'") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number} has a non-finite field")
        rows.append(row)

    # refuse a last row without a newline, because ngspice terminates every row and a cut can fall
    # inside a number
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is not terminated, so the file was cut short")
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    data = np.array(rows).T
    scale = data[0]
    if np.any(np.diff(scale) <= 0):
        index = int(np.argmax(np.diff(scale) <= 0)) + 1
        raise MeasureError(f"{path}: scale '{names[0]}' does not increase at data row {index + 1}"
                           f" ({scale[index - 1]:g} then {scale[index]:g})")

    vectors = {names[0]: scale}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vector = data[column] + 1j * data[column + 1]
            column += 2
        else:
            vector = data[column]
            column += 1
        if name in vectors:
            raise MeasureError(f"{path}: vector '{name}' appears more than once")
        vectors[name] = vector
    return vectors


def enc_electrons(frequency, output_density, peak_per_electron, fmin, fmax):
    """Equivalent noise charge (electrons rms) of an output noise density over [fmin, fmax]."""
    frequency, density = _series(frequency, output_density, "frequency", "output density")
    if frequency[0] <= 0:
        raise MeasureError(f"frequency must be positive, the first point is {frequency[0]:g} Hz")
    if np.any(density < 0):
        raise MeasureError("output noise density is negative")
    peak = _finite(peak_per_electron, "peak per electron")
    if peak <= 0:
        raise MeasureError(f"peak per electron must be positive, got {peak:g} V")
    fmin = _finite(fmin, "fmin")
    fmax = _finite(fmax, "fmax")
    if not 0 < fmin < fmax:
        raise MeasureError(f"band {fmin:g} to {fmax:g} Hz is empty or not positive")
    if frequency[0] > fmin * (1 + SPAN_TOLERANCE) or frequency[-1] < fmax * (1 - SPAN_TOLERANCE):
        raise MeasureError(f"noise data cover {frequency[0]:g} to {frequency[-1]:g} Hz, short of the"
                           f" band {fmin:g} to {fmax:g} Hz (truncated noise file?)")

    low = max(fmin, frequency[0])
    high = min(fmax, frequency[-1])
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    power = np.concatenate([[_log_interp(low, frequency, density)], density[inside],
                            [_log_interp(high, frequency, density)]]) ** 2
    total = _integrate_log_grid(grid, power)
    if not total > 0:
        raise MeasureError("output noise integrates to zero over the band")
    return math.sqrt(total) / peak


def baseline(time, value, before):
    """Mean of value over time < before."""
    time, value = _series(time, value)
    before = _finite(before, "before")
    quiet = time < before
    if np.count_nonzero(quiet) < 3:
        raise MeasureError(f"{np.count_nonzero(quiet)} points before {before:g}, at least 3 are needed")
    return float(np.mean(value[quiet]))


def find_peak(time, value, base, start=None, stop=None):
    """Time and signed amplitude of the largest excursion from base within [start, stop]."""
    time, value = _series(time, value)
    base = _finite(base, "base")
    window = np.ones(time.size, dtype=bool)
    if start is not None:
        window &= time >= _finite(start, "start")
    if stop is not None:
        window &= time <= _finite(stop, "stop")
    indices = np.flatnonzero(window)
    if indices.size < 3:
        raise MeasureError(f"{indices.size} points in the peak window, at least 3 are needed")

    excursion = value - base
    index = indices[np.argmax(np.abs(excursion[indices]))]
    resolution = 8 * np.finfo(float).eps * max(np.max(np.abs(value[indices])), abs(base))
    if abs(excursion[index]) <= resolution:
        raise MeasureError("no pulse, the signal does not leave its baseline")
    if index in (indices[0], indices[-1]):
        raise MeasureError(f"largest excursion lies at the window edge ({time[index]:g}),"
                           " so the pulse does not peak inside the window")
    return _vertex(time[index - 1:index + 2], excursion[index - 1:index + 2])


def peaking_time(time, value, base, arrival, stop=None):
    """Time from the charge arrival to the peak of the largest excursion after it."""
    arrival = _finite(arrival, "arrival")
    peak_time, _ = find_peak(time, value, base, start=arrival, stop=stop)
    return peak_time - arrival


def settling_residual_pct(time, value, base, peak_amplitude, start, stop):
    """Largest distance from base over [start, stop], in percent of the peak amplitude."""
    peak = _finite(peak_amplitude, "peak amplitude")
    if peak == 0:
        raise MeasureError("peak amplitude is zero")
    return 100 * _window_max(time, value, base, start, stop) / abs(peak)


def inl_pct(charges, amplitudes, full_scale):
    """Largest deviation from the least-squares line, in percent of the line's full-scale amplitude."""
    charges, amplitudes = _pair(charges, amplitudes, "charges", "amplitudes")
    if np.unique(charges).size < 3:
        raise MeasureError(f"{np.unique(charges).size} distinct charges, at least 3 are needed")
    full_scale = _finite(full_scale, "full scale")
    if not charges.min() <= full_scale <= charges.max():
        raise MeasureError(f"full scale {full_scale:g} lies outside the charges"
                           f" {charges.min():g} to {charges.max():g}")
    slope, intercept = np.polyfit(charges, amplitudes, 1)
    span = slope * full_scale + intercept
    if span == 0:
        raise MeasureError("fitted line is zero at full scale")
    return float(100 * np.max(np.abs(amplitudes - (slope * charges + intercept))) / abs(span))


def phase_margin_deg(frequency, loop_gain):
    """180 deg plus the loop-gain phase where |L| first falls through 1."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != frequency.shape:
        raise MeasureError(f"frequency has {frequency.size} points, loop gain {loop_gain.size}")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain is not finite")
    frequency, magnitude = _series(frequency, np.abs(loop_gain), "frequency", "loop gain")
    if frequency[0] <= 0:
        raise MeasureError(f"frequency must be positive, the first point is {frequency[0]:g} Hz")
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise MeasureError(f"|loop gain| starts at {magnitude[0]:g}, not above 1")

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    # refuse a start far from 0 deg, because a return ratio taken without its minus sign starts
    # near 180 deg and would give a false margin
    if not -135 < phase[0] < 45:
        raise MeasureError(f"loop gain phase starts at {phase[0]:.1f} deg, not near 0 deg"
                           " (is L = -v_return / v_inject?)")

    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise MeasureError(f"|loop gain| stays above 1 up to {frequency[-1]:g} Hz")
    index = below[0]
    level = np.log(magnitude[index - 1:index + 1])
    fraction = level[0] / (level[0] - level[1])
    return float(180 + phase[index - 1] + fraction * (phase[index] - phase[index - 1]))


def settle_time(time, value, target, tolerance, start):
    """Earliest time from start on after which value stays within tolerance * |target| of target."""
    time, value = _series(time, value)
    target = _finite(target, "target")
    tolerance = _finite(tolerance, "tolerance")
    start = _finite(start, "start")
    if target == 0 or tolerance <= 0:
        raise MeasureError(f"settling band needs a nonzero target and a positive tolerance,"
                           f" got {target:g} and {tolerance:g}")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} lies outside the data {time[0]:g} to {time[-1]:g}")

    band = tolerance * abs(target)
    deviation = value - target
    if abs(deviation[-1]) > band:
        raise MeasureError(f"value is {value[-1]:g} at the last point, outside {target:g}"
                           f" +- {band:g}, so it never settles")
    outside = np.flatnonzero((np.abs(deviation) > band) & (time >= start))
    if outside.size == 0:
        before = np.flatnonzero(time < start)
        if before.size == 0 or abs(deviation[before[-1]]) <= band:
            return start
        index = before[-1]
    else:
        index = outside[-1]
    edge = math.copysign(band, deviation[index])
    fraction = (deviation[index] - edge) / (deviation[index] - deviation[index + 1])
    return float(max(start, time[index] + fraction * (time[index + 1] - time[index])))


def worst(values, sense):
    """Largest value for sense 'max', smallest for 'min'."""
    if sense not in ("max", "min"):
        raise MeasureError(f"sense must be 'max' or 'min', got {sense!r}")
    try:
        values = np.asarray(list(values), dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"values must be a sequence of numbers, got {values!r}") from None
    if values.size == 0:
        raise MeasureError("no values to take the worst of")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"values include a NaN or infinity: {values.tolist()}")
    return float(values.max() if sense == "max" else values.min())


def shift_max(time, value, base, start, stop):
    """Largest distance from base over [start, stop]."""
    return _window_max(time, value, base, start, stop)


def _window_max(time, value, base, start, stop):
    time, value = _series(time, value)
    base = _finite(base, "base")
    start = _finite(start, "start")
    stop = _finite(stop, "stop")
    if stop < start:
        raise MeasureError(f"window {start:g} to {stop:g} is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the data"
                           f" {time[0]:g} to {time[-1]:g}")
    inside = value[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, value)
    return float(np.max(np.abs(np.concatenate([ends, inside]) - base)))


def _vertex(time, excursion):
    """Vertex of the parabola through three samples, the middle one being the extreme."""
    t0, t1, t2 = time
    y0, y1, y2 = excursion
    slope_left = (y1 - y0) / (t1 - t0)
    slope_right = (y2 - y1) / (t2 - t1)
    curvature = (slope_right - slope_left) / (t2 - t0)
    if curvature == 0:
        return float(t1), float(y1)
    peak_time = (t0 + t1) / 2 - slope_left / (2 * curvature)
    amplitude = y0 + slope_left * (peak_time - t0) + curvature * (peak_time - t0) * (peak_time - t1)
    return float(peak_time), float(amplitude)


def _integrate_log_grid(frequency, power):
    """Integral of a power density over frequency, each interval taken as a power law."""
    width = np.diff(np.log(frequency))
    left = power[:-1] * frequency[:-1]
    right = power[1:] * frequency[1:]
    area = width * (left + right) / 2
    powered = (left > 0) & (right > 0) & (left != right)
    exponent = np.log(right[powered] / left[powered])
    area[powered] = width[powered] * left[powered] * np.expm1(exponent) / exponent
    return float(np.sum(area))


def _log_interp(frequency, grid, density):
    index = int(np.clip(np.searchsorted(grid, frequency), 1, grid.size - 1))
    f0, f1 = grid[index - 1], grid[index]
    d0, d1 = density[index - 1], density[index]
    if d0 <= 0 or d1 <= 0:
        return float(np.interp(frequency, grid, density))
    fraction = math.log(frequency / f0) / math.log(f1 / f0)
    return float(math.exp(math.log(d0) + fraction * math.log(d1 / d0)))


def _series(scale, value, scale_name="time", value_name="value"):
    scale, value = _pair(scale, value, scale_name, value_name)
    if scale.size < 2:
        raise MeasureError(f"{scale.size} points, at least 2 are needed")
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{scale_name} does not increase strictly")
    return scale, value


def _pair(first, second, first_name, second_name):
    if np.iscomplexobj(first) or np.iscomplexobj(second):
        raise MeasureError(f"{first_name} and {second_name} must be real")
    try:
        first = np.asarray(first, dtype=float)
        second = np.asarray(second, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{first_name} and {second_name} must be numbers") from None
    if first.ndim != 1 or first.shape != second.shape:
        raise MeasureError(f"{first_name} and {second_name} must be 1-D and of equal length,"
                           f" got shapes {first.shape} and {second.shape}")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError(f"{first_name} or {second_name} is not finite")
    return first, second


def _finite(number, name):
    try:
        number = float(number)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, got {number!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
