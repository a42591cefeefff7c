import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from drat.reference import ReferenceError, files_digest, normalise, place, text_digest, verify, write


def fake_char(tmp_path, build="build", corner="ss_100C_1v60"):
    kit = tmp_path / "pdk" / "sky130A"
    kit.mkdir(parents=True, exist_ok=True)
    return SimpleNamespace(build=tmp_path / build, kit=SimpleNamespace(root=kit), corner=SimpleNamespace(name=corner))


def deck(char, step="0.05n"):
    return (f".lib \"{char.kit.root}/libs.tech/combined/sky130.lib.spice\" ss\n"
            f".include \"{char.build.resolve()}/compiled/ss/macro.full.sp\"\n.tran {step} 62n\n")


def test_two_clones_give_one_digest(tmp_path):
    first, second = fake_char(tmp_path / "a"), fake_char(tmp_path / "b")
    first.kit.root = second.kit.root
    assert deck(first) != deck(second)
    assert text_digest(deck(first), first) == text_digest(deck(second), second)
    assert "$BUILD/compiled" in normalise(deck(first), first) and "$KIT/libs.tech" in normalise(deck(first), first)


def test_a_linked_compiled_folder_gives_the_digest_of_a_build_that_holds_its_own(tmp_path):
    own, linked = fake_char(tmp_path / "a"), fake_char(tmp_path / "b")
    linked.kit.root = own.kit.root
    (own.build / "compiled").mkdir(parents=True)
    linked.build.mkdir(parents=True)
    (linked.build / "compiled").symlink_to(own.build / "compiled")
    # The linked build's deck includes the netlist by its resolved path, in the other clone
    text = deck(own)
    assert str(linked.build.resolve()) not in text
    assert text_digest(text, linked) == text_digest(deck(linked), linked) == text_digest(deck(own), own)
    # Another folder at that place is no compiled folder of this build
    assert text_digest(text.replace("/compiled/", "/other/"), linked) != text_digest(deck(linked), linked)


def test_changed_deck_changes_digest(tmp_path):
    char = fake_char(tmp_path)
    assert text_digest(deck(char), char) != text_digest(deck(char, "0.01n"), char)


def test_files_digest_covers_every_file_and_fails_on_a_missing_one(tmp_path):
    char = fake_char(tmp_path)
    one, two = tmp_path / "one.sp", tmp_path / "two.sp"
    one.write_text("M1 d g s b nfet\n")
    two.write_text("M2 d g s b pfet\n")
    both = files_digest([one, two], char)
    assert both != files_digest([one], char) and both != files_digest([two, one], char)
    with pytest.raises(ReferenceError, match="no file"):
        files_digest([one, tmp_path / "missing.sp"], char)


@pytest.mark.parametrize("stored, passes", [
    ({"decks": ["a"], "netlist": "n"}, True),
    ({"decks": ["b"], "netlist": "n"}, False),
    ({"decks": ["a"], "netlist": "m"}, False),
    ({"decks": ["a"]}, False),
    ({"decks": ["a"], "netlist": "n", "search": {}}, False),
    (None, False),
    ("a", False),
])
def test_verify(stored, passes):
    current = {"decks": ("a",), "netlist": "n"}
    if passes:
        verify(stored, current, "full.json")
    else:
        with pytest.raises(ReferenceError, match="fingerprint|another"):
            verify(stored, current, "full.json")


def test_place_copies_what_the_reference_holds(tmp_path):
    char = fake_char(tmp_path)
    source = tmp_path / "reference" / "ss_100C_1v60"
    source.mkdir(parents=True)
    (source / "full.json").write_text("{}")
    (source / "constraints.json").write_text("{\"grid\": \"full\"}")
    assert place(char, source) == ["full.json", "constraints.json"]
    assert (char.build / "ss_100C_1v60" / "replay" / "full.json").read_text() == "{}"
    assert (char.build / "ss_100C_1v60" / "constraints.json").is_file()
    assert not (char.build / "ss_100C_1v60" / "replay" / "constraint.json").exists()
    with pytest.raises(ReferenceError, match="no committed result"):
        place(char, tmp_path / "reference" / "ff_n40C_1v95")


def stage_run(char, text, fingerprint=None):
    folder = char.build / char.corner.name / "replay"
    (folder / "full" / "replay0").mkdir(parents=True)
    (folder / "full" / "replay0" / "deck.sp").write_text(text)
    data = {"values": [], "runs": []}
    if fingerprint is not None:
        data["fingerprint"] = fingerprint
    (folder / "full.json").write_text(json.dumps(data))


def test_write_stamps_a_run_whose_deck_is_this_build(tmp_path):
    char = fake_char(tmp_path)
    stage_run(char, deck(char))
    current = {"decks": [text_digest(deck(char), char)], "netlist": "n"}
    written, = write(char, lambda name: current, tmp_path / "out", "make reference", names=("full.json",))
    data = json.loads(written.read_text())
    assert data["fingerprint"] == current and data["written_by"] == "make reference"


def test_write_refuses_a_run_of_another_deck(tmp_path):
    char = fake_char(tmp_path)
    stage_run(char, deck(char, "0.01n"))
    current = {"decks": [text_digest(deck(char), char)], "netlist": "n"}
    with pytest.raises(ReferenceError, match="not the ones"):
        write(char, lambda name: current, tmp_path / "out", "make reference", names=("full.json",))
    assert not (tmp_path / "out" / "full.json").exists()


def test_write_refuses_a_stale_fingerprint_and_a_missing_result(tmp_path):
    char = fake_char(tmp_path)
    stage_run(char, deck(char), fingerprint={"decks": ["old"], "netlist": "n"})
    with pytest.raises(ReferenceError, match="another"):
        write(char, lambda name: {"decks": ["new"], "netlist": "n"}, tmp_path / "out", "make reference",
              names=("full.json",))

    # The missing result is reported before any fingerprint of this build is computed
    def unreachable(name):
        raise AssertionError(f"fingerprint of {name} computed before its result was found")
    with pytest.raises(ReferenceError, match="no constraint.json"):
        write(char, unreachable, tmp_path / "out", "make reference", names=("constraint.json",))


def test_write_refuses_a_search_without_its_own_fingerprint(tmp_path):
    char = fake_char(tmp_path)
    folder = char.build / char.corner.name
    folder.mkdir(parents=True)
    (folder / "constraints.json").write_text(json.dumps({"grid": "full", "brackets_ns": {}}))
    with pytest.raises(ReferenceError, match="no fingerprint"):
        write(char, lambda name: {"decks": ["d"], "netlist": "n"}, tmp_path / "out", "make reference",
              names=("constraints.json",))


def test_command_leaves_the_build_folder_out(tmp_path, monkeypatch, capsys):
    from drat import cli
    seen = {}
    monkeypatch.setattr(cli, "write_reference", lambda macro, fingerprint_of, folder, command, results: seen.setdefault("command", command) and [])
    monkeypatch.setattr(cli, "Macro", lambda *arguments: SimpleNamespace(corner=SimpleNamespace(name="ss_100C_1v60")))
    assert cli.main(["reference", "--macro", "m", "--corner", "ss_100C_1v60", "--build", str(tmp_path),
                     "--results", "full.json"]) == 0
    assert seen["command"] == "drat reference --macro m --corner ss_100C_1v60 --results full.json"


def test_write_refuses_a_constraint_replay_of_one_deck(tmp_path):
    char = fake_char(tmp_path)
    folder = char.build / char.corner.name / "replay"
    folder.mkdir(parents=True)
    (folder / "constraint.json").write_text(json.dumps({"passed": True, "fingerprint": {"decks": ["d"],
                                                                                        "netlist": "n"}}))
    current = {name: {"deck": "d", "netlist": "n"} for name in ("setup_plus", "setup_minus", "hold_plus",
                                                                 "hold_minus")}
    with pytest.raises(ReferenceError, match="no fingerprint of setup_plus"):
        write(char, lambda name: current, tmp_path / "out", "make reference", names=("constraint.json",))
    assert not (tmp_path / "out" / "constraint.json").exists()
