"""Characterisation flow of one macro at one corner"""

import dataclasses
import json
import time
from pathlib import Path

from . import capacitance
from .constraint_replay import ConstraintReplay
from .liberty import LibraryModel, Pin, TimingArc, write_liberty
from .read_arcs import READ_ARCS, ReadArcs
from .replay import Replay
from .constraints import Constraints, arcs_by_pin
from .setup_hold import SetupHold


class FlowError(Exception):
    pass


def leave_out_rows(pending_path, cell, corner):
    """Arcs that the pending list holds out of the library: {(pin, timing_type): reason}."""
    path = Path(pending_path)
    if not path.is_file():
        raise FlowError(f"no pending list at {path}")
    prefix = f"arc:{cell}/{corner}/"
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key.startswith(prefix):
            parts = key[len(prefix):].split("/")
            if len(parts) != 2:
                raise FlowError(f"{path}: arc row {key} is not {prefix}PIN/TIMING_TYPE")
            found[tuple(parts)] = reason.strip()
    return found


def library_model(macro, tables, command, left_out, capacitances, constraints=None, data_limit=None):
    """The library of one macro at one corner from its measured tables.

    constraints: ({pin: [TimingArc]}, {bus: {bit: [TimingArc]}}) of the setup and hold arcs. data_limit is the
    last data slew of the constraint tables, which becomes the max_transition of every input but the clocks.
    """
    whole, by_bit = constraints if constraints is not None else ({}, {})
    header, grid = macro.header, macro.grid
    pins, notes = [], []
    for info in header.pins:
        pin = Pin(info.name, info.direction, bus_type=info.bus_type, clock=info.clock)
        if info.clock or info.direction == "input":
            pin.max_transition = grid.slews[-1] if info.clock or data_limit is None else data_limit
            if info.name not in capacitances:
                raise FlowError(f"no capacitance of input pin {info.name}")
            rise, fall = capacitances[info.name]["rise"], capacitances[info.name]["fall"]
            pin.rise_capacitance, pin.fall_capacitance = rise, fall
            pin.capacitance = (rise + fall) / 2
        if info.name.startswith("dout"):
            port = int(info.name[-1])
            pin.max_capacitance = grid.loads[-1]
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
        raise FlowError(f"constraint arcs for pins the macro lacks: {sorted(missing)}")
    return LibraryModel(name=f"{macro.macro.name}__{macro.corner.name}", cell=macro.macro.name,
                        corner=macro.corner, header=header, pins=pins, command=command, notes=notes)


def characterize(macro, command, pending="signoff/pending", constraint_grid="full", reuse_constraints=False):
    """Measure every table of the macro at its corner and write its Liberty; returns (library, report)."""
    left_out = leave_out_rows(pending, macro.macro.name, macro.corner.name)
    seconds, start = {}, time.monotonic()

    def lap(stage):
        nonlocal start
        now = time.monotonic()
        seconds[stage] = round(now - start, 1)
        start = now

    # Read arcs on the read cut
    _, cut_report, columns = macro.make_cut()
    print(f"characterize: cut {cut_report.devices_full} kit devices to {cut_report.devices_cut} lines", flush=True)
    lap("cut")
    tables, spread, runs = ReadArcs(macro).run(columns)
    lap("read arcs")

    # Input capacitance on the same cut
    pin_capacitance = capacitance.measure(macro)
    capacitances = capacitance.bus_values(pin_capacitance)
    lap("capacitance")

    # Search setup and hold on the capture cut, or take the search that drat constraints wrote
    constraints = Constraints(macro, constraint_grid)
    if reuse_constraints:
        constraint_tables, constraint_report = constraints.load()
    else:
        constraint_tables, constraint_report = SetupHold(constraints).run()
    whole, by_bit, split = arcs_by_pin(constraint_tables, constraints.registers)
    print(f"characterize: setup and hold from {constraint_report['calls']} calls, {len(constraint_report['runs'])} "
          f"runs, {constraint_report['seconds']:.0f} s; written bit by bit: {', '.join(split) or 'none'}", flush=True)
    lap("setup and hold")

    # Write the library and the report
    library = macro.library_path
    write_liberty(library_model(macro, tables, command, left_out, capacitances, (whole, by_bit),
                                constraints.data_slews[-1]), library)
    lap("library")
    report = {
        "macro": macro.macro.name, "corner": macro.corner.name, "cut": cut_report.as_dict(),
        "grid": dataclasses.asdict(macro.grid),
        "runs": runs,
        "left_out": {"/".join(key): reason for key, reason in left_out.items()},
        "capacitance": {"pins": pin_capacitance, "buses": capacitances},
        "constraints": {"grid": constraint_grid, "reused": reuse_constraints, "buses_by_bit": split,
                        "calls": constraint_report["calls"], "seconds": constraint_report["seconds"]},
        "stage_seconds": seconds,
        "tables": {f"dout{port}/{kind}": table.values.tolist() for (port, kind), table in tables.items()},
        "spread": {f"dout{port}/{kind}/{slew}/{load}": list(value)
                   for (port, kind, slew, load), value in spread.items()},
    }
    (macro.folder / "characterize.json").write_text(json.dumps(report, indent=1, default=float))
    return library, report


def reference_fingerprint(macro, grid, name):
    """The fingerprint that this build gives the committed result name, for drat reference."""
    if name == "full.json":
        return Replay(macro).fingerprint("full")
    if name == "constraints.json":
        constraints = Constraints(macro, grid)
        constraints.make_cut()
        return constraints.fingerprint()
    if name == "constraint.json":
        return ConstraintReplay(Constraints(macro, grid)).fingerprint()
    raise FlowError(f"unknown result {name}")
