import pytest

from opal_strip import currents
from opal_strip.measure import MeasureError


def write_state(folder, st_pre=0.0, drop=None, supply=-3.2e-3):
    lines = [f"supply {supply}", f"st_pre {st_pre}"]
    lines += [f"{path} {1e-6 * (index + 1)}" for index, (_, _, path, _) in enumerate(currents.BRANCHES)
              if path != drop]
    (folder / "state.txt").write_text("\n".join(lines) + "\n")


def test_currents_known_values_and_signs(tmp_path):
    write_state(tmp_path)
    values = currents.read(tmp_path)
    assert values["supply"] == pytest.approx(3.2e-3)
    assert values["xchan.xpre.xcore.xm1"] == pytest.approx(1e-6)
    assert values["xchan.xfol.xmf"] == pytest.approx(1e-6 * len(currents.BRANCHES))


def test_currents_refuse_a_missing_branch_or_state(tmp_path):
    write_state(tmp_path, drop="xchan.xpre.xcore.xm3")
    with pytest.raises(MeasureError, match="xm3"):
        currents.read(tmp_path)
    (tmp_path / "state.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        currents.read(tmp_path)


def test_currents_refuse_a_channel_left_in_start_up(tmp_path):
    write_state(tmp_path, st_pre=0.6)
    with pytest.raises(MeasureError, match="not off"):
        currents.read(tmp_path)


def test_currents_refuse_a_garbled_line(tmp_path):
    write_state(tmp_path)
    path = tmp_path / "state.txt"
    path.write_text(path.read_text().replace("supply -0.0032", "supply -0.OO32"))
    with pytest.raises(MeasureError, match="non-number"):
        currents.read(tmp_path)
