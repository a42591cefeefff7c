"""Replay comparison tests without ngspice"""

import json
from pathlib import Path

import pytest

from drat import replay
from drat.chain import DESELECTED, ChainError, chain_cases, chain_for, pieces
from drat.macro import Macro
from drat.read_arcs import REPLAY_CASES, ReadArcs
from drat.replay import (BOUND_FLOOR_NS, Compared, ReplayError, bound, case_points, check, compare_arcs,
                         compare_cases, compare_stages, load, relabel, tables_from, worst)
from drat.stimulus import FIRST_EDGE_NS

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]
# Corners all differ, so a swapped axis or interval shows
ACCESS = [[1.0, 1.2, 2.0], [1.1, 1.35, 2.3], [1.6, 1.9, 3.1]]


def characterization():
    tables = {}
    for port in (0, 1):
        for kind in ("access", "access_slew", "release", "release_slew"):
            tables[f"dout{port}/{kind}"] = ACCESS
    return {"grid": {"slews": SLEWS, "loads": LOADS}, "tables": tables}


def value(kind, ns, slew=0.55, load=0.055, port=0, bit=3, name=None, deck="replay0", case="RS"):
    return {"name": name or f"{kind}_{port}_{bit}", "kind": kind, "port": port, "bit": bit, "cycle": 0,
            "slew": slew, "load": load, "expected": None, "ns": ns, "deck": deck, "case": case}


def expected_last_interval():
    # Bilinear value at (0.55, 0.055), the centre of the cell between slews 0.1 and 1.0 and loads 0.01 and 0.1,
    # which is the mean of its four corners
    return (1.35 + 2.3 + 1.9 + 3.1) / 4


def test_bound_share_and_floor():
    assert bound(1.0) == pytest.approx(0.05)
    assert bound(0.01) == BOUND_FLOOR_NS
    assert bound(-1.0) == pytest.approx(0.05)


def test_arc_in_last_interval_of_both_axes():
    tables = tables_from(characterization())
    reference = expected_last_interval()
    classes = compare_arcs([value("access", reference * 1.049)], tables)
    item = classes["access"][0]
    print("reference", item.reference, "value", item.value)
    assert item.reference == pytest.approx(reference)
    assert item.passed


def test_arc_off_grid_in_first_interval():
    tables = tables_from(characterization())
    # slew 0.055 is halfway between 0.01 and 0.1; load 0.0055 halfway between 0.001 and 0.01
    reference = (1.0 + 1.2 + 1.1 + 1.35) / 4
    item = compare_arcs([value("release", reference, slew=0.055, load=0.0055)], tables)["release"][0]
    assert item.reference == pytest.approx(reference)


def test_arc_just_past_bound_fails():
    tables = tables_from(characterization())
    reference = expected_last_interval()
    for factor in (1.051, 0.949):
        item = compare_arcs([value("access", reference * factor)], tables)["access"][0]
        assert not item.passed


def test_floor_applies_to_small_values():
    assert Compared("k", 0.01, 0.0119).passed
    assert not Compared("k", 0.01, 0.0121).passed


def test_point_off_table_is_an_error():
    tables = tables_from(characterization())
    with pytest.raises(ReplayError, match="off the table"):
        compare_arcs([value("access", 1.0, slew=2.0)], tables)


def test_missing_table_is_an_error():
    data = characterization()
    del data["tables"]["dout1/access_slew"]
    with pytest.raises(ReplayError, match="no table of access_slew on port 1"):
        compare_arcs([value("access_slew", 1.0, port=1)], tables_from(data))


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_largest_relative_error_in_both_orders(order):
    small = Compared("small", 1.0, 1.03)  # 60 % of its bound
    large = Compared("large", 0.02, 0.0218)  # 90 % of its 2 ps floor
    items = [small, large] if order == 0 else [large, small]
    assert worst(items).key == "large"


def test_worst_of_nothing_is_an_error():
    with pytest.raises(ReplayError):
        worst([])


def stage_values(scale=1.0):
    return [value("word_line", 1.0 * scale, bit=None, load=None, name="wl_p0_c0"),
            value("sense_enable", 2.7 * scale, bit=None, load=None, name="sen_p0_c0"),
            value("sense_to_dout", -1.0 * scale, name="sd_p0_b3_c0")]


def test_stages_compare_cut_with_full_macro():
    classes = compare_stages(stage_values(), stage_values(1.04))
    assert all(item.passed for items in classes.values() for item in items)
    classes = compare_stages(stage_values(), stage_values(1.06))
    assert not any(item.passed for items in classes.values() for item in items)
    item = classes["sense_to_dout"][0]
    assert (item.reference, item.value) == (-1.0, pytest.approx(-1.06))


def test_stage_sets_must_match():
    with pytest.raises(ReplayError, match="different stages"):
        compare_stages(stage_values(), stage_values()[:2])
    with pytest.raises(ReplayError, match="no stage measure"):
        compare_stages([], [])


def test_missing_and_garbled_results(tmp_path):
    with pytest.raises(ReplayError, match="no replay results"):
        load(tmp_path / "full.json")
    (tmp_path / "full.json").write_text("{\"runs\": [")
    with pytest.raises(ReplayError, match="unreadable"):
        load(tmp_path / "full.json")


FINGERPRINTS = {"full": {"decks": ["f1"], "netlist": "f2"}, "cut": {"decks": ["c1"], "netlist": "c2"}}


class Named:
    def __init__(self, name):
        self.name = name


class FakeReplay:
    def __init__(self, folder, fingerprints=FINGERPRINTS):
        self.folder = folder
        self.fingerprints = fingerprints
        self.macro = type("FakeMacro", (), {"macro": Named("cell"), "corner": Named("tt_025C_1v80")})()

    def current_fingerprints(self):
        return self.fingerprints

    def case_fingerprint(self, netlist_kind):
        return {"decks": ["x1", "x2"], "netlist": "f2"}

    def case_build(self, netlist_kind):
        # The fake's decks name each value's case as its results do
        path = self.folder / "cases_full.json"
        values = json.loads(path.read_text())["values"] if path.is_file() else []
        return self.case_fingerprint(netlist_kind), {(entry["deck"], entry["name"]): entry["case"]
                                                     for entry in values}


PAIRS = {"access": "access_slew", "access_slew": "access", "release": "release_slew", "release_slew": "release"}


def paired(arcs):
    """The arc values with the other kind of each arc added at the same time where the case has none there."""
    have = {(entry["kind"], entry["port"], entry["slew"], entry["load"], entry["case"]) for entry in arcs}
    added = [dict(entry, kind=PAIRS[entry["kind"]], name=f"pair_{entry['name']}") for entry in arcs
             if (PAIRS[entry["kind"]], entry["port"], entry["slew"], entry["load"], entry["case"]) not in have]
    return arcs + added


def write_results(folder, full, cut, fingerprints=FINGERPRINTS, pieces=("cases0_0", "cases0_1")):
    """The stage replay's results, and the arc values of full as the full macro's case replay, each arc's other
    table at the same time where the values give none."""
    folder.mkdir(parents=True)
    arcs = paired([entry for entry in full if entry["kind"] in ("access", "access_slew", "release", "release_slew")])
    stages = [entry for entry in full if entry not in arcs]
    for kind, values in (("full", stages), ("cut", cut)):
        data = {"runs": [], "values": values}
        if fingerprints.get(kind) is not None:
            data["fingerprint"] = fingerprints[kind]
        (folder / f"{kind}.json").write_text(json.dumps(data))
    (folder / "cases_full.json").write_text(json.dumps({
        "runs": [], "values": arcs, "fingerprint": {"decks": ["x1", "x2"], "netlist": "f2"}, "decks": list(pieces),
        "all_decks": ["cases0_0", "cases0_1"]}))
    (folder.parent / "characterize.json").write_text(json.dumps(characterization()))
    (folder.parent / "pending").write_text("")


def checked(folder, **options):
    return check(FakeReplay(folder), pending=folder.parent / "pending", **options)


@pytest.mark.parametrize("kind, stored", [("full", None), ("full", {"decks": ["f1", "f3"], "netlist": "f2"}),
                                          ("full", {"decks": ["f1"], "netlist": "f9"}), ("cut", None),
                                          ("cut", {"decks": ["c9"], "netlist": "c2"})])
def test_results_of_another_deck_or_netlist_fail(tmp_path, kind, stored):
    reference = expected_last_interval()
    write_results(tmp_path / "replay", [value("access", reference)] + stage_values(), stage_values(),
                  FINGERPRINTS | {kind: stored})
    with pytest.raises(ReplayError, match="fingerprint|another"):
        checked(tmp_path / "replay")


def test_check_passes_and_fails(tmp_path):
    reference = expected_last_interval()
    arcs = [value("access", reference * 1.01)]
    write_results(tmp_path / "good" / "replay", arcs + stage_values(), stage_values(1.01))
    passed, path = checked(tmp_path / "good" / "replay")
    report = json.loads(path.read_text())
    print("good", report["arcs"]["access"]["worst"])
    assert passed and report["arcs"]["access"]["failed"] == 0

    write_results(tmp_path / "bad" / "replay", arcs + stage_values(), stage_values(1.2))
    passed, _ = checked(tmp_path / "bad" / "replay")
    assert not passed
    passed, path = checked(tmp_path / "bad" / "replay", stages_only=True)
    assert not passed and path.name == "stages.json"


def test_fixed_points_lie_off_grid():
    grid_slews = [0.00125, 0.005, 0.04, 0.3, 2.0]
    grid_loads = [0.0017225, 0.00345, 0.00689, 0.0138, 0.02756, 0.0525, 0.1]
    slews = {slew for deck in replay.DECKS for slew in deck["slews"]}
    loads = {load for deck in replay.DECKS for load in deck["loads"]}
    assert not slews & set(grid_slews) and not loads & set(grid_loads)
    assert any(0.3 < slew < 2.0 for slew in slews) and any(0.0525 < load < 0.1 for load in loads)
    assert min(slews) > grid_slews[0] and max(loads) < grid_loads[-1]


def test_report_renders_every_point(tmp_path):
    reference = expected_last_interval()
    write_results(tmp_path / "replay", [value("access", reference * 1.01)] + stage_values(), stage_values(1.2))
    checked(tmp_path / "replay")
    report = json.loads((tmp_path / "replay" / "report.json").read_text())
    text = replay.render(report, "report.json")
    print(text)
    rows = [line for line in text.splitlines() if line.startswith("   ``")]
    # The access, its slew from the same case, and a row for each of the three stages
    assert len(rows) == 5
    assert "(over bound)" in text and "+1.0 %" in text


def test_report_gives_worst_case_of_each_point(tmp_path):
    reference = expected_last_interval()
    # Two cases at one point, the later one second, and a case at another point
    arcs = [value("access", reference * 0.97, bit=2, case="RS"), value("access", reference * 1.01, bit=4, case="WO"),
            value("access", 1.0, slew=0.055, load=0.0055, bit=4, case="RS"),
            value("access", 0.99, slew=0.055, load=0.0055, bit=4, case="WO")]
    write_results(tmp_path / "replay", arcs + stage_values(), stage_values())
    checked(tmp_path / "replay")
    report = json.loads((tmp_path / "replay" / "report.json").read_text())
    text = replay.render(report, "report.json")
    rows = [line for line in text.splitlines() if line.startswith("   ``cases/access/")]
    print("\n".join(rows))
    assert len(rows) == 2
    row = [line for line in rows if "slew0.55/" in line][0]
    assert row.startswith("   ``cases/access/p0/slew0.55/load0.055``, 1,") and row.endswith("+1.0 %")
    assert "   access, 0, 0.55, 0.055, WO, " in text and text.count(", yes") == 4
    errors = {(row["slew"], row["case"]): row for row in report["case_errors"]}
    assert errors[(0.55, "RS")]["error_ns"] == pytest.approx(-0.03 * reference)
    assert errors[(0.55, "WO")]["sets_worst"] and not errors[(0.55, "RS")]["sets_worst"]


def test_report_of_stages_only_is_refused(tmp_path):
    write_results(tmp_path / "replay", stage_values(), stage_values())
    _, path = checked(tmp_path / "replay", stages_only=True)
    with pytest.raises(ReplayError, match="stages-only"):
        replay.render(json.loads(path.read_text()), path)
    assert replay.main([str(path), str(tmp_path / "out.rst")]) == 1
    assert replay.main([str(tmp_path / "missing.json"), str(tmp_path / "out.rst")]) == 1


def test_left_out_arc_is_reported_and_fails_nothing(tmp_path):
    reference = expected_last_interval()
    arcs = [value("access", reference * 1.2)]
    write_results(tmp_path / "replay", arcs + stage_values(), stage_values())
    characterized = characterization() | {"left_out": {"dout0/falling_edge": "misses"}}
    (tmp_path / "characterize.json").write_text(json.dumps(characterized))
    passed, path = checked(tmp_path / "replay")
    report = json.loads(path.read_text())
    assert passed and report["arcs_left_out"]["access"]["failed"] == 1 and not report["arcs"]
    assert "Arcs left out" in replay.render(report, "report.json")

    characterized["left_out"] = {"dout1/falling_edge": "misses", "dout0/rising_edge": "misses"}
    (tmp_path / "characterize.json").write_text(json.dumps(characterized))
    passed, _ = checked(tmp_path / "replay")
    assert not passed


def test_case_replay_takes_the_earliest_release_with_its_own_slew_in_both_orders():
    tables = tables_from(characterization())
    for first, second in ((1.0, 2.0), (2.0, 1.0)):
        # The case with the earliest release has the slower of the two slews
        values = [value("release", first, case="WS"), value("release", second, case="SW"),
                  value("release_slew", 3.0 if first < second else 2.5, case="WS"),
                  value("release_slew", 2.5 if first < second else 3.0, case="SW")]
        compared, rows = compare_cases(values, tables)
        print(first, second, [(item.key, item.value) for items in compared.values() for item in items])
        assert compared["release"][0].value == 1.0 and compared["release_slew"][0].value == 3.0
        assert sorted({row["case"] for row in rows if row["sets_worst"]}) == ["WS" if first == 1.0 else "SW"]


def test_case_replay_takes_the_latest_access_with_its_own_slew_in_both_orders():
    tables = tables_from(characterization())
    for first, second in ((1.0, 2.0), (2.0, 1.0)):
        values = [value("access", first, case="RS"), value("access", second, case="WO"),
                  value("access_slew", 0.5 if first > second else 0.9, case="RS"),
                  value("access_slew", 0.9 if first > second else 0.5, case="WO")]
        compared, _ = compare_cases(values, tables)
        assert compared["access"][0].value == 2.0 and compared["access_slew"][0].value == 0.5


def test_case_replay_of_a_delay_without_its_slew_fails():
    tables = tables_from(characterization())
    with pytest.raises(ReplayError, match="has access and no access_slew"):
        compare_cases([value("access", 1.0)], tables)
    with pytest.raises(ReplayError, match="has release_slew and no release"):
        compare_cases([value("release_slew", 1.0)], tables)
    with pytest.raises(ReplayError, match="case WO sets the access and has no access_slew"):
        compare_cases([value("access", 2.0, case="WO"), value("access", 1.0), value("access_slew", 1.0)], tables)


def test_garbled_or_empty_case_replay_fails():
    with pytest.raises(ReplayError, match="no arc time"):
        case_points([value("access", None)])
    with pytest.raises(ReplayError, match="has no"):
        case_points([{"kind": "access", "port": 0}])
    with pytest.raises(ReplayError, match="holds no value"):
        case_points([])


def test_case_replay_of_some_pieces_fails(tmp_path):
    write_results(tmp_path / "replay", [value("access", expected_last_interval())] + stage_values(), stage_values(),
                  pieces=("cases0_0",))
    with pytest.raises(ReplayError, match="holds 1 of 2 decks"):
        checked(tmp_path / "replay")


def test_pending_case_replay_skips_the_arcs_and_says_so(tmp_path):
    write_results(tmp_path / "replay", [value("access", 9.0)] + stage_values(), stage_values())
    (tmp_path / "pending").write_text("replay-cases:cell/tt_025C_1v80  not run yet\n")
    passed, path = checked(tmp_path / "replay")
    report = json.loads(path.read_text())
    assert passed and report["arcs_pending"] == "not run yet" and "arcs" not in report
    assert "the pending list holds the case replay of this corner: not run yet" in replay.render(report, "r.json")


def test_pieces_measure_every_read_once():
    chain = ("O0", "H0", "H0", "H1", "W1", "H0", "W0", "H1", "O1", "H0", "O0")
    for longest in (4, 5, 11):
        found = pieces(chain, longest)
        print(longest, found)
        measured = [token for piece in found for token in piece[1:-1]]
        assert measured == list(chain[1:-1])
        assert all(len(piece) <= longest for piece in found)
        assert all(piece[0][0] not in "WD" for piece in found)
    with pytest.raises(ChainError, match="no measured read"):
        pieces(chain, 2)
    # A three-token piece would have to start at W1, after which port 1's read has the operating point's history
    with pytest.raises(ChainError, match="can follow"):
        pieces(chain, 3)


@pytest.mark.parametrize("corner, tokens", [("tt_025C_1v80", 8), ("ss_100C_1v60", 5), ("ff_n40C_1v95", 13)])
def test_case_replay_pieces_fit_their_limit(tmp_path, corner, tokens):
    reader = ReadArcs(Macro("sky130_sram_1kbyte_1rw1r_32x256_8", corner, build=str(tmp_path)))
    period = sum(reader.macro.phases)
    found = reader.piece_tokens(replay.REPLAY_PIECE_NS)
    print(corner, period, found)
    assert found == tokens
    assert FIRST_EDGE_NS + found * period <= replay.REPLAY_PIECE_NS < FIRST_EDGE_NS + (found + 1) * period
    # CI's sample keeps its own, shorter limit
    assert reader.piece_tokens() <= found


class PieceReplay(replay.Replay):
    """The case replay's merge over decks given as texts, with the runs recorded instead of simulated."""

    def __init__(self, folder, texts, netlist_digest="n1"):
        self.folder = folder
        self.texts = texts
        self.netlist_digest = netlist_digest
        self.ran = []
        self.macro = type("FakeMacro", (), {"columns": lambda self: None})()

    def netlist(self, netlist_kind):
        return self.folder / "full.sp", 100

    def case_decks(self, netlist_kind, netlist, columns):
        return [(name, text, []) for name, text in self.texts.items()]

    def fingerprint(self, netlist_kind, columns=None, decks=None):
        return {"decks": [f"digest of {text}" for _, text, _ in decks], "netlist": self.netlist_digest}

    def run_case_decks(self, netlist_kind, netlist, peak, chosen):
        self.ran += [name for name, _, _ in chosen]
        values = [value("access", 1.0, deck=name, case=text) for name, text, _ in chosen]
        return values, [{"folder": name, "seconds": 1.0} for name, _, _ in chosen]


def test_merge_runs_missing_pieces_and_keeps_the_rest(tmp_path):
    texts = {"cases0_0": "RS", "cases0_1": "WO", "cases1_0": "SW"}
    first = PieceReplay(tmp_path, dict(texts))
    first.write_pieces("full", tmp_path / "full.sp", 100, [("cases0_1", "WO", [])])
    out = first.merge_cases("full")
    print("ran", first.ran)
    assert first.ran == ["cases0_1", "cases0_0", "cases1_0"]
    merged = json.loads(out.read_text())
    assert merged["decks"] == merged["all_decks"] == list(texts)
    assert [entry["case"] for entry in merged["values"]] == ["RS", "WO", "SW"]
    assert merged["fingerprint"] == {"decks": ["digest of RS", "digest of WO", "digest of SW"], "netlist": "n1"}


def test_merge_with_one_changed_deck_runs_that_deck_alone(tmp_path):
    texts = {"cases0_0": "RS", "cases0_1": "WO", "cases1_0": "SW"}
    PieceReplay(tmp_path, dict(texts)).merge_cases("full")
    changed = PieceReplay(tmp_path, texts | {"cases0_1": "OW"})
    with pytest.raises(ReplayError, match="1 of 3 case replay pieces are missing or changed, first cases0_1"):
        changed.merge_cases("full", run=False)
    out = changed.merge_cases("full")
    assert changed.ran == ["cases0_1"]
    assert [entry["case"] for entry in json.loads(out.read_text())["values"]] == ["RS", "OW", "SW"]


def test_merge_with_a_piece_of_another_netlist_fails(tmp_path):
    texts = {"cases0_0": "RS", "cases0_1": "WO"}
    PieceReplay(tmp_path, dict(texts)).merge_cases("full")
    other = PieceReplay(tmp_path, dict(texts), netlist_digest="n2")
    with pytest.raises(ReplayError, match="cases0_0.json was run on another netlist"):
        other.merge_cases("full")
    assert other.ran == []


def test_merge_of_a_garbled_piece_fails(tmp_path):
    texts = {"cases0_0": "RS"}
    PieceReplay(tmp_path, dict(texts)).merge_cases("full")
    (tmp_path / "pieces_full" / "cases0_0.json").write_text("{\"fingerprint\": ")
    with pytest.raises(ReplayError, match="unreadable replay results"):
        PieceReplay(tmp_path, dict(texts)).merge_cases("full")


def test_a_piece_ends_within_a_working_session_at_the_loaded_rate():
    seconds = replay.REPLAY_PIECE_NS * replay.LOADED_S_PER_NS
    print(f"{replay.REPLAY_PIECE_NS} ns at {replay.LOADED_S_PER_NS} s a ns: {seconds:.0f} s")
    assert seconds <= replay.SESSION_S - replay.SESSION_RESERVE_S


def test_relabel_names_each_value_by_its_measure_and_fails_on_a_stray_one():
    values = [{"deck": "cases0_0", "name": "acc_p1_b0_c3", "case": "D", "ns": 1.0}]
    assert relabel(values, {("cases0_0", "acc_p1_b0_c3"): "DO"})[0]["case"] == "DO"
    with pytest.raises(ReplayError, match="no measure of this build's decks"):
        relabel(values, {("cases0_1", "acc_p1_b0_c3"): "DO"})
    with pytest.raises(ReplayError, match="has no 'name'"):
        relabel([{"deck": "cases0_0"}], {})


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"])
def test_replay_chain_holds_every_case_that_sets_a_table_value(corner):
    """Each case that the committed read tables of a corner choose at some point must be read on the case replay's
    chain, earlier cycles for access and later cycles for release, on both words."""
    read = json.loads((Path("reference") / corner / "read.json").read_text())
    chain = chain_for({port: dict(REPLAY_CASES[corner][port], writes=port == 0) for port in (0, 1)})
    for port in (0, 1):
        before, after = chain_cases(chain, port == 0)
        # D in tables that ran before deselected cycles were named by the read before them is any of them
        before |= {("D", select) for case, select in before if case in DESELECTED}
        for kind, found in (("access", before), ("release", after)):
            setting = {case for row in read["chosen"][f"dout{port}/{kind}"] for case in row}
            missing = sorted({(case, word) for case in setting for word in (0, 1)} - found)
            assert not missing, f"{corner} dout{port} {kind}: the replay chain {' '.join(chain)} misses {missing}"
