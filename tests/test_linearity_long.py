import re

import numpy as np
import pytest

from opal_strip import kit, linearity_long, post
from opal_strip.measure import MeasureError

TAU = 10e-9
STEP = 0.5e-9
FIRST = 5.0005e-6
SPACING = 2e-6
BASE = 0.45
GAIN = 20e-3 / 1e-15
# a bow that leaves the least-squares line of 20 q untouched: it sums to zero and is orthogonal to q
BOW = {1: 2, 8: -9, 9: 6, 16: 1}
BOW_V = 0.32e-3
BOUNDS = {"inl": 2.0, "settling": 2.0}


def crrc2(time, arrival, amplitude):
    x = np.clip((time - arrival) / TAU, 0, None)
    return amplitude * x ** 2 / 2 * np.exp(-x) / (2 * np.exp(-2))


def shape_at(delay):
    """The pulse's level at delay after its arrival, as a share of its peak."""
    x = delay / TAU
    return x ** 2 / 2 * np.exp(-x) / (2 * np.exp(-2))


def amplitudes(offset=0.0):
    charges = np.arange(1, 17)
    return charges, np.array([GAIN * q * 1e-15 + offset + BOW.get(q, 0) * BOW_V for q in charges])


def write_run(folder, charges, peaks, spacing=SPACING, tail=None):
    # the peaks fall exactly on samples, so the parabolic vertex reads them without error
    arrivals = FIRST + spacing * np.arange(len(charges))
    time = np.arange(4.4e-6, arrivals[-1] + spacing, STEP)
    shaper = np.full_like(time, BASE)
    for arrival, peak in zip(arrivals, peaks):
        shaper += crrc2(time, arrival, peak)
        if tail:
            shaper += np.where(time > arrival, tail[0] * peak * np.exp(-(time - arrival) / tail[1]), 0)
    lines = ["time shaper st_pre"] + [f"{t:.10e} {v:.10e} 0" for t, v in zip(time, shaper)]
    (folder / "tran.txt").write_text("\n".join(lines) + "\n")
    (folder / "hits.txt").write_text("".join(f"hit {arrival:.10e} {q * 1e-15:g}\n"
                                             for arrival, q in zip(arrivals, charges)))


def read(folder):
    vectors = post.tran(folder)
    return vectors["time"], vectors["shaper"], post.read_hits(folder)


def test_deviations_match_inl_and_the_known_bow():
    charges, peaks = amplitudes()
    inl, deviations, slope, intercept = linearity_long.deviations_pct(charges, peaks, 16)
    known = np.array([100 * BOW.get(q, 0) * BOW_V / 0.32 for q in charges])
    assert deviations == pytest.approx(known, abs=1e-9)
    assert inl == pytest.approx(0.9, rel=1e-9)
    assert inl == pytest.approx(np.max(np.abs(deviations)), rel=1e-12)
    assert slope == pytest.approx(20e-3, rel=1e-9) and intercept == pytest.approx(0, abs=1e-12)
    assert linearity_long.deviations_pct(charges[::-1], peaks[::-1], 16)[0] == pytest.approx(inl)


def test_deviations_refuse_short_input():
    with pytest.raises(MeasureError):
        linearity_long.deviations_pct([1, 2], [20, 40], 2)
    with pytest.raises(MeasureError):
        linearity_long.deviations_pct([1, 2, 3], [20, 40], 3)


def test_largest_takes_the_magnitude_in_both_orders():
    charges = [1.0, 8.0, 16.0]
    assert linearity_long.largest(charges, [0.2, -0.9, 0.6]) == (8.0, -0.9)
    assert linearity_long.largest(charges[::-1], [0.6, -0.9, 0.2]) == (8.0, -0.9)
    assert linearity_long.largest(charges, [0.2, 0.5, -0.7]) == (16.0, -0.7)
    assert linearity_long.largest(charges[::-1], [-0.7, 0.5, 0.2]) == (16.0, -0.7)
    assert linearity_long.largest([3.0, 2.0], [0.4, -0.4]) == (2.0, -0.4)
    for bad in [([], []), ([1.0, 2.0], [0.1]), ([1.0], [np.nan])]:
        with pytest.raises(MeasureError):
            linearity_long.largest(*bad)


def test_corner_figures_known_answer(tmp_path):
    charges, peaks = amplitudes(offset=1.5e-3)
    write_run(tmp_path, charges, peaks)
    figures = linearity_long.corner_figures(tmp_path)
    gains = [hit["gain_mv_fc"] for hit in figures["hits"]]
    assert gains[0] == pytest.approx(20 + 1.5 + 2 * 0.32, rel=1e-5)
    assert gains[15] == pytest.approx(20 + (1.5 + 0.32) / 16, rel=1e-5)
    assert gains[4] == pytest.approx(20 + 1.5 / 5, rel=1e-5)
    assert figures["slope_mv_fc"] == pytest.approx(20.0, rel=1e-5)
    assert figures["offset_mv"] == pytest.approx(1.5, abs=1e-3)
    span = 321.5
    assert figures["inl_pct"] == pytest.approx(100 * 9 * 0.32 / span, rel=1e-4)
    assert figures["worst_charge_fc"] == pytest.approx(8)
    assert figures["worst_deviation_pct"] == pytest.approx(-100 * 9 * 0.32 / span, rel=1e-4)
    assert figures["residual_pct"] == pytest.approx(100 * shape_at(175e-9), rel=1e-3)
    assert figures["tail_pct"] == pytest.approx(0, abs=1e-6)


def test_residual_and_tail_of_an_exponential_tail(tmp_path):
    write_run(tmp_path, [4, 16], [0.08, 0.32], tail=(0.01, 300e-9))
    first, second = linearity_long.hit_figures(*read(tmp_path))
    peak = 1 + 0.01 * np.exp(-20 / 300)
    residual = 100 * (0.01 * np.exp(-175 / 300) + shape_at(175e-9)) / peak
    assert first["residual_pct"] == pytest.approx(residual, rel=1e-3)
    assert second["residual_pct"] == pytest.approx(residual, rel=3e-3)
    assert first["tail_pct"] == pytest.approx(100 * 0.01 * np.exp(-1950 / 300) / peak, rel=0.02)
    assert first["amplitude"] == pytest.approx(0.08 * peak, rel=2e-4)


def test_hits_too_close_fail(tmp_path):
    write_run(tmp_path, [1, 2, 3], [0.02, 0.04, 0.06], spacing=0.8e-6)
    with pytest.raises(MeasureError, match="too soon"):
        linearity_long.corner_figures(tmp_path)


def test_negative_pulses_fail(tmp_path):
    write_run(tmp_path, [1, 2, 3], [-0.02, -0.04, -0.06])
    with pytest.raises(MeasureError, match="negative peak"):
        linearity_long.corner_figures(tmp_path)


def test_missing_or_truncated_files_fail(tmp_path):
    charges, peaks = amplitudes()
    write_run(tmp_path, charges, peaks)
    text = (tmp_path / "tran.txt").read_text()
    (tmp_path / "tran.txt").write_text(text[:len(text) // 2])
    with pytest.raises(MeasureError):
        linearity_long.corner_figures(tmp_path)
    (tmp_path / "tran.txt").write_text(text)
    (tmp_path / "hits.txt").unlink()
    with pytest.raises(MeasureError, match="hits.txt"):
        linearity_long.corner_figures(tmp_path)


def fake_figures(inl, residual=0.1):
    hits = [{"charge": q * 1e-15, "amplitude": 0.02 * q, "gain_mv_fc": 20.0 + q / 100,
             "deviation_pct": 0.0, "residual_pct": residual, "tail_pct": 0.001} for q in range(1, 17)]
    return {"hits": hits, "inl_pct": inl, "worst_charge_fc": 16.0, "worst_deviation_pct": -inl,
            "slope_mv_fc": 20.0, "offset_mv": 0.1, "residual_pct": residual, "tail_pct": 0.001}


def test_summary_keeps_crashes_and_misses():
    results = {corner: (fake_figures(0.1), None) for corner in kit.CORNERS}
    results["ss_cold"] = (None, "crashed: ngspice failed in build/linearity_long/ss_cold")
    results["ff_hot"] = (fake_figures(2.5, residual=2.2), None)
    lines, failures = linearity_long.summary(results, BOUNDS)
    text = "\n".join(lines)
    assert "| tt | 20.010 | 20.160 | 20.000 | 0.100 | 0.100 | -0.100 | 16 | 0.100 | +0.0010 |" in text
    assert "| ss_cold | crashed | crashed |" in text
    assert "| ff_hot | 20.010 | 20.160 | 20.000 | 0.100 | 2.500 missed |" in text
    assert "2.200 missed" in text
    assert "ss_cold: crashed: ngspice failed in build/linearity_long/ss_cold" in failures
    assert "ff_hot: INL 2.500 % against at most 2 %" in failures
    assert sum(failure.startswith("ff_hot: residual 2.200 %") for failure in failures) == 16
    assert not any(failure.startswith(("tt", "ss_hot", "ff_cold")) for failure in failures)


def test_per_step_table_marks_a_missing_corner():
    results = {corner: (fake_figures(0.1), None) for corner in kit.CORNERS}
    results["tt"] = (None, "no figure: tran.txt: no such file")
    lines = linearity_long.per_step(results, "gain_mv_fc", 3)
    assert lines[2] == "| 1 | none | 20.010 | 20.010 | 20.010 | 20.010 |"
    assert len(lines) == 2 + 16


def test_deck_hits_match_its_drive():
    text = (kit.ROOT / "benches" / linearity_long.BENCH).read_text()
    drive = re.search(r"^vdrive drive 0 pwl\((.*?)\)$", text.replace("\n+", ""), re.M).group(1)
    values = [spice_number(token) for token in drive.split()]
    points = list(zip(values[::2], values[1::2]))
    steps = [(t0, t1, v0 - v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]
    hits = [tuple(map(float, line.replace('"', " ").split()[2:4])) for line in text.splitlines()
            if line.startswith('echo "hit')]
    assert len(hits) == 16
    for (start, stop, fall), (arrival, charge) in zip(steps, hits):
        assert arrival == pytest.approx((start + stop) / 2, abs=1e-12)
        assert charge == pytest.approx(fall * 100e-15, rel=1e-9)
    assert [round(charge * 1e15) for _, charge in hits] == list(range(1, 17))


def spice_number(token):
    scale = {"u": 1e-6, "m": 1e-3}
    return float(token[:-1]) * scale[token[-1]] if token[-1] in scale else float(token)


def test_hit_figures_use_the_same_baseline_as_the_benches(tmp_path):
    # a step in the level between two hits moves neither amplitude
    write_run(tmp_path, [4, 8], [0.08, 0.16])
    time, value, hits = read(tmp_path)
    value = value + np.where(time > 6e-6, 0.05, 0)
    first, second = linearity_long.hit_figures(time, value, hits)
    assert first["amplitude"] == pytest.approx(0.08, rel=1e-5)
    assert second["amplitude"] == pytest.approx(0.16, rel=1e-5)
    assert first["tail_pct"] == pytest.approx(100 * 0.05 / 0.08, rel=1e-6)


def test_fixed_drops_the_sign_of_a_rounded_zero():
    assert linearity_long.fixed(-0.00004, 4) == "0.0000"
    assert linearity_long.fixed(-0.00006, 4) == "-0.0001"
    assert linearity_long.fixed(0.12345, 3) == "0.123"
