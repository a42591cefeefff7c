"""Constraint replay tests without ngspice"""

import json

import pytest

from drat.capture import PROBES, CaptureStimulus, ConstraintError, Register, period_for
from drat.constraint_replay import (REPLAY_POINT, ConstraintReplay, check_report, check_written, liberty_value,
                                    replay_edges, replay_verdicts)
from drat.constraints import BRACKET_ENDS_NS, written_tables
from test_capture import LEVELS, SPACING, VDD
from test_constraints import constant, registers_for, tables_for

SETUP_RISE, SETUP_FALL, HOLD_RISE, HOLD_FALL = PROBES


# Constraint replay

def test_liberty_value_takes_the_bit_before_its_bus():
    tables = {("addr0", "clk0", "setup_rising", "rise_constraint"): constant(0.1),
              ("addr0[1]", "clk0", "setup_rising", "rise_constraint"): constant(0.2)}
    assert liberty_value(tables, "addr0[1]", "clk0", SETUP_RISE, (0.1, 0.01)) == pytest.approx(0.22)
    assert liberty_value(tables, "addr0[0]", "clk0", SETUP_RISE, (0.01, 0.1)) == pytest.approx(0.11)
    with pytest.raises(ConstraintError, match="off the"):
        liberty_value(tables, "addr0[0]", "clk0", SETUP_RISE, (0.2, 0.01))
    with pytest.raises(ConstraintError, match="no hold_rising"):
        liberty_value(tables, "addr0[0]", "clk0", HOLD_RISE, (0.01, 0.01))


def outcomes(**changes):
    found = {(pin, probe.name, sign): sign == "plus" for pin in ("addr0[0]", "csb0", "csb1")
             for probe in PROBES for sign in ("plus", "minus")}
    found.update(changes.get("set", {}))
    for key in changes.get("drop", ()):
        del found[key]
    return found


def test_replay_passes_when_plus_captures_and_minus_does_not():
    rows, passed = replay_verdicts(outcomes())
    assert passed and sorted(rows) == sorted(f"{name}/{probe.name}" for name in ("addr", "csb") for probe in PROBES)
    assert rows["csb/setup_rise"] == {"plus": 2, "minus": 2, "wrong": []}


@pytest.mark.parametrize("key, value", [(("csb1", "hold_fall", "plus"), False), (("addr0[0]", "setup_rise", "minus"), True)])
def test_replay_fails_on_either_wrong_outcome(key, value):
    rows, passed = replay_verdicts(outcomes(set={key: value}))
    assert not passed
    assert rows[f"{key[0][:-1] if key[0].startswith('csb') else 'addr'}/{key[1]}"]["wrong"] == [f"{key[0]} {key[2]}"]


def test_replay_without_a_minus_run_is_an_error():
    with pytest.raises(ConstraintError, match="plus and a minus"):
        replay_verdicts(outcomes(drop=[("addr0[0]", "hold_rise", "minus")]))
    with pytest.raises(ConstraintError, match="neither"):
        replay_verdicts({("csb0", "hold_rise", "both"): True})
    with pytest.raises(ConstraintError, match="no constraint"):
        replay_verdicts({})


def test_replay_edges_alternate_within_each_class():
    registers = [Register(0, "csb0", "clk0", "q0"), Register(1, "addr0[1]", "clk0", "q1"),
                 Register(2, "csb1", "clk1", "q2"), Register(3, "addr0[0]", "clk0", "q3"), Register(4, "web0", "clk0", "q4")]
    edges = replay_edges(registers)
    assert edges == {3: "rise", 1: "fall", 0: "rise", 2: "fall", 4: "rise"}
    assert replay_edges(list(reversed(registers))) == edges


def test_replay_reads_the_bit_the_liberty_writes():
    registers = registers_for(["addr0[0]", "addr0[1]", "csb0"])
    tables = tables_for({"addr0[0]": 0.1, "addr0[1]": 0.103, "csb0": 0.2})
    written = written_tables(tables, registers)
    assert ("addr0[1]", "clk0", "setup_rising", "rise_constraint") in written
    assert ("csb0", "clk0", "hold_rising", "fall_constraint") in written
    assert liberty_value(written, "addr0[1]", "clk0", SETUP_RISE, (0.01, 0.01)) == pytest.approx(0.103)


def test_replay_without_judgement_counts_as_wrong():
    rows, passed = replay_verdicts(outcomes(set={("csb0", "hold_rise", "plus"): None}))
    assert not passed and rows["csb/hold_rise"]["wrong"] == ["csb0 plus not judged"]


# Replayed values against the written Liberty

def written_library(tmp_path):
    from test_liberty import make_model
    from drat.liberty import read_tables, write_liberty
    path = write_liberty(make_model(), tmp_path / "model.lib")
    value = liberty_value(read_tables(path), "addr0[1]", "clk0", HOLD_FALL, REPLAY_POINT)
    return path, value


FINGERPRINT = {"decks": ["a1"], "netlist": "b2"}


@pytest.mark.parametrize("offset, passes", [(0.0, True), (0.000009, True), (0.000011, False), (-0.000011, False)])
def test_replayed_values_must_be_the_written_ones(tmp_path, offset, passes):
    path, value = written_library(tmp_path)
    report = {"values_ns": {"addr0[1]/hold_fall": value + offset}}
    if passes:
        assert check_written(report, path) == pytest.approx(abs(offset), abs=1e-9)
    else:
        with pytest.raises(ConstraintError, match="differ"):
            check_written(report, path)


@pytest.mark.parametrize("verdict, expected", [(True, True), (False, False)])
def test_replay_check_takes_the_constraint_verdict(tmp_path, verdict, expected):
    path, value = written_library(tmp_path)
    (tmp_path / "constraint.json").write_text(json.dumps({"passed": verdict, "fingerprint": FINGERPRINT,
                                                          "values_ns": {"addr0[1]/hold_fall": value}}))
    assert check_report(tmp_path / "constraint.json", path, lambda: FINGERPRINT)[0] is expected


@pytest.mark.parametrize("stored", [None, {"decks": ["a1"], "netlist": "b3"}, {"decks": ["a2"], "netlist": "b2"},
                                    {"decks": ["a1"]}])
def test_constraint_replay_of_another_deck_or_netlist_fails(tmp_path, stored):
    path, value = written_library(tmp_path)
    report = {"passed": True, "values_ns": {"addr0[1]/hold_fall": value}}
    if stored is not None:
        report["fingerprint"] = stored
    (tmp_path / "constraint.json").write_text(json.dumps(report))
    with pytest.raises(ConstraintError, match="fingerprint|another"):
        check_report(tmp_path / "constraint.json", path, lambda: FINGERPRINT)


@pytest.mark.parametrize("text", [None, "{\"passed\": tr", "{\"passed\": \"yes\", \"values_ns\": {}}", "{\"values_ns\": {}}"])
def test_missing_or_garbled_constraint_replay_fails(tmp_path, text):
    path, _ = written_library(tmp_path)
    if text is not None:
        (tmp_path / "constraint.json").write_text(text)
    with pytest.raises(ConstraintError):
        check_report(tmp_path / "constraint.json", path, lambda: FINGERPRINT)


def test_replay_deck_chains_its_runs_into_six_cycles():
    registers = registers_for(["addr0[0]", "addr0[1]", "csb0"])
    tables = written_tables(tables_for({"addr0[0]": 0.1, "addr0[1]": 0.1, "csb0": -0.2}), registers)
    signed = ConstraintReplay.__new__(ConstraintReplay).slots(registers, tables)
    assert [(sign, slot.chained) for sign, slot in signed] == [("plus", False), ("plus", True), ("minus", True),
                                                              ("minus", False)]
    source = CaptureStimulus([slot for _, slot in signed], registers, VDD, LEVELS, SPACING, period=4.0, idle_cycles=0)
    assert len(source.rising) == 6
    value = liberty_value(tables, "csb0", "clk0", signed[0][1].probes[2], REPLAY_POINT)
    assert signed[0][1].times[2] == pytest.approx(value + 0.02) and signed[2][1].times[2] == pytest.approx(value - 0.02)
    assert {signed[0][1].probes[index].edge for index in (0, 1)} == {"rise", "fall"}


def test_replay_deck_period_at_the_replay_point():
    assert period_for((REPLAY_POINT[0],), (REPLAY_POINT[1],), LEVELS, BRACKET_ENDS_NS) == 4.0
