"""Constraint grid, search results and Liberty arc tests"""

import json

import pytest

from drat.capture import PROBES, ConstraintError, Register
from drat.constraints import Constraints, arcs_by_pin
from drat.macro import Macro
from drat.table import Table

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



# Earlier search results

@pytest.fixture(scope="module")
def searcher(tmp_path_factory):
    macro = Macro("sky130_sram_1kbyte_1rw1r_32x256_8", "tt_025C_1v80", build=str(tmp_path_factory.mktemp("constraints")))
    return Constraints(macro, "kit")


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
    full = Constraints(searcher.macro, "full")
    assert full.clock_slews == full.data_slews == [0.00125, 0.005, 0.04, 0.3, 2.0]
    assert full.period == 10
    with pytest.raises(ConstraintError, match="unknown constraint grid"):
        Constraints(searcher.macro, "nogrid")
