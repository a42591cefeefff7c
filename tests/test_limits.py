"""Transition limit tests"""

from pathlib import Path

import pytest

from drat.liberty import LibertyError, Pin, TimingArc, write_liberty
from drat.limits import check, input_limits, misses
from test_liberty import DATA_SLEWS, LOADS, SLEWS, grid, make_model

SAMPLES = sorted(Path(__file__).resolve().parents[1].glob("lib/*.lib"))


def pin(model, name):
    return next(item for item in model.pins if item.name == name)


def written(tmp_path, model):
    return write_liberty(model, tmp_path / "limits.lib")


def test_model_within_its_tables(tmp_path):
    path = written(tmp_path, make_model())
    print(input_limits(path))
    assert misses(path) == []
    assert check(path) == 9


def test_clock_just_past_its_tables(tmp_path):
    model = make_model()
    pin(model, "clk0").max_transition = SLEWS[-1] * 1.001
    found = misses(written(tmp_path, model))
    print(found)

    # Every table on clk0 is indexed by its slew, the read arcs and the constraints alike
    assert {item[2].split("/")[0] for item in found} == {"addr0", "dout0", "csb0"}
    assert all(item[0] == "clk0" and item[3] == "index_1" and item[4] == SLEWS[-1] for item in found)
    with pytest.raises(LibertyError, match="clk0 max_transition 2.002 lies past the last index_1"):
        check(tmp_path / "limits.lib")


def test_data_pin_just_past_its_tables(tmp_path):
    model = make_model()
    pin(model, "addr0").max_transition = DATA_SLEWS[-1] * 1.001
    found = misses(written(tmp_path, model))
    assert [(item[0], item[3], item[4]) for item in found] == [("addr0", "index_2", DATA_SLEWS[-1])] * 4


@pytest.mark.parametrize("order", ["short first", "short last"])
def test_least_last_index_of_a_clock(tmp_path, order):
    # Tables on one clock that end at different slews, in both orders: the shorter one holds the limit
    model = make_model()
    short = [0.0125, 0.04]
    arcs = pin(model, "csb0").arcs
    extra = TimingArc("clk0", "hold_rising", {"rise_constraint": grid(short, DATA_SLEWS, -0.03)})
    if order == "short first":
        arcs.insert(0, extra)
    else:
        arcs.append(extra)
    found = misses(written(tmp_path, model))
    assert [(item[0], item[2], item[4]) for item in found] == [("clk0", "csb0/clk0/hold_rising/rise_constraint",
                                                                0.04)]


def test_bit_tables_take_the_bus_limit(tmp_path):
    model = make_model()
    addr = pin(model, "addr0")
    addr.bit_arcs = {bit: [TimingArc("clk0", "setup_rising", {"rise_constraint": grid(SLEWS, [0.0125, 0.5 + bit],
                                                                                       0.1)})]
                     for bit in range(2)}
    addr.max_transition = 1.0
    found = misses(written(tmp_path, model))
    print(found)
    assert [(item[0], item[2], item[4]) for item in found] == [
        ("addr0", "addr0[0]/clk0/setup_rising/rise_constraint", 0.5)]


def test_input_without_limit_fails(tmp_path):
    model = make_model()
    path = written(tmp_path, model)
    path.write_text(path.read_text().replace("max_transition : 2 ;", ""))
    with pytest.raises(LibertyError, match="clk0 has no max_transition"):
        misses(path)


@pytest.mark.parametrize("text", [None, "library (x) { cell (a) { pin (b) { direction : input ; } }",
                                  "library (x) { cell (a) { pin (b) { direction : input ; max_transition : fast ; } } }"])
def test_missing_or_garbled_library_fails(tmp_path, text):
    path = tmp_path / "garbled.lib"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LibertyError):
        misses(path)


@pytest.mark.parametrize("sample", SAMPLES, ids=[path.stem.split("__")[-1] for path in SAMPLES])
def test_committed_libraries(sample):
    # The libraries that CI writes, as committed in lib/
    print(f"checking {sample}")
    check(sample)


def test_every_corner_has_a_sample():
    assert len(SAMPLES) == 3
