import numpy as np
import pytest

from opal_strip import measure, post
from opal_strip.measure import MeasureError

TAU = 10e-9


def write_columns(path, scale_name, scale, columns):
    names = [scale_name]
    data = [scale]
    for name, values in columns.items():
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = np.column_stack(data)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def bump(time, start, height, width=200e-9):
    return height * np.exp(-((time - start - 3 * width) / width) ** 2)


# supply step

def supply_steps(time):
    return 1.2 + 0.02 * ((time >= 5e-6) & (time < 8e-6))


@pytest.mark.parametrize("first, second", [(2e-6, -3e-6), (-3e-6, 2e-6)])
def test_supply_currents_take_the_largest_change_either_way(tmp_path, first, second):
    time = np.linspace(0, 11e-6, 2201)
    branch = -0.9e-3 + bump(time, 5e-6, first) + bump(time, 8e-6, second)
    sink = 0.4e-3 + bump(time, 5e-6, -second / 4) + bump(time, 8e-6, -first / 4)
    flat = np.full_like(time, 0.45)
    write_columns(tmp_path / "tran.txt", "time", time,
                  {"shaper": flat + bump(time, 5e-6, 4e-3), "fold": flat,
                   "source": supply_steps(time) - 0.2, "input": flat, "branch": branch,
                   "sink": sink, "supply": supply_steps(time), "st_pre": np.zeros_like(time)})
    (tmp_path / "hits.txt").write_text("hit 5e-6 0\nhit 8e-6 0\n")
    figures = dict(post.supply(tmp_path))
    assert figures["branch_ua"] == pytest.approx(3.0, rel=1e-3)
    assert figures["sink_ua"] == pytest.approx(0.75, rel=1e-3)
    assert figures["shift_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["fold_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["src_lag_pct"] == pytest.approx(0, abs=1e-6)


def test_supply_needs_the_branch_currents(tmp_path):
    time = np.linspace(0, 11e-6, 221)
    flat = np.full_like(time, 0.45)
    write_columns(tmp_path / "tran.txt", "time", time,
                  {"shaper": flat, "fold": flat, "source": flat, "input": flat,
                   "supply": supply_steps(time), "st_pre": np.zeros_like(time)})
    (tmp_path / "hits.txt").write_text("hit 5e-6 0\nhit 8e-6 0\n")
    with pytest.raises(MeasureError, match="no vector branch, sink"):
        post.supply(tmp_path)


# channel baseline

def crrc2(time, arrival, amplitude):
    x = np.clip((time - arrival) / TAU, 0, None)
    return amplitude * x ** 2 / 2 * np.exp(-x) / (2 * np.exp(-2))


@pytest.mark.parametrize("order", [1, -1])
def test_channel_baseline_is_the_level_before_the_first_hit(tmp_path, order):
    time = np.linspace(0, 7.3e-6, 14601)
    hits = [(5.0005e-6, 1e-15), (6.0005e-6, 4e-15), (7.0005e-6, 16e-15)]
    # the level drifts by a millivolt between hits, so only the first hit's baseline gives 243 mV
    out = 0.243 + 1e-3 * (time > 5.5e-6) + 2e-3 * (time > 6.5e-6)
    for arrival, charge in hits:
        out = out + crrc2(time, arrival, charge * 19e12)
    write_columns(tmp_path / "tran.txt", "time", time, {"out": out, "st_pre": np.zeros_like(time)})
    (tmp_path / "hits.txt").write_text("".join(f"hit {a} {q}\n" for a, q in hits[::order]))
    figures = post.channel(tmp_path)
    assert dict(figures)["baseline_mv"] == pytest.approx(243.0, abs=1e-6)
    gains = [value for name, value in figures if name == "out_gain_mv_fc"]
    assert gains == pytest.approx([19.0] * 3, rel=1e-3)


def test_channel_without_hits_fails(tmp_path):
    time = np.linspace(0, 7.3e-6, 101)
    write_columns(tmp_path / "tran.txt", "time", time,
                  {"out": np.full_like(time, 0.24), "st_pre": np.zeros_like(time)})
    (tmp_path / "hits.txt").write_text("")
    with pytest.raises(MeasureError, match="no records"):
        post.channel(tmp_path)


# preamplifier loop gain

FREQUENCY = 1e3 * 10 ** (np.arange(141) / 20)
GAIN = 1500.0
POLE = 30e3
RF = 2.6e6
CF = 0.1e-12
CIN = 12.4e-12


def write_stability(folder, gain=GAIN, cin=CIN, columns=None):
    s = 2j * np.pi * FREQUENCY
    forward = gain / (1 + s / (2 * np.pi * POLE)) / (1 + s / (2 * np.pi * 300e6))
    network = (1 + s * RF * CF) / (1 + s * RF * (CF + cin))
    write_columns(folder / "open_pre_10p.txt", "frequency", FREQUENCY,
                  columns or {"forward": forward, "feedback": network})
    write_columns(folder / "loop_pre_10p.txt", "frequency", FREQUENCY,
                  {"loop": forward * network})
    (folder / "state.txt").write_text("st_pre 0.01\nst_pre_b 0.01\n")


def test_loop_gain_midband_is_a0_times_the_capacitive_factor(tmp_path):
    write_stability(tmp_path)
    figures = post.stability(tmp_path)
    assert [name for name, _ in figures] == ["phase_margin_deg", "loop_gain_midband"]
    known = GAIN * CF / (CF + CIN)
    assert known == pytest.approx(12.0)
    assert dict(figures)["loop_gain_midband"] == pytest.approx(known, rel=2e-3)


@pytest.mark.parametrize("gain, cin", [(2 * GAIN, CIN), (GAIN, 2 * CIN + CF)])
def test_loop_gain_midband_follows_either_factor(tmp_path, gain, cin):
    write_stability(tmp_path, gain, cin)
    factor = 2 if gain > GAIN else 0.5
    assert dict(post.stability(tmp_path))["loop_gain_midband"] == pytest.approx(
        12.0 * factor, rel=2e-3)


def test_loop_gain_midband_needs_both_vectors_and_the_band(tmp_path):
    write_stability(tmp_path, columns={"forward": GAIN + 0j * FREQUENCY})
    with pytest.raises(MeasureError, match="no vector feedback"):
        post.stability(tmp_path)
    (tmp_path / "open_pre_10p.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        post.stability(tmp_path)


def test_magnitude_at_interpolates_a_power_law_and_refuses_outside():
    response = 1e6 / FREQUENCY + 0j
    assert measure.magnitude_at(FREQUENCY, response, 3.3e4) == pytest.approx(1e6 / 3.3e4, rel=1e-9)
    assert measure.magnitude_at(FREQUENCY, response, 1e3) == pytest.approx(1e3, rel=1e-12)
    with pytest.raises(MeasureError, match="outside the data"):
        measure.magnitude_at(FREQUENCY, response, 500)
    with pytest.raises(MeasureError, match="outside the data"):
        measure.magnitude_at(FREQUENCY[:40], response[:40], 10e6)
    with pytest.raises(MeasureError, match="not finite"):
        measure.magnitude_at(FREQUENCY, np.where(FREQUENCY > 1e5, np.nan, response), 1e3)
