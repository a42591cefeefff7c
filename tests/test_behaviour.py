"""Read behaviour deck tests without ngspice"""

import json
import re
import shutil
from pathlib import Path

import pytest

from drat.behaviour import (END, EVENTS, Behaviour, BehaviourError, events_of, fill, load, main, render_table,
                            render_tables)
from drat.macro import Macro

MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    macro = Macro(MACRO, CORNER, build=str(tmp_path_factory.mktemp("behaviour")))
    netlist = tmp_path_factory.mktemp("netlist") / "cut.sp"
    return Behaviour(macro).deck("cut", netlist, macro.columns())


def test_deck_reads_back_then_deselects(deck):
    text, readback, expected, probes = deck
    print(probes[0])
    assert len(readback) == 64 and len(expected) == 64 + 2 * len(EVENTS)
    # csb0 is low from the start for the read-back cycle and rises after the one measured read
    assert re.search(r"^Vcsb0 csb0 0 PWL\(0n 0 19\.5n 0 19\.55n 1\.8\)$", text, re.M)
    assert "\nrun\nwrite behaviour.raw\nquit\n" in text
    assert not re.search(r"^\.measure tran (acc|rel|low)_", text, re.M)


def test_deck_probes_the_read_column(deck):
    text, _, _, probes = deck
    assert probes[1]["dint"] == "xsram.xbank0.xport_data1.xsense_amp_array1.xsa_d0.dint"
    assert probes[0]["cell_bl"] == "xsram.xbank0.bl_0_0"
    assert "Bresolved0 resolved0 0 V=abs(v(xsram.xbank0.xport_data0.xsense_amp_array0.xsa_d0.dint)-" in text
    assert re.search(r"^\.measure tran latch_p1 TRIG v\(clk1\) VAL=0\.9 .* TARG v\(resolved1\) VAL=1\.62 ", text, re.M)
    assert re.search(r"^\.measure tran br_p0 FIND v\(xsram\.xbank0\.xport_data0\.br_out_0\) "
                     r"WHEN v\(xsram\.s_en0\)=0\.9 ", text, re.M)
    assert "m=" not in text.split("* Macro")[1].split("*")[0]


def values(**changes):
    found = {f"{event}_p0": 1e-9 for event in EVENTS}
    found.update({"sen_rise_p0": 2.75e-9, "dout_rise_p0": 1.71e-9, "latch_p0": 2.9e-9, "bl_p0": 0.4, "br_p0": 1.6})
    found.update(changes)
    return found


def test_events_in_ns_and_volts():
    events = events_of(values(), 0)
    print(events)
    assert events["dout_before_sense_enable"] == pytest.approx(1.04)
    assert events["sense_enable_to_latch"] == pytest.approx(0.15)
    assert events["split"] == pytest.approx(-1.2) and events["wl_rise"] == pytest.approx(1.0)


def test_missing_event_fails():
    found = values()
    del found["dout_min_p0"]
    with pytest.raises(BehaviourError, match="no measure dout_min_p0"):
        events_of(found, 0)


CASES = Path(__file__).parent / "cases"
DOCUMENT = Path(__file__).parent.parent / "doc" / "read_behaviour.rst"
SOURCES = ("build/tt_025C_1v80/behaviour/full.json", "build/tt_025C_1v80/behaviour/cut.json")


def runs():
    return {"full": (SOURCES[0], load(CASES / "behaviour_full.json")),
            "cut": (SOURCES[1], load(CASES / "behaviour_cut.json"))}


def test_table_of_made_up_runs():
    table = render_table(CORNER, runs())
    print(table)
    assert table.startswith(f".. list-table:: Events of one read at {CORNER}\n   :header-rows: 1\n\n   * - event\n"
                            "     - port 0, full macro\n     - port 0, read cut\n"
                            "     - port 1, full macro\n     - port 1, read cut\n")
    assert table.count("   * - ") == 10
    assert ("   * - sense-amplifier inputs apart as ``s_en`` rises (V)\n"
            "     - 1.915\n     - 1.915\n     - 1.912\n     - 1.912\n") in table
    assert ("   * - ``s_en`` rises, after the fall (ns)\n"
            "     - 2.731\n     - 2.731\n     - 2.858\n     - 2.859\n") in table
    assert table.endswith(f"\n\nValues from ``{SOURCES[0]}`` (run time 3,012 s, peak memory 566 MB) "
                          f"and ``{SOURCES[1]}`` (352 s, 147 MB).")
    assert render_tables({CORNER: runs()}) == {CORNER: table}


def test_table_without_an_event_or_a_port_fails():
    made_up = runs()
    del made_up["cut"][1]["events"]["1"]["latch"]
    with pytest.raises(BehaviourError, match="cut.json: port 1 has no event latch"):
        render_table(CORNER, made_up)
    made_up = runs()
    del made_up["full"][1]["events"]["1"]
    with pytest.raises(BehaviourError, match="full.json: no port 1"):
        render_table(CORNER, made_up)
    print("missing event and missing port rejected")


@pytest.mark.parametrize("garbled", [float("nan"), float("inf"), None, "1.0", True])
def test_value_that_is_no_finite_number_fails(garbled):
    made_up = runs()
    made_up["full"][1]["events"]["0"]["dout_min"] = garbled
    with pytest.raises(BehaviourError, match="dout_min of port 0 is .*, not a finite number"):
        render_table(CORNER, made_up)
    made_up = runs()
    made_up["cut"][1]["run"]["seconds"] = garbled
    with pytest.raises(BehaviourError, match="cut.json: run time is .*, not a finite number"):
        render_table(CORNER, made_up)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BehaviourError, match="missing.json"):
        load(tmp_path / "missing.json")
    (tmp_path / "garbled.json").write_text('{"events": {')
    with pytest.raises(BehaviourError, match="garbled.json"):
        load(tmp_path / "garbled.json")


def test_missing_marker_fails():
    document = DOCUMENT.read_text().replace(".. generated tables begin: ss_100C_1v60\n", "")
    with pytest.raises(BehaviourError, match="no line .. generated tables begin: ss_100C_1v60"):
        fill(document, {"ss_100C_1v60": "table"})
    with pytest.raises(BehaviourError, match=f"no line {END} closes"):
        fill(f"Title\n\n.. generated tables begin: {CORNER}\n\nold table\n", {CORNER: "table"})
    with pytest.raises(BehaviourError, match="twice"):
        fill(f".. generated tables begin: {CORNER}\n{END}\n" * 2, {CORNER: "table"})


def test_text_outside_the_markers_is_kept():
    before = "Title\n=====\n\nProse with trailing space \n\ttab and  two spaces\n\n"
    after = "\nMore prose, no newline at the end"
    document = f"{before}.. generated tables begin: {CORNER}\n\nold\n\n{END}\n{after}"
    filled = fill(document, {CORNER: "new table"})
    print(filled)
    assert filled == f"{before}.. generated tables begin: {CORNER}\n\nnew table\n\n{END}\n{after}"
    assert fill(filled, {CORNER: "new table"}) == filled


def test_document_written_around_its_markers(tmp_path, capsys):
    folder = tmp_path / "build" / CORNER / "behaviour"
    folder.mkdir(parents=True)
    for kind in ("full", "cut"):
        shutil.copy(CASES / f"behaviour_{kind}.json", folder / f"{kind}.json")
    out = tmp_path / "read_behaviour.rst"
    shutil.copy(DOCUMENT, out)
    original = out.read_bytes()

    # Write the tt table; every byte outside its markers stays
    assert main([str(out), str(folder / "full.json"), str(folder / "cut.json")]) == 0
    print(capsys.readouterr().out)
    written = out.read_bytes()
    begin = f".. generated tables begin: {CORNER}\n".encode()
    end = f"\n{END}\n".encode()
    head = original[:original.index(begin) + len(begin)]
    tail = original[original.index(end, len(head) - 1):]
    assert written.startswith(head) and written.endswith(tail)
    assert b"     - 2.859\n" in written[len(head):-len(tail)]
    assert json.loads((folder / "full.json").read_text())["note"].startswith("Made-up")

    # A pair from two corners, a missing file or a missing marker leaves the document as it was
    other = tmp_path / "build" / "ss_100C_1v60" / "behaviour"
    other.mkdir(parents=True)
    shutil.copy(CASES / "behaviour_cut.json", other / "cut.json")
    assert main([str(out), str(folder / "full.json"), str(other / "cut.json")]) == 1
    assert main([str(out), str(folder / "full.json"), str(folder / "gone.json")]) == 1
    bare = tmp_path / "bare.rst"
    bare.write_text("Title\n")
    assert main([str(bare), str(folder / "full.json"), str(folder / "cut.json")]) == 1
    assert out.read_bytes() == written and bare.read_text() == "Title\n"
    assert main([str(out), str(folder / "full.json")]) == 2
    print(capsys.readouterr().err)
