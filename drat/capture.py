"""Capture cut and its stimulus"""

import dataclasses
import math
import re

from . import ngspice
from .compile import Compiler
from .numerics import NumericsError, capture_setting
from .cut import node_name, write_capture_cut
from .macro import DECKS, INSTANCE, pin_nodes
from .stimulus import StimulusError, full_ramp

DECK = DECKS / "capture.sp"

PERIOD_NS = 10.0
MIN_PERIOD_NS = 4.0
IDLE_CYCLES = 1
IDLE_SLEW_NS = 0.05
FIRST_EDGE_NS = 2.0

# The step limit and the spacing of the ramps' PWL points are the corner's capture setting (drat/numerics.py).
# Every ramp carries a PWL point each spacing, because ngspice steps at each point, and its truncation error
# control alone let a 2 ns clock ramp pass in 0.5 ns steps, which delayed clock-to-Q by up to 418 ps.

# The criterion: clock-to-Q more than 10 % over its settled value fails, as does a wrong captured value
PUSHOUT = 1.10

# The register must hold its preset within this share of the supply before the tested edge
PRESET_LIMIT = 0.1

# Lattice points closer than this to a ramp's ends are dropped
MIN_GAP_NS = 0.001

# Non-tested data edges keep this far from any rising clock ramp
GUARD_NS = 0.5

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


def ramp_points(middle, ramp, start, end, spacing):
    """PWL points of a straight ramp centred on middle, with inner points on a common lattice of spacing.

    The lattice is shared by every source, so registers whose edges lie a few picoseconds apart add two
    breakpoints each and not a ramp's worth.
    """
    begin, finish = middle - ramp / 2, middle + ramp / 2
    inner = range(math.floor(begin / spacing) + 1, math.ceil(finish / spacing))
    times = [begin] + [step * spacing for step in inner
                       if begin + MIN_GAP_NS < step * spacing < finish - MIN_GAP_NS] + [finish]
    return [(time_ns, start + (end - start) * (time_ns - begin) / ramp) for time_ns in times]


def period_for(clock_slews, data_slews, thresholds, bracket):
    """The shortest whole-nanosecond period, at least MIN_PERIOD_NS, in which every probe of the grid fits.

    bracket holds the data times, against the clock edge, that a probe can take.
    """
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

    def __init__(self, slots, registers, vdd, thresholds, spacing, period=PERIOD_NS, idle_cycles=IDLE_CYCLES):
        if not spacing > 0:
            raise StimulusError(f"ramp points each {spacing} ns")
        self.spacing = spacing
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
            points += ramp_points(edge, self.ramp(slew), low, high, self.spacing)
        return points

    def data_points(self, index):
        transitions = self.transitions[index]
        level = self.slots[0].probes[index].preset
        points = [(0.0, level * self.vdd)]
        for time_ns, new, slew, _ in transitions:
            points += ramp_points(time_ns, self.ramp(slew), level * self.vdd, new * self.vdd, self.spacing)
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



def bus_of(pin):
    """(bus, bit) of a bus member, (pin, None) of a single pin."""
    match = re.fullmatch(r"(\w+)\[(\d+)\]", pin)
    return (match[1], int(match[2])) if match else (pin, None)



class Capture:
    """The capture cut of a macro at a corner, its registers, and capture decks on it or on the full macro.

    Every deck takes the corner's capture setting; setting replaces it for the capture study alone.
    """

    def __init__(self, macro, setting=None):
        self.macro = macro
        try:
            self.setting = setting or capture_setting(macro.corner.name)
        except NumericsError as error:
            raise ConstraintError(str(error)) from None
        self.cut_path = macro.folder / f"{macro.macro.name}.capture.sp"
        self.registers, self.ports = None, None
        self.runs = []

    def make_cut(self):
        macro = self.macro
        compiler = Compiler(macro.corner.section, macro.kit.root)
        cut, report, ports = write_capture_cut(macro.netlist_path, macro.macro.name, macro.macro.supplies, compiler,
                                               self.cut_path)
        clocks = {}
        for register in cut.registers:
            clocks.setdefault(register.clock, cut.clock_pin(register.clock))
        self.ports = ports
        self.registers = [Register(index, register.data, clocks[register.clock], register.output)
                          for index, register in enumerate(cut.registers)]
        return report

    def stimulus(self, slots, period, idle_cycles=IDLE_CYCLES):
        macro = self.macro
        return CaptureStimulus(slots, self.registers, macro.corner.vdd, macro.levels(), self.setting.points_ns, period,
                               idle_cycles)

    def deck(self, stimulus, netlist, ports, cell, title, settled=None):
        """(deck text, measure names) of a capture stimulus on netlist, whose subcircuit cell has ports."""
        nodes = pin_nodes(ports)
        clocks = sorted({register.clock for register in self.registers})
        if stimulus.spacing != self.setting.points_ns:
            raise ConstraintError(f"the stimulus has ramp points each {stimulus.spacing} ns, the setting "
                                  f"{self.setting.name} each {self.setting.points_ns} ns")
        lines, names = stimulus.measures(nodes, settled)
        saved = [f"v({nodes[clock]})" for clock in clocks] + \
                [f"v({INSTANCE}.{node_name(register.output)})" for register in self.registers]
        text = self.macro.render(DECK, netlist, self.macro.instance_line(ports, cell), title=title,
                                 sources="\n".join(stimulus.sources(nodes, clocks)), measures="\n".join(lines),
                                 options=self.setting.options(), step=f"{self.setting.points_ns:g}n",
                                 stop=f"{stimulus.stop:.6g}n", max_step=f"{self.setting.max_step_ns:g}n",
                                 saved=" ".join(saved))
        return text, names

    def cut_deck(self, stimulus, title, settled=None):
        """A capture deck on the capture cut itself."""
        return self.deck(stimulus, self.cut_path, self.ports, f"{self.macro.macro.name}_capture", title, settled)

    def run_decks(self, decks, peak_mb=CAPTURE_PEAK_MB):
        """decks: [(folder, text, names)]; returns [values] in order."""
        jobs = []
        for folder, text, names in decks:
            jobs.append((ngspice.write_run(folder, text), sorted(set(names.values()))))
        results = ngspice.run_all(jobs, peak_mb=peak_mb)
        self.runs += [result.summary() for result in results]
        return [result.values for result in results]
