"""Setup and hold search and constraint replay tests"""

import json
import math

import pytest

from drat.constraint import (IDLE_SLEW_NS, PROBES, PUSHOUT, REPLAY_POINT, CaptureStimulus, ConstraintError, Probe,
                             ConstraintReplay, Register, Slot, arcs_by_pin, check_written, judge, liberty_value, period_for, ramp_points, replay_edges, replay_verdicts,
                             written_tables)
from drat.replay import ReplayError, check_constraint
from drat.stimulus import StimulusError
from drat.table import Table

VDD = 1.8
LEVELS = {"input": 50.0, "output": 50.0, "slew_lower": 10.0, "slew_upper": 90.0}
REGISTERS = [Register(0, "addr0[0]", "clk0", "a0[0]"), Register(1, "csb0", "clk0", "xcontrol0.qint")]
SETUP_RISE, SETUP_FALL, HOLD_RISE, HOLD_FALL = PROBES


def stimulus(probe=SETUP_RISE, times=(0.2, -0.1), clock_slew=0.04, data_slew=0.3, period=10.0):
    slots = [Slot.uniform(probe, clock_slew, data_slew, dict(enumerate(times))) for _ in range(2)]
    return CaptureStimulus(slots, REGISTERS, VDD, LEVELS, period=period)


# Probes

def test_probe_levels():
    assert [(probe.name, probe.preset, probe.captured) for probe in PROBES] == [
        ("setup_rise", 0, 1), ("setup_fall", 1, 0), ("hold_rise", 1, 0), ("hold_fall", 0, 1)]
    assert (HOLD_FALL.timing_type, HOLD_FALL.table) == ("hold_rising", "fall_constraint")


# Stimulus

def test_setup_data_edge_lies_its_time_before_the_tested_edge():
    source = stimulus(SETUP_RISE)
    tested = source.tested_edge(0)
    edges = [edge for edge in source.transitions[0] if edge[3]]
    assert edges[0][0] == pytest.approx(tested - 0.2) and edges[0][1:3] == (1, 0.3)
    assert [edge for edge in source.transitions[1] if edge[3]][0][0] == pytest.approx(tested + 0.1)


def test_hold_data_moves_halfway_and_back_after_the_tested_edge():
    source = stimulus(HOLD_RISE, times=(0.15, -0.05))
    tested = source.tested_edge(0)
    first = source.transitions[0][:2]
    assert first[0] == (tested - 5.0, 0, IDLE_SLEW_NS, False)
    assert first[1] == (pytest.approx(tested + 0.15), 1, 0.3, True)
    # The data is back at its preset, so the second slot only moves it halfway again
    assert source.transitions[0][2] == (source.tested_edge(1) - 5.0, 0, IDLE_SLEW_NS, False)
    assert len(source.transitions[0]) == 4


def test_only_the_tested_clock_edge_takes_the_slot_slew():
    source = stimulus(clock_slew=0.3)
    slow = [edge for edge in source.clock_edges() if edge[1] == 0.3]
    assert len(source.clock_edges()) == 2 * len(source.rising) - 1
    assert [edge[0] for edge in slow] == [source.tested_edge(0), source.tested_edge(1)]
    assert all(edge[2] for edge in slow)


def test_data_edge_just_inside_and_just_past_the_half_period():
    # A setup data edge after the clock must end before the next preset change, half a period on
    ramp = 0.3 / 0.8
    stimulus(times=(-(5.0 - ramp / 2 - IDLE_SLEW_NS / 0.8 / 2) + 0.001, 0.0))
    with pytest.raises(StimulusError, match="overlap"):
        stimulus(times=(-(5.0 - ramp / 2 - IDLE_SLEW_NS / 0.8 / 2) - 0.001, 0.0))


def test_clock_ramp_longer_than_a_phase_fails():
    with pytest.raises(StimulusError, match="clock ramp"):
        stimulus(clock_slew=2.0, period=4.0)


def test_slot_without_every_register_fails():
    with pytest.raises(StimulusError, match="every register"):
        CaptureStimulus([Slot.uniform(SETUP_RISE, 0.04, 0.04, {0: 0.1})], REGISTERS, VDD, LEVELS)


def test_chained_slot_uses_the_previous_capture_as_its_preset():
    times = {0: 0.1, 1: 0.1}
    slots = [Slot.uniform(SETUP_RISE, 0.04, 0.04, times), Slot.uniform(HOLD_RISE, 0.04, 0.04, times, chained=True)]
    source = CaptureStimulus(slots, REGISTERS, VDD, LEVELS, period=4.0)
    assert len(source.rising) == 1 + 2 + 1
    assert source.tested_edge(1) - source.tested_edge(0) == 4.0
    # Data rose for the setup probe, falls to the captured 0 half a period before the hold edge, then rises again
    assert [edge[1] for edge in source.transitions[0]] == [1, 0, 1]
    assert source.transitions[0][1][0] == source.tested_edge(1) - 2.0


def test_chain_without_its_preset_fails():
    times = {0: 0.1, 1: 0.1}
    slots = [Slot.uniform(SETUP_RISE, 0.04, 0.04, times), Slot.uniform(HOLD_FALL, 0.04, 0.04, times, chained=True)]
    with pytest.raises(StimulusError, match="chained"):
        CaptureStimulus(slots, REGISTERS, VDD, LEVELS, period=4.0)
    with pytest.raises(StimulusError, match="first slot"):
        CaptureStimulus(slots[1:], REGISTERS, VDD, LEVELS, period=4.0)


def test_period_fits_the_bracket_and_the_slowest_ramps():
    assert period_for([0.00125, 0.04], [0.00125, 0.04], LEVELS) == 4.0
    assert period_for([0.04, 2.0], [0.04, 2.0], LEVELS) == 10
    stimulus(times=(0.512, -0.512), clock_slew=2.0, data_slew=2.0, period=period_for([2.0], [2.0], LEVELS))


def test_samples_sit_at_pushout_times_settled_clock_to_q():
    source = stimulus(SETUP_FALL)
    settled = {(index, 0.04, "fall"): 0.4 + index / 10 for index in (0, 1)}
    lines, names = source.measures({"clk0": "clk0"}, settled)
    at = next(line for line in lines if line.startswith(f".measure tran {names[(0, 1, 'at')]} "))
    assert float(at.split("AT=")[1].rstrip("n")) == pytest.approx(source.tested_edge(0) + PUSHOUT * 0.5)
    with pytest.raises(ConstraintError, match="no settled clock-to-Q"):
        source.measures({"clk0": "clk0"}, {(0, 0.04, "fall"): 0.4})


def test_ramp_points_share_a_lattice():
    first = ramp_points(10.0021, 0.375, 0.0, 1.8)
    second = ramp_points(10.0037, 0.375, 0.0, 1.8)
    inner_first, inner_second = {point[0] for point in first[1:-1]}, {point[0] for point in second[1:-1]}
    assert inner_first == inner_second and len(inner_first) >= 6
    assert first[0][1] == 0.0 and first[-1][1] == 1.8
    assert all(later[0] > earlier[0] for earlier, later in zip(first, first[1:]))
    middle = min(first, key=lambda point: abs(point[0] - 10.0021))
    assert middle[1] == pytest.approx(0.9 + 1.8 * (middle[0] - 10.0021) / 0.375)


# Judging one probe

@pytest.mark.parametrize("probe", PROBES)
def test_judge_pass_and_fail(probe):
    right, wrong = probe.captured * VDD, probe.preset * VDD
    preset = probe.preset * VDD
    assert judge(probe, VDD, preset, right, right, "case")
    assert not judge(probe, VDD, preset, wrong, right, "late")
    assert not judge(probe, VDD, preset, right, wrong, "wrong value")


def test_judge_threshold_just_either_side_of_half_supply():
    assert judge(SETUP_RISE, VDD, 0.0, 0.901, 1.8, "case")
    assert not judge(SETUP_RISE, VDD, 0.0, 0.899, 1.8, "case")


def test_lost_preset_is_an_error():
    with pytest.raises(ConstraintError, match="preset"):
        judge(SETUP_RISE, VDD, 0.181, 1.8, 1.8, "case")
    judge(SETUP_RISE, VDD, 0.179, 1.8, 1.8, "case")


@pytest.mark.parametrize("sample", [None, "1.8", math.nan])
def test_missing_or_garbled_sample_is_an_error(sample):
    with pytest.raises(ConstraintError, match="not a voltage"):
        judge(SETUP_RISE, VDD, 0.0, sample, 1.8, "case")


# Buses

def constant(value):
    return Table([0.01, 0.1], [0.01, 0.1], [[value, value + 0.01], [value + 0.02, value + 0.03]])


def tables_for(values):
    """values: {pin: base}; every probe of a pin shares its base."""
    return {(pin, probe.timing_type, probe.table): constant(base) for pin, base in values.items() for probe in PROBES}


def registers_for(pins):
    return [Register(index, pin, "clk0", f"q{index}") for index, pin in enumerate(pins)]


@pytest.mark.parametrize("order", [("addr0[0]", "addr0[1]"), ("addr0[1]", "addr0[0]")])
def test_bus_within_resolution_is_written_once_with_its_largest_value(order):
    values = {"addr0[0]": 0.1000, "addr0[1]": 0.1009}
    whole, by_bit, split = arcs_by_pin(tables_for({pin: values[pin] for pin in order}), registers_for(order))
    assert split == [] and by_bit == {}
    setup = next(arc for arc in whole["addr0"] if arc.timing_type == "setup_rising")
    assert setup.tables["rise_constraint"].values[0][0] == pytest.approx(0.1009)
    assert setup.related_pin == "clk0"


@pytest.mark.parametrize("order", [("addr0[0]", "addr0[1]"), ("addr0[1]", "addr0[0]")])
def test_bus_past_resolution_is_written_bit_by_bit(order):
    values = {"addr0[0]": 0.1000, "addr0[1]": 0.1011}
    whole, by_bit, split = arcs_by_pin(tables_for({pin: values[pin] for pin in order}), registers_for(order))
    assert split == ["addr0"] and "addr0" not in whole
    assert by_bit["addr0"][1][0].tables["rise_constraint"].values[0][0] == pytest.approx(0.1011)
    assert by_bit["addr0"][0][0].tables["rise_constraint"].values[0][0] == pytest.approx(0.1000)


def test_single_pin_is_written_whole():
    whole, by_bit, split = arcs_by_pin(tables_for({"csb0": 0.2}), registers_for(["csb0"]))
    assert list(whole) == ["csb0"] and len(whole["csb0"]) == 2


def test_bus_on_two_clocks_fails():
    registers = [Register(0, "addr0[0]", "clk0", "q0"), Register(1, "addr0[1]", "clk1", "q1")]
    with pytest.raises(ConstraintError, match="clocked by"):
        arcs_by_pin(tables_for({"addr0[0]": 0.1, "addr0[1]": 0.1}), registers)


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


class FakeReplay:
    def __init__(self, folder, fingerprint=FINGERPRINT):
        self.folder = folder
        self.fingerprint = fingerprint

    def constraint_fingerprint(self):
        return self.fingerprint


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
    assert check_constraint(FakeReplay(tmp_path), path)[0] is expected


@pytest.mark.parametrize("stored", [None, {"decks": ["a1"], "netlist": "b3"}, {"decks": ["a2"], "netlist": "b2"},
                                    {"decks": ["a1"]}])
def test_constraint_replay_of_another_deck_or_netlist_fails(tmp_path, stored):
    path, value = written_library(tmp_path)
    report = {"passed": True, "values_ns": {"addr0[1]/hold_fall": value}}
    if stored is not None:
        report["fingerprint"] = stored
    (tmp_path / "constraint.json").write_text(json.dumps(report))
    with pytest.raises(ReplayError, match="fingerprint|another"):
        check_constraint(FakeReplay(tmp_path), path)


@pytest.mark.parametrize("text", [None, "{\"passed\": tr", "{\"passed\": \"yes\", \"values_ns\": {}}", "{\"values_ns\": {}}"])
def test_missing_or_garbled_constraint_replay_fails(tmp_path, text):
    path, _ = written_library(tmp_path)
    if text is not None:
        (tmp_path / "constraint.json").write_text(text)
    with pytest.raises(ReplayError):
        check_constraint(FakeReplay(tmp_path), path)


def test_replay_deck_chains_its_runs_into_six_cycles():
    registers = registers_for(["addr0[0]", "addr0[1]", "csb0"])
    tables = written_tables(tables_for({"addr0[0]": 0.1, "addr0[1]": 0.1, "csb0": -0.2}), registers)
    signed = ConstraintReplay.__new__(ConstraintReplay).slots(registers, tables)
    assert [(sign, slot.chained) for sign, slot in signed] == [("plus", False), ("plus", True), ("minus", True),
                                                              ("minus", False)]
    source = CaptureStimulus([slot for _, slot in signed], registers, VDD, LEVELS, period=4.0, idle_cycles=0)
    assert len(source.rising) == 6
    value = liberty_value(tables, "csb0", "clk0", signed[0][1].probes[2], REPLAY_POINT)
    assert signed[0][1].times[2] == pytest.approx(value + 0.02) and signed[2][1].times[2] == pytest.approx(value - 0.02)
    assert {signed[0][1].probes[index].edge for index in (0, 1)} == {"rise", "fall"}


# Earlier search results

@pytest.fixture(scope="module")
def searcher(tmp_path_factory):
    from drat.characterize import Characterizer
    from drat.constraint import Constraints
    characterizer = Characterizer("sky130_sram_1kbyte_1rw1r_32x256_8", "tt_025C_1v80",
                                  build=str(tmp_path_factory.mktemp("constraints")))
    return Constraints(characterizer, "kit")


def test_kit_grid_holds_the_kit_indices_alone(searcher):
    assert searcher.clock_slews == searcher.data_slews == [0.00125, 0.005, 0.04]
    assert searcher.period == 4.0


def test_missing_or_garbled_or_other_grid_results_fail(searcher):
    path = searcher.report_path
    path.parent.mkdir(parents=True, exist_ok=True)
    if path.exists():
        path.unlink()
    with pytest.raises(ConstraintError, match="no constraint results"):
        searcher.load()
    path.write_text("{\"grid\": \"kit\", \"cut_sha")
    with pytest.raises(ConstraintError, match="unreadable"):
        searcher.load()
    path.write_text(json.dumps({"grid": "full", "cut_sha256": "0", "registers": [], "tables": {},
                                "clock_slews": [0.1], "data_slews": [0.1]}))
    with pytest.raises(ConstraintError, match="full grid"):
        searcher.load()


def test_full_grid_reaches_the_cell_library_limit(searcher):
    from drat.constraint import Constraints
    full = Constraints(searcher.char, "full")
    assert full.clock_slews == full.data_slews == [0.00125, 0.005, 0.04, 0.3, 2.0]
    assert full.period == 10
    with pytest.raises(ConstraintError, match="unknown constraint grid"):
        Constraints(searcher.char, "nogrid")
