"""Step study of the capture decks"""

import json
import math

import pytest

from drat.capture_study import (CaptureStudyError, bracket_summary, choose, compare_at_finest, compare_settled, main,
                                order_for_search, render, settled_bound)


def entry(name, settled_cpu, settled_passed, search_cpu=None, search_passed=None):
    found = {"name": name, "settled": {"cpu_s": settled_cpu, "passed": settled_passed, "points": 6}}
    if search_cpu is not None:
        found["search"] = {"cpu_s": search_cpu, "passed": search_passed, "points": 9}
    return found


CHECK = {"settled": {"points": 6, "passed": True}}


# Settled clock-to-Q: 1 % or 2 ps, the larger

def test_settled_one_percent_just_inside_and_just_past():
    reference = {"din0[0]/0.04/rise": 0.5}
    inside = compare_settled(reference, {"din0[0]/0.04/rise": 0.5 + 0.00499})
    past = compare_settled(reference, {"din0[0]/0.04/rise": 0.5 + 0.00501})
    print(inside, past)
    assert settled_bound(0.5) == pytest.approx(0.005)
    assert inside[0]["passed"] and not past[0]["passed"]


def test_settled_floor_just_inside_and_just_past():
    reference = {"csb0/0.00125/fall": 0.1}
    assert compare_settled(reference, {"csb0/0.00125/fall": 0.1 - 0.00199})[0]["passed"]
    assert not compare_settled(reference, {"csb0/0.00125/fall": 0.1 - 0.00201})[0]["passed"]


def test_settled_missing_value_fails():
    with pytest.raises(CaptureStudyError, match="different values"):
        compare_settled({"a/0.04/rise": 0.3, "b/0.04/rise": 0.3}, {"a/0.04/rise": 0.3})
    with pytest.raises(CaptureStudyError, match="no value"):
        compare_settled({}, {})


@pytest.mark.parametrize("garbled", [None, "0.3", math.nan, math.inf, True])
def test_settled_garbled_value_fails(garbled):
    with pytest.raises(CaptureStudyError, match="not a pair of numbers"):
        compare_settled({"a/0.04/rise": 0.3}, {"a/0.04/rise": garbled})


# Searched values against one round at the finest setting

def test_finest_round_passes_only_where_plus_passes_and_minus_fails():
    values = {("setup_rise", 0.04, 0.04, 0): 0.1, ("hold_fall", 0.04, 0.04, 1): -0.05}
    keys = sorted(values)
    for plus, minus, agrees in ((True, False, True), (False, False, False), (True, True, False), (False, True, False)):
        rows = compare_at_finest(values, {keys[0]: True, keys[1]: plus}, {keys[0]: False, keys[1]: minus})
        found = bracket_summary(rows)
        print(plus, minus, found)
        assert found["passed"] is agrees and found["over"] == (0 if agrees else 1)
        assert agrees or found["first_miss"]["key"] == keys[1]


def test_finest_round_without_an_outcome_or_with_a_garbled_one_fails():
    values = {("setup_rise", 0.04, 0.04, 0): 0.1}
    key = next(iter(values))
    with pytest.raises(CaptureStudyError, match="no minus outcome"):
        compare_at_finest(values, {key: True}, {})
    with pytest.raises(CaptureStudyError, match="not a pass or a fail"):
        compare_at_finest(values, {key: "yes"}, {key: False})
    with pytest.raises(CaptureStudyError, match="not a number"):
        compare_at_finest({key: None}, {key: True}, {key: False})
    with pytest.raises(CaptureStudyError, match="holds no value"):
        compare_at_finest({}, {}, {})


# Order of the searches and the choice

def test_searches_follow_the_settled_cost_in_both_orders():
    for cheap, dear in ((entry("a", 40, True), entry("b", 80, True)), (entry("b", 80, True), entry("a", 40, True))):
        order = order_for_search([dear, entry("c", 10, False), cheap])
        assert [item["name"] for item in order] == ["a", "b"]


def test_cheapest_agreeing_search_in_both_orders():
    for pair in ((entry("a", 40, True, 900, True), entry("b", 80, True, 700, True)),
                 (entry("b", 80, True, 700, True), entry("a", 40, True, 900, True))):
        assert choose(list(pair), CHECK)["name"] == "b"


def test_settled_miss_or_search_miss_or_no_search_is_no_choice():
    assert choose([entry("a", 40, False, 100, True), entry("b", 50, True, 100, False), entry("c", 60, True)],
                  CHECK) is None


def test_finest_that_misses_its_check_leaves_nothing():
    assert choose([entry("a", 40, True, 100, True)], {"settled": {"points": 6, "passed": False}}) is None
    with pytest.raises(CaptureStudyError, match="compared nothing"):
        choose([entry("a", 40, True, 100, True)], {"settled": {"points": 0, "passed": True}})


def test_missing_processor_time_fails():
    with pytest.raises(CaptureStudyError, match="no processor time"):
        choose([entry("a", 40, True, 0, True)], CHECK)
    with pytest.raises(CaptureStudyError, match="no processor time"):
        order_for_search([entry("a", None, True)])


# The study document

def capture_report():
    row = {"key": "din0[3]/0.04/rise", "reference_ns": 0.4123, "value_ns": 0.4212, "error_ns": 0.0089,
           "passed": False}
    settled = {"cpu_s": 40.0, "points": 330, "over": 12, "worst": row, "passed": False}
    agreeing = {"cpu_s": 120.0, "points": 330, "over": 0, "worst": dict(row, error_ns=0.0007), "passed": True}
    return {"study": "capture", "corner": "tt_025C_1v80",
            "finest": {"name": "gear 0.0025 ns", "settled": {"cpu_s": 239.0}},
            "finest_check": {"name": "gear 0.0025 ns reltol 0.0001", "settled": agreeing},
            "settings": [{"name": "gear 0.5 ns points 0.05 ns", "settled": settled},
                         {"name": "gear 0.005 ns", "settled": agreeing,
                          "search": {"cpu_s": 9000.0, "finest_cpu_s": 6500.0, "points": 1980, "over": 0,
                                     "first_miss": None, "passed": True}}],
            "chosen": "gear 0.005 ns", "in_use": "gear 0.5 ns points 0.05 ns"}


def test_capture_section_names_its_run_worst_value_and_choice():
    text = render([capture_report()], ["build/tt_025C_1v80/capture_study/study.json"])
    print(text)
    assert "``drat capture-study --corner tt_025C_1v80`` (build/tt_025C_1v80/capture_study/study.json)" in text
    assert "+8.9 ps on 0.4123 ns (``din0[3]/0.04/rise``)" in text
    assert "     - 9000 (finest round 6500)" in text and "     - 0 of 1980" in text and "     - not run" in text
    assert "Chosen: gear 0.005 ns. In use when the study ran: gear 0.5 ns points 0.05 ns." in text


def test_document_needs_every_kind_of_study(tmp_path):
    source = tmp_path / "capture.json"
    source.write_text(json.dumps(capture_report()))
    assert main([str(source), str(tmp_path / "out.rst")]) == 1
    other = tmp_path / "other.json"
    other.write_text(json.dumps({"study": "nostudy"}))
    assert main([str(other), str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()
