import numpy as np
import pytest

from opal_strip import post
from opal_strip.measure import MeasureError

ARRIVAL = 5e-6


def write_levels(folder, vdss=0.15, hits=f"hit {ARRIVAL} 16e-15\n"):
    time = np.linspace(4.5e-6, 5.5e-6, 201)
    after = time >= ARRIVAL
    # the hit pulls the cascode's vds down by 0.1 v and its gain with it
    vds = np.where(after, 0.3, 0.4)
    columns = {"margin_source_cascode": vds - vdss - 0.05, "margin_input": np.full_like(time, 0.2),
               "vdss_source_cascode": np.full_like(time, vdss),
               "cascode_gain": np.where(after, 20.0, 70.0), "cascode_vds": vds,
               "source_gds": np.full_like(time, 0.4e-3), "st_pre": np.zeros_like(time)}
    rows = np.column_stack([time] + list(columns.values()))
    lines = [" ".join(["time"] + list(columns))]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    (folder / "levels.txt").write_text("\n".join(lines) + "\n")
    (folder / "hits.txt").write_text(hits)


def test_margins_over_the_run_and_the_cascode_at_idle(tmp_path):
    write_levels(tmp_path)
    figures = post.levels(tmp_path)
    assert [value for name, value in figures if name == "margin_mv"] == pytest.approx([200.0, 100.0])
    found = dict(figure for figure in figures if figure[0] != "margin_mv")
    assert found == pytest.approx({"cascode_gain": 70.0, "cascode_vds_mv": 400.0,
                                   "cascode_vdss_mv": 150.0, "source_gds_ms": 0.4})


@pytest.mark.parametrize("vdss", [0.0, -0.1])
def test_a_saturation_voltage_that_is_not_positive_voids_the_run(tmp_path, vdss):
    write_levels(tmp_path, vdss=vdss)
    with pytest.raises(MeasureError, match="not a positive saturation voltage"):
        post.levels(tmp_path)


def test_levels_need_the_hit(tmp_path):
    write_levels(tmp_path, hits="")
    with pytest.raises(MeasureError, match="no records"):
        post.levels(tmp_path)


def test_levels_need_the_operating_point(tmp_path):
    write_levels(tmp_path)
    path = tmp_path / "levels.txt"
    path.write_text(path.read_text().replace("cascode_gain", "cascode_ratio", 1))
    with pytest.raises(MeasureError, match="no vector cascode_gain"):
        post.levels(tmp_path)
