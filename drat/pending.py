"""Pending list"""

from pathlib import Path


class PendingError(Exception):
    pass


def pending_rows(pending_path):
    """[(key, reason)] of the pending list, in its order."""
    path = Path(pending_path)
    if not path.is_file():
        raise PendingError(f"no pending list at {path}")
    rows = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows.append((key, reason.strip()))
    return rows


def leave_out_rows(pending_path, cell, corner):
    """Arcs that the pending list holds out of the library: {(pin, timing_type): reason}."""
    prefix = f"arc:{cell}/{corner}/"
    found = {}
    for key, reason in pending_rows(pending_path):
        if key.startswith(prefix):
            parts = key[len(prefix):].split("/")
            if len(parts) != 2:
                raise PendingError(f"{pending_path}: arc row {key} is not {prefix}PIN/TIMING_TYPE")
            found[tuple(parts)] = reason
    return found


def first_clause(reason):
    """The reason up to its first semicolon outside parentheses."""
    depth = 0
    for index, character in enumerate(reason):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if character == ";" and depth == 0:
            return reason[:index].rstrip()
    return reason


def row_name(key):
    """A pending key as a Liberty comment can hold it, with a wildcard corner spelled out, because /* opens a
    comment."""
    return f"{key[:-2]} (every corner)" if key.endswith("/*") else key
