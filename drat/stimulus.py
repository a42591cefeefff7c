"""Read-cycle stimulus"""

import dataclasses
import math

# Deselected cycles before the first read. The read-back read follows the operating point directly: on the
# read cut's replay deck, an idle cycle before it moved no measured figure by more than 4.4 ps.
IDLE_CYCLES = 0

# The first rising edge comes soon after the operating point, because nothing moves before it and a
# full-macro deck pays for every 0.05 ns step of the wait
FIRST_EDGE_NS = 2.0

# Cycles after the last measured read, so that the slowest release settles before the end
TAIL_CYCLES = 2
IDLE_SLEW_NS = 0.05
INPUT_RAMP_NS = 0.05

# Each corner of a clock ramp is cut by a short chamfer, this share of the ramp on either side, so the slope changes
# in two half steps. With sharp corners, runs at 0.01 ns and below stopped with 'Timestep too small' at the end of
# a 2 ns clock fall (the read decks at ss and tt). The chamfers lie below 5 % and above 95 % of the swing, so the
# ramp between the slew thresholds and its 50 % point are those of the straight ramp.
CHAMFER_SHARE = 0.05


class StimulusError(Exception):
    pass


@dataclasses.dataclass
class Port:
    """One read port of the macro as the deck drives it."""

    number: int
    row: int
    column_map: dict  # column: (bit, select)
    bits: int
    address_bits: int
    writes: bool

    @property
    def mux(self):
        return max(select for _, select in self.column_map.values()) + 1

    def address(self, select):
        return self.row * self.mux + select

    def stored(self, column):
        """The kept row holds a 1 on bit b at select s when b + s is even, so successive selects alternate."""
        bit, select = self.column_map[column]
        return int((bit + select) % 2 == 0)

    def word(self, select):
        return [int((bit + select) % 2 == 0) for bit in range(self.bits)]


@dataclasses.dataclass
class Edge:
    time: float  # 50 % point, ns
    slew: float  # between the slew thresholds, ns
    rising: bool


@dataclasses.dataclass
class Measure:
    name: str
    kind: str  # access, access_slew, release, release_slew, low, readback, word_line, sense_enable, sense_to_dout
    port: int
    bit: int
    cycle: int
    slew: float
    load: float
    expected: int = None


def full_ramp(slew, lower, upper):
    """Duration of a straight ramp whose transition between lower and upper percent is slew."""
    return slew / ((upper - lower) / 100.0)


def clock_points(edges, vdd, thresholds):
    """PWL points of a clock with chamfered ramps through the edges, starting low."""
    lower, upper = thresholds["slew_lower"], thresholds["slew_upper"]
    points = [(0.0, 0.0)]
    for edge in edges:
        ramp = full_ramp(edge.slew, lower, upper)
        low, high = (0.0, vdd) if edge.rising else (vdd, 0.0)
        start, end, cut = edge.time - ramp / 2, edge.time + ramp / 2, CHAMFER_SHARE * ramp
        step = (high - low) * CHAMFER_SHARE
        points += [(start - cut, low), (start + cut, low + step), (end - cut, high - step), (end + cut, high)]
    return points


def input_points(levels, starts, period, vdd):
    """PWL of an input that takes levels[k] for the command registered at the rising edge starts[k], each change a
    quarter period ahead of its edge."""
    points, previous = [(0.0, levels[0] * vdd)], levels[0]
    for start, level in zip(starts, levels):
        change = start - period / 4
        if level != previous:
            points += [(change, previous * vdd), (change + INPUT_RAMP_NS, level * vdd)]
        previous = level
    return points


def pwl(name, node, points):
    # Nine digits, because a chamfer of the 0.00125 ns clock ramp is 0.08 ps wide at tens of nanoseconds
    text = " ".join(f"{time:.9g}n {volts:.6g}" for time, volts in points)
    return f"V{name} {node} 0 PWL({text})"


class ReadStimulus:
    """Reads on every port, a clock slew a cycle, and a load a group of dout bits.

    Measured cycle j reads select j % 2 of the port's kept row. Its falling clock edge raises the bits that hold a 1,
    and the rising edge that follows, with the same slew, lowers them again. With readback, the cycle before the
    first measured one reads select 1, and every dout bit is sampled at the end of its access phase.
    stages maps a port to the nodes of its selected word line and sense enable, whose delays are then measured too.
    """

    def __init__(self, ports, slews, loads, vdd, thresholds, period=10.0, high=5.0, readback=False, stages=None,
                 deselect_after=False):
        if not slews or not loads:
            raise StimulusError("a read stimulus needs at least one clock slew and one load")
        if len(loads) * 2 > min(port.bits for port in ports):
            raise StimulusError(f"{len(loads)} loads need {2 * len(loads)} dout bits a port")
        self.ports, self.slews, self.loads, self.vdd = ports, list(slews), list(loads), vdd
        self.thresholds, self.period, self.high = thresholds, period, high
        self.lead = IDLE_CYCLES + int(readback)
        self.readback, self.stages, self.deselect_after = readback, stages or {}, deselect_after
        lower, upper = thresholds["slew_lower"], thresholds["slew_upper"]
        if not (CHAMFER_SHARE * 100 < lower and upper < 100 - CHAMFER_SHARE * 100):
            raise StimulusError(f"slew thresholds {lower} and {upper} % lie inside the clock ramps' chamfers")
        longest = full_ramp(max(self.slews + [IDLE_SLEW_NS]), lower, upper)
        if longest > min(high, period - high) / 2:
            raise StimulusError(f"a {longest:.3g} ns clock ramp does not fit a {high} ns phase")
        self.edges = self._clock()

    def load_of(self, bit):
        """Neighbouring bit pairs share a load, so every load has bits of both parities."""
        return self.loads[(bit // 2) % len(self.loads)]

    def cycle_start(self, cycle):
        """Rising-edge time of measured cycle (idle cycles are negative)."""
        return FIRST_EDGE_NS + (cycle + self.lead) * self.period

    def _clock(self):
        edges = []
        for cycle in range(-self.lead, len(self.slews) + TAIL_CYCLES):
            start = self.cycle_start(cycle)
            rising = self.slews[cycle - 1] if 0 < cycle <= len(self.slews) else IDLE_SLEW_NS
            falling = self.slews[cycle] if 0 <= cycle < len(self.slews) else IDLE_SLEW_NS
            edges += [Edge(start, rising, True), Edge(start + self.high, falling, False)]
        return edges

    @property
    def stop(self):
        """The rising edge after the last measured one.

        At ss_100C_1v60 the release into 0.1 pF crosses the lower slew threshold 8 ns after the rising edge, past
        the falling edge that used to end the transient.
        """
        return self.cycle_start(len(self.slews) + 1)

    def clock_points(self):
        return clock_points(self.edges, self.vdd, self.thresholds)

    def input_points(self, levels):
        """PWL of an input that takes levels[k] for the command registered at cycle k's rising edge."""
        starts = [self.cycle_start(cycle) for cycle in range(-self.lead, len(self.slews) + TAIL_CYCLES)]
        return input_points(levels, starts, self.period, self.vdd)

    def commands(self, port):
        """[(csb, address)] for every cycle from the first idle one."""
        rows = [(1, port.address(0))] * IDLE_CYCLES
        if self.readback:
            rows.append((0, port.address(1)))
        rows += [(0, port.address(cycle % 2)) for cycle in range(len(self.slews))]
        # Keep the port selected for one cycle after the last measured read, because a deselected
        # cycle leaves port 0's dout at a middle level instead of releasing it
        after = len(self.slews) % 2
        rows += [(int(self.deselect_after), port.address(after))]
        rows += [(1, port.address(after))] * (TAIL_CYCLES - 1)
        return rows

    def sources(self, pin_nodes):
        """Voltage sources on every input; pin_nodes maps macro pin names to deck nodes."""
        lines = []
        for port in self.ports:
            number = port.number
            lines.append(pwl(f"clk{number}", pin_nodes[f"clk{number}"], self.clock_points()))
            commands = self.commands(port)
            lines.append(pwl(f"csb{number}", pin_nodes[f"csb{number}"], self.input_points([csb for csb, _ in commands])))
            for bit in range(port.address_bits):
                levels = [(address >> bit) & 1 for _, address in commands]
                lines.append(pwl(f"addr{number}_{bit}", pin_nodes[f"addr{number}[{bit}]"], self.input_points(levels)))
            if port.writes:
                lines.append(f"Vweb{number} {pin_nodes[f'web{number}']} 0 {self.vdd:.6g}")
                for pin, node in pin_nodes.items():
                    if pin.startswith((f"din{number}[", f"wmask{number}[")):
                        lines.append(f"V{node} {node} 0 0")
        return lines

    def load_lines(self, pin_nodes):
        return [f"Cload_{port.number}_{bit} {pin_nodes[f'dout{port.number}[{bit}]']} 0 {self.load_of(bit):.6g}p"
                for port in self.ports for bit in range(port.bits)]

    def measures(self, pin_nodes):
        """(.measure lines, [Measure]) for every bit of every port in every measured cycle."""
        lines, found = [], []
        half = self.vdd * self.thresholds["input"] / 100
        output = self.vdd * self.thresholds["output"] / 100
        lower = self.vdd * self.thresholds["slew_lower"] / 100
        upper = self.vdd * self.thresholds["slew_upper"] / 100
        ramp = lambda slew: full_ramp(slew, self.thresholds["slew_lower"], self.thresholds["slew_upper"])
        for port in self.ports:
            clock = f"v({pin_nodes[f'clk{port.number}']})"
            if self.readback:
                sample = self.cycle_start(0) - full_ramp(IDLE_SLEW_NS, self.thresholds["slew_lower"],
                                                         self.thresholds["slew_upper"]) / 2 - 0.01
                for bit, level in enumerate(port.word(1)):
                    name = f"rb_p{port.number}_b{bit}"
                    lines.append(f".measure tran {name} FIND v({pin_nodes[f'dout{port.number}[{bit}]']}) AT={sample:.6g}n")
                    found.append(Measure(name, "readback", port.number, bit, -1, IDLE_SLEW_NS, self.load_of(bit), level))
            for cycle, slew in enumerate(self.slews):
                fall = self.cycle_start(cycle) + self.high
                rise = self.cycle_start(cycle + 1)
                fall_from, rise_from = fall - ramp(slew) / 2 - 0.01, rise - ramp(slew) / 2 - 0.01
                word = port.word(cycle % 2)
                if port.number in self.stages:
                    nodes = self.stages[port.number]
                    for kind, prefix in (("word_line", "wl"), ("sense_enable", "sen")):
                        name = f"{prefix}_p{port.number}_c{cycle}"
                        lines.append(f".measure tran {name} TRIG {clock} VAL={half:.6g} TD={fall_from:.6g}n FALL=1 "
                                     f"TARG v({nodes[kind]}) VAL={self.vdd / 2:.6g} TD={fall_from:.6g}n RISE=1")
                        found.append(Measure(name, kind, port.number, None, cycle, slew, None))
                for bit in range(port.bits):
                    dout = f"v({pin_nodes[f'dout{port.number}[{bit}]']})"
                    tag = f"p{port.number}_b{bit}_c{cycle}"
                    load = self.load_of(bit)
                    if not word[bit]:
                        # Sample at the end of the access phase, because the previous cycle's release can
                        # still be settling on a heavy load just after the falling edge
                        lines.append(f".measure tran low_{tag} FIND {dout} AT={rise_from:.6g}n")
                        found.append(Measure(f"low_{tag}", "low", port.number, bit, cycle, slew, load))
                        continue
                    lines += [
                        f".measure tran acc_{tag} TRIG {clock} VAL={half:.6g} TD={fall_from:.6g}n FALL=1 "
                        f"TARG {dout} VAL={output:.6g} TD={fall_from:.6g}n RISE=1",
                        f".measure tran accs_{tag} TRIG {dout} VAL={lower:.6g} TD={fall_from:.6g}n RISE=1 "
                        f"TARG {dout} VAL={upper:.6g} TD={fall_from:.6g}n RISE=1",
                        f".measure tran rel_{tag} TRIG {clock} VAL={half:.6g} TD={rise_from:.6g}n RISE=1 "
                        f"TARG {dout} VAL={output:.6g} TD={rise_from:.6g}n FALL=1",
                        f".measure tran rels_{tag} TRIG {dout} VAL={upper:.6g} TD={rise_from:.6g}n FALL=1 "
                        f"TARG {dout} VAL={lower:.6g} TD={rise_from:.6g}n FALL=1",
                    ]
                    for kind, prefix in (("access", "acc"), ("access_slew", "accs"), ("release", "rel"), ("release_slew", "rels")):
                        found.append(Measure(f"{prefix}_{tag}", kind, port.number, bit, cycle, slew, load))
                    if port.number in self.stages:
                        # Signed: dout can cross before the sense enable rises
                        enable = f"v({self.stages[port.number]['sense_enable']})"
                        lines.append(f".measure tran sd_{tag} TRIG {enable} VAL={self.vdd / 2:.6g} TD={fall_from:.6g}n RISE=1 "
                                     f"TARG {dout} VAL={output:.6g} TD={fall_from:.6g}n RISE=1")
                        found.append(Measure(f"sd_{tag}", "sense_to_dout", port.number, bit, cycle, slew, load))
        return lines, found


def low_limit(vdd):
    """A bit that reads 0 must stay under the slew's lower threshold share of the supply."""
    return 0.1 * vdd
