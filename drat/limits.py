"""Transition limits of a written library"""

import re
from pathlib import Path

from .liberty import CONSTRAINT_TABLES, LibertyError, parse_library, read_tables, value_text

# A limit equal to the last index, printed with fewer digits, is no miss
RELATIVE = 1e-9


def input_limits(path):
    """{pin or bus: max_transition or None} of every input of the library's one cell."""
    library = parse_library(path)
    cells = library.get_groups("cell")
    if len(cells) != 1:
        raise LibertyError(f"{path}: holds {len(cells)} cells, expected 1")
    limits = {}
    for group in cells[0].groups:
        if group.group_name not in ("pin", "bus") or not group.args:
            continue
        name = value_text(group.args[0])
        directions = group.get_attributes("direction")
        if len(directions) != 1:
            raise LibertyError(f"{path}: {group.group_name} {name} has {len(directions)} direction attributes")
        if value_text(directions[0]) != "input":
            continue
        found = group.get_attributes("max_transition")
        if len(found) > 1:
            raise LibertyError(f"{path}: {group.group_name} {name} has {len(found)} max_transition attributes")
        try:
            limits[name] = float(value_text(found[0])) if found else None
        except ValueError:
            raise LibertyError(f"{path}: {name} max_transition {value_text(found[0])!r} is not a number") from None
    return limits


def _limit(limits, pin, path, key):
    # A bit of a bus takes the bus's limit
    bus = re.sub(r"\[\d+\]$", "", pin)
    name = pin if pin in limits else bus
    if name not in limits:
        raise LibertyError(f"{path}: {pin}, whose slew indexes the table {'/'.join(key)}, is no input of the cell")
    if limits[name] is None:
        raise LibertyError(f"{path}: {name} has no max_transition, and its slew indexes the table {'/'.join(key)}")
    return name, limits[name]


def _scan(path):
    """(misses, number of tables) of the library at path."""
    path = Path(path)
    tables = read_tables(path)
    limits = input_limits(path)
    found = []
    for key, table in sorted(tables.items()):
        pin, related, _, name = key
        axes = [(related, "index_1", table.index_1[-1])]
        if name in CONSTRAINT_TABLES:
            axes.append((pin, "index_2", table.index_2[-1]))
        for slewed, axis, last in axes:
            limited, limit = _limit(limits, slewed, path, key)
            if limit > last * (1 + RELATIVE):
                found.append((limited, limit, "/".join(key), axis, last))
    return found, len(tables)


def misses(path):
    """[(pin, max_transition, table, axis, last index)] wherever an input's max_transition lies past the last slew
    index of a table that the pin's slew indexes.

    index_1 of every table is the related pin's slew; index_2 of a constraint table is the constrained pin's.
    """
    return _scan(path)[0]


def check(path):
    """Raise LibertyError naming every miss of the library at path; returns its number of tables."""
    found, count = _scan(path)
    if found:
        lines = [f"{pin} max_transition {limit:g} lies past the last {axis} ({last:g}) of {table}"
                 for pin, limit, table, axis, last in found]
        raise LibertyError(f"{path}: {len(found)} tables end below a max_transition: " + "; ".join(lines[:6])
                           + ("; ..." if len(lines) > 6 else ""))
    return count
