"""Constraint replay on the full macro"""

import json
import re
from pathlib import Path

from .capture import PRESET_LIMIT, PROBES, ConstraintError, Probe, Slot, bus_of, judge, period_for
from .liberty import read_tables
from .macro import FULL_PEAK_MB
from .reference import ReferenceError, files_digest, text_digest, verify
from .constraints import BRACKET_ENDS_NS, Constraints, written_tables

# Liberty holds 5 significant digits, so a written constraint may differ from the searched one by this much
WRITTEN_TOLERANCE_NS = 1e-5

# Clock slew and data slew, the kit's last index on both axes, so the point lies on every grid
REPLAY_POINT = (0.04, 0.04)
REPLAY_MARGIN_NS = 0.020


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
        self.macro = constraints.macro
        self.folder = constraints.macro.folder / "replay"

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

    def deck(self):
        """(deck text, measure names, signed slots, stimulus) on the values the Liberty is written with."""
        constraints, macro = self.constraints, self.macro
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
        period = period_for((REPLAY_POINT[0],), (REPLAY_POINT[1],), macro.levels(), BRACKET_ENDS_NS)
        stimulus = constraints.capture.stimulus(slots, period, idle_cycles=0)
        text, names = constraints.capture.deck(stimulus, macro.full_netlist(), list(macro.ports_list), macro.macro.name,
                                          f"{macro.macro.name} {macro.corner.name} constraint replay at "
                                          f"plus and minus {REPLAY_MARGIN_NS * 1000:g} ps", settled)
        return text, names, signed, stimulus

    def fingerprint(self, text=None):
        """Digests of the replay deck and of the full macro's files."""
        if text is None:
            text = self.deck()[0]
        return {"decks": [text_digest(text, self.macro)], "netlist": files_digest(self.macro.full_files, self.macro)}

    def run(self):
        """Run the deck on the full macro against the values the Liberty is written with, and return the report."""
        constraints, macro = self.constraints, self.macro
        text, names, signed, stimulus = self.deck()
        registers = constraints.registers
        fingerprint = self.fingerprint(text)
        values, = constraints.capture.run_decks([(self.folder / "constraint", text, names)], peak_mb=FULL_PEAK_MB)
        vdd = macro.corner.vdd
        outcomes, judged = {}, []
        for number, (sign, slot) in enumerate(signed):
            for register in registers:
                probe = slot.probes[register.index]
                sample = lambda kind: values[names[(number, register.index, kind)]]
                where = f"constraint replay {sign} slot {number} {register.pin}"
                if slot.chained and abs(sample("pre") - probe.preset * vdd) > PRESET_LIMIT * vdd:
                    passed = None
                else:
                    passed = judge(probe, vdd, sample("pre"), sample("at"), sample("end"), where)
                outcomes[(register.pin, probe.name, sign)] = passed
                judged.append({"pin": register.pin, "probe": probe.name, "sign": sign, "passed": passed,
                               "time_ns": slot.times[register.index], "at_v": sample("at"), "end_v": sample("end")})
        rows, passed = replay_verdicts(outcomes)
        report = {"point": {"clock_slew": REPLAY_POINT[0], "data_slew": REPLAY_POINT[1]},
                  "margin_ns": REPLAY_MARGIN_NS, "period_ns": stimulus.period, "fingerprint": fingerprint,
                  "runs": constraints.capture.runs,
                  "classes": rows, "passed": passed, "probes": judged,
                  "values_ns": {f"{item['pin']}/{item['probe']}": item["time_ns"] - REPLAY_MARGIN_NS
                                for item in judged if item["sign"] == "plus"}}
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "constraint.json").write_text(json.dumps(report, indent=1))
        return report


def check_written(report, library):
    """The replayed values must be the Liberty's own; returns the largest difference in ns."""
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


def current_fingerprint(macro):
    """Fingerprint of the replay deck that this build writes for the search in constraints.json, on its grid."""
    path = macro.folder / "constraints.json"
    try:
        grid = json.loads(path.read_text())["grid"]
        return ConstraintReplay(Constraints(macro, grid)).fingerprint()
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ConstraintError(f"{path}: no search to fingerprint the constraint replay with ({error})") from None


def check_report(path, library, current):
    """(passed, largest difference in ns) of a constraint replay report, on the values that library holds.

    current gives the fingerprint of the replay deck that this build writes.
    """
    path = Path(path)
    if not path.is_file():
        raise ConstraintError(f"no constraint replay results at {path}; run drat constraint-replay first")
    try:
        constraint = json.loads(path.read_text())
        passed = constraint["passed"]
        difference = check_written(constraint, library)
        verify(constraint.get("fingerprint"), current(), path)
    except (ValueError, KeyError, TypeError) as error:
        raise ConstraintError(f"{path}: unreadable constraint replay results ({error})") from None
    except (ConstraintError, ReferenceError) as error:
        raise ConstraintError(f"{path}: {error}") from None
    if passed not in (True, False):
        raise ConstraintError(f"{path}: verdict {passed!r} is neither true nor false")
    print(f"replay: constraint replay {'pass' if passed else 'FAIL'}, replayed values within "
          f"{difference * 1000:.4f} ps of {Path(library).name}", flush=True)
    return passed, difference


def check(macro, library):
    """(passed, largest difference in ns): the corner's constraint replay against library and this build."""
    return check_report(macro.folder / "replay" / "constraint.json", library, lambda: current_fingerprint(macro))
