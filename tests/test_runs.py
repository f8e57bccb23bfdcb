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


def test_extremes_ignore_order():
    samples = {1: 0.8, 2: 1.9, 3: 0.2}
    assert mismatch.extremes(samples) == ((3, 0.2), (2, 1.9))
    assert mismatch.extremes(dict(reversed(list(samples.items())))) == ((3, 0.2), (2, 1.9))
    assert mismatch.extremes({4: 1.0, 3: 1.0}) == ((3, 1.0), (3, 1.0))
    with pytest.raises(MeasureError):
        mismatch.extremes({})
    with pytest.raises(MeasureError):
        mismatch.extremes({1: math.nan})


BOUNDS = {"settling_mismatch": (None, 1.5), "function": (16, 24), "gain": (16, 24),
          "peaking": (18.75, 31.25)}


def mismatch_results(baseline, residual, gain=lambda seed: 20.0, corner="tt"):
    results = {}
    for seed in [None] + mismatch.SEEDS:
        results[("channel", corner, seed)] = ([("out_gain_mv_fc", gain(seed) - 0.1),
                                               ("out_gain_mv_fc", gain(seed)),
                                               ("out_gain_mv_fc", gain(seed) + 0.1),
                                               ("baseline_mv", baseline(seed))], None)
        results[("settling", corner, seed)] = ([("residual_pct", residual(seed))], None)
        results[("pulse", corner, seed)] = ([("gain_mv_fc", gain(seed) + 1),
                                             ("peaking_ns", 24.0)], None)
    return results


def row(lines, figure):
    found, = [line for line in lines if f"| {figure} (" in line]
    return [cell.strip() for cell in found.strip("|").split("|")]


def test_mismatch_corner_statistics_and_misses():
    results = mismatch_results(lambda seed: 240.0 + (seed or 0), lambda seed: 0.1 * (seed or 0))
    lines, failures = mismatch.corner_rows("tt", results, BOUNDS)
    seeds = np.array(mismatch.SEEDS, dtype=float)
    baseline = row(lines, "Baseline at the comparator input")
    assert baseline[2] == "16 of 16"
    assert float(baseline[3]) == pytest.approx(240 + seeds.mean(), abs=0.005)
    assert float(baseline[4]) == pytest.approx(seeds.std(ddof=1), abs=0.005)
    assert baseline[5:9] == ["241.00 (seed 1)", "256.00 (seed 16)", "none", ""]
    residual = row(lines, "Residual 175 ns after 16 fC")
    assert residual[5:9] == ["0.100 (seed 1)", "1.600 (seed 16)", "at most 1.5 (settling_mismatch)", "1"]
    assert failures == ["tt seed 16: residual 175 ns after 16 fC 1.600 % against at most 1.5"
                        " (row settling_mismatch)"]


def test_mismatch_gains_are_picked_by_hit_and_judged_both_ways():
    gains = {3: 15.95, 9: 24.2}
    results = mismatch_results(lambda seed: 240.0 + (seed or 0), lambda seed: 0.5,
                               lambda seed: gains.get(seed, 20.0))
    lines, failures = mismatch.corner_rows("tt", results, BOUNDS)
    assert row(lines, "Gain at the comparator input, 1 fC")[5:9] == [
        "15.850 (seed 3)", "24.100 (seed 9)", "16 to 24 (function)", "2"]
    assert row(lines, "Gain at the comparator input, 4 fC")[5:7] == ["15.950 (seed 3)",
                                                                     "24.200 (seed 9)"]
    assert row(lines, "Gain at the comparator input, 16 fC")[5:9] == [
        "16.050 (seed 3)", "24.300 (seed 9)", "16 to 24 (function)", "1"]
    assert row(lines, "Gain at the shaper output, 4 fC")[5:9] == [
        "16.950 (seed 3)", "25.200 (seed 9)", "16 to 24 (gain)", "1"]
    assert "tt seed 3: gain at the comparator input, 4 fC 15.950 mV/fC against 16 to 24" \
           " (row function)" in failures
    assert "tt seed 9: gain at the shaper output, 4 fC 25.200 mV/fC against 16 to 24 (row gain)" \
           in failures
    assert len(failures) == 6


def test_mismatch_without_spread_or_with_crashes_fails():
    results = mismatch_results(lambda seed: 243.0, lambda seed: 0.5)
    results[("settling", "tt", 3)] = (None, "crashed: ngspice failed in build/mismatch")
    results[("channel", "tt", 5)] = ([("out_gain_mv_fc", 20.0), ("baseline_mv", 243.0)], None)
    lines, failures = mismatch.corner_rows("tt", results, BOUNDS)
    assert row(lines, "Residual 175 ns after 16 fC")[2] == "15 of 16"
    assert row(lines, "Gain at the comparator input, 16 fC")[2] == "15 of 16"
    assert "tt seed 3, settling bench: crashed: ngspice failed in build/mismatch" in failures
    assert "tt seed 5, channel bench: out_gain_mv_fc number 3 not printed" in failures
    assert any("no mismatch was applied" in failure for failure in failures)


def test_mismatch_sample_table_names_each_fault():
    results = mismatch_results(lambda seed: 240.0, lambda seed: 0.5)
    results[("pulse", "tt", 2)] = (None, "no figure: tran.txt: no such file")
    results[("settling", "tt", 4)] = (None, "crashed: ngspice failed")
    lines = mismatch.sample_table(results, [(seed, "tt", seed) for seed in [2, 4]], "Seed")
    assert lines[0].startswith("| Seed | Baseline at the comparator input (mV) |")
    assert lines[2] == "| 2 | 240.00 | 0.500 | 19.900 | 20.000 | 20.100 | no figure | no figure |"
    assert lines[3] == "| 4 | 240.00 | crashed | 19.900 | 20.000 | 20.100 | 21.000 | 24.00 |"


def test_mismatch_limits_come_from_the_locked_rows():
    bounds = mismatch.limits()
    assert bounds["settling_mismatch"] == (None, 2)
    assert bounds["function"] == (16, 24) and bounds["gain"] == (16, 24)


def test_channel_bench_hits_are_in_the_order_the_headings_name():
    text = (kit.ROOT / "benches" / "channel.sp").read_text()
    charges = [float(line.replace('"', " ").split()[3]) for line in text.splitlines()
               if line.startswith('echo "hit')]
    assert charges == pytest.approx([1e-15, 4e-15, 16e-15])
    headings = [figure[4] for figure in mismatch.FIGURES if figure[2] == "out_gain_mv_fc"]
    assert [heading.rsplit(" ", 2)[-2] for heading in headings] == ["1", "4", "16"]
    pulse = (kit.ROOT / "benches" / "pulse.sp").read_text()
    assert 'echo "hit 5.0005e-6 4e-15" > hits.txt' in pulse.splitlines()
    assert [figure[4] for figure in mismatch.FIGURES if figure[1] == "pulse"][0].endswith("4 fC")


def test_failure_reason_takes_ngspice_error_and_a_relative_folder(tmp_path):
    folder = kit.ROOT / "build" / "linearity_long" / "tt"
    error = kit.KitError(f"ngspice failed in {folder}:\nNote: Transient op started\n")
    assert crossings.failure_reason(error, folder) == f"ngspice failed in {folder.relative_to(kit.ROOT)}:"
    (tmp_path / "run.log").write_text("Note: Transient op started\n"
                                      "Error: Transient op failed, timestep too small\n"
                                      "Error: no such vector out\n")
    error = kit.KitError(f"ngspice failed in {tmp_path}:\nNote: Transient op started\n")
    assert crossings.failure_reason(error, tmp_path) == (
        f"ngspice failed in {tmp_path}: Error: Transient op failed, timestep too small")
