"""Read-history study"""

import dataclasses
import json
import math
import sys
from pathlib import Path

from . import ngspice
from .chain import (CODES, TOKENS, TODAY, ChainStimulus, Command, case_after, case_before, check_risen, code, commands,
                    follows_operating_point, needed_edges, study_pattern, token)
from .chain import ChainError as HistoryError
from .macro import PERIOD_NS, MacroError
from .measure import ARC_KINDS, MeasureError, check_levels
from .stimulus import FIRST_EDGE_NS

# Cycles of port 0, one token a cycle: H and O read the port's kept row and the other kept row, W writes the
# kept row with the word it holds, D deselects, and the digit is the column select. Port 1 runs the same
# tokens on the other kept row, deselected where port 0 writes, so the two ports never share a row. The first
# cycle is the history of the second, and the last releases the read before it; neither is measured.
#
# The grid chain puts every earlier and later cycle around a read of each word of the row.
GRID_CHAIN = ("H1", "H0", "H0", "H1", "H1", "H0", "O0", "H1", "O1", "H0", "W0", "H1", "W1", "H0", "D", "H1",
              "O0", "H0", "O1", "H1", "D", "H0", "W0", "H0", "W1", "H1", "W0")

# The full macro runs word 0 alone, at one clock slew and three loads, in three short decks run side by side
POINT = {"slew": 0.02, "loads": (0.004, 0.015, 0.06)}
POINT_CHAINS = (("H0", "H0", "H1", "H0", "O0"),
                ("O0", "H0", "O1", "H0", "W0"),
                ("W0", "H0", "W1", "H0", "D", "H0", "H0"))

# Latest access, slowest access slew, earliest release, fastest release slew
PICK = {"access": max, "access_slew": max, "release": min, "release_slew": min}
CASE_OF = {"access": "before", "access_slew": "before", "release": "after", "release_slew": "after"}
KIND_NAMES = {"access": "access", "access_slew": "access slew", "release": "release", "release_slew": "release slew"}

# A value measured past the next clock edge belongs to another cycle
NO_CROSSING = "no crossing"
LATE = "past the next clock edge"


def status_of(value_ns, window_ns):
    if value_ns is None:
        return NO_CROSSING
    if not 0 < value_ns < window_ns:
        return LATE
    return "ok"


class History:
    def __init__(self, macro):
        self.macro = macro
        self.folder = macro.folder / "history"

    def netlist(self, netlist_kind):
        try:
            return self.macro.netlist_of(netlist_kind)
        except MacroError as error:
            raise HistoryError(str(error)) from None

    def plan(self, which):
        """[(deck name, chain, slew, loads)] of the grid decks (one a clock slew) or the point decks."""
        if which == "grid":
            grid = self.macro.grid
            return [(f"grid{number}", GRID_CHAIN, slew, tuple(grid.loads)) for number, slew in enumerate(grid.slews)]
        if which == "point":
            return [(f"point{number}", chain, POINT["slew"], POINT["loads"]) for number, chain in enumerate(POINT_CHAINS)]
        raise HistoryError(f"unknown deck set {which}")

    def decks(self, netlist_kind, which):
        """[(deck name, deck text, stimulus, measures)] of one deck set on one netlist."""
        macro = self.macro
        netlist, _ = self.netlist(netlist_kind)
        columns = macro.columns()
        ports = macro.ports(columns)
        stored = study_pattern(macro.rows, columns[0])
        storage = macro.storage_holds(netlist_kind, columns, pattern=stored)
        stages = macro.stage_nodes()
        extra = [node for nodes in stages.values() for node in nodes.values()]
        decks = []
        for name, chain, slew, loads in self.plan(which):
            stimulus = ChainStimulus(ports, chain, slew, loads, macro.corner.vdd, macro.levels(), macro.rows,
                                     stored, stages, period=PERIOD_NS, high=PERIOD_NS / 2)
            title = (f"{macro.macro.name} {macro.corner.name} read history on the {netlist_kind} netlist, "
                     f"cycles {' '.join(chain)}, slew {slew:g} ns, loads {', '.join(f'{load:g}' for load in loads)} pF")
            text, measures = macro.read_deck(stimulus, netlist, storage, title, extra_saved=extra)
            decks.append((name, text, stimulus, measures))
        return decks

    def run(self, netlist_kind, which, cores=None, deck=None):
        """Run one deck set on one netlist, or its deck with index deck alone, and write its values to
        history/NETLIST_SET.json (NETLIST_SETINDEX.json for one deck)."""
        macro = self.macro
        decks = self.decks(netlist_kind, which)
        if deck is not None:
            if not 0 <= deck < len(decks):
                raise HistoryError(f"the {which} set has no deck {deck}")
            decks = [decks[deck]]
        _, peak = self.netlist(netlist_kind)
        jobs = [(ngspice.write_run(self.folder / netlist_kind / name, text), stimulus, measures)
                for name, text, stimulus, measures in decks]
        tolerated = [measure.name for _, _, measures in jobs for measure in measures if measure.kind in ARC_KINDS]
        results = ngspice.run_all([(folder, [m.name for m in measures]) for folder, _, measures in jobs], peak_mb=peak,
                                  cores=cores, tolerated=tolerated)
        values, runs = [], []
        for (folder, stimulus, measures), result in zip(jobs, results):
            try:
                check_levels(result.values, measures, macro.corner.vdd)
                check_risen(result.values, measures, macro.corner.vdd)
            except MeasureError as error:
                raise HistoryError(f"{folder}: {error}") from None
            for measure in measures:
                if measure.kind in ("risen", "low"):
                    continue
                raw = result.values.get(measure.name.lower())
                if measure.kind == "deselect_level":
                    values.append(dataclasses.asdict(measure) | {"deck": folder.name, "volts": raw, "status": "ok"})
                    continue
                ns = None if raw is None else raw * 1e9
                status = status_of(ns, stimulus.window(measure.kind)) if measure.kind in ARC_KINDS else "ok"
                values.append(dataclasses.asdict(measure) | {"deck": folder.name, "ns": ns, "status": status})
            runs.append(result.summary() | {"chain": list(stimulus.chain), "slew_ns": stimulus.slew,
                                            "loads_pf": list(stimulus.loads),
                                            "commands": {number: [dataclasses.asdict(command) for command in chain]
                                                         for number, chain in stimulus.commands.items()}})
        out = self.folder / f"{netlist_kind}_{which}{'' if deck is None else deck}.json"
        out.write_text(json.dumps({"macro": macro.macro.name, "corner": macro.corner.name, "netlist": netlist_kind,
                                   "decks": which, "setting": macro.setting.name, "rows": macro.rows,
                                   "grid": {"slews": macro.grid.slews, "loads": macro.grid.loads},
                                   "period_ns": PERIOD_NS, "runs": runs, "values": values}, indent=1))
        return out


# Analysis

def number_or_none(value, where):
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HistoryError(f"{where}: {value!r} is not a time")
    return value


def counted(value):
    """Whether a study value stands for a case of its table: not a release into a deselected cycle, which the
    release arc (when !csbN) does not cover, and not a read whose history is the operating point."""
    kind = value.get("kind")
    if CASE_OF[kind] == "after" and value.get("after") == "deselected":
        return False
    return not (value.get("before") == "deselected" and follows_operating_point(value.get("cycle"), True))


def cases_at_points(values, kinds=ARC_KINDS):
    """{(port, kind, slew, load): {case: [ns or None]}} over the bits and both words measured at each point.

    A value whose status is not ok enters as None, so that the pick knows the case was not decided there.
    """
    points = {}
    for value in values:
        kind = value.get("kind")
        if kind not in kinds:
            continue
        try:
            key = (value["port"], kind, value["slew"], value["load"])
            case = value[CASE_OF[kind]]
            status = value["status"]
        except KeyError as error:
            raise HistoryError(f"a study value has no {error}") from None
        if not isinstance(case, str) or not case:
            raise HistoryError(f"{key}: a study value names no case")
        if not counted(value):
            continue
        ns = number_or_none(value.get("ns"), key) if status == "ok" else None
        if status == "ok" and ns is None:
            raise HistoryError(f"{key}: a value marked ok holds no time")
        points.setdefault(key, {}).setdefault(case, []).append(ns)
    return points


def pick(kind, cases):
    """{"case", "value_ns", "undecided", "by_case"}: the case that sets the worst value of a kind at one point.

    cases maps a case to its values there; a case with any undecided value makes the point undecided, and the
    worst of the decided cases is still named.
    """
    if kind not in PICK:
        raise HistoryError(f"no worst is defined for {kind}")
    if not cases:
        raise HistoryError(f"no case measured for {kind}")
    by_case, undecided = {}, []
    for case, found in sorted(cases.items()):
        if not found:
            raise HistoryError(f"case {case} holds no value")
        if any(value is None for value in found):
            undecided.append(case)
        decided = [value for value in found if value is not None]
        by_case[case] = PICK[kind](decided) if decided else None
    decided = {case: value for case, value in by_case.items() if value is not None}
    if not decided:
        return {"case": None, "value_ns": None, "undecided": undecided, "by_case": by_case}
    chosen = PICK[kind](decided, key=lambda case: decided[case])
    return {"case": chosen, "value_ns": decided[chosen], "undecided": undecided, "by_case": by_case}


def worst_cases(values, expected_cases=None):
    """{(port, kind, slew, load): pick} over every point; expected_cases ({kind: set}) must all be present."""
    found = {}
    for key, cases in sorted(cases_at_points(values).items()):
        if expected_cases is not None:
            missing = set(expected_cases[(key[0], key[1])]) - set(cases)
            if missing:
                raise HistoryError(f"port {key[0]} {key[1]} at {key[2]} ns, {key[3]} pF misses case {sorted(missing)[0]}")
        found[key] = pick(key[1], cases)
    return found


def carried(picks):
    """{(port, kind): sorted cases that set the worst value at one point or more}."""
    found = {}
    for (port, kind, _, _), chosen in picks.items():
        names = found.setdefault((port, kind), set())
        if chosen["case"] is not None:
            names.add(chosen["case"])
    return {key: sorted(names) for key, names in sorted(found.items())}


def case_sets(values):
    """{(port, kind): set of cases} that a run measured, for the check that every point holds all of them."""
    found = {}
    for value in values:
        if value.get("kind") in ARC_KINDS and counted(value):
            found.setdefault((value["port"], value["kind"]), set()).add(value[CASE_OF[value["kind"]]])
    return found


def deselect_levels(values):
    """{port: (lowest, highest)} dout level, V, at the end of the high phase of a deselected cycle after a read."""
    found = {}
    for value in values:
        if value.get("kind") == "deselect_level":
            volts = number_or_none(value.get("volts"), "deselect level")
            if volts is None:
                raise HistoryError(f"port {value['port']}: a deselect level holds no value")
            low, high = found.get(value["port"], (volts, volts))
            found[value["port"]] = (min(low, volts), max(high, volts))
    return found


def shortest_chain(edges):
    """A chain of tokens that holds every edge, built greedily: take an open edge from the last token where there
    is one, preferring one whose end opens another; else step to the start of an open edge."""
    if not edges:
        raise HistoryError("no case to carry")
    open_edges = set(edges)
    chain = [sorted(open_edges)[0][0]]
    while open_edges:
        last = chain[-1]
        leaving = sorted(edge for edge in open_edges if edge[0] == last)
        if leaving:
            edge = max(leaving, key=lambda item: sum(other[0] == item[1] for other in open_edges if other != item))
            open_edges.discard(edge)
            chain.append(edge[1])
        else:
            chain.append(sorted(open_edges)[0][0])
    # A read after a deselected first cycle carries the operating point's history, so a read goes first
    if chain[0] == "D":
        chain.insert(0, "H1")

    # A read that ends the chain still needs a later cycle to release into
    if chain[-1].startswith("H"):
        chain.append(chain[-2] if len(chain) > 1 else chain[-1])
    return chain


def settle_times(values):
    """{"high_ns", "low_ns"}: the slowest release to the lower slew threshold and the slowest access to the upper,
    over every decided value of a run, taken as the 50 % time plus half the 10 % to 90 % slew."""
    slowest = {"release": 0.0, "access": 0.0}
    pairs = {}
    for value in values:
        if value.get("kind") in ARC_KINDS and value.get("status") == "ok":
            arc = "access" if value["kind"].startswith("access") else "release"
            key = (value["deck"], value["port"], value["bit"], value["cycle"], arc)
            pairs.setdefault(key, {})["slew" if value["kind"].endswith("slew") else "delay"] = value["ns"]
    for (_, _, _, _, arc), pair in pairs.items():
        if "delay" in pair and "slew" in pair:
            slowest[arc] = max(slowest[arc], pair["delay"] + pair["slew"] / 2)
    if not all(slowest.values()):
        raise HistoryError("no access or release settled in the runs")
    return {"high_ns": slowest["release"], "low_ns": slowest["access"]}


def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        data["values"], data["corner"], data["netlist"], data["runs"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise HistoryError(f"{path}: unreadable study results ({error})") from None
    return data


# Report

CORNER_ORDER = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
CASE_ROWS = (("SW", "a read of the same word", "a read of the same word"),
             ("OW", "a read of the other word of the row (other column holding 0)", "a read of the other word"),
             ("RS", "a read of the other row through the same column, holding 0", "a read of the other row through "
                                                                                  "the same column"),
             ("RO", "a read of the other row through the other column, holding 1", "a read of the other row through "
                                                                                   "the other column"),
             ("WS", "a write of the same word", "a write of the same word"),
             ("WO", "a write of the other word", "a write of the other word"),
             ("D", "a deselected cycle", "a deselected cycle"))

# Read decks of one corner in CI run in two slew groups on two cores, the larger group setting the time
CI_SLEW_GROUPS = 2
CI_CORES = 2


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def extremes(values, kind, port):
    """{(case, load): worst value or None} of one kind and port, over bits and words."""
    found = {}
    for (number, name, _, load), cases in cases_at_points(values, (kind,)).items():
        if number != port or name != kind:
            continue
        for case, items in cases.items():
            decided = [item for item in items if item is not None]
            found[(code(case), load)] = PICK[kind](decided) if len(decided) == len(items) else None
    return found


def in_order(cases):
    codes = {code(case) for case in cases}
    return [row[0] for row in CASE_ROWS if row[0] in codes]


def cost_per_ns(report):
    """Processor seconds per simulated ns over a report's decks, the operating point included."""
    seconds = sum(run["cpu_seconds"] for run in report["runs"])
    simulated = sum(FIRST_EDGE_NS + len(run["chain"]) * report["period_ns"] for run in report["runs"])
    return seconds / simulated


def ceil_half(value):
    return math.ceil(value * 2) / 2


def render(reports, sources):
    """reStructuredText of the study from its result files."""
    found = {}
    for report, source in zip(reports, sources):
        key = (report["corner"], report["netlist"], report["decks"])
        if key in found:
            # Decks of one set run as separate commands
            merged, names = found[key]
            merged = dict(merged, runs=merged["runs"] + report["runs"], values=merged["values"] + report["values"],
                          grid=merged.get("grid") or report.get("grid"))
            found[key] = (merged, f"{names}, {source}")
        else:
            found[key] = (report, str(source))
    corners = [corner for corner in CORNER_ORDER if any(key[0] == corner for key in found)]
    corners += sorted({key[0] for key in found} - set(corners))
    lines = ["Read history", "============", "",
             "A read's access depends on what the sense amplifier of each bit saw in the cycle before, and its "
             "release on the cycle that the next rising edge starts. This study reads a 1 on every measured bit "
             "after each kind of earlier cycle and releases it into each kind of later cycle, on the read cut at "
             "every point of the read grid and on the full macro at one point, with the transient setting of "
             "``drat/numerics.py`` at each corner and the read decks' 10 ns period with the clock high for 5 ns. "
             "It is run by ``drat history --netlist cut`` and ``drat history --netlist full``, and this file is "
             "written from their results by ``python -m drat.history``.", "",
             "Port 0's kept row (127) holds the characterisation's pattern, a 1 on bit b at column select s where "
             "b + s is even, and port 1's kept row (0) holds its inverse. Each port reads its own kept row as the "
             "measured word and the other kept row as the other row, so a bit that reads 1 finds a 0 in the other "
             "row's cell of the same column and a 1 in its cell of the other column. The two ports never address "
             "one row in the same cycle. Port 1 cannot write, and it is deselected where port 0 writes. A write "
             "stores the word that the row already holds. The earlier cycle is named as the sense amplifier of a "
             "bit that reads 1 sees it, and the later cycle by what the port does in it.", ""]
    lines += list_table("Cases", ["code", "earlier cycle (access)", "later cycle (release)"],
                        [list(row) for row in CASE_ROWS])
    lines += ["The read tables that the study was run against read each word after a read of the other word and "
              "released it into a read of "
              "the other word (OW in both columns). The grid decks run one chain of 27 cycles at each clock slew "
              "of the grid with every load of the grid on pairs of ``dout`` bits. The point decks run three "
              "short chains of word 0 at a 0.02 ns clock slew with 0.004, 0.015 and 0.06 pF, on both netlists. "
              "A value that never crosses its threshold, or crosses it past the next clock edge, is not "
              "decided, and a point where a case is not decided names it.", ""]

    # Runs
    rows = []
    for corner in corners:
        for netlist in ("cut", "full"):
            for decks in ("grid", "point"):
                if (corner, netlist, decks) not in found:
                    continue
                report, source = found[(corner, netlist, decks)]
                for run in report["runs"]:
                    rows.append([corner, netlist, Path(run["folder"]).name, " ".join(run["chain"]),
                                 f"{run['slew_ns']:g}", f"{run.get('cpu_seconds', run['seconds']):.0f}",
                                 f"{run['peak_mb']:.0f}"])
    lines += ["The runs", "--------", "",
              "Processor times come from runs that shared the machine's cores with other runs.", ""]
    lines += list_table("Study runs", ["corner", "netlist", "run folder", "cycles", "clock slew (ns)",
                                       "processor time (s)", "peak memory (MB)"], rows)
    lines += ["Result files: " + ", ".join(f"``{name}``" for _, source in sorted(found.values(),
                                                                                  key=lambda item: item[1])
                                           for name in source.split(", ")) + ".", ""]

    summary, compared = {}, {}
    for corner in corners:
        lines += [corner, "-" * len(corner), ""]
        point = {netlist: found.get((corner, netlist, "point")) for netlist in ("full", "cut")}
        lines += point_section(corner, point)
        if point["full"] and point["cut"]:
            compared[corner] = cut_against_full(point)
        grid = found.get((corner, "cut", "grid"))
        if grid is None:
            lines += ["The grid decks did not run at this corner.", ""]
            continue
        report, source = grid
        picks = worst_cases(report["values"], case_sets(report["values"]))
        summary[corner] = (report, picks)
        lines += grid_section(corner, report, source, picks)
        levels = deselect_levels(report["values"])
        lines += ["In a deselected cycle that keeps the address of the read before it, ``dout`` holds the read "
                  "word instead of releasing it: at the end of that cycle's high phase the bits that read 1 sit "
                  "at " + " and ".join((f"{low:.3f} V" if round(low, 3) == round(high, 3) else
                                        f"{low:.3f} to {high:.3f} V") + f" on port {port}"
                                       for port, (low, high) in sorted(levels.items()))
                  + " (grid decks, every clock slew and load). The release tables stand for a selected next "
                  "cycle, so this case is left out of their picks.", ""]
    lines += carried_section(summary)
    lines += cut_section(compared, corners)
    return "\n".join(lines) + "\n"


def point_section(corner, point):
    lines = ["At the full macro's point", "~~~~~~~~~~~~~~~~~~~~~~~~~", ""]
    full, cut = point["full"], point["cut"]
    if cut is None:
        return lines + ["The point decks did not run at this corner.", ""]
    if full is None:
        lines += ["The point decks ran on the read cut alone at this corner; the full macro's runs were not made.", ""]
    lines += [f"Worst value over the bits of each case, full macro (``{full[1]}``) and read cut minus full macro "
              f"(``{cut[1]}``)." if full else f"Worst value over the bits of each case on the read cut (``{cut[1]}``).",
              ""]
    for port in (0, 1):
        for kinds in (("access", "access_slew"), ("release", "release_slew")):
            cut_values = {kind: extremes(cut[0]["values"], kind, port) for kind in kinds}
            full_values = {kind: extremes(full[0]["values"], kind, port) for kind in kinds} if full else None
            header = ["case", "load (pF)"]
            for kind in kinds:
                header += [f"{KIND_NAMES[kind]} (ns)"] + (["cut - full (ps)"] if full else [])
            rows = []
            for case, load in sorted(cut_values[kinds[0]], key=lambda item: ([row[0] for row in CASE_ROWS].index(
                    item[0]), item[1])):
                row = [case, f"{load:g}"]
                for kind in kinds:
                    mine = cut_values[kind].get((case, load))
                    if full:
                        theirs = full_values[kind].get((case, load))
                        if (case, load) not in full_values[kind]:
                            row.append("not run")
                        else:
                            row.append("not decided" if theirs is None else f"{theirs:.4f}")
                        row.append("-" if mine is None or theirs is None else f"{(mine - theirs) * 1000:+.1f}")
                    else:
                        row.append("not decided" if mine is None else f"{mine:.4f}")
                rows.append(row)
            title = f"Port {port}, {' and '.join(KIND_NAMES[kind] for kind in kinds)} at {corner}"
            lines += list_table(title, header, rows)
    return lines


def grid_section(corner, report, source, picks):
    grid_slews = sorted({key[2] for key in picks})
    grid_loads = sorted({key[3] for key in picks})
    lines = ["Over the grid", "~~~~~~~~~~~~~", "",
             f"Each cell names the case that sets the worst value at that point on the read cut and its difference "
             f"from the earlier tables' case (OW) there in ps (``{source}``). A cell that names cases as not decided holds a "
             f"case that did not cross its threshold within its cycle.", ""]
    for port in (0, 1):
        for kind in ARC_KINDS:
            rows = []
            for slew in grid_slews:
                row = [f"{slew:g}"]
                for load in grid_loads:
                    chosen = picks[(port, kind, slew, load)]
                    today = chosen["by_case"].get(TODAY[CASE_OF[kind]])
                    text = "-" if chosen["case"] is None else code(chosen["case"])
                    if chosen["case"] is not None and today is not None:
                        text += f" {(chosen['value_ns'] - today) * 1000:+.1f}"
                    if chosen["undecided"]:
                        text += " (not decided: " + ", ".join(code(case) for case in chosen["undecided"]) + ")"
                    row.append(text)
                rows.append(row)
            rule = {"access": "latest", "access_slew": "slowest", "release": "earliest", "release_slew": "fastest"}
            title = f"Port {port}, {rule[kind]} {KIND_NAMES[kind]} at {corner}, clock slew (ns) by load (pF)"
            lines += list_table(title, ["slew"] + [f"{load:g}" for load in grid_loads], rows)
    lines += ["Each case against the earlier tables' case over every grid point, as the smallest and the largest difference in ps "
              "of its worst value over the bits and both words (not decided where a point leaves it open):", ""]
    for port in (0, 1):
        ranges = {kind: against_today(picks, port, kind) for kind in ARC_KINDS}
        rows = []
        for case in [row[0] for row in CASE_ROWS]:
            if not any(case in ranges[kind] for kind in ARC_KINDS):
                continue
            row = [case]
            for kind in ARC_KINDS:
                if case not in ranges[kind]:
                    row.append("-")
                elif ranges[kind][case] is None:
                    row.append("not decided")
                else:
                    low, high = ranges[kind][case]
                    row.append(f"{low:+.1f} to {high:+.1f}")
            rows.append(row)
        lines += list_table(f"Port {port}, each case minus the earlier tables' case at {corner} (ps)",
                            ["case"] + [KIND_NAMES[kind] for kind in ARC_KINDS], rows)
    return lines


def against_today(picks, port, kind):
    """{case code: (smallest, largest) difference from today's case in ps over the grid, or None if a point
    leaves it or today's case not decided}."""
    found = {}
    for (number, name, _, _), chosen in picks.items():
        if number != port or name != kind:
            continue
        today = chosen["by_case"].get(TODAY[CASE_OF[kind]])
        for case, value in chosen["by_case"].items():
            key = code(case)
            if key in found and found[key] is None:
                continue
            if value is None or today is None or case in chosen["undecided"]:
                found[key] = None
                continue
            difference = (value - today) * 1000
            low, high = found.get(key, (difference, difference))
            found[key] = (min(low, difference), max(high, difference))
    return found


def cut_against_full(point):
    """{case code: largest |cut - full| in ps} over both ports, every kind and load of the point decks."""
    full, cut = point["full"], point["cut"]
    found = {}
    for port in (0, 1):
        for kind in ARC_KINDS:
            theirs, mine = extremes(full[0]["values"], kind, port), extremes(cut[0]["values"], kind, port)
            for key, value in theirs.items():
                if value is None or mine.get(key) is None:
                    continue
                found[key[0]] = max(found.get(key[0], 0.0), abs(mine[key] - value) * 1000)
    return found


def carried_section(summary):
    lines = ["Cases carried", "-------------", "",
             "A case that sets a worst value at any grid point is carried. Each table holds, at every point, "
             "the latest access with the slowest access slew and the earliest release with the fastest release "
             "slew over the carried cases of both words of the row, because a register that captures ``dout`` "
             "needs the latest arrival for setup and the earliest loss of data for hold.", ""]
    rows, projections = [], []
    for corner, (report, picks) in summary.items():
        cases = carried(picks)
        for port in (0, 1):
            before = sorted({case for kind in ("access", "access_slew") for case in cases[(port, kind)]})
            after = sorted({case for kind in ("release", "release_slew") for case in cases[(port, kind)]})
            open_before = sorted({case for key, chosen in picks.items() if key[0] == port and CASE_OF[key[1]] ==
                                  "before" for case in chosen["undecided"]})
            open_after = sorted({case for key, chosen in picks.items() if key[0] == port and CASE_OF[key[1]] ==
                                 "after" for case in chosen["undecided"]})
            rows.append([corner, str(port), ", ".join(in_order(before)) or "-", ", ".join(in_order(after)) or "-",
                         ", ".join(in_order(open_before)) or "-", ", ".join(in_order(open_after)) or "-"])
        before = {case for port in (0, 1) for kind in ("access", "access_slew") for case in cases[(port, kind)]}
        after = {case for port in (0, 1) for kind in ("release", "release_slew") for case in cases[(port, kind)]}
        chain = shortest_chain(needed_edges(sorted(before), sorted(after)))
        settle = settle_times(report["values"])
        high, low = ceil_half(settle["high_ns"]), ceil_half(settle["low_ns"])
        slews = len(report["grid"]["slews"]) if report.get("grid") else len({run["slew_ns"] for run in report["runs"]})
        per_ns = cost_per_ns(report)
        largest_group = math.ceil(slews / CI_SLEW_GROUPS)
        stage = largest_group * (FIRST_EDGE_NS + len(chain) * (high + low)) * per_ns
        projections.append([corner, str(len(chain)), " ".join(chain), f"{settle['high_ns']:.2f}",
                            f"{settle['low_ns']:.2f}", f"{high:g} + {low:g}", f"{per_ns:.1f}", f"{stage:.0f}"])
    lines += ["The decks of each arc carry the cases of its port at the corner on both words of the row: the "
              "access arc (falling_edge, cell_rise and rise_transition) the earlier cycles, the release arc "
              "(rising_edge, cell_fall and fall_transition) the later cycles in which the port is selected. A case "
              "that a point left undecided can be the worst there, so the read tables carry it too.", ""]
    lines += list_table("Cases carried and cases left undecided (codes of the Cases table)",
                        ["corner", "port", "earlier cycles (access)", "later cycles (release)",
                         "earlier cycles undecided somewhere", "later cycles undecided somewhere"], rows)
    lines += ["Projected read stage", "~~~~~~~~~~~~~~~~~~~~", "",
              "The bits of one cycle share its earlier and later cycle, so a chain must hold each carried earlier "
              "case before a read of each word and each carried later case after it. The chain below is built "
              "greedily from the carried cases of both ports (port 1 deselected where port 0 writes). The clock's "
              "high time is the slowest release to the lower slew threshold and its low time the slowest access to "
              "the upper threshold, each the 50 % time plus half the slew over every value that the grid decks "
              "decided, rounded up to 0.5 ns. The read stage of CI is projected for one corner on two cores, with "
              "the grid's clock slews in two decks as today, at the processor time per simulated ns of the study's "
              "grid decks (the operating point included). The chain is one that carries every case, not the shortest "
              "possible, so the cycles are an upper bound.", ""]
    if projections:
        total = sum(float(row[-1]) for row in projections)
        projections.append(["all corners", "", "", "", "", "", "", f"{total:.0f}"])
    lines += list_table("Cycles a point needs and the projected read stage",
                        ["corner", "cycles", "chain", "slowest release to 10 % (ns)", "slowest access to 90 % (ns)",
                         "high + low (ns)", "processor s per ns", "projected stage (s)"], projections)
    return lines


def cut_section(compared, corners):
    lines = ["Cases the cut runs", "------------------", "",
             "Both kept rows are whole on both ports of the read cut, and the study's pattern gives each port both "
             "levels in the other kept row, so the cut runs every case and no case needs a new kept row. A read of "
             "the other kept row turns on folded decoder devices of the port, whose current flows between tied "
             "rails. The point decks run the same chains on both netlists, and the largest difference of the cut "
             "from the full macro of each case, over both ports, the four kinds and the three loads, is:", ""]
    if not compared:
        return lines + ["No corner has the full macro's point decks yet, so no case of the cut stands beside the "
                        "full macro.", ""]
    codes = [row[0] for row in CASE_ROWS]
    rows = [[code_name] + [f"{compared[corner][code_name]:.1f}" if code_name in compared.get(corner, {}) else
                           "not run" for corner in corners] for code_name in codes
            if any(code_name in values for values in compared.values())]
    return lines + list_table("Largest difference of the cut from the full macro (ps)", ["case"] + corners, rows)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python -m drat.history STUDY_JSON... OUT_RST", file=sys.stderr)
        return 2
    sources, out = [Path(path) for path in argv[:-1]], Path(argv[-1])
    try:
        text = render([load(source) for source in sources], sources)
    except HistoryError as error:
        print(f"drat.history: error: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"drat.history: wrote {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
