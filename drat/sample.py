"""Written library against its committed sample"""

import re

from .liberty import TABLE_NAMES, LibertyError, parse_library

# Every number within 1 %, and a table value of a timing group within 2 ps too, because another machine may
# print another last digit
RELATIVE = 0.01
TIME_FLOOR_PS = 2.0
TIME_UNITS_PS = {"1ps": 1.0, "10ps": 10.0, "100ps": 100.0, "1ns": 1000.0}

# Attributes that tell apart groups that carry no name
GROUP_KEYS = ("related_pin", "timing_type", "when", "related_pg_pin")

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class SampleError(Exception):
    pass


def _parse(path, what):
    try:
        return parse_library(path, what)
    except LibertyError as error:
        raise SampleError(str(error)) from None


def _text(value):
    return value.value if hasattr(value, "value") else value


def _words(value):
    """A value as a flat list of numbers and words, with a quoted list of numbers split at its commas."""
    items = value if isinstance(value, list) else [value]
    words = []
    for item in items:
        item = _text(item)
        if isinstance(item, (int, float)) and not isinstance(item, bool):
            words.append(float(item))
            continue
        text = str(item).replace("\\\n", "")
        parts = [part.strip() for part in text.split(",")]
        if parts and all(NUMBER.fullmatch(part) for part in parts):
            words += [float(part) for part in parts]
        else:
            words.append(text)
    return words


def _group_label(group):
    args = ", ".join(str(_text(arg)) for arg in group.args)
    named = [str(_text(group.get_attributes(key)[0])) for key in GROUP_KEYS if group.get_attributes(key)]
    inside = args or ", ".join(named)
    return f"{group.group_name} ({inside})"


def _children(group):
    """{label: group} of a group's subgroups; a label given twice is told apart by its place."""
    found, seen = {}, {}
    for child in group.groups:
        label = _group_label(child)
        seen[label] = seen.get(label, 0) + 1
        if seen[label] > 1:
            label = f"{label} #{seen[label]}"
        found[label] = child
    return found


def _attributes(group):
    """{name: [value words]} of a group's attributes, in the order given."""
    found = {}
    for attribute in group.attributes:
        found.setdefault(attribute.name, []).append(_words(attribute.value))
    return found


class Comparison:
    """Walks the sample and the written library side by side and keeps every difference in the sample's order."""

    def __init__(self, time_unit):
        if time_unit not in TIME_UNITS_PS:
            raise SampleError(f"the sample's time_unit {time_unit!r} is not one of {', '.join(TIME_UNITS_PS)}")
        self.time_floor = TIME_FLOOR_PS / TIME_UNITS_PS[time_unit]
        self.differences = []

    def bound(self, expected, timed):
        bound = RELATIVE * abs(expected)
        return max(bound, self.time_floor) if timed else bound

    def values(self, where, name, expected, found, timed):
        if len(expected) != len(found):
            self.differences.append(f"{where}: {name} has {len(found)} items, the sample {len(expected)}")
            return
        for index, (want, got) in enumerate(zip(expected, found)):
            label = f"{where}: {name}[{index}]" if len(expected) > 1 else f"{where}: {name}"
            if isinstance(want, float) and isinstance(got, float):
                bound = self.bound(want, timed)
                if abs(got - want) > bound:
                    self.differences.append(f"{label} is {got:g}, the sample {want:g} (bound {bound:g})")
            elif want != got:
                self.differences.append(f"{label} is {got!r}, the sample {want!r}")

    def group(self, sample, written, where):
        timed = sample.group_name in TABLE_NAMES
        expected, found = _attributes(sample), _attributes(written)
        for name, lists in expected.items():
            if name not in found:
                self.differences.append(f"{where}: attribute {name} is missing")
                continue
            if len(lists) != len(found[name]):
                self.differences.append(f"{where}: {len(found[name])} {name} attributes, the sample "
                                        f"{len(lists)}")
                continue
            for want, got in zip(lists, found[name]):
                self.values(where, name, want, got, timed and name == "values")
        for name in found:
            if name not in expected:
                self.differences.append(f"{where}: attribute {name} is extra")

        sample_groups, written_groups = _children(sample), _children(written)
        for label, child in sample_groups.items():
            if label not in written_groups:
                self.differences.append(f"{where}: group {label} is missing")
            else:
                self.group(child, written_groups[label], f"{where} / {label}")
        for label in written_groups:
            if label not in sample_groups:
                self.differences.append(f"{where}: group {label} is extra")


def compare(written_path, sample_path):
    """Differences of a written library from its committed sample, the first in the sample's order first."""
    sample = _parse(sample_path, "sample")
    written = _parse(written_path, "written library")
    units = sample.get_attributes("time_unit")
    if len(units) != 1:
        raise SampleError(f"sample {sample_path} states {len(units)} time_unit attributes, expected 1")
    comparison = Comparison(str(_text(units[0])))
    where = _group_label(sample)
    if _group_label(written) != where:
        comparison.differences.append(f"the written library is {_group_label(written)}, the sample {where}")
    comparison.group(sample, written, where)
    return comparison.differences


def check(written_path, sample_path):
    """Raise SampleError naming the first difference and the number of differences."""
    differences = compare(written_path, sample_path)
    if differences:
        raise SampleError(f"{written_path} differs from {sample_path} in {len(differences)} places, first: "
                          f"{differences[0]}")
