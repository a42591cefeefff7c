"""Kit comparison report"""

import json
import statistics
import sys
from pathlib import Path

from .header import read_macro_header
from .kit import Kit, KitError

# Kit tables that have a counterpart in DRAT's read arcs
COMPARED = (("falling_edge", "cell_rise", "access"), ("falling_edge", "rise_transition", "access_slew"))

# Corners that DRAT characterises
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")


class ReportError(Exception):
    pass


def lookup(characterized, pin, kind, slew, load):
    grid = characterized["grid"]
    try:
        row, column = grid["slews"].index(slew), grid["loads"].index(load)
    except ValueError as error:
        raise ReportError(f"kit grid point {slew} ns, {load} pF is not on DRAT's grid") from error
    return characterized["tables"][f"{pin}/{kind}"][row][column]


def comparison(characterized, header):
    """[(pin, table, slew, load, kit value, DRAT value, error)] at every kit grid point."""
    rows = []
    for pin, related in (("dout0", "clk0"), ("dout1", "clk1")):
        for timing_type, table, kind in COMPARED:
            key = (pin, related, timing_type, table)
            if key not in header.kit_tables:
                raise ReportError(f"the kit Liberty has no {pin} {timing_type} {table} table")
            slews, loads, values = header.kit_tables[key]
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    kit_value = values[i][j]
                    own = lookup(characterized, pin, kind, slew, load)
                    rows.append((pin, table, slew, load, kit_value, own, own / kit_value - 1))
    return rows


def kit_tables_by_corner(kit, macro, corners=CORNERS):
    """[(corner, shipped Liberty file name or None)]: the file whose section, supply and temperature are the corner's."""
    libraries = kit.macro_libraries(macro)
    rows = []
    for name in corners:
        corner = kit.corner(name)
        found = [path.name for path, condition in libraries.items()
                 if condition == (corner.section, corner.vdd, corner.temperature)]
        if len(found) > 1:
            raise ReportError(f"the kit ships {len(found)} Liberty files of {macro} at {name}")
        rows.append((name, found[0] if found else None))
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


def render(characterized, rows, source, kit_point=None, kit_source=None, by_corner=()):
    compared = characterized["corner"]
    lines = ["Kit comparison", "==============", "",
             f"The shipped Liberty of {characterized['macro']} at {compared} is set beside the "
             f"tables that DRAT measured on the read cut, at the shipped table's own grid points. "
             f"The DRAT values come from the characterisation run recorded in ``{source}`` "
             f"(runs {', '.join(Path(run['folder']).name for run in characterized['runs'])}). "
             "The error is DRAT's value over the kit's, less one. "
             "This file is written by ``python -m drat.report``.", "",
             "The rise transitions of the kit (2 to 16 ps) would need milliamperes from the 1.26 um output pfet, "
             "and its access times are shorter than the clock-to-word-line delay of about 1.0 ns seen in "
             "simulation (read-behaviour report). Both dout arcs of each port are therefore left out of the tt "
             "library and stand on the pending list.", ""]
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
                what = (f"{len(rows)} values: cell_rise and rise_transition of the falling_edge arcs of dout0 and "
                        f"dout1, below")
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
    if len(argv) not in (2, 3):
        print("usage: python -m drat.report CHARACTERIZE_JSON OUT_RST [KIT_POINT_JSON]", file=sys.stderr)
        return 2
    source, out = Path(argv[0]), Path(argv[1])
    kit_source = Path(argv[2]) if len(argv) == 3 else None
    try:
        characterized = json.loads(source.read_text())
        kit = Kit()
        header = read_macro_header(kit.macro_liberty(characterized["macro"]))
        rows = comparison(characterized, header)
        kit_point = json.loads(kit_source.read_text()) if kit_source else None
        text = render(characterized, rows, source, kit_point, kit_source,
                      kit_tables_by_corner(kit, characterized["macro"]))
    except (OSError, KeyError, ValueError, TypeError, ReportError, KitError) as error:
        print(f"drat.report: error: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"drat.report: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
