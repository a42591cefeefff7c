"""drat command tests without ngspice"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from drat import cli
from drat.macro import MacroError

TARGET = ["--macro", "m", "--corner", "tt_025C_1v80"]


@pytest.fixture
def checks(monkeypatch, tmp_path):
    """Stub the macro and both replay checks; returns the verdicts to give and the calls seen."""
    state = {"read": True, "constraint": True, "calls": []}
    macro = SimpleNamespace(library_path=tmp_path / "m.lib", corner=SimpleNamespace(name="tt_025C_1v80"),
                            macro=SimpleNamespace(name="sky130_sram_1kbyte_1rw1r_32x256_8"))
    monkeypatch.setattr(cli, "Macro", lambda *arguments: macro)
    monkeypatch.setattr(cli, "Replay", lambda macro: "replay")

    def read(replay, stages_only=False, pending=None, first_slews=None):
        state["calls"].append("read stages" if stages_only else "read")
        return state["read"], tmp_path / "report.json"

    def constraint(macro, library, left_out=()):
        state["calls"].append("constraint")
        state["left_out"] = left_out
        return state["constraint"], 0.0

    monkeypatch.setattr(cli, "check", read)
    monkeypatch.setattr(cli, "check_constraint_replay", constraint)
    return state


@pytest.mark.parametrize("read, constraint, status", [(True, True, 0), (False, True, 1), (True, False, 1),
                                                      (False, False, 1)])
def test_replay_check_fails_when_either_check_fails(checks, read, constraint, status):
    checks["read"], checks["constraint"] = read, constraint
    assert cli.main(["replay-check"] + TARGET) == status
    assert checks["calls"] == ["read", "constraint"]


def test_replay_check_passes_the_left_out_arcs(checks, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("arc:sky130_sram_1kbyte_1rw1r_32x256_8/tt_025C_1v80/csb0/hold_rising  left out: 546 %\n"
                       "arc:sky130_sram_1kbyte_1rw1r_32x256_8/ss_100C_1v60/csb0/setup_rising  another corner\n")
    assert cli.main(["replay-check", "--pending", str(pending)] + TARGET) == 0
    assert checks["left_out"] == {("csb0", "hold_rising"): "left out: 546 %"}


def test_stages_only_skips_the_constraint_replay(checks):
    checks["constraint"] = False
    assert cli.main(["replay-check", "--stages-only"] + TARGET) == 0
    assert checks["calls"] == ["read stages"]


def test_macro_error_is_reported_and_fails(monkeypatch, capsys):
    def fail(*arguments):
        raise MacroError("no read cut at build/x.sp")
    monkeypatch.setattr(cli, "Macro", fail)
    assert cli.main(["cut"] + TARGET) == 1
    assert "drat: error: no read cut" in capsys.readouterr().err


def test_sample_check_fails_on_a_difference(monkeypatch, tmp_path, capsys):
    text = 'library (m__tt_025C_1v80) {\n  time_unit : "1ns" ;\n  nom_voltage : 1.8 ;\n}\n'
    (tmp_path / "m.lib").write_text(text)
    (tmp_path / "sample.lib").write_text(text.replace("1.8", "1.6"))
    macro = SimpleNamespace(library_path=tmp_path / "m.lib")
    monkeypatch.setattr(cli, "Macro", lambda *arguments: macro)
    assert cli.main(["sample-check", "--sample", str(tmp_path / "sample.lib")] + TARGET) == 1
    assert "nom_voltage is 1.8, the sample 1.6" in capsys.readouterr().err
    (tmp_path / "sample.lib").write_text(text)
    assert cli.main(["sample-check", "--sample", str(tmp_path / "sample.lib")] + TARGET) == 0
    assert cli.main(["sample-check", "--sample", str(tmp_path / "none.lib")] + TARGET) == 1
    assert "no such sample" in capsys.readouterr().err


LIB = Path(__file__).resolve().parents[1] / "lib"
CELL = "sky130_sram_1kbyte_1rw1r_32x256_8"
REAL = ["--macro", CELL, "--corner", "tt_025C_1v80", "--build", "build/test_cli"]


def test_limit_check_fails_past_a_table(tmp_path, capsys):
    sample = LIB / f"{CELL}__ss_100C_1v60.lib"
    assert cli.main(["limit-check", "--library", str(sample)] + REAL) == 0
    assert "holds 84 tables" in capsys.readouterr().out
    past = tmp_path / "past.lib"
    past.write_text(sample.read_text().replace("max_transition : 0.04 ;", "max_transition : 0.0401 ;"))
    assert cli.main(["limit-check", "--library", str(past)] + REAL) == 1
    assert "lies past the last" in capsys.readouterr().err
    assert cli.main(["limit-check", "--library", str(tmp_path / "none.lib")] + REAL) == 1


def test_kit_check_at_tt_and_without_a_kit_table(capsys):
    assert cli.main(["kit-check", "--library", str(LIB / f"{CELL}__tt_025C_1v80.lib")] + REAL) == 0
    assert "left out" in capsys.readouterr().out

    # The ss library writes setup and hold, which miss the kit's tt tables
    assert cli.main(["kit-check", "--library", str(LIB / f"{CELL}__ss_100C_1v60.lib")] + REAL) == 1
    assert "is over 25 %" in capsys.readouterr().err
    ss = ["--macro", CELL, "--corner", "ss_100C_1v60", "--build", "build/test_cli"]
    assert cli.main(["kit-check", "--library", str(LIB / f"{CELL}__ss_100C_1v60.lib")] + ss) == 0
    assert "compared with nothing" in capsys.readouterr().out


@pytest.fixture
def replays(monkeypatch, tmp_path):
    """Stub the constraint replay; returns the steps it was asked for."""
    steps = []
    monkeypatch.setattr(cli, "Macro", lambda *arguments: SimpleNamespace(corner=SimpleNamespace(name="tt_025C_1v80")))
    monkeypatch.setattr(cli, "Constraints", lambda macro, grid: grid)

    class Replayer:
        def __init__(self, constraints):
            pass

        def run(self, names):
            steps.append(("run", tuple(names)))
            return {name: (tmp_path / f"constraint_{name}.json", []) for name in names}

        def merge(self):
            steps.append(("merge",))
            return {"classes": {"csb/setup_rise": {"plus": 1, "minus": 1, "wrong": []}}, "passed": True}

    monkeypatch.setattr(cli, "ConstraintReplay", Replayer)
    return steps


@pytest.mark.parametrize("options, expected", [
    ([], [("run", ("setup_plus", "setup_minus", "hold_plus", "hold_minus")), ("merge",)]),
    (["--probe-set", "hold_minus"], [("run", ("hold_minus",))]),
    (["--merge"], [("merge",)]),
])
def test_constraint_replay_runs_probe_sets_and_merges(replays, options, expected):
    assert cli.main(["constraint-replay"] + TARGET + options) == 0
    assert replays == expected


def test_probe_set_and_merge_exclude_each_other(replays):
    with pytest.raises(SystemExit):
        cli.main(["constraint-replay"] + TARGET + ["--probe-set", "setup_plus", "--merge"])
    assert replays == []
