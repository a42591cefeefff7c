"""Setup and hold search on the capture cut"""

import dataclasses
import hashlib
import json
import time

from . import ngspice
from .capture import PROBES, ConstraintError, Slot, judge
from .constraints import BRACKETS_NS, DECKS_PER_CHECK
from .search import RESOLUTION_NS, SearchError, bisect, searched_value, steps_for
from .table import Table


class SetupHold:
    """Settled clock-to-Q and the bisection of every probe of every register of the capture cut."""

    def __init__(self, constraints):
        self.constraints = constraints
        self.macro = constraints.macro
        self.capture = constraints.capture
        self.folder = constraints.folder

    def settled(self):
        """{(register, clock slew, edge): clock-to-Q ns}, with the data edge half a period before the clock."""
        slots, text, names = self.constraints.settled_deck()
        values, = self.capture.run_decks([(self.folder / "settled", text, names)])
        return self.settled_from(slots, names, values)

    def settled_from(self, slots, names, values):
        """The settled clock-to-Q of each register from the settled deck's measured values."""
        vdd = self.macro.corner.vdd
        found = {}
        for number, slot in enumerate(slots):
            for register in self.constraints.registers:
                probe = slot.probes[register.index]
                where = f"settled slot {number}, register {register.pin}"
                end = values[names[(number, register.index, "end")]]
                if not judge(probe, vdd, values[names[(number, register.index, "pre")]], end, end, where):
                    raise ConstraintError(f"{where}: a settled capture took the wrong value")
                delay = values[names[(number, register.index, "tcq")]] * 1e9
                if delay <= 0:
                    raise ConstraintError(f"{where}: clock-to-Q is {delay:g} ns")
                found[(register.index, slot.clock_slew, "rise" if probe.captured else "fall")] = delay
        return found

    def evaluate(self, settled, counter):
        """The bisection's evaluate: the setup probes and the hold probes of a round, both edges at every grid point,
        each split over DECKS_PER_CHECK decks.

        The split is a constant, so a machine with more cores gets the same decks and the same numbers, and runs
        more of them at once.
        """
        macro, constraints, capture = self.macro, self.constraints, self.capture
        registers = constraints.registers

        def evaluate(rounds):
            decks, plans = [], []
            for round_number, times in enumerate(rounds):
                for check in ("setup", "hold"):
                    slots = [Slot.uniform(probe, clock_slew, data_slew,
                                          {register.index: times[(probe.name, clock_slew, data_slew, register.index)]
                                           for register in registers})
                             for probe in PROBES if probe.check == check
                             for clock_slew in constraints.clock_slews for data_slew in constraints.data_slews]
                    for part in ngspice.interleave(slots, DECKS_PER_CHECK):
                        counter[0] += 1
                        folder = self.folder / f"deck{counter[0]:03d}_{check}"
                        text, names = capture.cut_deck(capture.stimulus(part, constraints.period),
                                                       f"{macro.macro.name} {macro.corner.name} {check} deck "
                                                       f"{counter[0]}", settled)
                        decks.append((folder, text, names))
                        plans.append((round_number, part, names, folder))
            results = [{} for _ in rounds]
            for (round_number, slots, names, folder), values in zip(plans, capture.run_decks(decks)):
                for number, slot in enumerate(slots):
                    for register in registers:
                        probe = slot.probes[register.index]
                        sample = lambda kind: values[names[(number, register.index, kind)]]
                        key = (probe.name, slot.clock_slew, slot.data_slew, register.index)
                        results[round_number][key] = judge(probe, macro.corner.vdd, sample("pre"), sample("at"),
                                                           sample("end"), f"{folder.name} slot {number} {register.pin}")
            return results

        return evaluate

    def run(self):
        """{(pin, timing_type, table): Table} and the step's report, which is also written to constraints.json."""
        constraints = self.constraints
        start = time.monotonic()
        report = constraints.make_cut()
        registers, clock_slews, data_slews = constraints.registers, constraints.clock_slews, constraints.data_slews
        settled = self.settled()
        brackets = {(probe.name, clock_slew, data_slew, register.index): BRACKETS_NS[probe.check]
                    for probe in PROBES for clock_slew in clock_slews for data_slew in data_slews
                    for register in registers}
        counter = [0]
        try:
            found, calls = bisect(self.evaluate(settled, counter), brackets,
                                  steps=max(steps_for(high - low) for low, high in BRACKETS_NS.values()),
                                  resolution=RESOLUTION_NS)
        except SearchError as error:
            raise ConstraintError(f"search: {error}") from None
        tables = {}
        for register in registers:
            for probe in PROBES:
                values = [[searched_value(found[(probe.name, clock_slew, data_slew, register.index)].passing)
                           for data_slew in data_slews] for clock_slew in clock_slews]
                tables[(register.pin, probe.timing_type, probe.table)] = Table(clock_slews, data_slews, values)
        summary = {"cut": report.as_dict(),
                   "cut_sha256": hashlib.sha256(constraints.cut_path.read_bytes()).hexdigest(),
                   "fingerprint": constraints.fingerprint(),
                   "grid": constraints.grid, "clock_slews": clock_slews, "data_slews": data_slews,
                   "period_ns": constraints.period, "brackets_ns": BRACKETS_NS,
                   "registers": [dataclasses.asdict(register) for register in registers],
                   "settled_ns": {f"{registers[index].pin}/{slew}/{edge}": value
                                  for (index, slew, edge), value in settled.items()},
                   "calls": calls, "runs": self.capture.runs, "seconds": round(time.monotonic() - start, 1),
                   "tables": {"/".join(key): table.values.tolist() for key, table in tables.items()}}
        constraints.report_path.write_text(json.dumps(summary, indent=1))
        return tables, summary
