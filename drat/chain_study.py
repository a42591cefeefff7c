"""Step study of the read tables' chain decks"""

import concurrent.futures
import json
import sys
from pathlib import Path

from . import ngspice
from .macro import CUT_PEAK_MB
from .measure import ARC_KINDS
from .numerics import CANDIDATES, FINER, FINER_CHECK, FINEST, FINEST_CHECK, read_setting
from .read_arcs import ReadArcError, ReadArcs
from .reference import text_digest
from .step_study import CHAIN_SECTION, StudyError, by_class, choose, compare, write_report
from .step_study import worst as worst_row
from .stimulus import CHAMFER_SHARE, full_ramp

# The clock slews whose chain decks the study runs: the grid's kit point and its last slew
STUDY_SLEWS_NS = (0.04, 2.0)


# Failed runs of the tables' own decks at clock slews of the grid, kept beside the study's results
GRID_FAILURES = "grid_failures.json"


def chosen_over(slews, excluded=()):
    """The cheapest setting, by processor time summed over the slews, that agrees at every slew, or None where the
    finest run disagrees with its tighter check at any slew. A setting in excluded is no choice."""
    if not slews:
        raise StudyError("the study ran at no clock slew")
    if not all(entry["finest_check"]["passed"] for entry in slews):
        return None
    entries = {}
    for entry in slews:
        for setting in entry["settings"] + [entry["finest"]]:
            entries.setdefault(setting["name"], []).append(setting)
    passing = {name: sum(item["cpu_s"] for item in items) for name, items in entries.items()
               if len(items) == len(slews) and all(item["passed"] for item in items) and name not in excluded}
    return min(passing, key=lambda name: passing[name]) if passing else None


class ChainStudy:
    """The corner's production chain deck at each study slew under the finest setting, its tighter check and every
    candidate, each deck a run of its own whose values are kept, so that the study can run in pieces."""

    def __init__(self, macro, results=None):
        self.macro = macro
        self.folder = macro.folder / "chain_study"
        # Results are committed, so that a study that spans sessions keeps every finished deck
        self.results = Path(results) if results else Path("reference") / macro.corner.name / "chain_study"
        self.tables_text = None

    def reference_pair(self, slew):
        """(finest run, its check) of a clock slew: FINER and its check where the clock's chamfer segment is as long
        as FINEST's step limit, FINEST and its check elsewhere."""
        levels = self.macro.levels()
        segment = 2 * CHAMFER_SHARE * full_ramp(slew, levels["slew_lower"], levels["slew_upper"])
        if abs(segment - FINEST.max_step_ns) <= 1e-9:
            return FINER, FINER_CHECK
        return FINEST, FINEST_CHECK

    def settings(self, slew):
        """The settings of a slew's decks, its finest run and check first."""
        finest, check = self.reference_pair(slew)
        found = [finest, check] + [setting for setting in (FINEST, FINEST_CHECK) + tuple(CANDIDATES)
                                   if setting not in (finest, check)]
        in_use = read_setting(self.macro.corner.name)
        return found if in_use in found else found + [in_use]

    def decks(self):
        """[(run name, slew, setting, deck text, measures)] of every deck of the study."""
        macro = self.macro
        reader = ReadArcs(macro)
        columns = macro.columns()
        if missing := [slew for slew in STUDY_SLEWS_NS if slew not in macro.grid.slews]:
            raise StudyError(f"study clock slew {missing[0]} ns is not on the grid")
        try:
            chain = reader.chain(columns)
            storage = reader.storage("cut", columns)
            decks = []
            for slew in STUDY_SLEWS_NS:
                stimulus = reader.stimulus(columns, chain, slew, macro.grid.loads)
                for setting in self.settings(slew):
                    title = (f"{macro.macro.name} {macro.corner.name} chain step study, {setting.name}, clock slew "
                             f"{slew:g} ns, cycles {' '.join(chain)}")
                    text, measures = macro.read_deck(stimulus, macro.cut_path, storage, title, setting=setting)
                    decks.append((f"s{macro.grid.slews.index(slew)}_{setting.label}", slew, setting, text, measures))
        except ReadArcError as error:
            raise StudyError(str(error)) from None
        return chain, decks

    def result_path(self, name):
        return self.results / f"{name}.json"

    def table_values(self, slew, text):
        """(values, processor time) of the tables' own deck at a slew from build/CORNER/read.json, whose deck must
        be the study's deck at the setting in use, or None where read.json holds no such run."""
        macro = self.macro
        path = macro.folder / "read.json"
        if not path.is_file():
            return None
        try:
            read = json.loads(path.read_text())
            index = macro.grid.slews.index(slew)
            digest, values, run = read["fingerprint"]["decks"][index], read["values"][f"read{index}"], read["runs"][index]
        except (ValueError, KeyError, IndexError, TypeError):
            raise StudyError(f"{path}: unreadable read results") from None
        # The study's title differs from the tables' deck, so compare the texts below it
        body = "\n".join(text.splitlines()[1:])
        if self.tables_text is None:
            self.tables_text = {name: deck for name, deck, _ in ReadArcs(macro).deck_texts(macro.columns())}
        tables_text = self.tables_text
        if text_digest(tables_text[f"read{index}"], macro) != digest:
            return None
        if "\n".join(tables_text[f"read{index}"].splitlines()[1:]) != body:
            return None
        return {key.lower(): value for key, value in values.items()}, run.get("cpu_seconds", run["seconds"])

    def grid_decks(self):
        """{digest: (deck name, slew, setting)} of the tables' own decks at every slew of the grid under every
        setting that the study knows."""
        macro = self.macro
        reader = ReadArcs(macro)
        columns = macro.columns()
        known = []
        for setting in [setting for slew in STUDY_SLEWS_NS for setting in self.settings(slew)]:
            if setting not in known:
                known.append(setting)
        found = {}
        try:
            for setting in known:
                for (name, text, _), slew in zip(reader.deck_texts(columns, setting), macro.grid.slews):
                    found[text_digest(text, macro)] = (name, slew, setting)
        except ReadArcError as error:
            raise StudyError(str(error)) from None
        return found

    def keep_grid_failure(self, folder, build=None):
        """Keep the cause of a failed run of a tables' own deck (deck.sp and run.log in folder) beside the results,
        so that its setting is no choice. The deck must be one of this build's at some setting, with build the
        build folder that wrote it, and the run must have failed."""
        folder = Path(folder)
        try:
            text, log = (folder / "deck.sp").read_text(), (folder / "run.log").read_text()
        except OSError as error:
            raise StudyError(f"{folder}: no deck and log of a run ({error})") from None
        if build is not None:
            text = text.replace(str(Path(build).resolve()), str(self.macro.build.resolve()))
        digest = text_digest(text, self.macro)
        decks = self.grid_decks()
        if digest not in decks:
            raise StudyError(f"{folder}/deck.sp is none of this build's table decks under a setting of the study")
        try:
            ngspice.parse(log, [], folder)
        except ngspice.RunError as error:
            cause = str(error).removeprefix(f"{folder}: ")
        else:
            raise StudyError(f"{folder}: the run reported no error, so it is no failure")
        name, slew, setting = decks[digest]
        kept = [record for record in self.grid_failures(decks) if record["digest"] != digest]
        kept.append({"deck": name, "slew": slew, "setting": setting.as_dict(), "digest": digest, "failed": cause})
        path = self.results / GRID_FAILURES
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(sorted(kept, key=lambda record: (record["setting"]["name"], record["slew"])),
                                   indent=1) + "\n")
        return path

    def grid_failures(self, decks=None):
        """[record] of the kept failures of the tables' decks, each of which must still be this build's deck."""
        path = self.results / GRID_FAILURES
        if not path.is_file():
            return []
        decks = self.grid_decks() if decks is None else decks
        try:
            records = json.loads(path.read_text())
            for record in records:
                if record["digest"] not in decks:
                    raise StudyError(f"{path}: the failed run of {record['deck']} under {record['setting']['name']} "
                                     f"is not of this build's deck; run it again or remove it")
                if not record["failed"]:
                    raise StudyError(f"{path}: the record of {record['deck']} names no cause")
        except (ValueError, KeyError, TypeError) as error:
            raise StudyError(f"{path}: unreadable record of failed table decks ({error})") from None
        return records

    def run(self, names=None):
        """Run the named decks, or every deck whose result is missing or was made by another deck text."""
        macro = self.macro
        chain, decks = self.decks()
        known = {deck[0] for deck in decks}
        if names and (unknown := sorted(set(names) - known)):
            raise StudyError(f"the study has no deck {unknown[0]}")
        chosen = [deck for deck in decks if (deck[0] in names if names else
                                            not self.current(deck) and not self.from_tables(deck))]
        if not chosen:
            return []
        jobs = [(ngspice.write_run(self.folder / name, text), [m.name for m in measures], measures)
                for name, _, _, text, measures in chosen]
        tolerated = [m.name for _, _, measures in jobs for m in measures if m.kind in ARC_KINDS]
        reader = ReadArcs(macro)
        count = ngspice.workers(CUT_PEAK_MB)
        print(f"chain study: {len(jobs)} decks on {count} workers", flush=True)

        # Write each deck's result as its run ends, so that a stopped study keeps every finished deck
        paths = []
        with concurrent.futures.ThreadPoolExecutor(count) as pool:
            futures = {pool.submit(ngspice.run, folder, names_of, tolerated): (deck, (folder, names_of, measures))
                       for deck, (folder, names_of, measures) in zip(chosen, jobs)}
            failures = []
            for future in concurrent.futures.as_completed(futures):
                (name, slew, setting, text, _), job = futures[future]
                record = {"deck": name, "slew": slew, "setting": setting.as_dict(), "chain": list(chain),
                          "phases_ns": list(macro.phases), "digest": text_digest(text, macro)}
                try:
                    result = future.result()
                    values = reader.measured([job], [result])[name]
                except (ngspice.RunError, ReadArcError) as error:
                    # A failed run is a result of the study, kept with its cause and no value
                    record["failed"] = str(error)
                    failures.append(name)
                    print(f"chain study: {name} failed: {error}", flush=True)
                else:
                    record |= {"run": result.summary(), "cpu_s": result.cpu_seconds,
                               "values": {key.lower(): value for key, value in values.items()}}
                    print(f"chain study: {name} took {result.seconds:.0f} s, {result.cpu_seconds or 0:.0f} s of "
                          f"processor time", flush=True)
                path = self.result_path(name)
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(json.dumps(record, indent=1) + "\n")
                paths.append(path)
        if failures:
            raise StudyError(f"{len(failures)} of {len(jobs)} study decks failed, first {failures[0]} (kept in "
                             f"{self.results})")
        return paths

    def from_tables(self, deck):
        """Whether the deck is the tables' own deck at the setting in use, with its values in read.json."""
        return deck[2] == read_setting(self.macro.corner.name) and self.table_values(deck[1], deck[3]) is not None

    def current(self, deck):
        """Whether a deck's result exists and was made by this deck text."""
        path = self.result_path(deck[0])
        if not path.is_file():
            return False
        try:
            return json.loads(path.read_text()).get("digest") == text_digest(deck[3], self.macro)
        except ValueError:
            raise StudyError(f"{path}: unreadable study result") from None

    def report(self):
        """The study at each slew from the kept results: every arc value of every case against the finest run.

        The finest run and its check must have a result of this deck text at every slew. A candidate without one is
        named as not run and a failed candidate as failed; neither is compared, and neither can be chosen.
        """
        macro = self.macro
        chain, decks = self.decks()
        by_slew = {}
        for deck in decks:
            if self.current(deck):
                data = json.loads(self.result_path(deck[0]).read_text())
            elif self.from_tables(deck):
                values, seconds = self.table_values(deck[1], deck[3])
                data = {"values": values, "cpu_s": seconds}
            elif deck[2] in self.reference_pair(deck[1]):
                raise StudyError(f"the study deck {deck[0]} has no result of this deck text; run drat chain-study")
            else:
                data = None
            kinds = {measure.name.lower(): measure.kind for measure in deck[4] if measure.kind in ARC_KINDS
                     and data is not None and measure.name.lower() in data.get("values", {})}
            by_slew.setdefault(deck[1], []).append((deck[2], data, kinds))
        slews = []
        for slew, entries in sorted(by_slew.items()):
            (finest_setting, finest_data, _), (check_setting, _, _) = entries[:2]
            if (finest_setting, check_setting) != self.reference_pair(slew):
                raise StudyError("the study's first two settings at a slew must be its finest run and its check")
            failed = {setting.name: data["failed"] for setting, data, _ in entries[:2] if "failed" in data}
            if failed:
                # A failed finest run or check leaves nothing to compare with
                slews.append({"slew": slew, "failed": failed, "chosen": None})
                continue
            reference = finest_data["values"]
            found, not_run, failed_candidates = [], [], {}
            for setting, data, kinds in entries:
                if data is None:
                    not_run.append(setting.name)
                    continue
                if "failed" in data:
                    failed_candidates[setting.name] = data["failed"]
                    continue
                rows = compare(reference, data["values"], kinds)
                found.append({"name": setting.name, "setting": setting.as_dict(), "cpu_s": data["cpu_s"],
                              "rows": rows, "classes": by_class(rows), "passed": all(row["passed"] for row in rows)})
            finest, check, settings = found[0], found[1], found[2:]
            chosen = choose(settings + [finest], check)
            slews.append({"slew": slew, "finest": finest, "finest_check": check, "settings": settings,
                          "not_run": not_run, "failed_candidates": failed_candidates,
                          "chosen": chosen["name"] if chosen else None})
        grid = [{"slew": record["slew"], "setting": record["setting"]["name"], "failed": record["failed"]}
                for record in self.grid_failures()]
        report = {"macro": macro.macro.name, "corner": macro.corner.name, "chain": list(chain),
                  "phases_ns": list(macro.phases), "slews": slews, "grid_failures": grid,
                  "chosen": None if any("failed" in entry for entry in slews) else
                  chosen_over(slews, {record["setting"] for record in grid}),
                  "in_use": read_setting(macro.corner.name).name}
        out = self.folder / "study.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(report, indent=1))
        return report, Path(out)


def render(reports, sources):
    """reStructuredText of the chain study reports of several corners."""
    lines = [CHAIN_SECTION, "", "Chain decks of the read tables", "------------------------------", "",
             "The study runs each corner's read tables' chain deck on the read cut, at its own clock phases and with "
             "every case that the chain holds, under the finest setting (a 0.005 ns step limit, or 0.004 ns at a "
             "clock slew whose chamfer segment is 0.005 ns long, where the 0.005 ns runs stopped at a chamfer's first "
             "point), a run at that step with a tenfold tighter ``reltol``, and candidates. Each arc value of "
             "every ``dout`` bit, word and case is compared with the finest run, and a setting agrees where every "
             "value lies within 1 % or 2 ps of it, whichever is larger. The finest run must agree with its tighter "
             "check, and the cheapest setting that agrees at every study slew is chosen. A slew whose finest run or check failed chooses nothing, "
             "and a candidate that failed or was not run at a slew is no choice, nor is a setting under which a "
             "tables' own deck stopped at another slew of the grid. A test fails when the read tables' "
             "chain or clock phases differ from the ones that the study ran.",
             "", "This section is written by ``python -m drat.chain_study`` from the reports named in each part. "
             "Processor times come from runs that shared the machine's cores with other runs."]
    for report, source in zip(reports, sources):
        corner = report["corner"]
        lines += ["", corner, "~" * len(corner), "",
                  f"Run ``drat chain-study --corner {corner} --report`` ({source}) on the chain "
                  f"``{' '.join(report['chain'])}`` with the clock high for {report['phases_ns'][0]:g} ns and low "
                  f"for {report['phases_ns'][1]:g} ns. Chosen among the settings that ran at every slew: "
                  f"{report['chosen'] or 'none'}. In use: "
                  f"{report['in_use']}.", ""]
        for entry in report["slews"]:
            lines += [f"Clock slew {entry['slew']:g} ns", "^" * len(f"Clock slew {entry['slew']:g} ns"), ""]
            if "failed" in entry:
                lines += ["Runs that failed, so nothing is compared at this slew:", ""]
                lines += [f"* {name}: {cause}" for name, cause in entry["failed"].items()]
                lines.append("")
                continue
            lines += [".. list-table::", "   :header-rows: 1", "", "   * - setting", "     - processor time (s)",
                      "     - values over bound", "     - worst value against the finest run"]
            for setting in [entry["finest"], entry["finest_check"]] + entry["settings"]:
                over = sum(not row["passed"] for row in setting["rows"])
                if setting is entry["finest"]:
                    text = "reference"
                else:
                    row = worst_row(setting["rows"])
                    text = f"{row['error_ns'] * 1000:+.1f} ps on {row['reference_ns']:.4f} ns (``{row['name']}``)"
                lines += [f"   * - {setting['name']}", f"     - {setting['cpu_s']:.0f}",
                          f"     - {over} of {len(setting['rows'])}", f"     - {text}"]
            lines.append("")
            for name, cause in entry.get("failed_candidates", {}).items():
                lines.append(f"* {name} failed, so it is no choice: {cause}")
            if entry.get("not_run"):
                lines.append(f"* Not run at this slew, so no choice: {', '.join(entry['not_run'])}.")
            if entry.get("failed_candidates") or entry.get("not_run"):
                lines.append("")
            lines += [f"Chosen at this slew: {entry['chosen'] or 'none'}.", ""]
        if report.get("grid_failures"):
            lines += ["The tables' own decks stopped at these clock slews of the grid, so their settings are no "
                      "choice:", ""]
            lines += [f"* {record['setting']} at {record['slew']:g} ns: {record['failed']}"
                      for record in report["grid_failures"]]
            lines.append("")
    return "\n".join(lines)


def main(argv=None):
    return write_report(sys.argv[1:] if argv is None else argv, "chain_study", render, part="tail")


if __name__ == "__main__":
    raise SystemExit(main())
