"""Step study of the capacitance deck"""

import json
import math

from . import ngspice
from .capacitance import (AC_PIN, PEAK_MB, CapacitanceError, ac_deck, check_unit, edge_values, input_pins,
                          measure_names, number, ramp_deck, storage_lines)
from .numerics import CAPACITANCE_CANDIDATES_NS, CAPACITANCE_FINEST_NS, CAPACITANCE_STEPS_NS, STEP_SHARE


class CapacitanceStudyError(Exception):
    pass


def compare(reference, values):
    """[{key, reference_pf, value_pf, error, passed}] of every pin's rise and fall against the finest run, error
    as a share of the finest value; a pin missing on either side or a value that is not a number is an error."""
    if not reference:
        raise CapacitanceStudyError("the finest run holds no capacitance")
    if set(values) != set(reference):
        missing = sorted(set(reference) ^ set(values))
        raise CapacitanceStudyError(f"the runs hold different pins, first {missing[0]}")
    rows = []
    for pin in sorted(reference):
        for direction in ("rise", "fall"):
            expected, found = reference[pin].get(direction), values[pin].get(direction)
            if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
                       for value in (expected, found)):
                raise CapacitanceStudyError(f"{pin} {direction}: {found!r} against {expected!r} is not a pair of "
                                            f"positive numbers")
            error = found / expected - 1
            rows.append({"key": f"{pin}/{direction}", "reference_pf": expected, "value_pf": found, "error": error,
                         "passed": abs(error) <= STEP_SHARE})
    return rows


def worst(rows):
    """The row with the largest share; the first of equals."""
    if not rows:
        raise CapacitanceStudyError("nothing to compare")
    return max(rows, key=lambda row: abs(row["error"]))


def choose(entries):
    """The cheapest step whose every capacitance agrees with the finest run; of equal costs the first."""
    for entry in entries:
        if not (isinstance(entry.get("cpu_s"), (int, float)) and entry["cpu_s"] > 0):
            raise CapacitanceStudyError(f"step {entry['step_ns']} ns has no processor time")
    passing = [entry for entry in entries if entry["passed"]]
    return min(passing, key=lambda entry: entry["cpu_s"]) if passing else None


class CapacitanceStudy:
    """The capacitance deck of every input pin at each step, and the small-signal figure of one pin at both levels,
    which has no time step."""

    def __init__(self, macro):
        self.macro = macro
        self.folder = macro.folder / "capacitance_study"

    def run(self):
        macro = self.macro
        check_unit(macro.header)
        vdd = macro.corner.vdd
        storage = storage_lines(macro)
        pins = input_pins(macro.ports_list, macro.macro.supplies)
        steps = (CAPACITANCE_FINEST_NS,) + CAPACITANCE_CANDIDATES_NS

        # Write one ramp deck a step and the small-signal decks
        jobs, plans = [], []
        for step in steps:
            title = f"{macro.macro.name} {macro.corner.name} input capacitance, {len(pins)} pins, step {step:g} ns"
            text, edges = ramp_deck(macro, pins, storage, title, step)
            folder = ngspice.write_run(self.folder / f"step_{step:g}ns", text)
            jobs.append((folder, measure_names(edges)))
            plans.append((step, edges))
        nodeset = storage_lines(macro, ".nodeset")
        for level, label in ((0, "low"), (1, "high")):
            text = ac_deck(macro, AC_PIN, level, nodeset, f"{macro.macro.name} {macro.corner.name} {AC_PIN} "
                                                         f"small-signal at {label} level")
            jobs.append((ngspice.write_run(self.folder / f"ac_{label}", text), ["cap"]))

        # Run, convert and compare
        results = ngspice.run_all(jobs, peak_mb=PEAK_MB)
        found = []
        for (step, edges), result in zip(plans, results):
            try:
                values, tails = edge_values(result.values, edges, vdd, result.folder)
            except CapacitanceError as error:
                raise CapacitanceStudyError(str(error)) from None
            found.append((step, values, tails, result))
        small = {}
        for result, label in zip(results[len(plans):], ("low", "high")):
            try:
                small[label] = number(result.values, "cap", result.folder) * 1e12
            except CapacitanceError as error:
                raise CapacitanceStudyError(str(error)) from None
        small_signal = (small["low"] + small["high"]) / 2
        reference = found[0][1]
        entries = []
        for step, values, tails, result in found:
            rows = compare(reference, values)
            ramp = (values[AC_PIN]["rise"] + values[AC_PIN]["fall"]) / 2
            entries.append({"step_ns": step, "cpu_s": result.cpu_seconds, "run": result.summary(),
                            "points": len(rows), "over": sum(not row["passed"] for row in rows),
                            "worst": worst(rows), "passed": all(row["passed"] for row in rows),
                            "largest_tail": max(share for shares in tails.values() for share in shares.values()),
                            "second_method": {"pin": AC_PIN, "ramp_pf": ramp, "small_signal_pf": small_signal,
                                              "ratio": ramp / small_signal}})
        chosen = choose(entries[1:] + entries[:1])
        report = {"study": "capacitance", "macro": macro.macro.name, "corner": macro.corner.name,
                  "criterion": {"share": STEP_SHARE}, "small_signal_pf": small,
                  "small_signal_runs": [result.summary() for result in results[len(plans):]],
                  "finest": entries[0], "settings": entries[1:],
                  "chosen_ns": chosen["step_ns"] if chosen else None,
                  "in_use_ns": CAPACITANCE_STEPS_NS[macro.corner.name]}
        out = self.folder / "study.json"
        out.write_text(json.dumps(report, indent=1))
        return report, out


def render(reports, sources):
    """reStructuredText section of the capacitance study reports of several corners."""
    lines = ["Capacitance deck", "----------------", "",
             "The capacitance deck runs with the corner's step limit in ``drat/numerics.py``. The study runs it at "
             "each step below and compares every input pin's rise and fall capacitance with the run at a "
             "0.0025 ns step limit, within 1 %. The cheapest step that agrees is chosen. The second method, the "
             f"small-signal capacitance of ``{AC_PIN}`` at both levels, has no time step, and each row gives the "
             "ramp figure over it."]
    for report, source in zip(reports, sources):
        corner = report["corner"]
        lines += ["", corner, "~" * len(corner), "",
                  f"Run ``drat capacitance-study --corner {corner}`` ({source}), run folders under "
                  f"``build/{corner}/capacitance_study/``. Small-signal capacitance of ``{AC_PIN}``: "
                  f"{report['small_signal_pf']['low']:.5f} pF low, {report['small_signal_pf']['high']:.5f} pF "
                  f"high.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - step limit (ns)", "     - processor time (s)", "     - values over 1 %",
                  "     - worst value against the finest run", f"     - ``{AC_PIN}`` ramp over small-signal"]
        for entry in [report["finest"]] + report["settings"]:
            worst_row = entry["worst"]
            text = ("reference" if entry is report["finest"] else
                    f"{worst_row['error']:+.2%} on {worst_row['reference_pf']:.5f} pF (``{worst_row['key']}``)")
            lines += [f"   * - {entry['step_ns']:g}", f"     - {entry['cpu_s']:.0f}",
                      f"     - {entry['over']} of {entry['points']}", f"     - {text}",
                      f"     - {entry['second_method']['ratio']:.3f}"]
        chosen = report["chosen_ns"]
        lines += ["", (f"Chosen: {chosen:g} ns." if chosen else "No step was chosen at this corner.")
                  + f" In use when the study ran: {report['in_use_ns']:g} ns."]
    return "\n".join(lines)
