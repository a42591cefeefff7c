"""Step study of the read decks"""

import json
import math
import sys
from pathlib import Path

from . import ngspice
from .macro import CUT_PEAK_MB, PERIOD_NS, MacroError
from .measure import ARC_KINDS, STAGE_KINDS, MeasureError, check_levels
from .numerics import CANDIDATES, FINEST, FINEST_CHECK, READ_SETTINGS
from .numerics import STEP_FLOOR_NS as FLOOR_NS
from .numerics import STEP_SHARE as SHARE
from .stimulus import ReadStimulus

# The access tables bend near this load, where dout's slow ramp meets the latch
BEND_PF = 0.015

# A clock slew inside the last interval of the slew axis
LAST_INTERVAL_SLEW_NS = 1.2


class StudyError(Exception):
    pass


def study_points(grid):
    """Slews and loads of the study deck: both ends of each axis, a point in each last interval, the bend and
    the grid points on both sides of it."""
    slews, loads = grid.slews, grid.loads
    if not slews[-2] < LAST_INTERVAL_SLEW_NS < slews[-1]:
        raise StudyError(f"{LAST_INTERVAL_SLEW_NS} ns does not lie in the last slew interval {slews[-2]}..{slews[-1]}")
    below = [load for load in loads if load < BEND_PF]
    above = [load for load in loads if load > BEND_PF]
    if not below or not above:
        raise StudyError(f"the load grid {loads} does not straddle the bend at {BEND_PF} pF")
    last_interval = round(math.sqrt(loads[-2] * loads[-1]), 6)
    chosen_loads = sorted({loads[0], below[-1], BEND_PF, above[0], last_interval, loads[-1]})
    return {"slews": (slews[0], LAST_INTERVAL_SLEW_NS, slews[-1]), "loads": tuple(chosen_loads)}


def bound(reference):
    return max(SHARE * abs(reference), FLOOR_NS)


def compare(reference, values, kinds):
    """[{name, kind, reference_ns, value_ns, error_ns, passed}] of every measure name in kinds.

    reference and values map measure names to ns; a name missing on either side, or a value that is not a
    finite number, is an error.
    """
    rows = []
    for name, kind in sorted(kinds.items()):
        if name not in reference:
            raise StudyError(f"the finest run has no value {name}")
        if name not in values:
            raise StudyError(f"no value {name}")
        expected, found = reference[name], values[name]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (expected, found)):
            raise StudyError(f"{name}: {found!r} against {expected!r} is not a pair of numbers")
        error = found - expected
        rows.append({"name": name, "kind": kind, "reference_ns": expected, "value_ns": found, "error_ns": error,
                     "passed": abs(error) <= bound(expected)})
    return rows


def worst(rows):
    """The row with the largest error against its bound; the first of equals."""
    if not rows:
        raise StudyError("nothing to compare")
    return max(rows, key=lambda row: abs(row["error_ns"]) / bound(row["reference_ns"]))


def choose(settings, finest_check):
    """The cheapest setting whose every value agrees with the finest run, or None when the finest run itself does
    not agree with the run at its step and a tighter tolerance (finest_check).

    settings: [{"name", "cpu_s", "rows"}], the finest run among them; cost is ngspice's processor time. Of equal
    costs the first is taken.
    """
    if not finest_check["rows"]:
        raise StudyError("the check of the finest run compared nothing")
    if not all(row["passed"] for row in finest_check["rows"]):
        return None
    passing = [entry for entry in settings if entry["rows"] and all(row["passed"] for row in entry["rows"])]
    for entry in settings:
        if not entry["rows"]:
            raise StudyError(f"setting {entry['name']} compared nothing")
        if not (isinstance(entry["cpu_s"], (int, float)) and entry["cpu_s"] > 0):
            raise StudyError(f"setting {entry['name']} has no processor time")
    return min(passing, key=lambda entry: entry["cpu_s"]) if passing else None


def by_class(rows):
    """{(kind, port): worst row} with the count of rows over bound."""
    classes = {}
    for row in rows:
        port = row["name"].split("_")[1]
        classes.setdefault(f"{row['kind']}/{port}", []).append(row)
    return {key: worst(items) | {"over": sum(not item["passed"] for item in items), "points": len(items)}
            for key, items in sorted(classes.items())}


class StepStudy:
    def __init__(self, macro):
        self.macro = macro
        self.folder = macro.folder / "step"

    def decks(self):
        """[(setting, deck text, measures)] of the study deck under the finest setting and every candidate."""
        macro = self.macro
        try:
            netlist, _ = macro.netlist_of("cut")
        except MacroError as error:
            raise StudyError(str(error)) from None
        columns = macro.columns()
        point = study_points(macro.grid)
        ports, stages = macro.ports(columns), macro.stage_nodes()
        storage = macro.storage_holds("cut", columns)
        extra = [node for nodes in stages.values() for node in nodes.values()]
        decks = []
        for setting in (FINEST, FINEST_CHECK) + CANDIDATES:
            stimulus = ReadStimulus(ports, point["slews"], point["loads"], macro.corner.vdd, macro.levels(),
                                    period=PERIOD_NS, high=PERIOD_NS / 2, readback=True, stages=stages)
            title = (f"{macro.macro.name} {macro.corner.name} step study, {setting.name}, slews "
                     f"{', '.join(f'{slew:g}' for slew in point['slews'])} ns, loads "
                     f"{', '.join(f'{load:g}' for load in point['loads'])} pF")
            deck, measures = macro.read_deck(stimulus, netlist, storage, title, extra_saved=extra, setting=setting)
            decks.append((setting, deck, measures))
        return point, decks

    def run(self):
        macro = self.macro
        point, decks = self.decks()
        jobs = [(ngspice.write_run(self.folder / setting.label, text), measures) for setting, text, measures in decks]
        results = ngspice.run_all([(folder, [m.name for m in measures]) for folder, measures in jobs],
                                  peak_mb=CUT_PEAK_MB)
        values = []
        for (folder, measures), result in zip(jobs, results):
            try:
                check_levels(result.values, measures, macro.corner.vdd)
            except MeasureError as error:
                raise StudyError(f"{folder}: {error}") from None
            values.append({measure.name.lower(): result.values[measure.name.lower()] * 1e9 for measure in measures
                           if measure.kind in ARC_KINDS + STAGE_KINDS})
        kinds = {measure.name.lower(): measure.kind for measure in decks[0][2] if measure.kind in ARC_KINDS + STAGE_KINDS}
        reference = values[0]
        entries = []
        for (setting, _, _), result, found in zip(decks, results, values):
            rows = compare(reference, found, kinds)
            entries.append({"name": setting.name, "setting": setting.as_dict(), "run": result.summary(),
                            "cpu_s": result.cpu_seconds, "rows": rows, "classes": by_class(rows),
                            "passed": all(row["passed"] for row in rows)})
        finest, check, settings = entries[0], entries[1], entries[2:]
        chosen = choose(settings + [finest], check)
        report = {"macro": macro.macro.name, "corner": macro.corner.name, "points": point,
                  "finest": finest, "finest_check": check,
                  "criterion": {"share": SHARE, "floor_ns": FLOOR_NS},
                  "settings": settings, "chosen": chosen["name"] if chosen else None,
                  "in_use": READ_SETTINGS[macro.corner.name].name}
        out = self.folder / "study.json"
        out.write_text(json.dumps(report, indent=1))
        return report, out


KIND_NAMES = {"access": "access", "access_slew": "access slew", "release": "release",
              "release_slew": "release slew", "word_line": "clock to word line",
              "sense_enable": "clock to sense enable", "sense_to_dout": "sense enable to dout"}


def render(reports, sources):
    """reStructuredText of the study reports of several corners."""
    lines = ["Step study", "==========", "",
             "The read decks of every corner run with one transient setting, which ``drat/numerics.py`` names "
             "for the corner. The study runs one read deck on the read cut with every setting below. Each arc "
             "value of every ``dout`` bit and each stage value is compared with the run at the finest step, a "
             "0.005 ns step limit, and a setting agrees where every value lies within 1 % or 2 ps of it, "
             "whichever is larger. The finest run must itself agree with a run at its step and a tenfold "
             "tighter ``reltol``. The cheapest setting that agrees is chosen, by ngspice's processor time, so "
             "the finest step is chosen where nothing cheaper agrees. The deck reads at the first and last clock "
             "slew of the grid and at 1.2 ns in its last interval, and at the first and last load, in the last "
             "load interval, at the bend near 0.015 pF and at the grid points on both sides of it.", "",
             "This file is written by ``python -m drat.step_study`` from the reports named in each section, "
             "except its last section, Chain decks of the read tables, which ``python -m drat.chain_study`` "
             "writes. Processor times come from runs that shared the machine's cores with other runs, so they "
             "compare settings of one corner and are no budget figure."]
    for report, source in zip(reports, sources):
        corner = report["corner"]
        lines += ["", corner, "-" * len(corner), "",
                  f"Run ``drat step-study --corner {corner}`` ({source}), run folders under "
                  f"``build/{corner}/step/``. Slews {', '.join(f'{s:g}' for s in report['points']['slews'])} ns, "
                  f"loads {', '.join(f'{l:g}' for l in report['points']['loads'])} pF.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - setting", "     - processor time (s)", "     - values over bound",
                  "     - worst value against the finest run"]
        for entry in [report["finest"], report["finest_check"]] + report["settings"]:
            over = sum(not item["passed"] for item in entry["rows"])
            if entry is report["finest"]:
                text = "reference"
            else:
                row = worst(entry["rows"])
                text = (f"{row['error_ns'] * 1000:+.1f} ps on {row['reference_ns']:.4f} ns "
                        f"({KIND_NAMES[row['kind']]}, ``{row['name']}``)")
            lines += [f"   * - {entry['name']}", f"     - {entry['cpu_s']:.0f}",
                      f"     - {over} of {len(entry['rows'])}", f"     - {text}"]
        chosen = report["chosen"]
        lines += ["", (f"Chosen: {chosen}." if chosen else "No setting agrees with the finest run at this corner, "
                       "because the finest run does not agree with its tighter tolerance.")
                  + f" In use when the study ran: {report['in_use']}.", ""]
        for entry in [report["finest_check"]] + report["settings"]:
            if entry["passed"]:
                continue
            lines += [f"Classes over bound, {entry['name']}:", "",
                      ".. csv-table::", "   :header: class, points, over bound, worst error (ps), reference (ns)", ""]
            for key, row in entry["classes"].items():
                if not row["over"]:
                    continue
                kind, port = key.split("/")
                lines.append(f"   {KIND_NAMES[kind]} {port}, {row['points']}, {row['over']}, "
                             f"{row['error_ns'] * 1000:+.1f}, {row['reference_ns']:.4f}")
            lines.append("")
    return "\n".join(lines)


# The line that opens the chain study's section of doc/step_study.rst; each writer keeps the other's part
CHAIN_SECTION = ".. The section below is written by python -m drat.chain_study."


def with_section(text, existing, part):
    """The document whose part ("head": the step study's, before CHAIN_SECTION; "tail": the chain study's, from it)
    is text, the other part kept from existing (None where the file does not exist yet)."""
    if part not in ("head", "tail"):
        raise StudyError(f"no document part {part!r}")
    head, marker, tail = (existing or "").partition(CHAIN_SECTION)
    if part == "head":
        return text.rstrip("\n") + ("\n\n" + marker + tail if marker else "\n")
    if not text.startswith(CHAIN_SECTION):
        raise StudyError("the chain study's section does not open with its marker line")
    return (head.rstrip("\n") + "\n\n" if head.strip() else "") + text.rstrip("\n") + "\n"


def write_report(argv, module, render, part="head"):
    """Command line of a study's document writer: STUDY_JSON... OUT_RST, rendered by render(reports, sources) into
    its part of OUT_RST."""
    if len(argv) < 2:
        print(f"usage: python -m drat.{module} STUDY_JSON... OUT_RST", file=sys.stderr)
        return 2
    sources, out = [Path(path) for path in argv[:-1]], Path(argv[-1])
    try:
        reports = [json.loads(source.read_text()) for source in sources]
        text = with_section(render(reports, sources), out.read_text() if out.is_file() else None, part)
    except (OSError, KeyError, ValueError, TypeError, StudyError) as error:
        print(f"drat.{module}: error: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"drat.{module}: wrote {out}")
    return 0


def main(argv=None):
    return write_report(sys.argv[1:] if argv is None else argv, "step_study", render)


if __name__ == "__main__":
    raise SystemExit(main())
