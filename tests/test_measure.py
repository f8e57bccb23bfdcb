import math
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import e as ELECTRON

from opal_strip.measure import (MeasureError, baseline, enc_electrons, find_peak, inl_pct,
                                peaking_time, phase_margin_deg, read_wrdata, settle_time,
                                settling_residual_pct, shift_max, worst)

CASES = Path(__file__).parent / "cases"

# cr-rc^2 shaper peaking at 2 tau = 25 ns, charge gain 1 / cf
TAU = 12.5e-9
FEEDBACK = 100e-15
STEP_PEAK = 2 / math.e ** 2
PEAK_PER_ELECTRON = ELECTRON / FEEDBACK * STEP_PEAK

# white density ahead of the shaper, as written by cases/make_noise_cases.py
WHITE_DENSITY = 100e-9
FMIN = 1e3
FMAX = 10e9
KNOWN_ENC = WHITE_DENSITY * math.sqrt(1 / (32 * TAU)) / PEAK_PER_ELECTRON


def log_grid(points_per_decade, fmin=FMIN, fmax=FMAX):
    decades = round(math.log10(fmax / fmin))
    return fmin * 10 ** (np.arange(decades * points_per_decade + 1) / points_per_decade)


def shaper(frequency):
    s = 2j * np.pi * frequency * TAU
    return s / (1 + s) ** 3


def step_response(time):
    x = np.clip(time, 0, None) / TAU
    return x * x / 2 * np.exp(-x)


def step_integral(time):
    x = np.clip(time, 0, None) / TAU
    return TAU * (1 - np.exp(-x) * (1 + x + x * x / 2))


def uneven_time(stop, count, seed):
    rng = np.random.default_rng(seed)
    return np.sort(np.concatenate([[0, stop], rng.uniform(0, stop, count - 2)]))


def write(tmp_path, text):
    path = tmp_path / "vectors.txt"
    path.write_text(text)
    return path


# noise charge

@pytest.mark.parametrize("points_per_decade", [50, 10])
def test_enc_matches_closed_form(points_per_decade):
    frequency = log_grid(points_per_decade)
    density = WHITE_DENSITY * np.abs(shaper(frequency))
    enc = enc_electrons(frequency, density, PEAK_PER_ELECTRON, FMIN, FMAX)
    assert enc == pytest.approx(KNOWN_ENC, rel=0.01)


def test_enc_factor_of_two_fails_the_known_answer():
    frequency = log_grid(50)
    density = WHITE_DENSITY * np.abs(shaper(frequency))
    doubled_density = enc_electrons(frequency, 2 * density, PEAK_PER_ELECTRON, FMIN, FMAX)
    doubled_peak = enc_electrons(frequency, density, 2 * PEAK_PER_ELECTRON, FMIN, FMAX)
    assert doubled_density != pytest.approx(KNOWN_ENC, rel=0.01)
    assert doubled_peak != pytest.approx(KNOWN_ENC, rel=0.01)
    assert doubled_density == pytest.approx(2 * KNOWN_ENC, rel=0.01)
    assert doubled_peak == pytest.approx(KNOWN_ENC / 2, rel=0.01)


def test_enc_is_exact_for_power_laws_between_grid_points():
    frequency = log_grid(5)
    white = np.full(frequency.size, 3e-8)
    flicker = 3e-8 * np.sqrt(1e6 / frequency)
    assert enc_electrons(frequency, white, 1.0, 2.5e3, 7.7e8) == pytest.approx(
        3e-8 * math.sqrt(7.7e8 - 2.5e3), rel=1e-9)
    assert enc_electrons(frequency, flicker, 1.0, 2.5e3, 7.7e8) == pytest.approx(
        3e-8 * math.sqrt(1e6 * math.log(7.7e8 / 2.5e3)), rel=1e-9)


def test_enc_band_must_be_covered():
    frequency = log_grid(50)
    density = WHITE_DENSITY * np.abs(shaper(frequency))
    within = enc_electrons(frequency, density, PEAK_PER_ELECTRON, FMIN * 0.9995, FMAX * 1.0005)
    assert within == pytest.approx(KNOWN_ENC, rel=0.01)
    with pytest.raises(MeasureError, match="short of the band"):
        enc_electrons(frequency, density, PEAK_PER_ELECTRON, FMIN, FMAX * 1.01)
    with pytest.raises(MeasureError, match="short of the band"):
        enc_electrons(frequency, density, PEAK_PER_ELECTRON, FMIN * 0.99, FMAX)


def test_enc_refuses_bad_input():
    frequency = log_grid(10)
    density = WHITE_DENSITY * np.abs(shaper(frequency))
    negative = density.copy()
    negative[20] = -negative[20]
    missing = density.copy()
    missing[20] = math.nan
    with pytest.raises(MeasureError, match="negative"):
        enc_electrons(frequency, negative, PEAK_PER_ELECTRON, FMIN, FMAX)
    with pytest.raises(MeasureError, match="not finite"):
        enc_electrons(frequency, missing, PEAK_PER_ELECTRON, FMIN, FMAX)
    with pytest.raises(MeasureError, match="integrates to zero"):
        enc_electrons(frequency, 0 * density, PEAK_PER_ELECTRON, FMIN, FMAX)
    for peak in [0.0, -PEAK_PER_ELECTRON, math.nan]:
        with pytest.raises(MeasureError, match="peak per electron"):
            enc_electrons(frequency, density, peak, FMIN, FMAX)


# wrdata files

def test_good_noise_file_gives_known_enc():
    vectors = read_wrdata(CASES / "noise_good.txt")
    assert sorted(vectors) == ["frequency", "onoise_spectrum"]
    assert vectors["frequency"].size == 351
    enc = enc_electrons(vectors["frequency"], vectors["onoise_spectrum"], PEAK_PER_ELECTRON,
                        FMIN, FMAX)
    assert enc == pytest.approx(KNOWN_ENC, rel=0.01)


@pytest.mark.parametrize("name, message", [
    ("noise_cut_field.txt", "line 152 has 1 fields but the header has 2"),
    ("noise_cut_digits.txt", "cut short"),
    ("noise_garbled.txt", "line 152 has the non-numeric field '7.78186701e-O9'"),
])
def test_bad_noise_files_are_refused(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name)


def test_noise_file_cut_at_a_row_ends_short_of_the_band():
    vectors = read_wrdata(CASES / "noise_cut_row.txt")
    assert vectors["frequency"][-1] == pytest.approx(1e8)
    with pytest.raises(MeasureError, match="truncated noise file"):
        enc_electrons(vectors["frequency"], vectors["onoise_spectrum"], PEAK_PER_ELECTRON,
                      FMIN, FMAX)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


def test_complex_pair_and_real_columns(tmp_path):
    path = write(tmp_path, " frequency       mag(v(b))       v(b)            v(b)           \n"
                           " 1.00000000e+06  9.99980261e-01  9.99960523e-01 -6.28293727e-03 \n"
                           " 2.00000000e+06  9.99921045e-01  9.99842104e-01 -1.25651780e-02 \n")
    vectors = read_wrdata(path)
    assert sorted(vectors) == ["frequency", "mag(v(b))", "v(b)"]
    assert vectors["v(b)"].dtype.kind == "c"
    assert vectors["v(b)"][0] == pytest.approx(9.99960523e-01 - 6.28293727e-03j)
    assert vectors["mag(v(b))"].dtype.kind == "f"
    assert vectors["frequency"].tolist() == [1e6, 2e6]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" 1.0e+06  4.0e-09 \n 2.0e+06  4.0e-09 \n", "not a header"),
    (" time v(out) \n 0.0 0.6 \n", "1 data rows"),
    (" time v(out) \n 0.0 0.6 \n 2.0e-09 0.6 \n 1.0e-09 0.6 \n", "does not increase"),
    (" time v(out) \n 0.0 0.6 \n 0.0 0.6 \n", "does not increase"),
    (" time v(a) v(b) v(a) \n 0.0 1 2 3 \n 1.0 1 2 3 \n", "more than once"),
    (" time v(out) \n 0.0 0.6 \n 1.0 nan \n", "non-finite"),
])
def test_malformed_files_are_refused(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(write(tmp_path, text))


# pulse shape

@pytest.mark.parametrize("height", [0.02, -0.02])
def test_peak_of_either_sign_on_a_baseline(height):
    time = uneven_time(300e-9, 600, seed=7)
    arrival = 50e-9
    value = 0.6 + height * step_response(time - arrival)
    base = baseline(time, value, arrival)
    peak_time, amplitude = find_peak(time, value, base)
    assert base == pytest.approx(0.6, abs=1e-12)
    assert peak_time == pytest.approx(arrival + 2 * TAU, abs=0.05e-9)
    assert amplitude == pytest.approx(height * STEP_PEAK, rel=1e-4)
    assert amplitude != pytest.approx(-height * STEP_PEAK, rel=0.5)


def test_peak_is_refined_between_coarse_samples():
    time = np.arange(0, 300e-9, 2e-9) + 0.7e-9
    value = 0.6 + 0.02 * step_response(time - 50e-9)
    peak_time, amplitude = find_peak(time, value, 0.6)
    assert peak_time == pytest.approx(75e-9, abs=0.1e-9)
    assert amplitude == pytest.approx(0.02 * STEP_PEAK, rel=1e-4)


def test_peak_window_selects_the_pulse():
    time = uneven_time(500e-9, 1000, seed=3)
    value = 0.6 + 0.02 * step_response(time - 50e-9) - 0.03 * step_response(time - 300e-9)
    assert find_peak(time, value, 0.6, stop=250e-9)[1] == pytest.approx(0.02 * STEP_PEAK, rel=1e-4)
    assert find_peak(time, value, 0.6, start=250e-9)[1] == pytest.approx(-0.03 * STEP_PEAK, rel=1e-4)


def test_peak_refuses_flat_short_or_unfinished_windows():
    time = np.linspace(0, 300e-9, 301)
    with pytest.raises(MeasureError, match="no pulse"):
        find_peak(time, np.full(time.size, 0.6), 0.6)
    pulse = 0.6 + 0.02 * step_response(time - 50e-9)
    with pytest.raises(MeasureError, match="at least 3"):
        find_peak(time, pulse, 0.6, start=100e-9, stop=101.5e-9)
    with pytest.raises(MeasureError, match="window edge"):
        find_peak(time, pulse, 0.6, stop=60e-9)
    with pytest.raises(MeasureError, match="at least 3"):
        baseline(time, pulse, 1.5e-9)


@pytest.mark.parametrize("arrival", [40e-9, 90e-9])
def test_peaking_time_from_the_start_of_a_ramp_injection(arrival):
    # a 1 ns ramp of charge peaks where the step response has equal values a ramp apart
    ramp = 1e-9
    time = uneven_time(300e-9, 900, seed=11)
    value = 0.6 + 0.02 / ramp * (step_integral(time - arrival) - step_integral(time - arrival - ramp))
    ratio = math.exp(ramp / TAU / 2)
    known = ramp * ratio / (ratio - 1)
    measured = peaking_time(time, value, 0.6, arrival)
    assert measured == pytest.approx(known, abs=0.05e-9)
    assert peaking_time(time, value, 0.6, arrival + ramp) != pytest.approx(known, abs=0.5e-9)


# settling and supply

@pytest.mark.parametrize("sign", [1, -1])
def test_settling_residual_of_an_exponential_tail(sign):
    arrival = 50e-9
    time = uneven_time(600e-9, 700, seed=5)
    tail = 50e-9
    peak = sign * 0.32
    value = 0.6 - peak * 0.2 * np.exp(-np.clip(time - arrival, 0, None) / tail)
    residual = settling_residual_pct(time, value, 0.6, peak, arrival + 175e-9, arrival + 500e-9)
    assert residual == pytest.approx(100 * 0.2 * math.exp(-175 / 50), rel=1e-3)


def test_settling_residual_refuses_bad_windows():
    time = np.linspace(0, 300e-9, 301)
    value = 0.6 + 0.01 * np.exp(-time / 50e-9)
    with pytest.raises(MeasureError, match="outside the data"):
        settling_residual_pct(time, value, 0.6, 0.3, 200e-9, 400e-9)
    with pytest.raises(MeasureError, match="empty"):
        settling_residual_pct(time, value, 0.6, 0.3, 250e-9, 200e-9)
    with pytest.raises(MeasureError, match="zero"):
        settling_residual_pct(time, value, 0.6, 0.0, 200e-9, 250e-9)


def test_shift_max_of_a_supply_bump():
    time = np.linspace(0, 400e-9, 401)
    value = 0.6 - 3e-3 * np.exp(-((time - 100e-9) / 10e-9) ** 2)
    assert shift_max(time, value, 0.6, 50e-9, 200e-9) == pytest.approx(3e-3, rel=1e-9)
    assert shift_max(time, value, 0.6, 250e-9, 400e-9) < 1e-9


def test_settle_time_of_a_first_order_rise():
    time = np.linspace(0, 2e-6, 2001)
    value = 1.0 - np.exp(-time / 100e-9)
    assert settle_time(time, value, 1.0, 0.01, 0.0) == pytest.approx(100e-9 * math.log(100), rel=1e-3)


def test_settle_time_takes_the_last_exit_from_the_band():
    time = [0, 1, 2, 3, 4, 5]
    value = [0, 1.0, 1.0, 1.2, 1.0, 1.0]
    assert settle_time(time, value, 1.0, 0.05, 0.5) == pytest.approx(3.75)
    assert settle_time(time, value, 1.0, 0.05, 4.5) == 4.5
    with pytest.raises(MeasureError, match="never settles"):
        settle_time(time[:4], value[:4], 1.0, 0.05, 0.5)


# linearity

def test_inl_of_straight_data_is_zero():
    charges = np.linspace(0, 16, 9)
    assert inl_pct(charges, 1.5 + 20 * charges, 16) == pytest.approx(0, abs=1e-9)


def test_inl_of_a_quadratic_bow():
    # y = g q + c q^2 on 0, 4 .. 16 fits y = (g + 16 c) q - 32 c, largest residual 32 |c|
    charges = np.array([0, 4, 8, 12, 16])
    gain, bow = 20.0, -0.05
    amplitudes = gain * charges + bow * charges ** 2
    known = 100 * 32 * abs(bow) / (16 * gain + 224 * bow)
    assert inl_pct(charges, amplitudes, 16) == pytest.approx(known, rel=1e-9)
    assert inl_pct(charges[::-1], -amplitudes[::-1], 16) == pytest.approx(known, rel=1e-9)


def test_inl_refuses_short_or_mismatched_input():
    with pytest.raises(MeasureError, match="at least 3"):
        inl_pct([0, 16], [0, 320], 16)
    with pytest.raises(MeasureError, match="equal length"):
        inl_pct([0, 8, 16], [0, 160], 16)
    with pytest.raises(MeasureError, match="outside the charges"):
        inl_pct([0, 8, 16], [0, 160, 320], 20)


# loop stability

def two_pole_margin(gain, first, second):
    # |L| = 1 where (1 + x / first^2)(1 + x / second^2) = gain^2, x = f^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    x = (-b + math.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a)
    crossing = math.sqrt(x)
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def test_phase_margin_of_a_two_pole_loop():
    frequency = log_grid(50, 1e2, 1e10)
    s = 1j * frequency
    loop = 1000 / ((1 + s / 1e3) * (1 + s / 1.2e6))
    known = two_pole_margin(1000, 1e3, 1.2e6)
    assert 50 < known < 60
    assert phase_margin_deg(frequency, loop) == pytest.approx(known, abs=0.1)


def test_phase_margin_unwraps_past_minus_180():
    frequency = log_grid(50, 1e2, 1e10)
    loop = 1000 / (1 + 1j * frequency / 1e4) ** 3
    crossing = math.sqrt(1000 ** (2 / 3) - 1)
    assert phase_margin_deg(frequency, loop) == pytest.approx(
        180 - 3 * math.degrees(math.atan(crossing)), abs=0.1)


def test_phase_margin_refuses_loops_without_a_crossing_or_of_wrong_sign():
    frequency = log_grid(50, 1e2, 1e10)
    s = 1j * frequency
    with pytest.raises(MeasureError, match="stays above 1"):
        phase_margin_deg(frequency, 1e9 / (1 + s / 1e3))
    with pytest.raises(MeasureError, match="not above 1"):
        phase_margin_deg(frequency, 0.5 / (1 + s / 1e3))
    with pytest.raises(MeasureError, match="not near 0 deg"):
        phase_margin_deg(frequency, -1000 / ((1 + s / 1e3) * (1 + s / 1.2e6)))


# corners

@pytest.mark.parametrize("sense, known", [("max", 3.5), ("min", -1.25)])
def test_worst_ignores_order(sense, known):
    values = [2.0, 3.5, -1.25, 0.0]
    assert worst(values, sense) == known
    assert worst(values[::-1], sense) == known


@pytest.mark.parametrize("values, sense, message", [
    ([], "max", "no values"),
    ([1.0, math.nan], "min", "NaN"),
    ([1.0, 2.0], "maximum", "sense"),
])
def test_worst_refuses_bad_input(values, sense, message):
    with pytest.raises(MeasureError, match=message):
        worst(values, sense)
