"""Step study of the chain decks without ngspice"""

import json

import pytest

from drat.chain_study import STUDY_SLEWS_NS, ChainStudy, chosen_over
from drat.macro import Macro
from drat.measure import ARC_KINDS
from drat.numerics import FINEST, FINEST_CHECK, read_setting
from drat.reference import text_digest
from drat.step_study import StudyError

MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    return ChainStudy(Macro(MACRO, "ff_n40C_1v95", build="build/test_chain_study"),
                      results=tmp_path_factory.mktemp("chain_study"))


def test_decks_run_the_tables_chain_at_every_study_slew(study):
    chain, decks = study.decks()
    names = [deck[0] for deck in decks]
    print(len(decks), names[:4])
    assert len(set(names)) == len(names) == sum(len(study.settings(slew)) for slew in STUDY_SLEWS_NS)
    assert {deck[1] for deck in decks} == set(STUDY_SLEWS_NS)
    assert {deck[2] for deck in decks} >= {FINEST, FINEST_CHECK, read_setting("ff_n40C_1v95")}
    for slew in STUDY_SLEWS_NS:
        assert study.settings(slew)[:2] == list(study.reference_pair(slew))
    assert all(f"cycles {' '.join(chain)}" in deck[3].splitlines()[0] for deck in decks)


def test_finer_reference_only_where_the_chamfer_segment_is_the_finest_step(study):
    from drat.numerics import FINER, FINER_CHECK
    # The 0.04 ns clock ramp runs 0.05 ns between the rails, and each chamfer segment is a tenth of it
    assert study.reference_pair(0.04) == (FINER, FINER_CHECK)
    assert study.reference_pair(2.0) == (FINEST, FINEST_CHECK)
    assert study.reference_pair(0.041) == (FINEST, FINEST_CHECK)
    assert FINEST in study.settings(0.04) and FINER not in study.settings(2.0)


def entry(name, cpu, passed):
    return {"name": name, "cpu_s": cpu, "passed": passed, "rows": [{"passed": passed}]}


def slew_entry(check=True, **settings):
    return {"finest": entry("finest", 100.0, True), "finest_check": entry("check", 110.0, check),
            "settings": [entry(name, cpu, passed) for name, (cpu, passed) in settings.items()]}


def test_choice_is_the_cheapest_that_agrees_at_every_slew():
    slews = [slew_entry(fast=(10.0, True), middle=(30.0, True)), slew_entry(fast=(10.0, False), middle=(30.0, True))]
    assert chosen_over(slews) == "middle"
    # In the other order of the slews
    assert chosen_over(slews[::-1]) == "middle"
    assert chosen_over([slew_entry(fast=(10.0, False))]) == "finest"
    assert chosen_over([slew_entry(fast=(10.0, True)), slew_entry(check=False, fast=(10.0, True))]) is None
    with pytest.raises(StudyError, match="no clock slew"):
        chosen_over([])


def test_report_without_every_result_fails(study):
    with pytest.raises(StudyError, match="has no result of this deck text"):
        study.report()


def test_a_result_of_another_deck_text_is_not_current(study):
    _, decks = study.decks()
    path = study.result_path(decks[0][0])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"digest": "another deck", "values": {}}))
    assert not study.current(decks[0])
    path.write_text("{\"digest\": ")
    with pytest.raises(StudyError, match="unreadable study result"):
        study.current(decks[0])
    path.unlink()


def test_a_failed_deck_keeps_the_results_of_the_decks_that_ended(study, monkeypatch):
    from pathlib import Path

    from drat import ngspice
    from drat.ngspice import Result, RunError
    _, decks = study.decks()
    names = [deck[0] for deck in decks[:3]]

    def fake_run(folder, expected, tolerated=()):
        if Path(folder).name == names[1]:
            raise RunError(f"{folder}: ngspice reported 'Timestep too small'")
        return Result(Path(folder), {}, 1.0, 1.0, cpu_seconds=2.0)

    monkeypatch.setattr(ngspice, "run", fake_run)
    monkeypatch.setattr(ngspice, "workers", lambda peak_mb, cores=None: 1)
    monkeypatch.setattr("drat.chain_study.ReadArcs.measured",
                        lambda self, jobs, results: {jobs[0][0].name: {"ACC_P0_B0_C2": 1.5}})
    with pytest.raises(StudyError, match=f"1 of 3 study decks failed, first {names[1]}"):
        study.run(names)
    kept = json.loads(study.result_path(names[0]).read_text())
    failed = json.loads(study.result_path(names[1]).read_text())
    print(kept["deck"], kept["values"], failed)
    assert kept["values"] == {"acc_p0_b0_c2": 1.5} and study.current(decks[0]) and study.current(decks[2])
    assert "Timestep too small" in failed["failed"] and "values" not in failed
    for name in names:
        study.result_path(name).unlink()


def test_report_of_a_failed_finest_run_chooses_nothing(study):
    _, decks = study.decks()
    for deck in decks:
        values = {measure.name.lower(): 1.0 for measure in deck[4] if measure.kind in ARC_KINDS}
        record = {"digest": text_digest(deck[3], study.macro), "cpu_s": 1.0, "values": values}
        if deck[2] == study.reference_pair(deck[1])[0] and deck[1] == STUDY_SLEWS_NS[0]:
            record = {"digest": record["digest"], "failed": "Timestep too small"}
        path = study.result_path(deck[0])
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record))
    report, _ = study.report()
    print(report["slews"][0])
    assert report["slews"][0]["failed"] == {study.reference_pair(STUDY_SLEWS_NS[0])[0].name: "Timestep too small"}
    assert report["chosen"] is None
    assert report["slews"][1]["chosen"] is not None
    for deck in decks:
        study.result_path(deck[0]).unlink()


def test_report_names_a_failed_and_a_missing_candidate_and_chooses_neither(study):
    _, decks = study.decks()
    candidates = [deck for deck in decks if deck[2] not in (FINEST, FINEST_CHECK) + study.reference_pair(deck[1])]
    failing, missing = candidates[0], candidates[1]
    for deck in decks:
        if deck[2] == missing[2]:
            continue
        values = {measure.name.lower(): 1.0 for measure in deck[4] if measure.kind in ARC_KINDS}
        # The cheapest run is the failed one, which would be chosen if it counted
        record = {"digest": text_digest(deck[3], study.macro), "cpu_s": 0.5 if deck[2] == failing[2] else 5.0,
                  "values": values}
        if deck[2] == failing[2] and deck[1] == STUDY_SLEWS_NS[0]:
            record = {"digest": record["digest"], "failed": "Timestep too small"}
        path = study.result_path(deck[0])
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record))
    report, _ = study.report()
    first = report["slews"][0]
    print(first["not_run"], first["failed_candidates"], report["chosen"])
    assert first["failed_candidates"] == {failing[2].name: "Timestep too small"}
    assert missing[2].name in first["not_run"] and missing[2].name in report["slews"][1]["not_run"]
    assert report["chosen"] not in (failing[2].name, missing[2].name, None)
    # Without the finest run's result nothing is compared
    study.result_path(next(deck[0] for deck in decks if deck[2] == study.reference_pair(deck[1])[0])).unlink()
    with pytest.raises(StudyError, match="has no result of this deck text"):
        study.report()
    for deck in decks:
        if study.result_path(deck[0]).is_file():
            study.result_path(deck[0]).unlink()


def test_report_renders_each_slew_and_a_failed_one(tmp_path):
    from drat.chain_study import main
    row = {"name": "acc_p0_b0_c2", "kind": "access", "reference_ns": 1.0, "value_ns": 1.001, "error_ns": 0.001,
           "passed": True}
    setting = {"name": "gear 0.01 ns", "cpu_s": 100.0, "rows": [row], "passed": True}
    report = {"corner": "ff_n40C_1v95", "chain": ["O0", "H0", "O0"], "phases_ns": [3.5, 4.0], "chosen": None,
              "in_use": "gear 0.0075 ns",
              "slews": [{"slew": 0.04, "failed": {"gear 0.005 ns": "Timestep too small"}, "chosen": None},
                        {"slew": 2.0, "finest": dict(setting, name="gear 0.005 ns"),
                         "finest_check": dict(setting, name="gear 0.005 ns reltol 0.0001"), "settings": [setting],
                         "not_run": ["gear 0.02 ns"], "failed_candidates": {"gear 0.05 ns": "Timestep too small"},
                         "chosen": "gear 0.01 ns"}]}
    (tmp_path / "study.json").write_text(json.dumps(report))
    assert main([str(tmp_path / "study.json"), str(tmp_path / "out.rst")]) == 0
    text = (tmp_path / "out.rst").read_text()
    print(text)
    assert "* gear 0.005 ns: Timestep too small" in text and "Chosen at this slew: gear 0.01 ns." in text
    assert "+1.0 ps on 1.0000 ns" in text
    assert "* gear 0.05 ns failed, so it is no choice: Timestep too small" in text
    assert "* Not run at this slew, so no choice: gear 0.02 ns." in text
    del report["slews"][1]["finest"]
    (tmp_path / "study.json").write_text(json.dumps(report))
    assert main([str(tmp_path / "study.json"), str(tmp_path / "out.rst")]) == 1


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"])
def test_tables_run_the_chain_and_phases_that_the_study_ran(corner):
    """The committed chain study of each corner must have run the chain and the clock phases that the read tables
    run now, so that the step it studied is the step of these decks."""
    from pathlib import Path

    from drat.read_arcs import ReadArcs
    folder = Path("reference") / corner / "chain_study"
    from drat.chain_study import GRID_FAILURES
    # The kept failures of table decks are held to this build's decks by their digests in the report
    records = [json.loads(path.read_text()) for path in sorted(folder.glob("*.json")) if path.name != GRID_FAILURES]
    assert records, f"no chain study results under {folder}"
    macro = Macro(MACRO, corner, build="build/test_chain_study")
    chain, phases = list(ReadArcs(macro).chain(macro.columns())), list(macro.phases)
    for record in records:
        assert (record["chain"], record["phases_ns"]) == (chain, phases), (
            f"{record['deck']} ran {' '.join(record['chain'])} at {record['phases_ns']} ns, the tables run "
            f"{' '.join(chain)} at {phases} ns")


def test_a_setting_left_out_is_no_choice_in_either_order():
    slews = [slew_entry(fast=(10.0, True), middle=(30.0, True)), slew_entry(fast=(12.0, True), middle=(31.0, True))]
    assert chosen_over(slews) == "fast"
    assert chosen_over(slews, {"fast"}) == "middle"
    assert chosen_over(slews[::-1], {"fast"}) == "middle"
    assert chosen_over(slews, {"fast", "middle"}) == "finest"


def failed_run(folder, text, log):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


STOPPED = ('doAnalyses: TRAN:  Timestep too small; time = 2.17937e-08, timestep = 9.375e-24: trouble with node '
           '"vaddr1_7#branch"\nrun simulation(s) aborted\n')


def test_kept_grid_failure_leaves_its_setting_out_of_the_choice(study, tmp_path):
    from drat.chain_study import GRID_FAILURES
    from drat.read_arcs import ReadArcs
    _, decks = study.decks()
    candidates = [deck for deck in decks if deck[2] not in (FINEST, FINEST_CHECK) + study.reference_pair(deck[1])]
    cheapest = candidates[0][2]
    for deck in decks:
        values = {measure.name.lower(): 1.0 for measure in deck[4] if measure.kind in ARC_KINDS}
        record = {"digest": text_digest(deck[3], study.macro), "cpu_s": 0.5 if deck[2] == cheapest else 5.0,
                  "values": values}
        path = study.result_path(deck[0])
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record))
    assert study.report()[0]["chosen"] == cheapest.name

    # A grid slew outside the study slews, under the cheapest setting
    reader = ReadArcs(study.macro)
    name, text, _ = reader.deck_texts(study.macro.columns(), cheapest)[1]
    assert study.macro.grid.slews[1] not in STUDY_SLEWS_NS
    path = study.keep_grid_failure(failed_run(tmp_path / name, text, STOPPED))
    kept = json.loads(path.read_text())
    print(kept)
    assert [(record["deck"], record["setting"]["name"]) for record in kept] == [(name, cheapest.name)]
    assert "Timestep too small" in kept[0]["failed"]
    report, _ = study.report()
    assert report["chosen"] not in (cheapest.name, None)
    assert report["grid_failures"] == [{"slew": study.macro.grid.slews[1], "setting": cheapest.name,
                                        "failed": kept[0]["failed"]}]

    # A record that no deck of this build gives fails the report, and so does a garbled one
    kept[0]["digest"] = "0" * 64
    path.write_text(json.dumps(kept))
    with pytest.raises(StudyError, match="not of this build's deck"):
        study.report()
    path.write_text("[{\"deck\": ")
    with pytest.raises(StudyError, match="unreadable record"):
        study.report()
    path.unlink()
    assert path.name == GRID_FAILURES
    for deck in decks:
        study.result_path(deck[0]).unlink()


def test_only_a_failed_run_of_a_table_deck_is_kept(study, tmp_path):
    from drat.read_arcs import ReadArcs
    name, text, _ = ReadArcs(study.macro).deck_texts(study.macro.columns(), FINEST)[0]
    with pytest.raises(StudyError, match="reported no error"):
        study.keep_grid_failure(failed_run(tmp_path / "finished", text, "ngspice-45 done\n"))
    with pytest.raises(StudyError, match="none of this build's table decks"):
        study.keep_grid_failure(failed_run(tmp_path / "other", text.replace("cycles", "cycle", 1), STOPPED))
    with pytest.raises(StudyError, match="no deck and log"):
        study.keep_grid_failure(failed_run(tmp_path / "nolog", text, None))
    assert not (study.results / "grid_failures.json").exists()
