import math

import numpy as np
import pytest

from opal_strip import model_record
from opal_strip.measure import MeasureError


def test_response_without_rise_is_the_cr_rc2_step_response():
    tau, height = model_record.peak(8e-9, 1e-15)
    assert tau == pytest.approx(16e-9, abs=0.1e-9)
    assert height == pytest.approx(2 / math.e ** 2, rel=1e-4)


def test_rise_delays_and_lowers_the_peak():
    tau, height = model_record.peak(8e-9, 4e-9)
    assert tau > 17e-9
    assert height < 0.98 * 2 / math.e ** 2


def test_peak_at_the_end_of_the_grid_fails():
    with pytest.raises(MeasureError, match="end of its grid"):
        model_record.peak(400e-9, 1e-9)


def test_charge_gain_known_answers():
    assert model_record.charge_gain(10e-12, 10e-12, 1e-9) == 1.0
    # a loop of A0 Cf = 100 pF: 1.1 / 1.2
    assert model_record.charge_gain(20e-12, 10e-12, 100e-12) == pytest.approx(1.1 / 1.2)
    assert model_record.charge_gain(10e-12, 20e-12, 100e-12) == pytest.approx(1.2 / 1.1)


def test_compare_marks_misses_in_both_directions():
    simulated = {"gain_mv_fc": 20.0, "peaking_ns": 25.0, "enc_e": 600.0, "supply_fc": 1.0}
    predicted = {"gain_mv_fc": 21.5, "peaking_ns": 25.0, "enc_e": 540.0, "supply_fc": 1.3}
    cells, failures = model_record.compare("tt", predicted, simulated)
    assert cells[2] == "+7.5 missed"
    assert cells[5] == "+0.0"
    assert cells[8] == "-10.0"
    assert cells[11] == "+30.0 missed"
    assert [failure[1] for failure in failures] == ["gain_mv_fc", "supply_fc"]
    cells, failures = model_record.compare("tt", simulated, predicted)
    assert cells[2] == "-7.0 missed"
    assert cells[8] == "+11.1 missed"
    assert [failure[1] for failure in failures] == ["gain_mv_fc", "enc_e"]


@pytest.mark.parametrize("sweep, expected", [
    ([(0.5, 700.0, 640.0), (1.0, 1400.0, 612.0), (2.0, 2800.0, 630.0)], 1.0),
    ([(2.0, 2800.0, 630.0), (1.0, 1400.0, 612.0), (0.5, 700.0, 640.0)], 1.0),
    ([(0.5, 700.0, 600.0), (1.0, 1400.0, 612.0)], 0.5),
    ([(1.0, 1400.0, 612.0), (0.5, 700.0, 600.0)], 0.5),
    ([(2.0, 2800.0, 612.0), (1.0, 1400.0, 612.0)], 1.0),
])
def test_least_enc_whatever_the_order(sweep, expected):
    assert model_record.least_enc(sweep)[0] == expected


def test_least_enc_of_nothing_fails():
    with pytest.raises(MeasureError):
        model_record.least_enc([])
