"""Kit comparison report tests without ngspice"""

import pytest

from drat.report import ReportError, full_macro_point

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
