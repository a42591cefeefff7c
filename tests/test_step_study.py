"""Step study: points, comparison and choice"""

import math

import pytest

from drat.macro import Grid
from drat.step_study import StudyError, by_class, choose, compare, main, render, study_points, worst

GRID = Grid([0.00125, 0.005, 0.04, 0.3, 2.0], [0.0017225, 0.00345, 0.00689, 0.0138, 0.02756, 0.0525, 0.1])


def test_points_straddle_the_bend_and_reach_both_ends():
    point = study_points(GRID)
    print(point)
    assert point["slews"] == (0.00125, 1.2, 2.0)
    assert point["loads"] == (0.0017225, 0.0138, 0.015, 0.02756, round(math.sqrt(0.0525 * 0.1), 6), 0.1)


def test_grid_without_the_bend_fails():
    with pytest.raises(StudyError, match="straddle"):
        study_points(Grid(GRID.slews, [0.02, 0.05, 0.1]))


def test_grid_whose_last_interval_misses_the_slew_fails():
    with pytest.raises(StudyError, match="last slew interval"):
        study_points(Grid([0.01, 0.04, 1.0], GRID.loads))


KINDS = {"acc_a": "access", "acc_b": "access"}


def test_one_percent_just_inside_and_just_past():
    rows = compare({"acc_a": 2.0, "acc_b": 2.0}, {"acc_a": 2.0199, "acc_b": 1.9799}, KINDS)
    print(rows)
    assert [row["passed"] for row in rows] == [True, False]


def test_two_ps_floor_just_inside_and_just_past():
    rows = compare({"acc_a": 0.05, "acc_b": -0.05}, {"acc_a": 0.0519, "acc_b": -0.0521}, KINDS)
    assert [row["passed"] for row in rows] == [True, False]


def test_missing_value_fails():
    with pytest.raises(StudyError, match="no value acc_b"):
        compare({"acc_a": 1.0, "acc_b": 1.0}, {"acc_a": 1.0}, KINDS)
    with pytest.raises(StudyError, match="finest run has no value acc_a"):
        compare({"acc_b": 1.0}, {"acc_a": 1.0, "acc_b": 1.0}, KINDS)


@pytest.mark.parametrize("garbled", [None, "1.0", float("nan")])
def test_garbled_value_fails(garbled):
    with pytest.raises(StudyError, match="not a pair of numbers"):
        compare({"acc_a": 1.0, "acc_b": 1.0}, {"acc_a": garbled, "acc_b": 1.0}, KINDS)


def row(name, reference, value):
    return compare({name: reference}, {name: value}, {name: "access"})[0]


def test_worst_in_both_orders():
    small, large = row("acc_a", 1.0, 1.001), row("acc_b", 0.1, 0.1015)
    assert worst([small, large])["name"] == "acc_b" and worst([large, small])["name"] == "acc_b"
    with pytest.raises(StudyError):
        worst([])


def entry(name, cpu, passed):
    return {"name": name, "cpu_s": cpu, "rows": [row("acc_a", 1.0, 1.0 if passed else 1.5)]}


CHECK = entry("check", 900.0, True)


def test_cheapest_agreeing_setting_in_both_orders():
    cheap, dear, failing = entry("cheap", 100.0, True), entry("dear", 300.0, True), entry("fail", 50.0, False)
    assert choose([cheap, dear, failing], CHECK)["name"] == "cheap"
    assert choose([failing, dear, cheap], CHECK)["name"] == "cheap"


def test_finest_taken_where_nothing_cheaper_agrees():
    finest = entry("finest", 800.0, True)
    assert choose([entry("a", 100.0, False), finest, entry("b", 50.0, False)], CHECK)["name"] == "finest"


def test_finest_that_misses_its_tolerance_check_leaves_nothing():
    finest = entry("finest", 800.0, True)
    assert choose([entry("a", 100.0, True), finest], entry("check", 900.0, False)) is None


def test_setting_without_values_or_time_fails():
    with pytest.raises(StudyError, match="compared nothing"):
        choose([{"name": "a", "cpu_s": 1.0, "rows": []}], CHECK)
    with pytest.raises(StudyError, match="no processor time"):
        choose([{"name": "a", "cpu_s": None, "rows": entry("a", 1.0, True)["rows"]}], CHECK)
    with pytest.raises(StudyError, match="check of the finest run compared nothing"):
        choose([entry("a", 1.0, True)], {"name": "check", "cpu_s": 1.0, "rows": []})


def test_classes_by_kind_and_port():
    rows = compare({"acc_p0_b0_c0": 1.0, "acc_p0_b2_c0": 1.0, "acc_p1_b0_c0": 1.0},
                   {"acc_p0_b0_c0": 1.02, "acc_p0_b2_c0": 1.005, "acc_p1_b0_c0": 1.0},
                   {"acc_p0_b0_c0": "access", "acc_p0_b2_c0": "access", "acc_p1_b0_c0": "access"})
    classes = by_class(rows)
    assert set(classes) == {"access/p0", "access/p1"}
    assert classes["access/p0"]["name"] == "acc_p0_b0_c0" and classes["access/p0"]["over"] == 1


def report():
    rows = compare({"acc_p0_b0_c0": 2.0, "sen_p0_c0": 2.7}, {"acc_p0_b0_c0": 2.03, "sen_p0_c0": 2.7},
                   {"acc_p0_b0_c0": "access", "sen_p0_c0": "sense_enable"})
    entry = {"name": "gear 0.05 ns", "cpu_s": 170.0, "rows": rows, "classes": by_class(rows), "passed": False}
    same = compare({"acc_p0_b0_c0": 2.0}, {"acc_p0_b0_c0": 2.0}, {"acc_p0_b0_c0": "access"})
    finest = {"name": "gear 0.005 ns", "cpu_s": 800.0, "rows": same, "classes": by_class(same), "passed": True}
    check = dict(finest, name="gear 0.005 ns reltol 0.0001", cpu_s=900.0)
    return {"corner": "tt_025C_1v80", "points": {"slews": [0.00125, 1.2, 2.0], "loads": [0.015]},
            "finest": finest, "finest_check": check, "settings": [entry], "chosen": None, "in_use": "gear 0.01 ns"}


def test_report_names_its_run_and_worst_value():
    text = render([report()], ["build/tt_025C_1v80/step/study.json"])
    print(text)
    assert "``drat step-study --corner tt_025C_1v80`` (build/tt_025C_1v80/step/study.json)" in text
    assert "+30.0 ps on 2.0000 ns (access, ``acc_p0_b0_c0``)" in text
    assert "No setting agrees with the finest run at this corner, because the finest run does not agree with its " \
        "tighter tolerance. In use when the study ran: gear 0.01 ns." in text
    assert "   access p0, 1, 1, +30.0, 2.0000" in text


def test_garbled_report_fails(tmp_path):
    source = tmp_path / "study.json"
    source.write_text('{"corner": "tt_025C_1v80"')
    assert main([str(source), str(tmp_path / "out.rst")]) == 1
    assert main([str(tmp_path / "missing.json"), str(tmp_path / "out.rst")]) == 1


def test_each_writer_keeps_the_other_writers_part():
    from drat.step_study import CHAIN_SECTION, with_section
    chain = f"{CHAIN_SECTION}\n\nChain decks\n"
    both = with_section(chain, "Step study\n\nold table\n", "tail")
    assert both == f"Step study\n\nold table\n\n{CHAIN_SECTION}\n\nChain decks\n"
    # The step study's writer replaces its own part and keeps the chain section, and the other way round
    assert with_section("Step study\n\nnew table\n", both, "head") == (
        f"Step study\n\nnew table\n\n{CHAIN_SECTION}\n\nChain decks\n")
    assert with_section(f"{CHAIN_SECTION}\n\nnew chains\n", both, "tail") == (
        f"Step study\n\nold table\n\n{CHAIN_SECTION}\n\nnew chains\n")
    assert with_section("Step study\n", None, "head") == "Step study\n"
    assert with_section(chain, None, "tail") == chain
    with pytest.raises(StudyError, match="marker line"):
        with_section("Chain decks\n", both, "tail")
    with pytest.raises(StudyError, match="no document part"):
        with_section(chain, both, "middle")
