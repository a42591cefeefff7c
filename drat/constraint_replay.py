"""Constraint replay on the full macro"""

import dataclasses
import json
import re
from pathlib import Path

from .capture import PROBES, ConstraintError, Probe, Slot, bus_of, judge, period_for
from .liberty import read_tables
from .macro import FULL_PEAK_MB
from .reference import ReferenceError, files_digest, text_digest, verify
from .constraints import BRACKET_ENDS_NS, Constraints, searched_tables, written_tables

# Liberty holds 5 significant digits, so a written constraint may differ from the searched one by this much
WRITTEN_TOLERANCE_NS = 1e-5

# Clock slew and data slew, the kit's last index on both axes, so the point lies on every grid
REPLAY_POINT = (0.04, 0.04)
REPLAY_MARGIN_NS = 0.020

# Probe sets of the replay point, named check_sign, one deck each
PROBE_SETS = ("setup_plus", "setup_minus", "hold_plus", "hold_minus")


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

    outcomes: {(pin, probe name, sign): passed}. Returns ({class/probe: row}, passed).
    """
    if not outcomes:
        raise ConstraintError("no constraint replay outcome")
    rows = {}
    for (pin, probe_name, sign), passed in sorted(outcomes.items()):
        if sign not in ("plus", "minus"):
            raise ConstraintError(f"{pin} {probe_name}: sign {sign!r} is neither plus nor minus")
        if passed not in (True, False):
            raise ConstraintError(f"{pin} {probe_name} {sign}: outcome {passed!r} is neither pass nor fail")
        row = rows.setdefault(f"{class_of(pin)}/{probe_name}", {"plus": 0, "minus": 0, "wrong": []})
        row[sign] += 1
        if passed != (sign == "plus"):
            row["wrong"].append(f"{pin} {sign}")
    for key, row in rows.items():
        if not row["plus"] or not row["minus"]:
            raise ConstraintError(f"{key}: the replay needs a plus and a minus run")
    return rows, all(not row["wrong"] for row in rows.values())


@dataclasses.dataclass
class ProbeDeck:
    """The deck of one probe set: its text, measure names by (slot, register, kind), its slot and period."""

    text: str
    names: dict
    slot: Slot
    period: float


def set_file(name):
    """The result file of a probe set, in the build's replay folder and in a committed reference."""
    return f"constraint_{name}.json"


class ConstraintReplay:
    """Every register's setup and hold on the full macro at the written value plus and minus 20 ps, in one deck
    a probe set, joined by a merge."""

    def __init__(self, constraints):
        self.constraints = constraints
        self.macro = constraints.macro
        self.folder = constraints.macro.folder / "replay"

    def slots(self, registers, tables):
        """{probe set: Slot}, each slot a preset edge of its own and one tested edge.

        A register's hold probe takes the data edge of its setup probe, so a class of two or more pins replays
        both edges of each check.
        """
        clock_slew, data_slew = REPLAY_POINT
        edges = replay_edges(registers)
        slots = {}
        for name in PROBE_SETS:
            check, sign = name.split("_")
            offset = REPLAY_MARGIN_NS if sign == "plus" else -REPLAY_MARGIN_NS
            probes = {register.index: Probe(check, edges[register.index]) for register in registers}
            times = {register.index: liberty_value(tables, register.pin, register.clock, probes[register.index],
                                                   REPLAY_POINT) + offset for register in registers}
            # No slot is chained, so a hold probe starts from its own preset edge and not from a setup capture
            slots[name] = Slot(probes, clock_slew, data_slew, times)
        return slots

    def decks(self):
        """{probe set: ProbeDeck} on the values the Liberty is written with."""
        constraints, macro = self.constraints, self.macro
        found, summary = constraints.load()
        registers = constraints.registers
        settled = {}
        by_pin = {register.pin: register.index for register in registers}
        for key, value in summary["settled_ns"].items():
            pin, slew, edge = key.rsplit("/", 2)
            settled[(by_pin[pin], float(slew), edge)] = float(value)
        slots = self.slots(registers, written_tables(found, registers))
        period = period_for((REPLAY_POINT[0],), (REPLAY_POINT[1],), macro.levels(), BRACKET_ENDS_NS)
        decks = {}
        for name, slot in slots.items():
            # The preset edge follows the operating point directly, because a full-macro cycle costs minutes and
            # the preset sample checks the registers' state before the tested edge
            stimulus = constraints.capture.stimulus([slot], period, idle_cycles=0)
            check, sign = name.split("_")
            title = (f"{macro.macro.name} {macro.corner.name} constraint replay, {check} probes at {sign} "
                     f"{REPLAY_MARGIN_NS * 1000:g} ps")
            text, names = constraints.capture.deck(stimulus, macro.full_netlist(), list(macro.ports_list),
                                                   macro.macro.name, title, settled)
            decks[name] = ProbeDeck(text, names, slot, stimulus.period)
        return decks

    def fingerprints(self, decks=None):
        """{probe set: digests of its deck and of the full macro's files}."""
        if decks is None:
            decks = self.decks()
        netlist = files_digest(self.macro.full_files, self.macro)
        return {name: {"deck": text_digest(deck.text, self.macro), "netlist": netlist}
                for name, deck in decks.items()}

    def set_path(self, name):
        return self.folder / set_file(name)

    def run(self, names=PROBE_SETS):
        """Run the decks of the given probe sets side by side and write each one's result.

        Returns {probe set: (result path, judged probes)}.
        """
        if unknown := [name for name in names if name not in PROBE_SETS]:
            raise ConstraintError(f"no probe set {unknown[0]} (probe sets {', '.join(PROBE_SETS)})")
        decks = self.decks()
        fingerprints = self.fingerprints(decks)
        capture = self.constraints.capture
        found = capture.run_decks([(self.folder / "constraint" / name, decks[name].text, decks[name].names)
                                   for name in names], peak_mb=FULL_PEAK_MB)
        runs = capture.runs[-len(names):]
        paths = {name: self.write_set(name, fingerprints[name], decks[name].period, values, [run])
                 for name, values, run in zip(names, found, runs)}

        # Judge after every result is written, so that a lost preset fails the command and keeps the run
        return {name: (paths[name], self.judged(name, decks[name], values)) for name, values in zip(names, found)}

    def write_set(self, name, fingerprint, period, values, runs):
        path = self.set_path(name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"probe_set": name,
                                    "point": {"clock_slew": REPLAY_POINT[0], "data_slew": REPLAY_POINT[1]},
                                    "margin_ns": REPLAY_MARGIN_NS, "period_ns": period, "fingerprint": fingerprint,
                                    "runs": runs, "values": values}, indent=1))
        return path

    def load_set(self, name, current):
        """A probe set's result, which must come from this build's deck on this build's netlist."""
        path = self.set_path(name)
        if not path.is_file():
            raise ConstraintError(f"no result of probe set {name} at {path}; run drat constraint-replay "
                                  f"--probe-set {name}")
        try:
            data = json.loads(path.read_text())
            if data["probe_set"] != name:
                raise ConstraintError(f"{path} holds probe set {data['probe_set']!r}, not {name}")
            if not isinstance(data["values"], dict) or not isinstance(data["runs"], list):
                raise TypeError("values or runs of the wrong type")
            verify(data.get("fingerprint"), current, path)
        except (ValueError, KeyError, TypeError) as error:
            raise ConstraintError(f"{path}: unreadable probe set result ({error})") from None
        except ReferenceError as error:
            raise ConstraintError(str(error)) from None
        return data

    def judged(self, name, deck, values):
        """[probe row] of one probe set from its measured samples; a lost preset or a missing sample is an error."""
        vdd = self.macro.corner.vdd
        sign = name.split("_")[1]
        rows = []
        for register in self.constraints.registers:
            probe = deck.slot.probes[register.index]
            where = f"constraint replay {name} {register.pin}"
            try:
                pre, at, end = (values[deck.names[(0, register.index, kind)]] for kind in ("pre", "at", "end"))
            except KeyError as error:
                raise ConstraintError(f"{where}: no sample {error}") from None
            rows.append({"pin": register.pin, "probe": probe.name, "sign": sign,
                         "passed": judge(probe, vdd, pre, at, end, where), "time_ns": deck.slot.times[register.index],
                         "at_v": at, "end_v": end})
        return rows

    def merge(self):
        """Join the results of every probe set into constraint.json; returns its report."""
        decks = self.decks()
        return self.join(decks, self.fingerprints(decks))

    def join(self, decks, current):
        """The replay's report from every probe set's result, each of which must be this build's deck."""
        judged, runs = [], []
        for name in PROBE_SETS:
            data = self.load_set(name, current[name])
            runs += data["runs"]
            judged += self.judged(name, decks[name], data["values"])
        rows, passed = replay_verdicts({(item["pin"], item["probe"], item["sign"]): item["passed"]
                                        for item in judged})
        report = {"point": {"clock_slew": REPLAY_POINT[0], "data_slew": REPLAY_POINT[1]},
                  "margin_ns": REPLAY_MARGIN_NS, "period_ns": decks[PROBE_SETS[0]].period,
                  "probe_sets": list(PROBE_SETS), "fingerprint": {name: current[name] for name in PROBE_SETS},
                  "runs": runs, "classes": rows, "passed": passed, "probes": judged,
                  "values_ns": {f"{item['pin']}/{item['probe']}": item["time_ns"] - REPLAY_MARGIN_NS
                                for item in judged if item["sign"] == "plus"}}
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "constraint.json").write_text(json.dumps(report, indent=1))
        return report


def check_written(report, library, left_out=(), searched=None):
    """The replayed values must be the Liberty's own; returns the largest difference in ns.

    An arc that the pending list leaves out of the library is held to the search's table as the library would
    write it, searched being {(pin or bit, clock, timing_type, table): Table}.
    """
    tables = read_tables(library)
    largest = 0.0
    for key, value in report["values_ns"].items():
        pin, probe_name = key.split("/")
        probe = next(probe for probe in PROBES if probe.name == probe_name)
        clock = {"0": "clk0", "1": "clk1"}[bus_of(pin)[0][-1]]
        source = tables
        if (bus_of(pin)[0], probe.timing_type) in left_out:
            if searched is None:
                raise ConstraintError(f"{pin} {probe.timing_type} is left out of {library}, and no search holds "
                                      f"its values")
            source = searched
        written = liberty_value(source, pin, clock, probe, REPLAY_POINT)
        largest = max(largest, abs(written - value))
    if largest > WRITTEN_TOLERANCE_NS:
        raise ConstraintError(f"the replayed constraints differ from {library} by up to {largest * 1000:.3f} ps")
    return largest


def current_fingerprint(macro):
    """{probe set: fingerprint} of the replay decks that this build writes for the search in constraints.json."""
    path = macro.folder / "constraints.json"
    try:
        grid = json.loads(path.read_text())["grid"]
        return ConstraintReplay(Constraints(macro, grid)).fingerprints()
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ConstraintError(f"{path}: no search to fingerprint the constraint replay with ({error})") from None


def check_sets(stored, current):
    """Every probe set of a joined replay must carry the fingerprint of this build's deck and netlist.

    current gives {probe set: fingerprint}, and is called only once stored holds every probe set.
    """
    if not isinstance(stored, dict):
        raise ConstraintError("the replay carries no fingerprint of its probe sets")
    for name in PROBE_SETS:
        if name not in stored:
            raise ConstraintError(f"the replay holds no result of probe set {name}; run drat constraint-replay "
                                  f"and make reference for this corner again")
    if extra := sorted(set(stored) - set(PROBE_SETS)):
        raise ConstraintError(f"the replay holds a fingerprint of {extra[0]}, which is no probe set")
    current = current()
    for name in PROBE_SETS:
        try:
            verify(stored[name], current[name], f"probe set {name}")
        except ReferenceError as error:
            raise ConstraintError(str(error)) from None


def check_report(path, library, current, left_out=(), searched=None):
    """(passed, largest difference in ns) of a constraint replay report, on the values that library holds.

    current gives the fingerprint of every probe set's deck that this build writes. left_out and searched are
    check_written's.
    """
    path = Path(path)
    if not path.is_file():
        raise ConstraintError(f"no constraint replay results at {path}; run drat constraint-replay first")
    try:
        constraint = json.loads(path.read_text())
        passed = constraint["passed"]
        check_sets(constraint.get("fingerprint"), current)
        difference = check_written(constraint, library, left_out, searched)
    except (ValueError, KeyError, TypeError) as error:
        raise ConstraintError(f"{path}: unreadable constraint replay results ({error})") from None
    except (ConstraintError, ReferenceError) as error:
        raise ConstraintError(f"{path}: {error}") from None
    if passed not in (True, False):
        raise ConstraintError(f"{path}: verdict {passed!r} is neither true nor false")
    held = " and, for the arcs that it leaves out, of the search" if searched is not None else ""
    print(f"replay: constraint replay {'pass' if passed else 'FAIL'}, replayed values within "
          f"{difference * 1000:.4f} ps of {Path(library).name}{held}", flush=True)
    return passed, difference


def check(macro, library, left_out=()):
    """(passed, largest difference in ns): the corner's constraint replay against library and this build.

    left_out holds the (pin, timing_type) of the arcs that the pending list leaves out of the library, whose
    replayed values are held to the search in the build's constraints.json.
    """
    searched = None
    if any(timing_type in ("setup_rising", "hold_rising") for _, timing_type in left_out):
        path = macro.folder / "constraints.json"
        try:
            summary = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise ConstraintError(f"{path}: no search to hold the left-out arcs' replay to ({error})") from None
        searched = written_tables(*searched_tables(summary, path))
    return check_report(macro.folder / "replay" / "constraint.json", library, lambda: current_fingerprint(macro),
                        left_out, searched)
