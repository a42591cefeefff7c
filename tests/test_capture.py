"""Capture stimulus and probe tests"""

import math

import pytest

from drat.capture import (IDLE_SLEW_NS, PROBES, PUSHOUT, CaptureStimulus, ConstraintError, Register, Slot, judge,
                          period_for, ramp_points)
from drat.constraints import BRACKET_ENDS_NS
from drat.stimulus import StimulusError

VDD = 1.8
SPACING = 0.05
LEVELS = {"input": 50.0, "output": 50.0, "slew_lower": 10.0, "slew_upper": 90.0}
REGISTERS = [Register(0, "addr0[0]", "clk0", "a0[0]"), Register(1, "csb0", "clk0", "xcontrol0.qint")]
SETUP_RISE, SETUP_FALL, HOLD_RISE, HOLD_FALL = PROBES



def stimulus(probe=SETUP_RISE, times=(0.2, -0.1), clock_slew=0.04, data_slew=0.3, period=10.0):
    slots = [Slot.uniform(probe, clock_slew, data_slew, dict(enumerate(times))) for _ in range(2)]
    return CaptureStimulus(slots, REGISTERS, VDD, LEVELS, SPACING, period=period)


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
        CaptureStimulus([Slot.uniform(SETUP_RISE, 0.04, 0.04, {0: 0.1})], REGISTERS, VDD, LEVELS, SPACING)


def test_chained_slot_uses_the_previous_capture_as_its_preset():
    times = {0: 0.1, 1: 0.1}
    slots = [Slot.uniform(SETUP_RISE, 0.04, 0.04, times), Slot.uniform(HOLD_RISE, 0.04, 0.04, times, chained=True)]
    source = CaptureStimulus(slots, REGISTERS, VDD, LEVELS, SPACING, period=4.0)
    assert len(source.rising) == 1 + 2 + 1
    assert source.tested_edge(1) - source.tested_edge(0) == 4.0
    # Data rose for the setup probe, falls to the captured 0 half a period before the hold edge, then rises again
    assert [edge[1] for edge in source.transitions[0]] == [1, 0, 1]
    assert source.transitions[0][1][0] == source.tested_edge(1) - 2.0


def test_chain_without_its_preset_fails():
    times = {0: 0.1, 1: 0.1}
    slots = [Slot.uniform(SETUP_RISE, 0.04, 0.04, times), Slot.uniform(HOLD_FALL, 0.04, 0.04, times, chained=True)]
    with pytest.raises(StimulusError, match="chained"):
        CaptureStimulus(slots, REGISTERS, VDD, LEVELS, SPACING, period=4.0)
    with pytest.raises(StimulusError, match="first slot"):
        CaptureStimulus(slots[1:], REGISTERS, VDD, LEVELS, SPACING, period=4.0)


def test_period_fits_the_bracket_and_the_slowest_ramps():
    assert period_for([0.00125, 0.04], [0.00125, 0.04], LEVELS, BRACKET_ENDS_NS) == 4.0
    assert period_for([0.04, 2.0], [0.04, 2.0], LEVELS, BRACKET_ENDS_NS) == 10
    stimulus(times=(0.512, -0.512), clock_slew=2.0, data_slew=2.0, period=period_for([2.0], [2.0], LEVELS, BRACKET_ENDS_NS))
    # A narrower bracket shortens the full grid's period, so the search's own bracket must be handed in
    assert period_for([0.04, 2.0], [0.04, 2.0], LEVELS, [-0.2, 0.2]) == 9


def test_samples_sit_at_pushout_times_settled_clock_to_q():
    source = stimulus(SETUP_FALL)
    settled = {(index, 0.04, "fall"): 0.4 + index / 10 for index in (0, 1)}
    lines, names = source.measures({"clk0": "clk0"}, settled)
    at = next(line for line in lines if line.startswith(f".measure tran {names[(0, 1, 'at')]} "))
    assert float(at.split("AT=")[1].rstrip("n")) == pytest.approx(source.tested_edge(0) + PUSHOUT * 0.5)
    with pytest.raises(ConstraintError, match="no settled clock-to-Q"):
        source.measures({"clk0": "clk0"}, {(0, 0.04, "fall"): 0.4})


def test_ramp_points_share_a_lattice():
    first = ramp_points(10.0021, 0.375, 0.0, 1.8, SPACING)
    second = ramp_points(10.0037, 0.375, 0.0, 1.8, SPACING)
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
