import math

import numpy as np
import pytest

from opal_strip import crossings, kit, mismatch
from opal_strip.measure import MeasureError

# crossings

LIMITS = [("stability", "stability.phase_margin_deg", 45, None, False),
          ("preamp_loop_gain", "stability.loop_gain_midband", 50, None, True),
          ("supply_step", "supply.shift_mv", None, 5, False),
          ("peaking", "pulse.peaking_ns", 18.75, 31.25, False)]


def crossing_results(override=None):
    results = {}
    for crossing in kit.CROSSINGS:
        for bench in crossings.BENCHES:
            results[(bench, crossing)] = ([], None)
        results[("stability", crossing)] = ([("phase_margin_deg", "pre_10p", 60.0),
                                             ("phase_margin_deg", "pre_1p", 50.0),
                                             ("loop_gain_midband", "", 60.0)], None)
        results[("supply", crossing)] = ([("shift_mv", "", 3.0), ("fold_mv", "", 1.0)], None)
        results[("pulse", crossing)] = ([("peaking_ns", "", 25.0)], None)
    results.update(override or {})
    return results


def test_crossings_table_marks_every_miss_in_both_directions():
    first, second = list(kit.CROSSINGS)[:2]
    results = crossing_results({
        ("stability", first): ([("phase_margin_deg", "pre_10p", 44.0),
                                ("phase_margin_deg", "pre_1p", 46.0),
                                ("loop_gain_midband", "", 8.0)], None),
        ("pulse", second): ([("peaking_ns", "", 31.5)], None),
        ("pulse", first): ([("peaking_ns", "", 18.5)], None),
    })
    lines, failures = crossings.table(results, LIMITS)
    text = "\n".join(lines)
    assert "| stability | phase_margin_deg (pre_10p) | at least 45 | 44 missed | 60 |" in text
    assert "| stability | loop_gain_midband | at least 50 (own) | 8 missed | 60 |" in text
    assert "| supply | fold_mv | none | 1 |" in text
    assert "| pulse | peaking_ns | 18.75 to 31.25 | 18.5 missed | 31.5 missed | 25 |" in text
    assert any(f"{first}, stability bench: phase_margin_deg (pre_10p) = 44" in f for f in failures)
    assert not any("pre_1p" in failure for failure in failures)
    assert sum("loop_gain_midband" in failure for failure in failures) == 1
    assert any(f"{first}, pulse bench: peaking_ns = 18.5" in f for f in failures)
    assert any(f"{second}, pulse bench: peaking_ns = 31.5" in f for f in failures)


def test_crossings_table_keeps_crashes_and_missing_figures():
    first, second = list(kit.CROSSINGS)[:2]
    results = crossing_results({
        ("supply", first): (None, "crashed: ngspice failed in build/crossings"),
        ("supply", second): ([("shift_mv", "", 3.0)], None),
        ("startup", first): (None, "no figure: idle.txt: no such file"),
    })
    lines, failures = crossings.table(results, LIMITS)
    text = "\n".join(lines)
    assert "| supply | shift_mv | at most 5 | crashed | 3 |" in text
    assert "| supply | fold_mv | none | crashed | not printed |" in text
    assert "| startup | none | | no figure | not printed |" in text
    assert f"{first}, supply bench: crashed: ngspice failed in build/crossings" in failures
    assert f"{second}, supply bench: fold_mv not printed" in failures
    assert f"{first}, startup bench: no figure: idle.txt: no such file" in failures
    assert f"{second}, startup bench: no figure printed" in failures


def test_crossings_rows_come_from_both_files():
    found = {row[0]: row for row in crossings.rows()}
    assert found["stability"][1:] == ("stability.phase_margin_deg", 45, None, False)
    assert found["supply_step"][1:] == ("supply.shift_mv", None, 5, False)
    assert found["levels"][4] and found["preamp_loop_gain"][4]
    assert "enc_stretch" not in found and "power" not in found


@pytest.mark.parametrize("value, low, high, known", [
    (5.0, None, 5.0, True), (5.01, None, 5.0, False), (45.0, 45.0, None, True),
    (44.9, 45.0, None, False), (25.0, 18.75, 31.25, True), (31.3, 18.75, 31.25, False),
    (18.7, 18.75, 31.25, False)])
def test_judge(value, low, high, known):
    assert crossings.judge(value, low, high) is known


# mismatch

def test_mismatch_header_loads_mismatch_sections_and_the_seed():
    header = mismatch.mismatch_header("ss_hot", 7).splitlines()
    libraries = [line.split()[-1] for line in header if line.startswith(".lib")]
    assert libraries == ["mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch"]
    assert ".option seed=7" in header and ".temp 85" in header and ".param vdd=1.08" in header


def test_spread_known_answer():
    stats = mismatch.spread([240.0, 242.0, 244.0, 246.0])
    assert stats["mean"] == pytest.approx(243.0)
    assert stats["sigma"] == pytest.approx(math.sqrt(20 / 3))
    assert (stats["min"], stats["max"]) == (240.0, 246.0)
    assert mismatch.spread([246.0, 244.0, 242.0, 240.0]) == stats


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan], ["a", 1.0]])
def test_spread_refuses_bad_samples(values):
    with pytest.raises(MeasureError):
        mismatch.spread(values)


def test_worst_sample_ignores_order():
    samples = {1: 0.8, 2: 1.9, 3: 0.2}
    assert mismatch.worst_sample(samples) == (2, 1.9)
    assert mismatch.worst_sample(dict(reversed(list(samples.items())))) == (2, 1.9)
    assert mismatch.worst_sample({4: 1.0, 3: 1.0}) == (3, 1.0)
    with pytest.raises(MeasureError):
        mismatch.worst_sample({})
    with pytest.raises(MeasureError):
        mismatch.worst_sample({1: math.nan})


def mismatch_results(baseline, residual):
    results = {}
    for seed in mismatch.SEEDS:
        results[("channel", "tt", seed)] = ({"baseline_mv": baseline(seed)}, None)
        results[("settling", "tt", seed)] = ({"residual_pct": residual(seed)}, None)
    return results


def test_mismatch_corner_statistics_and_misses():
    results = mismatch_results(lambda seed: 240.0 + seed, lambda seed: 0.1 * seed)
    cells, failures = mismatch.corner_rows("tt", results, 1.5)
    seeds = np.array(mismatch.SEEDS, dtype=float)
    assert float(cells["mean"]) == pytest.approx(240 + seeds.mean(), abs=0.005)
    assert float(cells["sigma"]) == pytest.approx(seeds.std(ddof=1), abs=0.005)
    assert cells["worst"] == "1.600 (seed 16)"
    assert cells["over"] == "1"
    assert failures == ["tt seed 16: residual 1.600 % against at most 1.5 %"]


def test_mismatch_without_spread_or_with_crashes_fails():
    results = mismatch_results(lambda seed: 243.0, lambda seed: 0.5)
    results[("settling", "tt", 3)] = (None, "ngspice failed")
    cells, failures = mismatch.corner_rows("tt", results, 2)
    assert cells["samples"] == "16 and 15 of 16"
    assert "tt seed 3, settling bench: crashed or gave no figure (ngspice failed)" in failures
    assert any("no mismatch was applied" in failure for failure in failures)
