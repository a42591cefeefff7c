"""Read behaviour runs"""

import json
import math
import sys
from pathlib import Path

from . import ngspice
from .macro import INSTANCE, PERIOD_NS, MacroError
from .measure import MeasureError, check_levels
from .stimulus import ReadStimulus, full_ramp

# Bit 0 of each port reads a 1 in the measured cycle
BIT = 0

# The latch has resolved once its two nodes are this share of the supply apart
RESOLVED_SHARE = 0.9

# Bit lines at the sense amplifier's inputs and at the read column, sampled as the sense enable rises
LINES = ("bl", "br", "cell_bl", "cell_br")
EVENTS = ("wl_rise", "sen_rise", "dout_rise", "latch", "wl_fall", "sen_fall", "dout_min", "dout_end") + LINES
LEVELS = ("dout_min", "dout_end") + LINES

# Rows of the events table: label, event, and whether the row shows a split between two lines, printed as its size
ROWS = (
    ("word line rises, after the fall (ns)", "wl_rise", False),
    ("``dout[0]`` rises, after the fall (ns)", "dout_rise", False),
    ("``s_en`` rises, after the fall (ns)", "sen_rise", False),
    ("latch resolved, after the fall (ns)", "latch", False),
    ("sense-amplifier inputs apart as ``s_en`` rises (V)", "split", True),
    ("bit lines of the read column apart as ``s_en`` rises (V)", "cell_split", True),
    ("word line falls, after the next rise (ns)", "wl_fall", False),
    ("``s_en`` falls, after the next rise (ns)", "sen_fall", False),
    ("lowest ``dout[0]`` in the deselected cycle (V)", "dout_min", False),
)
NETLISTS = (("full", "full macro"), ("cut", "read cut"))

BEGIN = ".. generated tables begin: "
END = ".. generated tables end"


class BehaviourError(Exception):
    pass


class BehaviourStimulus(ReadStimulus):
    """One measured read, a deselected cycle after it, and the transient to the end of that cycle.

    Its measures are the read-back samples and the events of the read path at the probes, {port: nodes}.
    """

    def __init__(self, *arguments, probes, **keywords):
        super().__init__(*arguments, readback=True, deselect_after=True, **keywords)
        self.probes = probes

    @property
    def stop(self):
        return self.cycle_start(len(self.slews) + 1) - 0.1

    def measures(self, pin_nodes):
        lines, found = super().measures(pin_nodes)
        readback = [measure for measure in found if measure.kind == "readback"]
        names = {measure.name for measure in readback}
        lines = [line for line in lines if line.split()[2] in names]
        output = self.thresholds["output"] / 100 * self.vdd
        for port, probe in self.probes.items():
            lines.append(f"B{probe['resolved']} {probe['resolved']} 0 "
                         f"V=abs(v({probe['dint']})-v({probe['dint_bar']}))")
            dout = f"v({pin_nodes[f'dout{port}[{BIT}]']})"
            lines += event_lines(self, port, probe, dout, f"v({pin_nodes[f'clk{port}']})", self.vdd, output)
        return lines, readback


def probe_nodes(port, column):
    """Nodes of the read path of one port, as ngspice names them below the instance."""
    data = f"{INSTANCE}.xbank0.xport_data{port}"
    amplifier = f"{data}.xsense_amp_array{port}.xsa_d{BIT}"
    return {"word_line": None, "sense_enable": f"{INSTANCE}.s_en{port}",
            "bl": f"{data}.bl_out_{BIT}", "br": f"{data}.br_out_{BIT}",
            "cell_bl": f"{INSTANCE}.xbank0.bl_{port}_{column}", "cell_br": f"{INSTANCE}.xbank0.br_{port}_{column}",
            "dint": f"{amplifier}.dint", "dint_bar": f"{amplifier}.dint_bar", "resolved": f"resolved{port}"}


def event_lines(stimulus, port, nodes, dout, clock, vdd, output):
    """.measure lines of one port's events, times in s from the clock edge that starts them."""
    lower, upper = stimulus.thresholds["slew_lower"], stimulus.thresholds["slew_upper"]
    slew = stimulus.slews[0]
    fall = stimulus.cycle_start(0) + stimulus.high
    rise = stimulus.cycle_start(1)
    fall_from = fall - full_ramp(slew, lower, upper) / 2 - 0.01
    rise_from = rise - full_ramp(slew, lower, upper) / 2 - 0.01
    half = vdd / 2
    end = stimulus.stop - 0.05
    p = port
    return [
        f".measure tran wl_rise_p{p} TRIG {clock} VAL={half:.6g} TD={fall_from:.6g}n FALL=1 "
        f"TARG v({nodes['word_line']}) VAL={half:.6g} TD={fall_from:.6g}n RISE=1",
        f".measure tran sen_rise_p{p} TRIG {clock} VAL={half:.6g} TD={fall_from:.6g}n FALL=1 "
        f"TARG v({nodes['sense_enable']}) VAL={half:.6g} TD={fall_from:.6g}n RISE=1",
        f".measure tran dout_rise_p{p} TRIG {clock} VAL={half:.6g} TD={fall_from:.6g}n FALL=1 "
        f"TARG {dout} VAL={output:.6g} TD={fall_from:.6g}n RISE=1",
        f".measure tran latch_p{p} TRIG {clock} VAL={half:.6g} TD={fall_from:.6g}n FALL=1 "
        f"TARG v({nodes['resolved']}) VAL={RESOLVED_SHARE * vdd:.6g} TD={fall_from:.6g}n RISE=1",
    ] + [
        f".measure tran {name}_p{p} FIND v({nodes[name]}) WHEN v({nodes['sense_enable']})={half:.6g} "
        f"TD={fall_from:.6g}n RISE=1" for name in LINES
    ] + [
        f".measure tran wl_fall_p{p} TRIG {clock} VAL={half:.6g} TD={rise_from:.6g}n RISE=1 "
        f"TARG v({nodes['word_line']}) VAL={half:.6g} TD={rise_from:.6g}n FALL=1",
        f".measure tran sen_fall_p{p} TRIG {clock} VAL={half:.6g} TD={rise_from:.6g}n RISE=1 "
        f"TARG v({nodes['sense_enable']}) VAL={half:.6g} TD={rise_from:.6g}n FALL=1",
        f".measure tran dout_min_p{p} MIN {dout} FROM={rise:.6g}n TO={end:.6g}n",
        f".measure tran dout_end_p{p} FIND {dout} AT={end:.6g}n",
    ]



class Behaviour:
    def __init__(self, macro):
        self.macro = macro
        self.folder = macro.folder / "behaviour"

    def deck(self, netlist_kind, netlist, columns):
        """(deck text, read-back measures, expected measure names, probes) of one behaviour run."""
        macro = self.macro
        ports = macro.ports(columns)
        stages = macro.stage_nodes()
        probes = {}
        for port in ports:
            column = next(column for column, (bit, select) in port.column_map.items() if (bit, select) == (BIT, 0))
            probes[port.number] = probe_nodes(port.number, column) | {"word_line": stages[port.number]["word_line"]}
        stimulus = BehaviourStimulus(ports, (macro.grid.slews[0],), (macro.grid.loads[0],), macro.corner.vdd,
                                     macro.levels(), period=PERIOD_NS, high=PERIOD_NS / 2, probes=probes)
        storage = macro.storage_holds(netlist_kind, columns)
        title = f"{macro.macro.name} {macro.corner.name} read behaviour on the {netlist_kind} netlist"
        saved = [node for probe in probes.values() for node in probe.values()]
        text, readback = macro.read_deck(stimulus, netlist, storage, title, extra_saved=saved)
        # Keep the waveform of this run only, for inspection
        if "\nrun\nquit\n" not in text:
            raise BehaviourError("the read deck template no longer ends its control block with run and quit")
        text = text.replace("\nrun\nquit\n", "\nrun\nwrite behaviour.raw\nquit\n", 1)
        expected = [measure.name for measure in readback]
        expected += [f"{event}_p{port}" for port in probes for event in EVENTS]
        return text, readback, expected, probes

    def simulate(self, netlist_kind, netlist=None, name=None):
        """Run the behaviour deck on the full macro or the read cut; write its events to a JSON file.

        netlist and name stand in for the compiled netlist and the run's name, for a copy of the netlist
        with a device changed on purpose, such as the sense-amplifier fault.
        """
        macro = self.macro
        columns = macro.columns()
        try:
            default, peak = macro.netlist_of(netlist_kind)
        except MacroError as error:
            raise BehaviourError(str(error)) from None
        netlist = netlist or default
        text, readback, expected, probes = self.deck(netlist_kind, netlist, columns)
        name = name or netlist_kind
        folder = ngspice.write_run(self.folder / name, text)
        result = ngspice.run_all([(folder, expected)], peak_mb=peak)[0]
        try:
            check_levels(result.values, readback, macro.corner.vdd)
        except MeasureError as error:
            raise BehaviourError(f"{folder}: {error}") from None
        events = {port: events_of(result.values, port) for port in probes}
        out = self.folder / f"{name}.json"
        out.write_text(json.dumps({"netlist": str(netlist), "run": result.summary(),
                                   "slew_ns": macro.grid.slews[0], "load_pf": macro.grid.loads[0],
                                   "events": events, "probes": probes}, indent=1))
        return out


def events_of(values, port):
    """Times in ns after their clock edge, bit-line splits and dout levels in V, and the derived intervals."""
    found = {}
    for event in EVENTS:
        name = f"{event}_p{port}"
        if name not in values:
            raise BehaviourError(f"no measure {name}")
        value = values[name]
        found[event] = value if event in LEVELS else value * 1e9
    found["split"] = found["bl"] - found["br"]
    found["cell_split"] = found["cell_bl"] - found["cell_br"]
    found["dout_before_sense_enable"] = found["sen_rise"] - found["dout_rise"]
    found["sense_enable_to_latch"] = found["latch"] - found["sen_rise"]
    return found


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BehaviourError(f"{what} is {value!r}, not a finite number")
    return value


def load(path):
    """Behaviour JSON of one run; a missing or garbled file is an error."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BehaviourError(f"{path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("events"), dict) or not isinstance(data.get("run"), dict):
        raise BehaviourError(f"{path}: no events or run summary")
    return data


def corner_of(path):
    """Corner of a run file at build/CORNER/behaviour/NAME.json."""
    path = Path(path)
    if path.parent.name != "behaviour" or not path.parent.parent.name:
        raise BehaviourError(f"{path} does not lie in a folder build/CORNER/behaviour/")
    return path.parent.parent.name


def render_table(corner, runs):
    """reStructuredText of the events table of one corner.

    runs maps "full" and "cut" to (source, data), data being the JSON that Behaviour.simulate writes.
    """
    for kind, _ in NETLISTS:
        if kind not in runs:
            raise BehaviourError(f"{corner}: no {kind} run")

    # Read the port numbers, which JSON keeps as strings
    events = {}
    for kind, _ in NETLISTS:
        source, data = runs[kind]
        try:
            events[kind] = {int(port): found for port, found in data["events"].items()}
        except (KeyError, TypeError, ValueError, AttributeError):
            raise BehaviourError(f"{source}: events are not keyed by port number") from None
    ports = sorted(set(events["full"]) | set(events["cut"]))

    # Write the header, then one row an event
    lines = [f".. list-table:: Events of one read at {corner}", "   :header-rows: 1", "", "   * - event"]
    lines += [f"     - port {port}, {label}" for port in ports for _, label in NETLISTS]
    for label, event, split in ROWS:
        lines.append(f"   * - {label}")
        for port in ports:
            for kind, _ in NETLISTS:
                source = runs[kind][0]
                if port not in events[kind]:
                    raise BehaviourError(f"{source}: no port {port}")
                found = events[kind][port]
                if not isinstance(found, dict) or event not in found:
                    raise BehaviourError(f"{source}: port {port} has no event {event}")
                value = number(found[event], f"{source}: {event} of port {port}")
                lines.append(f"     - {abs(value) if split else value:.3f}")

    # Name the run files with their time and peak memory
    named = []
    for kind, _ in NETLISTS:
        source, data = runs[kind]
        seconds = number(data["run"].get("seconds"), f"{source}: run time")
        peak = number(data["run"].get("peak_mb"), f"{source}: peak memory")
        named.append((source, f"{seconds:,.0f} s", f"{peak:,.0f} MB"))
    (full, full_time, full_peak), (cut, cut_time, cut_peak) = named
    lines += ["", f"Values from ``{full}`` (run time {full_time}, peak memory {full_peak}) "
                  f"and ``{cut}`` ({cut_time}, {cut_peak})."]
    return "\n".join(lines)


def render_tables(corner_runs):
    """{corner: table text} of {corner: runs}, runs as render_table takes them."""
    return {corner: render_table(corner, runs) for corner, runs in corner_runs.items()}


def fill(document, tables):
    """The document with the text between each corner's markers replaced by its table.

    Everything outside the markers is kept as it is. A corner without its begin and end markers is an error.
    """
    for corner, table in tables.items():
        begin = BEGIN + corner + "\n"
        start = document.find(begin)
        if start < 0 or (start > 0 and document[start - 1] != "\n"):
            raise BehaviourError(f"the document has no line {BEGIN + corner}")
        if document.find(begin, start + len(begin)) >= 0:
            raise BehaviourError(f"the document has the line {BEGIN + corner} twice")
        start += len(begin)
        stop = document.find("\n" + END + "\n", start - 1)
        if stop < 0 or BEGIN in document[start:stop]:
            raise BehaviourError(f"no line {END} closes {BEGIN + corner}")
        document = document[:start] + "\n" + table + "\n" + document[stop:]
    return document


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3 or len(argv) % 2 == 0:
        print("usage: python -m drat.behaviour DOC_RST FULL_JSON CUT_JSON [FULL_JSON CUT_JSON ...]\n"
              "       each file at build/CORNER/behaviour/, a full and a cut run of one corner a pair", file=sys.stderr)
        return 2
    out = Path(argv[0])

    # Read every pair, then change the document only if all of them render
    try:
        corner_runs = {}
        for full, cut in zip(argv[1::2], argv[2::2]):
            corner = corner_of(full)
            if corner_of(cut) != corner:
                raise BehaviourError(f"{full} and {cut} belong to different corners")
            if corner in corner_runs:
                raise BehaviourError(f"{corner} is given twice")
            corner_runs[corner] = {"full": (full, load(full)), "cut": (cut, load(cut))}
            print(f"drat.behaviour: {corner} from {full} and {cut}")
        document = out.read_text()
        text = fill(document, render_tables(corner_runs))
    except (OSError, BehaviourError) as error:
        print(f"drat.behaviour: error: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"drat.behaviour: wrote {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

