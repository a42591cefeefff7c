"""Read cut of an SRAM macro"""

import collections
import dataclasses
import json
import re
from pathlib import Path

from .netlist import Netlist, NetlistError

# Storage nodes of each kit cell, by local net name. "bit" follows the stored data, "not" its complement, and a
# number is a level that the cell holds whatever is stored.
CELL_KINDS = {
    "sky130_fd_bd_sram__openram_dp_cell": {"q": "bit", "q_bar": "not"},
    "sky130_fd_bd_sram__openram_dp_cell_replica": {"q": 0},
    "sky130_fd_bd_sram__openram_dp_cell_dummy": None,
}
WORD_LINE_PORTS = ("wl0", "wl1")
ROW_LINE = re.compile(r"(?:.*\.)?wl_(\d+)_(\d+)$")
BIT_LINE = re.compile(r"xbank0\.bl_0_(\d+)$")

# Row decoder and word-line driver of one row on one port, by device path, and the port's address decoder
ROW_GATE = re.compile(r"xbank0\.xport_address(\d+)\.(?:xrow_decoder\.xdec_and_|xwordline_driver\.xwl_driver_and)(\d+)\.")
PORT_ADDRESS = "xbank0.xport_address{port}."
ROW_ADDRESS = r"a{port}\[(\d+)\]"
WORD_LINE_ENABLE = "wl_en{port}"
DECODED = "xbank0.xport_address{port}.dec_out_{row}"


class CutError(Exception):
    pass


@dataclasses.dataclass
class Cell:
    path: str
    kind: str
    ports: dict
    row: int = None
    column: int = None

    def word_lines(self):
        return [self.ports[port] for port in WORD_LINE_PORTS]


@dataclasses.dataclass
class CutReport:
    macro: str
    rows: list
    devices_full: int
    devices_cut: int
    kept_cells: int
    folded_cells: int
    merged_lines: int
    background: int
    folded_row_gates: int = 0

    def as_dict(self):
        return dataclasses.asdict(self)


def find_cells(netlist, top):
    """Every bit, replica and dummy cell below top, with the global nets on its ports."""
    found = [Cell(path, kind, ports) for path, kind, ports in find_instances(netlist, top, CELL_KINDS)]
    for cell in found:
        rows = {int(match[2]) for net in cell.word_lines() if (match := ROW_LINE.match(net))}
        if len(rows) > 1:
            raise CutError(f"{cell.path} sits on the word lines of rows {sorted(rows)}")
        cell.row = rows.pop() if rows else None
        if match := BIT_LINE.match(cell.ports.get("bl0", "")):
            cell.column = int(match[1])
    return found


def live_word_lines(cells, rows):
    """Word lines that can rise: those of the kept rows on either port, and every word line that is no row's."""
    nets = set()
    for cell in cells:
        for net in cell.word_lines():
            match = ROW_LINE.match(net)
            if (match and int(match[2]) in rows) or (not match and not is_supply(net)):
                nets.add(net)
    return nets


def is_supply(net):
    return net in ("vccd1", "vssd1", "vdd", "gnd")


def column_map(devices, port):
    """{column: (bit, select)} of one port, traced from the column multiplexer's devices."""
    bit_line = re.compile(rf"xbank0\.bl_{port}_(\d+)$")
    output = re.compile(rf"xbank0\.xport_data{port}\.bl_out_(\d+)$")
    select = re.compile(rf"xbank0\.sel{port}_(\d+)$")
    found = {}
    for device in devices:
        drain, gate, source, _ = device.nodes
        for column, bit in ((bit_line.match(drain), output.match(source)), (bit_line.match(source), output.match(drain))):
            if column and bit:
                chosen = select.match(gate)
                if not chosen:
                    raise CutError(f"{device.path}: gate {gate} is no column select")
                found[int(column[1])] = (int(bit[1]), int(chosen[1]))
    if not found:
        raise CutError(f"port {port}: no column multiplexer found")
    return found


class ReadCut:
    """Kept rows whole, every other cell folded onto the supplies and merged."""

    def __init__(self, netlist, macro, supplies, rows, pattern, background=0, addressed=None):
        """addressed ({port: address}) folds the row decoders and word-line drivers of the rows that are not kept,
        at the levels they hold while each port reads its address."""
        self.netlist, self.macro, self.rows = netlist, macro, sorted(set(rows))
        self.power, self.ground = supplies
        self.pattern, self.background = pattern, background
        self.addressed = addressed or {}
        self.cells = find_cells(netlist, macro)
        rows_present = {cell.row for cell in self.cells if cell.row is not None}
        if missing := set(self.rows) - rows_present:
            raise CutError(f"{macro} has no row {sorted(missing)}")
        self.live = live_word_lines(self.cells, set(self.rows))

    def kept(self, cell):
        return any(net in self.live for net in cell.word_lines())

    def stored(self, cell):
        """The data bit that a cell holds: the pattern in kept rows, the background elsewhere."""
        if cell.row in self.rows and cell.column is not None:
            return self.pattern(cell.row, cell.column)
        return self.background

    def level(self, cell, local):
        role = CELL_KINDS[cell.kind][local]
        bit = self.stored(cell)
        value = role if isinstance(role, int) else (bit if role == "bit" else 1 - bit)
        return self.power if value else self.ground

    def fold_map(self, cell):
        """{net: supply} for one folded cell: storage nodes to their levels, word lines to ground."""
        storage = CELL_KINDS[cell.kind]
        if storage is None:
            raise CutError(f"{cell.path}: a {cell.kind} cell has no stated storage level and can't be folded")
        mapping = {f"{cell.path}.{local}": self.level(cell, local) for local in storage}
        for net in cell.word_lines():
            mapping[net] = self.ground
        return mapping

    def storage_nodes(self):
        """{node: level (0 or 1)} of every kept cell's storage nodes, for the deck's .ic."""
        nodes = {}
        for cell in self.cells:
            if self.kept(cell) and CELL_KINDS[cell.kind]:
                for local in CELL_KINDS[cell.kind]:
                    nodes[f"{cell.path}.{local}"] = int(self.level(cell, local) == self.power)
        return nodes

    def all_storage_nodes(self):
        """{node: level (0 or 1)} of the storage nodes of every cell that has them, folded or kept."""
        nodes = {}
        for cell in self.cells:
            for local in CELL_KINDS[cell.kind] or ():
                nodes[f"{cell.path}.{local}"] = int(self.level(cell, local) == self.power)
        return nodes

    def row_gates(self, devices):
        """{device path: port} of the row decoder and word-line driver devices of every row that is not kept."""
        found = {}
        for device in devices:
            match = ROW_GATE.match(device.path)
            if match and int(match[1]) in self.addressed and int(match[2]) not in self.rows:
                found[device.path] = int(match[1])
        return found

    def port_levels(self, devices, port):
        """{net: 0 or 1} of the port's address decoder while it decodes its address with the word lines off."""
        prefix = PORT_ADDRESS.format(port=port)
        inside = [device for device in devices if device.path.startswith(prefix)]
        if not inside:
            raise CutError(f"port {port} has no address decoder under {prefix}")
        driven = {net for device in inside for net in (device.nodes[0], device.nodes[2])}
        fixed = {}
        for net in {device.nodes[1] for device in inside} - driven - {self.power, self.ground}:
            if net == WORD_LINE_ENABLE.format(port=port):
                fixed[net] = 0
            elif match := re.fullmatch(ROW_ADDRESS.format(port=port), net):
                fixed[net] = (self.addressed[port] >> int(match[1])) & 1
            else:
                raise CutError(f"port {port}: the address decoder's input {net} has no level")
        levels = switch_levels(inside, fixed, self.power, self.ground)

        # The decoder must select the addressed row alone
        selected = sorted(int(net.rsplit("_", 1)[1]) for net, level in levels.items()
                          if level and re.fullmatch(re.escape(DECODED.format(port=port, row="")) + r"\d+", net))
        if len(selected) != 1 or selected[0] not in self.rows:
            raise CutError(f"port {port}: address {self.addressed[port]} decodes to rows {selected}, not one kept row")
        return levels

    def fold_row_gates(self, devices, folded_cells):
        """(Counter of merged device keys, devices left) with the row gates of unkept rows folded.

        A net that a device outside the folded gates still touches (a predecode line, the word-line enable) stays,
        so every folded gate keeps loading it. Every other net of a folded gate is tied to the level it holds while
        the ports read their addresses, and a net that nothing drives there goes to ground with its neighbours.
        """
        gates = self.row_gates(devices)
        if not gates:
            return collections.Counter(), devices
        levels = {}
        for port in sorted(set(gates.values())):
            levels[port] = self.port_levels(devices, port)
        outside = set()
        for device in devices:
            if device.path in gates:
                continue
            mapping = folded_cells.get(device.path, {})
            outside.update(mapping.get(node, node) for node in device.nodes)
        merged, rest = collections.Counter(), []
        for device in devices:
            port = gates.get(device.path)
            if port is None:
                rest.append(device)
                continue
            nodes = []
            for node in device.nodes:
                if node in outside or node in (self.power, self.ground):
                    nodes.append(node)
                else:
                    nodes.append(self.power if levels[port].get(node, 0) else self.ground)
            merged[merge_key(device, nodes)] += device.multiplier
        return merged, rest

    def build(self, compiler):
        """(netlist lines of the cut, report)."""
        by_path = {cell.path: cell for cell in self.cells}
        owner = re.compile(r"(.*)\.[^.]+$")
        kept_lines, merged = [], collections.Counter()
        devices = list(self.netlist.flatten(self.macro))
        folded_cells = {}
        for device in devices:
            cell = by_path.get(owner.match(device.path)[1])
            if cell is not None and not self.kept(cell):
                folded_cells[device.path] = self.fold_map(cell)
        merged, devices_left = self.fold_row_gates(devices, folded_cells)
        folded_row_gates = len(devices) - len(devices_left)
        total = folded_row_gates
        for device in devices_left:
            total += 1
            cell = by_path.get(owner.match(device.path)[1])
            if cell is None or self.kept(cell):
                kept_lines.append(compiler.mosfet(device.path, device.nodes, device.model, device.params, device.multiplier))
                continue
            mapping = self.fold_map(cell)
            drain, gate, source, body = (mapping.get(node, node) for node in device.nodes)
            if any(node.startswith(f"{cell.path}.") for node in (drain, gate, source, body)):
                raise CutError(f"{device.path}: a net inside a folded cell is not tied")
            merged[merge_key(device, (drain, gate, source, body))] += device.multiplier

        merged_lines = []
        for number, ((model, params, drain, gate, source, body), count) in enumerate(sorted(merged.items())):
            merged_lines.append(compiler.mosfet(f"fold{number}", [drain, gate, source, body], model, dict(params), count))
        report = CutReport(
            macro=self.macro, rows=self.rows, devices_full=total, devices_cut=len(kept_lines) + len(merged_lines),
            kept_cells=sum(self.kept(cell) for cell in self.cells),
            folded_cells=sum(not self.kept(cell) for cell in self.cells),
            merged_lines=len(merged_lines), background=self.background, folded_row_gates=folded_row_gates)
        return kept_lines + merged_lines, report


def merge_key(device, nodes):
    """Devices of one model, size and terminal nets share a key; drain and source are interchangeable."""
    drain, gate, source, body = nodes
    drain, source = sorted((drain, source))
    params = tuple(sorted((key, value) for key, value in device.params.items() if key != "m"))
    return device.model, params, drain, gate, source, body


def polarity(device):
    """The gate level at which a device conducts: 1 for an n device, 0 for a p device."""
    if "pfet" in device.model:
        return 0
    if "nfet" in device.model:
        return 1
    raise CutError(f"{device.path}: model {device.model} is neither an n nor a p device")


def switch_levels(devices, fixed, power, ground):
    """{net: 0 or 1} of static CMOS logic with its inputs fixed, from the devices that conduct.

    An n device conducts with its gate at 1 and a p device with its gate at 0, and every net joined to a rail or
    a fixed net through conducting devices takes that level. A conducting path between two levels is an error.
    """
    levels = dict(fixed) | {power: 1, ground: 0}
    nets = {net for device in devices for net in device.nodes} | set(levels)
    while True:
        parent = {net: net for net in nets}

        def find(net):
            while parent[net] != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        for device in devices:
            gate = levels.get(device.nodes[1])
            if gate is None:
                continue
            if gate == polarity(device):
                parent[find(device.nodes[0])] = find(device.nodes[2])
        groups = {}
        for net, level in levels.items():
            groups.setdefault(find(net), set()).add(level)
        if conflicts := [root for root, found in groups.items() if len(found) > 1]:
            raise CutError(f"a conducting path joins both levels at {conflicts[0]}")
        found = {net: next(iter(groups[find(net)])) for net in nets if find(net) in groups}
        if found.keys() == levels.keys():
            return levels
        levels = found


def node_name(net):
    """A net name that ngspice and sign-off both keep as it is."""
    return net.replace("#", "_h")


def write_cut(netlist_path, macro, supplies, rows, pattern, compiler, out_path, background=0, addressed=None):
    """Write the cut as one flat subcircuit with its model cards, and a JSON report beside it."""
    netlist = Netlist.read(netlist_path)
    cut = ReadCut(netlist, macro, supplies, rows, pattern, background, addressed)
    lines, report = cut.build(compiler)
    ports = netlist.subckt(macro).ports
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    text = [f"* Read cut of {macro}, written by DRAT from the kit netlist: rows {', '.join(map(str, cut.rows))} whole",
            f"* {report.devices_full} kit devices, {report.devices_cut} device lines after folding", "",
            compiler.cards_text(), "", f".subckt {macro} {' '.join(ports)}"]
    text += [rename_nodes(line) for line in lines]
    text += [f".ends {macro}", ""]
    temporary = out_path.with_suffix(".tmp")
    temporary.write_text("\n".join(text))
    temporary.replace(out_path)
    # Replace both files whole, because CI reads a corner's cut in one process while another writes it again
    sidecar = out_path.with_suffix(".json.tmp")
    sidecar.write_text(json.dumps(report.as_dict() | {"storage": {node_name(node): level for node, level in cut.storage_nodes().items()}}, indent=1))
    sidecar.replace(out_path.with_suffix(".json"))
    return cut, report


def rename_nodes(line):
    return line.replace("#", "_h")


# Capture cut

REGISTER_CELL = "sky130_fd_bd_sram__openram_dff"

# A load gate larger than this has reached past the gates into a bit line or a bus
GATE_LIMIT = 32


@dataclasses.dataclass
class Register:
    path: str
    data: str
    output: str
    clock: str


@dataclasses.dataclass
class CaptureReport:
    macro: str
    devices_full: int
    devices_cut: int
    registers: int
    clock_drivers: int
    loads: int
    tied_inputs: list

    def as_dict(self):
        return dataclasses.asdict(self)


def find_instances(netlist, top, cells):
    """(path, cell, {port: global net}) of every instance below top of a subcircuit named in cells."""
    found = []

    def walk(subckt, prefix, nets):
        for instance in subckt.instances:
            child = netlist.subckts.get(instance.ref.lower())
            if child is None:
                continue
            mapped = [nets.get(node.lower()) or f"{prefix}{node.lower()}" for node in instance.nodes]
            ports = dict(zip((port.lower() for port in child.ports), mapped))
            path = f"{prefix}{instance.name.lower()}"
            if child.name.lower() in cells:
                found.append((path, child.name.lower(), ports))
            else:
                walk(child, f"{path}.", ports)

    root = netlist.subckt(top)
    walk(root, "", {port.lower(): port.lower() for port in root.ports})
    return found


def owner(path):
    return path.rsplit(".", 1)[0]


class CaptureCut:
    """Input registers, the clock drivers up to the clock pins, and the gates on their outputs.

    Every device whose gate sits on a clock net or a register output is kept with the devices joined to it
    through drain and source, which is the logic gate it belongs to, so the register and the clock buffer see
    the load of the full macro. An input of such a gate that nothing in the cut drives is tied to ground.
    """

    def __init__(self, netlist, macro, supplies):
        self.netlist, self.macro = netlist, macro
        self.power, self.ground = supplies
        self.ports = [port.lower() for port in netlist.subckt(macro).ports]
        self.devices = list(netlist.flatten(macro))
        self.by_channel = collections.defaultdict(list)
        for device in self.devices:
            for net in (device.nodes[0], device.nodes[2]):
                if not self.is_fixed(net):
                    self.by_channel[net].append(device)
        self.registers = []
        for path, _, ports in find_instances(netlist, macro, {REGISTER_CELL}):
            data, output, clock = ports["d"], ports["q"], ports["clk"]
            if data not in self.ports:
                raise CutError(f"register {path} takes {data}, which is no pin of {macro}")
            self.registers.append(Register(path, data, output, clock))
        if not self.registers:
            raise CutError(f"{macro} has no {REGISTER_CELL} register")

    def is_fixed(self, net):
        return net in (self.power, self.ground)

    def clock_drivers(self, start=None):
        """(devices, nets, pins) of the drivers of the register clocks, traced back to the clock pins."""
        register_paths = {register.path for register in self.registers}
        found, seen, pins = {}, set(), set()
        nets = [register.clock for register in self.registers] if start is None else [start]
        while nets:
            net = nets.pop()
            if self.is_fixed(net) or net in seen:
                continue
            if net in self.ports:
                pins.add(net)
                continue
            seen.add(net)
            drivers = self.by_channel.get(net)
            if not drivers:
                raise CutError(f"clock net {net} has no driver and is no pin")
            for device in drivers:
                if owner(device.path) in register_paths:
                    raise CutError(f"clock net {net} is driven from inside register {owner(device.path)}")
                found[device.path] = device
                nets += [device.nodes[0], device.nodes[1], device.nodes[2]]
        if not pins:
            raise CutError("the register clocks trace back to no pin")
        return found, seen, pins

    def clock_pin(self, net):
        """The one macro pin that a register clock net is driven from."""
        _, _, pins = self.clock_drivers(net)
        if len(pins) != 1:
            raise CutError(f"clock net {net} traces back to pins {sorted(pins)}, not one")
        return pins.pop()

    def build(self, compiler):
        """(netlist lines, report) of the capture cut."""
        register_paths = {register.path for register in self.registers}
        kept = {device.path: device for device in self.devices if owner(device.path) in register_paths}
        drivers, clock_nets, _ = self.clock_drivers()
        kept.update(drivers)

        # Keep every gate on a clock net or a register output, as its channel-connected devices
        watched = clock_nets | {register.output for register in self.registers}
        loads = {}
        for device in self.devices:
            if device.nodes[1] in watched and device.path not in kept and device.path not in loads:
                loads.update(self.channel_connected(device))
        kept.update(loads)

        # Tie inputs that only reach gates inside the cut
        channel = {net for device in kept.values() for net in (device.nodes[0], device.nodes[2])}
        tied = sorted({device.nodes[1] for device in kept.values()} - channel - set(self.ports)
                      - {self.power, self.ground})
        lines = []
        for device in sorted(kept.values(), key=lambda device: device.path):
            nodes = [self.ground if net in tied else net for net in device.nodes]
            lines.append(compiler.mosfet(device.path, nodes, device.model, device.params, device.multiplier))
        report = CaptureReport(self.macro, len(self.devices), len(lines), len(self.registers), len(drivers),
                               len(loads), tied)
        return lines, report

    def channel_connected(self, start):
        """{path: device} of the logic gate that start belongs to: devices joined through drain and source."""
        found, nets = {start.path: start}, [start.nodes[0], start.nodes[2]]
        seen = set()
        while nets:
            net = nets.pop()
            if net in seen or self.is_fixed(net) or net in self.ports:
                continue
            seen.add(net)
            for device in self.by_channel[net]:
                if device.path not in found:
                    found[device.path] = device
                    nets += [device.nodes[0], device.nodes[2]]
            if len(found) > GATE_LIMIT:
                raise CutError(f"the gate of {start.path} joins more than {GATE_LIMIT} devices through their channels")
        return found

    def used_ports(self, lines):
        text = " ".join(lines).split()
        return [port for port in self.ports if port in text]


def write_capture_cut(netlist_path, macro, supplies, compiler, out_path):
    """Write the capture cut as a flat subcircuit whose ports are the pins it uses, and a JSON report."""
    netlist = Netlist.read(netlist_path)
    cut = CaptureCut(netlist, macro, supplies)
    lines, report = cut.build(compiler)
    ports = cut.used_ports(lines)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    text = [f"* Capture cut of {macro}, written by DRAT from the kit netlist: {report.registers} registers, "
            f"{report.clock_drivers} clock driver and {report.loads} load devices",
            f"* {report.devices_full} kit devices, {report.devices_cut} device lines", "",
            compiler.cards_text(), "", f".subckt {macro}_capture {' '.join(ports)}"]
    text += [rename_nodes(line) for line in lines]
    text += [f".ends {macro}_capture", ""]
    temporary = out_path.with_suffix(".tmp")
    temporary.write_text("\n".join(text))
    temporary.replace(out_path)
    registers = [dataclasses.asdict(register) for register in cut.registers]
    out_path.with_suffix(".json").write_text(json.dumps(report.as_dict() | {"ports": ports, "registers": registers},
                                                        indent=1))
    return cut, report, ports
