"""Liberty writer and reader"""

import dataclasses
import math
import os
import re
import tempfile
from pathlib import Path

from liberty.parser import parse_liberty

from drat.table import Table, TableError


class LibertyError(Exception):
    pass


DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
TABLE_NAMES = DELAY_TABLES + CONSTRAINT_TABLES

DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")

DELAY_TIMING_TYPES = frozenset({
    "combinational", "combinational_rise", "combinational_fall",
    "three_state_enable", "three_state_enable_rise", "three_state_enable_fall",
    "three_state_disable", "three_state_disable_rise", "three_state_disable_fall",
    "rising_edge", "falling_edge", "preset", "clear",
    "max_clock_tree_path", "min_clock_tree_path",
})
CONSTRAINT_TIMING_TYPES = frozenset({
    "setup_rising", "setup_falling", "hold_rising", "hold_falling",
    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
    "skew_rising", "skew_falling",
    "non_seq_setup_rising", "non_seq_setup_falling",
    "non_seq_hold_rising", "non_seq_hold_falling",
    "nochange_high_high", "nochange_high_low", "nochange_low_high", "nochange_low_low",
    "min_pulse_width", "minimum_period",
})
TIMING_SENSES = frozenset({"positive_unate", "negative_unate", "non_unate"})
DIRECTIONS = frozenset({"input", "output", "inout", "internal"})
POWER_TYPES = frozenset({"primary_power", "backup_power", "internal_power"})
GROUND_TYPES = frozenset({"primary_ground", "backup_ground", "internal_ground"})

UNITS = ("time_unit", "voltage_unit", "current_unit", "resistance_unit",
         "capacitive_load_unit", "leakage_power_unit", "pulling_resistance_unit")
THRESHOLDS = (
    ("input_rise", "input_threshold_pct_rise"),
    ("input_fall", "input_threshold_pct_fall"),
    ("output_rise", "output_threshold_pct_rise"),
    ("output_fall", "output_threshold_pct_fall"),
    ("slew_lower_rise", "slew_lower_threshold_pct_rise"),
    ("slew_upper_rise", "slew_upper_threshold_pct_rise"),
    ("slew_lower_fall", "slew_lower_threshold_pct_fall"),
    ("slew_upper_fall", "slew_upper_threshold_pct_fall"),
    ("slew_derate", "slew_derate_from_library"),
)
PIN_NUMBERS = ("capacitance", "rise_capacitance", "fall_capacitance",
               "max_transition", "max_capacitance")


@dataclasses.dataclass
class TimingArc:
    related_pin: str
    timing_type: str
    tables: dict
    timing_sense: str | None = None
    when: str | None = None
    sdf_cond: str | None = None


@dataclasses.dataclass
class Pin:
    name: str
    direction: str
    bus_type: str | None = None
    clock: bool = False
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_transition: float | None = None
    max_capacitance: float | None = None
    arcs: list = dataclasses.field(default_factory=list)
    bit_arcs: dict = dataclasses.field(default_factory=dict)
    memory_read: str | None = None
    memory_write: tuple | None = None


@dataclasses.dataclass
class LibraryModel:
    name: str
    cell: str
    corner: object
    header: object
    pins: list
    command: str
    leakage_power: object = None
    notes: list = dataclasses.field(default_factory=list)
    area: str = None


def _number(value, what):
    """Format a value to 5 significant digits, which holds 0.1 %."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise LibertyError(f"{what}: {value!r} is not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{what}: {value} is not finite")
    return format(value, ".5g")


def library_defaults(pins):
    """[(default attribute, value)] that OpenSTA reads, from the cell's own pins.

    A pin without a limit of its own is held to the tightest slew limit of any input, and loads its driver as the
    heaviest input does. dout's own capacitance lies inside the access tables, which were measured with the load
    outside the pin, so an output pin adds none. Each input counts as one fanout load.
    """
    inputs = [pin for pin in pins if pin.direction == "input"]
    if not inputs:
        raise LibertyError("the cell has no input pin to take defaults from")
    limits = [pin.max_transition for pin in inputs if pin.max_transition is not None]
    loads = [value for pin in inputs for value in (pin.capacitance, pin.rise_capacitance, pin.fall_capacitance)
             if value is not None]
    if len(limits) != len(inputs):
        raise LibertyError("an input pin has no max_transition, so no default_max_transition can be taken")
    if not loads:
        raise LibertyError("no input pin has a capacitance, so no default_input_pin_cap can be taken")
    inouts = [value for pin in pins if pin.direction == "inout"
              for value in (pin.capacitance, pin.rise_capacitance, pin.fall_capacitance) if value is not None]
    return [("default_max_transition", _number(min(limits), "default_max_transition")),
            ("default_input_pin_cap", _number(max(loads), "default_input_pin_cap")),
            ("default_inout_pin_cap", _number(max(inouts or loads), "default_inout_pin_cap")),
            ("default_output_pin_cap", "0"),
            ("default_fanout_load", "1")]


def _area(value):
    """The area as the LEF gives it, every decimal kept."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LibertyError(f"area {value!r} is not a number") from None
    if not (math.isfinite(number) and number > 0) or not re.fullmatch(r"\d+(\.\d+)?", str(value)):
        raise LibertyError(f"area {value!r} is not a positive decimal number")
    return str(value)


def _attribute(source, name, what):
    if not hasattr(source, name):
        raise LibertyError(f"{what} has no {name}")
    return getattr(source, name)


class _Writer:
    def __init__(self, model):
        self.model = model
        self.lines = []
        self.depth = 0
        self.templates = {}

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def simple(self, name, value):
        self.line(f"{name} : {value} ;")

    def open(self, name, argument=""):
        self.line(f"{name} ({argument}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    # Library level

    def library(self):
        model = self.model
        header = model.header
        corner = model.corner
        if not isinstance(model.command, str) or not model.command.strip():
            raise LibertyError("the model names no command line")
        if "*/" in model.command:
            raise LibertyError(f"command line {model.command!r} would end the file comment")
        corner_name = _attribute(corner, "name", "corner")
        if model.name != f"{model.cell}__{corner_name}":
            raise LibertyError(f"library name {model.name!r} is not {model.cell}__{corner_name}")

        vdd = _number(_attribute(corner, "vdd", "corner"), f"corner {corner_name} vdd")
        temperature = _number(_attribute(corner, "temperature", "corner"),
                              f"corner {corner_name} temperature")
        self.power_pin, self.ground_pin, voltages = self.supplies(vdd)
        self.bus_types = self.bus_type_table()
        pins = self.pin_table()

        # Render the cell first, so the templates it needs are known
        cell_lines = self.cell(pins)

        command = " ".join(model.command.split())
        self.lines = [f"/* Generated by DRAT with: {command} */"]
        for note in model.notes:
            if not isinstance(note, str) or "*/" in note or "/*" in note:
                raise LibertyError(f"note {note!r} can't stand in a Liberty comment")
            self.lines.append(f"/* {' '.join(note.split())} */")
        self.lines.append("")
        self.depth = 0
        self.open("library", model.name)
        self.simple("delay_model", "table_lookup")
        self.units(header)
        self.thresholds(header)
        self.simple("nom_process", "1")
        self.simple("nom_voltage", vdd)
        self.simple("nom_temperature", temperature)
        self.open("operating_conditions", corner_name)
        self.simple("process", "1")
        self.simple("voltage", vdd)
        self.simple("temperature", temperature)
        self.close()
        self.simple("default_operating_conditions", corner_name)
        for name, value in library_defaults(model.pins):
            self.simple(name, value)
        for name, value in voltages:
            self.line(f"voltage_map ({name}, {value}) ;")

        # Write one template per index pair
        for (kind, index_1, index_2), name in self.templates.items():
            variables = DELAY_VARIABLES if kind == "delay" else CONSTRAINT_VARIABLES
            self.open("lu_table_template", name)
            self.simple("variable_1", variables[0])
            self.simple("variable_2", variables[1])
            self.line(f'index_1 ("{", ".join(index_1)}") ;')
            self.line(f'index_2 ("{", ".join(index_2)}") ;')
            self.close()

        # Write the bus types
        for bus_type in self.bus_types.values():
            self.open("type", bus_type.name)
            self.simple("base_type", "array")
            self.simple("data_type", "bit")
            self.simple("bit_width", int(bus_type.width))
            self.simple("bit_from", int(bus_type.bit_from))
            self.simple("bit_to", int(bus_type.bit_to))
            self.simple("downto", "true" if bus_type.bit_from > bus_type.bit_to else "false")
            self.close()

        self.lines.extend("  " + line for line in cell_lines)
        self.close()
        return "\n".join(self.lines) + "\n"

    def units(self, header):
        units = _attribute(header, "units", "header")
        for name in UNITS:
            if name not in units:
                raise LibertyError(f"header units lack {name}")
        for name in UNITS:
            value = units[name]
            if name == "capacitive_load_unit":
                scale, unit = value
                self.line(f"capacitive_load_unit ({_number(scale, name)}, {unit}) ;")
            else:
                self.simple(name, f'"{value}"')

    def thresholds(self, header):
        thresholds = _attribute(header, "thresholds", "header")
        for field, name in THRESHOLDS:
            value = _attribute(thresholds, field, "header thresholds")
            self.simple(name, _number(value, f"threshold {field}"))

    def supplies(self, vdd):
        """Return the power pin, the ground pin and the voltage_map entries."""
        header = self.model.header
        pg_pins = _attribute(header, "pg_pins", "header")
        voltage_map = list(_attribute(header, "voltage_map", "header"))
        levels = {}
        for pin, (voltage_name, pg_type) in pg_pins.items():
            if voltage_name not in voltage_map:
                raise LibertyError(f"pg_pin {pin} names voltage {voltage_name}, "
                                   f"which is not in voltage_map {voltage_map}")
            if pg_type in POWER_TYPES:
                level = vdd
            elif pg_type in GROUND_TYPES:
                level = "0"
            else:
                raise LibertyError(f"pg_pin {pin} has unknown pg_type {pg_type!r}")
            if levels.setdefault(voltage_name, level) != level:
                raise LibertyError(f"voltage {voltage_name} serves both power and ground pins")
        unused = [name for name in voltage_map if name not in levels]
        if unused:
            raise LibertyError(f"voltage_map names {unused} that no pg_pin uses")

        # Pick the supply pins that every signal pin refers to
        power = [pin for pin, (_, kind) in pg_pins.items() if kind == "primary_power"]
        ground = [pin for pin, (_, kind) in pg_pins.items() if kind == "primary_ground"]
        if len(power) != 1 or len(ground) != 1:
            raise LibertyError(f"need exactly one primary_power and one primary_ground pg_pin, "
                               f"got {power} and {ground}")
        return power[0], ground[0], [(name, levels[name]) for name in voltage_map]

    def bus_type_table(self):
        bus_types = dict(_attribute(self.model.header, "bus_types", "header"))
        for name, bus_type in bus_types.items():
            span = abs(int(bus_type.bit_from) - int(bus_type.bit_to)) + 1
            if bus_type.name != name or int(bus_type.width) != span:
                raise LibertyError(f"bus type {name} is inconsistent: {bus_type}")
        return bus_types

    def pin_table(self):
        pins = {}
        for pin in self.model.pins:
            if pin.name in pins:
                raise LibertyError(f"pin {pin.name} is given twice")
            pins[pin.name] = pin
        for pin in pins.values():
            if pin.direction not in DIRECTIONS:
                raise LibertyError(f"pin {pin.name} has direction {pin.direction!r}, "
                                   f"not one of {sorted(DIRECTIONS)}")
            if pin.bus_type is not None and pin.bus_type not in self.bus_types:
                raise LibertyError(f"pin {pin.name} has bus_type {pin.bus_type!r}, "
                                   f"which the header does not define ({sorted(self.bus_types)})")
            if pin.memory_read is not None:
                self.address_bus(pins, pin, pin.memory_read)
            if pin.memory_write is not None:
                address, clock = pin.memory_write
                self.address_bus(pins, pin, address)
                if clock not in pins:
                    raise LibertyError(f"pin {pin.name} is written on clock {clock!r}, "
                                       f"which is not a pin of the cell")
            for arc in pin.arcs:
                if arc.related_pin not in pins:
                    raise LibertyError(f"arc {arc.timing_type} of pin {pin.name} is related to "
                                       f"{arc.related_pin!r}, which is not a pin of the cell")
        return pins

    @staticmethod
    def address_bus(pins, pin, address):
        if address not in pins or pins[address].bus_type is None:
            raise LibertyError(f"pin {pin.name} names address {address!r}, "
                               f"which is not a bus of the cell")

    # Cell level

    def cell(self, pins):
        model = self.model
        header = model.header
        outer = self.lines
        self.lines = []
        self.depth = 0

        self.open("cell", model.cell)
        self.simple("area", _area(model.area))
        self.simple("dont_use", "true")
        self.simple("dont_touch", "true")
        self.simple("interface_timing", "true")

        memory = _attribute(header, "memory", "header")
        self.open("memory")
        self.simple("type", _attribute(memory, "type", "memory"))
        self.simple("address_width", int(_attribute(memory, "address_width", "memory")))
        self.simple("word_width", int(_attribute(memory, "word_width", "memory")))
        self.close()

        for name, (voltage_name, pg_type) in header.pg_pins.items():
            self.open("pg_pin", name)
            self.simple("voltage_name", voltage_name)
            self.simple("pg_type", pg_type)
            self.close()

        self.leakage()
        for pin in pins.values():
            self.pin(pin)
        self.close()

        cell_lines, self.lines = self.lines, outer
        return cell_lines

    def leakage(self):
        leakage = self.model.leakage_power
        if leakage is None:
            return

        # Take a bare number as the cell's only leakage, else one group per when condition
        if not isinstance(leakage, dict):
            leakage = {None: leakage}
        for when, value in leakage.items():
            self.open("leakage_power")
            if when is not None:
                self.simple("when", f'"{when}"')
            self.simple("related_pg_pin", self.power_pin)
            self.simple("value", _number(value, f"leakage_power when {when}"))
            self.close()

    def pin(self, pin):
        if pin.bus_type is None:
            self.open("pin", pin.name)
        else:
            self.open("bus", pin.name)
            self.simple("bus_type", pin.bus_type)
        self.simple("direction", pin.direction)
        if pin.clock:
            self.simple("clock", "true")
        for name in PIN_NUMBERS:
            value = getattr(pin, name)
            if value is None:
                continue
            text = _number(value, f"pin {pin.name} {name}")
            if float(text) < 0:
                raise LibertyError(f"pin {pin.name} {name} is negative ({text})")
            self.simple(name, text)
        self.simple("related_power_pin", self.power_pin)
        self.simple("related_ground_pin", self.ground_pin)

        if pin.memory_read is not None:
            self.open("memory_read")
            self.simple("address", pin.memory_read)
            self.close()
        if pin.memory_write is not None:
            address, clock = pin.memory_write
            self.open("memory_write")
            self.simple("address", address)
            self.simple("clocked_on", clock)
            self.close()

        if pin.bus_type is None:
            if pin.bit_arcs:
                raise LibertyError(f"pin {pin.name} is no bus and can't hold arcs of its bits")
            for arc in pin.arcs:
                self.timing(pin, arc)
        else:
            bus_type = self.bus_types[pin.bus_type]
            if pin.arcs:
                self.open("pin", f"{pin.name}[{int(bus_type.bit_from)}:{int(bus_type.bit_to)}]")
                for arc in pin.arcs:
                    self.timing(pin, arc)
                self.close()
            low, high = sorted((int(bus_type.bit_from), int(bus_type.bit_to)))
            for bit in pin.bit_arcs:
                if not isinstance(bit, int) or not low <= bit <= high:
                    raise LibertyError(f"bus {pin.name} has no bit {bit!r}")
            for bit, arcs in sorted(pin.bit_arcs.items()):
                self.open("pin", f"{pin.name}[{bit}]")
                for arc in arcs:
                    self.timing(pin, arc)
                self.close()
        self.close()

    def timing(self, pin, arc):
        where = f"arc {arc.timing_type} from {arc.related_pin} to {pin.name}"
        if arc.timing_type in DELAY_TIMING_TYPES:
            kind, allowed = "delay", DELAY_TABLES
        elif arc.timing_type in CONSTRAINT_TIMING_TYPES:
            kind, allowed = "constraint", CONSTRAINT_TABLES
        else:
            raise LibertyError(f"{where}: {arc.timing_type!r} is not a Liberty timing_type")
        if arc.timing_sense is not None and arc.timing_sense not in TIMING_SENSES:
            raise LibertyError(f"{where}: {arc.timing_sense!r} is not a Liberty timing_sense")
        if not arc.tables:
            raise LibertyError(f"{where} has no tables")
        for name in arc.tables:
            if name not in allowed:
                raise LibertyError(f"{where}: table {name!r} does not belong to a {kind} arc "
                                   f"(allowed: {', '.join(allowed)})")

        self.open("timing")
        self.simple("related_pin", f'"{arc.related_pin}"')
        self.simple("timing_type", arc.timing_type)
        if arc.timing_sense is not None:
            self.simple("timing_sense", arc.timing_sense)
        for name in ("when", "sdf_cond"):
            condition = getattr(arc, name)
            if condition is None:
                continue
            if not isinstance(condition, str) or not condition.strip() or any(mark in condition for mark in '";'):
                raise LibertyError(f"{where}: {name} {condition!r} is not a condition Liberty can quote")
            self.simple(name, f'"{condition}"')
        for name in allowed:
            if name in arc.tables:
                self.table(name, kind, arc.tables[name], f"{where}, {name}")
        self.close()

    def table(self, name, kind, table, where):
        if not isinstance(table, Table):
            raise LibertyError(f"{where}: {type(table).__name__} is not a Table")
        try:
            table.check()
        except TableError as error:
            raise LibertyError(f"{where}: {error}") from None

        index_1 = tuple(_number(x, f"{where} index_1") for x in table.index_1)
        index_2 = tuple(_number(x, f"{where} index_2") for x in table.index_2)
        if len(set(index_1)) < len(index_1) or len(set(index_2)) < len(index_2):
            raise LibertyError(f"{where}: indices {index_1} x {index_2} "
                               f"are not distinct at 5 significant digits")
        template = self.template(kind, index_1, index_2)

        rows = [", ".join(_number(x, f"{where} values") for x in row) for row in table.values]
        self.open(name, template)
        self.line("values ( \\")
        for position, row in enumerate(rows):
            end = ", \\" if position < len(rows) - 1 else " \\"
            self.line(f'  "{row}"{end}')
        self.line(") ;")
        self.close()

    def template(self, kind, index_1, index_2):
        key = (kind, index_1, index_2)
        if key not in self.templates:
            base = f"{kind}_{len(index_1)}x{len(index_2)}"
            taken = set(self.templates.values())
            name, count = base, 1
            while name in taken:
                count += 1
                name = f"{base}_{count}"
            self.templates[key] = name
        return self.templates[key]


def write_liberty(model, path):
    """Write the model to path; a bad model raises LibertyError and writes nothing."""
    text = _Writer(model).library()

    # Write beside the target and rename, so a failure never leaves a partial file
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


def value_text(value):
    return value.value if hasattr(value, "value") else str(value)


def _numbers(strings, what):
    rows = []
    for string in strings:
        try:
            rows.append([float(item) for item in value_text(string).replace("\\\n", "").split(",")])
        except ValueError:
            raise LibertyError(f"{what}: {value_text(string)!r} is not a list of numbers") from None
    return rows


def _single(group, name, what):
    found = group.get_attributes(name)
    if len(found) != 1:
        raise LibertyError(f"{what} has {len(found)} {name} attributes, expected 1")
    return found[0]


def _index(group, name, what):
    rows = _numbers(_single(group, name, what), what)
    if len(rows) != 1:
        raise LibertyError(f"{what}: {name} has {len(rows)} lists, expected 1")
    return rows[0]


def parse_library(path, what="Liberty file"):
    """The top group of a Liberty file, which must be a library."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no such {what} {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise LibertyError(f"{what} {path} does not parse as Liberty: {error}") from None
    if library.group_name != "library":
        raise LibertyError(f"{what} {path}: top group is {library.group_name}, not library")
    return library


def read_tables(path):
    """Read a written Liberty back into {(pin, related_pin, timing_type, table): Table}."""
    path = Path(path)
    library = parse_library(path)

    # Read the templates
    templates = {}
    for group in library.get_groups("lu_table_template"):
        name = value_text(group.args[0]) if group.args else ""
        what = f"{path}: lu_table_template {name}"
        variables = tuple(value_text(_single(group, f"variable_{n}", what)) for n in (1, 2))
        templates[name] = (variables, _index(group, "index_1", what), _index(group, "index_2", what))

    cells = library.get_groups("cell")
    if len(cells) != 1:
        raise LibertyError(f"{path}: holds {len(cells)} cells, expected 1")

    # Collect timing groups of pins and of the bit pins inside buses
    timed = []
    for group in cells[0].groups:
        if group.group_name == "pin":
            timed.append((value_text(group.args[0]), group))
        elif group.group_name == "bus":
            name = value_text(group.args[0])
            timed.append((name, group))
            # A pin group over the bus's range reads as the bus, one over a single bit as that bit
            for inner in group.get_groups("pin"):
                inner_name = value_text(inner.args[0])
                timed.append((name if re.fullmatch(r"[^\[]+\[\d+:\d+\]", inner_name) else inner_name, inner))

    tables = {}
    for pin, group in timed:
        for timing in group.get_groups("timing"):
            what = f"{path}: timing of pin {pin}"
            related_pin = value_text(_single(timing, "related_pin", what))
            timing_type = value_text(_single(timing, "timing_type", what))
            for table_group in timing.groups:
                name = table_group.group_name
                if name not in TABLE_NAMES:
                    continue
                where = f"{what} from {related_pin} ({timing_type}), {name}"
                key = (pin, related_pin, timing_type, name)
                if key in tables:
                    raise LibertyError(f"{where}: given twice")
                tables[key] = _read_table(table_group, templates, where)
    return tables


def _read_table(group, templates, where):
    template = value_text(group.args[0]) if group.args else ""
    if template not in templates:
        raise LibertyError(f"{where}: template {template!r} is not defined")
    variables, index_1, index_2 = templates[template]
    expected = DELAY_VARIABLES if group.group_name in DELAY_TABLES else CONSTRAINT_VARIABLES
    if variables != expected:
        raise LibertyError(f"{where}: template {template} has variables {variables}, "
                           f"expected {expected}")

    # Take indices given in the table over those of its template
    if group.get_attributes("index_1"):
        index_1 = _index(group, "index_1", where)
    if group.get_attributes("index_2"):
        index_2 = _index(group, "index_2", where)
    values = _numbers(_single(group, "values", where), where)
    try:
        return Table(index_1, index_2, values)
    except TableError as error:
        raise LibertyError(f"{where}: {error}") from None
