"""Figures of merit of the opal-strip benches, taken from ngspice wrdata files."""

import math
from pathlib import Path

import numpy as np

SPAN_TOLERANCE = 1e-3

# parts that ngspice lists beside each device's total: psp103, r3_cmc and the plain resistor
NOISE_PARTS = {"flicker", "ibd", "ibs", "idid", "ididedge", "igd", "igig", "igs", "rbulk", "rdrain",
               "rgate", "rjund", "rjuns", "rsource", "rwell", "body", "end", "thermal", "1overf"}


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


def read_raw_ascii(path):
    """Variables of an ngspice ASCII raw file as (name, values) pairs in the order written."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is not terminated, so the file was cut short")
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise MeasureError(f"{path}: no 'Values:' line (not an ASCII raw file, or cut short)")

    fields = {}
    lines = head.splitlines()
    for index, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if line.startswith("Variables:"):
            declared = lines[index + 1:]
            break
        if colon:
            fields[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: no 'Variables:' line")
    flags = fields.get("Flags", "").split()
    if "real" not in flags and "complex" not in flags:
        raise MeasureError(f"{path}: flags {fields.get('Flags')!r} are neither real nor complex")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks a readable variable or point count") from None
    if count < 2 or points < 1:
        raise MeasureError(f"{path}: {count} variables and {points} points")

    names = []
    for number, line in enumerate(declared):
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(number):
            raise MeasureError(f"{path}: variable line {number} reads {line.strip()!r}")
        names.append(parts[1])
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed but the header says {count}")

    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} value fields where {points} points of {count}"
                           f" variables need {points * (count + 1)} (truncated or garbled)")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    if list(table[:, 0]) != [str(point) for point in range(points)]:
        raise MeasureError(f"{path}: point numbers are out of order (garbled)")
    try:
        if "complex" in flags:
            values = np.array([[complex(*map(float, cell.split(","))) for cell in row]
                               for row in table[:, 1:]])
        else:
            values = table[:, 1:].astype(float)
    except (TypeError, ValueError):
        raise MeasureError(f"{path}: a value field is not a number (garbled)") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value is not finite")
    return [(name, values[:, column]) for column, name in enumerate(names)]


def device_noise(variables):
    """Frequency, onoise_spectrum and each device's total output density from a noise1 listing."""
    vectors = {}
    devices = {}
    for name, values in variables:
        if np.iscomplexobj(values):
            raise MeasureError(f"noise vector {name} is complex, not a density")
        if name in ("frequency", "onoise_spectrum"):
            vectors[name] = values
        elif name.startswith("onoise_"):
            devices.setdefault(name[len("onoise_"):], []).append(values)
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise MeasureError(f"noise listing has no {name}")

    def is_part(stem):
        device, _, part = stem.rpartition("_")
        return part in NOISE_PARTS and device in devices

    totals = {}
    for stem, copies in devices.items():
        if is_part(stem):
            continue
        if len(copies) > 1:
            raise MeasureError(f"noise listing holds the device total onoise_{stem} twice")
        totals[stem] = copies[0]
    if not totals:
        raise MeasureError("noise listing has no device totals")
    return vectors["frequency"], vectors["onoise_spectrum"], totals


def power_shares(powers, total, tolerance):
    """Each entry's share of total, once the entries are shown to add up to total within tolerance."""
    total = _finite(total, "total power")
    if total <= 0:
        raise MeasureError(f"total power must be positive, got {total:g}")
    values = {name: _finite(value, f"power of {name}") for name, value in powers.items()}
    if not values:
        raise MeasureError("no powers to share")
    if any(value < 0 for value in values.values()):
        raise MeasureError("a power is negative")
    summed = math.fsum(values.values())
    if abs(summed / total - 1) > tolerance:
        raise MeasureError(f"the parts add up to {summed:.6g}, {100 * (summed / total - 1):+.2f} %"
                           f" off the total {total:.6g} (allowed {100 * tolerance:g} %)")
    return {name: value / total for name, value in values.items()}


def magnitude_at(frequency, response, at):
    """|response| at one frequency, interpolated on log-log axes."""
    frequency, magnitude = _response(frequency, response, "response")
    at = _finite(at, "frequency")
    if frequency[0] <= 0:
        raise MeasureError(f"frequency must be positive, the first point is {frequency[0]:g} Hz")
    tolerance = SPAN_TOLERANCE * at
    if not frequency[0] - tolerance <= at <= frequency[-1] + tolerance:
        raise MeasureError(f"{at:g} Hz lies outside the data {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(magnitude == 0):
        raise MeasureError("response is zero at some frequency")
    at = min(max(at, frequency[0]), frequency[-1])
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(magnitude))))


def enc_electrons(frequency, output_density, peak_per_electron, fmin, fmax):
    """Equivalent noise charge (electrons rms) of an output noise density over [fmin, fmax]."""
    peak = _finite(peak_per_electron, "peak per electron")
    if peak <= 0:
        raise MeasureError(f"peak per electron must be positive, got {peak:g} V")
    total = band_power(frequency, output_density, fmin, fmax)
    if not total > 0:
        raise MeasureError("output noise integrates to zero over the band")
    return math.sqrt(total) / peak


def band_power(frequency, output_density, fmin, fmax):
    """Integral of the squared output noise density over [fmin, fmax], in V^2."""
    frequency, density = _series(frequency, output_density, "frequency", "output density")
    if frequency[0] <= 0:
        raise MeasureError(f"frequency must be positive, the first point is {frequency[0]:g} Hz")
    if np.any(density < 0):
        raise MeasureError("output noise density is negative")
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
    return _integrate_log_grid(grid, power)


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
    frequency, magnitude = _response(frequency, loop_gain, "loop gain")
    loop_gain = np.asarray(loop_gain, dtype=complex)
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


def _response(frequency, response, name):
    """Frequencies and magnitudes of a complex response, checked for shape and finite values."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if response.shape != frequency.shape:
        raise MeasureError(f"frequency has {frequency.size} points, {name} {response.size}")
    if not np.all(np.isfinite(response)):
        raise MeasureError(f"{name} is not finite")
    return _series(frequency, np.abs(response), "frequency", name)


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
