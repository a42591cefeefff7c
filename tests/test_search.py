import math

import pytest

from drat.search import Bracket, SearchError, bisect, searched_value, steps_for


def threshold_evaluator(thresholds, calls=None):
    """A probe passes at or above its threshold."""
    def evaluate(rounds):
        if calls is not None:
            calls.append(rounds)
        return [{key: time >= thresholds[key] for key, time in times.items()} for times in rounds]
    return evaluate


def test_every_probe_reaches_one_ps_in_one_deck_a_step():
    thresholds = {"a": 0.1234, "b": -0.8765, "c": 1.9}
    calls = []
    found, count = bisect(threshold_evaluator(thresholds, calls), {key: (-2.0, 2.0) for key in thresholds})
    for key, threshold in thresholds.items():
        assert found[key].width <= 0.001 + 1e-12
        assert found[key].failing < threshold <= found[key].passing
    # Every probe passed and failed inside its bracket, so no end is run
    assert count == len(calls) == 12
    assert all(len(rounds) == 1 for rounds in calls)


def test_end_that_no_step_confirmed_is_run_last():
    calls = []
    found, count = bisect(threshold_evaluator({"a": 1.9999, "b": 0.3}, calls), {"a": (-2.0, 2.0), "b": (-2.0, 2.0)})
    assert count == 13 and len(calls[-1]) == 2
    # Only a passed at no step, so its passing end is run, and b stands at its own result
    assert calls[-1][1]["a"] == 2.0 and calls[-1][1]["b"] == found["b"].passing
    assert calls[-1][0]["a"] == found["a"].passing


def test_failing_end_may_lie_above_the_passing_end():
    found, _ = bisect(threshold_evaluator({"a": 0.5}), {"a": (-2.0, 2.0)})
    thresholds = {"a": 0.5}

    def below(rounds):
        return [{key: time <= thresholds[key] for key, time in times.items()} for times in rounds]

    found_below, _ = bisect(below, {"a": (2.0, -2.0)})
    assert found_below["a"].passing <= 0.5 < found_below["a"].failing
    assert found["a"].passing >= 0.5


def test_bracket_without_a_fail_is_an_error():
    with pytest.raises(SearchError, match="passes at the failing end"):
        bisect(threshold_evaluator({"a": -2.0}), {"a": (-2.0, 2.0)})


def test_bracket_without_a_pass_is_an_error():
    with pytest.raises(SearchError, match="fails at the passing end"):
        bisect(threshold_evaluator({"a": 2.0001}), {"a": (-2.0, 2.0)})


def test_threshold_just_inside_the_bracket_is_found():
    found, _ = bisect(threshold_evaluator({"a": 1.9999}), {"a": (-2.0, 2.0)})
    assert found["a"].passing == pytest.approx(2.0, abs=0.001)


def test_bracket_just_past_the_step_limit_is_an_error():
    # 12 halvings take 4.096 ns to 1 ps, and 4.097 ns needs a 13th
    bisect(threshold_evaluator({"a": 0.0}), {"a": (-2.048, 2.048)}, steps=12)
    with pytest.raises(SearchError, match="12 steps"):
        bisect(threshold_evaluator({"a": 0.0}), {"a": (-2.0485, 2.0485)}, steps=12)
    assert steps_for(4.096) == 12 and steps_for(4.097) == 13


def test_missing_result_is_an_error():
    def loses_b(rounds):
        return [{key: time >= 0 for key, time in times.items() if key != "b"} for times in rounds]

    with pytest.raises(SearchError, match="no result for b"):
        bisect(loses_b, {"a": (-2.0, 2.0), "b": (-2.0, 2.0)})


def test_garbled_result_is_an_error():
    def garbled(rounds):
        return [{key: "pass" for key in times} for times in rounds]

    with pytest.raises(SearchError, match="not a pass or a fail"):
        bisect(garbled, {"a": (-2.0, 2.0)})


def test_wrong_round_count_is_an_error():
    with pytest.raises(SearchError, match="rounds"):
        bisect(lambda rounds: [{"a": False}], {"a": (-2.0, 2.0)})


def test_evaluation_error_stops_the_search():
    def broken(rounds):
        raise RuntimeError("ngspice stopped early")

    with pytest.raises(RuntimeError, match="stopped early"):
        bisect(broken, {"a": (-2.0, 2.0)})


def test_empty_or_zero_width_bracket_is_an_error():
    with pytest.raises(SearchError):
        bisect(threshold_evaluator({}), {})
    with pytest.raises(SearchError, match="no width"):
        bisect(threshold_evaluator({"a": 0}), {"a": (1.0, 1.0)})


def test_bracket_narrows_toward_its_outcome():
    bracket = Bracket(-2.0, 2.0)
    bracket.narrow(bracket.middle, True)
    assert (bracket.failing, bracket.passing) == (-2.0, 0.0)
    bracket.narrow(bracket.middle, False)
    assert (bracket.failing, bracket.passing) == (-1.0, 0.0)



# Values as the tables hold them

def test_rounding_about_zero_is_zero_just_inside_half_the_resolution():
    assert searched_value(2.0817e-17) == 0.0 and searched_value(-2.0817e-17) == 0.0
    assert searched_value(0.00049) == 0.0 and searched_value(-0.00049) == 0.0
    assert searched_value(0.0005) == 0.0005 and searched_value(-0.0005) == -0.0005
    assert searched_value(-0.187) == -0.187


@pytest.mark.parametrize("garbled", [None, "0.001", math.nan, True])
def test_garbled_searched_value_fails(garbled):
    with pytest.raises(SearchError, match="not a number"):
        searched_value(garbled)
