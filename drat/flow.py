"""Characterisation flow of one macro at one corner"""

import dataclasses
import json
import time
from pathlib import Path

from . import capacitance
from .constraint_replay import PROBE_SETS, ConstraintReplay, set_file
from .liberty import CONSTRAINT_TABLES, LibraryModel, Pin, TimingArc, write_liberty
from .pending import first_clause, leave_out_rows, pending_rows, row_name
from .read_arcs import (CASE_NAMES, READ_ARCS, ReadArcError, ReadArcs, carried, check_committed,
                        reproducing_history)
from .reference import ReferenceError, verify
from .replay import Replay, tables_from
from .constraints import Constraints, arcs_by_pin
from .setup_hold import SetupHold
from .table import Table


class FlowError(Exception):
    pass


# Table kinds that no library holds yet, each with the kind of its pending row
UNBUILT_KINDS = (
    ("min_pulse_width on clk0 and clk1", "pulse-width"),
    ("minimum_period on clk0 and clk1", "minimum-period"),
    ("internal_power", "energy"),
    ("leakage_power", "leakage"),
    ("the release of dout into a deselected cycle", "release-deselected"),
)


def left_out_notes(pending_path, cell, corner, left_out, constraint_grid):
    """Opening-comment lines that name each arc and table kind the library leaves out, with its pending row."""
    rows = pending_rows(pending_path)
    notes = [f"Left out: {pin} {timing_type} (pending arc:{cell}/{corner}/{pin}/{timing_type}): "
             f"{first_clause(reason).removeprefix('left out').lstrip(': ')}"
             for (pin, timing_type), reason in left_out.items()]
    for kind, row in UNBUILT_KINDS:
        keys = (f"{row}:{cell}/*", f"{row}:{cell}/{corner}")
        found = [(key, reason) for key, reason in rows if key in keys]
        if not found:
            raise FlowError(f"{kind} is not written, and {pending_path} has no {keys[0]} row that says why")
        notes.append(f"Left out: {kind} (pending {row_name(found[0][0])}): {first_clause(found[0][1])}")
    if constraint_grid == "kit":
        keys = (f"constraint-grid:{cell}/{corner}", f"ci-sample:constraint-grid/{corner}")
        found = [(key, reason) for key, reason in rows if key in keys]
        if not found:
            raise FlowError(f"setup and hold at the kit's indices alone, and {pending_path} has no constraint-grid "
                            f"row of {corner}")
        notes.append(f"Left out: setup_rising and hold_rising past the kit's indices (pending {row_name(found[0][0])}): "
                     f"{first_clause(found[0][1])}")
    return notes


def read_history(rows, cases, chosen, port, grid):
    """{"chosen": {kind: {case: points}}, "reproducing": {side: entry}} of one port's read arcs."""
    counts = {}
    for kind in ("access", "release"):
        found = {}
        for row in chosen[f"dout{port}/{kind}"]:
            for case in row:
                found[case] = found.get(case, 0) + 1
        counts[kind] = found
    try:
        reproducing = reproducing_history(rows, cases, port, grid)
    except ReadArcError as error:
        raise FlowError(str(error)) from None
    return {"chosen": counts, "reproducing": reproducing}


def history_notes(pin, port, history):
    """Opening-comment lines that name the read history each arc of a pin stands for."""
    order = list(CASE_NAMES)
    lines = []
    for timing_type, kind, side, rule, transition in (
            ("falling_edge", "access", "before", "the latest access", "rise_transition"),
            ("rising_edge", "release", "after", "the earliest release", "fall_transition")):
        counts = sorted(history["chosen"][kind].items(), key=lambda item: (-item[1], order.index(item[0])))
        named = "; ".join(f"{CASE_NAMES[case]} ({case}) at {count} points" for case, count in counts)
        entry = history["reproducing"][side]
        cycle = "earlier" if side == "before" else "later"
        run = "after" if side == "before" else "released into"
        line = (f"{pin} {timing_type}: at each point the cell and {transition} tables come from the {cycle} cycle "
                f"with {rule} over every bit of both words of the row, with that cycle's own {transition}: {named}. "
                f"A read {run} {CASE_NAMES[entry['case']]} ({entry['case']}) gives both tables within 1 % or 2 ps "
                f"at {entry['within']} of {entry['points']} points.")
        if side == "after":
            line += f" The release is measured with the port selected (when !csb{port}); after a deselected cycle " \
                    f"dout is not modelled."
        lines.append(line)
    return lines


def slew_ends(pins):
    """{input pin: least last slew index} over the written tables that the pin's slew indexes.

    index_1 of every table is the related pin's slew, and index_2 of a constraint table the constrained pin's.
    """
    ends = {}

    def bound(name, last):
        ends[name] = min(ends.get(name, last), last)

    for pin in pins:
        arcs = pin.arcs + [arc for bit_arcs in pin.bit_arcs.values() for arc in bit_arcs]
        for arc in arcs:
            for name, table in arc.tables.items():
                bound(arc.related_pin, table.index_1[-1])
                if name in CONSTRAINT_TABLES:
                    bound(pin.name, table.index_2[-1])
    return ends


def library_model(macro, tables, command, left_out, capacitances, constraints=None, data_limit=None, history=None):
    """The library of one macro at one corner from its measured tables.

    constraints: ({pin: [TimingArc]}, {bus: {bit: [TimingArc]}}) of the setup and hold arcs. Every input's
    max_transition is the least last slew index of the written tables that its slew indexes. An input whose slew
    indexes no written table takes the last clock slew of the read grid if it is a clock, and data_limit, the last
    data slew of the setup and hold search, if it is not.
    """
    whole, by_bit = constraints if constraints is not None else ({}, {})
    header, grid = macro.header, macro.grid
    pins, notes = [], []
    for info in header.pins:
        pin = Pin(info.name, info.direction, bus_type=info.bus_type, clock=info.clock)
        if info.clock or info.direction == "input":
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
                if history is None or port not in history:
                    raise FlowError(f"no read history named for {info.name}")
                notes += history_notes(info.name, port, history[port])
        if info.name.startswith("din"):
            port = int(info.name[-1])
            pin.memory_write = (f"addr{port}", f"clk{port}")

        # Leave out the setup and hold arcs that the pending list holds out, on the bus and on each bit
        def kept(arcs):
            return [arc for arc in arcs if (info.name, arc.timing_type) not in left_out]

        pin.arcs += kept(whole.get(info.name, []))
        pin.bit_arcs = {bit: kept(arcs) for bit, arcs in by_bit.get(info.name, {}).items() if kept(arcs)}
        pins.append(pin)
    if missing := (set(whole) | set(by_bit)) - {info.name for info in header.pins}:
        raise FlowError(f"constraint arcs for pins the macro lacks: {sorted(missing)}")

    # Hold each input to the tables that its slew indexes, so that STA never extrapolates them
    ends = slew_ends(pins)
    for pin in pins:
        if pin.clock or pin.direction == "input":
            fallback = grid.slews[-1] if pin.clock or data_limit is None else data_limit
            pin.max_transition = ends.get(pin.name, fallback)
    return LibraryModel(name=f"{macro.macro.name}__{macro.corner.name}", cell=macro.macro.name,
                        corner=macro.corner, header=header, pins=pins, command=command, notes=notes,
                        area=macro.kit.macro_area(macro.macro.name))


def characterize(macro, command, pending="signoff/pending", constraint_grid="full", reuse_constraints=False,
                 reuse_read=False, sample_slews=()):
    """Measure every table of the macro at its corner and write its Liberty; returns (library, report).

    With reuse_read the read tables come from the read.json that drat reference placed, whose fingerprint must be
    this build's decks, and only the decks of sample_slews run, each of whose values must agree with it.
    """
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
    reader = ReadArcs(macro)
    history = carried(macro.corner.name, macro.ports(columns))
    read_path = macro.folder / "read.json"
    if reuse_read:
        read = load_read(read_path)
        try:
            verify(read.get("fingerprint"), reader.fingerprint(columns), read_path)
            rows, cases, chosen = read["tables"], read["cases"], read["chosen"]
            check_committed(rows, cases, chosen, reader.expected(columns))
        except (ReferenceError, ReadArcError) as error:
            raise FlowError(str(error)) from None
        runs = []
        if sample_slews:
            misses, runs = reader.run_sample(columns, list(sample_slews), read["values"])
            if misses:
                raise FlowError(f"{len(misses)} sample values differ from {read_path}, first {misses[0]}")
            print(f"characterize: the first piece of the decks at {', '.join(f'{slew:g}' for slew in sample_slews)} "
                  f"ns agrees with {read_path}", flush=True)
        tables = tables_from({"grid": dataclasses.asdict(macro.grid), "tables": rows})
    else:
        found, by_case, picked, values, runs, fingerprint = reader.run(columns)
        tables = {key: Table(macro.grid.slews, macro.grid.loads, table) for key, table in found.items()}
        rows, cases, chosen = write_read(read_path, macro, fingerprint, history, runs, found, by_case, picked,
                                         values)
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
    order = list(CASE_NAMES)
    measured = {port: {side: sorted(cases[f"dout{port}/{kind}"], key=order.index)
                       for side, kind in (("before", "access"), ("after", "release"))} for port in history}
    grid = dataclasses.asdict(macro.grid)
    histories = {port: read_history(rows, cases, chosen, port, grid) for port in history}
    library = macro.library_path
    model = library_model(macro, tables, command, left_out, capacitances, (whole, by_bit),
                          constraints.data_slews[-1], histories)
    model.notes += left_out_notes(pending, macro.macro.name, macro.corner.name, left_out, constraint_grid)
    write_liberty(model, library)
    lap("library")
    report = {
        "macro": macro.macro.name, "corner": macro.corner.name, "cut": cut_report.as_dict(),
        "grid": dataclasses.asdict(macro.grid), "phases_ns": list(macro.phases),
        "history": {str(port): {"carried": cases_of, "measured": measured[port], "chosen": histories[port]["chosen"],
                                "reproducing": histories[port]["reproducing"]} for port, cases_of in history.items()},
        "read": {"reused": reuse_read, "sample_slews": list(sample_slews)},
        "runs": runs,
        "left_out": {"/".join(key): reason for key, reason in left_out.items()},
        "capacitance": {"pins": pin_capacitance, "buses": capacitances},
        "constraints": {"grid": constraint_grid, "reused": reuse_constraints, "buses_by_bit": split,
                        "calls": constraint_report["calls"], "seconds": constraint_report["seconds"]},
        "stage_seconds": seconds,
        "tables": rows, "cases": cases, "chosen": chosen,
    }
    (macro.folder / "characterize.json").write_text(json.dumps(report, indent=1, default=float))
    return library, report


def write_read(path, macro, fingerprint, history, runs, found, by_case, picked, values, extra=None):
    """Write read.json; returns its (tables, cases, chosen) keyed by pin and kind."""
    rows = {f"dout{port}/{kind}": table for (port, kind), table in found.items()}
    cases = {f"dout{port}/{kind}": table for (port, kind), table in by_case.items()}
    chosen = {f"dout{port}/{kind}": table for (port, kind), table in picked.items()}
    Path(path).write_text(json.dumps({
        "macro": macro.macro.name, "corner": macro.corner.name, "fingerprint": fingerprint,
        "grid": dataclasses.asdict(macro.grid), "phases_ns": list(macro.phases),
        "history": {str(port): cases_of for port, cases_of in history.items()}, "runs": runs,
        "tables": rows, "cases": cases, "chosen": chosen,
        "values": {deck: {name: round(value, 7) for name, value in found_values.items()}
                   for deck, found_values in values.items()}} | (extra or {}), indent=1) + "\n")
    return rows, cases, chosen


def rebuild_read(macro, command):
    """Make build/CORNER/read.json's tables, cases and chosen cases again from its values, each value under the case
    that this build's measures name; its fingerprint must be this build's decks. Returns the path."""
    _, _, columns = macro.make_cut()
    reader = ReadArcs(macro)
    path = macro.folder / "read.json"
    read = load_read(path)
    if "runs" not in read:
        raise FlowError(f"{path}: unreadable read results (no runs)")
    decks = reader.deck_texts(columns)
    try:
        verify(read.get("fingerprint"), reader.fingerprint(columns, decks), path)
        found, by_case, picked = reader.rebuild(columns, read["values"], decks)
    except (ReferenceError, ReadArcError) as error:
        raise FlowError(str(error)) from None
    write_read(path, macro, read["fingerprint"], carried(macro.corner.name, macro.ports(columns)), read["runs"],
               found, by_case, picked, read["values"], {"rebuilt_by": command})
    return path


def load_read(path):
    """The read tables that a characterisation or a committed reference wrote."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no read results at {path}; run drat characterize, or place the reference first")
    try:
        data = json.loads(path.read_text())
        for key in ("fingerprint", "tables", "cases", "chosen", "values"):
            data[key]
        if not all(isinstance(data[key], dict) for key in ("tables", "cases", "chosen", "values")):
            raise TypeError("a table group is not a mapping")
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{path}: unreadable read results ({error})") from None
    return data


def reference_fingerprint(macro, grid, name):
    """The fingerprint that this build gives the committed result name, for drat reference."""
    if name == "full.json":
        return Replay(macro).fingerprint("full")
    if name == "constraints.json":
        constraints = Constraints(macro, grid)
        constraints.make_cut()
        return constraints.fingerprint()
    if name == "constraint.json":
        return ConstraintReplay(Constraints(macro, grid)).fingerprints()
    sets = {set_file(probe_set): probe_set for probe_set in PROBE_SETS}
    if name in sets:
        return ConstraintReplay(Constraints(macro, grid)).fingerprints()[sets[name]]
    if name == "cases_full.json":
        return Replay(macro).case_fingerprint("full")
    if name == "read.json":
        _, _, columns = macro.make_cut()
        return ReadArcs(macro).fingerprint(columns)
    raise FlowError(f"unknown result {name}")
