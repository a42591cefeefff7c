"""Fingerprints of decks and netlists, and committed full-macro results"""

import hashlib
import json
import shutil
from pathlib import Path


class ReferenceError(Exception):
    pass


# Results that a committed reference holds, by file name: where the build keeps it, and the run folder whose
# decks stand in for the fingerprint of a result written without one
FILES = {
    "full.json": ("replay/full.json", "replay/full"),
    "constraint.json": ("replay/constraint.json", None),
    "constraint_setup_plus.json": ("replay/constraint_setup_plus.json", None),
    "constraint_setup_minus.json": ("replay/constraint_setup_minus.json", None),
    "constraint_hold_plus.json": ("replay/constraint_hold_plus.json", None),
    "constraint_hold_minus.json": ("replay/constraint_hold_minus.json", None),
    "constraints.json": ("constraints.json", None),
    "read.json": ("read.json", None),
    "cases_full.json": ("replay/cases_full.json", None),
}


def normalise(text, macro):
    """The text with the build and kit folders named by placeholders, so that two clones agree.

    A compiled folder that links to another clone's is named as the build's own, because the decks include the
    compiled netlist by its resolved path and its files are fingerprinted by content.
    """
    compiled = macro.build / "compiled"
    for path, name in ((compiled.resolve(), "$BUILD/compiled"), (macro.build.resolve(), "$BUILD"),
                       (Path(macro.kit.root).resolve(), "$KIT"), (Path(macro.kit.root), "$KIT")):
        text = text.replace(str(path), name)
    return text


def text_digest(text, macro):
    return hashlib.sha256(normalise(text, macro).encode()).hexdigest()


def files_digest(paths, macro):
    digest = hashlib.sha256()
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise ReferenceError(f"no file {path} to fingerprint")
        digest.update(normalise(path.read_text(errors="replace"), macro).encode())
    return digest.hexdigest()


def verify(stored, current, path):
    """A result's fingerprint must be the one that this build's decks and netlist give."""
    if not isinstance(stored, dict):
        raise ReferenceError(f"{path} carries no fingerprint of the decks that made it")
    current = json.loads(json.dumps(current))
    if missing := [key for key in current if key not in stored]:
        raise ReferenceError(f"{path} carries no fingerprint of {missing[0]}, which this build runs "
                             f"(run the step again, or make reference for this corner)")
    for key in sorted(set(stored) | set(current)):
        if stored.get(key) != current.get(key):
            raise ReferenceError(f"{path} was made by another {key} than this build would run "
                                 f"(run the step again, or make reference for this corner)")


def ran(macro, name, run_folder):
    """The digests of the decks that ran for a result that carries no fingerprint, from their run folders."""
    folder = macro.build / macro.corner.name / run_folder
    decks = sorted(folder.glob("replay*/deck.sp"))
    if not decks:
        raise ReferenceError(f"no deck of {name} under {folder}")
    return [text_digest(deck.read_text(), macro) for deck in decks]


def write(macro, fingerprint_of, out, command, names=tuple(FILES)):
    """Copy the corner's full-macro results and search into out, each with the fingerprint of its decks.

    fingerprint_of(name) gives the fingerprint that this build's decks and netlists give the result name.
    """
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names:
        build_path, run_folder = FILES[name]
        path = macro.build / macro.corner.name / build_path
        if not path.is_file():
            raise ReferenceError(f"no {name} at {path}; run its step first")
        data = json.loads(path.read_text())
        fingerprint = fingerprint_of(name)
        if "fingerprint" in data:
            verify(data["fingerprint"], fingerprint, path)
        elif run_folder is None:
            # These results always carry the fingerprint of what made them
            raise ReferenceError(f"{path} carries no fingerprint; run its step again")
        elif ran(macro, name, run_folder) != json.loads(json.dumps(fingerprint))["decks"]:
            raise ReferenceError(f"the decks that made {path} are not the ones this build would run")
        data["fingerprint"] = fingerprint
        data["written_by"] = command
        (out / name).write_text(json.dumps(data, indent=1) + "\n")
        written.append(out / name)
    return written


def place(macro, source):
    """Copy a committed reference into the build, where the checks read it; returns the names copied."""
    source = Path(source)
    names = [name for name in FILES if (source / name).is_file()]
    if not names:
        raise ReferenceError(f"no committed result in {source}")
    for name in names:
        build_path, _ = FILES[name]
        target = macro.build / macro.corner.name / build_path
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source / name, target)
    return names
