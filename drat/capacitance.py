"""Input pin capacitance"""

import dataclasses
import json
import math
import statistics

from . import ngspice
from .macro import DECKS, MacroError, pin_nodes
from .numerics import NumericsError, capacitance_step

DECK = DECKS / "capacitance.sp"

# Pin ramp, 0 to 100 % of the supply
RAMP_NS = 0.1

# Each edge is integrated over its ramp and the settling time after it. The last TAIL_NS of that window is
# integrated again, and its share of the edge's charge must stay under TAIL_LIMIT.
SETTLE_NS = 1.0
TAIL_NS = 0.5
TAIL_LIMIT = 0.01
LEAD_NS = 1.0

# Pins are spread over this many decks, one ngspice run each
DECKS = 1
CLOCKS = ("clk",)
PEAK_MB = 400

# Levels that keep the macro deselected while one pin moves
REST_HIGH = ("csb", "web")

# Small-signal check at one pin
AC_PIN = "addr0[0]"
AC_HZ = 1e7
RATIO_LIMITS = (0.7, 1 / 0.7)


class CapacitanceError(Exception):
    pass


@dataclasses.dataclass
class Edge:
    pin: str
    node: str
    rising: bool
    start: float  # ramp start, ns

    @property
    def direction(self):
        return "rise" if self.rising else "fall"

    @property
    def name(self):
        return f"{self.direction}_{self.node}"

    @property
    def tail_name(self):
        return f"tail_{self.name}"

    @property
    def end(self):
        return self.start + RAMP_NS + SETTLE_NS


def input_pins(ports, supplies):
    """Macro pins that a testbench drives, in the subcircuit's order."""
    return [pin for pin in ports if pin not in supplies and not pin.startswith("dout")]


def rest_level(pin):
    return 1 if pin.startswith(REST_HIGH) else 0


def windows(pins):
    """Pins that move in the same window: every register input together, then each clock alone.

    Each address, data, mask and control pin drives only the input of its own register, which holds its
    output while the clock is low, so their charges do not mix. A clock edge moves every register, so each
    clock gets a window of its own.
    """
    inputs = [pin for pin in pins if not pin.startswith(CLOCKS)]
    clocks = [[pin] for pin in pins if pin.startswith(CLOCKS)]
    return ([inputs] if inputs else []) + clocks


def plan(pins, nodes):
    """Two edges a pin, away from its rest level and back, window after window."""
    edges = []
    start = LEAD_NS
    for window in windows(pins):
        for first in (True, False):
            for pin in window:
                away = rest_level(pin) == 0
                edges.append(Edge(pin, nodes[pin], away if first else not away, start))
            start += RAMP_NS + SETTLE_NS
    return edges


def pwl(node, points):
    text = " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points)
    return f"V{node} {node} 0 PWL({text})"


def sources(pins, nodes, edges, vdd, small_signal=None):
    """One source a pin: a PWL for the pins that move, a fixed level for the rest, and an AC source on small_signal."""
    moving = {}
    for edge in edges:
        moving.setdefault(edge.pin, []).append(edge)
    lines = []
    for pin in pins:
        if pin == small_signal:
            continue
        node = nodes[pin]
        level = rest_level(pin) * vdd
        if pin not in moving:
            lines.append(f"V{node} {node} 0 {level:.6g}")
            continue
        points = [(0.0, level)]
        for edge in moving[pin]:
            before, after = (0.0, vdd) if edge.rising else (vdd, 0.0)
            points += [(edge.start, before), (edge.start + RAMP_NS, after)]
        lines.append(pwl(node, points))
    return lines


def measure_lines(edges):
    lines = []
    for edge in edges:
        current = f"i(v{edge.node})"
        lines.append(f".measure tran {edge.name} INTEG {current} FROM={edge.start:.6g}n TO={edge.end:.6g}n")
        lines.append(f".measure tran {edge.tail_name} INTEG {current} FROM={edge.end - TAIL_NS:.6g}n TO={edge.end:.6g}n")
    return lines


def measure_names(edges):
    return [name for edge in edges for name in (edge.name, edge.tail_name)]


def storage_lines(macro, card=".ic"):
    """Levels of the kept rows' storage nodes from the cut's report; .nodeset where no transient follows."""
    try:
        return macro.storage_lines(card)
    except MacroError as error:
        raise CapacitanceError(str(error)) from None


def deck_text(macro, title, source_lines, storage, measures, analysis, saved, results=()):
    return macro.render(DECK, macro.cut_path, title=title, sources="\n".join(source_lines),
                        storage="\n".join(storage), measures="\n".join(measures), analysis=analysis,
                        saved=" ".join(saved), results="\n".join(results))


def step_of(macro, step_ns=None):
    """The corner's step limit, or step_ns for the capacitance study."""
    if step_ns is not None:
        if not step_ns > 0:
            raise CapacitanceError(f"step limit {step_ns} ns is not positive")
        return step_ns
    try:
        return capacitance_step(macro.corner.name)
    except NumericsError as error:
        raise CapacitanceError(str(error)) from None


def ramp_deck(macro, moving, storage, title, step_ns=None):
    """(deck text, edges) of one transient that moves the given pins in turn.

    ngspice takes the print step as the step limit where .tran gives none.
    """
    step_ns = step_of(macro, step_ns)
    nodes = pin_nodes(macro.ports_list)
    pins = input_pins(macro.ports_list, macro.macro.supplies)
    edges = plan(moving, nodes)
    stop = max(edge.end for edge in edges)
    text = deck_text(macro, title, sources(pins, nodes, edges, macro.corner.vdd), storage,
                     measure_lines(edges), f".tran {step_ns:g}n {stop:.6g}n",
                     sorted({f"v{edge.node}#branch" for edge in edges}))
    return text, edges


def edge_values(values, edges, vdd, where="run"):
    """{pin: {"rise": pF, "fall": pF}} and {pin: {"rise": tail share, "fall": tail share}} from the charges."""
    capacitance, tails = {}, {}
    for edge in edges:
        charge = number(values, edge.name, where)
        tail = number(values, edge.tail_name, where)

        # Convert with the source's sign, because ngspice gives the current into its + terminal
        farads = (-charge if edge.rising else charge) / vdd
        if farads <= 0:
            raise CapacitanceError(f"{where}: {edge.pin} {edge.direction} capacitance is {farads * 1e12:.4g} pF, "
                                   f"not a positive value")
        capacitance.setdefault(edge.pin, {})[edge.direction] = farads * 1e12
        tails.setdefault(edge.pin, {})[edge.direction] = abs(tail / charge)
    return capacitance, tails


def number(values, name, where):
    if name not in values:
        raise CapacitanceError(f"{where}: no measure {name}")
    try:
        value = float(values[name])
    except (TypeError, ValueError):
        raise CapacitanceError(f"{where}: measure {name} is {values[name]!r}, not a number") from None
    if not math.isfinite(value):
        raise CapacitanceError(f"{where}: measure {name} is {value}")
    return value


def check_tails(tails, limit=TAIL_LIMIT):
    for pin, shares in tails.items():
        for direction, share in shares.items():
            if share > limit:
                raise CapacitanceError(f"{pin} {direction}: {share:.2%} of the charge arrives in the last "
                                       f"{TAIL_NS} ns, so the {SETTLE_NS} ns window has not settled")


def bus_name(pin):
    return pin.split("[", 1)[0]


def bus_values(per_pin):
    """Largest rise and fall of the bits of each bus, since a Liberty bus carries one value."""
    bits = {}
    for pin, value in per_pin.items():
        bits.setdefault(bus_name(pin), []).append(value)
    return {bus: {direction: max(value[direction] for value in values) for direction in ("rise", "fall")}
            for bus, values in bits.items()}


def check_unit(header):
    """Results are written in pF, so the macro's Liberty must count loads in 1 pF."""
    unit = header.units.get("capacitive_load_unit")
    if unit is None or float(unit[0]) != 1.0 or str(unit[1]).lower() != "pf":
        raise CapacitanceError(f"{header.path}: capacitive_load_unit is {unit}, not (1, pF)")


def measure(macro, cores=None, step_ns=None, folder=None):
    """Rise and fall capacitance in pF of every input pin, measured on the read cut.

    step_ns and folder replace the corner's step limit and the build's folder, for the capacitance study alone.
    """
    check_unit(macro.header)
    vdd = macro.corner.vdd
    step_ns = step_of(macro, step_ns)
    storage = storage_lines(macro)
    pins = input_pins(macro.ports_list, macro.macro.supplies)
    folder = folder or macro.folder / "capacitance"

    # Write one deck per pin group
    jobs = []
    for index, group in enumerate(ngspice.interleave(pins, DECKS)):
        title = f"{macro.macro.name} {macro.corner.name} input capacitance, {len(group)} pins"
        text, edges = ramp_deck(macro, group, storage, title, step_ns)
        run_folder = ngspice.write_run(folder / f"deck{index}", text)
        jobs.append((run_folder, measure_names(edges), edges))

    # Run and convert
    results = ngspice.run_all([(run_folder, names) for run_folder, names, _ in jobs], peak_mb=PEAK_MB, cores=cores)
    per_pin, tails = {}, {}
    for (run_folder, _, edges), result in zip(jobs, results):
        found, shares = edge_values(result.values, edges, vdd, run_folder)
        per_pin.update(found)
        tails.update(shares)
    if missing := [pin for pin in pins if pin not in per_pin]:
        raise CapacitanceError(f"no capacitance of {', '.join(missing)}")
    check_tails(tails)

    report = {
        "macro": macro.macro.name, "corner": macro.corner.name, "unit": "pF",
        "ramp_ns": RAMP_NS, "settle_ns": SETTLE_NS, "tail_ns": TAIL_NS, "step_ns": step_ns,
        "pins": {pin: per_pin[pin] for pin in pins}, "buses": bus_values(per_pin),
        "tail_share": {pin: tails[pin] for pin in pins},
        "runs": [result.summary() for result in results],
    }
    (folder / "capacitance.json").write_text(json.dumps(report, indent=1))
    return {pin: per_pin[pin] for pin in pins}


def ac_deck(macro, pin, level, storage, title):
    """Deck text of one small-signal run with pin held at level (0 or 1) and driven by a 1 V AC source."""
    nodes = pin_nodes(macro.ports_list)
    vdd = macro.corner.vdd
    node = nodes[pin]
    pins = input_pins(macro.ports_list, macro.macro.supplies)
    lines = sources(pins, nodes, [], vdd, small_signal=pin) + [f"V{node} {node} 0 DC {level * vdd:.6g} AC 1"]

    # Take the charge delivered to the pin, which is the source's current negated
    results = [f"let cap = -imag(i(v{node})) / (2 * pi * real(frequency))", "print cap"]
    return deck_text(macro, title, lines, storage, [], f".ac lin 1 {AC_HZ:.6g} {AC_HZ:.6g}",
                     [f"v{node}#branch"], results)


def check_ratio(ramp, small_signal, limits=RATIO_LIMITS):
    """Ratio of the ramp figure to the small-signal one; outside the limits it is an error."""
    if ramp <= 0 or small_signal <= 0:
        raise CapacitanceError(f"capacitances {ramp:.4g} pF and {small_signal:.4g} pF must both be positive")
    ratio = ramp / small_signal
    if not limits[0] <= ratio <= limits[1]:
        raise CapacitanceError(f"ramp {ramp:.4g} pF over small-signal {small_signal:.4g} pF is {ratio:.3f}, "
                               f"outside {limits[0]:.3f} to {limits[1]:.3f}")
    return ratio


def second_method(macro, pin=AC_PIN, cores=None):
    """Ramp and small-signal capacitance of one pin in pF, from their own runs on the cut."""
    vdd = macro.corner.vdd
    folder = macro.folder / "capacitance"
    title = f"{macro.macro.name} {macro.corner.name} {pin}"

    # Write the ramp deck and one small-signal deck at each end of the swing
    text, edges = ramp_deck(macro, [pin], storage_lines(macro), f"{title} ramp")
    ramp_folder = ngspice.write_run(folder / "second_ramp", text)
    jobs = [(ramp_folder, measure_names(edges))]
    nodeset = storage_lines(macro, ".nodeset")
    for level, label in ((0, "low"), (1, "high")):
        text = ac_deck(macro, pin, level, nodeset, f"{title} small-signal at {label} level")
        jobs.append((ngspice.write_run(folder / f"second_ac_{label}", text), ["cap"]))

    # Run and compare
    results = ngspice.run_all(jobs, peak_mb=PEAK_MB, cores=cores)
    ramp, tails = edge_values(results[0].values, edges, vdd, ramp_folder)
    check_tails(tails)
    small = {}
    for result, label in zip(results[1:], ("low", "high")):
        value = number(result.values, "cap", result.folder) * 1e12
        if value <= 0:
            raise CapacitanceError(f"{result.folder}: small-signal capacitance is {value:.4g} pF, not a positive value")
        small[label] = value
    figures = {
        "pin": pin, "unit": "pF", "ramp_rise": ramp[pin]["rise"], "ramp_fall": ramp[pin]["fall"],
        "ramp": statistics.fmean(ramp[pin].values()), "small_signal_low": small["low"],
        "small_signal_high": small["high"], "small_signal": statistics.fmean(small.values()),
        "frequency_hz": AC_HZ, "tail_share": tails[pin],
        "runs": [result.summary() for result in results],
    }
    figures["ratio"] = figures["ramp"] / figures["small_signal"]
    figures["agrees"] = RATIO_LIMITS[0] <= figures["ratio"] <= RATIO_LIMITS[1]
    (folder / "second_method.json").write_text(json.dumps(figures, indent=1))
    return figures
