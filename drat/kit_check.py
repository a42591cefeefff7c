"""Kit median gate"""

import dataclasses
import re
import statistics
from pathlib import Path

from .header import HeaderError, read_macro_header
from .liberty import LibertyError, parse_library, read_tables, value_text
from .pending import PendingError, leave_out_rows, pending_rows

# The specification's bound on the median of the absolute error against the shipped tables
BOUND = 0.25

# A kit index within this of an own index is the same point, and a median within it of the bound is on it
SAME_POINT = 1e-9

UNITS = ("time_unit", "capacitive_load_unit")

# Shipped tables that DRAT measures, by timing type and table
COMPARED = frozenset({
    ("falling_edge", "cell_rise"), ("falling_edge", "rise_transition"),
    ("setup_rising", "rise_constraint"), ("setup_rising", "fall_constraint"),
    ("hold_rising", "rise_constraint"), ("hold_rising", "fall_constraint"),
})

# Shipped tables that stand for nothing DRAT measures
NO_FALL = ("dout is low at every falling edge of its clock, so a read can only raise it there; dout falls on the "
           "rising edge, in the release arc, which the kit does not ship")
NO_COUNTERPART = {
    ("falling_edge", "cell_fall"): NO_FALL,
    ("falling_edge", "fall_transition"): NO_FALL,
}

# Shipped kinds that no library holds yet, with the kind of their pending row
UNBUILT = {
    "min_pulse_width": "pulse-width",
    "minimum_period": "minimum-period",
    "internal_power": "energy",
    "leakage_power": "leakage",
}


class KitCheckError(Exception):
    pass


@dataclasses.dataclass
class Shipped:
    """One table or value of the kit's Liberty: a timing table, an internal_power table or a leakage_power."""
    pin: str
    related: str
    kind: str
    table: str
    index_1: list = dataclasses.field(default_factory=list)
    index_2: list = dataclasses.field(default_factory=list)
    values: list = dataclasses.field(default_factory=list)

    @property
    def label(self):
        if self.kind == "internal_power":
            return f"{self.pin} internal_power {self.table}" + (f" when {self.related}" if self.related else "")
        return f"{self.pin} {self.kind} {self.table}" + (f" from {self.related}" if self.related else "")


@dataclasses.dataclass
class Compared:
    """One own table set beside a shipped one: [(x1, x2, kit, own, error)] at the shipped points."""
    own_pin: str
    points: list

    @property
    def median(self):
        return statistics.median(abs(point[4]) for point in self.points)


@dataclasses.dataclass
class Finding:
    shipped: Shipped
    status: str
    reason: str = ""
    compared: list = dataclasses.field(default_factory=list)

    @property
    def worst(self):
        """The own table with the largest median error, or None."""
        return max(self.compared, key=lambda item: item.median, default=None)


def shipped_tables(path):
    """[Shipped] of every timing table, internal_power table and leakage_power of the kit's Liberty."""
    try:
        header = read_macro_header(path)
    except HeaderError as error:
        raise KitCheckError(str(error)) from None
    found = [Shipped(pin, related, timing_type, table, index_1, index_2, values)
             for (pin, related, timing_type, table), (index_1, index_2, values) in header.kit_tables.items()]

    # Add the power groups, which the header does not read
    try:
        library = parse_library(path, "kit Liberty")
    except LibertyError as error:
        raise KitCheckError(str(error)) from None
    for cell in library.get_groups("cell"):
        for group in cell.get_groups("leakage_power"):
            when = group.get_attributes("when")
            found.append(Shipped(value_text(cell.args[0]), "", "leakage_power", value_text(when[0]) if when else "value"))
        for pin in cell.groups:
            if pin.group_name not in ("pin", "bus") or not pin.args:
                continue
            for holder in [pin] + pin.get_groups("pin"):
                for power in holder.get_groups("internal_power"):
                    when = power.get_attributes("when")
                    for table in power.groups:
                        found.append(Shipped(value_text(pin.args[0]), value_text(when[0]) if when else "", "internal_power",
                                             table.group_name))
    return found


def _position(axis, value, where):
    for position, index in enumerate(axis):
        if abs(float(index) - value) <= SAME_POINT * max(1.0, abs(value)):
            return position
    raise KitCheckError(f"{where}: the kit's index {value:g} is not an index of the own table "
                        f"({', '.join(f'{float(index):g}' for index in axis)})")


def errors(own, shipped, where):
    """[(x1, x2, kit, own, error)] at every point of the shipped table, the error being the own value less the
    kit's over the kit's magnitude."""
    points = []
    for row, x1 in enumerate(shipped.index_1):
        for column, x2 in enumerate(shipped.index_2):
            kit = shipped.values[row][column]
            if kit == 0:
                raise KitCheckError(f"{where}: the kit's value at {x1:g}, {x2:g} is zero, so it has no relative error")
            value = float(own.values[_position(own.index_1, x1, where)][_position(own.index_2, x2, where)])
            points.append((x1, x2, kit, value, (value - kit) / abs(kit)))
    if not points:
        raise KitCheckError(f"{where}: the kit's table has no points")
    return points


def own_tables(tables, shipped):
    """{own pin: Table} of the shipped table's pin or its bits, related pin, timing type and table."""
    bit = re.compile(rf"{re.escape(shipped.pin)}\[\d+\]")
    return {pin: table for (pin, related, timing_type, name), table in sorted(tables.items())
            if (pin == shipped.pin or bit.fullmatch(pin)) and related == shipped.related
            and timing_type == shipped.kind and name == shipped.table}


def compare(tables, shipped):
    """[Compared] of every own table of the shipped one's pin, arc and table."""
    return [Compared(pin, errors(table, shipped, f"{shipped.label}, own {pin}"))
            for pin, table in own_tables(tables, shipped).items()]


def shipped_library(kit, cell, corner):
    """The kit's Liberty of the cell whose section, supply and temperature are the corner's, or None."""
    found = [path for path, condition in kit.macro_libraries(cell).items()
             if condition == (corner.section, corner.vdd, corner.temperature)]
    if len(found) > 1:
        raise KitCheckError(f"the kit ships {len(found)} Liberty files of {cell} at {corner.name}")
    return found[0] if found else None


def _unbuilt_row(rows, row, cell, corner):
    keys = (f"{row}:{cell}/*", f"{row}:{cell}/{corner}")
    return next((key for key, _ in rows if key in keys), None)


def units(path, what):
    """{unit attribute: text} of the time and load units of a Liberty file."""
    try:
        library = parse_library(path, what)
    except LibertyError as error:
        raise KitCheckError(str(error)) from None
    found = {}
    for name in UNITS:
        values = library.get_attributes(name)
        if len(values) != 1:
            raise KitCheckError(f"{what} {path} has {len(values)} {name} attributes")
        value = values[0]
        found[name] = " ".join(value_text(item) for item in value) if isinstance(value, list) else value_text(value)
    return found


def judge(library_path, kit_path, pending_path, cell, corner):
    """[Finding] of every shipped table against the written library, and the failures of the gate."""
    try:
        written = read_tables(library_path)
        left_out = leave_out_rows(pending_path, cell, corner)
        rows = pending_rows(pending_path)
    except (LibertyError, PendingError) as error:
        raise KitCheckError(str(error)) from None
    return judge_tables(written, shipped_tables(kit_path), left_out, rows, cell, corner,
                        units(library_path, "written library") != units(kit_path, "kit Liberty"))


def judge_tables(written, shipped_list, left_out, rows, cell, corner, other_units=False):
    """[Finding] of every shipped table against the written tables, and the failures of the gate."""
    findings, failures = [], []
    if other_units:
        failures.append("the written library's time or load unit is not the kit's")
    for shipped in shipped_list:
        key = (shipped.kind, shipped.table)
        if key in COMPARED:
            arc = (shipped.pin, shipped.kind)
            compared = compare(written, shipped)
            if compared:
                finding = Finding(shipped, "written", compared=compared)
                if arc in left_out:
                    failures.append(f"{shipped.label} is written, but the pending list leaves it out")
                for item in compared:
                    if item.median > BOUND * (1 + SAME_POINT):
                        failures.append(f"{shipped.label} of {item.own_pin}: median of the absolute error "
                                        f"{100 * item.median:.0f} % is over {100 * BOUND:.0f} %")
            elif arc in left_out:
                finding = Finding(shipped, "left out", f"pending arc:{cell}/{corner}/{shipped.pin}/{shipped.kind}")
            else:
                finding = Finding(shipped, "missing")
                failures.append(f"{shipped.label} is not written, and the pending list has no arc row for it")
        elif key in NO_COUNTERPART:
            finding = Finding(shipped, "no counterpart", NO_COUNTERPART[key])
        elif shipped.kind in UNBUILT:
            found = _unbuilt_row(rows, UNBUILT[shipped.kind], cell, corner)
            finding = Finding(shipped, "not built", f"pending {found}" if found else "")
            if found is None:
                failures.append(f"{shipped.label} is not built, and the pending list has no "
                                f"{UNBUILT[shipped.kind]}:{cell}/* row")
        else:
            finding = Finding(shipped, "unknown")
            failures.append(f"{shipped.label}: the kit ships a table that no rule compares")
        findings.append(finding)
    if not findings:
        failures.append("the kit's Liberty holds no table")
    return findings, failures


def summary(findings):
    """One line a finding."""
    lines = []
    for finding in findings:
        line = f"{finding.shipped.label}: {finding.status}"
        if finding.compared:
            worst = finding.worst
            line += (f", {len(finding.compared)} tables, largest median of the absolute error "
                     f"{100 * worst.median:.1f} % ({worst.own_pin})")
        if finding.reason:
            line += f" ({finding.reason})"
        lines.append(line)
    return lines


def check(library_path, kit_path, pending_path, cell, corner):
    """Print every finding and raise KitCheckError if the gate fails; returns the findings."""
    findings, failures = judge(library_path, kit_path, pending_path, cell, corner)
    for line in summary(findings):
        print(f"kit check: {line}", flush=True)
    if failures:
        raise KitCheckError(f"{Path(library_path).name}: {len(failures)} failures against {Path(kit_path).name}: "
                            + "; ".join(failures[:6]) + ("; ..." if len(failures) > 6 else ""))
    return findings
