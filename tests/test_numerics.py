"""Transient settings of the read decks"""

import re

import pytest

from drat import numerics
from drat.macro import Macro, MacroError
from drat.capture import CaptureStimulus, ConstraintError
from drat.constraints import Constraints
from drat.numerics import CaptureSetting, NumericsError, Setting, read_setting
from drat.stimulus import ReadStimulus

MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")


def test_every_corner_has_a_setting():
    for corner in CORNERS:
        setting = read_setting(corner)
        print(corner, setting.name)
        assert setting.max_step_ns <= 0.05


def test_unknown_corner_has_none():
    with pytest.raises(NumericsError, match="no transient setting for corner nokit"):
        read_setting("nokit")


def test_cards():
    setting = Setting(0.01, method="trap", reltol=1e-4, xmu=0.49)
    assert setting.options() == "method=trap reltol=0.0001 trtol=7 xmu=0.49"
    assert setting.tran(62) == ".tran 0.01n 62n 0 0.01n"
    assert setting.name == "trap 0.01 ns reltol 0.0001 xmu 0.49"
    assert setting.label == "trap_0.01ns_reltol_0.0001_xmu_0.49"


@pytest.mark.parametrize("arguments", [{"max_step_ns": 0}, {"max_step_ns": 0.01, "method": "euler"},
                                       {"max_step_ns": 0.01, "reltol": -1e-3}, {"max_step_ns": 0.01, "xmu": 0.51}])
def test_garbled_setting_fails(arguments):
    with pytest.raises(NumericsError):
        Setting(**arguments)


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    """One short read deck of each corner, as the characterisation, replay and behaviour decks write it."""
    found = {}
    for corner in CORNERS:
        macro = Macro(MACRO, corner, build=str(tmp_path_factory.mktemp(corner)))
        columns = {0: {0: (0, 0), 1: (0, 1)}, 1: {0: (0, 0), 1: (0, 1)}}
        ports = [port for port in macro.ports(columns)]
        for port in ports:
            port.bits = 2
        stimulus = ReadStimulus(ports, [0.04], [0.01], macro.corner.vdd, macro.levels(), readback=True)
        found[corner] = macro.read_deck(stimulus, "cut.sp", [], "test")[0]
    return found


def test_deck_carries_its_corner_setting(decks):
    for corner, text in decks.items():
        setting = read_setting(corner)
        options = re.findall(r"^\.option.*$", text, re.M)
        tran = re.findall(r"^\.tran.*$", text, re.M)
        print(corner, options, tran)
        assert options == [f".option klu {setting.options()}"]
        assert len(tran) == 1 and tran[0].endswith(f" 0 {setting.max_step_ns:g}n")


def test_deck_without_a_setting_is_not_written(monkeypatch):
    monkeypatch.delitem(numerics.READ_SETTINGS, "ss_100C_1v60")
    with pytest.raises(MacroError, match="no transient setting for corner ss_100C_1v60"):
        Macro(MACRO, "ss_100C_1v60")


# Capture decks

def test_capture_setting_cards_leave_defaults_unwritten():
    before = CaptureSetting(0.5, points_ns=0.05)
    assert before.options() == "method=gear" and before.name == "gear 0.5 ns points 0.05 ns"
    finer = CaptureSetting(0.01, reltol=1e-4, trtol=1.0)
    assert finer.points_ns == 0.01 and finer.options() == "method=gear reltol=0.0001 trtol=1"
    assert finer.label == "gear_0.01ns_reltol_0.0001_trtol_1"


@pytest.mark.parametrize("arguments", [{"max_step_ns": 0}, {"max_step_ns": 0.01, "points_ns": 0.02},
                                       {"max_step_ns": 0.01, "points_ns": 0}, {"max_step_ns": 0.01, "method": "euler"},
                                       {"max_step_ns": 0.01, "trtol": 0}, {"max_step_ns": 0.01, "xmu": 0.4}])
def test_garbled_capture_setting_fails(arguments):
    with pytest.raises(NumericsError):
        CaptureSetting(**arguments)


def test_capture_deck_carries_its_corner_setting(tmp_path, monkeypatch):
    for corner, setting in ((CORNERS[0], CaptureSetting(0.01, reltol=1e-4)), (CORNERS[2], CaptureSetting(0.5, points_ns=0.05))):
        monkeypatch.setitem(numerics.CAPTURE_SETTINGS, corner, setting)
        constraints = Constraints(Macro(MACRO, corner, build=str(tmp_path / corner)), "kit")
        constraints.make_cut()
        _, text, _ = constraints.settled_deck()
        options = re.findall(r"^\.option.*$", text, re.M)
        tran = re.findall(r"^\.tran.*$", text, re.M)
        print(corner, options, tran)
        assert options == [f".option klu {setting.options()}"]
        assert tran == [f".tran {setting.points_ns:g}n {text.split('.tran ')[1].split()[1]} 0 "
                        f"{setting.max_step_ns:g}n"]
        # The ramps' PWL points follow the setting, and a stimulus of another spacing is refused
        slots, _, _ = constraints.settled_deck()
        assert constraints.capture.stimulus(slots, constraints.period).spacing == setting.points_ns
        other = CaptureStimulus(slots, constraints.registers, constraints.macro.corner.vdd,
                                constraints.macro.levels(), setting.points_ns / 2, constraints.period)
        with pytest.raises(ConstraintError, match="ramp points each"):
            constraints.capture.cut_deck(other, "test")


def test_capture_deck_without_a_setting_is_not_written(tmp_path, monkeypatch):
    monkeypatch.delitem(numerics.CAPTURE_SETTINGS, "ss_100C_1v60")
    with pytest.raises(ConstraintError, match="no capture setting for corner ss_100C_1v60"):
        Constraints(Macro(MACRO, "ss_100C_1v60", build=str(tmp_path)), "kit")
