import numpy as np
import pytest

from opal_strip import post
from opal_strip.measure import MeasureError

TAU = 10e-9
ARRIVAL = 5e-6


def write_tran(folder, time, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[name] for name in columns])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / "tran.txt").write_text("\n".join(lines) + "\n")


def crrc2(time, amplitude):
    x = np.clip((time - ARRIVAL) / TAU, 0, None)
    return amplitude * x ** 2 / 2 * np.exp(-x)


def test_pulse_gain_and_peaking(tmp_path):
    time = np.linspace(4.5e-6, 5.3e-6, 4001)
    charge = 4e-15
    peak = 0.08
    shaper = 0.45 + crrc2(time, peak / (2 * np.exp(-2)))
    write_tran(tmp_path, time, {"shaper": shaper, "st_pre": np.zeros_like(time)})
    (tmp_path / "hits.txt").write_text(f"hit {ARRIVAL} {charge}\n")
    figures = dict(post.pulse(tmp_path))
    assert figures["gain_mv_fc"] == pytest.approx(20.0, rel=1e-3)
    assert figures["peaking_ns"] == pytest.approx(20.0, abs=0.05)


def test_negative_pulse_gives_negative_gain(tmp_path):
    time = np.linspace(4.5e-6, 5.3e-6, 4001)
    shaper = 0.45 - crrc2(time, 0.1)
    write_tran(tmp_path, time, {"shaper": shaper, "st_pre": np.zeros_like(time)})
    (tmp_path / "hits.txt").write_text(f"hit {ARRIVAL} 4e-15\n")
    assert dict(post.pulse(tmp_path))["gain_mv_fc"] < 0


def test_startup_branch_left_on_voids_the_run(tmp_path):
    time = np.linspace(4.5e-6, 5.3e-6, 101)
    write_tran(tmp_path, time, {"shaper": crrc2(time, 0.1), "st_pre": np.full_like(time, 0.4)})
    (tmp_path / "hits.txt").write_text(f"hit {ARRIVAL} 4e-15\n")
    with pytest.raises(MeasureError, match="not off"):
        post.pulse(tmp_path)


def test_missing_startup_state_fails(tmp_path):
    time = np.linspace(4.5e-6, 5.3e-6, 101)
    write_tran(tmp_path, time, {"shaper": crrc2(time, 0.1)})
    (tmp_path / "hits.txt").write_text(f"hit {ARRIVAL} 4e-15\n")
    with pytest.raises(MeasureError, match="no start-up state"):
        post.pulse(tmp_path)


@pytest.mark.parametrize("text", ["", "hit 5e-6\n", "hit five 4e-15\n", "pulse 5e-6 4e-15\n"])
def test_garbled_hits_fail(tmp_path, text):
    (tmp_path / "hits.txt").write_text(text)
    with pytest.raises(MeasureError):
        post.read_hits(tmp_path)


def test_missing_hits_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        post.read_hits(tmp_path)


def test_unknown_startup_flag_fails():
    with pytest.raises(MeasureError, match="no off level"):
        post.check_started({"time": np.arange(3.0), "st_other": np.zeros(3)}, "x")


def test_main_exits_nonzero_without_figures(tmp_path, capsys):
    assert post.main(["pulse", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def write_ramp(folder, name, current, branch):
    time = np.linspace(0, 30e-6, 301)
    supply = np.clip(time / 1e-6, 0, 1) * 1.2
    columns = {"supply_source": supply, "supply": supply, "supply_current": current(time),
               "out": np.full_like(time, 0.4),
               "st_pre": branch(time), "st_bias": np.zeros_like(time)}
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[key] for key in columns])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / name).write_text("\n".join(lines) + "\n")


def test_startup_time_and_dead_channel(tmp_path):
    idle = -3e-3
    write_ramp(tmp_path, "idle.txt", lambda t: np.full_like(t, idle), np.zeros_like)
    write_ramp(tmp_path, "ramp_fast.txt", lambda t: idle * (1 - np.exp(-t / 2e-6)), np.zeros_like)
    write_ramp(tmp_path, "ramp_slow.txt", lambda t: np.full_like(t, idle * 1e-3), np.zeros_like)
    fast, dead = [value for name, value in post.startup(tmp_path) if name == "start_us"]
    reached = 0.9e-6
    assert fast == pytest.approx((2e-6 * np.log(20) - reached) * 1e6, abs=0.15)
    assert dead == pytest.approx(30 - 0.9, abs=0.15)


def test_startup_branch_left_on_is_no_pass(tmp_path):
    idle = -3e-3
    write_ramp(tmp_path, "idle.txt", lambda t: np.full_like(t, idle), np.zeros_like)
    for name in ["ramp_fast.txt", "ramp_slow.txt"]:
        write_ramp(tmp_path, name, lambda t: np.full_like(t, idle), lambda t: np.full_like(t, 0.5))
    assert all(value > 10 for name, value in post.startup(tmp_path)
               if name in ("start_us", "ready_us"))


def test_idle_run_stuck_in_start_up_is_no_pass(tmp_path):
    idle = -3e-3
    write_ramp(tmp_path, "idle.txt", lambda t: np.full_like(t, idle), lambda t: np.full_like(t, 0.6))
    for name in ["ramp_fast.txt", "ramp_slow.txt"]:
        write_ramp(tmp_path, name, lambda t: np.full_like(t, idle), np.zeros_like)
    assert all(value > 10 for name, value in post.startup(tmp_path)
               if name in ("start_us", "ready_us"))
