import numpy as np
import pytest

from opal_strip import post
from opal_strip.measure import MeasureError

IDLE_CURRENT = -3e-3
IDLE_OUT = 0.42
# the supply ramps for 1 us and the channel sees it 0.5 mV low
REACHED = 1e-6
LENGTH = 30e-6


def write_run(folder, name, out, st_pre=np.zeros_like, st_bias=np.zeros_like, ramp=REACHED):
    time = np.linspace(0, LENGTH, 3001)
    source = np.clip(time / ramp, 0, 1) * 1.2
    columns = {"supply_source": source, "supply": source - 0.5e-3,
               "supply_current": np.full_like(time, IDLE_CURRENT), "out": out(time),
               "st_pre": st_pre(time), "st_bias": st_bias(time)}
    rows = np.column_stack([time] + list(columns.values()))
    lines = [" ".join(["time"] + list(columns))]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / name).write_text("\n".join(lines) + "\n")


def flat(level):
    return lambda time: np.full_like(time, level)


def decay(step, tau):
    return lambda time: IDLE_OUT + step * np.exp(-time / tau)


def ready(folder):
    return [value for name, value in post.startup(folder) if name == "ready_us"]


def test_ready_time_of_a_decaying_output(tmp_path):
    write_run(tmp_path, "idle.txt", flat(IDLE_OUT))
    write_run(tmp_path, "ramp_fast.txt", decay(50e-3, 1e-6))
    write_run(tmp_path, "ramp_slow.txt", decay(-50e-3, 2e-6))
    fast, slow = ready(tmp_path)
    assert fast == pytest.approx((1e-6 * np.log(50) - REACHED) * 1e6, abs=0.05)
    assert slow == pytest.approx((2e-6 * np.log(50) - REACHED) * 1e6, abs=0.05)


def test_output_settled_before_the_ramp_ends_gives_zero(tmp_path):
    write_run(tmp_path, "idle.txt", flat(IDLE_OUT))
    for name in ["ramp_fast.txt", "ramp_slow.txt"]:
        write_run(tmp_path, name, flat(IDLE_OUT + 0.5e-3))
    assert ready(tmp_path) == [0, 0]


def test_output_that_never_settles_prints_the_run_as_a_lower_bound(tmp_path):
    write_run(tmp_path, "idle.txt", flat(IDLE_OUT))
    write_run(tmp_path, "ramp_fast.txt", decay(50e-3, 1e-6))
    write_run(tmp_path, "ramp_slow.txt", flat(IDLE_OUT - 4.3e-3))
    fast, slow = ready(tmp_path)
    assert fast < 10
    assert slow == pytest.approx((LENGTH - REACHED) * 1e6)


def test_start_up_branch_still_on_prints_a_lower_bound(tmp_path):
    write_run(tmp_path, "idle.txt", flat(IDLE_OUT))
    write_run(tmp_path, "ramp_fast.txt", decay(50e-3, 1e-6), st_pre=flat(0.5))
    write_run(tmp_path, "ramp_slow.txt", decay(50e-3, 1e-6))
    fast, slow = ready(tmp_path)
    assert fast == pytest.approx((LENGTH - REACHED) * 1e6)
    assert slow < 10


def test_start_up_branch_turning_off_late_sets_the_ready_time(tmp_path):
    def late(time):
        return np.where(time < 6e-6, 0.5, 0.0)
    write_run(tmp_path, "idle.txt", flat(IDLE_OUT))
    write_run(tmp_path, "ramp_fast.txt", decay(50e-3, 1e-6), st_bias=late)
    write_run(tmp_path, "ramp_slow.txt", decay(50e-3, 1e-6))
    fast, slow = ready(tmp_path)
    assert fast == pytest.approx((6e-6 - REACHED) * 1e6, abs=0.02)
    assert slow == pytest.approx((1e-6 * np.log(50) - REACHED) * 1e6, abs=0.05)


def test_missing_ramp_fails(tmp_path):
    write_run(tmp_path, "idle.txt", flat(IDLE_OUT))
    write_run(tmp_path, "ramp_fast.txt", decay(50e-3, 1e-6))
    with pytest.raises(MeasureError, match="no such file"):
        post.startup(tmp_path)


def test_cut_ramp_fails(tmp_path):
    write_run(tmp_path, "idle.txt", flat(IDLE_OUT))
    write_run(tmp_path, "ramp_fast.txt", decay(50e-3, 1e-6))
    write_run(tmp_path, "ramp_slow.txt", decay(50e-3, 1e-6))
    text = (tmp_path / "ramp_slow.txt").read_text()
    (tmp_path / "ramp_slow.txt").write_text(text[:len(text) // 2])
    with pytest.raises(MeasureError):
        post.startup(tmp_path)


def test_run_without_the_comparator_input_fails(tmp_path):
    write_run(tmp_path, "idle.txt", flat(IDLE_OUT))
    for name in ["ramp_fast.txt", "ramp_slow.txt"]:
        write_run(tmp_path, name, decay(50e-3, 1e-6))
    text = (tmp_path / "idle.txt").read_text().replace(" out ", " output ", 1)
    (tmp_path / "idle.txt").write_text(text)
    with pytest.raises(MeasureError, match="no vector out"):
        post.startup(tmp_path)


def following(slope, ramp):
    """A comparator input that follows the supply with slope (V/V) until the ramp ends."""
    return lambda time: IDLE_OUT + slope * 1.2 * (np.clip(time / ramp, 0, 1) - 1)


def sensitivity(folder):
    return [value for name, value in post.startup(folder) if name == "ramp_sensitivity_mv_v"]


def test_ready_time_counts_from_the_end_of_a_slow_ramp(tmp_path):
    write_run(tmp_path, "idle.txt", flat(IDLE_OUT))
    write_run(tmp_path, "ramp_fast.txt", flat(IDLE_OUT))
    write_run(tmp_path, "ramp_slow.txt", following(0.03, 20e-6), ramp=20e-6)
    assert ready(tmp_path) == [0, 0]
    assert sensitivity(tmp_path) == [pytest.approx(30.0, rel=1e-3)]


def test_sensitivity_needs_every_start_up_branch_off(tmp_path):
    def late(time):
        return np.where(time < 19.5e-6, 0.5, 0.0)
    write_run(tmp_path, "idle.txt", flat(IDLE_OUT))
    write_run(tmp_path, "ramp_fast.txt", flat(IDLE_OUT))
    write_run(tmp_path, "ramp_slow.txt", following(0.03, 20e-6), st_pre=late, ramp=20e-6)
    assert sensitivity(tmp_path) == []
    assert ready(tmp_path)[1] == pytest.approx(0)


def test_ramp_that_never_ends_fails(tmp_path):
    write_run(tmp_path, "idle.txt", flat(IDLE_OUT))
    write_run(tmp_path, "ramp_fast.txt", flat(IDLE_OUT))
    write_run(tmp_path, "ramp_slow.txt", flat(IDLE_OUT), ramp=40e-6)
    with pytest.raises(MeasureError, match="still ramping"):
        post.startup(tmp_path)
