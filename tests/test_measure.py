"""Level check tests"""

import pytest

from drat.measure import LOW_SHARE, MeasureError, check_levels
from drat.stimulus import Measure

VDD = 1.8


def readback(expected, name="rb_p0_b0"):
    return Measure(name, "readback", 0, 0, -1, 0.05, 0.01, expected)


def low(name="low_p0_b1_c0"):
    return Measure(name, "low", 0, 1, 0, 0.1, 0.01)


@pytest.mark.parametrize("expected, value", [(1, VDD / 2 + 0.01), (0, VDD / 2 - 0.01), (1, VDD), (0, 0.0)])
def test_readback_matches(expected, value):
    check_levels({"rb_p0_b0": value}, [readback(expected)], VDD)


@pytest.mark.parametrize("expected, value", [(1, VDD / 2 - 0.01), (0, VDD / 2 + 0.01)])
def test_readback_differs(expected, value):
    with pytest.raises(MeasureError, match="read back"):
        check_levels({"rb_p0_b0": value}, [readback(expected)], VDD)


def test_wrong_expected_word_fails():
    stored = [1, 0, 1, 1]
    measures = [readback(1 - bit, f"rb_p0_b{number}") for number, bit in enumerate(stored)]
    values = {f"rb_p0_b{number}": bit * VDD for number, bit in enumerate(stored)}
    with pytest.raises(MeasureError, match=r"dout0\[0\] read back"):
        check_levels(values, measures, VDD)


def test_low_just_past_limit():
    with pytest.raises(MeasureError, match="must read 0"):
        check_levels({"low_p0_b1_c0": LOW_SHARE * VDD + 0.001}, [low()], VDD)
    check_levels({"low_p0_b1_c0": LOW_SHARE * VDD - 0.001}, [low()], VDD)


def test_missing_sample_fails():
    with pytest.raises(MeasureError, match="no sample"):
        check_levels({}, [readback(1)], VDD)


def test_arc_measures_are_not_levels():
    check_levels({}, [Measure("acc_p0_b0_c0", "access", 0, 0, 0, 0.1, 0.01)], VDD)
