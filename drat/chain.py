"""Read chains: commands of both ports, cycle by cycle"""

import dataclasses

from .measure import LOW_SHARE, MeasureError
from .stimulus import CHAMFER_SHARE, FIRST_EDGE_NS, Edge, Measure, clock_points, full_ramp, input_points, pwl


class ChainError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Command:
    kind: str  # read, write, deselect
    row: int
    select: int

    def address(self, mux):
        return self.row * mux + self.select


@dataclasses.dataclass
class ChainMeasure(Measure):
    word: int = None
    before: str = None
    after: str = None


def study_pattern(rows, columns):
    """Port 0's kept row holds the characterisation's pattern and port 1's kept row its inverse, so that each
    port finds both levels in the other row's cells of its own columns."""
    def stored(row, column):
        bit, select = columns[column]
        level = int((bit + select) % 2 == 0)
        return level if row == rows[0] else 1 - level
    return stored


def commands(chain, port, home, other):
    """[Command] of one port for a chain of tokens."""
    found, previous = [], None
    for token in chain:
        if not token:
            raise ChainError("cycle token '' is none of H0, H1, O0, O1, W0, W1, D")
        kind, select = token[0], int(token[1]) if len(token) > 1 else None
        if kind not in "HOWD" or (kind != "D") != (select is not None) or select not in (None, 0, 1):
            raise ChainError(f"cycle token {token!r} is none of H0, H1, O0, O1, W0, W1, D")
        if kind == "W" and not port.writes:
            kind = "D"
        if kind == "D":
            last = previous or Command("read", home, 0)
            command = Command("deselect", last.row, last.select)
        else:
            command = Command("write" if kind == "W" else "read", other if kind == "O" else home, select)
        found.append(command)
        previous = command
    return found


def case_before(previous, measured, home, stored_previous, earlier=None):
    """The earlier cycle as the sense amplifier of a bit that reads 1 sees it.

    A deselected cycle leaves the bit lines as the cycle before it left them, so with earlier, the command before
    the deselected cycle, the case names that cycle too.
    """
    if previous.kind == "deselect":
        if earlier is None:
            return "deselected"
        if earlier.kind != "read":
            return "deselected after a write or a deselected cycle"
        if earlier.row != home:
            return "deselected after a read of the other row"
        return f"deselected after a read of the {'same' if earlier.select == measured.select else 'other'} word"
    same = previous.select == measured.select
    if previous.kind == "write":
        return "write same word" if same else "write other word"
    which = "same word" if same and previous.row == home else ("other word" if previous.row == home else "other row")
    return f"read {which} ({'same' if same else 'other'} column holding {stored_previous})"


def case_after(following, measured, home):
    if following.kind == "deselect":
        return "deselected"
    same = following.select == measured.select
    if following.kind == "write":
        return "write same word" if same else "write other word"
    if following.row == home:
        return "read same word" if same else "read other word"
    return f"read other row ({'same' if same else 'other'} column)"


class ChainStimulus:
    """A chain of commands on both ports, every clock edge at one slew, a load a pair of dout bits."""

    def __init__(self, ports, chain, slew, loads, vdd, thresholds, rows, stored, stages, period, high, settle=False,
                 name_deselected=False):
        if len(chain) < 3:
            raise ChainError("a chain needs a first cycle, a measured read and a last cycle")
        if not loads or len(loads) * 2 > min(port.bits for port in ports):
            raise ChainError(f"{len(loads)} loads do not fit the dout bits of a port")
        self.ports, self.chain, self.slew, self.loads = ports, tuple(chain), slew, tuple(loads)
        self.vdd, self.thresholds, self.rows, self.stored = vdd, thresholds, rows, stored
        self.stages, self.period, self.high, self.settle = stages, period, high, settle
        # Whether a read after a deselected cycle names the cycle before it (DS, DO, DR), as the read tables do
        self.name_deselected = name_deselected
        # Each ramp, with its chamfers, must reach the rail within its phase
        ramp = full_ramp(slew, thresholds["slew_lower"], thresholds["slew_upper"]) * (1 + 2 * CHAMFER_SHARE)
        if ramp > min(high, period - high):
            raise ChainError(f"a {slew} ns clock ramp does not fit a {min(high, period - high)} ns phase")
        self.commands = {}
        for port in ports:
            home, other = rows[port.number], rows[1 - port.number]
            self.commands[port.number] = commands(chain, port, home, other)
        self.columns = {port.number: {value: column for column, value in port.column_map.items()} for port in ports}
        self.edges = []
        for cycle in range(len(chain)):
            start = self.cycle_start(cycle)
            self.edges += [Edge(start, slew, True), Edge(start + high, slew, False)]

    def cycle_start(self, cycle):
        return FIRST_EDGE_NS + cycle * self.period

    @property
    def stop(self):
        """A whole cycle after the last release begins, because the slowest release ends past the falling edge."""
        return self.cycle_start(len(self.chain))

    def load_of(self, bit):
        return self.loads[(bit // 2) % len(self.loads)]

    def bit_level(self, port, row, select, bit):
        return self.stored(row, self.columns[port.number][(bit, select)])

    def word(self, port, command):
        return [self.bit_level(port, command.row, command.select, bit) for bit in range(port.bits)]

    def input_points(self, levels):
        return input_points(levels, [self.cycle_start(cycle) for cycle in range(len(levels))], self.period, self.vdd)

    def sources(self, nodes):
        lines = []
        for port in self.ports:
            number, chain = port.number, self.commands[port.number]
            mux = port.mux
            lines.append(pwl(f"clk{number}", nodes[f"clk{number}"], clock_points(self.edges, self.vdd,
                                                                                  self.thresholds)))
            lines.append(pwl(f"csb{number}", nodes[f"csb{number}"],
                             self.input_points([int(command.kind == "deselect") for command in chain])))
            for bit in range(port.address_bits):
                levels = [(command.address(mux) >> bit) & 1 for command in chain]
                lines.append(pwl(f"addr{number}_{bit}", nodes[f"addr{number}[{bit}]"], self.input_points(levels)))
            if not port.writes:
                continue
            lines.append(pwl(f"web{number}", nodes[f"web{number}"],
                             self.input_points([int(command.kind != "write") for command in chain])))
            # Data follows the last write, so it moves only where a write needs it
            data, current = [], None
            for command in chain:
                if command.kind == "write" or current is None:
                    current = self.word(port, Command("read", command.row, command.select))
                data.append(current)
            for bit in range(port.bits):
                lines.append(pwl(f"din{number}_{bit}", nodes[f"din{number}[{bit}]"],
                                 self.input_points([word[bit] for word in data])))
            for pin, node in nodes.items():
                if pin.startswith(f"wmask{number}["):
                    lines.append(f"V{node} {node} 0 {self.vdd:.6g}")
        return lines

    def load_lines(self, nodes):
        return [f"Cload_{port.number}_{bit} {nodes[f'dout{port.number}[{bit}]']} 0 {self.load_of(bit):.6g}p"
                for port in self.ports for bit in range(port.bits)]

    def measured(self, port, cycle):
        """Whether a cycle of a port is a measured read of its kept row."""
        command = self.commands[port.number][cycle]
        if follows_operating_point(cycle, self.commands[port.number][cycle - 1].kind == "deselect"):
            return False
        return 0 < cycle < len(self.chain) - 1 and command.kind == "read" and command.row == self.rows[port.number]

    def measures(self, nodes):
        """(.measure lines, [ChainMeasure]) of every read of every port."""
        lower, upper = self.thresholds["slew_lower"], self.thresholds["slew_upper"]
        ramp = full_ramp(self.slew, lower, upper)
        half = self.vdd * self.thresholds["input"] / 100
        output = self.vdd * self.thresholds["output"] / 100
        low_volts, high_volts = self.vdd * lower / 100, self.vdd * upper / 100
        lines, found = [], []
        for port in self.ports:
            number, chain = port.number, self.commands[port.number]
            home = self.rows[number]
            clock = f"v({nodes[f'clk{number}']})"
            for cycle, command in enumerate(chain):
                if command.kind != "read":
                    continue
                fall = self.cycle_start(cycle) + self.high
                rise = self.cycle_start(cycle + 1)
                fall_from, rise_from = fall - ramp / 2 - 0.01, rise - ramp / 2 - 0.01
                word = self.word(port, command)

                # Levels at the end of every read
                for bit, level in enumerate(word):
                    name = f"lv_p{number}_b{bit}_c{cycle}"
                    lines.append(f".measure tran {name} FIND v({nodes[f'dout{number}[{bit}]']}) AT={rise_from:.6g}n")
                    found.append(ChainMeasure(name, "risen" if level else "low", number, bit, cycle, self.slew,
                                              self.load_of(bit), level, command.select))
                if not self.measured(port, cycle):
                    continue

                previous, following = chain[cycle - 1], chain[cycle + 1]
                after = case_after(following, command, home)
                if number in self.stages:
                    for kind, prefix in (("word_line", "wl"), ("sense_enable", "sen")):
                        name = f"{prefix}_p{number}_c{cycle}"
                        lines.append(f".measure tran {name} TRIG {clock} VAL={half:.6g} TD={fall_from:.6g}n FALL=1 "
                                     f"TARG v({self.stages[number][kind]}) VAL={self.vdd / 2:.6g} "
                                     f"TD={fall_from:.6g}n RISE=1")
                        found.append(ChainMeasure(name, kind, number, None, cycle, self.slew, None, None,
                                                  command.select, None, after))

                # Arcs of every bit that reads 1
                for bit, level in enumerate(word):
                    if not level:
                        continue
                    stored_previous = (self.bit_level(port, previous.row, previous.select, bit)
                                       if previous.kind == "read" else None)
                    before = case_before(previous, command, home, stored_previous,
                                         chain[cycle - 2] if cycle > 1 and self.name_deselected else None)
                    dout = f"v({nodes[f'dout{number}[{bit}]']})"
                    tag = f"p{number}_b{bit}_c{cycle}"
                    lines += [
                        f".measure tran acc_{tag} TRIG {clock} VAL={half:.6g} TD={fall_from:.6g}n FALL=1 "
                        f"TARG {dout} VAL={output:.6g} TD={fall_from:.6g}n RISE=1",
                        f".measure tran accs_{tag} TRIG {dout} VAL={low_volts:.6g} TD={fall_from:.6g}n RISE=1 "
                        f"TARG {dout} VAL={high_volts:.6g} TD={fall_from:.6g}n RISE=1",
                        f".measure tran rel_{tag} TRIG {clock} VAL={half:.6g} TD={rise_from:.6g}n RISE=1 "
                        f"TARG {dout} VAL={output:.6g} TD={rise_from:.6g}n FALL=1",
                        f".measure tran rels_{tag} TRIG {dout} VAL={high_volts:.6g} TD={rise_from:.6g}n FALL=1 "
                        f"TARG {dout} VAL={low_volts:.6g} TD={rise_from:.6g}n FALL=1",
                    ]
                    for kind, prefix in (("access", "acc"), ("access_slew", "accs"), ("release", "rel"),
                                         ("release_slew", "rels")):
                        found.append(ChainMeasure(f"{prefix}_{tag}", kind, number, bit, cycle, self.slew,
                                                  self.load_of(bit), None, command.select, before, after))
                    if self.settle:
                        # Each access must start, and each edge end, within the slew thresholds at a clock edge's
                        # 50 % point: the access at its own falling edge and at the next rising edge, the release
                        # at the next falling edge
                        settles = [("access_start", "ast", fall), ("access_settle", "acs", rise)]
                        if following.kind != "deselect":
                            settles.append(("release_settle", "rls", rise + self.high))
                        for kind, prefix, at in settles:
                            lines.append(f".measure tran {prefix}_{tag} FIND {dout} AT={at:.6g}n")
                            found.append(ChainMeasure(f"{prefix}_{tag}", kind, number, bit, cycle, self.slew,
                                                      self.load_of(bit), None, command.select, before, after))
                    if following.kind == "deselect":
                        end = rise + self.high - ramp / 2 - 0.01
                        lines.append(f".measure tran dl_{tag} FIND {dout} AT={end:.6g}n")
                        found.append(ChainMeasure(f"dl_{tag}", "deselect_level", number, bit, cycle, self.slew,
                                                  self.load_of(bit), None, command.select, before, after))
        return lines, found

    def window(self, kind):
        """The longest value of a kind that still belongs to its own cycle, ns."""
        return self.period - self.high if kind.startswith("access") else self.period


def follows_operating_point(cycle, after_deselect):
    """Whether a read's history is the operating point rather than a cycle: a read in the second cycle after a
    deselected first one. On port 1 such a read differed between the cut and the full macro by up to 405 ps at
    ss, while the same read after a deselected cycle that follows a read agreed within 2 ps."""
    return cycle == 1 and after_deselect


def check_risen(values, measures, vdd):
    """Fail on a bit that reads 1 and has not left the 0 band by the end of its read.

    A slow access at ss (2.0 ns clock slew, 0.0525 pF) is still rising there, so only a bit that stays where a
    stored 0 leaves it shows a lost word.
    """
    for measure in measures:
        if measure.kind != "risen":
            continue
        name = measure.name.lower()
        if name not in values:
            raise MeasureError(f"no sample {measure.name}")
        if values[name] <= LOW_SHARE * vdd:
            raise MeasureError(f"dout{measure.port}[{measure.bit}] stayed at {values[name]:.3f} V in cycle "
                               f"{measure.cycle}, where the read word holds 1")


# Cycle tokens of each case, for a port's kept-row read of select s: H and O read the kept and the other row,
# W writes the kept row, D deselects
CODES = {
    "read same word (same column holding 1)": "SW", "read same word": "SW",
    "read other word (other column holding 0)": "OW", "read other word": "OW",
    "read other row (same column holding 0)": "RS", "read other row (same column)": "RS",
    "read other row (other column holding 1)": "RO", "read other row (other column)": "RO",
    "write same word": "WS", "write other word": "WO", "deselected": "D",
    "deselected after a read of the same word": "DS", "deselected after a read of the other word": "DO",
    "deselected after a read of the other row": "DR", "deselected after a write or a deselected cycle": "D",
}
# Codes of a deselected earlier cycle that name the cycle before it; D alone names neither
DESELECTED = ("DS", "DO", "DR")
TOKENS = {"SW": ("H", 0), "OW": ("H", 1), "RS": ("O", 0), "RO": ("O", 1), "WS": ("W", 0), "WO": ("W", 1),
          "D": ("D", None)}
TODAY = {"before": "read other word (other column holding 0)", "after": "read other word"}


def code(case):
    try:
        return CODES[case]
    except KeyError:
        raise ChainError(f"case {case!r} has no code") from None


def token(case, select):
    letter, offset = TOKENS[code(case)]
    return letter if offset is None else f"{letter}{(select + offset) % 2}"


def needed_edges(before, after):
    """{(earlier token, later token)} that a chain must hold so that each read of either word of the kept row
    follows every carried earlier case and releases into every carried later case."""
    edges = set()
    for select in (0, 1):
        read = f"H{select}"
        edges |= {(token(case, select), read) for case in before}
        edges |= {(read, token(case, select)) for case in after}
    return edges



def case_code(other, select, writes, earlier=None):
    """Code of the case that token other makes for a read of the kept row at select, as a port sees it.

    With earlier, the token before other, a deselected cycle after a read is named by that read (DS, DO, DR).
    """
    kind = other[0]
    if kind == "W" and not writes:
        kind = "D"
    if kind == "D":
        if earlier is None or earlier[0] not in "HO":
            return "D"
        if earlier[0] == "O":
            return "DR"
        return "DS" if int(earlier[1]) == select else "DO"
    offset = (int(other[1]) - select) % 2
    return {("H", 0): "SW", ("H", 1): "OW", ("O", 0): "RS", ("O", 1): "RO", ("W", 0): "WS", ("W", 1): "WO"}[
        (kind, offset)]


def chain_cases(chain, writes):
    """({(code, select)} before, {(code, select)} after) over the measured reads of a port's chain.

    A release into a deselected cycle is no case, and neither is a read whose history is the operating point.
    """
    before, after = set(), set()
    for cycle in range(1, len(chain) - 1):
        current = chain[cycle]
        if current[0] != "H":
            continue
        select = int(current[1])
        if follows_operating_point(cycle, case_code(chain[0], select, writes) == "D"):
            continue
        before.add((case_code(chain[cycle - 1], select, writes, chain[cycle - 2] if cycle > 1 else None), select))
        following = case_code(chain[cycle + 1], select, writes)
        if following != "D":
            after.add((following, select))
    return before, after


def euler_path(edges):
    """A walk that takes every edge of a set once, with as few added steps as the degrees allow."""
    if not edges:
        raise ChainError("no edge to walk")
    edges = sorted(edges)
    nodes = sorted({node for edge in edges for node in edge})
    balance = {node: 0 for node in nodes}
    for start, end in edges:
        balance[start] += 1
        balance[end] -= 1
    sources = [node for node in nodes for _ in range(max(balance[node], 0))]
    sinks = [node for node in nodes for _ in range(max(-balance[node], 0))]

    # Link each sink but the last to a source, so that one source and one sink remain
    walk_edges = list(edges)
    start = sources[0] if sources else edges[0][0]
    for sink, source in zip(sinks[:-1] if sinks else [], sources[1:]):
        walk_edges.append((sink, source))
    leaving = {node: [] for node in nodes}
    for begin, end in sorted(walk_edges, reverse=True):
        leaving[begin].append(end)

    # Hierholzer's walk
    stack, path = [start], []
    while stack:
        node = stack[-1]
        if leaving[node]:
            stack.append(leaving[node].pop())
        else:
            path.append(stack.pop())
    path.reverse()
    if len(path) != len(walk_edges) + 1:
        # The edges fall apart in pieces, so join the pieces by a step each
        missing = set(walk_edges)
        for begin, end in zip(path, path[1:]):
            missing.discard((begin, end))
        rest = euler_path(missing)
        path = path + rest
    return path


def chain_for(carried):
    """A chain of tokens in which each port's measured reads of both words of its kept row follow every carried
    earlier case and release into every carried later case.

    carried: {port number: {"before": codes, "after": codes, "writes": bool}}. An earlier D is any deselected cycle;
    DS and DO are a deselected cycle after a read of the same and of the other word of the row.
    """
    edges = set()
    deselected = set()
    wanted_deselected = set()
    for port, cases in sorted(carried.items()):
        for select in (0, 1):
            read = f"H{select}"
            for case in cases["before"]:
                if case in ("D", "DS", "DO"):
                    deselected.add((port, select))
                    if case != "D":
                        wanted_deselected.add((port, select, case == "DS"))
                    continue
                if case in ("WS", "WO") and not cases["writes"]:
                    raise ChainError(f"port {port} cannot write, so it has no case {case}")
                if case not in TOKENS:
                    raise ChainError(f"no chain token makes the earlier case {case}")
                edges.add((token_of(case, select), read))
            for case in cases["after"]:
                if case not in TOKENS or case == "D" or (case in ("WS", "WO") and not cases["writes"]):
                    raise ChainError(f"a release into case {case} is no case of port {port}")
                edges.add((read, token_of(case, select)))

    # A port that cannot write is deselected where the other writes, so a write before a read stands for D there
    for port, select in sorted(deselected):
        stands = "WD" if not carried[port]["writes"] else "D"
        if not any(begin[0] in stands and end == f"H{select}" for begin, end in edges):
            edges.add(("D", f"H{select}"))
    chain = euler_path(edges)

    # The first cycle is history alone, and a read after a first cycle that deselects has the operating point's
    if chain[0][0] != "O":
        chain.insert(0, "O1" if chain[0] != "O1" else "O0")
    # The last cycle only releases the read before it
    appended = chain[-1][0] == "H"
    if appended:
        chain.append("O0")

    # A deselected cycle leaves the bit lines as the read before it left them, so DS and DO need that read. The
    # missing pairs of reads are walked as one run of reads with a deselected cycle between each two
    missing = set()
    for port, select, same in sorted(wanted_deselected):
        code_wanted = "DS" if same else "DO"
        if (code_wanted, select) not in chain_cases(chain, carried[port]["writes"])[0]:
            missing.add((f"H{select if same else 1 - select}", f"H{select}"))
    if missing:
        reads = euler_path(missing)
        run = [token for read in reads for token in (read, "D")][:-1]
        if appended:
            chain[-1:-1] = run
        else:
            chain += run + ["O0"]
    for port, cases in carried.items():
        before, after = chain_cases(chain, cases["writes"])
        # An earlier D is met by a deselected cycle after any cycle
        before |= {("D", select) for found, select in before if found in DESELECTED}
        wanted_before = {(case, select) for case in cases["before"] for select in (0, 1)}
        wanted_after = {(case, select) for case in cases["after"] for select in (0, 1)}
        if missing := sorted((wanted_before - before) | (wanted_after - after)):
            raise ChainError(f"the chain {' '.join(chain)} misses case {missing[0][0]} of word {missing[0][1]} "
                             f"on port {port}")
    return tuple(chain)


def token_of(case, select):
    letter, offset = TOKENS[case]
    return letter if offset is None else f"{letter}{(select + offset) % 2}"


def pieces(chain, longest):
    """Consecutive pieces of a chain, each of at most longest tokens, that measure every read of the chain once with
    the same earlier and later cycle.

    A piece ends one token past its last measured read, and the next starts one token before its first, at a token
    that neither writes nor deselects, because a read after a first cycle that deselects has the operating point's
    history.
    """
    if longest < 3:
        raise ChainError(f"a piece of {longest} tokens holds no measured read")
    found, start = [], 0
    while True:
        end = min(start + longest - 1, len(chain) - 1)
        if end < len(chain) - 1:
            while end - 1 > start and chain[end - 1][0] in "WD":
                end -= 1
            if end - 1 <= start:
                raise ChainError(f"no piece of at most {longest} tokens can follow token {start} of the chain")
        found.append(tuple(chain[start:end + 1]))
        if end == len(chain) - 1:
            return found
        start = end - 1
