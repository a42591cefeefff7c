"""Characterisation tests without ngspice"""

import dataclasses
from pathlib import Path

import pytest

from drat import characterize
from drat.characterize import (CharacterizeError, Characterizer, Grid, leave_out_rows, read_grid,
                               slew_groups)
from drat.header import max_clock_slew, read_cell_library_header, read_macro_header
from drat.kit import Kit
from drat.ngspice import Result
from drat.stimulus import Measure
from drat.table import Table

MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
CORNER = "tt_025C_1v80"
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def characterizer():
    return Characterizer(MACRO, CORNER, build="build/test_characterize")


def test_grid_holds_kit_indices_and_slew_limit(characterizer):
    kit = Kit()
    header = read_macro_header(kit.macro_liberty(MACRO))
    cells = read_cell_library_header(kit.cell_library(CORNER))
    grid = read_grid(header, cells)
    slews, loads, _ = header.kit_tables[("dout0", "clk0", "falling_edge", "cell_rise")]
    print("grid", grid)
    assert set(slews) <= set(grid.slews) and set(loads) <= set(grid.loads)
    assert max_clock_slew(header, cells) == pytest.approx(2.0)
    assert grid.slews[-1] == pytest.approx(2.0)
    assert grid.slews == sorted(grid.slews) and grid.loads == sorted(grid.loads)


def test_slew_above_limit_is_an_error(characterizer, monkeypatch):
    monkeypatch.setattr(characterize, "EXTRA_SLEWS", (2.0001,))
    with pytest.raises(CharacterizeError, match="above the limit"):
        read_grid(characterizer.header, characterizer.cell_header)


def test_slew_groups_interleave():
    assert slew_groups([1, 2, 3, 4, 5]) == [[1, 3, 5], [2, 4]]
    assert slew_groups([1]) == [[1]]


def test_leave_out_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"arc:{MACRO}/{CORNER}/dout0/falling_edge  median error +250 %\n"
                       f"arc:{MACRO}/ss_100C_1v60/dout1/falling_edge  another corner\n"
                       "setup-hold:x  not built yet\n")
    assert leave_out_rows(pending, MACRO, CORNER) == {("dout0", "falling_edge"): "median error +250 %"}


def test_leave_out_row_garbled(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"arc:{MACRO}/{CORNER}/dout0  no timing type\n")
    with pytest.raises(CharacterizeError, match="is not"):
        leave_out_rows(pending, MACRO, CORNER)


def test_leave_out_list_missing(tmp_path):
    with pytest.raises(CharacterizeError, match="no pending list"):
        leave_out_rows(tmp_path / "absent", MACRO, CORNER)


def fake_tables(grid):
    tables = {}
    for port in (0, 1):
        for kind in ("access", "access_slew", "release", "release_slew"):
            values = [[1 + i + 0.1 * j for j in range(len(grid.loads))] for i in range(len(grid.slews))]
            tables[(port, kind)] = Table(grid.slews, grid.loads, values)
    return tables


# Unequal rise and fall on every input pin and bus of the macro header
def fake_capacitances(characterizer):
    return {info.name: {"rise": 0.005, "fall": 0.003} for info in characterizer.header.pins
            if info.clock or info.direction == "input"}


def test_input_pins_carry_capacitance(characterizer):
    model = characterizer.model(fake_tables(characterizer.grid), "drat test", {}, fake_capacitances(characterizer))
    pins = {pin.name: pin for pin in model.pins}
    print({name: (pin.rise_capacitance, pin.fall_capacitance) for name, pin in pins.items()})
    assert (pins["addr0"].rise_capacitance, pins["addr0"].fall_capacitance) == (0.005, 0.003)
    assert pins["clk1"].capacitance == pytest.approx(0.004)
    assert pins["dout0"].capacitance is None


def test_input_pin_without_capacitance_fails(characterizer):
    capacitances = fake_capacitances(characterizer)
    del capacitances["wmask0"]
    with pytest.raises(CharacterizeError, match="no capacitance of input pin wmask0"):
        characterizer.model(fake_tables(characterizer.grid), "drat test", {}, capacitances)


def arcs_of(model, pin):
    return [arc.timing_type for arc in next(p for p in model.pins if p.name == pin).arcs]


def test_both_read_arcs_or_neither(characterizer):
    tables = fake_tables(characterizer.grid)
    whole = characterizer.model(tables, "drat test", {}, fake_capacitances(characterizer))
    assert arcs_of(whole, "dout0") == ["falling_edge", "rising_edge"]
    release = next(pin for pin in whole.pins if pin.name == "dout1").arcs[1]
    assert (release.when, release.sdf_cond) == ("!csb1", "csb1 == 1'b0")
    assert len(whole.notes) == 4 and "(when !csb1)" in whole.notes[3]
    for dropped in ("falling_edge", "rising_edge"):
        model = characterizer.model(tables, "drat test", {("dout0", dropped): "missed"},
                                    fake_capacitances(characterizer))
        print("left out", dropped, "->", arcs_of(model, "dout0"), arcs_of(model, "dout1"))
        assert arcs_of(model, "dout0") == []
        assert arcs_of(model, "dout1") == ["falling_edge", "rising_edge"]
        assert [note.split()[0] for note in model.notes] == ["dout1", "dout1"]


def measured(characterizer, values, kinds):
    """One job whose measures hold the given values, on every grid point of port 0 and 1."""
    measures, numbers = [], {}
    for port in (0, 1):
        for slew in characterizer.grid.slews:
            for load in characterizer.grid.loads:
                for kind in kinds:
                    name = f"{kind}_{port}_{slew}_{load}"
                    measures.append(Measure(name, kind, port, 0, 0, slew, load))
                    numbers[name] = values.get(kind, 1e-9)
    characterizer.jobs = [(Path("run"), list(numbers), measures)]
    return [Result(Path("run"), numbers, 1.0, 1.0)]


KINDS = ("access", "access_slew", "release", "release_slew")


def test_tables_from_measures(characterizer):
    results = measured(characterizer, {"access": 1.5e-9}, KINDS + ("low",))
    tables, spread = characterizer.tables(results)
    assert tables[(0, "access")].values[0][0] == pytest.approx(1.5)


def test_bit_that_must_read_zero_rises(characterizer):
    results = measured(characterizer, {"low": 0.1 * 1.8 + 0.001}, KINDS + ("low",))
    with pytest.raises(CharacterizeError, match="must read 0"):
        characterizer.tables(results)


def test_bit_just_under_low_limit_passes(characterizer):
    results = measured(characterizer, {"low": 0.1 * 1.8 - 0.001}, KINDS + ("low",))
    characterizer.tables(results)


def test_missing_grid_point_is_an_error(characterizer):
    results = measured(characterizer, {}, ("access", "access_slew", "release"))
    with pytest.raises(CharacterizeError, match="no release_slew sample"):
        characterizer.tables(results)


def test_negative_time_is_an_error(characterizer):
    results = measured(characterizer, {"release": -1e-12}, KINDS)
    with pytest.raises(CharacterizeError, match="not a positive time"):
        characterizer.tables(results)


def test_unknown_corner():
    from drat.kit import KitError
    with pytest.raises(KitError):
        Characterizer(MACRO, "nokit")
