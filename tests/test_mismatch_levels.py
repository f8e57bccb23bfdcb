import numpy as np
import pytest

from opal_strip import mismatch
from opal_strip.measure import MeasureError


# the source cascode's operating point, which the bench prints beside the margins
OPERATING = {"cascode_gain": 70.0, "cascode_vds": 0.4, "vdss_source_cascode": 0.15,
             "source_gds": 0.5e-3}


def write_levels(folder, columns):
    time = np.linspace(4.5e-6, 5.5e-6, 201)
    columns = {**columns, **OPERATING}
    (folder / "hits.txt").write_text("hit 5e-6 16e-15\n")
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [np.broadcast_to(columns[name], time.shape) for name in columns])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / "levels.txt").write_text("\n".join(lines) + "\n")


def dip(time_of_low, low, level=0.3):
    time = np.linspace(4.5e-6, 5.5e-6, 201)
    return np.where(np.isclose(time, time_of_low), low, level)


def test_level_margins_are_named_after_their_windows(tmp_path):
    write_levels(tmp_path, {"margin_source": dip(5e-6, 0.05), "margin_input": dip(4.6e-6, 0.2),
                            "margin_follower": dip(5.2e-6, -0.01), "st_pre": 0.0})
    margins = mismatch.level_margins(tmp_path)
    assert [window for window, _ in margins] == ["follower", "input", "source"]
    assert [value for _, value in margins] == pytest.approx([-10.0, 200.0, 50.0])
    assert mismatch.least_margin(margins) == ("follower", pytest.approx(-10.0))


def test_level_margins_refuse_a_missing_or_unstarted_run(tmp_path):
    with pytest.raises(MeasureError):
        mismatch.level_margins(tmp_path)
    write_levels(tmp_path, {"margin_input": 0.2})
    with pytest.raises(MeasureError):
        mismatch.level_margins(tmp_path)
    write_levels(tmp_path, {"margin_input": 0.2, "st_pre": 0.5})
    with pytest.raises(MeasureError):
        mismatch.level_margins(tmp_path)
    with pytest.raises(MeasureError):
        mismatch.least_margin([])


def level_results(least, corner="ff_hot"):
    results = {}
    for seed in [None] + mismatch.SEEDS:
        results[("levels", corner, seed)] = ([("input", 300.0), ("lowpass1_low", least(seed)),
                                              ("sink", 250.0)], None)
    return results


def test_least_level_margin_over_samples_either_order():
    results = level_results(lambda seed: 12.0 if seed is None else 20.0 + (seed - 8) ** 2)
    results[("levels", "ff_hot", 5)] = ([("input", -3.0), ("sink", 4.0)], None)
    summary, samples, failures, console = mismatch.level_rows("ff_hot", results, (0, None))
    cells = [cell.strip() for cell in summary.strip("|").split("|")]
    assert cells[1] == "16 of 16"
    assert cells[4:] == ["-3.00", "5", "input", "12.00 (lowpass1_low)", "at least 0 (levels)", "1"]
    assert failures == ["ff_hot seed 5: least level margin -3.00 mV at input against at least 0"
                        " (row levels)"]
    assert console == "levels at ff_hot: least margin -3.00 mV, seed 5, input"
    assert samples[0] == "| without mismatch | 12.00 | lowpass1_low |"
    assert "| 5 | -3.00 | input |" in samples

    results[("levels", "ff_hot", 5)] = ([("sink", 4.0), ("input", 3.0)], None)
    results[("levels", "ff_hot", 11)] = ([("sink", 2.5), ("input", 3.0)], None)
    summary, _, failures, _ = mismatch.level_rows("ff_hot", results, (0, None))
    assert "| 2.50 | 11 | sink |" in summary
    assert failures == []


def test_level_runs_that_crash_are_failures():
    results = level_results(lambda seed: 20.0)
    results[("levels", "ss_hot", None)] = (None, "crashed: ngspice failed")
    for seed in mismatch.SEEDS:
        results[("levels", "ss_hot", seed)] = (None, "no figure: levels.txt: no such file")
    summary, samples, failures, console = mismatch.level_rows("ss_hot", results, (0, None))
    assert "| 0 of 16 | none | none | none | none | none | none |" in summary
    assert samples[0] == "| without mismatch | crashed | |"
    assert "ss_hot without mismatch, levels bench: crashed: ngspice failed" in failures
    assert "ss_hot seed 16, levels bench: no figure: levels.txt: no such file" in failures
    assert any("no spread of the least level margin" in failure for failure in failures)
    assert console.startswith("levels at ss_hot: no least margin")


def test_level_limit_is_the_project_row():
    assert mismatch.limits()["levels"] == (0, None)
