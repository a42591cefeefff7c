"""Kit comparison report tests without ngspice"""

from pathlib import Path

import pytest

from drat.kit import Corner
from drat.report import ReportError, full_macro_point, kit_tables_by_corner

# Rows as comparison() gives them: pin, table, slew, load, kit, DRAT, error
ROWS = [("dout0", "cell_rise", 0.04, 0.00689, 0.4, 1.9, 3.75),
        ("dout0", "cell_rise", 0.005, 0.00689, 0.38, 1.8, 3.7),
        ("dout1", "rise_transition", 0.04, 0.00689, 0.01, 0.9, 89.0)]


def kit_point(values, slews=(0.04,), loads=(0.00689,)):
    return {"decks": [{"slews": list(slews), "loads": list(loads)}], "runs": [], "values": values}


def value(kind, port, ns):
    return {"kind": kind, "port": port, "ns": ns}


def test_full_macro_mean_beside_kit_and_own():
    point = kit_point([value("access", 0, 2.0), value("access", 0, 2.2), value("access", 1, 9.0),
                       value("access_slew", 1, 1.1), value("release", 0, 5.0)])
    rows = full_macro_point(point, ROWS)
    print(rows)
    assert rows[0][:6] == ("dout0", "cell_rise", 0.04, 0.00689, 0.4, 1.9)
    assert rows[0][6] == pytest.approx(2.1) and rows[0][7] == 2
    assert rows[1][1] == "rise_transition" and rows[1][6] == pytest.approx(1.1)


def test_missing_kind_or_point_fails():
    with pytest.raises(ReportError, match="no access_slew value of dout1"):
        full_macro_point(kit_point([value("access", 0, 2.0)]), ROWS)
    with pytest.raises(ReportError, match="not a grid point"):
        full_macro_point(kit_point([value("access", 0, 2.0)], slews=(0.3,)), ROWS)
    with pytest.raises(ReportError, match="more than one point"):
        full_macro_point(kit_point([], slews=(0.04, 0.3)), ROWS)


class FakeKit:
    def __init__(self, libraries):
        self.libraries = libraries

    def macro_libraries(self, name):
        return self.libraries

    def corner(self, name):
        section, temperature, vdd = {"tt_025C_1v80": ("tt", 25.0, 1.8), "ss_100C_1v60": ("ss", 100.0, 1.6),
                                     "ff_n40C_1v95": ("ff", -40.0, 1.95)}[name]
        return Corner(name, section, vdd, temperature, f"sky130_fd_sc_hd__{name}")


def test_kit_tables_by_corner_match_section_supply_and_temperature():
    libraries = {Path("m_TT_1p8V_25C.lib"): ("tt", 1.8, 25.0), Path("m_SS_1p8V_25C.lib"): ("ss", 1.8, 25.0),
                 Path("m_FF_1p9V_n40C.lib"): ("ff", 1.9, -40.0)}
    rows = kit_tables_by_corner(FakeKit(libraries), "m")
    assert rows == [("tt_025C_1v80", "m_TT_1p8V_25C.lib"), ("ss_100C_1v60", None), ("ff_n40C_1v95", None)]


def test_two_kit_tables_at_one_corner_fail():
    libraries = {Path("a_TT_1p8V_25C.lib"): ("tt", 1.8, 25.0), Path("b_TT_1p8V_25C.lib"): ("tt", 1.8, 25.0)}
    with pytest.raises(ReportError, match="2 Liberty files"):
        kit_tables_by_corner(FakeKit(libraries), "m", corners=("tt_025C_1v80",))
