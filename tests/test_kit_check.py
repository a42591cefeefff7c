"""Kit median gate tests"""

from pathlib import Path

import pytest

from drat.kit import Kit
from drat.kit_check import (BOUND, KitCheckError, Shipped, errors, judge, judge_tables, shipped_library,
                            shipped_tables, units)
from drat.table import Table

CELL = "sky130_sram_1kbyte_1rw1r_32x256_8"
CORNER = "tt_025C_1v80"
ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "lib" / f"{CELL}__{CORNER}.lib"
KIT_INDEX = [0.00125, 0.005, 0.04]


def own(index_1=(0.00125, 0.005, 0.04, 0.3), index_2=(0.00125, 0.005, 0.04), offset=0.1):
    # Every value differs, so a swapped axis or a wrong row shows
    return Table(list(index_1), list(index_2), [[offset + 0.01 * row + 0.001 * column for column in range(len(index_2))]
                                                for row in range(len(index_1))])


def setup(pin="csb0", value=0.103, table="rise_constraint"):
    return Shipped(pin, "clk0", "setup_rising", table, KIT_INDEX, KIT_INDEX, [[value] * 3 for _ in range(3)])


def scaled(shipped, ratio):
    """An own table at ratio times the shipped value at every point."""
    return Table(shipped.index_1, shipped.index_2, [[ratio * value for value in row] for row in shipped.values])


def test_errors_at_the_kit_points():
    shipped = Shipped("csb0", "clk0", "hold_rising", "rise_constraint", [0.005, 0.04], [0.00125, 0.04],
                      [[-0.05, -0.06], [-0.07, -0.08]])
    points = errors(own(), shipped, "test")
    for point in points:
        print(point)

    # Row 0.005 is the own table's second row and column 0.04 its third
    assert points[1][:4] == (0.005, 0.04, -0.06, pytest.approx(0.112))
    assert points[2][:4] == (0.04, 0.00125, -0.07, pytest.approx(0.12))

    # A negative kit value is taken by its magnitude, so a later own value is a positive error
    assert points[1][4] == pytest.approx((0.112 + 0.06) / 0.06)


def test_kit_index_off_the_own_grid_fails():
    shipped = Shipped("csb0", "clk0", "setup_rising", "rise_constraint", [0.01], [0.005], [[0.1]])
    with pytest.raises(KitCheckError, match="index 0.01 is not an index of the own table"):
        errors(own(), shipped, "test")


def test_kit_zero_fails():
    shipped = setup(value=0.0)
    with pytest.raises(KitCheckError, match="zero"):
        errors(own(), shipped, "test")


@pytest.mark.parametrize("ratio, passes", [(1.25, True), (1.251, False), (0.75, True), (0.749, False)])
def test_bound_on_the_median(ratio, passes):
    shipped = setup()
    findings, failures = judge_tables({("csb0", "clk0", "setup_rising", "rise_constraint"): scaled(shipped, ratio)},
                                      [shipped], {}, [], CELL, CORNER)
    print(ratio, failures)
    assert BOUND == 0.25
    assert findings[0].status == "written"
    assert (failures == []) == passes


def test_median_not_mean():
    # Four points far off and five on the kit's value: the median is zero
    shipped = setup()
    values = [[0.103] * 3, [0.103, 0.103, 9.0], [9.0, 9.0, 9.0]]
    findings, failures = judge_tables({("csb0", "clk0", "setup_rising", "rise_constraint"):
                                       Table(KIT_INDEX, KIT_INDEX, values)}, [shipped], {}, [], CELL, CORNER)
    assert failures == [] and findings[0].worst.median == 0.0


@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_every_bit_is_held_and_the_worst_named(order):
    shipped = setup(pin="addr0")
    bits = {"addr0[0]": scaled(shipped, 1.1), "addr0[1]": scaled(shipped, 1.3)}
    if order == "worse first":
        bits = dict(reversed(list(bits.items())))
    written = {(pin, "clk0", "setup_rising", "rise_constraint"): table for pin, table in bits.items()}
    findings, failures = judge_tables(written, [shipped], {}, [], CELL, CORNER)
    print(order, failures)
    assert len(findings[0].compared) == 2
    assert findings[0].worst.own_pin == "addr0[1]"
    assert findings[0].worst.median == pytest.approx(0.3)
    assert len(failures) == 1 and "of addr0[1]" in failures[0]


def test_left_out_arc_needs_its_row():
    shipped = setup()
    findings, failures = judge_tables({}, [shipped], {("csb0", "setup_rising"): "left out: 300 %"}, [], CELL, CORNER)
    assert failures == [] and findings[0].status == "left out"
    assert findings[0].reason == f"pending arc:{CELL}/{CORNER}/csb0/setup_rising"
    _, failures = judge_tables({}, [shipped], {}, [], CELL, CORNER)
    assert failures and "no arc row" in failures[0]


def test_written_arc_on_the_pending_list_fails():
    shipped = setup()
    written = {("csb0", "clk0", "setup_rising", "rise_constraint"): scaled(shipped, 1.0)}
    _, failures = judge_tables(written, [shipped], {("csb0", "setup_rising"): "left out"}, [], CELL, CORNER)
    assert failures and "leaves it out" in failures[0]


def test_other_pin_arc_or_clock_is_not_compared():
    shipped = setup()
    written = {("csb1", "clk0", "setup_rising", "rise_constraint"): own(),
               ("csb0", "clk1", "setup_rising", "rise_constraint"): own(),
               ("csb0", "clk0", "hold_rising", "rise_constraint"): own(),
               ("csb0[1]x", "clk0", "setup_rising", "rise_constraint"): own()}
    findings, failures = judge_tables(written, [shipped], {}, [], CELL, CORNER)
    assert findings[0].status == "missing" and len(failures) == 1


def test_unbuilt_kinds_need_their_row():
    shipped = [Shipped("clk0", "clk0", "min_pulse_width", "rise_constraint", [], [], [[0.9]]),
               Shipped("clk0", "!csb0", "internal_power", "rise_power")]
    rows = [(f"pulse-width:{CELL}/*", "not built yet"), (f"energy:{CELL}/{CORNER}", "not built yet")]
    findings, failures = judge_tables({}, shipped, {}, rows, CELL, CORNER)
    assert failures == [] and [finding.status for finding in findings] == ["not built", "not built"]
    _, failures = judge_tables({}, shipped, {}, rows[:1], CELL, CORNER)
    assert len(failures) == 1 and "energy" in failures[0]


def test_fall_at_the_falling_edge_has_no_counterpart_and_unknown_fails():
    shipped = [Shipped("dout0", "clk0", "falling_edge", "cell_fall", KIT_INDEX, KIT_INDEX, [[0.3] * 3] * 3),
               Shipped("dout0", "clk0", "rising_edge", "cell_rise", KIT_INDEX, KIT_INDEX, [[0.3] * 3] * 3)]
    findings, failures = judge_tables({}, shipped, {}, [], CELL, CORNER)
    assert [finding.status for finding in findings] == ["no counterpart", "unknown"]
    assert len(failures) == 1 and "no rule" in failures[0]


def test_other_units_or_no_table_fail():
    shipped = setup()
    written = {("csb0", "clk0", "setup_rising", "rise_constraint"): scaled(shipped, 1.0)}
    _, failures = judge_tables(written, [shipped], {}, [], CELL, CORNER, other_units=True)
    assert failures == ["the written library's time or load unit is not the kit's"]
    _, failures = judge_tables(written, [], {}, [], CELL, CORNER)
    assert failures == ["the kit's Liberty holds no table"]


def kit_path():
    kit = Kit()
    return shipped_library(kit, CELL, kit.corner(CORNER))


def test_shipped_tables_of_the_kit():
    found = shipped_tables(kit_path())
    kinds = {}
    for shipped in found:
        kinds[(shipped.kind, shipped.table)] = kinds.get((shipped.kind, shipped.table), 0) + 1
    print(kinds)
    # Setup and hold on seven inputs, the access arc of both dout buses, clock constraints and power
    assert kinds[("setup_rising", "rise_constraint")] == kinds[("hold_rising", "fall_constraint")] == 7
    assert kinds[("falling_edge", "cell_rise")] == 2
    assert kinds[("internal_power", "rise_power")] == 6 and kinds[("leakage_power", "value")] == 1


def test_missing_or_garbled_files_fail(tmp_path):
    pending = ROOT / "signoff" / "pending"
    with pytest.raises(KitCheckError):
        judge(tmp_path / "absent.lib", kit_path(), pending, CELL, CORNER)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (a) {")
    with pytest.raises(KitCheckError):
        judge(garbled, kit_path(), pending, CELL, CORNER)
    with pytest.raises(KitCheckError):
        judge(SAMPLE, tmp_path / "absent.lib", pending, CELL, CORNER)
    with pytest.raises(KitCheckError):
        units(garbled, "written library")


def test_units_of_the_sample_are_the_kit():
    assert units(SAMPLE, "written library") == units(kit_path(), "kit Liberty")


def test_committed_tt_library():
    # The tt library that CI writes, as committed in lib/, against the kit's shipped tables
    findings, failures = judge(SAMPLE, kit_path(), ROOT / "signoff" / "pending", CELL, CORNER)
    for failure in failures:
        print(failure)
    assert findings and failures == []
