"""The macro at a corner"""

import dataclasses
import json
import string
from pathlib import Path

from .compile import Compiler, compile_netlist
from .cut import ReadCut, column_map, node_name, write_cut
from .header import max_clock_slew, read_cell_library_header, read_macro_header
from .kit import Kit
from .netlist import Netlist
from .numerics import NumericsError, read_setting
from .stimulus import Port

DECKS = Path(__file__).parent / "decks"
READ_DECK = DECKS / "read.sp"
INSTANCE = "xsram"

# Period of every read cycle, with the clock high for half of it
PERIOD_NS = 10.0

# Clock high and low time of the read tables' decks at each corner, from the read-history study's grid decks
# (2026-12-24): the slowest release and the slowest access, each as its 50 % time plus its whole slew, which bounds
# the time at which a monotonic edge passes the slew threshold, rounded up to 0.5 ns. At ss 0.5 ns more goes on
# each, because the study's 5 ns high time left the releases into a read of a 1 and the accesses after them
# undecided at 0.1 pF. At tt each phase is 0.5 ns longer, because the deck at 0.3 ns stopped with 'Timestep too
# small' on port 1's address source where the address changed 2.6 to 3.0 ns after a falling edge, as the sense
# amplifier fires (6.0 ns with 5.0, 5.5 or 6.0 ns, and with itl4=100); with 6.5 and 5.5 ns it changes 2.5 ns after.
CLOCK_PHASES_NS = {"tt_025C_1v80": (6.5, 5.5), "ss_100C_1v60": (11.5, 8.5), "ff_n40C_1v95": (3.5, 4.0)}

# Grid points added to the kit's own indices, toward what a placed design sees. The loads between the
# kit's own halve each interval on a log scale, because the access slew bends with load and a linear
# interpolation over the kit's intervals missed the full macro by up to 16 %.
EXTRA_SLEWS = (0.3,)
EXTRA_LOADS = (0.00345, 0.0138, 0.0525, 0.1)

# Storage holds of the decks that start from an operating point
HOLD_MODEL = "storage_hold"
HOLD_NODE = "hold"
HOLD_ON_OHM = 100
HOLD_OFF_OHM = 1e12
HOLD_OPEN_PS = 1

# Peak memory of one run, above the 582 MB and 152 MB measured at tt
FULL_PEAK_MB = 800
CUT_PEAK_MB = 250


class MacroError(Exception):
    pass


@dataclasses.dataclass
class Grid:
    slews: list
    loads: list


def kit_grid(header, pin="dout0", related="clk0"):
    """The kit's own indices of the access arc's table."""
    key = (pin, related, "falling_edge", "cell_rise")
    if key not in header.kit_tables:
        raise MacroError(f"the kit Liberty has no {pin} falling_edge cell_rise table")
    index_1, index_2, _ = header.kit_tables[key]
    return list(index_1), list(index_2)


def read_grid(header, cell_header):
    """Clock slew by load: the kit's indices, the extra points, and the cell library's slew limit last."""
    kit_slews, kit_loads = kit_grid(header)
    last_slew = round(max_clock_slew(header, cell_header), 6)
    slews = sorted(set(kit_slews) | set(EXTRA_SLEWS) | {last_slew})
    if slews[-1] != last_slew:
        raise MacroError(f"a slew index lies above the limit {last_slew} ns")
    loads = sorted(set(kit_loads) | set(EXTRA_LOADS))
    return Grid(slews, loads)


def pin_nodes(ports):
    return {pin: pin.replace("[", "_").replace("]", "") for pin in ports}


def hold_lines(nodes, supplies):
    """Storage holds: a switch from each node to its rail, closed for the operating point and open from 1 ps.

    ngspice's .ic and .nodeset clear a matrix row by a search over every node of the circuit, for each held
    node and in each iteration, so 16,642 of them kept the full macro's operating point from finishing in
    ten minutes. A .nodeset is also lost when the operating point falls back to gmin stepping, after which a
    kept row of the cut read back ones in every bit.
    """
    if not nodes:
        raise MacroError("no storage node to hold")
    power, ground = supplies[0], supplies[1]
    lines = [f".model {HOLD_MODEL} sw vt=0.5 vh=0.1 ron={HOLD_ON_OHM:g} roff={HOLD_OFF_OHM:g}",
             f"V{HOLD_NODE} {HOLD_NODE} 0 PWL(0 1 {HOLD_OPEN_PS:g}p 0)"]
    for number, (node, level) in enumerate(nodes.items()):
        if level not in (0, 1):
            raise MacroError(f"storage node {node} has level {level}, not 0 or 1")
        lines.append(f"Shold{number} {INSTANCE}.{node_name(node)} {power if level else ground} {HOLD_NODE} 0 "
                     f"{HOLD_MODEL}")
    return lines


class Macro:
    """One macro of the kit at one corner: its headers, netlists, kept rows and what every deck needs of them."""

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
        self._full_files = None
        try:
            self.setting = read_setting(self.corner.name)
        except NumericsError as error:
            raise MacroError(str(error)) from None

    @property
    def phases(self):
        """(high, low) clock time of the read tables' decks at this corner, ns."""
        if self.corner.name not in CLOCK_PHASES_NS:
            raise MacroError(f"no clock phases for corner {self.corner.name}; set them from its read-history study")
        return CLOCK_PHASES_NS[self.corner.name]

    @property
    def folder(self):
        """Build folder of this corner."""
        return self.build / self.corner.name

    @property
    def library_path(self):
        return self.build / "lib" / self.corner.name / f"{self.macro.name}__{self.corner.name}.lib"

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
            raise MacroError("the two ports' column multiplexers differ")
        return columns

    def pattern(self, columns):
        """Stored bit of a kept row at a column: 1 where bit + select is even."""
        def stored(row, column):
            bit, select = columns[0][column]
            return int((bit + select) % 2 == 0)
        return stored

    def levels(self):
        thresholds = self.header.thresholds
        if thresholds.input_rise != thresholds.input_fall or thresholds.output_rise != thresholds.output_fall:
            raise MacroError("rise and fall delay thresholds differ, which the deck does not measure")
        return {"input": thresholds.input_fall, "output": thresholds.output_rise,
                "slew_lower": thresholds.slew_lower_rise, "slew_upper": thresholds.slew_upper_rise}

    # Netlists

    @property
    def cut_path(self):
        return self.folder / f"{self.macro.name}.sp"

    def make_cut(self):
        """Write the read cut with this corner's cards, and return it with the ports' column maps."""
        columns = self.columns()
        compiler = Compiler(self.corner.section, self.kit.root)
        addressed = {port.number: port.address(0) for port in self.ports(columns)}
        cut, report = write_cut(self.netlist_path, self.macro.name, self.macro.supplies,
                                sorted(set(self.rows.values())), self.pattern(columns), compiler, self.cut_path,
                                addressed=addressed)
        return cut, report, columns

    @property
    def full_files(self):
        """The compiled full macro of this corner: a file that includes its cards and netlist, then those two.

        The macro is compiled on first use, once.
        """
        if self._full_files is None:
            out = self.build / "compiled"
            paths = compile_netlist(self.netlist_path, out, sections=(self.corner.section,), kit_root=self.kit.root)
            wrapper = out / self.corner.section / f"{self.macro.name}.full.sp"
            wrapper.write_text(f"* Compiled full macro {self.macro.name}, section {self.corner.section}, "
                               f"written by DRAT\n"
                               f".include \"{paths[self.corner.section].resolve()}\"\n"
                               f".include \"{paths['netlist'].resolve()}\"\n")
            self._full_files = [wrapper, paths[self.corner.section], paths["netlist"]]
        return self._full_files

    def full_netlist(self):
        return self.full_files[0]

    def netlist_of(self, netlist_kind):
        """(netlist path, peak memory of one run) of the full macro or the read cut."""
        if netlist_kind == "full":
            return self.full_netlist(), FULL_PEAK_MB
        if netlist_kind == "cut":
            if not self.cut_path.is_file():
                raise MacroError(f"no read cut at {self.cut_path}; run drat characterize or drat cut first")
            return self.cut_path, CUT_PEAK_MB
        raise MacroError(f"unknown netlist {netlist_kind}")

    # What a deck places

    def ports(self, columns):
        address_bits = self.header.width("addr0")
        return [Port(0, self.rows[0], columns[0], self.macro.bits, address_bits, True),
                Port(1, self.rows[1], columns[1], self.macro.bits, address_bits, False)]

    def stage_nodes(self):
        """Selected word line and sense enable of each port, as ngspice names them below the instance."""
        return {port: {"word_line": f"{INSTANCE}.xbank0.wl_{port}_{row}", "sense_enable": f"{INSTANCE}.s_en{port}"}
                for port, row in self.rows.items()}

    def instance_line(self, ports=None, cell=None):
        """The macro's instance, or with ports and cell that of another cut of it, such as the capture cut."""
        ports = self.ports_list if ports is None else ports
        nodes = pin_nodes(ports)
        supplies = set(self.macro.supplies)
        return f"{INSTANCE} " + " ".join(pin if pin in supplies else nodes[pin] for pin in ports) \
            + f" {cell or self.macro.name}"

    def storage_lines(self, card=".ic"):
        """card lines that set the kept rows' storage nodes, from the cut's report."""
        sidecar = self.cut_path.with_suffix(".json")
        if not self.cut_path.is_file() or not sidecar.is_file():
            raise MacroError(f"no read cut at {self.cut_path}, make the cut first")
        storage = json.loads(sidecar.read_text())["storage"]
        return [f"{card} v({INSTANCE}.{node})={level * self.corner.vdd:.6g}" for node, level in storage.items()]

    def storage_holds(self, netlist_kind, columns, pattern=None):
        """Switches that tie every storage node of the netlist to its stored rail for the operating point.

        pattern ((row, column) -> bit) replaces the kept rows' pattern; the folded rows keep their level.
        """
        cut = ReadCut(self.netlist, self.macro.name, self.macro.supplies, sorted(set(self.rows.values())),
                      pattern or self.pattern(columns))
        nodes = cut.all_storage_nodes() if netlist_kind == "full" else cut.storage_nodes()
        return hold_lines(nodes, self.macro.supplies)

    # Deck text

    def render(self, template, netlist, instance=None, **fields):
        """Deck text from a template, with the kit, corner, supplies, netlist and instance filled in."""
        return string.Template(Path(template).read_text()).substitute(
            models=self.kit.models_library(), section=self.corner.section, netlist=Path(netlist).resolve(),
            temperature=self.corner.temperature, power=self.macro.supplies[0], ground=self.macro.supplies[1],
            vdd=self.corner.vdd, instance=instance or self.instance_line(), **fields)

    def read_deck(self, stimulus, netlist, storage, title, extra_saved=(), setting=None):
        """(deck text, measures) of one read transient; storage holds the lines that set the stored data.

        setting replaces the corner's own transient setting, for the step study alone.
        """
        setting = setting or self.setting
        nodes = pin_nodes(self.ports_list)
        lines, measures = stimulus.measures(nodes)
        saved = sorted({nodes[f"clk{port.number}"] for port in stimulus.ports}
                       | {nodes[f"dout{port.number}[{bit}]"] for port in stimulus.ports for bit in range(port.bits)}
                       | set(extra_saved))
        deck = self.render(READ_DECK, netlist, title=title, sources="\n".join(stimulus.sources(nodes)),
                           loads="\n".join(stimulus.load_lines(nodes)), storage="\n".join(storage),
                           measures="\n".join(lines), options=setting.options(), tran=setting.tran(stimulus.stop),
                           saved=" ".join(f"v({node})" for node in saved))
        return deck, measures
