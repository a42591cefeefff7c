"""Read-history study: chains, cases, picks and report"""

import json
import math

import pytest

from drat import ngspice
from drat.measure import MeasureError
from drat.chain import ChainStimulus
from drat.history import (GRID_CHAIN, LATE, NO_CROSSING, POINT_CHAINS, TODAY, Command, HistoryError, case_after,
                          case_before, carried, case_sets, check_risen, commands, load, main, needed_edges, pick,
                          render, settle_times, shortest_chain, status_of, study_pattern, worst_cases)
from drat.stimulus import Port

THRESHOLDS = {"input": 50.0, "output": 50.0, "slew_lower": 10.0, "slew_upper": 90.0}
COLUMNS = {2 * bit + select: (bit, select) for bit in range(8) for select in (0, 1)}
ROWS = {0: 127, 1: 0}


def ports():
    return [Port(0, 127, COLUMNS, 8, 4, True), Port(1, 0, COLUMNS, 8, 4, False)]


def stimulus(chain=GRID_CHAIN, loads=(0.004, 0.015)):
    stages = {port: {"word_line": f"wl{port}", "sense_enable": f"sen{port}"} for port in (0, 1)}
    return ChainStimulus(ports(), chain, 0.02, loads, 1.8, THRESHOLDS, ROWS, study_pattern(ROWS, COLUMNS), stages,
                         period=10.0, high=5.0)


def nodes():
    pins = [f"{name}{port}" for port in (0, 1) for name in ("clk", "csb")] + ["web0"]
    pins += [f"addr{port}[{bit}]" for port in (0, 1) for bit in range(4)]
    pins += [f"{name}0[{bit}]" for name in ("din", "wmask") for bit in range(8)]
    pins += [f"dout{port}[{bit}]" for port in (0, 1) for bit in range(8)]
    return {pin: pin.replace("[", "_").replace("]", "") for pin in pins}


def test_pattern_inverts_port_one_row():
    stored = study_pattern(ROWS, COLUMNS)
    print([stored(127, column) for column in range(4)], [stored(0, column) for column in range(4)])
    assert [stored(127, column) for column in range(4)] == [1, 0, 0, 1]
    assert [stored(0, column) for column in range(4)] == [0, 1, 1, 0]


def test_tokens_become_commands_and_port_one_deselects_for_writes():
    read_write, read_only = ports()
    chain = ["H0", "W1", "O0", "D", "H1"]
    print(commands(chain, read_only, 0, 127))
    assert commands(chain, read_write, 127, 0) == [
        Command("read", 127, 0), Command("write", 127, 1), Command("read", 0, 0), Command("deselect", 0, 0),
        Command("read", 127, 1)]
    assert commands(chain, read_only, 0, 127)[1] == Command("deselect", 0, 0)


@pytest.mark.parametrize("token", ["X0", "H2", "D1", "H", ""])
def test_garbled_token_fails(token):
    with pytest.raises(HistoryError, match="cycle token"):
        commands(["H0", token], ports()[0], 127, 0)


def test_cases_as_the_sense_amplifier_sees_them():
    measured = Command("read", 127, 0)
    assert case_before(Command("read", 127, 0), measured, 127, 1) == "read same word (same column holding 1)"
    assert case_before(Command("read", 127, 1), measured, 127, 0) == "read other word (other column holding 0)"
    assert case_before(Command("read", 0, 0), measured, 127, 0) == "read other row (same column holding 0)"
    assert case_before(Command("read", 0, 1), measured, 127, 1) == "read other row (other column holding 1)"
    assert case_before(Command("write", 127, 1), measured, 127, None) == "write other word"
    assert case_before(Command("deselect", 127, 0), measured, 127, None) == "deselected"
    assert case_after(Command("read", 0, 1), measured, 127) == "read other row (other column)"
    assert case_after(Command("write", 127, 0), measured, 127) == "write same word"


def test_grid_chain_holds_every_case_around_both_words():
    found = stimulus()
    lines, measures = found.measures(nodes())
    print(len(lines), "measure lines")
    for port, writes in ((0, True), (1, False)):
        for word in (0, 1):
            arcs = [measure for measure in measures if measure.port == port and measure.word == word
                    and measure.kind == "access"]
            before = {measure.before for measure in arcs}
            after = {measure.after for measure in arcs}
            print(port, word, sorted(before), sorted(after))
            expected_before = {"read same word (same column holding 1)", "read other word (other column holding 0)",
                               "read other row (same column holding 0)", "read other row (other column holding 1)",
                               "deselected"} | ({"write same word", "write other word"} if writes else set())
            expected_after = {"read same word", "read other word", "read other row (same column)",
                              "read other row (other column)", "deselected"} | (
                                  {"write same word", "write other word"} if writes else set())
            assert before == expected_before
            assert after == expected_after


def test_point_chains_hold_every_case_of_word_zero():
    before, after = set(), set()
    for chain in POINT_CHAINS:
        _, measures = stimulus(chain, (0.004, 0.015, 0.06)).measures(nodes())
        before |= {m.before for m in measures if m.kind == "access" and m.port == 0 and m.word == 0}
        after |= {m.after for m in measures if m.kind == "access" and m.port == 0 and m.word == 0}
    print(sorted(before), sorted(after))
    assert len(before) == 7 and len(after) == 7


def test_first_and_last_cycle_are_not_measured_and_names_are_unique():
    found = stimulus()
    _, measures = found.measures(nodes())
    names = [measure.name for measure in measures]
    assert len(names) == len(set(names))
    cycles = {measure.cycle for measure in measures if measure.kind == "access"}
    assert 0 not in cycles and len(GRID_CHAIN) - 1 not in cycles
    # Only bits that read 1 carry arcs
    stored = study_pattern(ROWS, COLUMNS)
    for measure in measures:
        if measure.kind == "access":
            home = ROWS[measure.port]
            column = 2 * measure.bit + measure.word
            assert stored(home, column) == 1


def test_sources_write_the_stored_word_and_hold_wmask():
    found = stimulus(("W0", "H0", "W1"))
    text = "\n".join(found.sources(nodes()))
    print(text[:400])
    assert "Vweb0 web0 0 PWL(0n 0 " in text
    # Bit 0 holds 1 at select 0 and 0 at select 1 of row 127
    assert "Vdin0_0 din0_0 0 PWL(0n 1.8 19.5n 1.8 19.55n 0)" in text
    assert "Vwmask0_0 wmask0_0 0 1.8" in text
    assert "Vcsb1 csb1 0 PWL(0n 1.8 " in text


def test_short_chain_and_slow_ramp_fail():
    with pytest.raises(HistoryError, match="a first cycle"):
        stimulus(("H0", "H0"))
    with pytest.raises(HistoryError, match="does not fit"):
        ChainStimulus(ports(), GRID_CHAIN, 3.7, (0.004,), 1.8, THRESHOLDS, ROWS, study_pattern(ROWS, COLUMNS), {},
                      period=10.0, high=5.0)
    # A 3.6 ns slew ramps over 4.95 ns with its chamfers, which just fits the 5 ns phase
    ChainStimulus(ports(), GRID_CHAIN, 3.6, (0.004,), 1.8, THRESHOLDS, ROWS, study_pattern(ROWS, COLUMNS), {},
                  period=10.0, high=5.0)


def test_status_just_inside_and_past_the_window():
    assert status_of(4.999, 5.0) == "ok"
    assert status_of(5.001, 5.0) == LATE
    assert status_of(-0.001, 5.0) == LATE
    assert status_of(None, 5.0) == NO_CROSSING


@pytest.mark.parametrize("kind,expected", [("access", "b"), ("access_slew", "b"), ("release", "a"),
                                           ("release_slew", "a")])
def test_pick_in_both_orders(kind, expected):
    forward = pick(kind, {"a": [1.0, 1.1], "b": [1.2, 1.3]})
    backward = pick(kind, {"b": [1.3, 1.2], "a": [1.1, 1.0]})
    print(kind, forward)
    assert forward["case"] == backward["case"] == expected
    assert forward["value_ns"] == backward["value_ns"] == (1.3 if expected == "b" else 1.0)


def test_undecided_case_is_named_and_never_dropped():
    chosen = pick("access", {"a": [1.0, None], "b": [0.9]})
    print(chosen)
    assert chosen["undecided"] == ["a"] and chosen["case"] == "a"
    assert pick("release", {"a": [None]})["case"] is None


def value(case, ns, kind="access", port=0, slew=0.02, load=0.004, status="ok"):
    key = "before" if kind.startswith("access") else "after"
    return {"kind": kind, "port": port, "slew": slew, "load": load, key: case, "ns": ns, "status": status,
            "deck": "grid0", "bit": 0, "cycle": 3}


def test_case_missing_at_one_point_fails():
    values = [value("a", 1.0), value("b", 1.1), value("a", 1.0, load=0.015)]
    with pytest.raises(HistoryError, match="misses case b"):
        worst_cases(values, case_sets(values))


@pytest.mark.parametrize("garbled", [float("nan"), "1.0", True])
def test_garbled_value_fails(garbled):
    with pytest.raises(HistoryError, match="not a time"):
        worst_cases([value("a", garbled)])


def test_value_without_case_or_time_fails():
    broken = value("a", 1.0)
    del broken["before"]
    with pytest.raises(HistoryError, match="has no"):
        worst_cases([broken])
    with pytest.raises(HistoryError, match="holds no time"):
        worst_cases([value("a", None)])


def test_carried_cases_are_every_case_that_wins_somewhere():
    values = [value("a", 1.0), value("b", 1.1), value("a", 1.3, load=0.015), value("b", 1.2, load=0.015)]
    picks = worst_cases(values, case_sets(values))
    assert carried(picks) == {(0, "access"): ["a", "b"]}


def test_chain_holds_every_needed_edge():
    before = ["read same word (same column holding 1)", "read other word (other column holding 0)", "deselected"]
    after = ["read other word", "write same word"]
    edges = needed_edges(before, after)
    chain = shortest_chain(edges)
    print(chain)
    held = set(zip(chain, chain[1:]))
    assert edges <= held
    assert not chain[-1].startswith("H") or len(chain) > 1 and chain[-2].startswith("H")


def test_settle_times_take_the_slowest_edge():
    values = [dict(value("a", 2.0), bit=0), dict(value("a", 0.4, kind="access_slew"), bit=0),
              dict(value("a", 3.0, kind="release"), bit=0), dict(value("a", 1.0, kind="release_slew"), bit=0),
              dict(value("a", 1.0), bit=1), dict(value("a", 2.0, kind="access_slew"), bit=1)]
    print(settle_times(values))
    assert settle_times(values) == {"high_ns": 3.5, "low_ns": 2.2}


def test_tolerated_failed_measure_is_left_out_and_others_fail(tmp_path):
    text = "acc_a = 1.0e-09\n.meas tran acc_b failed!\n"
    assert ngspice.parse(text, ["acc_a", "acc_b"], tmp_path, tolerated=["acc_b"]) == {"acc_a": 1e-9}
    with pytest.raises(ngspice.RunError, match="failed"):
        ngspice.parse(text, ["acc_a", "acc_b"], tmp_path)


def report(netlist, decks, values):
    return {"macro": "m", "corner": "tt_025C_1v80", "netlist": netlist, "decks": decks, "period_ns": 10.0,
            "runs": [{"folder": f"build/tt/history/{netlist}/{decks}0", "seconds": 10.0, "cpu_seconds": 9.0,
                      "peak_mb": 100, "chain": ["H1", "H0", "H0"], "slew_ns": 0.02, "loads_pf": [0.004]}],
            "values": values}


def test_report_names_cases_runs_and_the_carried_history(tmp_path):
    values = []
    for kind, case, ns in (("access", TODAY["before"], 2.0), ("access", "read same word (same column holding 1)", 1.8),
                           ("access_slew", TODAY["before"], 0.5), ("access_slew", "deselected", 0.6),
                           ("release", TODAY["after"], 1.0), ("release", "write same word", 0.9),
                           ("release_slew", TODAY["after"], 0.3), ("release_slew", "deselected", 0.35)):
        for port in (0, 1):
            values.append(value(case, ns, kind=kind, port=port))
    text = render([report("cut", "grid", values), report("cut", "point", values), report("full", "point", values)],
                  ["cut_grid.json", "cut_point.json", "full_point.json"])
    print(text[-1500:])
    assert "OW +0.0" in text and "WS -100.0" in text and "D +100.0" in text
    assert "``cut_grid.json``" in text


def test_report_from_files_and_a_garbled_file_fails(tmp_path):
    good = tmp_path / "good.json"
    good.write_text(json.dumps(report("cut", "point", [value(TODAY["before"], 2.0)])))
    out = tmp_path / "out.rst"
    assert main([str(good), str(out)]) == 0 and out.read_text().startswith("Read history")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    assert main([str(garbled), str(out)]) == 1
    assert main([str(tmp_path / "missing.json"), str(out)]) == 1
    with pytest.raises(HistoryError):
        load(garbled)


def test_release_into_a_deselected_cycle_is_left_out_of_the_pick():
    values = [value("read other word", 1.0, kind="release"), value("deselected", None, kind="release",
                                                                  status=LATE)]
    picks = worst_cases(values, case_sets(values))
    print(picks)
    assert picks[(0, "release", 0.02, 0.004)]["case"] == "read other word"
    assert not picks[(0, "release", 0.02, 0.004)]["undecided"]


def test_a_one_that_stays_in_the_zero_band_fails_and_a_slow_one_passes():
    _, measures = stimulus(("H1", "H0", "H1")).measures(nodes())
    risen = [measure for measure in measures if measure.kind == "risen"]
    values = {measure.name.lower(): 0.5 for measure in risen}
    check_risen(values, measures, 1.8)
    values[risen[0].name.lower()] = 0.179
    with pytest.raises(MeasureError, match="stayed at 0.179 V"):
        check_risen(values, measures, 1.8)
    del values[risen[0].name.lower()]
    with pytest.raises(MeasureError, match="no sample"):
        check_risen(values, measures, 1.8)


def test_a_read_after_a_deselected_first_cycle_is_not_a_case():
    _, measures = stimulus(("W0", "H0", "W1", "H0", "H0")).measures(nodes())
    port_one = sorted({measure.cycle for measure in measures if measure.port == 1 and measure.kind == "access"})
    port_zero = sorted({measure.cycle for measure in measures if measure.port == 0 and measure.kind == "access"})
    print(port_zero, port_one)
    assert port_zero == [1, 3] and port_one == [3]
    stale = dict(value("deselected", 2.5), cycle=1)
    kept = dict(value("deselected", 2.2), cycle=3)
    picks = worst_cases([stale, kept])
    assert picks[(0, "access", 0.02, 0.004)]["value_ns"] == 2.2


def test_chain_never_starts_with_a_deselected_cycle():
    chain = shortest_chain({("D", "H0"), ("H0", "D")})
    print(chain)
    assert chain[0] != "D" and ("D", "H0") in set(zip(chain, chain[1:]))
