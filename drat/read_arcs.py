"""Read arcs on the read cut"""

import statistics

from . import ngspice
from .macro import PERIOD_NS
from .measure import ARC_KINDS, MeasureError, check_levels
from .stimulus import ReadStimulus
from .table import Table

# One transient a slew group, interleaved so that every transient carries fast and slow edges
SLEW_GROUPS = 2

# Peak memory of one read-cut run of the grid
PEAK_MB = 400

# Both dout arcs of a port at a corner stand or fall together
READ_ARCS = (("falling_edge", "cell_rise", "rise_transition", "access", "access_slew"),
             ("rising_edge", "cell_fall", "fall_transition", "release", "release_slew"))


class ReadArcError(Exception):
    pass


class ReadArcs:
    """Access and release delay and slew of both ports over the read grid, from the read cut."""

    def __init__(self, macro):
        self.macro = macro

    def decks(self, columns):
        """[(run folder, measure names, measures)], one deck a slew group, written to their run folders."""
        macro = self.macro
        ports = macro.ports(columns)
        storage_lines = macro.storage_lines()
        jobs = []
        for number, slews in enumerate(ngspice.interleave(macro.grid.slews, SLEW_GROUPS)):
            stimulus = ReadStimulus(ports, slews, macro.grid.loads, macro.corner.vdd, macro.levels(),
                                    period=PERIOD_NS, high=PERIOD_NS / 2, readback=True)
            title = f"{macro.macro.name} {macro.corner.name} slews {', '.join(map(str, slews))} ns"
            deck, measures = macro.read_deck(stimulus, macro.cut_path, storage_lines, title)
            folder = ngspice.write_run(macro.folder / "runs" / f"read{number}", deck)
            jobs.append((folder, [measure.name for measure in measures], measures))
        return jobs

    def tables(self, jobs, results):
        """{(port, kind): Table} from the mean over the bits measured at each grid point, and the spread."""
        grid = self.macro.grid
        samples = {}
        for (folder, _, measures), result in zip(jobs, results):
            try:
                check_levels(result.values, measures, self.macro.corner.vdd)
            except MeasureError as error:
                raise ReadArcError(f"{folder}: {error}") from None
            for measure in measures:
                if measure.kind not in ARC_KINDS:
                    continue
                value = result.values[measure.name.lower()]
                if value <= 0:
                    raise ReadArcError(f"{folder}: {measure.name} is {value:g} s, not a positive time")
                key = (measure.port, measure.kind, measure.slew, measure.load)
                samples.setdefault(key, []).append((value * 1e9, measure.bit))
        tables, spread = {}, {}
        for port in (0, 1):
            for _, _, _, kind, slew_kind in READ_ARCS:
                for name in (kind, slew_kind):
                    values = []
                    for slew in grid.slews:
                        row = []
                        for load in grid.loads:
                            found = samples.get((port, name, slew, load))
                            if not found:
                                raise ReadArcError(f"no {name} sample of port {port} at {slew} ns, {load} pF")
                            numbers = [value for value, _ in found]
                            row.append(statistics.fmean(numbers))
                            spread[(port, name, slew, load)] = (min(numbers), max(numbers), len(numbers))
                        values.append(row)
                    tables[(port, name)] = Table(grid.slews, grid.loads, values)
        return tables, spread

    def run(self, columns):
        """(tables, spread, run summaries) of the grid on the read cut, which must be written already."""
        jobs = self.decks(columns)
        results = ngspice.run_all([(folder, expected) for folder, expected, _ in jobs], peak_mb=PEAK_MB)
        tables, spread = self.tables(jobs, results)
        return tables, spread, [result.summary() for result in results]
