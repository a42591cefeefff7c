"""Read-arc tests without ngspice"""

from pathlib import Path

import pytest

from drat.macro import Macro
from drat.ngspice import Result, interleave
from drat.read_arcs import SLEW_GROUPS, ReadArcError, ReadArcs
from drat.stimulus import Measure

MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def arcs():
    return ReadArcs(Macro(MACRO, CORNER, build="build/test_read_arcs"))


def test_slew_groups_interleave():
    assert SLEW_GROUPS == 2
    assert interleave([1, 2, 3, 4, 5], SLEW_GROUPS) == [[1, 3, 5], [2, 4]]
    assert interleave([1], SLEW_GROUPS) == [[1]]


def measured(arcs, values, kinds):
    """One job whose measures hold the given values, on every grid point of port 0 and 1."""
    measures, numbers = [], {}
    for port in (0, 1):
        for slew in arcs.macro.grid.slews:
            for load in arcs.macro.grid.loads:
                for kind in kinds:
                    name = f"{kind}_{port}_{slew}_{load}"
                    measures.append(Measure(name, kind, port, 0, 0, slew, load))
                    numbers[name] = values.get(kind, 1e-9)
    return [(Path("run"), list(numbers), measures)], [Result(Path("run"), numbers, 1.0, 1.0)]


KINDS = ("access", "access_slew", "release", "release_slew")


def test_tables_from_measures(arcs):
    jobs, results = measured(arcs, {"access": 1.5e-9}, KINDS + ("low",))
    tables, spread = arcs.tables(jobs, results)
    assert tables[(0, "access")].values[0][0] == pytest.approx(1.5)


def test_bit_that_must_read_zero_rises(arcs):
    jobs, results = measured(arcs, {"low": 0.1 * 1.8 + 0.001}, KINDS + ("low",))
    with pytest.raises(ReadArcError, match="must read 0"):
        arcs.tables(jobs, results)


def test_bit_just_under_low_limit_passes(arcs):
    jobs, results = measured(arcs, {"low": 0.1 * 1.8 - 0.001}, KINDS + ("low",))
    arcs.tables(jobs, results)


def test_missing_grid_point_is_an_error(arcs):
    jobs, results = measured(arcs, {}, ("access", "access_slew", "release"))
    with pytest.raises(ReadArcError, match="no release_slew sample"):
        arcs.tables(jobs, results)


def test_negative_time_is_an_error(arcs):
    jobs, results = measured(arcs, {"release": -1e-12}, KINDS)
    with pytest.raises(ReadArcError, match="not a positive time"):
        arcs.tables(jobs, results)
