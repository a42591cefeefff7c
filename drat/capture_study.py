"""Step study of the capture decks"""

import json
import math
import sys
from pathlib import Path

from . import capacitance_study
from .capture import PROBES, ConstraintError
from .constraints import Constraints
from .numerics import (CAPTURE_CANDIDATES, CAPTURE_FINEST, CAPTURE_FINEST_CHECK, CAPTURE_SETTINGS, STEP_FLOOR_NS,
                       STEP_SHARE)
from .search import RESOLUTION_NS
from .setup_hold import SetupHold

TITLE = ["Step study of the capture and capacitance decks", "===============================================", "",
         "The capture and capacitance decks take a transient setting that ``drat/numerics.py`` names for each "
         "corner, chosen by the studies below against a finer step, as the read decks' setting is chosen by the "
         "study in ``doc/step_study.rst``. This file is written by ``python -m drat.capture_study`` from the reports "
         "named in each section. Processor times come from runs that shared the machine's cores with other runs, "
         "so they compare settings of one corner and are no budget figure."]

# A searched setup or hold value agrees with the finest search within this, twice the search's resolution
SEARCH_AGREE_NS = 0.002


class CaptureStudyError(Exception):
    pass


def settled_bound(reference):
    return max(STEP_SHARE * abs(reference), STEP_FLOOR_NS)


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def compare_settled(reference, values):
    """[{key, reference_ns, value_ns, error_ns, passed}] of every settled clock-to-Q; a key missing on either side,
    or a value that is not a finite number, is an error."""
    if not reference:
        raise CaptureStudyError("the finest settled run holds no value")
    if set(values) != set(reference):
        missing = sorted(set(reference) ^ set(values))
        raise CaptureStudyError(f"the settled runs hold different values, first {missing[0]}")
    rows = []
    for key in sorted(reference):
        expected, found = reference[key], values[key]
        if not (number(expected) and number(found)):
            raise CaptureStudyError(f"{key}: {found!r} against {expected!r} is not a pair of numbers")
        error = found - expected
        rows.append({"key": key, "reference_ns": expected, "value_ns": found, "error_ns": error,
                     "passed": abs(error) <= settled_bound(expected)})
    return rows


def compare_at_finest(values, plus, minus):
    """[{key, value_ns, plus_passed, minus_failed, passed}] of every probe that the candidate searched.

    plus and minus hold the finest run's outcome of each probe at the candidate's value plus SEARCH_AGREE_NS and
    minus SEARCH_AGREE_NS and one resolution step. Pass and fail are monotone in the data time and every probe
    time lies on the search's lattice, so a probe that passes at the first and fails at the second has its finest
    search value within SEARCH_AGREE_NS of the candidate's.
    """
    if not values:
        raise CaptureStudyError("the candidate's search holds no value")
    rows = []
    for key in sorted(values):
        if not number(values[key]):
            raise CaptureStudyError(f"{key}: searched value {values[key]!r} is not a number")
        outcomes = []
        for name, results in (("plus", plus), ("minus", minus)):
            if key not in results:
                raise CaptureStudyError(f"{key}: the finest run has no {name} outcome")
            if not isinstance(results[key], bool):
                raise CaptureStudyError(f"{key}: the finest run's {name} outcome {results[key]!r} is not a pass "
                                        f"or a fail")
            outcomes.append(results[key])
        rows.append({"key": key, "value_ns": values[key], "plus_passed": outcomes[0], "minus_failed": not outcomes[1],
                     "passed": outcomes[0] and not outcomes[1]})
    return rows


def bracket_summary(rows):
    if not rows:
        raise CaptureStudyError("nothing to compare")
    misses = [row for row in rows if not row["passed"]]
    return {"points": len(rows), "over": len(misses), "first_miss": misses[0] if misses else None,
            "passed": not misses}


def worst(rows, bound):
    """The row with the largest error against its bound; the first of equals."""
    if not rows:
        raise CaptureStudyError("nothing to compare")
    return max(rows, key=lambda row: abs(row["error_ns"]) / bound(row["reference_ns"]))


def summary(rows, bound):
    row = worst(rows, bound)
    return {"points": len(rows), "over": sum(not item["passed"] for item in rows), "worst": row,
            "passed": all(item["passed"] for item in rows)}


def cost(entry, what):
    value = entry.get(what, {}).get("cpu_s")
    if not number(value) or value <= 0:
        raise CaptureStudyError(f"setting {entry['name']} has no processor time for its {what} run")
    return value


def order_for_search(entries):
    """The candidates whose settled run agrees, cheapest settled run first; of equal costs the first is taken."""
    agreeing = [entry for entry in entries if entry["settled"]["passed"]]
    return sorted(agreeing, key=lambda entry: cost(entry, "settled"))


def choose(entries, finest_check):
    """The cheapest setting, by the search's processor time, whose settled and searched values both agree with the
    finest runs; None where none does or where the finest settled run does not agree with its tighter tolerance.
    A candidate without a search is no choice."""
    if not finest_check["settled"]["points"]:
        raise CaptureStudyError("the check of the finest run compared nothing")
    if not finest_check["settled"]["passed"]:
        return None
    passing = [entry for entry in entries
               if entry["settled"]["passed"] and "search" in entry and entry["search"]["passed"]]
    return min(passing, key=lambda entry: cost(entry, "search")) if passing else None


def settled_runs(macro, settings, folder):
    """[({register/slew/edge: ns}, run summary)] of the settled deck under each setting, run side by side."""
    plans, decks = [], []
    for setting in settings:
        constraints = Constraints(macro, "kit", setting, folder / setting.label)
        constraints.make_cut()
        slots, text, names = constraints.settled_deck()
        plans.append((constraints, slots, names))
        decks.append((constraints.folder / "settled", text, names))
    capture = plans[0][0].capture
    found = []
    for (constraints, slots, names), values, run in zip(plans, capture.run_decks(decks), capture.runs[-len(decks):]):
        try:
            settled = SetupHold(constraints).settled_from(slots, names, values)
        except ConstraintError as error:
            raise CaptureStudyError(f"{constraints.capture.setting.name}: {error}") from None
        registers = constraints.registers
        found.append(({f"{registers[index].pin}/{slew:g}/{edge}": value
                       for (index, slew, edge), value in settled.items()}, run))
    return found


class CaptureStudy:
    """The settled deck under every setting; then, in a second run, the kit indices' search under the finest setting
    and under the candidates whose settled run agrees, cheapest first, until one search agrees. Each run writes
    study.json."""

    def __init__(self, macro):
        self.macro = macro
        self.folder = macro.folder / "capture_study"
        self.path = self.folder / "study.json"

    def write(self, report):
        chosen = choose(report["settings"], report["finest_check"])
        report["chosen"] = chosen["name"] if chosen else None
        self.folder.mkdir(parents=True, exist_ok=True)
        self.path.write_text(json.dumps(report, indent=1))
        return report, self.path

    def settle(self):
        """Run the settled deck under every setting and write the report without searches."""
        macro = self.macro
        settings = (CAPTURE_FINEST, CAPTURE_FINEST_CHECK) + CAPTURE_CANDIDATES
        runs = settled_runs(macro, settings, self.folder / "settled")
        (reference, finest_run), (check_values, check_run) = runs[:2]
        rows = compare_settled(reference, check_values)
        finest_check = {"name": CAPTURE_FINEST_CHECK.name, "setting": CAPTURE_FINEST_CHECK.as_dict(),
                        "settled": summary(rows, settled_bound) | {"cpu_s": check_run["cpu_seconds"],
                                                                   "run": check_run}}
        entries = []
        for setting, (values, run) in zip(CAPTURE_CANDIDATES, runs[2:]):
            rows = compare_settled(reference, values)
            entries.append({"name": setting.name, "setting": setting.as_dict(),
                            "settled": summary(rows, settled_bound) | {"cpu_s": run["cpu_seconds"], "run": run}})
        finest = {"name": CAPTURE_FINEST.name, "setting": CAPTURE_FINEST.as_dict(),
                  "settled": {"cpu_s": finest_run["cpu_seconds"], "run": finest_run}}
        return self.write({"study": "capture", "macro": macro.macro.name, "corner": macro.corner.name,
                           "criterion": {"settled_share": STEP_SHARE, "settled_floor_ns": STEP_FLOOR_NS,
                                         "searched_ns": SEARCH_AGREE_NS},
                           "finest": finest, "finest_check": finest_check, "settings": entries,
                           "in_use": CAPTURE_SETTINGS[macro.corner.name].name})

    def search(self, setting):
        """({(probe, clock slew, data slew, register): ns}, cost) of the kit indices' search under a setting."""
        constraints = Constraints(self.macro, "kit", setting, self.folder / "search" / setting.label)
        try:
            tables, report = SetupHold(constraints).run()
        except ConstraintError as error:
            raise CaptureStudyError(f"{setting.name}: {error}") from None
        values = {(probe.name, clock_slew, data_slew, register.index):
                  tables[(register.pin, probe.timing_type, probe.table)].values[row][column]
                  for register in constraints.registers for probe in PROBES
                  for row, clock_slew in enumerate(constraints.clock_slews)
                  for column, data_slew in enumerate(constraints.data_slews)}
        cpu = sum(run["cpu_seconds"] for run in report["runs"])
        return values, {"cpu_s": cpu, "runs": len(report["runs"]), "seconds": report["seconds"]}

    def check_at_finest(self, setting, values):
        """(rows, cost) of one round of the search under the finest setting at the candidate's values plus 2 ps and
        minus 3 ps."""
        constraints = Constraints(self.macro, "kit", CAPTURE_FINEST, self.folder / "check" / setting.label)
        constraints.make_cut()
        searcher = SetupHold(constraints)
        try:
            settled = searcher.settled()
            plus = {key: value + SEARCH_AGREE_NS for key, value in values.items()}
            minus = {key: value - SEARCH_AGREE_NS - RESOLUTION_NS for key, value in values.items()}
            results = searcher.evaluate(settled, [0])([plus, minus])
        except ConstraintError as error:
            raise CaptureStudyError(f"{setting.name} at the finest setting: {error}") from None
        rows = compare_at_finest(values, *results)
        cpu = sum(run["cpu_seconds"] for run in constraints.capture.runs)
        return rows, cpu

    def search_all(self, limit=None):
        """Add the searches to the settled run's report, writing it after each candidate."""
        try:
            report = json.loads(self.path.read_text())
            entries = report["settings"]
            passed = report["finest_check"]["settled"]["passed"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise CaptureStudyError(f"{self.path}: no settled run to search after ({error})") from None
        if [entry["name"] for entry in entries] != [setting.name for setting in CAPTURE_CANDIDATES]:
            raise CaptureStudyError(f"{self.path} holds other settings than drat/numerics.py")
        if not passed:
            raise CaptureStudyError("the finest settled run misses its tighter tolerance, so no search can choose")
        for entry in order_for_search(entries)[:limit]:
            setting = next(item for item in CAPTURE_CANDIDATES if item.name == entry["name"])
            values, entry_cost = self.search(setting)
            rows, finest_cpu = self.check_at_finest(setting, values)
            entry["search"] = bracket_summary(rows) | entry_cost | {"finest_cpu_s": finest_cpu}
            self.write(report)
            if entry["search"]["passed"]:
                break
        return self.write(report)


def render(reports, sources):
    """reStructuredText section of the capture study reports of several corners."""
    lines = ["Capture decks", "-------------", "",
             "The capture decks (settled clock-to-Q, the setup and hold search and the constraint replay) run with "
             "the corner's capture setting in ``drat/numerics.py``: a step limit and the spacing of the PWL points "
             "on every ramp, because ngspice steps at each point. The study runs the capture cut's settled deck "
             "on the kit's indices under every setting below and compares each register's clock-to-Q with the run "
             "at a 0.0025 ns step limit, within 1 % or 2 ps, whichever is larger. The finest run must itself agree "
             "with a run at its step and a tenfold tighter ``reltol``. The search on the kit's indices then runs "
             "under the candidates whose settled run agrees, cheapest settled run first. The finest setting runs one "
             "round of the search at each candidate's values plus 2 ps, which must pass, and minus 3 ps, which must "
             "fail. Pass and fail are monotone in the data time and every probe time lies on the search's 1 ps "
             "lattice, so that round places the finest search's value within 2 ps of the candidate's without the "
             "finest search itself. The first candidate whose every value passes that round is chosen."]
    for report, source in zip(reports, sources):
        corner = report["corner"]
        lines += ["", corner, "~" * len(corner), "",
                  f"Run ``drat capture-study --corner {corner}`` ({source}), run folders under "
                  f"``build/{corner}/capture_study/``.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - setting", "     - settled run (s)", "     - settled values over bound",
                  "     - worst settled value against the finest run", "     - search (s)",
                  "     - searched values more than 2 ps from the finest run"]
        finest = report["finest"]
        lines += [f"   * - {finest['name']}", f"     - {finest['settled']['cpu_s']:.0f}", "     - reference",
                  "     - reference", "     - the finest round of each candidate", "     - reference"]
        for entry in [report["finest_check"]] + report["settings"]:
            settled = entry["settled"]
            row = settled["worst"]
            lines += [f"   * - {entry['name']}", f"     - {settled['cpu_s']:.0f}",
                      f"     - {settled['over']} of {settled['points']}",
                      f"     - {row['error_ns'] * 1000:+.1f} ps on {row['reference_ns']:.4f} ns (``{row['key']}``)"]
            if "search" in entry:
                found = entry["search"]
                miss = found["first_miss"]
                lines += [f"     - {found['cpu_s']:.0f} (finest round {found['finest_cpu_s']:.0f})",
                          f"     - {found['over']} of {found['points']}"
                          + (", first {} at {:g} ns clock slew and {:g} ns data slew, register {}".format(*miss["key"])
                             if miss else "")]
            else:
                lines += ["     - not run", "     - not run"]
        chosen = report["chosen"]
        lines += ["", (f"Chosen: {chosen}." if chosen else "No setting was chosen at this corner.")
                  + f" In use when the study ran: {report['in_use']}."]
    return "\n".join(lines)


def write(sources):
    """The study document from capture and capacitance study reports; both kinds must be there."""
    kinds = {"capture": [], "capacitance": []}
    for source in sources:
        report = json.loads(Path(source).read_text())
        kind = report.get("study")
        if kind not in kinds:
            raise CaptureStudyError(f"{source}: unknown study {kind!r}")
        kinds[kind].append((report, source))
    if missing := [kind for kind, found in kinds.items() if not found]:
        raise CaptureStudyError(f"no {' or '.join(missing)} study report among the sources")
    parts = [("capture", render), ("capacitance", capacitance_study.render)]
    sections = [writer([report for report, _ in kinds[kind]], [source for _, source in kinds[kind]])
                for kind, writer in parts]
    return "\n".join(TITLE) + "\n\n" + "\n\n".join(sections) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python -m drat.capture_study STUDY_JSON... OUT_RST", file=sys.stderr)
        return 2
    sources, out = [Path(path) for path in argv[:-1]], Path(argv[-1])
    try:
        text = write(sources)
    except (OSError, KeyError, ValueError, TypeError, CaptureStudyError,
            capacitance_study.CapacitanceStudyError) as error:
        print(f"drat.capture_study: error: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"drat.capture_study: wrote {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
