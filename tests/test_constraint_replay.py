"""Constraint replay tests without ngspice"""

import json
from types import SimpleNamespace

import pytest

from drat.capture import PROBES, CaptureStimulus, ConstraintError, Register, period_for
from drat.constraint_replay import (PROBE_SETS, REPLAY_MARGIN_NS, REPLAY_POINT, ConstraintReplay, ProbeDeck,
                                    check_report, check_written, liberty_value, replay_edges, replay_verdicts,
                                    set_file)
from drat.constraints import BRACKET_ENDS_NS, written_tables
from drat.reference import FILES
from test_capture import LEVELS, SPACING, VDD
from test_constraints import constant, registers_for, tables_for

SETUP_RISE, SETUP_FALL, HOLD_RISE, HOLD_FALL = PROBES


# Constraint replay

def test_liberty_value_takes_the_bit_before_its_bus():
    tables = {("addr0", "clk0", "setup_rising", "rise_constraint"): constant(0.1),
              ("addr0[1]", "clk0", "setup_rising", "rise_constraint"): constant(0.2)}
    assert liberty_value(tables, "addr0[1]", "clk0", SETUP_RISE, (0.1, 0.01)) == pytest.approx(0.22)
    assert liberty_value(tables, "addr0[0]", "clk0", SETUP_RISE, (0.01, 0.1)) == pytest.approx(0.11)
    with pytest.raises(ConstraintError, match="off the"):
        liberty_value(tables, "addr0[0]", "clk0", SETUP_RISE, (0.2, 0.01))
    with pytest.raises(ConstraintError, match="no hold_rising"):
        liberty_value(tables, "addr0[0]", "clk0", HOLD_RISE, (0.01, 0.01))


def outcomes(**changes):
    found = {(pin, probe.name, sign): sign == "plus" for pin in ("addr0[0]", "csb0", "csb1")
             for probe in PROBES for sign in ("plus", "minus")}
    found.update(changes.get("set", {}))
    for key in changes.get("drop", ()):
        del found[key]
    return found


def test_replay_passes_when_plus_captures_and_minus_does_not():
    rows, passed = replay_verdicts(outcomes())
    assert passed and sorted(rows) == sorted(f"{name}/{probe.name}" for name in ("addr", "csb") for probe in PROBES)
    assert rows["csb/setup_rise"] == {"plus": 2, "minus": 2, "wrong": []}


@pytest.mark.parametrize("key, value", [(("csb1", "hold_fall", "plus"), False), (("addr0[0]", "setup_rise", "minus"), True)])
def test_replay_fails_on_either_wrong_outcome(key, value):
    rows, passed = replay_verdicts(outcomes(set={key: value}))
    assert not passed
    assert rows[f"{key[0][:-1] if key[0].startswith('csb') else 'addr'}/{key[1]}"]["wrong"] == [f"{key[0]} {key[2]}"]


def test_replay_without_a_minus_run_is_an_error():
    with pytest.raises(ConstraintError, match="plus and a minus"):
        replay_verdicts(outcomes(drop=[("addr0[0]", "hold_rise", "minus")]))
    with pytest.raises(ConstraintError, match="neither"):
        replay_verdicts({("csb0", "hold_rise", "both"): True})
    with pytest.raises(ConstraintError, match="no constraint"):
        replay_verdicts({})


def test_replay_edges_alternate_within_each_class():
    registers = [Register(0, "csb0", "clk0", "q0"), Register(1, "addr0[1]", "clk0", "q1"),
                 Register(2, "csb1", "clk1", "q2"), Register(3, "addr0[0]", "clk0", "q3"), Register(4, "web0", "clk0", "q4")]
    edges = replay_edges(registers)
    assert edges == {3: "rise", 1: "fall", 0: "rise", 2: "fall", 4: "rise"}
    assert replay_edges(list(reversed(registers))) == edges


def test_replay_reads_the_bit_the_liberty_writes():
    registers = registers_for(["addr0[0]", "addr0[1]", "csb0"])
    tables = tables_for({"addr0[0]": 0.1, "addr0[1]": 0.103, "csb0": 0.2})
    written = written_tables(tables, registers)
    assert ("addr0[1]", "clk0", "setup_rising", "rise_constraint") in written
    assert ("csb0", "clk0", "hold_rising", "fall_constraint") in written
    assert liberty_value(written, "addr0[1]", "clk0", SETUP_RISE, (0.01, 0.01)) == pytest.approx(0.103)


def test_replay_outcome_that_is_no_verdict_is_an_error():
    with pytest.raises(ConstraintError, match="neither pass nor fail"):
        replay_verdicts(outcomes(set={("csb0", "hold_rise", "plus"): None}))


# Replayed values against the written Liberty

def written_library(tmp_path):
    from test_liberty import make_model
    from drat.liberty import read_tables, write_liberty
    path = write_liberty(make_model(), tmp_path / "model.lib")
    value = liberty_value(read_tables(path), "addr0[1]", "clk0", HOLD_FALL, REPLAY_POINT)
    return path, value


FINGERPRINT = {name: {"deck": f"a{number}", "netlist": "b2"} for number, name in enumerate(PROBE_SETS)}


@pytest.mark.parametrize("offset, passes", [(0.0, True), (0.000009, True), (0.000011, False), (-0.000011, False)])
def test_replayed_values_must_be_the_written_ones(tmp_path, offset, passes):
    path, value = written_library(tmp_path)
    report = {"values_ns": {"addr0[1]/hold_fall": value + offset}}
    if passes:
        assert check_written(report, path) == pytest.approx(abs(offset), abs=1e-9)
    else:
        with pytest.raises(ConstraintError, match="differ"):
            check_written(report, path)


def test_left_out_arc_is_held_to_the_search(tmp_path):
    # The model writes no arc of din0; with din0's hold left out, its replayed value is the search's
    path, _ = written_library(tmp_path)
    searched = written_tables(tables_for({"din0[0]": 0.07, "din0[1]": 0.07}),
                              registers_for(["din0[0]", "din0[1]"]))
    value = liberty_value(searched, "din0[1]", "clk0", HOLD_FALL, REPLAY_POINT)
    report = {"values_ns": {"din0[1]/hold_fall": value}}
    left_out = {("din0", "hold_rising"): "left out"}
    assert check_written(report, path, left_out, searched) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ConstraintError, match="differ"):
        check_written({"values_ns": {"din0[1]/hold_fall": value + 0.001}}, path, left_out, searched)
    with pytest.raises(ConstraintError, match="has no hold_rising fall_constraint of din0"):
        check_written(report, path)
    with pytest.raises(ConstraintError, match="no search"):
        check_written(report, path, left_out)


@pytest.mark.parametrize("verdict, expected", [(True, True), (False, False)])
def test_replay_check_takes_the_constraint_verdict(tmp_path, verdict, expected):
    path, value = written_library(tmp_path)
    (tmp_path / "constraint.json").write_text(json.dumps({"passed": verdict, "fingerprint": FINGERPRINT,
                                                          "values_ns": {"addr0[1]/hold_fall": value}}))
    assert check_report(tmp_path / "constraint.json", path, lambda: FINGERPRINT)[0] is expected


def changed(name, key, value):
    found = json.loads(json.dumps(FINGERPRINT))
    found[name][key] = value
    return found


@pytest.mark.parametrize("stored, message", [
    (None, "no fingerprint"),
    ({"decks": ["a1"], "netlist": "b2"}, "no result of probe set setup_plus"),
    ({name: FINGERPRINT[name] for name in PROBE_SETS[:3]}, "no result of probe set hold_minus"),
    (changed("hold_plus", "deck", "a9"), "probe set hold_plus was made by another deck"),
    (changed("setup_minus", "netlist", "b3"), "probe set setup_minus was made by another netlist"),
    (dict(FINGERPRINT, decks=["a1"]), "decks, which is no probe set"),
])
def test_constraint_replay_of_another_deck_or_netlist_fails(tmp_path, stored, message):
    path, value = written_library(tmp_path)
    report = {"passed": True, "values_ns": {"addr0[1]/hold_fall": value}}
    if stored is not None:
        report["fingerprint"] = stored
    (tmp_path / "constraint.json").write_text(json.dumps(report))
    with pytest.raises(ConstraintError, match=message):
        check_report(tmp_path / "constraint.json", path, lambda: FINGERPRINT)


def test_replay_of_one_deck_fails_before_the_decks_are_written(tmp_path):
    path, value = written_library(tmp_path)
    (tmp_path / "constraint.json").write_text(json.dumps({"passed": True, "values_ns": {"addr0[1]/hold_fall": value},
                                                          "fingerprint": {"decks": ["a1"], "netlist": "b2"}}))

    def unreachable():
        raise AssertionError("this build's decks written for a replay that holds no probe set")
    with pytest.raises(ConstraintError, match="holds no result of probe set setup_plus"):
        check_report(tmp_path / "constraint.json", path, unreachable)


@pytest.mark.parametrize("text", [None, "{\"passed\": tr", "{\"passed\": \"yes\", \"values_ns\": {}}", "{\"values_ns\": {}}"])
def test_missing_or_garbled_constraint_replay_fails(tmp_path, text):
    path, _ = written_library(tmp_path)
    if text is not None:
        (tmp_path / "constraint.json").write_text(text)
    with pytest.raises(ConstraintError):
        check_report(tmp_path / "constraint.json", path, lambda: FINGERPRINT)


def test_every_probe_set_is_a_deck_of_its_own_with_its_own_preset():
    registers = registers_for(["addr0[0]", "addr0[1]", "csb0"])
    tables = written_tables(tables_for({"addr0[0]": 0.1, "addr0[1]": 0.1, "csb0": -0.2}), registers)
    slots = ConstraintReplay.__new__(ConstraintReplay).slots(registers, tables)
    assert list(slots) == list(PROBE_SETS)
    for name, slot in slots.items():
        print(f"{name}: {[slot.probes[index].name for index in range(3)]}")
        check, sign = name.split("_")
        assert not slot.chained and {probe.check for probe in slot.probes.values()} == {check}
        source = CaptureStimulus([slot], registers, VDD, LEVELS, SPACING, period=4.0, idle_cycles=0)

        # A preset edge, then the tested edge, with every register's data at its preset level from time zero
        assert len(source.rising) == 2 and source.tested == [source.rising[1][0]]
        for register in registers:
            probe = slot.probes[register.index]
            assert source.data_points(register.index)[0] == (0.0, probe.preset * VDD)
            assert all(time_ns > source.rising[0][0] for time_ns, _, _, _ in source.transitions[register.index])
            value = liberty_value(tables, register.pin, register.clock, probe, REPLAY_POINT)
            offset = REPLAY_MARGIN_NS if sign == "plus" else -REPLAY_MARGIN_NS
            assert slot.times[register.index] == pytest.approx(value + offset)

    # A hold probe replays its register's setup edge, and a class of two pins replays both edges
    for index in range(3):
        assert slots["hold_plus"].probes[index].edge == slots["setup_plus"].probes[index].edge
        assert slots["hold_minus"].probes[index] == slots["hold_plus"].probes[index]
    assert {slots["setup_plus"].probes[index].edge for index in (0, 1)} == {"rise", "fall"}


def test_replay_deck_period_at_the_replay_point():
    assert period_for((REPLAY_POINT[0],), (REPLAY_POINT[1],), LEVELS, BRACKET_ENDS_NS) == 4.0


# Probe sets joined by a merge

PINS = ("addr0[0]", "addr0[1]", "csb0")


def fake_replay(tmp_path):
    """(replay, {probe set: deck}, {probe set: fingerprint}) on three registers, with no macro and no ngspice."""
    registers = registers_for(PINS)
    tables = written_tables(tables_for({pin: 0.1 for pin in PINS}), registers)
    macro = SimpleNamespace(folder=tmp_path, corner=SimpleNamespace(vdd=VDD))
    replayer = ConstraintReplay(SimpleNamespace(macro=macro, registers=registers))
    names = {(0, register.index, kind): f"{kind}_s0_r{register.index}" for register in registers
             for kind in ("pre", "at", "end")}
    decks = {name: ProbeDeck(f"deck of {name}", names, slot, 4.0)
             for name, slot in replayer.slots(registers, tables).items()}
    current = {name: {"deck": f"digest of {name}", "netlist": "netlist"} for name in PROBE_SETS}
    return replayer, decks, current


def samples(name, deck, wrong=()):
    """Measured samples in which plus probes capture and minus probes keep their preset, except the pins in wrong."""
    values = {}
    for index, pin in enumerate(PINS):
        probe = deck.slot.probes[index]
        level = probe.captured if name.endswith("plus") != (pin in wrong) else probe.preset
        values[f"pre_s0_r{index}"] = probe.preset * VDD
        values[f"at_s0_r{index}"] = values[f"end_s0_r{index}"] = level * VDD
    return values


def write_sets(replayer, decks, current, wrong=None, skip=()):
    """Write every probe set's result; wrong = (probe set, pin) gives that one probe the opposite outcome."""
    for name in PROBE_SETS:
        if name in skip:
            continue
        pins = [wrong[1]] if wrong and wrong[0] == name else []
        replayer.write_set(name, current[name], 4.0, samples(name, decks[name], pins),
                           [{"folder": f"replay/constraint/{name}", "seconds": 1.0, "peak_mb": 548}])


def test_merge_joins_the_four_probe_sets(tmp_path):
    replayer, decks, current = fake_replay(tmp_path)
    write_sets(replayer, decks, current)
    report = replayer.join(decks, current)
    print(f"merged: {len(report['probes'])} probes, {len(report['runs'])} runs, passed {report['passed']}")
    assert report["passed"] and report["fingerprint"] == current and report["probe_sets"] == list(PROBE_SETS)
    assert len(report["probes"]) == 4 * len(PINS) and len(report["runs"]) == 4
    assert json.loads((tmp_path / "replay" / "constraint.json").read_text()) == json.loads(json.dumps(report))
    assert report["values_ns"]["csb0/setup_rise"] == pytest.approx(decks["setup_plus"].slot.times[2] - 0.02)
    assert {item["sign"] for item in report["probes"] if item["probe"].startswith("hold")} == {"plus", "minus"}


@pytest.mark.parametrize("wrong", [("setup_plus", "addr0[1]"), ("hold_minus", "csb0"), ("hold_plus", "addr0[0]")])
def test_merged_verdict_is_that_of_the_joined_outcomes(tmp_path, wrong):
    replayer, decks, current = fake_replay(tmp_path)
    write_sets(replayer, decks, current, wrong)
    report = replayer.join(decks, current)
    joined = {(item["pin"], item["probe"], item["sign"]): item["passed"] for item in report["probes"]}
    rows, passed = replay_verdicts(joined)
    assert not report["passed"] and not passed and report["classes"] == rows
    assert [entry for row in rows.values() for entry in row["wrong"]] == [f"{wrong[1]} {wrong[0].split('_')[1]}"]


def test_merge_without_a_probe_set_fails(tmp_path):
    replayer, decks, current = fake_replay(tmp_path)
    write_sets(replayer, decks, current, skip=("hold_minus",))
    with pytest.raises(ConstraintError, match="no result of probe set hold_minus"):
        replayer.join(decks, current)
    assert not (tmp_path / "replay" / "constraint.json").exists()


@pytest.mark.parametrize("key", ["deck", "netlist"])
def test_merge_with_a_probe_set_of_another_fingerprint_fails(tmp_path, key):
    replayer, decks, current = fake_replay(tmp_path)
    write_sets(replayer, decks, current)
    changed = json.loads(json.dumps(current))
    changed["setup_minus"][key] = "another digest"
    with pytest.raises(ConstraintError, match=f"constraint_setup_minus.json was made by another {key}"):
        replayer.join(decks, changed)
    assert not (tmp_path / "replay" / "constraint.json").exists()


def garble(data):
    data["values"]["at_s0_r1"] = "1.8"


@pytest.mark.parametrize("change, message", [
    (lambda data: "{\"probe_set\": \"hold", "unreadable"),
    (lambda data: data.pop("values"), "unreadable"),
    (lambda data: data.update(values=[1.8]), "unreadable"),
    (lambda data: data.pop("fingerprint"), "no fingerprint"),
    (lambda data: data.update(probe_set="hold_minus"), "holds probe set 'hold_minus'"),
    (lambda data: data["values"].pop("end_s0_r2"), "no sample 'end_s0_r2'"),
    (garble, "not a voltage"),
    (lambda data: data["values"].update(pre_s0_r0=data["values"]["at_s0_r0"]), "not its preset"),
])
def test_garbled_probe_set_fails_the_merge(tmp_path, change, message):
    replayer, decks, current = fake_replay(tmp_path)
    write_sets(replayer, decks, current)
    path = replayer.set_path("hold_plus")
    data = json.loads(path.read_text())
    text = change(data)
    path.write_text(text if isinstance(text, str) else json.dumps(data))
    with pytest.raises(ConstraintError, match=message):
        replayer.join(decks, current)


def test_reference_commits_every_probe_set():
    for name in PROBE_SETS:
        assert FILES[set_file(name)] == (f"replay/{set_file(name)}", None)
    assert FILES["constraint.json"] == ("replay/constraint.json", None)


def test_decks_and_fingerprints_of_the_probe_sets(tmp_path):
    registers = registers_for(PINS)
    netlist = tmp_path / "macro.full.sp"
    netlist.write_text("* compiled full macro\n")
    levels = dict(LEVELS)
    macro = SimpleNamespace(folder=tmp_path, build=tmp_path, kit=SimpleNamespace(root=tmp_path / "pdk"),
                            corner=SimpleNamespace(name="tt_025C_1v80", vdd=VDD), macro=SimpleNamespace(name="m"),
                            levels=lambda: levels, full_netlist=lambda: netlist, full_files=[netlist], ports_list=[])
    seen = []

    def deck(stimulus, netlist, ports, cell, title, settled):
        seen.append(stimulus)
        return f"* {title}\n{stimulus.transitions}\n", {"first": "pre_s0_r0"}

    capture = SimpleNamespace(stimulus=lambda slots, period, idle_cycles: CaptureStimulus(
        slots, registers, VDD, levels, SPACING, period, idle_cycles), deck=deck)
    settled = {f"{pin}/0.04/{edge}": 0.4 for pin in PINS for edge in ("rise", "fall")}
    constraints = SimpleNamespace(macro=macro, registers=registers, capture=capture,
                                  load=lambda: (tables_for({pin: 0.1 for pin in PINS}), {"settled_ns": settled}))
    replayer = ConstraintReplay(constraints)
    decks = replayer.decks()
    assert list(decks) == list(PROBE_SETS) and len({deck.text for deck in decks.values()}) == 4
    assert all(len(stimulus.slots) == 1 and len(stimulus.rising) == 2 for stimulus in seen)
    assert decks["hold_minus"].text.startswith("* m tt_025C_1v80 constraint replay, hold probes at minus 20 ps")
    fingerprints = replayer.fingerprints(decks)
    assert len({found["deck"] for found in fingerprints.values()}) == 4
    assert len({found["netlist"] for found in fingerprints.values()}) == 1
