"""Setup and hold of a corner: grid, capture cut, search fingerprint and results, Liberty arcs"""

import hashlib
import json

from .capture import PROBES, Capture, ConstraintError, Register, Slot, bus_of, period_for
from .header import max_clock_slew
from .liberty import TimingArc
from .reference import ReferenceError, files_digest, text_digest, verify
from .search import RESOLUTION_NS, SearchError, searched_value
from .table import Table

# Every search starts from its check's bracket of data time against the clock edge, in the Liberty's sense
# (before the edge for setup, after it for hold), and halves it ten times to 1 ps. The clock reaches the
# registers through a buffer, so setup leans negative and hold positive: the full grid's search at tt
# found setup from -0.344 to +0.047 ns and hold from -0.036 to +0.355 ns. At ss_100C_1v60 a setup probe
# passed at -0.384 ns, the end of the earlier bracket. The ends are whole picoseconds, so every corner
# bisects on one lattice, and no end lies further than 0.704 ns from the edge, so the full grid keeps its
# 10 ns period.
BRACKETS_NS = {"setup": (-0.704, 0.320), "hold": (-0.320, 0.704)}

# Every data time that a probe of the search can take, which sets the period of its decks
BRACKET_ENDS_NS = [end for ends in BRACKETS_NS.values() for end in ends]

# Each step of the search runs the setup probes and the hold probes of every grid point, each check split over
# this many decks, whatever the machine's core count
DECKS_PER_CHECK = 4

# Constraint grids: "full" adds the extra slew and the cell library's limit to the kit's indices on both
# axes; "kit" holds the kit's indices alone, as the sample that CI searches
GRIDS = ("full", "kit")
EXTRA_SLEWS = (0.3,)


def constraint_grid(header, cell_header, grid="full"):
    """(clock slews, data slews) of the constraint tables."""
    if grid not in GRIDS:
        raise ConstraintError(f"unknown constraint grid {grid!r} (grids: {', '.join(GRIDS)})")
    found = [value for key, value in header.kit_tables.items() if key[2] in ("setup_rising", "hold_rising")]
    if not found:
        raise ConstraintError("the kit Liberty has no setup_rising or hold_rising table")
    index_1, index_2, _ = found[0]
    if any(list(other[0]) != list(index_1) or list(other[1]) != list(index_2) for other in found):
        raise ConstraintError("the kit's constraint tables do not share their indices")
    if grid == "kit":
        return sorted(index_1), sorted(index_2)
    last = round(max_clock_slew(header, cell_header), 6)
    clock = sorted(set(index_1) | set(EXTRA_SLEWS) | {last})
    data = sorted(set(index_2) | set(EXTRA_SLEWS) | {last})
    if clock[-1] != last or data[-1] != last:
        raise ConstraintError(f"a constraint index lies above the limit {last} ns")
    return clock, data


class Constraints:
    """The setup and hold grid of a corner on its capture cut, and the search results that constraints.json holds.

    The search writes the results and the constraint replay and the flow read them, each through this class.
    """

    def __init__(self, macro, grid="full", setting=None, folder=None):
        self.macro = macro
        self.capture = Capture(macro, setting)
        self.folder = folder or macro.folder / "capture"
        self.grid = grid
        self.clock_slews, self.data_slews = constraint_grid(macro.header, macro.cell_header, grid)
        self.period = period_for(self.clock_slews, self.data_slews, macro.levels(), BRACKET_ENDS_NS)

    @property
    def registers(self):
        return self.capture.registers

    @property
    def cut_path(self):
        return self.capture.cut_path

    def make_cut(self):
        return self.capture.make_cut()

    def settled_deck(self):
        """(slots, deck text, measure names) of the settled clock-to-Q run."""
        macro = self.macro
        slots = [Slot.uniform(probe, slew, self.data_slews[0],
                              {register.index: self.period / 2 for register in self.registers})
                 for slew in self.clock_slews for probe in PROBES[:2]]
        text, names = self.capture.cut_deck(self.capture.stimulus(slots, self.period),
                                            f"{macro.macro.name} {macro.corner.name} settled clock-to-Q")
        return slots, text, names

    def fingerprint(self):
        """The settled deck, the capture cut and the search's constants, which fix every deck of the search."""
        _, text, _ = self.settled_deck()
        return {"decks": [text_digest(text, self.macro)], "netlist": files_digest([self.cut_path], self.macro),
                "search": {"grid": self.grid, "brackets_ns": BRACKETS_NS, "resolution_ns": RESOLUTION_NS,
                           "decks_per_check": DECKS_PER_CHECK}}

    @property
    def report_path(self):
        """constraints.json of the build, or of the capture study's folder where one is given."""
        if self.folder != self.macro.folder / "capture":
            return self.folder / "constraints.json"
        return self.macro.folder / "constraints.json"

    def load(self):
        """(tables, report) of an earlier search with this grid on the same capture cut, from constraints.json."""
        path = self.report_path
        if not path.is_file():
            raise ConstraintError(f"no constraint results at {path}; run drat constraints first")
        try:
            summary = json.loads(path.read_text())
            grid, digest = summary["grid"], summary["cut_sha256"]
        except (ValueError, KeyError, TypeError) as error:
            raise ConstraintError(f"{path}: unreadable constraint results ({error})") from None
        tables, registers = searched_tables(summary, path)
        if grid != self.grid:
            raise ConstraintError(f"{path} holds the {grid} grid, not the {self.grid} grid")
        self.make_cut()
        if hashlib.sha256(self.cut_path.read_bytes()).hexdigest() != digest:
            raise ConstraintError(f"{path} was searched on another capture cut than {self.cut_path}")
        if [register.pin for register in registers] != [register.pin for register in self.registers]:
            raise ConstraintError(f"{path} holds other registers than the capture cut")
        # The search can come from a committed reference, so its decks must be the ones this build writes
        try:
            verify(summary.get("fingerprint"), self.fingerprint(), path)
        except ReferenceError as error:
            raise ConstraintError(str(error)) from None
        return tables, summary


def searched_tables(summary, path):
    """({(pin, timing_type, table): Table}, [Register]) of a search's results as constraints.json holds them."""
    try:
        registers = [Register(**register) for register in summary["registers"]]
        tables = {}
        for key, values in summary["tables"].items():
            pin, timing_type, name = key.split("/")
            values = [[searched_value(value) for value in row] for row in values]
            tables[(pin, timing_type, name)] = Table(summary["clock_slews"], summary["data_slews"], values)
    except (ValueError, KeyError, TypeError, SearchError) as error:
        raise ConstraintError(f"{path}: unreadable constraint results ({error})") from None
    return tables, registers


def arcs_by_pin(tables, registers, resolution=RESOLUTION_NS):
    """Constraint arcs: {pin: [TimingArc]} for single pins and agreeing buses, {bus: {bit: [TimingArc]}} else.

    A bus is written once where every bit's tables agree within the resolution, with the largest value of
    each point; otherwise each bit gets its own pin group.
    """
    clocks = {register.pin: register.clock for register in registers}
    members = {}
    for pin in clocks:
        bus, bit = bus_of(pin)
        members.setdefault(bus, {})[bit] = pin
    whole, by_bit, split = {}, {}, []
    for bus, bits in sorted(members.items()):
        clock_pins = {clocks[pin] for pin in bits.values()}
        if len(clock_pins) != 1:
            raise ConstraintError(f"{bus}: bits are clocked by {sorted(clock_pins)}")
        clock = clock_pins.pop()

        def arcs_for(pick):
            arcs = []
            for timing_type in ("setup_rising", "hold_rising"):
                arcs.append(TimingArc(clock, timing_type, {
                    name: pick(timing_type, name) for name in ("rise_constraint", "fall_constraint")}))
            return arcs

        def spread(timing_type, name):
            stack = [tables[(pin, timing_type, name)].values for pin in bits.values()]
            return max(float(abs(a - b).max()) for a in stack for b in stack)

        agree = all(spread(timing_type, name) <= resolution * (1 + 1e-9)
                    for timing_type in ("setup_rising", "hold_rising")
                    for name in ("rise_constraint", "fall_constraint"))
        if None in bits or agree:
            def largest(timing_type, name):
                stack = [tables[(pin, timing_type, name)] for pin in bits.values()]
                first = stack[0]
                values = [[max(table.values[row][column] for table in stack)
                           for column in range(len(first.index_2))] for row in range(len(first.index_1))]
                return Table(first.index_1, first.index_2, values)
            whole[bus] = arcs_for(largest)
        else:
            split.append(bus)
            by_bit[bus] = {bit: arcs_for(lambda timing_type, name, pin=pin: tables[(pin, timing_type, name)])
                           for bit, pin in sorted(bits.items())}
    return whole, by_bit, split


def written_tables(tables, registers):
    """{(pin or bus, clock, timing_type, table): Table} as the Liberty holds them, for the replay's values."""
    whole, by_bit, _ = arcs_by_pin(tables, registers)
    found = {}
    for pin, arcs in whole.items():
        for arc in arcs:
            for name, table in arc.tables.items():
                found[(pin, arc.related_pin, arc.timing_type, name)] = table
    for bus, bits in by_bit.items():
        for bit, arcs in bits.items():
            for arc in arcs:
                for name, table in arc.tables.items():
                    found[(f"{bus}[{bit}]", arc.related_pin, arc.timing_type, name)] = table
    return found
