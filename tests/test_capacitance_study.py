"""Step study of the capacitance deck"""

import math

import pytest

from drat.capacitance_study import CapacitanceStudyError, choose, compare, render, worst


def pins(addr_rise, addr_fall=0.004, din=0.003):
    return {"addr0[0]": {"rise": addr_rise, "fall": addr_fall}, "din0[0]": {"rise": din, "fall": din}}


def test_one_percent_just_inside_and_just_past():
    inside = compare(pins(0.005), pins(0.005 * 1.0099))
    past = compare(pins(0.005), pins(0.005 * 1.0101))
    print(worst(inside), worst(past))
    assert len(inside) == 4 and all(row["passed"] for row in inside)
    assert [row["key"] for row in past if not row["passed"]] == ["addr0[0]/rise"]


def test_worst_in_both_orders():
    for first, second in ((1.005, 0.98), (0.98, 1.005)):
        rows = compare(pins(0.005), pins(0.005 * first, 0.004 * second))
        assert worst(rows)["error"] == pytest.approx(-0.02)


def test_missing_pin_or_edge_fails():
    with pytest.raises(CapacitanceStudyError, match="different pins"):
        compare(pins(0.005), {"addr0[0]": {"rise": 0.005, "fall": 0.004}})
    with pytest.raises(CapacitanceStudyError, match="positive numbers"):
        compare(pins(0.005), {"addr0[0]": {"rise": 0.005}, "din0[0]": {"rise": 0.003, "fall": 0.003}})
    with pytest.raises(CapacitanceStudyError, match="no capacitance"):
        compare({}, {})


@pytest.mark.parametrize("garbled", [None, "0.005", math.nan, -0.005, 0.0])
def test_garbled_value_fails(garbled):
    with pytest.raises(CapacitanceStudyError, match="positive numbers"):
        compare(pins(0.005), pins(garbled))


def test_cheapest_agreeing_step_in_both_orders():
    entries = [{"step_ns": 0.02, "cpu_s": 50, "passed": True}, {"step_ns": 0.04, "cpu_s": 30, "passed": False},
               {"step_ns": 0.01, "cpu_s": 90, "passed": True}]
    assert choose(entries)["step_ns"] == 0.02 and choose(entries[::-1])["step_ns"] == 0.02
    assert choose([{"step_ns": 0.04, "cpu_s": 30, "passed": False}]) is None
    with pytest.raises(CapacitanceStudyError, match="no processor time"):
        choose([{"step_ns": 0.04, "cpu_s": None, "passed": True}])


def test_capacitance_section_names_its_run_worst_value_and_choice():
    row = {"key": "csb0/rise", "reference_pf": 0.0048, "value_pf": 0.00485, "error": 0.0104, "passed": False}
    entry = lambda step, cpu, over, ratio: {"step_ns": step, "cpu_s": cpu, "points": 114, "over": over,
                                            "worst": row, "second_method": {"ratio": ratio}}
    report = {"corner": "ff_n40C_1v95", "small_signal_pf": {"low": 0.00412, "high": 0.00433},
              "finest": entry(0.0025, 700, 0, 1.101), "settings": [entry(0.04, 60, 3, 1.2), entry(0.01, 190, 0, 1.1)],
              "chosen_ns": 0.01, "in_use_ns": 0.01}
    text = render([report], ["build/ff_n40C_1v95/capacitance_study/study.json"])
    print(text)
    assert "``drat capacitance-study --corner ff_n40C_1v95`` (build/ff_n40C_1v95/capacitance_study/study.json)" in text
    assert "+1.04% on 0.00480 pF (``csb0/rise``)" in text and "     - 3 of 114" in text
    assert "Chosen: 0.01 ns. In use when the study ran: 0.01 ns." in text
