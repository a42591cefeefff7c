"""Pin capacitance tests without ngspice"""

import dataclasses
import re

import pytest

from drat import capacitance, ngspice
from drat.capacitance import (CapacitanceError, Edge, bus_values, check_ratio, check_tails, check_unit,
                              edge_values, input_pins, plan, ramp_deck)
from drat.macro import Macro, pin_nodes
from drat.ngspice import RunError, parse

MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
CORNER = "tt_025C_1v80"
VDD = 1.8


@pytest.fixture(scope="module")
def macro():
    return Macro(MACRO, CORNER, build="build/test_capacitance")


def edges_of(pin, node):
    return [Edge(pin, node, True, 1.0), Edge(pin, node, False, 3.1)]


# Pins and decks

def test_input_pins_leave_out_outputs_and_supplies(macro):
    pins = input_pins(macro.ports_list, macro.macro.supplies)
    print("input pins", len(pins))
    assert len(pins) == 57
    assert {"clk0", "clk1", "csb0", "csb1", "web0", "addr1[7]", "din0[31]", "wmask0[0]"} <= set(pins)
    assert not [pin for pin in pins if pin.startswith("dout") or pin in ("vccd1", "vssd1")]
    groups = ngspice.interleave(pins, capacitance.DECKS)
    assert len(groups) == capacitance.DECKS
    assert sorted(pin for group in groups for pin in group) == sorted(pins)


def test_deck_has_one_source_per_pin_and_windows(macro):
    pins = input_pins(macro.ports_list, macro.macro.supplies)
    moving = ["addr0[3]", "clk1", "csb0"]
    text, edges = ramp_deck(macro, moving, [".ic v(xsram.x)=1.8"], "test")
    nodes = pin_nodes(macro.ports_list)
    for pin in pins:
        count = len(re.findall(rf"^V{re.escape(nodes[pin])} ", text, re.M))
        assert count == 1, f"{pin} has {count} sources"

    # Rise then fall on addr0[3], which rests low, with the reverse on csb0 in the same windows; the clock
    # moves alone afterwards
    step = capacitance.RAMP_NS + capacitance.SETTLE_NS
    lead = capacitance.LEAD_NS
    assert [(edge.pin, edge.direction) for edge in edges] == [
        ("addr0[3]", "rise"), ("csb0", "fall"), ("addr0[3]", "fall"), ("csb0", "rise"),
        ("clk1", "rise"), ("clk1", "fall")]
    for count, edge in zip((0, 0, 1, 1, 2, 3), edges):
        start, end = lead + count * step, lead + (count + 1) * step
        window = rf"^\.measure tran {edge.name} INTEG i\(v{edge.node}\) FROM={start:.6g}n TO={end:.6g}n$"
        tail = (rf"^\.measure tran tail_{edge.name} INTEG i\(v{edge.node}\) "
                rf"FROM={end - capacitance.TAIL_NS:.6g}n TO={end:.6g}n$")
        print("window", edge.name, start, end)
        assert re.search(window, text, re.M) and re.search(tail, text, re.M)
    assert len(re.findall(r"^\.measure", text, re.M)) == 12
    assert re.search(r"^Vcsb1 csb1 0 1\.8$", text, re.M) and re.search(r"^Vclk0 clk0 0 0$", text, re.M)
    assert ".ic v(xsram.x)=1.8" in text and "m=" not in text.split("* Macro")[1].split("*")[0]


def test_load_unit_is_one_pf(macro):
    check_unit(macro.header)
    header = dataclasses.replace(macro.header, units={"capacitive_load_unit": (1.0, "ff")})
    with pytest.raises(CapacitanceError, match="not \\(1, pF\\)"):
        check_unit(header)


def test_plan_starts_after_lead():
    edges = plan(["web0"], {"web0": "web0"})
    assert [edge.direction for edge in edges] == ["fall", "rise"]
    assert edges[0].start == capacitance.LEAD_NS


# Charge to capacitance

def test_charge_to_capacitance_unequal_rise_and_fall():
    values = {"rise_addr0_0": -4.5e-15, "tail_rise_addr0_0": -1e-19,
              "fall_addr0_0": 3.6e-15, "tail_fall_addr0_0": 2e-19}
    found, tails = edge_values(values, edges_of("addr0[0]", "addr0_0"), VDD)
    print("capacitance", found, "tails", tails)
    assert found["addr0[0]"]["rise"] == pytest.approx(2.5e-3)
    assert found["addr0[0]"]["fall"] == pytest.approx(2.0e-3)
    assert tails["addr0[0]"]["rise"] == pytest.approx(1e-19 / 4.5e-15)


def test_missing_measure_is_an_error():
    values = {"rise_addr0_0": -4.5e-15, "tail_rise_addr0_0": 0.0, "fall_addr0_0": 3.6e-15}
    with pytest.raises(CapacitanceError, match="no measure tail_fall_addr0_0"):
        edge_values(values, edges_of("addr0[0]", "addr0_0"), VDD)


@pytest.mark.parametrize("garbled", ["4.5e-15fF", None, float("nan")])
def test_garbled_value_is_an_error(garbled):
    values = {"rise_addr0_0": garbled, "tail_rise_addr0_0": 0.0, "fall_addr0_0": 3.6e-15, "tail_fall_addr0_0": 0.0}
    with pytest.raises(CapacitanceError, match="rise_addr0_0"):
        edge_values(values, edges_of("addr0[0]", "addr0_0"), VDD)


def test_garbled_log_line_is_a_missing_measure():
    log = "rise_addr0_0 = -4.5e-1.5 from= 1e-09 to= 3.1e-09\nfall_addr0_0 = 3.6e-15 from= 3.1e-09 to= 5.2e-09\n"
    with pytest.raises(RunError, match="missing, first rise_addr0_0"):
        parse(log, ["rise_addr0_0", "fall_addr0_0"], "deck0")


@pytest.mark.parametrize("rise, fall", [(0.0, 3.6e-15), (4.5e-15, 3.6e-15), (-4.5e-15, -3.6e-15)])
def test_zero_or_negative_capacitance_is_an_error(rise, fall):
    values = {"rise_addr0_0": rise, "tail_rise_addr0_0": 0.0, "fall_addr0_0": fall, "tail_fall_addr0_0": 0.0}
    with pytest.raises(CapacitanceError, match="not a positive value"):
        edge_values(values, edges_of("addr0[0]", "addr0_0"), VDD)


def test_unsettled_window_is_an_error():
    check_tails({"clk0": {"rise": 0.001, "fall": 0.0}})
    with pytest.raises(CapacitanceError, match="clk0 fall"):
        check_tails({"clk0": {"rise": 0.001, "fall": capacitance.TAIL_LIMIT * 1.5}})


# Bus values

@pytest.mark.parametrize("first, second", [(0.002, 0.003), (0.003, 0.002)])
def test_bus_takes_largest_bit(first, second):
    per_pin = {"addr0[0]": {"rise": first, "fall": second}, "addr0[1]": {"rise": second, "fall": first},
               "clk0": {"rise": 0.004, "fall": 0.005}}
    buses = bus_values(per_pin)
    print("buses", buses)
    assert buses == {"addr0": {"rise": 0.003, "fall": 0.003}, "clk0": {"rise": 0.004, "fall": 0.005}}


# Second method

@pytest.mark.parametrize("ratio, passes", [(0.699, False), (0.701, True), (1.42, True), (1.431, False)])
def test_ratio_limits(ratio, passes):
    small_signal = 0.002
    if passes:
        assert check_ratio(ratio * small_signal, small_signal) == pytest.approx(ratio)
    else:
        with pytest.raises(CapacitanceError, match="outside"):
            check_ratio(ratio * small_signal, small_signal)
