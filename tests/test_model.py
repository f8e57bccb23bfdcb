import math

import numpy as np
import pytest

from opal_strip import model, model_bench, post
from opal_strip.measure import MeasureError
from test_noise_listing import raw_text

KT_300 = model.BOLTZMANN * 300
CINJ = 100e-15
ARRIVAL = 5e-6
CHARGE = 1e-15
TAU = 24e-9
PER_COULOMB = 2e13
FREQUENCY = 1e3 * 10 ** (np.arange(121) / 20)
# a channel made of the model itself: 5 nV/sqrt(Hz) white and 1/f with its corner at 100 kHz, one-sided,
# 60 fA/sqrt(Hz) of parallel noise and 3 pF at the input
TRUE = model.Densities(ew2=(5e-9) ** 2 / 2, af=(5e-9) ** 2 * 1e5 / 2, in2=(60e-15) ** 2 / 2, cin=3e-12)


def close(value, expected, tolerance):
    return abs(value / expected - 1) <= tolerance


# shape coefficients

def test_piecewise_quadratic_coefficients_of_the_reference():
    time = np.linspace(0, 2, 4001)
    found = model.shape(time, model.piecewise_quadratic(time, 1.0))
    assert found.a1 == pytest.approx(2.67, rel=0.01)
    assert found.a2 == pytest.approx(1.15, rel=0.01)
    assert found.a3 == pytest.approx(0.77, rel=0.01)
    assert found.tau == pytest.approx(1.0, rel=1e-3)


def test_piecewise_quadratic_coefficients_scale_free():
    time = np.linspace(0, 40e-9, 4001)
    found = model.shape(time, 3.5 * model.piecewise_quadratic(time, 20e-9))
    assert (found.a1, found.a2, found.a3) == pytest.approx((8 / 3, 1.1445, 23 / 30), rel=2e-3)
    assert found.tau == pytest.approx(20e-9, rel=1e-3)


def test_cr_rc2_coefficients_analytic_and_sampled():
    assert (model.CR_RC2.a1, model.CR_RC2.a2, model.CR_RC2.a3) == pytest.approx(
        (1.7062, 1.0862, 1.2796), abs=1e-4)
    time = np.concatenate([np.linspace(0, 60e-9, 6001), np.linspace(60e-9, 1e-6, 20000)[1:]])
    found = model.shape(time, model.cr_rc2(time, 20e-9))
    assert (found.a1, found.a2, found.a3) == pytest.approx(
        (model.CR_RC2.a1, model.CR_RC2.a2, model.CR_RC2.a3), rel=2e-3)
    assert found.tau == pytest.approx(20e-9, rel=1e-3)


def test_shape_measures_peaking_time_from_the_start():
    time = np.linspace(-5e-9, 600e-9, 20001)
    found = model.shape(time + ARRIVAL, model.cr_rc2(time, 24e-9), start=ARRIVAL)
    assert found.tau == pytest.approx(24e-9, rel=1e-3)


@pytest.mark.parametrize("time, weight, message", [
    (np.linspace(0, 1, 100), np.zeros(100), "positive peak"),
    (np.linspace(0, 1, 100), np.linspace(0, 1, 100), "end of its record"),
    (np.linspace(0, 1, 5), np.ones(5), "8 points"),
    (np.linspace(0, 1, 100), np.full(100, np.nan), "not finite"),
    (np.linspace(1, 0, 100), np.sin(np.linspace(0, 3, 100)), "increase"),
])
def test_shape_refuses_bad_records(time, weight, message):
    with pytest.raises(MeasureError, match=message):
        model.shape(time, weight)


# the reference's table of ENC at capacitive matching

# detector, 1/f parameter Hf (J), 1/f^2 parameter (W), ENC at 20 ns and 100 ns, optimum peaking
TABLE = [(1e-12, 4e-25, 0.0, 350, 160, 0.9e-6),
         (10e-12, 5e-28, 3e-28, 1100, 492, 3e-6),
         (100e-12, 5e-28, 3e-28, 3477, 1551, 9e-6)]
PIECEWISE_QUADRATIC = model.Shape(2.67, 1.15, 0.77, 1.0)


def reference_densities(cdet, flicker, second):
    # omega_T of 1e9 rad/s, gamma 2/3, capacitive matching, 1e-28 A^2/Hz parallel; the 1/f^2
    # series term adds 4 pi^2 a_t Ctot^2 to the parallel density, as the reference's ENC does
    ctot = 2 * cdet
    white = 2 * KT_300 * (2 / 3) / 1e9 / cdet
    parallel = 1e-28 + 4 * math.pi ** 2 * second / cdet * ctot ** 2
    return model.Densities(white, flicker / cdet, parallel, cdet)


@pytest.mark.parametrize("cdet, flicker, second, at_20ns, at_100ns, optimum", TABLE)
def test_reference_table_from_its_own_parameters(cdet, flicker, second, at_20ns, at_100ns, optimum):
    densities = reference_densities(cdet, flicker, second)
    for tau, expected in [(20e-9, at_20ns), (100e-9, at_100ns)]:
        enc = model.enc_electrons(densities, cdet, model.at_peaking(PIECEWISE_QUADRATIC, tau))
        assert enc == pytest.approx(expected, rel=0.05)
    found = model.optimum_peaking(densities, cdet, PIECEWISE_QUADRATIC)
    assert float(f"{found:.1g}") == pytest.approx(optimum)


def test_enc_terms_scale_with_capacitance_and_peaking_time():
    shape = model.Shape(1.7, 1.1, 1.3, 20e-9)
    white, flicker, parallel = model.enc_terms(TRUE, 10e-12, shape)
    longer = model.enc_terms(TRUE, 10e-12, model.at_peaking(shape, 40e-9))
    assert longer == pytest.approx((white / 2, flicker, parallel * 2), rel=1e-9, abs=0)
    doubled = model.enc_terms(TRUE, 2 * 10e-12 + TRUE.cin, shape)
    assert doubled == pytest.approx((white * 4, flicker * 4, parallel), rel=1e-9, abs=0)


# fits

def synthetic_run(densities, cdet):
    density = model.density_of(densities, FREQUENCY, cdet)
    output = density * (model.cr_rc2(1 / FREQUENCY, 1e-7) + 1e-3)
    return model.Run(cdet, FREQUENCY, density, output)


def test_fit_recovers_known_densities():
    found = model.fit([synthetic_run(TRUE, cdet) for cdet in (2e-12, 10e-12, 20e-12)])
    for name in ("ew2", "af", "in2", "cin"):
        assert close(getattr(found, name), getattr(TRUE, name), 1e-3)


@pytest.mark.parametrize("name", ["ew2", "af", "in2", "cin"])
def test_fit_finds_a_density_off_by_two(name):
    wrong = model.Densities(**{**TRUE.__dict__, name: 2 * getattr(TRUE, name)})
    found = model.fit([synthetic_run(wrong, cdet) for cdet in (2e-12, 10e-12, 20e-12)])
    assert not close(getattr(found, name), getattr(TRUE, name), 0.1)
    assert close(getattr(found, name), getattr(wrong, name), 1e-3)


def test_fit_of_one_device_holds_capacitance_and_parallel_noise():
    series = model.Densities(TRUE.ew2, TRUE.af, 0.0, TRUE.cin)
    found = model.fit([synthetic_run(series, 10e-12)], cin=TRUE.cin, parallel=False)
    assert close(found.ew2, TRUE.ew2, 1e-3) and close(found.af, TRUE.af, 1e-3)
    assert found.in2 == 0.0 and found.cin == TRUE.cin


def test_fit_needs_two_capacitances_for_the_input_capacitance():
    with pytest.raises(MeasureError, match="two detector capacitances"):
        model.fit([synthetic_run(TRUE, 10e-12)])
    with pytest.raises(MeasureError, match="no noise runs"):
        model.fit([])


def test_input_density_refers_through_the_injection_capacitor():
    onoise = np.full(3, 1e-6)
    inoise = np.array([1.0, 2.0, 4.0]) * 1e-3
    frequency = np.array([1e6, 1e6, 1e6])
    density = model.input_density(frequency, onoise, inoise, CINJ)
    assert density == pytest.approx((2 * math.pi * 1e6 * CINJ * inoise) ** 2 / 2, rel=1e-9, abs=0)
    with pytest.raises(MeasureError, match="positive"):
        model.input_density(frequency, onoise, -inoise, CINJ)
    with pytest.raises(MeasureError, match="length"):
        model.input_density(frequency, onoise[:2], inoise, CINJ)


def test_width_optimum_of_matching_in_the_ideal_case():
    # constant omega_T: white density falls as 1/W, capacitance grows as W, so the optimum puts
    # the gate capacitance equal to the detector's plus the rest of the input
    cgg = 2e-12
    device = model.Densities(TRUE.ew2, 0.0, 0.0, 0.0)
    densities = model.Densities(TRUE.ew2, 0.0, 0.0, cgg + 1e-12)
    factors = np.linspace(0.5, 10, 1901)
    silent = model.Densities(0.0, 0.0, 0.0, 0.0)
    encs = model.input_width_optimum(densities, device, silent, 10e-12, model.Shape(1.7, 1.1, 1.3, 2e-8),
                                     factors, lambda k: k, lambda k: k * cgg)
    assert factors[np.argmin(encs)] == pytest.approx(11e-12 / cgg, abs=0.01)


@pytest.mark.parametrize("group, expected", [("device", 11 / 6), ("branch", 11 / 2)])
def test_width_optimum_in_strong_inversion(group, expected):
    # gm grows as the root of W at fixed current: the input device's own noise puts the optimum
    # at a third of the rest of the capacitance, the branch's current noise at all of it
    cgg = 2e-12
    silent = model.Densities(0.0, 0.0, 0.0, 0.0)
    noisy = model.Densities(TRUE.ew2, 0.0, 0.0, 0.0)
    device, branch = (noisy, silent) if group == "device" else (silent, noisy)
    densities = model.Densities(TRUE.ew2, 0.0, 0.0, cgg + 1e-12)
    factors = np.linspace(0.5, 10, 1901)
    encs = model.input_width_optimum(densities, device, branch, 10e-12, model.Shape(1.7, 1.1, 1.3, 2e-8),
                                     factors, np.sqrt, lambda k: k * cgg)
    assert factors[np.argmin(encs)] == pytest.approx(expected, abs=0.01)


# the model bench

def channel_folder(folder, densities, cdet, device_share=0.5):
    """A noise-bench run folder of a channel whose input noise follows densities exactly."""
    folder.mkdir(parents=True, exist_ok=True)
    tau0 = TAU / 2
    response = PER_COULOMB * math.e ** 2 / 2 * tau0 / np.abs(1 + 2j * math.pi * FREQUENCY * tau0) ** 3
    current = np.sqrt(2 * model.density_of(densities, FREQUENCY, cdet))
    onoise = current * response
    inoise = current / (2 * math.pi * FREQUENCY * CINJ)
    variables = [("frequency", FREQUENCY), ("inoise_spectrum", inoise),
                 ("onoise_n.xchan.xpre.xcore.xm1.nsg13_lv_nmos", onoise * math.sqrt(device_share)),
                 ("onoise_n.xchan.xpre.xcore.xm2.nsg13_lv_pmos", onoise * math.sqrt(1 - device_share)),
                 ("onoise_spectrum", onoise)]
    (folder / "noise_devices.raw").write_text(raw_text(variables))
    time = np.linspace(4.5e-6, 5.4e-6, 9001)
    shaper = 0.45 + PER_COULOMB * CHARGE * model.cr_rc2(time - ARRIVAL, TAU)
    rows = [f"{t:.10e} {v:.10e} 0" for t, v in zip(time, shaper)]
    (folder / "tran.txt").write_text("time shaper st_pre\n" + "\n".join(rows) + "\n")
    (folder / "hits.txt").write_text(f"hit {ARRIVAL} {CHARGE}\n")
    return folder


def bench_points(tmp_path, densities=TRUE):
    return [model_bench.read_point(channel_folder(tmp_path / f"c{index}", densities, cdet), cdet, CINJ)
            for index, cdet in enumerate(model_bench.CAPACITANCES)]


def test_model_bench_on_a_channel_that_is_its_own_model(tmp_path):
    points = bench_points(tmp_path)
    rows, densities, device = model_bench.figures(points)
    figures = dict(rows)
    assert figures["enc_error_pct"] < 0.5
    assert figures["enc_error_worst_pct"] < 0.5
    assert close(densities.cin, TRUE.cin, 1e-3)
    assert figures["ew_nv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["in_fa"] == pytest.approx(60.0, rel=1e-3)
    assert figures["input_ew_nv"] == pytest.approx(5.0 / math.sqrt(2), rel=1e-2)
    assert (figures["a1"], figures["a3"]) == pytest.approx((model.CR_RC2.a1, model.CR_RC2.a3), rel=5e-3)
    assert figures["tau_ns"] == pytest.approx(24.0, rel=1e-3)
    assert sum(figures[f"{name}_share_pct"] for name in ("white", "flicker", "parallel")) == pytest.approx(100)
    expected = model.enc_electrons(TRUE, 10e-12, model.at_peaking(model.CR_RC2, TAU))
    assert figures["enc_e"] == pytest.approx(expected, rel=5e-3)
    assert figures["enc_transistor_e"] == pytest.approx(expected, rel=5e-3)


def test_model_bench_sees_a_channel_off_its_model(tmp_path):
    # the 20 pF run gets twice the series white noise, which no single set of densities gives
    points = bench_points(tmp_path)
    noisy = model.Densities(2 * TRUE.ew2, TRUE.af, TRUE.in2, TRUE.cin)
    points[-1] = model_bench.read_point(channel_folder(tmp_path / "noisy", noisy, 20e-12), 20e-12, CINJ)
    figures = dict(model_bench.figures(points)[0])
    assert figures["enc_error_worst_pct"] > 2
    assert figures["fit_error_pct"] > 2


@pytest.mark.parametrize("errors, expected", [
    ({2e-12: 1.0, 10e-12: 3.0, 20e-12: 2.0}, (10e-12, 3.0)),
    ({20e-12: 2.0, 10e-12: 3.0, 2e-12: 1.0}, (10e-12, 3.0)),
    ({2e-12: 3.0, 10e-12: 1.0}, (2e-12, 3.0)),
    ({10e-12: 1.0, 2e-12: 3.0}, (2e-12, 3.0)),
    ({20e-12: 3.0, 2e-12: 3.0}, (2e-12, 3.0)),
])
def test_worst_error_whatever_the_order(errors, expected):
    assert model_bench.worst(errors) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        model_bench.worst({})


def test_model_bench_refuses_a_missing_noise_file(tmp_path):
    folder = channel_folder(tmp_path / "run", TRUE, 10e-12)
    (folder / "noise_devices.raw").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        model_bench.read_point(folder, 10e-12, CINJ)


@pytest.mark.parametrize("cut", [0.5, 0.9])
def test_model_bench_refuses_a_truncated_noise_file(tmp_path, cut):
    folder = channel_folder(tmp_path / "run", TRUE, 10e-12)
    path = folder / "noise_devices.raw"
    text = path.read_text()
    path.write_text(text[:int(len(text) * cut)].rstrip() + "\n")
    with pytest.raises(MeasureError, match="truncated|garbled|cut short"):
        model_bench.read_point(folder, 10e-12, CINJ)


def test_model_bench_refuses_a_garbled_noise_file(tmp_path):
    folder = channel_folder(tmp_path / "run", TRUE, 10e-12)
    path = folder / "noise_devices.raw"
    text = path.read_text()
    values = text.index("Values:")
    path.write_text(text[:values] + text[values:].replace("e-0", "e-O", 1))
    with pytest.raises(MeasureError, match="garbled"):
        model_bench.read_point(folder, 10e-12, CINJ)


def test_model_bench_refuses_a_listing_without_input_noise(tmp_path):
    folder = channel_folder(tmp_path / "run", TRUE, 10e-12)
    path = folder / "noise_devices.raw"
    path.write_text(path.read_text().replace("inoise_spectrum", "vnoise_spectrum"))
    with pytest.raises(MeasureError, match="inoise_spectrum"):
        model_bench.read_point(folder, 10e-12, CINJ)


def test_injection_capacitance_of_the_detector_model():
    assert model_bench.injection_capacitance() == pytest.approx(CINJ)
