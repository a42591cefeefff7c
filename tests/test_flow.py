"""Flow tests without ngspice"""

import json

import pytest

from drat.flow import UNBUILT_KINDS, FlowError, left_out_notes, library_model, slew_ends
from drat.macro import Macro
from drat.pending import PendingError, first_clause, leave_out_rows
from drat.liberty import Pin, TimingArc, read_tables, write_liberty
from drat.table import Table

MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def macro():
    return Macro(MACRO, CORNER, build="build/test_flow")


def test_leave_out_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"arc:{MACRO}/{CORNER}/dout0/falling_edge  median error +250 %\n"
                       f"arc:{MACRO}/ss_100C_1v60/dout1/falling_edge  another corner\n"
                       "setup-hold:x  not built yet\n")
    assert leave_out_rows(pending, MACRO, CORNER) == {("dout0", "falling_edge"): "median error +250 %"}


def test_leave_out_row_garbled(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"arc:{MACRO}/{CORNER}/dout0  no timing type\n")
    with pytest.raises(PendingError, match="is not"):
        leave_out_rows(pending, MACRO, CORNER)


def test_leave_out_list_missing(tmp_path):
    with pytest.raises(PendingError, match="no pending list"):
        leave_out_rows(tmp_path / "absent", MACRO, CORNER)


def fake_tables(grid):
    tables = {}
    for port in (0, 1):
        for kind in ("access", "access_slew", "release", "release_slew"):
            values = [[1 + i + 0.1 * j for j in range(len(grid.loads))] for i in range(len(grid.slews))]
            tables[(port, kind)] = Table(grid.slews, grid.loads, values)
    return tables


HISTORY = {0: {"chosen": {"access": {"WO": 5, "RS": 30}, "release": {"WS": 35}},
              "reproducing": {"before": {"case": "RS", "within": 35, "points": 35},
                              "after": {"case": "WS", "within": 35, "points": 35}}},
           1: {"chosen": {"access": {"D": 35}, "release": {"SW": 10, "OW": 25}},
               "reproducing": {"before": {"case": "D", "within": 35, "points": 35},
                               "after": {"case": "OW", "within": 33, "points": 35}}}}


# Unequal rise and fall on every input pin and bus of the macro header
def fake_capacitances(macro):
    return {info.name: {"rise": 0.005, "fall": 0.003} for info in macro.header.pins
            if info.clock or info.direction == "input"}


def test_input_pins_carry_capacitance(macro):
    model = library_model(macro, fake_tables(macro.grid), "drat test", {}, fake_capacitances(macro), history=HISTORY)
    pins = {pin.name: pin for pin in model.pins}
    print({name: (pin.rise_capacitance, pin.fall_capacitance) for name, pin in pins.items()})
    assert (pins["addr0"].rise_capacitance, pins["addr0"].fall_capacitance) == (0.005, 0.003)
    assert pins["clk1"].capacitance == pytest.approx(0.004)
    assert pins["dout0"].capacitance is None


def test_input_pin_without_capacitance_fails(macro):
    capacitances = fake_capacitances(macro)
    del capacitances["wmask0"]
    with pytest.raises(FlowError, match="no capacitance of input pin wmask0"):
        library_model(macro, fake_tables(macro.grid), "drat test", {}, capacitances, history=HISTORY)


KIT_SLEWS = [0.00125, 0.005, 0.04]


def constraint_arcs(clock, clock_slews, data_slews, offset=0.1):
    values = [[offset + 0.01 * i + 0.001 * j for j in range(len(data_slews))] for i in range(len(clock_slews))]
    return [TimingArc(clock, timing_type, {name: Table(clock_slews, data_slews, values)
                                           for name in ("rise_constraint", "fall_constraint")})
            for timing_type in ("setup_rising", "hold_rising")]


def limits_of(model):
    return {pin.name: pin.max_transition for pin in model.pins if pin.max_transition is not None}


def test_clock_limit_from_written_tables(macro):
    # Read arcs to the grid's last clock slew and constraints at the kit's indices on both clocks
    whole = {"csb0": constraint_arcs("clk0", KIT_SLEWS, KIT_SLEWS), "csb1": constraint_arcs("clk1", KIT_SLEWS, KIT_SLEWS)}
    by_bit = {"addr1": {bit: constraint_arcs("clk1", KIT_SLEWS, [0.00125, 0.3]) for bit in range(8)}}
    model = library_model(macro, fake_tables(macro.grid), "drat test", {}, fake_capacitances(macro),
                          (whole, by_bit), 0.04, HISTORY)
    limits = limits_of(model)
    print(limits)
    assert macro.grid.slews[-1] > 0.04
    assert limits["clk0"] == limits["clk1"] == 0.04
    assert limits["csb0"] == 0.04 and limits["addr1"] == 0.3
    # Inputs that no written table is indexed by take the search's last data slew
    assert limits["din0"] == limits["wmask0"] == 0.04


def test_clock_limit_without_tables(macro):
    # With both read arcs of port 1 left out and no constraint arcs, clk1's slew indexes no table
    left_out = {("dout1", "falling_edge"): "missed"}
    model = library_model(macro, fake_tables(macro.grid), "drat test", left_out, fake_capacitances(macro),
                          ({"csb0": constraint_arcs("clk0", KIT_SLEWS, KIT_SLEWS)}, {}), 0.3, HISTORY)
    limits = limits_of(model)
    print(limits)
    assert limits["clk0"] == 0.04
    assert limits["clk1"] == macro.grid.slews[-1]
    assert limits["csb0"] == 0.04 and limits["addr0"] == 0.3


def test_clock_limit_read_arcs_alone(macro):
    model = library_model(macro, fake_tables(macro.grid), "drat test", {}, fake_capacitances(macro), history=HISTORY)
    assert limits_of(model)["clk0"] == macro.grid.slews[-1]


@pytest.mark.parametrize("order", ["short first", "short last"])
def test_slew_ends_take_the_least(order):
    long = Table([0.01, 2.0], [0.001, 0.1], [[1, 2], [3, 4]])
    short = constraint_arcs("clk0", [0.01, 0.3], [0.01, 0.5])
    read = TimingArc("clk0", "falling_edge", {"cell_rise": long})
    arcs = short + [read] if order == "short first" else [read] + short
    pins = [Pin("csb0", "input", arcs=arcs)]
    ends = slew_ends(pins)
    print(order, ends)
    assert ends == {"clk0": 0.3, "csb0": 0.5}


def test_left_out_constraint_arcs(macro):
    whole = {"csb0": constraint_arcs("clk0", KIT_SLEWS, KIT_SLEWS)}
    by_bit = {"addr1": {bit: constraint_arcs("clk1", KIT_SLEWS, KIT_SLEWS) for bit in range(8)}}
    left_out = {("csb0", "hold_rising"): "median error +546 %", ("addr1", "setup_rising"): "median error +272 %",
                ("addr1", "hold_rising"): "median error +475 %"}
    model = library_model(macro, fake_tables(macro.grid), "drat test", left_out, fake_capacitances(macro),
                          (whole, by_bit), 0.04, HISTORY)
    pins = {pin.name: pin for pin in model.pins}
    print(arcs_of(model, "csb0"), pins["addr1"].bit_arcs)
    assert arcs_of(model, "csb0") == ["setup_rising"]
    assert pins["addr1"].bit_arcs == {}
    # clk1 keeps the read arcs alone, and addr1 no table
    assert limits_of(model)["clk1"] == macro.grid.slews[-1] and limits_of(model)["addr1"] == 0.04


def arcs_of(model, pin):
    return [arc.timing_type for arc in next(p for p in model.pins if p.name == pin).arcs]


def test_both_read_arcs_or_neither(macro):
    tables = fake_tables(macro.grid)
    whole = library_model(macro, tables, "drat test", {}, fake_capacitances(macro), history=HISTORY)
    assert arcs_of(whole, "dout0") == ["falling_edge", "rising_edge"]
    release = next(pin for pin in whole.pins if pin.name == "dout1").arcs[1]
    assert (release.when, release.sdf_cond) == ("!csb1", "csb1 == 1'b0")
    for note in whole.notes:
        print(note)
    assert len(whole.notes) == 4 and "(when !csb1)" in whole.notes[3]
    assert ("dout0 falling_edge: at each point the cell and rise_transition tables come from the earlier cycle with "
            "the latest access") in whole.notes[0]
    assert ("own rise_transition: a read of the other kept row through the same column (RS) at 30 points; a write "
            "of the other word (WO) at 5 points. A read after a read of the other kept row through the same column "
            "(RS) gives both tables within 1 % or 2 ps at 35 of 35 points.") in whole.notes[0]
    assert ("a read of the other word of the row (OW) at 25 points; a read of the same word (SW) at 10 points. A "
            "read released into a read of the other word of the row (OW) gives both tables within 1 % or 2 ps at 33 "
            "of 35 points.") in whole.notes[3]
    with pytest.raises(FlowError, match="no read history named for dout0"):
        library_model(macro, tables, "drat test", {}, fake_capacitances(macro))
    for dropped in ("falling_edge", "rising_edge"):
        model = library_model(macro, tables, "drat test", {("dout0", dropped): "missed"},
                              fake_capacitances(macro), history=HISTORY)
        print("left out", dropped, "->", arcs_of(model, "dout0"), arcs_of(model, "dout1"))
        assert arcs_of(model, "dout0") == []
        assert arcs_of(model, "dout1") == ["falling_edge", "rising_edge"]
        assert [note.split()[0] for note in model.notes] == ["dout1", "dout1"]


def test_missing_or_garbled_read_results_fail(tmp_path):
    from drat.flow import load_read
    with pytest.raises(FlowError, match="no read results"):
        load_read(tmp_path / "read.json")
    (tmp_path / "read.json").write_text("{\"tables\": ")
    with pytest.raises(FlowError, match="unreadable"):
        load_read(tmp_path / "read.json")
    whole = {"fingerprint": {}, "tables": {}, "cases": {}, "chosen": {}, "values": {}}
    for key in whole:
        (tmp_path / "read.json").write_text(json.dumps({name: value for name, value in whole.items() if name != key}))
        with pytest.raises(FlowError, match="unreadable"):
            load_read(tmp_path / "read.json")
    (tmp_path / "read.json").write_text(json.dumps(whole | {"cases": []}))
    with pytest.raises(FlowError, match="not a mapping"):
        load_read(tmp_path / "read.json")
    (tmp_path / "read.json").write_text(json.dumps(whole))
    assert load_read(tmp_path / "read.json")["tables"] == {}


def unbuilt_rows(skip=None):
    return "".join(f"{row}:{MACRO}/*  not built yet: {kind}; each probe reads back both words\n"
                   for kind, row in UNBUILT_KINDS if row != skip)


def test_left_out_notes_name_each_row(tmp_path):
    pending = tmp_path / "pending"
    reason = "left out: the replay misses at 0.015 pF (worst +6.8 %; 4 of 12 points); tables over the cases"
    pending.write_text(f"arc:{MACRO}/{CORNER}/dout1/falling_edge  {reason}\n" + unbuilt_rows()
                       + f"ci-sample:constraint-grid/{CORNER}  CI takes the kit's indices alone; lib/ holds more\n")
    left_out = leave_out_rows(pending, MACRO, CORNER)
    notes = left_out_notes(pending, MACRO, CORNER, left_out, "kit")
    for note in notes:
        print(note)
    assert notes[0] == (f"Left out: dout1 falling_edge (pending arc:{MACRO}/{CORNER}/dout1/falling_edge): the replay "
                        "misses at 0.015 pF (worst +6.8 %; 4 of 12 points)")
    assert notes[1] == (f"Left out: min_pulse_width on clk0 and clk1 (pending pulse-width:{MACRO} (every corner)): "
                        "not built yet: min_pulse_width on clk0 and clk1")
    assert len(notes) == 2 + len(UNBUILT_KINDS)
    assert notes[-1].endswith(f"(pending ci-sample:constraint-grid/{CORNER}): CI takes the kit's indices alone")
    assert len(left_out_notes(pending, MACRO, CORNER, left_out, "full")) == 1 + len(UNBUILT_KINDS)


@pytest.mark.parametrize("skip", [row for _, row in UNBUILT_KINDS])
def test_unbuilt_kind_without_row_fails(tmp_path, skip):
    pending = tmp_path / "pending"
    pending.write_text(unbuilt_rows(skip))
    with pytest.raises(FlowError, match=f"has no {skip}:{MACRO}/\\* row"):
        left_out_notes(pending, MACRO, CORNER, {}, "full")


def test_kit_grid_without_row_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(unbuilt_rows() + f"constraint-grid:{MACRO}/ss_100C_1v60  another corner\n")
    with pytest.raises(FlowError, match="no constraint-grid row of tt_025C_1v80"):
        left_out_notes(pending, MACRO, CORNER, {}, "kit")


def test_first_clause_keeps_parentheses_whole():
    assert first_clause("left out: +415 % (doc; runs of 2026-12-25); the kit's access") == \
        "left out: +415 % (doc; runs of 2026-12-25)"
    assert first_clause("no semicolon at all") == "no semicolon at all"


@pytest.mark.parametrize("corner, grid", [("tt_025C_1v80", "kit"), ("ss_100C_1v60", "kit"), ("ff_n40C_1v95", "full"),
                                          ("tt_025C_1v80", "full")])
def test_notes_of_the_project_pending_list_stand_in_a_written_library(tmp_path, macro, corner, grid):
    pending = "signoff/pending"
    left_out = leave_out_rows(pending, MACRO, corner)
    notes = left_out_notes(pending, MACRO, corner, left_out, grid)
    model = library_model(macro, fake_tables(macro.grid), "drat test", {}, fake_capacitances(macro), history=HISTORY)
    model.notes += notes
    path = write_liberty(model, tmp_path / "notes.lib")
    text = path.read_text()
    print(text[:3000])
    assert all(note in text for note in notes)
    assert read_tables(path)
