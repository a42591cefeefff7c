"""Kit comparison report"""

import json
import statistics
import sys
from pathlib import Path

from .constraints import searched_tables, written_tables
from .capture import ConstraintError
from .header import read_macro_header
from .kit import Kit, KitError
from .kit_check import KitCheckError, Shipped, compare, errors, shipped_library
from .pending import PendingError, leave_out_rows
from .table import Table, TableError

# Kit tables that have a counterpart in DRAT's read arcs
COMPARED = (("falling_edge", "cell_rise", "access"), ("falling_edge", "rise_transition", "access_slew"))

# The pending list, whose arc rows say what each library leaves out
PENDING = Path("signoff/pending")

# Corners that DRAT characterises
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")


class ReportError(Exception):
    pass


def comparison(characterized, header):
    """[(pin, table, slew, load, kit value, DRAT value, error)] at every kit grid point."""
    grid = characterized["grid"]
    rows = []
    for pin, related in (("dout0", "clk0"), ("dout1", "clk1")):
        for timing_type, table, kind in COMPARED:
            key = (pin, related, timing_type, table)
            if key not in header.kit_tables:
                raise ReportError(f"the kit Liberty has no {pin} {timing_type} {table} table")
            shipped = Shipped(pin, related, timing_type, table, *header.kit_tables[key])
            own = Table(grid["slews"], grid["loads"], characterized["tables"][f"{pin}/{kind}"])
            try:
                points = errors(own, shipped, shipped.label)
            except KitCheckError as error:
                raise ReportError(str(error)) from None
            rows += [(pin, table, slew, load, kit_value, value, error)
                     for slew, load, kit_value, value, error in points]
    return rows


def constraint_comparison(searched, header, pending, cell, corner, source):
    """[(Shipped, [Compared], status)] of every setup and hold table that the kit ships, against the search's
    tables as the library writes them."""
    tables, registers = searched_tables(searched, source)
    written = written_tables(tables, registers)
    left_out = leave_out_rows(pending, cell, corner)
    rows = []
    for (pin, related, timing_type, table), (index_1, index_2, values) in header.kit_tables.items():
        if timing_type not in ("setup_rising", "hold_rising"):
            continue
        shipped = Shipped(pin, related, timing_type, table, index_1, index_2, values)
        try:
            compared = compare(written, shipped)
        except KitCheckError as error:
            raise ReportError(str(error)) from None
        if not compared:
            raise ReportError(f"the search in {source} has no table for the kit's {shipped.label}")
        rows.append((shipped, compared, "left out" if (pin, timing_type) in left_out else "written"))
    if not rows:
        raise ReportError("the kit Liberty has no setup_rising or hold_rising table")
    return rows


def kit_tables_by_corner(kit, macro, corners=CORNERS):
    """[(corner, shipped Liberty file name or None)]: the file whose section, supply and temperature are the corner's."""
    rows = []
    for name in corners:
        try:
            found = shipped_library(kit, macro, kit.corner(name))
        except KitCheckError as error:
            raise ReportError(str(error)) from None
        rows.append((name, found.name if found else None))
    return rows


def full_macro_point(kit_point, rows):
    """[(pin, table, slew, load, kit value, DRAT value, full-macro mean, bits)] at the kit point's grid point."""
    point = kit_point["decks"][0]
    if len(point["slews"]) != 1 or len(point["loads"]) != 1:
        raise ReportError("the kit point run holds more than one point")
    slew, load = point["slews"][0], point["loads"][0]
    kinds = {table: kind for _, table, kind in COMPARED}
    out = []
    for pin, table, row_slew, row_load, kit_value, own, _ in rows:
        if (row_slew, row_load) != (slew, load):
            continue
        port = int(pin[-1])
        values = [value["ns"] for value in kit_point["values"]
                  if value["kind"] == kinds[table] and value["port"] == port]
        if not values:
            raise ReportError(f"the kit point run has no {kinds[table]} value of {pin}")
        out.append((pin, table, slew, load, kit_value, own, statistics.fmean(values), len(values)))
    if not out:
        raise ReportError(f"the kit point {slew} ns, {load} pF is not a grid point of the kit's tables")
    return out


def render_constraints(constraint_rows, searched, source):
    runs = searched["runs"]
    lines = ["Setup and hold", "--------------", "",
             "The kit ships ``setup_rising`` and ``hold_rising`` with ``rise_constraint`` and ``fall_constraint`` on "
             "seven inputs, each one value at every point of its 3 by 3 grid. DRAT's values come from the search "
             f"recorded in ``{source}`` ({searched['calls']} calls, {len(runs)} runs), as the library writes them: "
             "a bus whose bits agree once, and a bus whose bits differ bit by bit. The median is taken over the "
             "nine points of each table, and for a bus written bit by bit the largest over its bits is given. A "
             "table whose median is over 25 % is left out of the tt library with its arc and stands on the pending "
             "list.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - pin", "     - arc", "     - table", "     - kit (ns)", "     - DRAT (ns)",
             "     - median of the absolute error", "     - tt library"]
    for shipped, compared, status in constraint_rows:
        kit_values = [value for row in shipped.values for value in row]
        own_values = [point[3] for item in compared for point in item.points]
        worst = max(compared, key=lambda item: item.median)
        bits = f" ({worst.own_pin})" if len(compared) > 1 else ""
        lines += [f"   * - {shipped.pin}", f"     - {shipped.kind}", f"     - {shipped.table}",
                  f"     - {_span(kit_values)}", f"     - {_span(own_values)}",
                  f"     - {100 * worst.median:.0f} %{bits}", f"     - {status}"]
    lines.append("")
    return lines


def _span(values):
    low, high = min(values), max(values)
    return f"{low:.3f}" if low == high else f"{low:.3f} to {high:.3f}"


def render(characterized, rows, source, kit_point=None, kit_source=None, by_corner=(), constraint_rows=(),
           searched=None, searched_source=None):
    compared = characterized["corner"]
    lines = ["Kit comparison", "==============", "",
             f"The shipped Liberty of {characterized['macro']} at {compared} is set beside the "
             f"tables that DRAT measured on the read cut, at the shipped table's own grid points. "
             f"The DRAT values come from the characterisation run recorded in ``{source}`` "
             f"(runs {', '.join(Path(run['folder']).name for run in characterized['runs'])}). "
             "The error is DRAT's value less the kit's, over the magnitude of the kit's. "
             "This file is written by ``python -m drat.report``, and ``make kit-check`` holds the written tt library "
             "to the same bound of a 25 % median on every table that it shares with the kit.", "",
             "The rise transitions of the kit (2 to 16 ps) would need milliamperes from the 1.26 um output pfet, "
             "and its access times are shorter than the clock-to-word-line delay of about 1.0 ns seen in "
             "simulation (read-behaviour report). Both dout arcs of each port are therefore left out of the tt "
             "library and stand on the pending list. The kit's setup and hold are one value over every slew, "
             "while the registers of the kit's netlist capture data that arrives after the clock edge and need "
             "it held longer than the kit's hold, so those arcs miss by more and are left out too.", ""]
    if by_corner:
        lines += ["Kit tables by corner", "--------------------", "",
                  "A shipped Liberty file counts for a corner when its process, supply and temperature are the "
                  "corner's. Where there is none, nothing is compared, and the replay against the full macro "
                  "(doc/replay.rst) is what judges the read arcs.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - corner", "     - shipped Liberty", "     - compared"]
        for corner, name in by_corner:
            if name is None:
                what = "nothing"
            elif corner == compared:
                count = sum(len(item.points) for _, items, _ in constraint_rows for item in items)
                what = (f"{len(rows)} values of cell_rise and rise_transition of the falling_edge arcs of dout0 and "
                        f"dout1, and {count} values of the setup and hold tables, below")
            else:
                what = "not compared in this report"
            lines += [f"   * - {corner}", f"     - {name or 'none'}", f"     - {what}"]
        lines.append("")
    for pin in ("dout0", "dout1"):
        for table in ("cell_rise", "rise_transition"):
            chosen = [row for row in rows if row[0] == pin and row[1] == table]
            median = statistics.median(abs(row[6]) for row in chosen)
            lines += [f"{pin} falling_edge {table}", "-" * len(f"{pin} falling_edge {table}"), "",
                      f"Median of the absolute error: {100 * median:.0f} %.", "",
                      ".. list-table::", "   :header-rows: 1", "",
                      "   * - clock slew (ns)", "     - load (pF)", "     - kit (ns)", "     - DRAT (ns)",
                      "     - error"]
            for _, _, slew, load, kit_value, own, error in chosen:
                lines += [f"   * - {slew:g}", f"     - {load:g}", f"     - {kit_value:.4f}", f"     - {own:.4f}",
                          f"     - {100 * error:+.0f} %"]
            lines.append("")
    if constraint_rows:
        lines += render_constraints(constraint_rows, searched, searched_source)
    if kit_point is not None:
        runs = ", ".join(f"{Path(run['folder']).name} ({run['seconds']:.0f} s, {run['peak_mb']} MB)"
                         for run in kit_point["runs"])
        lines += ["Full macro at one point", "-----------------------", "",
                  "One read deck on the compiled full macro runs at a grid point of the kit's tables, with every "
                  "bit of both ports loaded alike. Its value is the mean over the bits that rise. Where it "
                  "agrees with DRAT's value and not with the kit's, the difference lies in the kit's table and "
                  "not in the read cut. "
                  f"The figures come from ``{kit_source}``, written by ``drat replay --netlist full --kit-point`` "
                  f"(run {runs}).", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - table", "     - clock slew (ns)", "     - load (pF)", "     - kit (ns)", "     - DRAT (ns)",
                  "     - full macro (ns)", "     - bits"]
        for pin, table, slew, load, kit_value, own, full, bits in full_macro_point(kit_point, rows):
            lines += [f"   * - {pin} {table}", f"     - {slew:g}", f"     - {load:g}", f"     - {kit_value:.4f}",
                      f"     - {own:.4f}", f"     - {full:.4f}", f"     - {bits}"]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (3, 4):
        print("usage: python -m drat.report READ_JSON CONSTRAINTS_JSON OUT_RST [KIT_POINT_JSON]", file=sys.stderr)
        return 2
    source, searched_source, out = Path(argv[0]), Path(argv[1]), Path(argv[2])
    kit_source = Path(argv[3]) if len(argv) == 4 else None
    try:
        characterized = json.loads(source.read_text())
        searched = json.loads(searched_source.read_text())
        kit = Kit()
        header = read_macro_header(kit.macro_liberty(characterized["macro"]))
        rows = comparison(characterized, header)
        constraint_rows = constraint_comparison(searched, header, PENDING, characterized["macro"],
                                                characterized["corner"], searched_source)
        kit_point = json.loads(kit_source.read_text()) if kit_source else None
        text = render(characterized, rows, source, kit_point, kit_source,
                      kit_tables_by_corner(kit, characterized["macro"]), constraint_rows, searched, searched_source)
    except (OSError, KeyError, ValueError, TypeError, ReportError, KitError, ConstraintError, PendingError, TableError) as error:
        print(f"drat.report: error: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"drat.report: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
