"""Macro-at-a-corner tests without ngspice"""

import pytest

from drat import macro as macro_module
from drat.header import max_clock_slew, read_cell_library_header, read_macro_header
from drat.kit import Kit, KitError
from drat.macro import Macro, MacroError, hold_lines, read_grid

MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def macro():
    return Macro(MACRO, CORNER, build="build/test_macro")


def test_grid_holds_kit_indices_and_slew_limit(macro):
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


def test_slew_above_limit_is_an_error(macro, monkeypatch):
    monkeypatch.setattr(macro_module, "EXTRA_SLEWS", (2.0001,))
    with pytest.raises(MacroError, match="above the limit"):
        read_grid(macro.header, macro.cell_header)


def test_holds_tie_each_node_to_its_rail():
    lines = hold_lines({"xbank0.cell_a.q": 1, "xbank0.cell_a.q_bar": 0}, ("vccd1", "vssd1"))
    print("\n".join(lines))
    assert lines[0].startswith(".model storage_hold sw") and "PWL(0 1 1p 0)" in lines[1]
    assert lines[2] == "Shold0 xsram.xbank0.cell_a.q vccd1 hold 0 storage_hold"
    assert lines[3] == "Shold1 xsram.xbank0.cell_a.q_bar vssd1 hold 0 storage_hold"


def test_hold_of_bad_level_or_nothing_fails():
    with pytest.raises(MacroError, match="level 2"):
        hold_lines({"q": 2}, ("vccd1", "vssd1"))
    with pytest.raises(MacroError, match="no storage node"):
        hold_lines({}, ("vccd1", "vssd1"))


def test_netlist_choice_fails_without_cut_or_kind(tmp_path):
    chosen = Macro(MACRO, CORNER, build=str(tmp_path))
    with pytest.raises(MacroError, match="no read cut"):
        chosen.netlist_of("cut")
    with pytest.raises(MacroError, match="unknown netlist schematic"):
        chosen.netlist_of("schematic")


def test_instance_line_of_the_macro_and_of_another_cut(macro):
    ports = macro.ports_list
    line = macro.instance_line()
    print(line)
    assert line.startswith("xsram ") and line.endswith(f" {MACRO}")
    assert "addr0_7" in line and "vccd1" in line and "[" not in line
    other = macro.instance_line(["clk0", "addr0[1]", "vssd1"], f"{MACRO}_capture")
    assert other == f"xsram clk0 addr0_1 vssd1 {MACRO}_capture"
    assert len(line.split()) == len(ports) + 2


def test_unknown_corner():
    with pytest.raises(KitError):
        Macro(MACRO, "nokit")
