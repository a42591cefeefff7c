"""Read cut and decks of the kit macro, without ngspice"""

import os
from pathlib import Path

import pytest

from drat import capacitance, ngspice
from drat.capture import PROBES
from drat.constraints import BRACKETS_NS, Constraints
from drat.macro import Macro
from drat.read_arcs import ReadArcs
from drat.setup_hold import SetupHold

MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
CORNER = "tt_025C_1v80"


class Stop(Exception):
    pass


@pytest.fixture(scope="module")
def macro(tmp_path_factory):
    macro = Macro(MACRO, CORNER, build=str(tmp_path_factory.mktemp("decks")))
    _, macro.cut_report, _ = macro.make_cut()
    return macro


def test_read_cut_folds_the_row_gates_of_unkept_rows(macro):
    report = macro.cut_report
    print("read cut", report.as_dict())
    assert report.folded_row_gates == 2 * (128 - 2) * 14
    text = macro.cut_path.read_text()
    for port in (0, 1):
        for row in (0, 127):
            assert f"xbank0.xport_address{port}.xrow_decoder.xdec_and_{row}." in text
            assert f"xbank0.xport_address{port}.xwordline_driver.xwl_driver_and{row}." in text
        assert f"xbank0.xport_address{port}.xrow_decoder.xdec_and_5." not in text
    enable = [line.split() for line in text.splitlines() if line.startswith("Mfold") and line.split()[2] in
              ("wl_en0", "wl_en1")]
    # Each folded driver still loads its port's word-line enable with one n and one p device
    assert sum(int(next(word for word in words if word.startswith("m="))[2:]) for words in enable) == 4 * 126


def written(macro, cores, monkeypatch):
    """{run folder: deck text} of the read, capacitance and first search decks, and the worker counts asked for."""
    decks, counts = {}, []
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(cores)))
    monkeypatch.setattr(ngspice, "write_run", lambda folder, text: decks.setdefault(Path(folder).name, text)
                        and Path(folder))

    def run_all(jobs, peak_mb, cores=None, tolerated=()):
        counts.append(ngspice.workers(peak_mb, cores))
        raise Stop()

    monkeypatch.setattr(ngspice, "run_all", run_all)
    with pytest.raises(Stop):
        ReadArcs(macro).run(macro.columns())
    with pytest.raises(Stop):
        capacitance.measure(macro)
    constraints = Constraints(macro, "kit")
    constraints.make_cut()
    settled = {(register.index, slew, edge): 0.3 for register in constraints.registers
               for slew in constraints.clock_slews for edge in ("rise", "fall")}
    times = {(probe.name, clock, data, register.index): sum(BRACKETS_NS[probe.check]) / 2
             for probe in PROBES for clock in constraints.clock_slews for data in constraints.data_slews
             for register in constraints.registers}
    with pytest.raises(Stop):
        SetupHold(constraints).evaluate(settled, [0])([times])
    return decks, counts, constraints.fingerprint()


def test_two_and_eight_workers_write_the_same_decks(macro, monkeypatch):
    two, two_counts, two_fingerprint = written(macro, 2, monkeypatch)
    eight, eight_counts, eight_fingerprint = written(macro, 8, monkeypatch)
    print("decks", sorted(two), "workers", two_counts, eight_counts)
    assert max(two_counts) <= 2 and max(eight_counts) > 2
    assert sorted(two) == sorted(eight) and all(two[name] == eight[name] for name in two)
    assert two_fingerprint == eight_fingerprint
    assert two_fingerprint["search"]["decks_per_check"] == 4
    assert len([name for name in two if name.endswith(("_setup", "_hold"))]) == 2 * 4
    # One read deck a clock slew of the grid, whatever the workers
    assert len([name for name in two if name.startswith("read")]) == len(macro.grid.slews)


@pytest.mark.parametrize("count", [1, 3, 4, 7])
def test_split_takes_every_slot_once(count):
    slots = list(range(18))
    parts = ngspice.interleave(slots, count)
    assert len(parts) == min(count, len(slots)) and sorted(sum(parts, [])) == slots
    assert max(map(len, parts)) - min(map(len, parts)) <= 1
    assert parts[0][:2] == [0, count]
