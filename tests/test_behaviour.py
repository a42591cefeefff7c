"""Read behaviour deck tests without ngspice"""

import re

import pytest

from drat.behaviour import EVENTS, Behaviour, BehaviourError, events_of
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
