"""Read-cycle stimulus tests"""

import pytest

from drat.stimulus import (FIRST_EDGE_NS, IDLE_CYCLES, IDLE_SLEW_NS, TAIL_CYCLES, Port, ReadStimulus, StimulusError, full_ramp,
                           low_limit)

THRESHOLDS = {"slew_lower": 10.0, "slew_upper": 90.0, "input": 50.0, "output": 50.0}
VDD = 1.8
BITS = 4


def port(number=0, row=5, bits=BITS):
    """Two-column mux: column 2b holds bit b at select 0, column 2b + 1 at select 1."""
    columns = {2 * bit + select: (bit, select) for bit in range(bits) for select in (0, 1)}
    return Port(number, row, columns, bits, address_bits=4, writes=number == 0)


def stimulus(slews=(0.1, 0.6, 1.2), loads=(0.01, 0.05), **keywords):
    return ReadStimulus([port(0), port(1, row=2)], slews, loads, VDD, THRESHOLDS, **keywords)


def pins(bits=BITS):
    nodes = {}
    for number in (0, 1):
        for name in ("clk", "csb", "web"):
            nodes[f"{name}{number}"] = f"{name}{number}"
        for bit in range(4):
            nodes[f"addr{number}[{bit}]"] = f"addr{number}_{bit}"
        for bit in range(bits):
            nodes[f"dout{number}[{bit}]"] = f"dout{number}_{bit}"
    nodes["din0[0]"] = "din0_0"
    nodes["wmask0[0]"] = "wmask0_0"
    return nodes


# Ramp conversion

def test_full_ramp():
    assert full_ramp(0.8, 10, 90) == pytest.approx(1.0)
    assert full_ramp(0.6, 20, 80) == pytest.approx(1.0)
    assert full_ramp(1.0, 0, 100) == pytest.approx(1.0)


def test_low_limit():
    assert low_limit(1.8) == pytest.approx(0.18)


# Port

def test_port_addresses_and_word():
    read = port(row=5)
    assert read.mux == 2
    assert [read.address(select) for select in (0, 1)] == [10, 11]
    assert read.word(0) == [1, 0, 1, 0]
    assert read.word(1) == [0, 1, 0, 1]
    for column, (bit, select) in read.column_map.items():
        assert read.stored(column) == read.word(select)[bit]


# Clock

def crossing(points, level, after, falling):
    """Time at which the PWL first crosses level after the given time."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t1 <= after or v0 == v1:
            continue
        if (v0 > level >= v1) if falling else (v0 < level <= v1):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"no crossing of {level} V after {after} ns")


def test_clock_falling_edges_keep_their_slew_and_middle():
    slews = (0.00125, 0.6, 2.0)
    stim = stimulus(slews)
    points = stim.clock_points()
    for cycle, slew in enumerate(slews):
        middle = stim.cycle_start(cycle) + stim.high
        after = middle - 2.6
        upper, half, lower = (crossing(points, share * VDD, after, True) for share in (0.9, 0.5, 0.1))
        print(f"cycle {cycle}: fall at {half} ns, slew {lower - upper:.6g} ns")
        assert half == pytest.approx(middle, abs=1e-9)
        assert lower - upper == pytest.approx(slew, rel=1e-9)


def test_clock_corners_are_chamfered():
    stim = stimulus((2.0,))
    points = stim.clock_points()
    middle = stim.cycle_start(0) + stim.high
    ramp = full_ramp(2.0, 10, 90)
    end = middle + ramp / 2
    # The fall ends at half its slope over 5 % of the ramp on either side of the corner
    assert any(abs(time - (end - 0.05 * ramp)) < 1e-12 and abs(volts - 0.05 * VDD) < 1e-12 for time, volts in points)
    assert any(abs(time - (end + 0.05 * ramp)) < 1e-12 and volts == 0.0 for time, volts in points)
    assert not any(abs(time - end) < 1e-12 for time, _ in points)


def test_thresholds_inside_the_chamfer_fail():
    with pytest.raises(StimulusError, match="chamfers"):
        ReadStimulus([port(0)], (0.1,), (0.01,), VDD, dict(THRESHOLDS, slew_lower=5.0))


def test_clock_rising_edge_keeps_cycle_slew():
    slews = (0.1, 0.6, 1.2)
    stim = stimulus(slews)
    rising = [edge for edge in stim.edges if edge.rising]
    by_time = {edge.time: edge.slew for edge in rising}
    for cycle, slew in enumerate(slews):
        assert by_time[stim.cycle_start(cycle + 1)] == slew
    assert by_time[stim.cycle_start(-IDLE_CYCLES)] == IDLE_SLEW_NS


def test_clock_points_rise_in_time():
    points = stimulus().clock_points()
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert len(points) == 1 + 8 * (IDLE_CYCLES + 3 + TAIL_CYCLES)


def test_ramp_limit_of_high_phase():
    # 2.5 ns is half of the 5 ns phase, so a 10/90 slew of 2.0 ns just fits
    stimulus((0.1, 1.999))
    with pytest.raises(StimulusError, match="does not fit"):
        stimulus((0.1, 2.001))


@pytest.mark.parametrize("high", [3.0, 7.0])
def test_ramp_limit_of_shorter_phase(high):
    stimulus((1.199,), high=high)
    with pytest.raises(StimulusError, match="does not fit"):
        stimulus((1.201,), high=high)


def test_no_slews_or_loads():
    with pytest.raises(StimulusError, match="at least one"):
        stimulus(slews=())
    with pytest.raises(StimulusError, match="at least one"):
        stimulus(loads=())


# Loads

def test_loads_per_bits():
    stimulus(loads=(0.01, 0.05))
    with pytest.raises(StimulusError, match="3 loads need 6 dout bits"):
        stimulus(loads=(0.01, 0.05, 0.1))


def test_loads_alternate_by_bit_pairs():
    stim = ReadStimulus([port(bits=8)], (0.1,), (0.01, 0.05), VDD, THRESHOLDS)
    assert [stim.load_of(bit) for bit in range(8)] == [0.01, 0.01, 0.05, 0.05, 0.01, 0.01, 0.05, 0.05]
    lines = stim.load_lines(pins(8))
    assert lines[0] == "Cload_0_0 dout0_0 0 0.01p"
    assert lines[3] == "Cload_0_3 dout0_3 0 0.05p"


# Commands

def test_commands_idle_then_alternate():
    stim = stimulus((0.1, 0.6, 1.2))
    read = port(row=5)
    commands = stim.commands(read)
    print("commands", commands)
    assert commands[:IDLE_CYCLES] == [(1, 10)] * IDLE_CYCLES
    assert commands[IDLE_CYCLES:IDLE_CYCLES + 3] == [(0, 10), (0, 11), (0, 10)]
    assert commands[IDLE_CYCLES + 3:] == [(0, 11)] + [(1, 11)] * (TAIL_CYCLES - 1)


def test_deselect_after_last_read():
    stim = stimulus((0.1, 0.6), deselect_after=True)
    commands = stim.commands(port(row=5))
    print("commands", commands)
    assert commands[IDLE_CYCLES:IDLE_CYCLES + 2] == [(0, 10), (0, 11)]
    assert commands[IDLE_CYCLES + 2:] == [(1, 10)] * TAIL_CYCLES


def test_select_pwl_changes_before_edge():
    stim = stimulus((0.1, 0.6))
    levels = [csb for csb, _ in stim.commands(port())]
    points = stim.input_points(levels)
    # The input starts at the first command's level and moves a quarter period before the edge that takes
    # the first new level
    assert points[0] == (0.0, levels[0] * VDD)
    first_new = next(number for number in range(1, len(levels)) if levels[number] != levels[number - 1])
    change = stim.cycle_start(first_new - stim.lead) - stim.period / 4
    assert points[1:3] == [(change, levels[0] * VDD), (change + 0.05, levels[first_new] * VDD)]


def test_sources():
    lines = stimulus((0.1,)).sources(pins())
    names = [line.split()[0] for line in lines]
    assert names[:2] == ["Vclk0", "Vcsb0"]
    assert "Vaddr1_3" in names
    assert "Vweb0" in names and "Vweb1" not in names
    assert "Vdin0_0" in names and "Vwmask0_0" in names


# Measures

def test_measures_by_stored_bit():
    stim = stimulus((0.1, 0.6))
    lines, found = stim.measures(pins())
    assert len(lines) == len(found)
    names = {measure.name for measure in found}
    for number in (0, 1):
        for cycle in (0, 1):
            for bit in range(BITS):
                tag = f"p{number}_b{bit}_c{cycle}"
                if (bit + cycle) % 2 == 0:
                    assert {f"acc_{tag}", f"accs_{tag}", f"rel_{tag}", f"rels_{tag}"} <= names
                    assert f"low_{tag}" not in names
                else:
                    assert f"low_{tag}" in names
                    assert f"acc_{tag}" not in names
    kinds = [measure.kind for measure in found]
    assert kinds.count("low") == 8
    assert kinds.count("access") == kinds.count("release") == 8
    print(f"{len(found)} measures, {kinds.count('low')} low")


def test_measure_lines_carry_cycle_slew_and_load():
    stim = stimulus((0.1, 0.6))
    lines, found = stim.measures(pins())
    access = next(measure for measure in found if measure.name == "acc_p0_b3_c1")
    assert (access.slew, access.load, access.bit, access.cycle) == (0.6, 0.05, 3, 1)
    line = next(line for line in lines if line.startswith(".measure tran acc_p0_b3_c1 "))
    assert "TRIG v(clk0) VAL=0.9" in line and "FALL=1" in line
    assert "TARG v(dout0_3) VAL=0.9" in line
    low = next(line for line in lines if line.startswith(".measure tran low_p1_b0_c1 "))
    rise_from = stim.cycle_start(2) - full_ramp(0.6, 10, 90) / 2 - 0.01
    assert low.endswith(f"FIND v(dout1_0) AT={rise_from:.6g}n")


# Read-back cycle and stages

def test_readback_reads_opposite_select_before_measured_cycles():
    stim = stimulus((0.1, 0.6), readback=True)
    commands = stim.commands(port(row=5))
    print("commands", commands)
    assert commands[:IDLE_CYCLES] == [(1, 10)] * IDLE_CYCLES
    assert commands[IDLE_CYCLES] == (0, 11)
    assert commands[IDLE_CYCLES + 1:IDLE_CYCLES + 3] == [(0, 10), (0, 11)]
    assert stim.cycle_start(0) == FIRST_EDGE_NS + (IDLE_CYCLES + 1) * stim.period


def test_readback_samples_every_bit_at_end_of_access_phase():
    stim = stimulus((0.1,), readback=True)
    lines, found = stim.measures(pins())
    samples = [measure for measure in found if measure.kind == "readback"]
    assert len(samples) == 2 * BITS
    expected = port().word(1)
    assert [measure.expected for measure in samples if measure.port == 0] == expected
    at = stim.cycle_start(0) - full_ramp(IDLE_SLEW_NS, 10, 90) / 2 - 0.01
    line = next(line for line in lines if line.startswith(".measure tran rb_p1_b2 "))
    assert line.endswith(f"FIND v(dout1_2) AT={at:.6g}n")


def test_no_readback_measures_without_readback():
    _, found = stimulus((0.1,)).measures(pins())
    assert not [measure for measure in found if measure.kind == "readback"]


def test_stage_measures_on_selected_lines():
    stages = {0: {"word_line": "x.wl_0_5", "sense_enable": "x.s_en0"}}
    stim = stimulus((0.1, 0.6), stages=stages)
    lines, found = stim.measures(pins())
    kinds = [measure.kind for measure in found]
    assert kinds.count("word_line") == kinds.count("sense_enable") == 2
    assert kinds.count("sense_to_dout") == kinds.count("access") // 2
    assert not [measure for measure in found if measure.kind in ("word_line", "sense_to_dout") and measure.port == 1]
    word_line = next(line for line in lines if line.startswith(".measure tran wl_p0_c1 "))
    assert "TRIG v(clk0) VAL=0.9" in word_line and "FALL=1" in word_line and "TARG v(x.wl_0_5) VAL=0.9" in word_line
    sense = next(line for line in lines if line.startswith(".measure tran sd_p0_b1_c1 "))
    assert "TRIG v(x.s_en0) VAL=0.9" in sense and "TARG v(dout0_1) VAL=0.9" in sense


def test_stop_after_last_release():
    stim = stimulus((0.1, 0.6, 1.2))
    assert stim.stop == stim.cycle_start(4)
    assert stim.edges[-1].time >= stim.stop
