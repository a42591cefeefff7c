"""Read cut tests"""

import json
from pathlib import Path

import pytest

from drat.cut import CaptureCut, CutError, ReadCut, column_map, find_cells, switch_levels, write_cut
from drat.netlist import Device, Netlist

CASES = Path(__file__).parent / "cases"
ARRAY = CASES / "cut_array.sp"
MACRO = "toy_sram"
SUPPLIES = ("vccd1", "vssd1")
CELLS = "xbank0.xbitcell_array"
BIT_CELL_DEVICES = ("x0", "x4", "x3", "x7", "x1", "x9", "x5", "x8")


class StubCompiler:
    """Writes each device as one line of its own, so that the tests can read back nodes and multiplier."""

    def mosfet(self, name, nodes, model, params, multiplier):
        words = " ".join(f"{key}={value}" for key, value in sorted(params.items()) if key != "m")
        return f"M{name} {' '.join(nodes)} {model} {words} m={multiplier}"

    def cards_text(self):
        return ""


def netlist(old=None, new=""):
    """The case array, with one piece of text replaced if asked; the text must be present."""
    text = ARRAY.read_text()
    if old is not None:
        assert old in text, f"{old!r} is not in {ARRAY.name}"
        text = text.replace(old, new, 1)
    return Netlist.parse(text, ARRAY.name)


def column_zero_holds_one(row, column):
    return int(column == 0)


def cut(rows=(0,), pattern=column_zero_holds_one, background=0, source=None):
    return ReadCut(source or netlist(), MACRO, SUPPLIES, rows, pattern, background)


def split(line):
    """(name, drain, gate, source, body, multiplier) of a stub line."""
    words = line.split()
    return words[0][1:], words[1], words[2], words[3], words[4], int(words[-1].removeprefix("m="))


# Cells

def test_find_cells():
    cells = {cell.path.removeprefix(f"{CELLS}."): cell for cell in find_cells(netlist(), MACRO)}
    print("cells", {name: (cell.row, cell.column) for name, cell in cells.items()})
    assert {name: (cell.row, cell.column) for name, cell in cells.items()} == {
        "xbit_r0_c0": (0, 0), "xbit_r0_c1": (0, 1), "xbit_r1_c0": (1, 0), "xbit_r1_c1": (1, 1), "xrbc_1": (1, None)}
    assert cells["xbit_r1_c1"].ports["bl0"] == "xbank0.bl_0_1"
    assert cells["xbit_r1_c1"].word_lines() == ["xbank0.wl_0_1", "xbank0.wl_1_1"]
    assert cells["xrbc_1"].kind == "sky130_fd_bd_sram__openram_dp_cell_replica"


def test_cell_on_two_rows():
    source = netlist("Xbit_r1_c1 bl_0_1 br_0_1 bl_1_1 br_1_1 wl_0_1 wl_1_1",
                     "Xbit_r1_c1 bl_0_1 br_0_1 bl_1_1 br_1_1 wl_0_1 wl_1_0")
    with pytest.raises(CutError, match=r"xbit_r1_c1 sits on the word lines of rows \[0, 1\]"):
        find_cells(source, MACRO)


def test_unknown_row():
    with pytest.raises(CutError, match=r"toy_sram has no row \[2\]"):
        cut(rows=(0, 2))


# Stored data and folding

@pytest.mark.parametrize("pattern, levels", [
    (column_zero_holds_one, (1, 0)),
    (lambda row, column: int(column == 1), (0, 1)),
])
def test_storage_of_kept_rows(pattern, levels):
    nodes = cut(pattern=pattern).storage_nodes()
    assert nodes == {f"{CELLS}.xbit_r0_c0.q": levels[0], f"{CELLS}.xbit_r0_c0.q_bar": 1 - levels[0],
                     f"{CELLS}.xbit_r0_c1.q": levels[1], f"{CELLS}.xbit_r0_c1.q_bar": 1 - levels[1]}


@pytest.mark.parametrize("background, q, q_bar", [(0, "vssd1", "vccd1"), (1, "vccd1", "vssd1")])
def test_fold_map(background, q, q_bar):
    read = cut(background=background)
    cells = {cell.path: cell for cell in read.cells}
    folded = read.fold_map(cells[f"{CELLS}.xbit_r1_c0"])
    print(f"background {background}: {folded}")
    assert folded == {f"{CELLS}.xbit_r1_c0.q": q, f"{CELLS}.xbit_r1_c0.q_bar": q_bar,
                      "xbank0.wl_0_1": "vssd1", "xbank0.wl_1_1": "vssd1"}
    replica = read.fold_map(cells[f"{CELLS}.xrbc_1"])
    assert replica[f"{CELLS}.xrbc_1.q"] == "vssd1"


def test_dummy_on_folded_row():
    source = netlist(".ENDS\n\n.SUBCKT column_mux",
                     "Xdummy_r1 dbl_0 dbr_0 dbl_1 dbr_1 wl_0_1 wl_1_1 vdd gnd sky130_fd_bd_sram__openram_dp_cell_dummy\n"
                     ".ENDS\n\n.SUBCKT column_mux")
    with pytest.raises(CutError, match="xdummy_r1: a sky130_fd_bd_sram__openram_dp_cell_dummy cell"):
        cut(source=source).build(StubCompiler())


def test_dummy_on_kept_row():
    source = netlist(".ENDS\n\n.SUBCKT column_mux",
                     "Xdummy_r0 dbl_0 dbr_0 dbl_1 dbr_1 wl_0_0 wl_1_0 vdd gnd sky130_fd_bd_sram__openram_dp_cell_dummy\n"
                     ".ENDS\n\n.SUBCKT column_mux")
    read = cut(source=source)
    lines, report = read.build(StubCompiler())
    assert any(line.startswith(f"M{CELLS}.xdummy_r0.x6 ") for line in lines)
    assert (report.devices_full, report.kept_cells) == (41, 3)
    assert f"{CELLS}.xdummy_r0.q" not in read.storage_nodes()


# Build

def test_build_counts():
    lines, report = cut().build(StubCompiler())
    print("report", report.as_dict())
    assert report.devices_full == 39
    assert (report.kept_cells, report.folded_cells) == (2, 3)
    assert report.merged_lines == 14
    assert report.devices_cut == 19 + 14 == len(lines)
    assert report.rows == [0] and report.background == 0


def test_kept_rows_stay_whole():
    lines, _ = cut().build(StubCompiler())
    names = [split(line)[0] for line in lines]
    for column in (0, 1):
        for device in BIT_CELL_DEVICES:
            assert f"{CELLS}.xbit_r0_c{column}.{device}" in names
    assert "xbank0.xport_data0.xmux0.xmux_tx1" in names
    assert not any(".xbit_r1_" in name or ".xrbc_1." in name for name in names)
    access = next(line for line in lines if line.startswith(f"M{CELLS}.xbit_r0_c1.x3 "))
    assert split(access)[1:] == ("xbank0.bl_0_1", "xbank0.wl_0_0", f"{CELLS}.xbit_r0_c1.q", "vssd1", 1)
    sense = next(line for line in lines if line.startswith("Mxbank0.xport_data0.xsense "))
    assert split(sense)[-1] == 2


def test_folded_devices_merge():
    lines, _ = cut().build(StubCompiler())
    folded = [split(line) for line in lines if line.startswith("Mfold")]
    assert len(folded) == 14
    assert sum(device[-1] for device in folded) == 2 * len(BIT_CELL_DEVICES) + 4
    assert not any(node.startswith(f"{CELLS}.") for device in folded for node in device[1:5])
    by_nodes = {device[1:5]: device[-1] for device in folded}

    # Check the pull-downs of two bit cells and the replica as one line
    assert by_nodes[("vssd1", "vccd1", "vssd1", "vssd1")] == 3
    assert by_nodes[("vccd1", "vssd1", "vssd1", "vssd1")] == 2

    # Check word lines tied low on each column's access devices
    for column in (0, 1):
        assert by_nodes[("vssd1", "vssd1", f"xbank0.bl_0_{column}", "vssd1")] == 1
        assert by_nodes[("vccd1", "vssd1", f"xbank0.br_0_{column}", "vssd1")] == 1
    assert by_nodes[("vssd1", "vssd1", "xbank0.rbl_bl_0_0", "vssd1")] == 1


def test_merge_keeps_sizes_apart():
    source = netlist("X5 GND Q Q_bar GND sky130_fd_pr__special_nfet_latch W=0.21 L=0.15 m=1",
                     "X5 GND Q Q_bar GND sky130_fd_pr__special_nfet_latch W=0.42 L=0.15 m=1")
    _, report = cut(source=source).build(StubCompiler())
    assert report.merged_lines == 14
    _, report = cut(source=netlist("X1 GND VDD Q GND sky130_fd_pr__special_nfet_latch W=0.21",
                                   "X1 GND VDD Q GND sky130_fd_pr__special_nfet_latch W=0.42")).build(StubCompiler())
    assert report.merged_lines == 15


def test_all_rows_kept():
    lines, report = cut(rows=(1, 0)).build(StubCompiler())
    assert report.rows == [0, 1]
    assert report.devices_cut == report.devices_full == 39
    assert (report.kept_cells, report.folded_cells, report.merged_lines) == (5, 0, 0)


def test_write_cut(tmp_path):
    out = tmp_path / "cut" / f"{MACRO}.sp"
    _, report = write_cut(ARRAY, MACRO, SUPPLIES, [0], column_zero_holds_one, StubCompiler(), out)
    text = out.read_text()
    assert f".subckt {MACRO} dout0 vccd1 vssd1" in text
    assert text.rstrip().endswith(f".ends {MACRO}")
    sidecar = json.loads(out.with_suffix(".json").read_text())
    assert sidecar["devices_cut"] == report.devices_cut == 33
    assert sidecar["storage"][f"{CELLS}.xbit_r0_c0.q"] == 1
    print(f"wrote {out.name}: {report.devices_full} -> {report.devices_cut} device lines")


# Column map

def test_column_map():
    devices = list(netlist().flatten(MACRO))
    assert column_map(devices, 0) == {0: (0, 0), 1: (0, 1)}


def test_column_map_either_orientation():
    swapped = Device("xmux", "sky130_fd_pr__nfet_01v8",
                     ["xbank0.xport_data0.bl_out_3", "xbank0.sel0_1", "xbank0.bl_0_7", "vssd1"], {}, 1)
    straight = Device("xmux2", "sky130_fd_pr__nfet_01v8",
                      ["xbank0.bl_0_6", "xbank0.sel0_0", "xbank0.xport_data0.bl_out_3", "vssd1"], {}, 1)
    assert column_map([swapped, straight], 0) == {7: (3, 1), 6: (3, 0)}


def test_column_map_without_mux():
    devices = list(netlist().flatten(MACRO))
    with pytest.raises(CutError, match="port 1: no column multiplexer found"):
        column_map(devices, 1)


def test_column_map_gate_is_no_select():
    source = netlist("Xmux1 bl_1 sel_1 bl_out_0 gnd column_mux", "Xmux1 bl_1 gnd bl_out_0 gnd column_mux")
    with pytest.raises(CutError, match="gate vssd1 is no column select"):
        column_map(list(source.flatten(MACRO)), 0)


# Capture cut

CAPTURE = CASES / "capture_registers.sp"


def capture(old=None, new=""):
    text = CAPTURE.read_text()
    if old is not None:
        assert old in text, f"{old!r} is not in {CAPTURE.name}"
        text = text.replace(old, new, 1)
    return CaptureCut(Netlist.parse(text, CAPTURE.name), "toy_macro", SUPPLIES)


def test_capture_cut_keeps_registers_clock_drivers_and_their_loads():
    lines, report = capture().build(StubCompiler())
    names = {split(line)[0] for line in lines}
    print("kept", sorted(names))
    registers = {f"xdff{bit}.x{number}" for bit in (0, 1) for number in range(1000, 1004)}
    drivers = {f"xclkbuf.xinv{stage}.x{number}" for stage in (1, 2) for number in (0, 1)}
    loads = {"xload0.x0", "xload0.x1", "xclock_load.x0", "xclock_load.x1"} | {f"xload1.x{number}" for number in range(4)}
    assert names == registers | drivers | loads
    assert (report.registers, report.clock_drivers, report.loads) == (2, 4, 8)


def test_capture_cut_ties_inputs_that_nothing_in_it_drives():
    lines, report = capture().build(StubCompiler())
    assert report.tied_inputs == ["enable"]
    gates = {split(line)[0]: split(line)[2] for line in lines}
    assert gates["xload1.x1"] == "vssd1" and gates["xload1.x3"] == "vssd1"


def test_capture_cut_registers_and_clock_pin():
    cut = capture()
    assert [(register.data, register.output, register.clock) for register in cut.registers] == [
        ("addr0[0]", "a0[0]", "clk_buf0"), ("addr0[1]", "a0[1]", "clk_buf0")]
    assert cut.clock_pin("clk_buf0") == "clk0"


def test_capture_cut_uses_only_the_pins_it_touches():
    cut = capture()
    lines, _ = cut.build(StubCompiler())
    assert cut.used_ports(lines) == ["addr0[0]", "addr0[1]", "clk0", "vccd1", "vssd1"]


def test_register_fed_from_inside_the_macro_fails():
    with pytest.raises(CutError, match="no pin"):
        capture("Xdff1 addr0[1] a0[1]", "Xdff1 decoded a0[1]")


def test_macro_without_registers_fails():
    with pytest.raises(CutError, match="no sky130_fd_bd_sram__openram_dff"):
        capture(".subckt sky130_fd_bd_sram__openram_dff D Q CLK VDD GND", ".subckt other_dff D Q CLK VDD GND")


def test_clock_without_driver_fails():
    with pytest.raises(CutError, match="no driver"):
        capture("Xclkbuf clk0 clk_buf0 vccd1 vssd1 clock_driver", "").build(StubCompiler())


# Fold of the row decoders and word-line drivers

DECODER = CASES / "cut_decoder.sp"


def decoder_cut(addressed=None, rows=(0, 3), old=None, new=""):
    text = DECODER.read_text()
    if old is not None:
        assert old in text, f"{old!r} is not in {DECODER.name}"
        text = text.replace(old, new, 1)
    source = Netlist.parse(text, DECODER.name)
    return ReadCut(source, "toy_decoder", SUPPLIES, rows, column_zero_holds_one,
                   addressed={0: 6} if addressed is None else addressed)


def test_row_gates_of_unkept_rows_fold():
    lines, report = decoder_cut().build(StubCompiler())
    names = [split(line)[0] for line in lines]
    print("report", report.as_dict())
    assert report.folded_row_gates == 2 * 12 and report.devices_full == 84
    assert not any(".xdec_and_1." in name or ".xwl_driver_and2." in name for name in names)
    for row in (0, 3):
        assert f"xbank0.xport_address0.xrow_decoder.xdec_and_{row}.xnand.xnmos1" in names
        assert f"xbank0.xport_address0.xwordline_driver.xwl_driver_and{row}.xinv.xpinv_pmos" in names


def test_folded_gates_still_load_the_word_line_enable():
    lines, _ = decoder_cut().build(StubCompiler())
    folded = [split(line) for line in lines if line.startswith("Mfold")]
    enable = [device for device in folded if device[2] == "wl_en0"]
    print(enable)
    # One p and one n device of each of the two folded drivers, channel shorted to its own rail
    assert sorted((device[1], device[3], device[-1]) for device in enable) == [("vccd1", "vccd1", 2),
                                                                              ("vssd1", "vssd1", 2)]


def test_folded_gates_hold_the_levels_of_the_read():
    lines, _ = decoder_cut().build(StubCompiler())
    folded = {split(line)[1:5]: split(line)[-1] for line in lines if line.startswith("Mfold")}
    # Row 1 decodes address bit 1 high: its top n device sits between its output and the inner node, both high
    assert folded[("vccd1", "a0[1]", "vccd1", "vssd1")] == 1
    # Row 2's lower n device conducts, so its inner node is low
    assert folded[("vssd1", "a0[2]", "vssd1", "vssd1")] == 1
    # No folded device joins the two rails through a gate that conducts while the ports read
    for (drain, gate, source, _), count in folded.items():
        if {drain, source} == set(SUPPLIES) and gate not in SUPPLIES:
            assert gate.endswith("inbar_0") or gate.endswith("inbar_1"), gate


def test_row_gates_stay_without_an_address():
    lines, report = decoder_cut(addressed={}).build(StubCompiler())
    assert report.folded_row_gates == 0
    assert any(line.startswith("Mxbank0.xport_address0.xrow_decoder.xdec_and_1.") for line in lines)


def test_address_of_an_unkept_row_fails():
    with pytest.raises(CutError, match=r"decodes to rows \[1\], not one kept row"):
        decoder_cut(addressed={0: 2}).build(StubCompiler())


def test_decoder_input_without_a_level_fails():
    cut = decoder_cut(old="Xpre_inv_1 addr_1 inbar_1 vdd gnd pinv", new="Xpre_inv_1 mode inbar_1 vdd gnd pinv")
    with pytest.raises(CutError, match="input .*mode has no level"):
        cut.build(StubCompiler())


def nand2(a, b):
    return [Device("p1", "sky130_fd_pr__pfet_01v8", ["z", a, "vdd", "vdd"], {}, 1),
            Device("p2", "sky130_fd_pr__pfet_01v8", ["z", b, "vdd", "vdd"], {}, 1),
            Device("n1", "sky130_fd_pr__nfet_01v8", ["z", a, "mid", "gnd"], {}, 1),
            Device("n2", "sky130_fd_pr__nfet_01v8", ["mid", b, "gnd", "gnd"], {}, 1)]


@pytest.mark.parametrize("a, b, z, mid", [(0, 0, 1, None), (1, 0, 1, 1), (0, 1, 1, 0), (1, 1, 0, 0)])
def test_switch_levels_of_a_nand(a, b, z, mid):
    levels = switch_levels(nand2("a", "b"), {"a": a, "b": b}, "vdd", "gnd")
    assert levels["z"] == z and levels.get("mid") == mid


def test_switch_levels_conflict_and_unknown_device_fail():
    short = [Device("n", "sky130_fd_pr__nfet_01v8", ["vdd", "a", "gnd", "gnd"], {}, 1)]
    with pytest.raises(CutError, match="both levels"):
        switch_levels(short, {"a": 1}, "vdd", "gnd")
    with pytest.raises(CutError, match="neither"):
        switch_levels([Device("r", "res", ["vdd", "a", "gnd", "gnd"], {}, 1)], {"a": 1}, "vdd", "gnd")
