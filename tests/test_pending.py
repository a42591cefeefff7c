"""Expected failures of the tests on the pending list"""

import re
from pathlib import Path

import pytest

PENDING = Path(__file__).parent.parent / "signoff" / "pending"
KIND = "expected-failure:"


def expected_failure_rows(text):
    """{pattern: reason} of the pending list's expected-failure rows."""
    rows = {}
    for line in text.splitlines():
        key, _, reason = line.strip().partition(" ")
        if key.startswith(KIND):
            if not reason.strip():
                raise ValueError(f"pending row {key} gives no reason")
            rows[key[len(KIND):]] = reason.strip()
    return rows


def names(pattern, nodeid):
    """A row's pattern names a test id, with * standing for any text."""
    return re.fullmatch(".*".join(re.escape(part) for part in pattern.split("*")), nodeid) is not None


def test_rows_name_their_tests():
    text = ("expected-failure:tests/test_a.py::test_b[x*]  ngspice cannot load it\n"
            "arc:m/tt/dout0/falling_edge  left out\n")
    rows = expected_failure_rows(text)
    assert list(rows) == ["tests/test_a.py::test_b[x*]"]
    assert names("tests/test_a.py::test_b[x*]", "tests/test_a.py::test_b[x=1,y=2]")
    assert not names("tests/test_a.py::test_b[x*]", "tests/test_a.py::test_b[y=2]")
    assert not names("tests/test_a.py::test_b[x]", "tests/test_a.py::test_bb[x]")
    with pytest.raises(ValueError, match="gives no reason"):
        expected_failure_rows("expected-failure:tests/test_a.py::test_b\n")


def test_every_expected_failure_stands_on_the_pending_list(request):
    rows = expected_failure_rows(PENDING.read_text())
    items = request.session.items
    expected = [item.nodeid for item in items if item.get_closest_marker("xfail")]
    print(f"{len(expected)} expected failures collected, {len(rows)} pending rows")
    missing = [nodeid for nodeid in expected if not any(names(pattern, nodeid) for pattern in rows)]
    assert not missing, f"expected failures without a pending row: {missing}"

    # A row must go when its file runs and no expected failure falls under it
    files = {item.nodeid.split("::")[0] for item in items}
    stale = [pattern for pattern in rows if pattern.split("::")[0] in files
             and not any(names(pattern, nodeid) for nodeid in expected)]
    assert not stale, f"pending rows under which no expected failure was collected: {stale}"
