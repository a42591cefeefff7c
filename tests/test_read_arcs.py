"""Read tables over the carried read histories, without ngspice"""

import json
from pathlib import Path

import pytest

from drat import ngspice
from drat.chain import ChainError, ChainMeasure, case_code, chain_cases, chain_for, code
from drat.macro import Macro
from drat.measure import ARC_KINDS, MeasureError
from drat.ngspice import Result
from drat.read_arcs import (EVERY_CASE, PICK, REPLAY_CASES, ReadArcError, ReadArcs, build_tables, check_committed, check_settled,
                            pick_case, pick_table, reproducing_history, rescore, sample_misses)

MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
CORNER = "ff_n40C_1v95"
THRESHOLDS = {"input": 50.0, "output": 50.0, "slew_lower": 10.0, "slew_upper": 90.0}


@pytest.fixture(scope="module")
def arcs():
    return ReadArcs(Macro(MACRO, CORNER, build="build/test_read_arcs"))


@pytest.fixture(scope="module")
def columns(arcs):
    return arcs.macro.columns()


# Chains

def every_case():
    return {port: dict(EVERY_CASE[port == 0], writes=port == 0) for port in (0, 1)}


def test_chain_carries_every_case_on_both_words():
    cases = every_case()
    chain = chain_for(cases)
    print(len(chain), " ".join(chain))
    assert chain[0][0] == "O" and chain[-1][0] != "H"
    for port in (0, 1):
        before, after = chain_cases(chain, port == 0)
        assert {(case, word) for case in cases[port]["before"] for word in (0, 1)} <= before
        assert {(case, word) for case in cases[port]["after"] for word in (0, 1)} <= after


def test_every_corner_runs_every_case(arcs, columns):
    assert arcs.chain(columns) == chain_for(every_case())
    assert set(arcs.expected(columns).values()) == {EVERY_CASE[True]["before"], EVERY_CASE[True]["after"],
                                                    EVERY_CASE[False]["before"], EVERY_CASE[False]["after"]}
    for corner in ("tt_025C_1v80", "ss_100C_1v60"):
        other = ReadArcs(Macro(MACRO, corner, build="build/test_read_arcs"))
        assert other.chain(columns) == chain_for(every_case())


def test_every_case_chain_is_the_one_that_its_runs_used():
    # The decks of the tables and of the chain study at ff and tt ran this chain (runs of 2026-12-25)
    assert " ".join(chain_for(every_case())) == ("O1 D H0 D H1 H0 H0 H1 H1 O0 H0 O0 H1 O1 H0 O1 H1 W0 H0 W0 H1 W1 "
                                                 "H0 W1 H1 H1 D H1 D H0 D H0 O0")


def test_committed_replay_keeps_its_chain():
    # The committed ff case replay ran this chain
    assert " ".join(chain_for({port: dict(REPLAY_CASES["ff_n40C_1v95"][port], writes=port == 0)
                               for port in (0, 1)})) == "O0 H0 H0 H1 H0 O0 H1 H1 O1 H0 O1 H1 W1 H0 W0 H1 O0"


def test_deck_measures_name_the_cases_that_the_chain_holds(arcs, columns):
    chain = arcs.chain(columns)
    _, stimulus = arcs.stimuli(columns)[2]
    _, measures = stimulus.measures({pin: pin for pin in arcs.macro.ports_list} |
                                    {f"dout{port}[{bit}]": f"d{port}_{bit}" for port in (0, 1) for bit in range(32)})
    for port in (0, 1):
        before, after = chain_cases(chain, port == 0)
        seen_before = {(code(m.before), m.word) for m in measures if m.port == port and m.kind == "access"}
        seen_after = {(code(m.after), m.word) for m in measures if m.port == port and m.kind == "release"}
        print(port, sorted(seen_before), sorted(seen_after))
        assert seen_before == before
        assert seen_after - {("D", 0), ("D", 1)} == after


def test_writing_port_that_carries_a_deselected_cycle_gets_one():
    chain = chain_for({0: {"before": ("WS", "D"), "after": ("OW",), "writes": True}})
    print(" ".join(chain))
    before, _ = chain_cases(chain, True)
    assert {("WS", 0), ("WS", 1)} <= before
    assert {select for found, select in before if found in ("D", "DS", "DO", "DR")} == {0, 1}


def test_every_seeded_draw_of_carried_cases_builds_a_chain():
    import random
    draw = random.Random(28)
    codes_before = ("SW", "OW", "RS", "RO", "WS", "WO", "DS", "DO")
    codes_after = ("SW", "OW", "RS", "RO", "WS", "WO")
    for _ in range(300):
        carried = {}
        for port, writes in ((0, True), (1, False)):
            before = [case for case in codes_before if draw.random() < 0.4 and (writes or case[0] != "W")]
            after = [case for case in codes_after if draw.random() < 0.4 and (writes or case[0] != "W")]
            carried[port] = {"before": tuple(before or ["OW"]), "after": tuple(after or ["OW"]), "writes": writes}
        chain = chain_for(carried)
        for port in (0, 1):
            before, after = chain_cases(chain, port == 0)
            assert {(case, word) for case in carried[port]["before"] for word in (0, 1)} <= before
            assert {(case, word) for case in carried[port]["after"] for word in (0, 1)} <= after


def test_deselected_history_holds_both_reads_before_it():
    chain = chain_for(every_case())
    for writes in (True, False):
        before, _ = chain_cases(chain, writes)
        print(writes, " ".join(chain), sorted(before))
        assert {(case, select) for case in ("DS", "DO") for select in (0, 1)} <= before


@pytest.mark.parametrize("other", ["D", "W0"])
def test_deselected_codes_tell_the_earlier_cycle(other):
    # W deselects a port that cannot write, and is a write on the port that can
    chain = ("O1", "H0", other, "H0", other, "H1", "O1", other, "H1", other, other, "H0", "O0")
    deselected = {("DS", 0), ("DO", 1), ("DR", 1), ("D", 0)}
    assert {case for case in chain_cases(chain, False)[0] if case[0][0] == "D"} == deselected
    assert {case for case in chain_cases(chain, True)[0] if case[0][0] == "D"} == (deselected if other == "D"
                                                                                    else set())
    assert case_code("D", 0, True) == "D"
    assert [case_code("D", 0, True, earlier) for earlier in ("H0", "H1", "O0", "W1", "D")] == [
        "DS", "DO", "DR", "D", "D"]


def test_chain_with_a_deselected_case_gets_both_earlier_words():
    chain = chain_for({1: {"before": ("DS", "DO"), "after": ("OW",), "writes": False}})
    print(" ".join(chain))
    assert {(case, select) for case in ("DS", "DO") for select in (0, 1)} <= chain_cases(chain, False)[0]
    # D alone asks for a deselected cycle after any cycle
    chain = chain_for({1: {"before": ("D",), "after": ("OW",), "writes": False}})
    assert {select for case, select in chain_cases(chain, False)[0] if case[0] == "D"} == {0, 1}


def test_write_case_on_the_read_port_and_release_into_deselect_fail():
    with pytest.raises(ChainError, match="cannot write"):
        chain_for({1: {"before": ("WS",), "after": ("OW",), "writes": False}})
    with pytest.raises(ChainError, match="no case"):
        chain_for({0: {"before": ("OW",), "after": ("D",), "writes": True}})


def test_phases_fit_the_slowest_clock_ramp(arcs, columns):
    stimuli = arcs.stimuli(columns)
    assert [stimulus.slew for _, stimulus in stimuli] == arcs.macro.grid.slews
    assert stimuli[-1][1].period == sum(arcs.macro.phases)


# Picks

@pytest.mark.parametrize("kind", ARC_KINDS)
def test_each_pick_in_both_orders(kind):
    for first, second in ((1.0, 2.0), (2.0, 1.0)):
        value, case, worst = pick_table(kind, {"RS": [first, 1.5], "WO": [second]})
        expected = PICK[kind](first, second, 1.5)
        print(kind, first, second, value, case)
        assert value == expected
        assert worst["RS"] == PICK[kind](first, 1.5)
        assert case == ("WO" if expected == second else "RS")


EXPECTED = {(0, "access"): ("RS", "WO"), (0, "access_slew"): ("RS", "WO")}


def points(values, cases=("RS", "WO"), slews=None):
    """Samples of one port's access arc at four points: delays from values, slews from slews, 1.0 elsewhere."""
    slews = slews or {}
    found = {}
    for slew in (0.1, 0.2):
        for load in (0.01, 0.02):
            found[(0, "access", slew, load)] = {case: [values.get((slew, load, case), 1.0)] for case in cases}
            found[(0, "access_slew", slew, load)] = {case: [slews.get((slew, load, case), 1.0)] for case in cases}
    return found


def test_tables_take_the_latest_access_with_its_own_slew_at_each_point():
    # RS is latest at (0.1, 0.01) with the faster slew there, WO latest at (0.2, 0.02)
    samples = points({(0.2, 0.02, "WO"): 3.0, (0.1, 0.01, "RS"): 2.0},
                     slews={(0.1, 0.01, "RS"): 0.4, (0.1, 0.01, "WO"): 0.9, (0.2, 0.02, "WO"): 0.7})
    tables, cases, chosen = build_tables(samples, [0.1, 0.2], [0.01, 0.02], EXPECTED)
    assert tables[(0, "access")] == [[2.0, 1.0], [1.0, 3.0]]
    assert tables[(0, "access_slew")] == [[0.4, 1.0], [1.0, 0.7]]
    assert cases[(0, "access")]["WO"] == [[1.0, 1.0], [1.0, 3.0]]
    assert cases[(0, "access_slew")]["WO"] == [[0.9, 1.0], [1.0, 0.7]]
    assert chosen[(0, "access")] == chosen[(0, "access_slew")] == [["RS", "RS"], ["RS", "WO"]]


@pytest.mark.parametrize("delay_kind", ["access", "release"])
def test_case_pick_in_both_orders(delay_kind):
    for first, second in ((1.0, 2.0), (2.0, 1.0)):
        case, delay, slew = pick_case(delay_kind, {"RS": first, "WO": second}, {"RS": 0.3, "WO": 0.6})
        expected = PICK[delay_kind](first, second)
        print(delay_kind, first, second, case, delay, slew)
        assert delay == expected
        assert case == ("RS" if expected == first else "WO")
        assert slew == (0.3 if case == "RS" else 0.6)


@pytest.mark.parametrize("delay_kind, slower", [("access", "WO"), ("release", "RS")])
def test_tie_goes_to_the_worse_slew_then_to_case_order(delay_kind, slower):
    # A tie on the access takes the slower slew, a tie on the release the faster one
    for slews in ({"RS": 0.3, "WO": 0.6}, {"WO": 0.6, "RS": 0.3}):
        assert pick_case(delay_kind, {"RS": 1.0, "WO": 1.0}, slews)[0] == slower
    assert pick_case(delay_kind, {"WO": 1.0, "RS": 1.0}, {"WO": 0.5, "RS": 0.5})[0] == "RS"


def test_chosen_case_without_a_slew_fails():
    with pytest.raises(ReadArcError, match="case WO sets the access and has no access_slew"):
        pick_case("access", {"RS": 1.0, "WO": 2.0}, {"RS": 0.5})
    with pytest.raises(ReadArcError, match="no delay of a read arc"):
        pick_case("access_slew", {"RS": 1.0}, {"RS": 1.0})
    samples = points({(0.1, 0.01, "WO"): 2.0})
    for key in [key for key in samples if key[1] == "access_slew"]:
        del samples[key]["WO"]
    with pytest.raises(ReadArcError, match="misses case WO"):
        build_tables(samples, [0.1, 0.2], [0.01, 0.02], EXPECTED)


def test_arc_with_one_table_expected_fails():
    with pytest.raises(ReadArcError, match="expects access and access_slew not together"):
        build_tables(points({}), [0.1, 0.2], [0.01, 0.02], {(0, "access"): ("RS", "WO")})


def test_case_missing_at_a_point_fails():
    samples = points({})
    del samples[(0, "access", 0.2, 0.01)]["WO"]
    with pytest.raises(ReadArcError, match="misses case WO"):
        build_tables(samples, [0.1, 0.2], [0.01, 0.02], EXPECTED)


def test_case_measured_at_one_point_only_fails():
    samples = points({})
    samples[(0, "access", 0.1, 0.02)]["D"] = [1.0]
    with pytest.raises(ReadArcError, match="holds case D"):
        build_tables(samples, [0.1, 0.2], [0.01, 0.02], EXPECTED)
    # At the first point alone
    samples = points({})
    samples[(0, "access", 0.1, 0.01)]["D"] = [1.0]
    with pytest.raises(ReadArcError, match="misses case D"):
        build_tables(samples, [0.1, 0.2], [0.01, 0.02], EXPECTED)


def test_a_case_beyond_the_carried_ones_at_every_point_enters_the_table():
    samples = points({(0.1, 0.01, "OW"): 5.0}, cases=("RS", "WO", "OW"), slews={(0.1, 0.01, "OW"): 0.8})
    tables, cases, chosen = build_tables(samples, [0.1, 0.2], [0.01, 0.02], EXPECTED)
    assert tables[(0, "access")][0][0] == 5.0 and chosen[(0, "access")][0][0] == "OW"
    assert tables[(0, "access_slew")][0][0] == 0.8
    assert sorted(cases[(0, "access")]) == ["OW", "RS", "WO"]


def test_point_missing_and_case_without_values_fail():
    samples = points({})
    del samples[(0, "access", 0.2, 0.02)]
    with pytest.raises(ReadArcError, match="misses case RS"):
        build_tables(samples, [0.1, 0.2], [0.01, 0.02], EXPECTED)
    with pytest.raises(ReadArcError, match="holds no value"):
        pick_table("release", {"WS": []})


# Settle check

def settle(kind, level):
    measure = ChainMeasure("acs_p0_b0_c3", kind, 0, 0, 3, 0.04, 0.015, None, 0, "read other row (same column "
                           "holding 0)", "write same word")
    check_settled({"acs_p0_b0_c3": level}, [measure], 1.8, THRESHOLDS)


def test_settle_just_inside_and_just_past_each_threshold():
    settle("access_start", 0.1 * 1.8 - 0.001)
    with pytest.raises(MeasureError, match="starts from 0.181 V"):
        settle("access_start", 0.1 * 1.8 + 0.001)
    settle("access_settle", 0.9 * 1.8 + 0.001)
    settle("release_settle", 0.1 * 1.8 - 0.001)
    with pytest.raises(MeasureError, match="access of dout0.0. in cycle 3 .case RS"):
        settle("access_settle", 0.9 * 1.8 - 0.001)
    with pytest.raises(MeasureError, match="release of dout0.0. in cycle 3 .case WS"):
        settle("release_settle", 0.1 * 1.8 + 0.001)
    with pytest.raises(MeasureError, match="no sample"):
        check_settled({}, [ChainMeasure("acs_x", "access_settle", 0, 0, 3, 0.04, 0.015)], 1.8, THRESHOLDS)


def test_carried_case_on_one_word_only_fails(arcs, columns):
    def measure(word, case):
        return ChainMeasure(f"acc_{word}_{case}", "access", 0, word, 1, 0.04, 0.0138, None, word, case, "write same word")
    case_names = {"SW": "read same word", "OW": "read other word", "RS": "read other row (same column holding 0)",
                  "RO": "read other row (other column holding 1)", "WS": "write same word",
                  "WO": "write other word", "DS": "deselected after a read of the same word",
                  "DO": "deselected after a read of the other word"}
    measures = [measure(word, case_names[case]) for case in EVERY_CASE[True]["before"] for word in (0, 1)][:-1]
    jobs = [(Path("read2"), [m.name for m in measures], measures)]
    values = {"read2": {m.name: 1.0 for m in measures}}
    with pytest.raises(ReadArcError, match="case DO on words .0., not on both words"):
        arcs.samples(jobs, values, columns)
    measures.append(measure(1, case_names["DO"]))
    values["read2"][measures[-1].name] = 1.0
    arcs.samples([(Path("read2"), [m.name for m in measures], measures)], values, columns)


# Sample against committed values

def sample_jobs():
    return [(Path("runs/sample2"), [], [])]


def test_sample_within_and_past_the_step_bound():
    committed = {"read2": {"acc_p0_b0_c1": 1.0, "acc_p0_b0_c2": 0.1}}
    assert sample_misses({"sample2": {"acc_p0_b0_c1": 1.0099}}, committed, sample_jobs(), ["read2"]) == []
    misses = sample_misses({"sample2": {"acc_p0_b0_c1": 0.9899}}, committed, sample_jobs(), ["read2"])
    print(misses)
    assert len(misses) == 1 and misses[0].startswith("read2 acc_p0_b0_c1: 0.98990 ns")
    # The floor of 2 ps holds for short values
    assert sample_misses({"sample2": {"acc_p0_b0_c2": 0.1019}}, committed, sample_jobs(), ["read2"]) == []
    assert sample_misses({"sample2": {"acc_p0_b0_c2": 0.1021}}, committed, sample_jobs(), ["read2"]) != []


def test_sample_of_an_unknown_measure_deck_or_nothing_fails():
    committed = {"read2": {"acc_p0_b0_c1": 1.0}}
    with pytest.raises(ReadArcError, match="holds no acc_p0_b9_c1"):
        sample_misses({"sample2": {"acc_p0_b9_c1": 1.0}}, committed, sample_jobs(), ["read2"])
    with pytest.raises(ReadArcError, match="no deck read3"):
        sample_misses({"sample2": {"acc_p0_b0_c1": 1.0}}, committed, sample_jobs(), ["read3"])
    with pytest.raises(ReadArcError, match="measured nothing"):
        sample_misses({}, committed, sample_jobs(), ["read2"])


def committed():
    rows = {"dout0/release": [[1.0, 2.0]], "dout0/release_slew": [[0.3, 0.5]]}
    cases = {"dout0/release": {"WS": [[1.0, 2.5]], "SW": [[1.5, 2.0]]},
             "dout0/release_slew": {"WS": [[0.3, 0.2]], "SW": [[0.4, 0.5]]}}
    chosen = {key: [["WS", "SW"]] for key in rows}
    return rows, cases, chosen


RELEASE = {(0, "release"): ("WS",), (0, "release_slew"): ("WS",)}


def test_committed_table_that_is_not_its_cases_under_the_rule_fails():
    rows, cases, chosen = committed()
    check_committed(rows, cases, chosen, RELEASE)
    with pytest.raises(ReadArcError, match="row 0, column 1"):
        check_committed(rows | {"dout0/release": [[1.0, 2.5]]}, cases, chosen, RELEASE)
    # The fastest slew of any case at 0.02 pF, which the earliest release's case does not give
    with pytest.raises(ReadArcError, match="dout0/release_slew holds 0.2 from case SW at row 0, column 1"):
        check_committed(rows | {"dout0/release_slew": [[0.3, 0.2]]}, cases, chosen, RELEASE)
    with pytest.raises(ReadArcError, match="from case WS"):
        check_committed(rows, cases, chosen | {"dout0/release": [["WS", "WS"]]}, RELEASE)
    with pytest.raises(ReadArcError, match="no case WO"):
        check_committed(rows, cases, chosen, RELEASE | {(0, "release"): ("WS", "WO")})
    with pytest.raises(ReadArcError, match="no table"):
        check_committed(rows, cases, chosen, {(1, "release"): ("WS",)})


def test_rescore_takes_both_tables_from_one_case():
    rows, cases, chosen = committed()
    read = {"grid": {"slews": [0.1], "loads": [0.01, 0.02]}, "cases": cases,
            "tables": {"dout0/release": [[0.0, 0.0]], "dout0/release_slew": [[0.2, 0.2]]},
            "chosen": {"dout0/release": [["SW", "SW"]], "dout0/release_slew": [["WS", "WS"]]}}
    found = rescore(read)
    assert found["tables"] == rows and found["chosen"] == chosen
    del read["cases"]["dout0/release_slew"]
    with pytest.raises(ReadArcError, match="without dout0/release_slew"):
        rescore(read)


def test_reproducing_history_counts_points_within_one_percent_or_two_picoseconds():
    grid = {"slews": [0.1], "loads": [0.01, 0.02]}
    rows = {"dout0/access": [[1.0, 2.0]], "dout0/access_slew": [[0.5, 0.5]],
            "dout0/release": [[1.0, 1.0]], "dout0/release_slew": [[0.1, 0.1]]}
    # RS just inside 1 % at both points, WO just past it at one; WS 2.01 ps off a slew whose 1 % is 1 ps
    cases = {"dout0/access": {"RS": [[1.0099, 2.0]], "WO": [[1.0, 2.0201]]},
             "dout0/access_slew": {"RS": [[0.5, 0.5049]], "WO": [[0.5, 0.5]]},
             "dout0/release": {"WS": [[1.0, 1.0]]}, "dout0/release_slew": {"WS": [[0.1, 0.10201]]}}
    found = reproducing_history(rows, cases, 0, grid)
    print(found)
    assert found["before"]["case"] == "RS" and found["before"]["within"] == 2
    assert found["after"]["case"] == "WS" and found["after"]["within"] == 1
    assert found["after"]["misses"] == [[0.1, 0.02]] and found["after"]["worst"]["kind"] == "release_slew"
    # In the other order of the cases' errors WO wins
    cases["dout0/access"] = {"RS": [[1.0, 2.0201]], "WO": [[1.0099, 2.0]]}
    cases["dout0/access_slew"] = {"RS": [[0.5, 0.5]], "WO": [[0.5, 0.5049]]}
    assert reproducing_history(rows, cases, 0, grid)["before"]["case"] == "WO"
    del cases["dout0/access_slew"]["WO"]
    with pytest.raises(ReadArcError, match="case WO of dout0 has no access_slew"):
        reproducing_history(rows, cases, 0, grid)


# Decks and workers

def fake_run(folder, expected, tolerated=()):
    """Values that depend on the measure alone: levels that pass every check, times from the name."""
    values = {}
    for name in expected:
        if name.startswith(("lv_", "dl_")):
            values[name] = 0.0
        elif name.startswith("acs_"):
            values[name] = 1.95
        elif name.startswith(("rls_", "ast_")):
            values[name] = 0.0
        else:
            values[name] = (1 + sum(map(ord, name)) % 97) * 1e-11
    return Result(Path(folder), values, 1.0, 1.0)


def test_tables_are_the_same_on_two_and_eight_workers(arcs, columns, monkeypatch):
    monkeypatch.setattr(ngspice, "run", fake_run)
    # Bits that read 1 in a read's level samples must have left the 0 band
    monkeypatch.setattr("drat.read_arcs.check_risen", lambda values, measures, vdd: None)
    found = {}
    for cores in (2, 8):
        monkeypatch.setattr(ngspice, "workers", lambda peak_mb, cores_given=None, cores=cores: cores)
        decks = arcs.deck_texts(columns)
        jobs = [(ngspice.write_run(Path("build/test_read_arcs") / f"w{cores}" / name, text),
                 [m.name for m in measures], measures) for name, text, measures in decks]
        results = arcs.simulate(jobs)
        found[cores] = ([text for _, text, _ in decks], arcs.tables(jobs, results, columns))
        print(cores, "workers:", len(decks), "decks")
    assert found[2] == found[8]


def test_rebuild_from_values_gives_the_run_tables_and_fails_on_a_missing_deck_or_stray_measure(arcs, columns,
                                                                                                  monkeypatch):
    monkeypatch.setattr(ngspice, "run", fake_run)
    monkeypatch.setattr("drat.read_arcs.check_risen", lambda values, measures, vdd: None)
    decks = arcs.deck_texts(columns)
    jobs = [(ngspice.write_run(Path("build/test_read_arcs") / "rebuild" / name, text), [m.name for m in measures],
             measures) for name, text, measures in decks]
    tables, cases, chosen, values = arcs.tables(jobs, arcs.simulate(jobs), columns)
    assert arcs.rebuild(columns, values) == (tables, cases, chosen)
    # Deselected earlier cycles are named by the read before them
    assert {"DS", "DO"} <= set(cases[(1, "access")]) and "D" not in cases[(1, "access")]
    short = dict(values)
    short.pop("read3")
    with pytest.raises(ReadArcError, match="no values of deck read3"):
        arcs.rebuild(columns, short)
    stray = {name: dict(found) for name, found in values.items()}
    stray["read0"]["lv_p0_b0_c1"] = 1.0
    with pytest.raises(ReadArcError, match="holds lv_p0_b0_c1, which it does not measure"):
        arcs.rebuild(columns, stray)
    with pytest.raises(ReadArcError, match="deck read9"):
        arcs.rebuild(columns, dict(values, read9={}))


def test_rebuild_of_read_json_takes_its_values_and_fails_on_a_missing_garbled_or_foreign_file(arcs, columns,
                                                                                                monkeypatch):
    from drat import flow
    from drat.flow import FlowError, rebuild_read, write_read
    monkeypatch.setattr(ngspice, "run", fake_run)
    monkeypatch.setattr("drat.read_arcs.check_risen", lambda values, measures, vdd: None)
    monkeypatch.setattr(arcs.macro, "make_cut", lambda: (None, None, columns))
    path = arcs.macro.folder / "read.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.unlink(missing_ok=True)
    # The fingerprint digests the cut, which this test's build folder holds as a stand-in
    if not arcs.macro.cut_path.is_file():
        arcs.macro.cut_path.write_text("* stand-in read cut of the rebuild test\n")
    with pytest.raises(FlowError, match="no read results"):
        rebuild_read(arcs.macro, "drat rebuild-read")

    # A read.json whose cases were named otherwise is made again under this build's names
    decks = arcs.deck_texts(columns)
    jobs = [(ngspice.write_run(Path("build/test_read_arcs") / "rebuild_read" / name, text),
             [m.name for m in measures], measures) for name, text, measures in decks]
    tables, cases, chosen, values = arcs.tables(jobs, arcs.simulate(jobs), columns)
    history = flow.carried(arcs.macro.corner.name, arcs.macro.ports(columns))
    write_read(path, arcs.macro, arcs.fingerprint(columns, decks), history, [], tables, {}, {}, values)
    print(rebuild_read(arcs.macro, "drat rebuild-read"))
    rebuilt = json.loads(path.read_text())
    assert rebuilt["rebuilt_by"] == "drat rebuild-read" and rebuilt["runs"] == []
    # read.json keeps values to 1e-7 ns, so the rebuilt cases lie that close to the run's
    for (port, kind), by_case in cases.items():
        found = rebuilt["cases"][f"dout{port}/{kind}"]
        assert set(found) == set(by_case)
        for case, rows in by_case.items():
            assert [value for row in found[case] for value in row] == pytest.approx(
                [value for row in rows for value in row], abs=1e-7)

    data = dict(rebuilt)
    del data["runs"]
    path.write_text(json.dumps(data))
    with pytest.raises(FlowError, match="no runs"):
        rebuild_read(arcs.macro, "drat rebuild-read")
    path.write_text(json.dumps(dict(rebuilt, fingerprint={"decks": ["another"], "netlist": "x"})))
    with pytest.raises(FlowError, match="another decks"):
        rebuild_read(arcs.macro, "drat rebuild-read")
    path.unlink()


# Report

def small_read():
    tables = {f"dout{port}/{kind}": [[1.0, 1.2]] for port in (0, 1) for kind in ARC_KINDS}
    cases = {key: {"RS": [[1.0, 1.1]], "WO": [[0.9, 1.2]]} for key in tables}
    chosen = {key: [["RS", "WO"]] for key in tables}
    return {"corner": "ff_n40C_1v95", "phases_ns": [3.5, 4.0], "grid": {"slews": [0.04], "loads": [0.01, 0.02]},
            "runs": [{"folder": "build/ff/runs/read0", "seconds": 10.0, "cpu_seconds": 9.0, "peak_mb": 150}],
            "history": {"0": {"before": ["RS", "WO"], "after": ["WS"]}, "1": {"before": ["RO"], "after": ["OW"]}},
            "tables": tables, "cases": cases, "chosen": chosen}


def test_report_names_each_value_with_its_case_and_each_case_against_the_table(tmp_path):
    from drat.read_arcs import main
    (tmp_path / "read.json").write_text(json.dumps(small_read()))
    assert main([str(tmp_path / "read.json"), str(tmp_path / "out.rst")]) == 0
    text = (tmp_path / "out.rst").read_text()
    print(text[:1500])
    assert "     - 1.2000 WO" in text and "The clock is high for 3.5 ns and low for 4 ns." in text
    assert ".. list-table:: History that reproduces both tables at ff_n40C_1v95" in text
    # RS lies 100 ps under the table at 0.02 pF, WO 100 ps under it at 0.01 pF
    assert "   * - RS\n     - -100.0\n     - +0.0" in text and "   * - WO\n     - -100.0\n     - +0.0" in text


def test_report_of_a_garbled_file_fails(tmp_path):
    from drat.read_arcs import main
    broken = small_read()
    del broken["chosen"]
    (tmp_path / "read.json").write_text(json.dumps(broken))
    assert main([str(tmp_path / "read.json"), str(tmp_path / "out.rst")]) == 1
    (tmp_path / "cut.json").write_text("{\"corner\": ")
    assert main([str(tmp_path / "cut.json"), str(tmp_path / "out.rst")]) == 1
    assert main([str(tmp_path / "out.rst")]) == 2


def test_report_against_earlier_tables_gives_each_change_and_the_setting_cases(tmp_path):
    from drat.read_arcs import main, moved
    read, earlier = small_read(), small_read()
    earlier["tables"] = {key: [[1.0, 1.25]] for key in read["tables"]}
    rows = moved(read, earlier)
    # 1.2 against 1.25 ns is 50 ps and 4 % less, and the first point did not move
    assert rows[0] == ["dout0/access", "RS 1, WO 1", "-50.0", "+0.0", "-4.0", "+0.0"]
    # In the other order the change has the other sign
    assert moved(earlier, read)[0][2:] == ["+0.0", "+50.0", "+0.0", "+4.2"]
    (tmp_path / "read.json").write_text(json.dumps(read))
    (tmp_path / "earlier.json").write_text(json.dumps(earlier))
    assert main(["--against", str(tmp_path / "earlier.json"), "--against-label", "the tables of commit x",
                 str(tmp_path / "read.json"), str(tmp_path / "out.rst")]) == 0
    text = (tmp_path / "out.rst").read_text()
    assert "each table against the tables of commit x" in text and "     - RS 1, WO 1\n     - -50.0" in text
    assert main(["--against", str(tmp_path / "earlier.json"), str(tmp_path / "read.json"),
                 str(tmp_path / "out.rst")]) == 2
    assert main(["--against", str(tmp_path / "earlier.json"), "--against", str(tmp_path / "earlier.json"),
                 "--against-label", "x", str(tmp_path / "read.json"), str(tmp_path / "out.rst")]) == 1
    other = dict(earlier, grid={"slews": [0.3], "loads": [0.01, 0.02]})
    with pytest.raises(ReadArcError, match="another corner or grid"):
        moved(read, other)
    short = dict(earlier, tables={key: [[1.0]] for key in read["tables"]})
    with pytest.raises(ReadArcError, match="another shape"):
        moved(read, short)
    missing = dict(earlier, tables={})
    with pytest.raises(ReadArcError, match="hold no dout0/access"):
        moved(read, missing)
