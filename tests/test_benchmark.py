"""Benchmark report tests without ngspice"""

import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "benchmark.py"
spec = importlib.util.spec_from_file_location("benchmark", SCRIPT)
benchmark = importlib.util.module_from_spec(spec)
spec.loader.exec_module(benchmark)


def reports(folder, reused=False):
    (folder / "capacitance").mkdir(parents=True)
    (folder / "characterize.json").write_text(json.dumps({
        "stage_seconds": {"cut": 9.0, "read arcs": 400.0, "capacitance": 80.0, "setup and hold": 300.0,
                          "library": 0.5},
        "runs": [{"peak_mb": 150}, {"peak_mb": 160}], "constraints": {"reused": reused}}))
    (folder / "capacitance" / "capacitance.json").write_text(json.dumps({"runs": [{"peak_mb": 140}]}))
    (folder / "constraints.json").write_text(json.dumps({"runs": [{"peak_mb": 170}, {"peak_mb": 165}]}))


@pytest.mark.parametrize("reused, search_peak", [(False, 170), (True, 0)])
def test_stage_rows_take_each_stage_and_its_largest_run(tmp_path, reused, search_peak):
    reports(tmp_path / "tt_025C_1v80", reused)
    rows = benchmark.stage_rows(tmp_path, "tt_025C_1v80")
    print(rows)
    assert rows == [("cut", 9.0, 0), ("read arcs", 400.0, 160), ("capacitance", 80.0, 140),
                    ("setup and hold", 300.0, search_peak), ("library", 0.5, 0)]


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        benchmark.stage_rows(tmp_path, "tt_025C_1v80")
    reports(tmp_path / "ss_100C_1v60")
    (tmp_path / "ss_100C_1v60" / "characterize.json").write_text("{\"stage_seconds\": ")
    with pytest.raises(json.JSONDecodeError):
        benchmark.stage_rows(tmp_path, "ss_100C_1v60")


def test_more_cores_than_allowed_fail(tmp_path):
    with pytest.raises(SystemExit, match="cores asked for"):
        benchmark.main(["corner", "--cores", "999", "--build", str(tmp_path)])
