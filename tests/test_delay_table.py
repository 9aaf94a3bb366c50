"""Tests of the delay-table script's measurement and extraction functions."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "sizing"))
import delay_table as dt  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_parse_known_log():
    got = dt.parse_measures(read("delay_ngspice_ok.log"), ["stage_s", "fo4_s"])
    assert got["stage_s"] == pytest.approx(6.25e-11)
    assert got["fo4_s"] == pytest.approx(2.1e-11)


def test_parse_missing_measure_fails():
    with pytest.raises(ValueError):
        dt.parse_measures(read("delay_ngspice_failed.log"), ["stage_s"])


def test_parse_garbled_number_fails():
    with pytest.raises(ValueError):
        dt.parse_measures("stage_s = 6.2x5e-11\n", ["stage_s"])


def test_parse_empty_fails():
    with pytest.raises(ValueError):
        dt.parse_measures("", ["stage_s"])


def test_slope_known_answer():
    # 100 ps at 4 fF, 140 ps at 8 fF: 10 ps/fF (a factor of 1e3 or 2 off fails)
    assert dt.slope_ps_per_ff(100e-12, 140e-12, 4e-15, 8e-15) == pytest.approx(10.0)


def test_slope_swapped_order_same_answer():
    assert dt.slope_ps_per_ff(140e-12, 100e-12, 8e-15, 4e-15) == pytest.approx(10.0)


def test_slope_wrong_sign_fails():
    with pytest.raises(ValueError):
        dt.slope_ps_per_ff(140e-12, 100e-12, 4e-15, 8e-15)


def test_slope_equal_loads_fails():
    with pytest.raises(ValueError):
        dt.slope_ps_per_ff(100e-12, 140e-12, 4e-15, 4e-15)


def test_spread_both_orders():
    assert dt.spread([55.0, 70.0]) == (55.0, 70.0, pytest.approx(70 / 55))
    assert dt.spread([70.0, 55.0]) == (55.0, 70.0, pytest.approx(70 / 55))


def test_spread_empty_or_negative_fails():
    with pytest.raises(ValueError):
        dt.spread([])
    with pytest.raises(ValueError):
        dt.spread([55.0, -1.0])
