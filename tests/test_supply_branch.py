import numpy as np
import pytest

from opal_strip import post
from opal_strip.measure import MeasureError

LEVEL = 2.5e-3
FIRST = 5e-6
SECOND = 8e-6


def response(time, edge):
    """A fast kick and a slow rise of the branch current after an edge, zero before it."""
    delay = np.clip(time - edge, 0, None)
    shape = 5e-6 * np.exp(-delay / 50e-9) + 2e-6 * (1 - np.exp(-delay / 100e-9))
    return np.where(time >= edge, shape, 0.0)


# the same response 20 ns and 400 ns after an edge, in A
AT_20NS = 5e-6 * np.exp(-0.4) + 2e-6 * (1 - np.exp(-0.2))
AT_400NS = 5e-6 * np.exp(-8) + 2e-6 * (1 - np.exp(-4))


def supply_edges(time, rising_first=True):
    high = (time >= FIRST) & (time < SECOND)
    return 1.2 + (0.02 if rising_first else -0.02) * high


def lagging(time, supply=None, share=0.05):
    """A source node that follows the supply with a share of each step missing."""
    level = supply(time) if supply else supply_edges(time)
    return 0.98 + (1 - share) * (level - 1.2)


def write_run(folder, branch, supply=None, stop=11e-6, hits=(FIRST, SECOND), drop=None,
              source=lagging):
    time = np.linspace(0, stop, int(round(stop / 1e-9)) + 1)
    flat = np.full_like(time, 0.45)
    columns = {"shaper": flat, "fold": flat, "source": source(time, supply), "input": flat,
               "branch": branch(time),
               "sink": np.full_like(time, 0.5e-3),
               "supply": supply(time) if supply else supply_edges(time),
               "st_pre": np.zeros_like(time)}
    columns.pop(drop, None)
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + list(columns.values()))
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / "tran.txt").write_text("\n".join(lines) + "\n")
    (folder / "hits.txt").write_text("".join(f"hit {hit} 0\n" for hit in hits))


def branch_of(first_gain, second_gain, sign=1.0):
    # the branch follows a rising first edge and the opposite for the falling second one
    def branch(time):
        return sign * (LEVEL + first_gain * response(time, FIRST)
                       - second_gain * response(time, SECOND))
    return branch


@pytest.mark.parametrize("first_gain, second_gain", [(1.0, 1.5), (1.5, 1.0)])
def test_branch_change_takes_the_larger_edge(tmp_path, first_gain, second_gain):
    write_run(tmp_path, branch_of(first_gain, second_gain))
    figures = dict(post.supply(tmp_path))
    assert figures["branch_20ns_ua"] == pytest.approx(1.5 * AT_20NS * 1e6, rel=1e-3)
    assert figures["branch_400ns_ua"] == pytest.approx(1.5 * AT_400NS * 1e6, rel=1e-3)


def test_branch_change_follows_the_edge_direction(tmp_path):
    # the same branch under a supply that falls first means the current drops on a rising edge
    write_run(tmp_path, branch_of(1.0, 1.5), supply=lambda time: supply_edges(time, False))
    figures = dict(post.supply(tmp_path))
    assert figures["branch_20ns_ua"] == pytest.approx(-1.5 * AT_20NS * 1e6, rel=1e-3)
    assert figures["branch_400ns_ua"] == pytest.approx(-1.5 * AT_400NS * 1e6, rel=1e-3)


def test_branch_change_is_referred_to_the_flow(tmp_path):
    write_run(tmp_path, branch_of(1.0, 1.5, sign=-1.0))
    figures = dict(post.supply(tmp_path))
    assert figures["branch_20ns_ua"] == pytest.approx(1.5 * AT_20NS * 1e6, rel=1e-3)


def test_branch_change_needs_the_supply(tmp_path):
    write_run(tmp_path, branch_of(1.0, 1.0), drop="supply")
    with pytest.raises(MeasureError, match="no vector supply"):
        post.supply(tmp_path)


def test_branch_change_needs_an_edge_at_each_hit(tmp_path):
    write_run(tmp_path, branch_of(1.0, 1.0), hits=(FIRST, 6e-6))
    with pytest.raises(MeasureError, match="no edge"):
        post.supply(tmp_path)


def test_branch_change_needs_the_run_past_the_last_reading(tmp_path):
    write_run(tmp_path, branch_of(1.0, 1.0), stop=8.2e-6)
    with pytest.raises(MeasureError, match="before"):
        post.supply(tmp_path)


def test_branch_change_refuses_a_garbled_run(tmp_path):
    write_run(tmp_path, branch_of(1.0, 1.0))
    path = tmp_path / "tran.txt"
    lines = path.read_text().splitlines()
    lines[5003] = lines[5003].replace("e-03", "e-O3", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        post.supply(tmp_path)


@pytest.mark.parametrize("rising_first", [True, False])
def test_source_lag_as_a_share_of_the_step(tmp_path, rising_first):
    def supply(time):
        return supply_edges(time, rising_first)
    write_run(tmp_path, branch_of(1.0, 1.0), supply=supply,
              source=lambda time, _: lagging(time, supply, 0.025))
    assert dict(post.supply(tmp_path))["src_lag_pct"] == pytest.approx(2.5, rel=1e-6)


def test_source_lag_takes_the_larger_edge():
    time = np.linspace(4e-6, 11e-6, 7001)
    supply = supply_edges(time)
    # 20 ns after the falling edge the node has come down by 17 of the 20 mV
    source = 0.98 + 0.019 * ((time >= FIRST) & (time < SECOND)) + 0.002 * (time >= SECOND)
    lag = post.source_lag(time, source, supply, [FIRST, SECOND])
    assert lag == pytest.approx(0.15, rel=1e-6)


def test_source_lag_needs_the_source_node(tmp_path):
    write_run(tmp_path, branch_of(1.0, 1.0), drop="source")
    with pytest.raises(MeasureError, match="no vector source"):
        post.supply(tmp_path)
