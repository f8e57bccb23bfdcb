import math
import re

import pytest

from opal_strip import kit, points
from opal_strip.kit import KitError
from opal_strip.measure import MeasureError

SHAPER = "".join((kit.ROOT / "cells" / f"{cell}.sp").read_text() for cell in points.SHAPER_CELLS)


def lengths(netlist, cell):
    """Length in um of each rppd in one subcircuit of netlist."""
    body = re.search(rf"^\.subckt {cell}\b.*?^\.ends", netlist, re.M | re.S).group(0)
    found = {}
    for line in body.splitlines():
        fields = line.split()
        if len(fields) > 4 and fields[4] == "rppd":
            found[fields[0]] = float(re.search(r"\bl=([0-9.]+)u", line).group(1))
    return found


# scaling

def test_every_resistor_but_rd_scales_with_its_length():
    doubled = points.scale_shaper(SHAPER, 2.0)
    for cell in points.SHAPER_CELLS:
        before, after = lengths(SHAPER, cell), lengths(doubled, cell)
        assert set(after) == set(before)
        for name in before:
            if (cell, name) != points.DIFFERENTIATOR:
                assert after[name] == pytest.approx(2 * before[name], rel=1e-5)


def test_rd_scales_with_the_preamplifier_resistance_in_series():
    # 2 kohm is 2000 x 0.506 / 260 = 3.892 um of a 0.5 um rppd
    rd = lengths(SHAPER, "lowpass1")["xrd"]
    doubled = lengths(points.scale_shaper(SHAPER, 2.0), "lowpass1")["xrd"]
    assert doubled == pytest.approx(2 * rd + 3.892, abs=0.002)
    shortened = lengths(points.scale_shaper(SHAPER, 0.5), "lowpass1")["xrd"]
    assert shortened == pytest.approx(0.5 * rd - 0.5 * 3.892, abs=0.002)
    plain = lengths(points.scale_shaper(SHAPER, 2.0, preamp_ohm=0), "lowpass1")["xrd"]
    assert plain == pytest.approx(2 * rd, rel=1e-5)


def test_capacitors_and_amplifiers_stay():
    scaled = points.scale_shaper(SHAPER, 1.5)
    kept = [line for line in SHAPER.splitlines() if "rppd" not in line]
    assert [line for line in scaled.splitlines() if "rppd" not in line] == kept
    assert "xc1 out sum cap_cmim w=8.22u l=8.22u" in scaled
    assert "xcl out vss cap_cmim w=11.5u l=11.5u" in scaled


def test_factor_one_changes_nothing():
    assert points.scale_shaper(SHAPER, 1.0) == SHAPER
    assert points.shaper_netlist(1.0) == SHAPER


def test_the_same_name_in_two_cells_scales_in_each():
    scaled = points.scale_shaper(SHAPER, 3.0)
    for cell in points.SHAPER_CELLS:
        assert lengths(scaled, cell)["xrl"] == pytest.approx(3 * lengths(SHAPER, cell)["xrl"])


def drop_line(text, cell, name):
    start = text.index(f".subckt {cell}")
    index = text.index(f"\n{name} ", start)
    return text[:index] + text[text.index("\n", index + 1):]


@pytest.mark.parametrize("cell, name", [("lowpass1", "xrd"), ("lowpass1", "xrl"),
                                        ("lowpass2", "xr3"), ("lowpass2", "xrl")])
def test_missing_resistor_fails(cell, name):
    with pytest.raises(KitError, match=f"{cell}: rppd {name} found 0 times"):
        points.scale_shaper(drop_line(SHAPER, cell, name), 1.0)


def test_repeated_or_unlisted_resistor_fails():
    repeated = SHAPER.replace("xr3 out sum vss rppd w=0.5u l=73.6u",
                              "xr3 out sum vss rppd w=0.5u l=73.6u\nxr3 out sum vss rppd w=0.5u l=1u")
    with pytest.raises(KitError, match="lowpass2: rppd xr3 found 2 times"):
        points.scale_shaper(repeated, 2.0)
    extra = SHAPER.replace("xr3 out sum vss rppd w=0.5u l=73.6u",
                           "xr3 out sum vss rppd w=0.5u l=73.6u\nxr4 out sum vss rppd w=0.5u l=9u")
    with pytest.raises(KitError, match="lowpass2: rppd xr4 has no scaling rule"):
        points.scale_shaper(extra, 2.0)
    odd = SHAPER.replace("xrl sum vss vss rppd w=0.5u l=126u",
                         "xrl sum vss vss rppd w=0.5u l=126u\nXR5 sum vss RPPD l=9u w=0.5u")
    with pytest.raises(KitError, match="lowpass1: rppd xr5 has no scaling rule"):
        points.scale_shaper(odd, 2.0)


def test_missing_or_repeated_cell_fails():
    lowpass2 = (kit.ROOT / "cells" / "lowpass2.sp").read_text()
    with pytest.raises(KitError, match="lowpass1 is defined 0 times"):
        points.scale_shaper(lowpass2, 2.0)
    with pytest.raises(KitError, match="lowpass2 is defined 2 times"):
        points.scale_shaper(SHAPER + lowpass2, 2.0)


@pytest.mark.parametrize("old, new, message", [
    ("l=143.2u", "l=143.2e-6", "is not a length in um"),
    ("l=143.2u", "", "does not give l= exactly once"),
    ("w=0.5u l=7.4u", "w=0.5u l=7.4u l=2u", "does not give l= exactly once"),
    ("w=0.5u l=7.4u", "l=7.4u", "does not give w= exactly once")])
def test_garbled_resistor_fails(old, new, message):
    with pytest.raises(KitError, match=message):
        points.scale_shaper(SHAPER.replace(old, new), 2.0)


@pytest.mark.parametrize("factor", [0, -1.0, math.nan, math.inf, "2"])
def test_bad_factor_fails(factor):
    with pytest.raises(KitError, match="is not a positive number"):
        points.scale_shaper(SHAPER, factor)


def test_rd_that_would_vanish_fails():
    with pytest.raises(KitError, match="xrd would get length"):
        points.scale_shaper(SHAPER, 0.2)


def test_deck_takes_the_scaled_cells_and_the_detector():
    deck = points.point_deck("pulse", "* header\n", "* leaf cells\n", 5e-12, 1.5)
    assert ".include $ROOT/cells/lowpass" not in deck
    assert deck.count(".subckt lowpass1") == 1 and deck.count(".subckt lowpass2") == 1
    assert lengths(deck, "lowpass1")["xr1"] == pytest.approx(1.5 * 143.2)
    assert "xdet in drive detector cdet=5e-12\n" in deck
    assert deck.index("* leaf cells") < deck.index(".subckt lowpass1") < deck.index("xchan vdd")


# supply-induced charge

@pytest.mark.parametrize("shift, gain, charge", [(10.0, 20.0, 0.5), (20.0, 10.0, 2.0),
                                                 (0.0, 20.0, 0.0)])
def test_referred_charge(shift, gain, charge):
    assert points.referred_charge(shift, gain) == pytest.approx(charge)


@pytest.mark.parametrize("shift, gain", [(10.0, 0.0), (10.0, -20.0), (math.nan, 20.0),
                                         (10.0, math.inf), (None, 20.0)])
def test_referred_charge_refuses_bad_input(shift, gain):
    with pytest.raises(MeasureError):
        points.referred_charge(shift, gain)


# the point

FIGURES = {"pulse": [("gain_mv_fc", 20.0), ("peaking_ns", 24.0)],
           "noise": [("enc_e", 600.0), ("input_share_pct", 30.0)],
           "supply": [("shift_mv", 10.0), ("fold_mv", 0.1), ("input_uv", 5.0),
                      ("branch_ua", 0.2), ("sink_ua", 0.1)]}


@pytest.fixture
def fake_kit(monkeypatch):
    """kit.run records its deck and folder; each bench's figures come from benches."""
    runs = []
    benches = dict(FIGURES)
    monkeypatch.setattr(kit, "header", lambda corner: f"* {corner}\n")
    monkeypatch.setattr(kit, "leaf_cells", lambda extracted=False: "* leaf cells\n")

    def run(deck, folder):
        folder.mkdir(parents=True)
        runs.append((folder.name, deck))

    def figures(bench):
        def read(folder):
            if isinstance(benches[bench], Exception):
                raise benches[bench]
            return benches[bench]
        return read

    monkeypatch.setattr(kit, "run", run)
    monkeypatch.setattr(points.post, "BENCHES", {bench: figures(bench) for bench in FIGURES})
    return runs, benches


def test_point_known_answer(fake_kit, tmp_path):
    runs, _ = fake_kit
    (tmp_path / "pulse").mkdir()
    (tmp_path / "pulse" / "tran.txt").write_text("stale\n")
    point = points.transistor_point("ss_hot", 20e-12, 0.7, tmp_path)
    assert point == {"gain_mv_fc": 20.0, "peaking_ns": 24.0, "enc_e": 600.0, "supply_mv": 10.0,
                     "supply_fc": 0.5}
    assert [name for name, _ in runs] == points.BENCHES
    assert not (tmp_path / "pulse" / "tran.txt").exists()
    for name, deck in runs:
        assert deck.startswith(f"{name} bench") and "* ss_hot" in deck
        assert "cdet=2e-11" in deck
        assert lengths(deck, "lowpass2")["xr3"] == pytest.approx(0.7 * 73.6)


@pytest.mark.parametrize("bench, error", [("pulse", MeasureError("tran.txt: no such file")),
                                          ("noise", MeasureError("noise.txt: line 9 is cut")),
                                          ("supply", KitError("ngspice failed"))])
def test_failed_bench_raises_and_returns_nothing(fake_kit, tmp_path, bench, error):
    _, benches = fake_kit
    benches[bench] = error
    with pytest.raises(type(error)):
        points.transistor_point("tt", 10e-12, 1.0, tmp_path)


@pytest.mark.parametrize("bench, figures, message", [
    ("pulse", [("peaking_ns", 24.0)], "printed gain_mv_fc 0 times"),
    ("supply", [("shift_mv", 1.0), ("shift_mv", 2.0)], "printed shift_mv 2 times"),
    ("noise", [("enc_e", math.nan)], "enc_e = nan"),
    ("pulse", [("gain_mv_fc", -20.0), ("peaking_ns", 24.0)], "not positive")])
def test_missing_or_bad_figure_raises(fake_kit, tmp_path, bench, figures, message):
    _, benches = fake_kit
    benches[bench] = figures
    with pytest.raises(MeasureError, match=message):
        points.transistor_point("tt", 10e-12, 1.0, tmp_path)


def test_failing_ngspice_run_raises(tmp_path):
    with pytest.raises(KitError, match="ngspice failed"):
        kit.run("broken deck\nxbad a b nosuchcell\n.end\n", tmp_path)
