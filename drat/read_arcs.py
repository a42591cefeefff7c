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
# the latest arrival for setup and the earliest loss of data for hold
PICK = {"access": max, "access_slew": max, "release": min, "release_slew": min}
SIDE = {"access": "before", "access_slew": "before", "release": "after", "release_slew": "after"}

# The earlier cycles (access) and later cycles (release) that the read-history study carried at each corner: every
# case that set a worst value at a grid point, and at ss also every case that its 10 ns period left undecided
# somewhere, because an undecided case can be the worst (doc/read_history.rst, runs of 2026-12-24)
CARRIED = {
    "tt_025C_1v80": {0: {"before": ("OW", "RS", "RO", "WO"), "after": ("WS",)},
                     1: {"before": ("OW", "RS", "RO", "D"), "after": ("SW", "OW")}},
    "ss_100C_1v60": {0: {"before": ("SW", "OW", "RS", "RO", "WS"), "after": ("SW", "OW", "RO", "WS", "WO")},
                     1: {"before": ("SW", "OW", "RS", "RO", "D"), "after": ("SW", "OW", "RS", "RO")}},
    "ff_n40C_1v95": {0: {"before": ("RS", "RO", "WO"), "after": ("WS",)},
                     1: {"before": ("RO", "D"), "after": ("SW", "OW")}},
}

CASE_NAMES = {"SW": "a read of the same word", "OW": "a read of the other word of the row",
              "RS": "a read of the other kept row through the same column",
              "RO": "a read of the other kept row through the other column", "WS": "a write of the same word",
              "WO": "a write of the other word", "D": "a deselected cycle"}


class ReadArcError(Exception):
    pass


def carried(corner, ports):
    """{port: {"before", "after", "writes"}} of the corner's carried cases."""
    if corner not in CARRIED:
        raise ReadArcError(f"no carried read histories for corner {corner}; run drat history there first")
    return {port.number: dict(CARRIED[corner][port.number], writes=port.writes) for port in ports}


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


def build_tables(samples, slews, loads, expected):
    """Tables over every point from samples {(port, kind, slew, load): {case: [ns]}}.

    expected maps (port, kind) to the carried cases that every point must hold. A point may hold other cases that
    the chain measures too, but every point of a table must hold the same cases. Returns ({(port, kind): rows},
    {(port, kind): {case: rows}}, {(port, kind): rows of the case that sets each value}).
    """
    tables, cases, chosen = {}, {}, {}
    for (port, kind), wanted in sorted(expected.items()):
        first = samples.get((port, kind, slews[0], loads[0]), {})
        measured = sorted(set(first) | set(wanted))
        rows, by_case, names = [], {case: [] for case in measured}, []
        for slew in slews:
            row, case_row, name_row = [], {case: [] for case in measured}, []
            for load in loads:
                found = samples.get((port, kind, slew, load), {})
                if missing := sorted(set(measured) - set(found)):
                    raise ReadArcError(f"port {port} {kind} at {slew} ns, {load} pF misses case {missing[0]}")
                if extra := sorted(set(found) - set(measured)):
                    raise ReadArcError(f"port {port} {kind} at {slew} ns, {load} pF holds case {extra[0]}, which "
                                       f"the other points lack")
                value, case, worst = pick_table(kind, found)
                row.append(value)
                name_row.append(case)
                for name in measured:
                    case_row[name].append(worst[name])
            rows.append(row)
            names.append(name_row)
            for name in measured:
                by_case[name].append(case_row[name])
        tables[(port, kind)], cases[(port, kind)], chosen[(port, kind)] = rows, by_case, names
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
                                 settle=True)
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

    def deck_texts(self, columns):
        """[(deck name, deck text, measures)] of the grid on the read cut, which must be written already."""
        macro = self.macro
        storage = self.storage("cut", columns)
        decks = []
        for name, stimulus in self.stimuli(columns):
            title = (f"{macro.macro.name} {macro.corner.name} read tables, clock slew {stimulus.slew:g} ns, "
                     f"cycles {' '.join(stimulus.chain)}")
            text, measures = macro.read_deck(stimulus, macro.cut_path, storage, title)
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
    """Fail where a committed table is not the worst of its committed cases at a point, or names another case."""
    for (port, kind), wanted in expected.items():
        key = f"dout{port}/{kind}"
        if key not in rows or key not in cases or key not in chosen:
            raise ReadArcError(f"the committed read results hold no table of {key}")
        if missing := sorted(set(wanted) - set(cases[key])):
            raise ReadArcError(f"the committed {key} holds no case {missing[0]}")
        for row, values in enumerate(rows[key]):
            for column, value in enumerate(values):
                found = {case: [grid[row][column]] for case, grid in cases[key].items()}
                worst, case, _ = pick_table(kind, found)
                if worst != value or chosen[key][row][column] != case:
                    raise ReadArcError(f"the committed {key} holds {value} from case {chosen[key][row][column]} at "
                                       f"row {row}, column {column}, where its cases give {worst} from case {case}")


# Report

RULES = {"access": "latest access", "access_slew": "slowest access slew", "release": "earliest release",
         "release_slew": "fastest release slew"}
CORNER_ORDER = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def render(reads, sources):
    """reStructuredText of the read tables of every corner from their read.json files."""
    order = list(CASE_NAMES)
    found = sorted(zip(reads, sources), key=lambda item: CORNER_ORDER.index(item[0]["corner"])
                   if item[0]["corner"] in CORNER_ORDER else len(CORNER_ORDER))
    lines = ["Read tables", "===========", "",
             "Each read table holds, at every point of the grid, the latest access with the slowest access slew and "
             "the earliest release with the fastest release slew over every bit of both words of the row and every "
             "earlier and later cycle that the corner's chain measures. The chain carries the cases of the "
             "read-history study (``doc/read_history.rst``). Each clock slew of the grid runs the chain as one deck "
             "on the read cut, with every load on pairs of ``dout`` bits. The case codes are those of the study: "
             "SW and OW a read of the same and of the other word of the row, RS and RO a read of the other kept "
             "row through the same and the other column, WS and WO a write of the same and of the other word, D a "
             "deselected cycle. This file is written by ``python -m drat.read_arcs`` from "
             + ", ".join(f"``{source}``" for _, source in found) + ", which ``drat characterize`` wrote.", ""]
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
        lines += list_table(f"Cases at {corner}", ["port", "carried earlier cycles", "measured earlier cycles",
                                                   "carried later cycles", "measured later cycles"], cases)
        slews, loads = read["grid"]["slews"], read["grid"]["loads"]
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python -m drat.read_arcs READ_JSON... OUT_RST", file=sys.stderr)
        return 2
    sources, out = [Path(path) for path in argv[:-1]], Path(argv[-1])
    try:
        reads = [json.loads(source.read_text()) for source in sources]
        text = render(reads, sources)
    except (OSError, ValueError, KeyError, TypeError, IndexError) as error:
        print(f"drat.read_arcs: error: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"drat.read_arcs: wrote {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
