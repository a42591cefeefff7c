"""Read-arc characterisation"""

import dataclasses
import json
import statistics
import string
from pathlib import Path

from . import ngspice
from .compile import Compiler
from .cut import column_map, write_cut
from .header import max_clock_slew, read_cell_library_header, read_macro_header
from .kit import Kit
from .measure import ARC_KINDS, MeasureError, check_levels
from .liberty import LibraryModel, Pin, TimingArc, write_liberty
from .netlist import Netlist
from .numerics import NumericsError, read_setting
from .stimulus import Port, ReadStimulus
from .table import Table

DECK = Path(__file__).parent / "decks" / "read.sp"
INSTANCE = "xsram"

# Grid points added to the kit's own indices, toward what a placed design sees. The loads between the
# kit's own halve each interval on a log scale, because the access slew bends with load and a linear
# interpolation over the kit's intervals missed the full macro by up to 16 %.
EXTRA_SLEWS = (0.3,)
EXTRA_LOADS = (0.00345, 0.0138, 0.0525, 0.1)


# One transient a slew group; the groups run in parallel
SLEW_GROUPS = 2
PERIOD_NS = 10.0

# Both dout arcs of a port at a corner stand or fall together
READ_ARCS = (("falling_edge", "cell_rise", "rise_transition", "access", "access_slew"),
             ("rising_edge", "cell_fall", "fall_transition", "release", "release_slew"))


class CharacterizeError(Exception):
    pass


@dataclasses.dataclass
class Grid:
    slews: list
    loads: list


def kit_grid(header, pin="dout0", related="clk0"):
    """The kit's own indices of the access arc's table."""
    key = (pin, related, "falling_edge", "cell_rise")
    if key not in header.kit_tables:
        raise CharacterizeError(f"the kit Liberty has no {pin} falling_edge cell_rise table")
    index_1, index_2, _ = header.kit_tables[key]
    return list(index_1), list(index_2)


def read_grid(header, cell_header):
    """Clock slew by load: the kit's indices, the extra points, and the cell library's slew limit last."""
    kit_slews, kit_loads = kit_grid(header)
    last_slew = round(max_clock_slew(header, cell_header), 6)
    slews = sorted(set(kit_slews) | set(EXTRA_SLEWS) | {last_slew})
    if slews[-1] != last_slew:
        raise CharacterizeError(f"a slew index lies above the limit {last_slew} ns")
    loads = sorted(set(kit_loads) | set(EXTRA_LOADS))
    return Grid(slews, loads)


def leave_out_rows(pending_path, cell, corner):
    """Arcs that the pending list holds out of the library: {(pin, timing_type): reason}."""
    path = Path(pending_path)
    if not path.is_file():
        raise CharacterizeError(f"no pending list at {path}")
    prefix = f"arc:{cell}/{corner}/"
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key.startswith(prefix):
            parts = key[len(prefix):].split("/")
            if len(parts) != 2:
                raise CharacterizeError(f"{path}: arc row {key} is not {prefix}PIN/TIMING_TYPE")
            found[tuple(parts)] = reason.strip()
    return found


def pin_nodes(ports):
    return {pin: pin.replace("[", "_").replace("]", "") for pin in ports}


def slew_groups(slews, count=SLEW_GROUPS):
    """Interleaved groups, so every transient carries fast and slow edges."""
    return [slews[start::count] for start in range(count) if slews[start::count]]


class Characterizer:
    def __init__(self, macro_name, corner_name, build="build", kit_root=None, rows=(127, 0)):
        self.kit = Kit(kit_root)
        self.macro = self.kit.macro(macro_name)
        self.corner = self.kit.corner(corner_name)
        self.build = Path(build)
        self.header = read_macro_header(self.kit.macro_liberty(macro_name))
        self.cell_header = read_cell_library_header(self.kit.cell_library(corner_name))
        self.grid = read_grid(self.header, self.cell_header)
        self.rows = {0: rows[0], 1: rows[1]}
        self.netlist_path = self.kit.macro_netlist(macro_name)
        self._netlist = None
        try:
            self.setting = read_setting(self.corner.name)
        except NumericsError as error:
            raise CharacterizeError(str(error)) from None

    @property
    def netlist(self):
        if self._netlist is None:
            self._netlist = Netlist.read(self.netlist_path)
        return self._netlist

    @property
    def ports_list(self):
        return self.netlist.subckt(self.macro.name).ports

    def columns(self):
        """{port: {column: (bit, select)}} traced from the column multiplexers."""
        devices = list(self.netlist.flatten(self.macro.name))
        columns = {port: column_map(devices, port) for port in (0, 1)}
        if columns[0] != columns[1]:
            raise CharacterizeError("the two ports' column multiplexers differ")
        return columns

    def pattern(self, columns):
        """Stored bit of a kept row at a column: 1 where bit + select is even."""
        def stored(row, column):
            bit, select = columns[0][column]
            return int((bit + select) % 2 == 0)
        return stored

    @property
    def cut_path(self):
        return self.build / self.corner.name / f"{self.macro.name}.sp"

    def make_cut(self):
        """Write the read cut with this corner's cards, and return it with the ports' column maps."""
        columns = self.columns()
        compiler = Compiler(self.corner.section, self.kit.root)
        cut, report = write_cut(self.netlist_path, self.macro.name, self.macro.supplies,
                                sorted(set(self.rows.values())), self.pattern(columns), compiler, self.cut_path)
        return cut, report, columns

    def levels(self):
        thresholds = self.header.thresholds
        if thresholds.input_rise != thresholds.input_fall or thresholds.output_rise != thresholds.output_fall:
            raise CharacterizeError("rise and fall delay thresholds differ, which the deck does not measure")
        return {"input": thresholds.input_fall, "output": thresholds.output_rise,
                "slew_lower": thresholds.slew_lower_rise, "slew_upper": thresholds.slew_upper_rise}

    def ports(self, columns):
        address_bits = self.header.width("addr0")
        return [Port(0, self.rows[0], columns[0], self.macro.bits, address_bits, True),
                Port(1, self.rows[1], columns[1], self.macro.bits, address_bits, False)]

    def stage_nodes(self):
        """Selected word line and sense enable of each port, as ngspice names them below the instance."""
        return {port: {"word_line": f"{INSTANCE}.xbank0.wl_{port}_{row}", "sense_enable": f"{INSTANCE}.s_en{port}"}
                for port, row in self.rows.items()}

    def instance_line(self):
        nodes = pin_nodes(self.ports_list)
        supplies = set(self.macro.supplies)
        return f"{INSTANCE} " + " ".join(pin if pin in supplies else nodes[pin] for pin in self.ports_list) \
            + f" {self.macro.name}"

    def storage_lines(self, card=".ic"):
        """card lines that set the kept rows' storage nodes, from the cut's report."""
        sidecar = self.cut_path.with_suffix(".json")
        if not self.cut_path.is_file() or not sidecar.is_file():
            raise CharacterizeError(f"no read cut at {self.cut_path}, make the cut first")
        storage = json.loads(sidecar.read_text())["storage"]
        return [f"{card} v({INSTANCE}.{node})={level * self.corner.vdd:.6g}" for node, level in storage.items()]

    def deck(self, stimulus, netlist, storage, title, extra_saved=(), setting=None):
        """Deck text of one read transient; storage holds the lines that set the stored data.

        setting replaces the corner's own transient setting, for the step study alone.
        """
        setting = setting or self.setting
        nodes = pin_nodes(self.ports_list)
        instance = self.instance_line()
        lines, measures = stimulus.measures(nodes)
        saved = sorted({nodes[f"clk{port.number}"] for port in stimulus.ports}
                       | {nodes[f"dout{port.number}[{bit}]"] for port in stimulus.ports for bit in range(port.bits)}
                       | set(extra_saved))
        deck = string.Template(DECK.read_text()).substitute(
            title=title, models=self.kit.models_library(), section=self.corner.section,
            netlist=Path(netlist).resolve(), temperature=self.corner.temperature,
            power=self.macro.supplies[0], ground=self.macro.supplies[1], vdd=self.corner.vdd,
            instance=instance, sources="\n".join(stimulus.sources(nodes)),
            loads="\n".join(stimulus.load_lines(nodes)), storage="\n".join(storage),
            measures="\n".join(lines), options=setting.options(), tran=setting.tran(stimulus.stop),
            saved=" ".join(f"v({node})" for node in saved))
        return deck, measures

    def decks(self, cut, columns):
        vdd = self.corner.vdd
        ports = self.ports(columns)
        storage_lines = self.storage_lines()
        jobs = []
        for number, slews in enumerate(slew_groups(self.grid.slews)):
            stimulus = ReadStimulus(ports, slews, self.grid.loads, vdd, self.levels(),
                                    period=PERIOD_NS, high=PERIOD_NS / 2, readback=True)
            title = f"{self.macro.name} {self.corner.name} slews {', '.join(map(str, slews))} ns"
            deck, measures = self.deck(stimulus, self.cut_path, storage_lines, title)
            folder = ngspice.write_run(self.build / self.corner.name / "runs" / f"read{number}", deck)
            jobs.append((folder, [measure.name for measure in measures], measures))
        return jobs

    def tables(self, results):
        """{port: {kind: Table}} from the mean over the bits measured at each grid point."""
        samples = {}
        for (folder, _, measures), result in zip(self.jobs, results):
            try:
                check_levels(result.values, measures, self.corner.vdd)
            except MeasureError as error:
                raise CharacterizeError(f"{folder}: {error}") from None
            for measure in measures:
                if measure.kind not in ARC_KINDS:
                    continue
                value = result.values[measure.name.lower()]
                if value <= 0:
                    raise CharacterizeError(f"{folder}: {measure.name} is {value:g} s, not a positive time")
                key = (measure.port, measure.kind, measure.slew, measure.load)
                samples.setdefault(key, []).append((value * 1e9, measure.bit))
        tables, spread = {}, {}
        for port in (0, 1):
            for _, _, _, kind, slew_kind in READ_ARCS:
                for name in (kind, slew_kind):
                    values = []
                    for slew in self.grid.slews:
                        row = []
                        for load in self.grid.loads:
                            found = samples.get((port, name, slew, load))
                            if not found:
                                raise CharacterizeError(f"no {name} sample of port {port} at {slew} ns, {load} pF")
                            numbers = [value for value, _ in found]
                            mean = statistics.fmean(numbers)
                            row.append(mean)
                            spread[(port, name, slew, load)] = (min(numbers), max(numbers), len(numbers))
                        values.append(row)
                    tables[(port, name)] = Table(self.grid.slews, self.grid.loads, values)
        return tables, spread

    def model(self, tables, command, left_out, capacitances, constraints=None, data_limit=None):
        """constraints: ({pin: [TimingArc]}, {bus: {bit: [TimingArc]}}) of the setup and hold arcs.

        data_limit is the last data slew of the constraint tables, which becomes the max_transition of every
        input but the clocks.
        """
        whole, by_bit = constraints if constraints is not None else ({}, {})
        header = self.header
        pins, notes = [], []
        for info in header.pins:
            pin = Pin(info.name, info.direction, bus_type=info.bus_type, clock=info.clock)
            if info.clock or info.direction == "input":
                pin.max_transition = self.grid.slews[-1] if info.clock or data_limit is None else data_limit
                if info.name not in capacitances:
                    raise CharacterizeError(f"no capacitance of input pin {info.name}")
                rise, fall = capacitances[info.name]["rise"], capacitances[info.name]["fall"]
                pin.rise_capacitance, pin.fall_capacitance = rise, fall
                pin.capacitance = (rise + fall) / 2
            if info.name.startswith("dout"):
                port = int(info.name[-1])
                pin.max_capacitance = self.grid.loads[-1]
                pin.memory_read = f"addr{port}"
                dropped = [arc for arc in READ_ARCS if (info.name, arc[0]) in left_out]
                # Write both read arcs or neither, so STA never sees a release without its access
                if not dropped:
                    for timing_type, delay, transition, kind, slew_kind in READ_ARCS:
                        arc = TimingArc(f"clk{port}", timing_type, {
                            delay: tables[(port, kind)], transition: tables[(port, slew_kind)]},
                            timing_sense="non_unate")
                        # The release was measured with the port selected in the cycle that the edge starts
                        if timing_type == "rising_edge":
                            arc.when, arc.sdf_cond = f"!csb{port}", f"csb{port} == 1'b0"
                        pin.arcs.append(arc)
                    notes += [f"{info.name} falling_edge: measured on a read that follows a read of the "
                              f"opposite word in the same row.",
                              f"{info.name} rising_edge: measured with the port selected in the next cycle "
                              f"(when !csb{port}). After a deselected cycle dout is not modelled."]
            if info.name.startswith("din"):
                port = int(info.name[-1])
                pin.memory_write = (f"addr{port}", f"clk{port}")
            pin.arcs += whole.get(info.name, [])
            pin.bit_arcs = dict(by_bit.get(info.name, {}))
            pins.append(pin)
        if missing := (set(whole) | set(by_bit)) - {info.name for info in header.pins}:
            raise CharacterizeError(f"constraint arcs for pins the macro lacks: {sorted(missing)}")
        return LibraryModel(name=f"{self.macro.name}__{self.corner.name}", cell=self.macro.name,
                            corner=self.corner, header=header, pins=pins, command=command, notes=notes)

    def run(self, command, pending="signoff/pending", constraint_grid="full", reuse_constraints=False):
        left_out = leave_out_rows(pending, self.macro.name, self.corner.name)
        cut, cut_report, columns = self.make_cut()
        print(f"characterize: cut {cut_report.devices_full} kit devices to {cut_report.devices_cut} lines", flush=True)
        self.jobs = self.decks(cut, columns)
        results = ngspice.run_all([(folder, expected) for folder, expected, _ in self.jobs], peak_mb=400)
        tables, spread = self.tables(results)

        # Measure input capacitance on the same cut; capacitance imports this module, so it is loaded here
        from .capacitance import bus_values, measure
        pin_capacitance = measure(self)
        capacitances = bus_values(pin_capacitance)

        # Search setup and hold on the capture cut, or take the search that drat constraints wrote
        from .constraint import Constraints, arcs_by_pin
        constraints = Constraints(self, constraint_grid)
        if reuse_constraints:
            constraint_tables, constraint_report = constraints.load()
        else:
            constraint_tables, constraint_report = constraints.run()
        whole, by_bit, split = arcs_by_pin(constraint_tables, constraints.registers)
        print(f"characterize: setup and hold from {constraint_report['calls']} calls, {len(constraint_report['runs'])} "
              f"runs, {constraint_report['seconds']:.0f} s; written bit by bit: {', '.join(split) or 'none'}", flush=True)

        library = self.build / "lib" / self.corner.name / f"{self.macro.name}__{self.corner.name}.lib"
        write_liberty(self.model(tables, command, left_out, capacitances, (whole, by_bit), constraints.data_slews[-1]),
                      library)
        report = {
            "macro": self.macro.name, "corner": self.corner.name, "cut": cut_report.as_dict(),
            "grid": dataclasses.asdict(self.grid),
            "runs": [result.summary() for result in results],
            "left_out": {"/".join(key): reason for key, reason in left_out.items()},
            "capacitance": {"pins": pin_capacitance, "buses": capacitances},
            "constraints": {"grid": constraint_grid, "reused": reuse_constraints, "buses_by_bit": split,
                            "calls": constraint_report["calls"], "seconds": constraint_report["seconds"]},
            "tables": {f"dout{port}/{kind}": table.values.tolist() for (port, kind), table in tables.items()},
            "spread": {f"dout{port}/{kind}/{slew}/{load}": list(value)
                       for (port, kind, slew, load), value in spread.items()},
        }
        report_path = self.build / self.corner.name / "characterize.json"
        report_path.write_text(json.dumps(report, indent=1, default=float))
        return library, report
