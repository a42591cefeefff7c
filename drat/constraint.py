"""Setup and hold of the input registers"""

import dataclasses
import hashlib
import json
import math
import re
import string
import time
from pathlib import Path

from . import ngspice
from .characterize import INSTANCE, pin_nodes
from .compile import Compiler
from .cut import node_name, write_capture_cut
from .header import max_clock_slew
from .liberty import TimingArc
from .reference import ReferenceError, files_digest, text_digest, verify
from .search import RESOLUTION_NS, SearchError, bisect, steps_for
from .stimulus import StimulusError, full_ramp
from .table import Table

DECK = Path(__file__).parent / "decks" / "capture.sp"

PERIOD_NS = 10.0
MIN_PERIOD_NS = 4.0
IDLE_CYCLES = 1
IDLE_SLEW_NS = 0.05
FIRST_EDGE_NS = 2.0
STEP_NS = 0.05

# Time steps may grow to MAX_STEP_NS between edges. Every ramp carries a PWL point each STEP_NS, because
# ngspice steps at each point, and its truncation error control alone let a 2 ns clock ramp pass in
# 0.5 ns steps, which delayed clock-to-Q by up to 418 ps.
MAX_STEP_NS = 0.5

# Every search starts from its check's bracket of data time against the clock edge, in the Liberty's sense
# (before the edge for setup, after it for hold), and halves it ten times to 1 ps. The clock reaches the
# registers through a buffer, so setup leans negative and hold positive: the full grid's search at tt
# found setup from -0.344 to +0.047 ns and hold from -0.036 to +0.355 ns. At ss_100C_1v60 a setup probe
# passed at -0.384 ns, the end of the earlier bracket. The ends are whole picoseconds, so every corner
# bisects on one lattice, and no end lies further than 0.704 ns from the edge, so the full grid keeps its
# 10 ns period.
BRACKETS_NS = {"setup": (-0.704, 0.320), "hold": (-0.320, 0.704)}

# The criterion: clock-to-Q more than 10 % over its settled value fails, as does a wrong captured value
PUSHOUT = 1.10

# The register must hold its preset within this share of the supply before the tested edge
PRESET_LIMIT = 0.1

# Lattice points closer than this to a ramp's ends are dropped
MIN_GAP_NS = 0.001

# Non-tested data edges keep this far from any rising clock ramp
GUARD_NS = 0.5

# Liberty holds 5 significant digits, so a written constraint may differ from the searched one by this much
WRITTEN_TOLERANCE_NS = 1e-5

# Peak memory of one capture-cut run
CAPTURE_PEAK_MB = 300


class ConstraintError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Probe:
    check: str  # setup or hold
    edge: str   # rise or fall, the data edge that the table constrains

    @property
    def name(self):
        return f"{self.check}_{self.edge}"

    @property
    def timing_type(self):
        return f"{self.check}_rising"

    @property
    def table(self):
        return f"{self.edge}_constraint"

    @property
    def captured(self):
        """The level the register must take at the tested edge."""
        return int((self.edge == "rise") == (self.check == "setup"))

    @property
    def preset(self):
        return 1 - self.captured


PROBES = (Probe("setup", "rise"), Probe("setup", "fall"), Probe("hold", "rise"), Probe("hold", "fall"))


@dataclasses.dataclass
class Slot:
    """One tested clock edge, after a preset edge of its own unless chained.

    probes maps a register index to its probe, times to its data time in ns. A chained slot has no preset
    edge: each register must hold this probe's preset from the slot before, which must have captured it.
    """

    probes: dict
    clock_slew: float
    data_slew: float
    times: dict
    chained: bool = False

    @classmethod
    def uniform(cls, probe, clock_slew, data_slew, times, chained=False):
        return cls({index: probe for index in times}, clock_slew, data_slew, times, chained)


@dataclasses.dataclass
class Register:
    index: int
    pin: str
    clock: str
    output: str


def pwl(name, node, points):
    """A PWL source whose times keep 0.1 fs, because deck times reach microseconds and searches resolve 1 ps."""
    text = " ".join(f"{time_ns:.7f}n {volts:.6g}" for time_ns, volts in points)
    return f"V{name} {node} 0 PWL({text})"


def ramp_points(middle, ramp, start, end, spacing=STEP_NS):
    """PWL points of a straight ramp centred on middle, with inner points on a common lattice of spacing.

    The lattice is shared by every source, so registers whose edges lie a few picoseconds apart add two
    breakpoints each and not a ramp's worth.
    """
    begin, finish = middle - ramp / 2, middle + ramp / 2
    inner = range(math.floor(begin / spacing) + 1, math.ceil(finish / spacing))
    times = [begin] + [step * spacing for step in inner
                       if begin + MIN_GAP_NS < step * spacing < finish - MIN_GAP_NS] + [finish]
    return [(time_ns, start + (end - start) * (time_ns - begin) / ramp) for time_ns in times]


def period_for(clock_slews, data_slews, thresholds, bracket=None):
    """The shortest whole-nanosecond period, at least MIN_PERIOD_NS, in which every probe of the grid fits."""
    bracket = bracket or [end for ends in BRACKETS_NS.values() for end in ends]
    ramp = lambda slew: full_ramp(slew, thresholds["slew_lower"], thresholds["slew_upper"])
    half = max(abs(edge) for edge in bracket) + ramp(max(data_slews)) + ramp(IDLE_SLEW_NS) / 2 + GUARD_NS \
        + ramp(max(clock_slews)) / 2
    return max(MIN_PERIOD_NS, math.ceil(2 * half))


class CaptureStimulus:
    """Clock cycles that each capture a preset level or test one probe of every register.

    A setup probe moves the data from the preset to the captured level at its time before the tested edge.
    A hold probe moves it to the captured level half a period before the tested edge and back at its time
    after it. Both clocks run together, so a port's registers see their own clock.
    """

    def __init__(self, slots, registers, vdd, thresholds, period=PERIOD_NS, idle_cycles=IDLE_CYCLES):
        if not slots:
            raise StimulusError("a capture stimulus needs at least one slot")
        if slots[0].chained:
            raise StimulusError("the first slot needs a preset edge of its own")
        self.slots, self.registers, self.vdd = slots, registers, vdd
        self.thresholds, self.period = thresholds, period
        indices = {register.index for register in registers}
        for slot in slots:
            if set(slot.times) != indices or set(slot.probes) != indices:
                raise StimulusError("a slot must give a probe and a data time for every register")

        # Rising edges: idle cycles, then each slot's preset edge unless chained, then its tested edge
        self.rising, self.tested, cycle = [], [], 0
        for _ in range(idle_cycles):
            self.rising.append((self.edge_time(cycle), IDLE_SLEW_NS))
            cycle += 1
        for slot in slots:
            if not slot.chained:
                self.rising.append((self.edge_time(cycle), IDLE_SLEW_NS))
                cycle += 1
            self.rising.append((self.edge_time(cycle), slot.clock_slew))
            self.tested.append(self.edge_time(cycle))
            cycle += 1

        self.transitions = {index: self._transitions(index) for index in indices}
        self._check_fit()

    def edge_time(self, cycle):
        return FIRST_EDGE_NS + cycle * self.period

    def ramp(self, slew):
        return full_ramp(slew, self.thresholds["slew_lower"], self.thresholds["slew_upper"])

    def tested_edge(self, number):
        return self.tested[number]

    @property
    def stop(self):
        return self.tested[-1] + self.period / 2

    def clock_edges(self):
        """[(50 % time, slew, rising)] of the clock; only the tested edges take their slot's slew."""
        edges = []
        for time_ns, slew in self.rising:
            edges += [(time_ns, slew, True), (time_ns + self.period / 2, IDLE_SLEW_NS, False)]
        return edges[:-1]

    def _transitions(self, index):
        """[(50 % time, level, slew, tested)] of one register's data input."""
        found, level, state = [], self.slots[0].probes[index].preset, None
        for number, slot in enumerate(self.slots):
            probe, time_ns, tested = slot.probes[index], slot.times[index], self.tested[number]
            if slot.chained and state != probe.preset:
                raise StimulusError(f"register {index}: chained slot {number} needs {probe.preset} held, "
                                    f"but the slot before captures {state}")
            if not slot.chained and level != probe.preset:
                found.append((tested - 1.5 * self.period, probe.preset, IDLE_SLEW_NS, False))
                level = probe.preset
            before = probe.preset if probe.check == "setup" else probe.captured
            if level != before:
                found.append((tested - self.period / 2, before, IDLE_SLEW_NS, False))
                level = before
            if probe.check == "setup":
                found.append((tested - time_ns, probe.captured, slot.data_slew, True))
            else:
                found.append((tested + time_ns, probe.preset, slot.data_slew, True))
            level, state = found[-1][1], probe.captured
        return found

    def _check_fit(self):
        rising = [(edge, self.ramp(slew)) for edge, slew in self.rising]
        for edge, ramp in rising:
            if ramp > self.period / 2:
                raise StimulusError(f"a {ramp:.3g} ns clock ramp does not fit a {self.period / 2} ns phase")
        for index, transitions in self.transitions.items():
            previous_end = 0.0
            for time_ns, _, slew, tested in transitions:
                start, end = time_ns - self.ramp(slew) / 2, time_ns + self.ramp(slew) / 2
                if start < previous_end:
                    raise StimulusError(f"register {index}: data edges at {time_ns:.4g} ns overlap")
                previous_end = end
                if tested:
                    continue
                for edge, ramp in rising:
                    if start < edge + ramp / 2 + GUARD_NS and end > edge - ramp / 2 - GUARD_NS:
                        raise StimulusError(f"register {index}: a preset data edge at {time_ns:.4g} ns "
                                            f"meets the clock edge at {edge:.4g} ns")
            if previous_end > self.stop:
                raise StimulusError(f"register {index}: a data edge ends after the deck")

    def clock_points(self):
        points = [(0.0, 0.0)]
        for edge, slew, up in self.clock_edges():
            low, high = (0.0, self.vdd) if up else (self.vdd, 0.0)
            points += ramp_points(edge, self.ramp(slew), low, high)
        return points

    def data_points(self, index):
        transitions = self.transitions[index]
        level = self.slots[0].probes[index].preset
        points = [(0.0, level * self.vdd)]
        for time_ns, new, slew, _ in transitions:
            points += ramp_points(time_ns, self.ramp(slew), level * self.vdd, new * self.vdd)
            level = new
        return points

    def sources(self, nodes, clocks):
        lines = [pwl(clock, nodes[clock], self.clock_points()) for clock in clocks]
        for register in self.registers:
            lines.append(pwl(f"d{register.index}", nodes[register.pin], self.data_points(register.index)))
        return lines

    def sample_times(self, number):
        """(before the tested edge, after the tested edge) at which the output is sampled."""
        slot, tested = self.slots[number], self.tested[number]
        return (tested - self.ramp(slot.clock_slew) / 2 - 0.05,
                tested + self.period / 2 - self.ramp(IDLE_SLEW_NS) / 2 - 0.05)

    def measures(self, nodes, settled=None):
        """.measure lines and their names by (slot, register, kind).

        With settled ({(register, clock slew, edge): ns}) the output is also sampled at PUSHOUT times the
        settled clock-to-Q after the tested edge; without it, clock-to-Q itself is measured.
        """
        lines, names = [], {}
        half = self.vdd * self.thresholds["input"] / 100
        for number, slot in enumerate(self.slots):
            tested = self.tested[number]
            before, after = self.sample_times(number)
            for register in self.registers:
                direction = "rise" if slot.probes[register.index].captured else "fall"
                output = f"v({INSTANCE}.{node_name(register.output)})"
                tag = f"s{number}_r{register.index}"
                lines += [f".measure tran pre_{tag} FIND {output} AT={before:.7f}n",
                          f".measure tran end_{tag} FIND {output} AT={after:.7f}n"]
                names[(number, register.index, "pre")] = f"pre_{tag}"
                names[(number, register.index, "end")] = f"end_{tag}"
                if settled is None:
                    clock = f"v({nodes[register.clock]})"
                    lines.append(f".measure tran tcq_{tag} TRIG {clock} VAL={half:.6g} TD={before:.7f}n RISE=1 "
                                 f"TARG {output} VAL={self.vdd / 2:.6g} TD={before:.7f}n {direction.upper()}=1")
                    names[(number, register.index, "tcq")] = f"tcq_{tag}"
                    continue
                key = (register.index, slot.clock_slew, direction)
                if key not in settled:
                    raise ConstraintError(f"no settled clock-to-Q for register {register.index} at "
                                          f"{slot.clock_slew} ns, {direction}")
                sample = tested + PUSHOUT * settled[key]
                lines.append(f".measure tran at_{tag} FIND {output} AT={sample:.7f}n")
                names[(number, register.index, "at")] = f"at_{tag}"
        return lines, names


def judge(probe, vdd, pre, at, end, where):
    """Pass or fail of one probe from its three samples; a lost preset is an error."""
    for name, value in (("pre", pre), ("at", at), ("end", end)):
        if not isinstance(value, (int, float)) or value != value:
            raise ConstraintError(f"{where}: sample {name} is {value!r}, not a voltage")
    if abs(pre - probe.preset * vdd) > PRESET_LIMIT * vdd:
        raise ConstraintError(f"{where}: the register holds {pre:.3g} V before the tested edge, "
                              f"not its preset {probe.preset}")
    side = (lambda value: value > vdd / 2) if probe.captured else (lambda value: value < vdd / 2)
    return side(at) and side(end)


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


def bus_of(pin):
    """(bus, bit) of a bus member, (pin, None) of a single pin."""
    match = re.fullmatch(r"(\w+)\[(\d+)\]", pin)
    return (match[1], int(match[2])) if match else (pin, None)


class Constraints:
    """Capture cut, settled clock-to-Q and the bisection of every probe of every register."""

    def __init__(self, characterizer, grid="full"):
        self.char = characterizer
        self.folder = characterizer.build / characterizer.corner.name / "capture"
        self.cut_path = characterizer.build / characterizer.corner.name / f"{characterizer.macro.name}.capture.sp"
        self.grid = grid
        self.clock_slews, self.data_slews = constraint_grid(characterizer.header, characterizer.cell_header, grid)
        self.period = period_for(self.clock_slews, self.data_slews, characterizer.levels())
        self.runs = []

    def make_cut(self):
        char = self.char
        compiler = Compiler(char.corner.section, char.kit.root)
        cut, report, ports = write_capture_cut(char.netlist_path, char.macro.name, char.macro.supplies, compiler,
                                               self.cut_path)
        clocks = {}
        for register in cut.registers:
            clocks.setdefault(register.clock, cut.clock_pin(register.clock))
        self.ports = ports
        self.registers = [Register(index, register.data, clocks[register.clock], register.output)
                          for index, register in enumerate(cut.registers)]
        return report

    def instance_line(self, ports, cell):
        supplies = set(self.char.macro.supplies)
        nodes = pin_nodes(ports)
        return f"{INSTANCE} " + " ".join(pin if pin in supplies else nodes[pin] for pin in ports) + f" {cell}"

    def deck(self, stimulus, netlist, ports, cell, title, settled=None):
        char = self.char
        nodes = pin_nodes(ports)
        clocks = sorted({register.clock for register in self.registers})
        lines, names = stimulus.measures(nodes, settled)
        saved = [f"v({nodes[clock]})" for clock in clocks] + \
                [f"v({INSTANCE}.{node_name(register.output)})" for register in self.registers]
        text = string.Template(DECK.read_text()).substitute(
            title=title, models=char.kit.models_library(), section=char.corner.section,
            netlist=Path(netlist).resolve(), temperature=char.corner.temperature,
            power=char.macro.supplies[0], ground=char.macro.supplies[1], vdd=char.corner.vdd,
            instance=self.instance_line(ports, cell),
            sources="\n".join(stimulus.sources(nodes, clocks)), measures="\n".join(lines),
            step=f"{STEP_NS}n", stop=f"{stimulus.stop:.6g}n", max_step=f"{MAX_STEP_NS}n", saved=" ".join(saved))
        return text, names

    def run_decks(self, decks, peak_mb=CAPTURE_PEAK_MB):
        """decks: [(folder, text, names)]; returns [values] in order."""
        jobs = []
        for folder, text, names in decks:
            jobs.append((ngspice.write_run(folder, text), sorted(set(names.values()))))
        results = ngspice.run_all(jobs, peak_mb=peak_mb)
        self.runs += [result.summary() for result in results]
        return [result.values for result in results]

    def stimulus(self, slots, period=None, idle_cycles=IDLE_CYCLES):
        char = self.char
        return CaptureStimulus(slots, self.registers, char.corner.vdd, char.levels(), period or self.period,
                               idle_cycles)

    def settled_deck(self):
        """(slots, deck text, measure names) of the settled clock-to-Q run."""
        char = self.char
        slots = [Slot.uniform(probe, slew, self.data_slews[0],
                              {register.index: self.period / 2 for register in self.registers})
                 for slew in self.clock_slews for probe in PROBES[:2]]
        text, names = self.deck(self.stimulus(slots), self.cut_path, self.ports, f"{char.macro.name}_capture",
                                f"{char.macro.name} {char.corner.name} settled clock-to-Q")
        return slots, text, names

    def fingerprint(self):
        """The settled deck, the capture cut and the search's constants, which fix every deck of the search."""
        _, text, _ = self.settled_deck()
        return {"decks": [text_digest(text, self.char)], "netlist": files_digest([self.cut_path], self.char),
                "search": {"grid": self.grid, "brackets_ns": BRACKETS_NS, "resolution_ns": RESOLUTION_NS}}

    def settled(self):
        """{(register, clock slew, edge): clock-to-Q ns}, with the data edge half a period before the clock."""
        char = self.char
        slots, text, names = self.settled_deck()
        values, = self.run_decks([(self.folder / "settled", text, names)])
        found = {}
        for number, slot in enumerate(slots):
            for register in self.registers:
                probe = slot.probes[register.index]
                where = f"settled slot {number}, register {register.pin}"
                end = values[names[(number, register.index, "end")]]
                if not judge(probe, char.corner.vdd, values[names[(number, register.index, "pre")]], end, end, where):
                    raise ConstraintError(f"{where}: a settled capture took the wrong value")
                delay = values[names[(number, register.index, "tcq")]] * 1e9
                if delay <= 0:
                    raise ConstraintError(f"{where}: clock-to-Q is {delay:g} ns")
                found[(register.index, slot.clock_slew, "rise" if probe.captured else "fall")] = delay
        return found

    def evaluate(self, settled, counter):
        """The bisection's evaluate: a setup deck and a hold deck a round, each with both edges at every grid point.

        The grouping is fixed, so a machine with more cores gets the same decks and the same numbers.
        """
        char = self.char

        def evaluate(rounds):
            decks, plans = [], []
            for round_number, times in enumerate(rounds):
                for check in ("setup", "hold"):
                    slots = [Slot.uniform(probe, clock_slew, data_slew,
                                          {register.index: times[(probe.name, clock_slew, data_slew, register.index)]
                                           for register in self.registers})
                             for probe in PROBES if probe.check == check
                             for clock_slew in self.clock_slews for data_slew in self.data_slews]
                    counter[0] += 1
                    folder = self.folder / f"deck{counter[0]:03d}_{check}"
                    text, names = self.deck(self.stimulus(slots), self.cut_path, self.ports,
                                            f"{char.macro.name}_capture",
                                            f"{char.macro.name} {char.corner.name} {check} deck {counter[0]}",
                                            settled)
                    decks.append((folder, text, names))
                    plans.append((round_number, slots, names, folder))
            results = [{} for _ in rounds]
            for (round_number, slots, names, folder), values in zip(plans, self.run_decks(decks)):
                for number, slot in enumerate(slots):
                    for register in self.registers:
                        probe = slot.probes[register.index]
                        sample = lambda kind: values[names[(number, register.index, kind)]]
                        key = (probe.name, slot.clock_slew, slot.data_slew, register.index)
                        results[round_number][key] = judge(probe, char.corner.vdd, sample("pre"), sample("at"),
                                                           sample("end"), f"{folder.name} slot {number} {register.pin}")
            return results

        return evaluate

    def run(self):
        """{(pin, timing_type, table): Table} and the step's report, which is also written to constraints.json."""
        start = time.monotonic()
        report = self.make_cut()
        settled = self.settled()
        brackets = {(probe.name, clock_slew, data_slew, register.index): BRACKETS_NS[probe.check]
                    for probe in PROBES for clock_slew in self.clock_slews for data_slew in self.data_slews
                    for register in self.registers}
        counter = [0]
        try:
            found, calls = bisect(self.evaluate(settled, counter), brackets,
                                  steps=max(steps_for(high - low) for low, high in BRACKETS_NS.values()),
                                  resolution=RESOLUTION_NS)
        except SearchError as error:
            raise ConstraintError(f"search: {error}") from None
        tables = {}
        for register in self.registers:
            for probe in PROBES:
                values = [[found[(probe.name, clock_slew, data_slew, register.index)].passing
                           for data_slew in self.data_slews] for clock_slew in self.clock_slews]
                tables[(register.pin, probe.timing_type, probe.table)] = Table(self.clock_slews, self.data_slews,
                                                                               values)
        summary = {"cut": report.as_dict(), "cut_sha256": hashlib.sha256(self.cut_path.read_bytes()).hexdigest(),
                   "fingerprint": self.fingerprint(),
                   "grid": self.grid, "clock_slews": self.clock_slews, "data_slews": self.data_slews,
                   "period_ns": self.period, "brackets_ns": BRACKETS_NS,
                   "registers": [dataclasses.asdict(register) for register in self.registers],
                   "settled_ns": {f"{self.registers[index].pin}/{slew}/{edge}": value
                                  for (index, slew, edge), value in settled.items()},
                   "calls": calls, "runs": self.runs, "seconds": round(time.monotonic() - start, 1),
                   "tables": {"/".join(key): table.values.tolist() for key, table in tables.items()}}
        self.report_path.write_text(json.dumps(summary, indent=1))
        return tables, summary

    @property
    def report_path(self):
        return self.char.build / self.char.corner.name / "constraints.json"

    def load(self):
        """(tables, report) of an earlier search with this grid on the same capture cut, from constraints.json."""
        path = self.report_path
        if not path.is_file():
            raise ConstraintError(f"no constraint results at {path}; run drat constraints first")
        try:
            summary = json.loads(path.read_text())
            grid, digest = summary["grid"], summary["cut_sha256"]
            registers = [Register(**register) for register in summary["registers"]]
            tables = {}
            for key, values in summary["tables"].items():
                pin, timing_type, name = key.split("/")
                tables[(pin, timing_type, name)] = Table(summary["clock_slews"], summary["data_slews"], values)
        except (ValueError, KeyError, TypeError) as error:
            raise ConstraintError(f"{path}: unreadable constraint results ({error})") from None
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


# Constraint replay on the full macro

# Clock slew and data slew, the kit's last index on both axes, so the point lies on every grid
REPLAY_POINT = (0.04, 0.04)
REPLAY_MARGIN_NS = 0.020
FULL_PEAK_MB = 800


def class_of(pin):
    """addr, din, csb, web or wmask: the pin's name without port and bit."""
    return re.sub(r"\d+$", "", bus_of(pin)[0])


def liberty_value(tables, pin, clock, probe, point):
    """The written constraint of a pin or bit at a grid point, from the bit's own arc or else its bus's."""
    for name in (pin, bus_of(pin)[0]):
        key = (name, clock, probe.timing_type, probe.table)
        if key in tables:
            lookup = tables[key].lookup(*point)
            if lookup.extrapolated:
                raise ConstraintError(f"replay point {point} lies off the {key} table")
            return lookup.value
    raise ConstraintError(f"the Liberty has no {probe.timing_type} {probe.table} of {pin}")


def replay_edges(registers):
    """{register index: rise or fall}: the data edge each register replays, alternating within a class.

    A class of two or more pins then replays both edges of setup and of hold; a single pin replays its rise.
    """
    counters, edges = {}, {}
    for register in sorted(registers, key=lambda register: (class_of(register.pin), register.pin)):
        count = counters.get(class_of(register.pin), 0)
        edges[register.index] = ("rise", "fall")[count % 2]
        counters[class_of(register.pin)] = count + 1
    return edges


def replay_verdicts(outcomes):
    """Per class and probe: plus runs must all pass, minus runs must all fail.

    outcomes: {(pin, probe name, sign): passed}, where None is a probe that could not be judged because the
    capture before it in the chain failed. Returns ({class/probe: row}, passed).
    """
    if not outcomes:
        raise ConstraintError("no constraint replay outcome")
    rows = {}
    for (pin, probe_name, sign), passed in sorted(outcomes.items()):
        if sign not in ("plus", "minus"):
            raise ConstraintError(f"{pin} {probe_name}: sign {sign!r} is neither plus nor minus")
        row = rows.setdefault(f"{class_of(pin)}/{probe_name}", {"plus": 0, "minus": 0, "wrong": []})
        row[sign] += 1
        if passed is None:
            row["wrong"].append(f"{pin} {sign} not judged")
        elif passed != (sign == "plus"):
            row["wrong"].append(f"{pin} {sign}")
    for key, row in rows.items():
        if not row["plus"] or not row["minus"]:
            raise ConstraintError(f"{key}: the replay needs a plus and a minus run")
    return rows, all(not row["wrong"] for row in rows.values())


class ConstraintReplay:
    """Both runs on the full macro in one deck: each register's setup and then its hold at the written value
    plus 20 ps, each capturing the next one's preset, then both again at minus 20 ps."""

    def __init__(self, constraints):
        self.constraints = constraints
        self.folder = constraints.char.build / constraints.char.corner.name / "replay"

    def slots(self, registers, tables):
        clock_slew, data_slew = REPLAY_POINT
        edges = replay_edges(registers)
        setup = {register.index: Probe("setup", edges[register.index]) for register in registers}
        # A hold probe follows its setup probe in the chain, so its preset is the level that setup captured
        hold = {register.index: next(probe for probe in PROBES if probe.check == "hold"
                                     and probe.preset == setup[register.index].captured)
                for register in registers}
        # The plus hold captures the minus setup's preset, so only the minus hold needs a preset edge of its own
        slots = []
        for sign, offset, probes, chained in (("plus", REPLAY_MARGIN_NS, setup, False),
                                              ("plus", REPLAY_MARGIN_NS, hold, True),
                                              ("minus", -REPLAY_MARGIN_NS, setup, True),
                                              ("minus", -REPLAY_MARGIN_NS, hold, False)):
            times = {register.index: liberty_value(tables, register.pin, register.clock, probes[register.index],
                                                    REPLAY_POINT) + offset for register in registers}
            slots.append((sign, Slot(probes, clock_slew, data_slew, times, chained=chained)))
        return slots

    def deck(self, netlist):
        """(deck text, measure names, signed slots, stimulus) on the values the Liberty is written with."""
        constraints, char = self.constraints, self.constraints.char
        found, summary = constraints.load()
        registers = constraints.registers
        settled = {}
        by_pin = {register.pin: register.index for register in registers}
        for key, value in summary["settled_ns"].items():
            pin, slew, edge = key.rsplit("/", 2)
            settled[(by_pin[pin], float(slew), edge)] = float(value)
        tables = written_tables(found, registers)
        signed = self.slots(registers, tables)
        slots = [slot for _, slot in signed]
        # The preset edge of the first slot follows the operating point directly, because a full-macro cycle
        # costs minutes and the preset sample checks the registers' state before each tested edge
        stimulus = constraints.stimulus(slots, period=period_for((REPLAY_POINT[0],), (REPLAY_POINT[1],),
                                                                 char.levels()), idle_cycles=0)
        text, names = constraints.deck(stimulus, netlist, list(char.ports_list), char.macro.name,
                                       f"{char.macro.name} {char.corner.name} constraint replay at "
                                       f"plus and minus {REPLAY_MARGIN_NS * 1000:g} ps", settled)
        return text, names, signed, stimulus

    def fingerprint(self, netlist, files, text=None):
        """Digests of the replay deck and of the full macro's files."""
        char = self.constraints.char
        if text is None:
            text = self.deck(netlist)[0]
        return {"decks": [text_digest(text, char)], "netlist": files_digest(files, char)}

    def run(self, netlist, files):
        """Run the deck on the full macro against the values the Liberty is written with, and return the report.

        files are the netlist's own file and the files it includes, for the fingerprint.
        """
        constraints, char = self.constraints, self.constraints.char
        text, names, signed, stimulus = self.deck(netlist)
        registers = constraints.registers
        fingerprint = self.fingerprint(netlist, files, text)
        values, = constraints.run_decks([(self.folder / "constraint", text, names)], peak_mb=FULL_PEAK_MB)
        outcomes, judged = {}, []
        for number, (sign, slot) in enumerate(signed):
            for register in registers:
                probe = slot.probes[register.index]
                sample = lambda kind: values[names[(number, register.index, kind)]]
                where = f"constraint replay {sign} slot {number} {register.pin}"
                if slot.chained and abs(sample("pre") - probe.preset * char.corner.vdd) > PRESET_LIMIT * char.corner.vdd:
                    passed = None
                else:
                    passed = judge(probe, char.corner.vdd, sample("pre"), sample("at"), sample("end"), where)
                outcomes[(register.pin, probe.name, sign)] = passed
                judged.append({"pin": register.pin, "probe": probe.name, "sign": sign, "passed": passed,
                               "time_ns": slot.times[register.index], "at_v": sample("at"), "end_v": sample("end")})
        rows, passed = replay_verdicts(outcomes)
        report = {"point": {"clock_slew": REPLAY_POINT[0], "data_slew": REPLAY_POINT[1]},
                  "margin_ns": REPLAY_MARGIN_NS, "period_ns": stimulus.period, "fingerprint": fingerprint,
                  "runs": constraints.runs,
                  "classes": rows, "passed": passed, "probes": judged,
                  "values_ns": {f"{item['pin']}/{item['probe']}": item["time_ns"] - REPLAY_MARGIN_NS
                                for item in judged if item["sign"] == "plus"}}
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "constraint.json").write_text(json.dumps(report, indent=1))
        return report


def check_written(report, library):
    """The replayed values must be the Liberty's own; returns the largest difference in ns."""
    from .liberty import read_tables
    tables = read_tables(library)
    largest = 0.0
    for key, value in report["values_ns"].items():
        pin, probe_name = key.split("/")
        probe = next(probe for probe in PROBES if probe.name == probe_name)
        clock = {"0": "clk0", "1": "clk1"}[bus_of(pin)[0][-1]]
        written = liberty_value(tables, pin, clock, probe, REPLAY_POINT)
        largest = max(largest, abs(written - value))
    if largest > WRITTEN_TOLERANCE_NS:
        raise ConstraintError(f"the replayed constraints differ from {library} by up to {largest * 1000:.3f} ps")
    return largest
