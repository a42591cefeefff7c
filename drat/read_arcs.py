"""Read arcs on the read cut"""

import json
import sys
from pathlib import Path

from . import ngspice
from .chain import ChainError, ChainStimulus, chain_for, check_risen, code, pieces, study_pattern
from .measure import ARC_KINDS, MeasureError, check_levels
from .numerics import STEP_FLOOR_NS, STEP_SHARE
from .reference import files_digest, text_digest
from .stimulus import FIRST_EDGE_NS

# Peak memory of one read-cut run of the grid
PEAK_MB = 400

# CI's sample runs the first piece of a chain, of at most this much simulated time
PIECE_NS = 100.0

# Both dout arcs of a port at a corner stand or fall together
READ_ARCS = (("falling_edge", "cell_rise", "rise_transition", "access", "access_slew"),
             ("rising_edge", "cell_fall", "fall_transition", "release", "release_slew"))

# Latest access, slowest access slew, earliest release, fastest release slew: a register that captures dout needs
# the latest arrival for setup and the earliest loss of data for hold. Within a case each value is the worst over
# every bit and word; across cases the delay picks the case and the slew is that case's own
PICK = {"access": max, "access_slew": max, "release": min, "release_slew": min}
SIDE = {"access": "before", "access_slew": "before", "release": "after", "release_slew": "after"}
ARC_PAIRS = (("access", "access_slew"), ("release", "release_slew"))
SLEW_OF = dict(ARC_PAIRS)

# Every earlier cycle (access) and later cycle (release) of the read-history study, on every corner's chain at its
# own clock phases. A port that cannot write sees a write of the other port as a deselected cycle, and a release
# into a deselected cycle is no case of the release arc (when !csbN). A deselected cycle leaves the bit lines as the
# read before it left them, so the chain reads each word after a deselected cycle that follows a read of the same
# word (DS) and of the other word (DO).
EVERY_CASE = {
    True: {"before": ("SW", "OW", "RS", "RO", "WS", "WO", "DS", "DO"),
           "after": ("SW", "OW", "RS", "RO", "WS", "WO")},
    False: {"before": ("SW", "OW", "RS", "RO", "DS", "DO"), "after": ("SW", "OW", "RS", "RO")},
}

# The cases that the full macro's case replay runs at each corner: at least every case that sets a value somewhere
# on the corner's committed read tables (tests/test_replay.py). ff keeps the chain that its committed case replay
# ran, which holds every case that sets a value on its every-case tables. At ss one case sets every value of an
# arc.
REPLAY_CASES = {
    "tt_025C_1v80": {0: {"before": ("OW", "RS", "RO", "WO"), "after": ("WS",)},
                     1: {"before": ("OW", "RS", "RO", "D"), "after": ("SW", "OW")}},
    "ss_100C_1v60": {0: {"before": ("RS",), "after": ("WS",)},
                     1: {"before": ("RS",), "after": ("SW",)}},
    "ff_n40C_1v95": {0: {"before": ("RS", "RO", "WO"), "after": ("WS",)},
                     1: {"before": ("RO", "D"), "after": ("SW", "OW")}},
}

CASE_NAMES = {"SW": "a read of the same word", "OW": "a read of the other word of the row",
              "RS": "a read of the other kept row through the same column",
              "RO": "a read of the other kept row through the other column", "WS": "a write of the same word",
              "WO": "a write of the other word",
              "DS": "a deselected cycle after a read of the same word",
              "DO": "a deselected cycle after a read of the other word",
              "DR": "a deselected cycle after a read of the other row",
              "D": "a deselected cycle"}


class ReadArcError(Exception):
    pass


def carried(corner, ports):
    """{port: {"before", "after", "writes"}} of the cases that each port's chain of the read tables holds: every
    case at every corner."""
    return {port.number: dict(EVERY_CASE[port.writes], writes=port.writes) for port in ports}


def replay_cases(corner, ports):
    """{port: {"before", "after", "writes"}} of the cases that the full macro's case replay runs."""
    if corner not in REPLAY_CASES:
        raise ReadArcError(f"no replay cases for corner {corner}; name the cases that set its table values in "
                           f"REPLAY_CASES")
    return {port.number: dict(REPLAY_CASES[corner][port.number], writes=port.writes) for port in ports}


def check_settled(values, measures, vdd, thresholds):
    """Fail on a measured access that is above the lower slew threshold at its falling clock edge's 50 % point, or
    on an edge that is not within the slew thresholds at the next clock edge's 50 % point."""
    lower, upper = vdd * thresholds["slew_lower"] / 100, vdd * thresholds["slew_upper"] / 100
    for measure in measures:
        if measure.kind not in ("access_start", "access_settle", "release_settle"):
            continue
        name = measure.name.lower()
        if name not in values:
            raise MeasureError(f"no sample {measure.name}")
        level = values[name]
        rising = measure.kind == "access_settle"
        edge = "release" if measure.kind == "release_settle" else "access"
        case = code(measure.after if edge == "release" else measure.before)
        where = (f"the {edge} of dout{measure.port}[{measure.bit}] in cycle {measure.cycle} (case {case}, "
                 f"{measure.slew:g} ns, {measure.load:g} pF)")
        if measure.kind == "access_start" and level > lower:
            raise MeasureError(f"{where} starts from {level:.3f} V at its falling clock edge, above {lower:.3f} V")
        if (rising and level < upper) or (measure.kind == "release_settle" and level > lower):
            raise MeasureError(f"{where} is at {level:.3f} V at the next clock edge, outside {lower:.3f} to "
                               f"{upper:.3f} V")


def pick_table(kind, by_case):
    """(worst value, its case, {case: worst over its values}) at one point."""
    if kind not in PICK:
        raise ReadArcError(f"no worst is defined for {kind}")
    if not by_case:
        raise ReadArcError(f"no case measured for {kind}")
    worst = {}
    for case, values in sorted(by_case.items()):
        if not values:
            raise ReadArcError(f"case {case} of {kind} holds no value")
        worst[case] = PICK[kind](values)
    chosen = PICK[kind](worst, key=lambda case: worst[case])
    return worst[chosen], chosen, worst


def pick_case(delay_kind, delays, slews):
    """(case, delay, slew) at one point: the case with the latest access or the earliest release, with its own slew.

    delays and slews map each case to its own worst value there. A tie on the delay goes to the case with the slower
    access slew or the faster release slew, then to the first case in CASE_NAMES order.
    """
    slew_kind = SLEW_OF.get(delay_kind)
    if slew_kind is None:
        raise ReadArcError(f"{delay_kind} is no delay of a read arc")
    if not delays:
        raise ReadArcError(f"no case measured for {delay_kind}")
    sign = 1 if PICK[delay_kind] is max else -1
    order = list(CASE_NAMES)
    ranked = sorted(delays, key=lambda case: (-sign * delays[case], -sign * slews.get(case, 0.0),
                                              order.index(case) if case in order else len(order), case))
    case = ranked[0]
    if case not in slews:
        raise ReadArcError(f"case {case} sets the {delay_kind} and has no {slew_kind}")
    return case, delays[case], slews[case]


def case_tables(samples, port, kind, slews, loads, wanted):
    """{case: rows} of each case's own worst value at every point. A point may hold cases beyond the carried ones
    that the chain measures too, but every point must hold the same cases."""
    first = samples.get((port, kind, slews[0], loads[0]), {})
    measured = sorted(set(first) | set(wanted))
    by_case = {case: [] for case in measured}
    for slew in slews:
        row = {case: [] for case in measured}
        for load in loads:
            found = samples.get((port, kind, slew, load), {})
            if missing := sorted(set(measured) - set(found)):
                raise ReadArcError(f"port {port} {kind} at {slew} ns, {load} pF misses case {missing[0]}")
            if extra := sorted(set(found) - set(measured)):
                raise ReadArcError(f"port {port} {kind} at {slew} ns, {load} pF holds case {extra[0]}, which "
                                   f"the other points lack")
            _, _, worst = pick_table(kind, found)
            for case in measured:
                row[case].append(worst[case])
        for case in measured:
            by_case[case].append(row[case])
    return by_case


def pair_tables(delay_kind, delays, slews):
    """(delay rows, slew rows, rows of the chosen case) of one arc from its cases' own tables {case: rows}."""
    shape = {(len(rows), len(rows[0]) if rows else 0) for rows in list(delays.values()) + list(slews.values())}
    if len(shape) != 1:
        raise ReadArcError(f"the case tables of {delay_kind} and {SLEW_OF[delay_kind]} differ in shape")
    count, width = shape.pop()
    delay_rows, slew_rows, names = [], [], []
    for row in range(count):
        picks = [pick_case(delay_kind, {case: rows[row][column] for case, rows in delays.items()},
                           {case: rows[row][column] for case, rows in slews.items()}) for column in range(width)]
        names.append([case for case, _, _ in picks])
        delay_rows.append([delay for _, delay, _ in picks])
        slew_rows.append([slew for _, _, slew in picks])
    return delay_rows, slew_rows, names


def build_tables(samples, slews, loads, expected):
    """Tables over every point from samples {(port, kind, slew, load): {case: [ns]}}.

    expected maps (port, kind) to the carried cases that every point must hold, for both kinds of an arc. At each
    point both tables of an arc come from one case (pick_case). Returns ({(port, kind): rows}, {(port, kind):
    {case: rows}}, {(port, kind): rows of the case that sets each value}).
    """
    tables, cases, chosen = {}, {}, {}
    for port in sorted({port for port, _ in expected}):
        for delay_kind, slew_kind in ARC_PAIRS:
            if ((port, delay_kind) in expected) != ((port, slew_kind) in expected):
                raise ReadArcError(f"port {port} expects {delay_kind} and {slew_kind} not together")
            if (port, delay_kind) not in expected:
                continue
            for kind in (delay_kind, slew_kind):
                cases[(port, kind)] = case_tables(samples, port, kind, slews, loads, expected[(port, kind)])
            delay_rows, slew_rows, names = pair_tables(delay_kind, cases[(port, delay_kind)],
                                                       cases[(port, slew_kind)])
            tables[(port, delay_kind)], tables[(port, slew_kind)] = delay_rows, slew_rows
            chosen[(port, delay_kind)], chosen[(port, slew_kind)] = names, [list(row) for row in names]
    if stray := sorted({key[:2] for key in samples} - set(expected)):
        raise ReadArcError(f"samples of port {stray[0][0]} {stray[0][1]}, which no table expects")
    return tables, cases, chosen


class ReadArcs:
    """Access and release delay and slew of both ports over the read grid, from the read cut.

    Each clock slew of the grid runs as its own deck: a chain in which each port reads both words of its kept row
    after every carried earlier cycle and into every carried later cycle, with every edge at that slew and every
    load of the grid on pairs of dout bits. The decks do not depend on the number of workers.
    """

    def __init__(self, macro):
        self.macro = macro

    def chain(self, columns):
        return chain_for(carried(self.macro.corner.name, self.macro.ports(columns)))

    def replay_chain(self, columns):
        """The full macro's case replay chain."""
        try:
            return chain_for(replay_cases(self.macro.corner.name, self.macro.ports(columns)))
        except ChainError as error:
            raise ReadArcError(str(error)) from None

    def expected(self, columns):
        """{(port, kind): carried cases} that every point of a table must hold."""
        found = {}
        for port, cases in carried(self.macro.corner.name, self.macro.ports(columns)).items():
            for kind in ARC_KINDS:
                found[(port, kind)] = tuple(cases[SIDE[kind]])
        return found

    def stimulus(self, columns, chain, slew, loads):
        """The ChainStimulus of one chain at one clock slew, at this corner's clock phases, with the settle checks."""
        macro = self.macro
        high, low = macro.phases
        try:
            return ChainStimulus(macro.ports(columns), chain, slew, loads, macro.corner.vdd, macro.levels(),
                                 macro.rows, study_pattern(macro.rows, columns[0]), {}, period=high + low, high=high,
                                 settle=True, name_deselected=True)
        except ChainError as error:
            raise ReadArcError(str(error)) from None

    def storage(self, netlist_kind, columns):
        """Storage holds of the chains' pattern on the read cut or the full macro."""
        return self.macro.storage_holds(netlist_kind, columns, pattern=study_pattern(self.macro.rows, columns[0]))

    def stimuli(self, columns):
        """[(deck name, ChainStimulus)] of the grid, one a clock slew."""
        chain = self.chain(columns)
        return [(f"read{number}", self.stimulus(columns, chain, slew, self.macro.grid.loads))
                for number, slew in enumerate(self.macro.grid.slews)]

    def deck_texts(self, columns, setting=None):
        """[(deck name, deck text, measures)] of the grid on the read cut, which must be written already; setting
        replaces the corner's own transient setting, for the chain study alone."""
        macro = self.macro
        storage = self.storage("cut", columns)
        decks = []
        for name, stimulus in self.stimuli(columns):
            title = (f"{macro.macro.name} {macro.corner.name} read tables, clock slew {stimulus.slew:g} ns, "
                     f"cycles {' '.join(stimulus.chain)}")
            text, measures = macro.read_deck(stimulus, macro.cut_path, storage, title, setting=setting)
            decks.append((name, text, measures))
        return decks

    def piece_tokens(self, limit_ns=PIECE_NS):
        """The most tokens of a chain piece of at most limit_ns at this corner's period."""
        high, low = self.macro.phases
        return int((limit_ns - FIRST_EDGE_NS) // (high + low))

    def measured(self, jobs, results):
        """{deck name: {measure name: ns}} of every counted arc value, after the level and settle checks."""
        macro = self.macro
        vdd = macro.corner.vdd
        found = {}
        for (folder, _, measures), result in zip(jobs, results):
            try:
                check_levels(result.values, measures, vdd)
                check_risen(result.values, measures, vdd)
                check_settled(result.values, measures, vdd, macro.levels())
            except MeasureError as error:
                raise ReadArcError(f"{folder}: {error}") from None
            values = found.setdefault(folder.name, {})
            for measure in measures:
                if measure.kind not in ARC_KINDS:
                    continue
                case = code(measure.before if SIDE[measure.kind] == "before" else measure.after)
                # A release into a deselected cycle is no case of the release arc (when !csbN)
                if SIDE[measure.kind] == "after" and case == "D":
                    continue
                value = result.values.get(measure.name.lower())
                if value is None or value <= 0:
                    raise ReadArcError(f"{folder}: the {measure.kind} of dout{measure.port}[{measure.bit}] in cycle "
                                       f"{measure.cycle} (case {case}) has no positive time")
                values[measure.name] = value * 1e9
        return found

    def samples(self, jobs, values, columns):
        """{(port, kind, slew, load): {case code: [ns]}} over every bit and word; a carried case must be measured on
        both words of the row at every point."""
        samples, words = {}, {}
        for folder, _, measures in jobs:
            for measure in measures:
                if measure.name not in values.get(folder.name, {}):
                    continue
                case = code(measure.before if SIDE[measure.kind] == "before" else measure.after)
                key = (measure.port, measure.kind, measure.slew, measure.load)
                samples.setdefault(key, {}).setdefault(case, []).append(values[folder.name][measure.name])
                words.setdefault((key, case), set()).add(measure.word)
        for (port, kind), cases in self.expected(columns).items():
            for key in [key for key in samples if key[:2] == (port, kind)]:
                for case in cases:
                    if words.get((key, case), set()) != {0, 1}:
                        raise ReadArcError(f"port {port} {kind} at {key[2]} ns, {key[3]} pF holds case {case} on "
                                           f"words {sorted(words.get((key, case), []))}, not on both words")
        return samples

    def fingerprint(self, columns, decks=None):
        """Digests of the grid's decks and of the read cut, as this build writes them."""
        decks = self.deck_texts(columns) if decks is None else decks
        return {"decks": [text_digest(text, self.macro) for _, text, _ in decks],
                "netlist": files_digest([self.macro.cut_path], self.macro)}

    def tables(self, jobs, results, columns):
        """(tables, cases, chosen, {deck: {measure: ns}}) of the grid."""
        grid = self.macro.grid
        values = self.measured(jobs, results)
        return build_tables(self.samples(jobs, values, columns), grid.slews, grid.loads,
                            self.expected(columns)) + (values,)

    def rebuild(self, columns, values, decks=None):
        """(tables, cases, chosen) of the grid from the values {deck: {measure: ns}} of its runs, each value under the
        case that this build's measures name."""
        grid = self.macro.grid
        decks = self.deck_texts(columns) if decks is None else decks
        if missing := sorted({name for name, _, _ in decks} - set(values)):
            raise ReadArcError(f"the read results hold no values of deck {missing[0]}")
        if extra := sorted(set(values) - {name for name, _, _ in decks}):
            raise ReadArcError(f"the read results hold deck {extra[0]}, which this build does not write")
        jobs = [(Path(name), [m.name for m in measures], measures) for name, _, measures in decks]
        counted = {name: {measure.name for measure in measures if measure.kind in ARC_KINDS}
                   for name, _, measures in decks}
        for name, found in values.items():
            if stray := sorted(set(found) - counted[name]):
                raise ReadArcError(f"deck {name} of the read results holds {stray[0]}, which it does not measure")
        return build_tables(self.samples(jobs, values, columns), grid.slews, grid.loads, self.expected(columns))

    def simulate(self, jobs):
        tolerated = [name for _, names, measures in jobs for name, measure in zip(names, measures)
                     if measure.kind in ARC_KINDS]
        return ngspice.run_all([(folder, expected) for folder, expected, _ in jobs], peak_mb=PEAK_MB,
                               tolerated=tolerated)

    def run(self, columns):
        """(tables, cases, chosen, {deck: {measure: ns}}, run summaries, fingerprint) of the grid on the read cut,
        which must be written already."""
        decks = self.deck_texts(columns)
        jobs = [(ngspice.write_run(self.macro.folder / "runs" / name, text), [m.name for m in measures], measures)
                for name, text, measures in decks]
        results = self.simulate(jobs)
        tables, cases, chosen, values = self.tables(jobs, results, columns)
        return tables, cases, chosen, values, [result.summary() for result in results], self.fingerprint(columns,
                                                                                                         decks)

    def run_sample(self, columns, slews, committed):
        """([misses], run summaries): the first piece of the grid's chain at each of the given clock slews, each of
        its arc values against the committed value of the same measure in the grid's deck of that slew.

        The piece starts from the operating point as the grid's deck does, and every input of a measured read is
        the same in both until the piece's last cycle begins.
        """
        macro = self.macro
        grid = macro.grid
        if missing := [slew for slew in slews if slew not in grid.slews]:
            raise ReadArcError(f"sample clock slew {missing[0]} ns is not on the grid")
        try:
            piece = pieces(self.chain(columns), self.piece_tokens())[0]
        except ChainError as error:
            raise ReadArcError(str(error)) from None
        storage = self.storage("cut", columns)
        jobs, grid_decks = [], []
        for slew in slews:
            number = grid.slews.index(slew)
            title = (f"{macro.macro.name} {macro.corner.name} read tables' sample, clock slew {slew:g} ns, cycles "
                     f"{' '.join(piece)}")
            text, measures = macro.read_deck(self.stimulus(columns, piece, slew, grid.loads), macro.cut_path, storage,
                                             title)
            jobs.append((ngspice.write_run(macro.folder / "runs" / f"sample{number}", text),
                         [m.name for m in measures], measures))
            grid_decks.append(f"read{number}")
        results = self.simulate(jobs)
        found = self.measured(jobs, results)
        return sample_misses(found, committed, jobs, grid_decks), [result.summary() for result in results]


def sample_misses(found, committed, jobs, grid_decks):
    """[text] of every arc value of a sample run that differs from the committed value of the same measure by more
    than the step study's bound, because a host's floating point can move the step sequence by no more than the
    step does.

    found: {sample deck: {measure: ns}}; committed: {grid deck: {measure: ns}}; grid_decks names the grid deck of
    each job.
    """
    misses, compared = [], 0
    for (folder, _, _), grid_deck in zip(jobs, grid_decks):
        mine = found.get(folder.name, {})
        theirs = committed.get(grid_deck)
        if theirs is None:
            raise ReadArcError(f"the committed read results hold no deck {grid_deck}")
        if not mine:
            raise ReadArcError(f"the sample run {folder.name} measured nothing")
        for name, value in sorted(mine.items()):
            if name not in theirs:
                raise ReadArcError(f"the committed deck {grid_deck} holds no {name}")
            reference = theirs[name]
            compared += 1
            if abs(value - reference) > max(STEP_SHARE * abs(reference), STEP_FLOOR_NS):
                misses.append(f"{grid_deck} {name}: {value:.5f} ns against the committed {reference:.5f} ns")
    return misses


def check_committed(rows, cases, chosen, expected):
    """Fail where a committed table is not the one that its committed cases give under the one-case rule, or names
    another case."""
    for (port, kind), wanted in expected.items():
        key = f"dout{port}/{kind}"
        if key not in rows or key not in cases or key not in chosen:
            raise ReadArcError(f"the committed read results hold no table of {key}")
        if missing := sorted(set(wanted) - set(cases[key])):
            raise ReadArcError(f"the committed {key} holds no case {missing[0]}")
    for port in sorted({port for port, _ in expected}):
        for delay_kind, slew_kind in ARC_PAIRS:
            if (port, delay_kind) not in expected and (port, slew_kind) not in expected:
                continue
            keys = (f"dout{port}/{delay_kind}", f"dout{port}/{slew_kind}")
            if any(key not in cases for key in keys):
                raise ReadArcError(f"the committed read results hold no table of {keys[0]} or {keys[1]}")
            found = pair_tables(delay_kind, cases[keys[0]], cases[keys[1]])
            for key, table in zip(keys, found[:2]):
                for row, values in enumerate(rows[key]):
                    for column, value in enumerate(values):
                        case = found[2][row][column]
                        if table[row][column] != value or chosen[key][row][column] != case:
                            raise ReadArcError(
                                f"the committed {key} holds {value} from case {chosen[key][row][column]} at row "
                                f"{row}, column {column}, where its cases give {table[row][column]} from case {case}")


def rescore(read):
    """A read.json's tables and chosen cases made again from its cases under the one-case rule."""
    grid = read["grid"]
    rows, chosen = dict(read["tables"]), dict(read["chosen"])
    for key in read["cases"]:
        pin, kind = key.split("/")
        if kind not in SLEW_OF:
            continue
        slew_key = f"{pin}/{SLEW_OF[kind]}"
        if slew_key not in read["cases"]:
            raise ReadArcError(f"the read results hold {key} without {slew_key}")
        delays, slews, names = pair_tables(kind, read["cases"][key], read["cases"][slew_key])
        if (len(delays), len(delays[0])) != (len(grid["slews"]), len(grid["loads"])):
            raise ReadArcError(f"the cases of {key} do not cover the grid")
        rows[key], rows[slew_key] = delays, slews
        chosen[key], chosen[slew_key] = names, [list(row) for row in names]
    return dict(read, tables=rows, chosen=chosen)


def reproducing_history(rows, cases, port, grid):
    """{side: the case whose own tables give both tables of the arc within 1 % or 2 ps at the most grid points}.

    Each entry holds the case, the points within the bound, the point and kind of its largest error against its
    bound, and every point that it misses. A tie goes to the smaller worst error, then to CASE_NAMES order.
    """
    order = list(CASE_NAMES)
    found = {}
    for delay_kind, slew_kind in ARC_PAIRS:
        keys = [f"dout{port}/{kind}" for kind in (delay_kind, slew_kind)]
        if any(key not in rows or key not in cases for key in keys):
            raise ReadArcError(f"the read results hold no tables of dout{port} {delay_kind}")
        candidates = []
        for case in sorted(cases[keys[0]], key=lambda name: (order.index(name) if name in order else len(order),
                                                             name)):
            if case not in cases[keys[1]]:
                raise ReadArcError(f"case {case} of dout{port} has no {slew_kind}")
            misses, worst = [], None
            for row, slew in enumerate(grid["slews"]):
                for column, load in enumerate(grid["loads"]):
                    within = True
                    for key, kind in zip(keys, (delay_kind, slew_kind)):
                        table, value = rows[key][row][column], cases[key][case][row][column]
                        share = abs(value - table) / max(STEP_SHARE * abs(table), STEP_FLOOR_NS)
                        within = within and share <= 1
                        if worst is None or share > worst["share"]:
                            worst = {"share": share, "kind": kind, "slew": slew, "load": load,
                                     "table_ns": table, "error_ns": value - table}
                    if not within:
                        misses.append([slew, load])
            points = len(grid["slews"]) * len(grid["loads"])
            candidates.append({"case": case, "points": points, "within": points - len(misses), "worst": worst,
                               "misses": misses})
        candidates.sort(key=lambda entry: (-entry["within"], entry["worst"]["share"]))
        found[SIDE[delay_kind]] = candidates[0]
    return found


# Report

RULES = {"access": "latest access", "access_slew": "access slew of the latest access's case",
         "release": "earliest release", "release_slew": "release slew of the earliest release's case"}
CORNER_ORDER = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def moved(read, earlier):
    """[[key, cases that set its values with their point counts, least and most change (ps), least and most change
    (%)]] of each table of read against the same table of earlier, a read.json of the same corner and grid."""
    if (earlier.get("corner"), earlier.get("grid")) != (read["corner"], read["grid"]):
        raise ReadArcError(f"the earlier tables of {earlier.get('corner')} are of another corner or grid")
    order = list(CASE_NAMES)
    rows = []
    for key in sorted(read["tables"]):
        if key not in earlier["tables"]:
            raise ReadArcError(f"the earlier tables hold no {key}")
        new, old = read["tables"][key], earlier["tables"][key]
        if len(new) != len(old) or any(len(a) != len(b) for a, b in zip(new, old)):
            raise ReadArcError(f"the earlier {key} has another shape")
        changes = [(a - b, (a - b) / b * 100) for row_new, row_old in zip(new, old) for a, b in zip(row_new, row_old)]
        counts = {}
        for row in read["chosen"][key]:
            for case in row:
                counts[case] = counts.get(case, 0) + 1
        setting = ", ".join(f"{case} {count}" for case, count in sorted(
            counts.items(), key=lambda item: order.index(item[0]) if item[0] in order else len(order)))
        rows.append([key, setting, f"{min(c[0] for c in changes) * 1000:+.1f}",
                     f"{max(c[0] for c in changes) * 1000:+.1f}", f"{min(c[1] for c in changes):+.1f}",
                     f"{max(c[1] for c in changes):+.1f}"])
    return rows


def render(reads, sources, earlier=None, earlier_label=None):
    """reStructuredText of the read tables of every corner from their read.json files, each against the earlier
    read.json of its corner in earlier {corner: read} where one is given."""
    earlier = earlier or {}
    order = list(CASE_NAMES)
    found = sorted(zip(reads, sources), key=lambda item: CORNER_ORDER.index(item[0]["corner"])
                   if item[0]["corner"] in CORNER_ORDER else len(CORNER_ORDER))
    lines = ["Read tables", "===========", "",
             "At every point of the grid both tables of a read arc come from one case: the earlier cycle with the "
             "latest access gives the access and its own access slew, and the later cycle with the earliest release "
             "gives the release and its own release slew. Within a case each value is the worst over every bit of "
             "both words of the row. The chain carries the cases of the "
             "read-history study (``doc/read_history.rst``). Each clock slew of the grid runs the chain as one deck "
             "on the read cut, with every load on pairs of ``dout`` bits. The case codes are those of the study: "
             "SW and OW a read of the same and of the other word of the row, RS and RO a read of the other kept "
             "row through the same and the other column, WS and WO a write of the same and of the other word, a "
             "deselected cycle after a read of the same word (DS), of the other word (DO) or of the other row (DR), "
             "and D any other deselected cycle, or any deselected cycle in tables that ran before the read before "
             "it was named. This file is written by ``python -m drat.read_arcs`` from "
             + ", ".join(f"``{source}``" for _, source in found) + ", which ``drat characterize`` wrote"
             + (f", each against {earlier_label}" if earlier else "") + ".", ""]
    for read, source in found:
        corner = read["corner"]
        high, low = read["phases_ns"]
        lines += [corner, "-" * len(corner), ""]
        rows = [[Path(run["folder"]).name, f"{slew:g}", f"{run.get('cpu_seconds', run['seconds']):.0f}",
                 f"{run['peak_mb']}"] for run, slew in zip(read["runs"], read["grid"]["slews"])]
        lines += [f"The clock is high for {high:g} ns and low for {low:g} ns.", ""]
        lines += list_table(f"Decks at {corner}", ["run folder", "clock slew (ns)", "processor time (s)",
                                                   "peak memory (MB)"], rows)
        cases = []
        for port in sorted(read["history"]):
            carried_cases = read["history"][port]
            measured = {side: sorted(read["cases"][f"dout{port}/{kind}"], key=order.index)
                        for side, kind in (("before", "access"), ("after", "release"))}
            cases.append([port, ", ".join(carried_cases["before"]), ", ".join(measured["before"]),
                          ", ".join(carried_cases["after"]), ", ".join(measured["after"])])
        lines += list_table(f"Cases at {corner}", ["port", "earlier cycles the chain must hold",
                                                   "measured earlier cycles", "later cycles the chain must hold",
                                                   "measured later cycles"], cases)
        if corner in earlier:
            lines += list_table(f"Cases that set the values at {corner}, and each table against {earlier_label}",
                                ["table", "case and points", "least change (ps)", "most change (ps)",
                                 "least change (%)", "most change (%)"], moved(read, earlier[corner]))
        slews, loads = read["grid"]["slews"], read["grid"]["loads"]
        named = []
        for port in sorted(read["history"]):
            found = reproducing_history(read["tables"], read["cases"], int(port), read["grid"])
            for side, arc in (("before", "falling_edge"), ("after", "rising_edge")):
                entry, worst = found[side], found[side]["worst"]
                misses = "; ".join(f"{slew:g} ns, {load:g} pF" for slew, load in entry["misses"]) or "none"
                named.append([f"dout{port} {arc}", entry["case"], f"{entry['within']} of {entry['points']}",
                              f"{worst['kind']} at {worst['slew']:g} ns, {worst['load']:g} pF, "
                              f"{worst['error_ns'] * 1000:+.1f} ps on {worst['table_ns']:.4f} ns", misses])
        lines += [f"A direct run that reads after the earlier cycle below, or releases into the later cycle below, "
                  f"gives both tables of the arc within 1 % or 2 ps at the points counted. Sign-off's vectors and "
                  f"the timed paths read in these histories.", ""]
        lines += list_table(f"History that reproduces both tables at {corner}",
                            ["arc", "case", "points within", "largest error", "points missed"], named)
        for port in sorted(read["history"]):
            for kind in ARC_KINDS:
                key = f"dout{port}/{kind}"
                rows = [[f"{slew:g}"] + [f"{read['tables'][key][i][j]:.4f} {read['chosen'][key][i][j]}"
                                         for j in range(len(loads))] for i, slew in enumerate(slews)]
                lines += list_table(f"dout{port} {RULES[kind]} (ns) and its case at {corner}, clock slew (ns) by "
                                    f"load (pF)", ["slew"] + [f"{load:g}" for load in loads], rows)
                spread = []
                for case, grid in sorted(read["cases"][key].items(), key=lambda item: order.index(item[0])):
                    gaps = [(grid[i][j] - read["tables"][key][i][j]) * 1000 for i in range(len(slews))
                            for j in range(len(loads))]
                    spread.append([case, f"{min(gaps):+.1f}", f"{max(gaps):+.1f}"])
                lines += list_table(f"dout{port} {kind}: each case less the table at {corner} (ps)",
                                    ["case", "least", "most"], spread)
    return "\n".join(lines) + "\n"


RESCORE_RULE = "one case a point: the latest access and the earliest release, each with its own case's slew"


def rescore_files(paths):
    """Rewrite each read.json's tables and chosen cases from its cases under the one-case rule."""
    for path in paths:
        read = json.loads(path.read_text())
        found = rescore(read)
        found["rule"] = RESCORE_RULE
        path.write_text(json.dumps(found, indent=1) + "\n")
        print(f"drat.read_arcs: rescored {path}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--rescore"]:
        if len(argv) < 2:
            print("usage: python -m drat.read_arcs --rescore READ_JSON...", file=sys.stderr)
            return 2
        try:
            rescore_files([Path(path) for path in argv[1:]])
        except (OSError, ValueError, KeyError, TypeError, IndexError, ReadArcError) as error:
            print(f"drat.read_arcs: error: {error}", file=sys.stderr)
            return 1
        return 0
    earlier_paths, label = [], None
    while argv[:1] in (["--against"], ["--against-label"]):
        if len(argv) < 2:
            argv = []
            break
        if argv[0] == "--against":
            earlier_paths.append(Path(argv[1]))
        else:
            label = argv[1]
        argv = argv[2:]
    if len(argv) < 2 or (earlier_paths and not label):
        print("usage: python -m drat.read_arcs [--against EARLIER_READ_JSON... --against-label TEXT] READ_JSON... "
              "OUT_RST", file=sys.stderr)
        print("       python -m drat.read_arcs --rescore READ_JSON...", file=sys.stderr)
        return 2
    sources, out = [Path(path) for path in argv[:-1]], Path(argv[-1])
    try:
        reads = [json.loads(source.read_text()) for source in sources]
        earlier = {}
        for path in earlier_paths:
            data = json.loads(path.read_text())
            if data["corner"] in earlier:
                raise ReadArcError(f"two earlier read results of {data['corner']}")
            earlier[data["corner"]] = data
        text = render(reads, sources, earlier, label)
    except (OSError, ValueError, KeyError, TypeError, IndexError, ReadArcError) as error:
        print(f"drat.read_arcs: error: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"drat.read_arcs: wrote {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
