"""drat command"""

import argparse
import shlex
import sys

from . import flow
from .behaviour import Behaviour, BehaviourError
from .capacitance import AC_PIN, CapacitanceError, bus_values, check_ratio, second_method
from .capacitance import measure as measure_capacitance
from .capture import ConstraintError
from .compile import CompileError
from .constraint_replay import PROBE_SETS, ConstraintReplay
from .constraint_replay import check as check_constraint_replay
from .cut import CutError
from .flow import FlowError
from .chain import ChainError
from .history import History, HistoryError
from .header import HeaderError
from .kit import KitError
from .kit_check import KitCheckError, shipped_library
from .kit_check import check as check_kit
from .liberty import LibertyError
from .limits import check as check_limits
from .macro import Macro, MacroError
from .measure import MeasureError
from .netlist import NetlistError
from .ngspice import RunError
from .pending import PendingError, leave_out_rows
from .read_arcs import ReadArcError
from .reference import FILES, ReferenceError
from .reference import place as place_reference
from .reference import write as write_reference
from .replay import Replay, ReplayError, check
from .sample import SampleError
from .sample import check as check_sample
from .constraints import Constraints
from .setup_hold import SetupHold
from .capacitance_study import CapacitanceStudy, CapacitanceStudyError
from .capture_study import CaptureStudy, CaptureStudyError
from .step_study import StepStudy, StudyError
from .chain_study import ChainStudy
from .table import TableError

ERRORS = (BehaviourError, CapacitanceError, CapacitanceStudyError, CaptureStudyError, ChainError, CompileError,
          ConstraintError, CutError, FlowError, HeaderError, KitError, KitCheckError, HistoryError, LibertyError, MacroError, MeasureError, NetlistError, PendingError, ReadArcError, ReferenceError, ReplayError,
          RunError, SampleError, StudyError, TableError)


def add_target(parser):
    parser.add_argument("--macro", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--build", default="build")
    parser.add_argument("--kit", default=None, help="kit root (default $PDK_ROOT/sky130A)")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="drat", description="Characterise a sky130 SRAM macro's read arcs.")
    commands = parser.add_subparsers(dest="command", required=True)
    characterize = commands.add_parser("characterize", help="write the Liberty of one macro at one corner")
    add_target(characterize)
    characterize.add_argument("--pending", default="signoff/pending",
                              help="pending list whose arc: rows are left out of the library")
    characterize.add_argument("--constraint-grid", choices=("full", "kit"), default="full",
                              help="slews of the setup and hold tables: the full grid, or the kit's indices alone")
    characterize.add_argument("--reuse-constraints", action="store_true",
                              help="take setup and hold from the search that drat constraints wrote")
    characterize.add_argument("--reuse-read", action="store_true",
                              help="take the read tables from the read.json that drat reference --place put in the "
                                   "build, whose fingerprint must be this build's decks")
    characterize.add_argument("--sample-slews", type=float, nargs="*", default=(),
                              help="with --reuse-read, run the read decks of these clock slews and fail where they "
                                   "differ from read.json")
    constraints = commands.add_parser("constraints", help="search setup and hold on the capture cut")
    add_target(constraints)
    constraints.add_argument("--constraint-grid", choices=("full", "kit"), default="full")
    cut = commands.add_parser("cut", help="write the read cut of one macro at one corner")
    add_target(cut)
    capacitance = commands.add_parser("capacitance", help="measure input capacitance on the read cut")
    add_target(capacitance)
    capacitance.add_argument("--second-method", action="store_true",
                             help="also check one pin's ramp figure against small-signal runs")
    behaviour = commands.add_parser("behaviour", help="run one read with the read path's nodes saved")
    add_target(behaviour)
    behaviour.add_argument("--netlist", choices=("full", "cut"), required=True)
    replay = commands.add_parser("replay", help="run the replay decks on the full macro or the read cut")
    add_target(replay)
    replay.add_argument("--netlist", choices=("full", "cut"), required=True)
    replay.add_argument("--kit-point", action="store_true",
                        help="run one full-macro deck at a grid point of the kit's table instead")
    replay.add_argument("--first-slews", type=int, default=None,
                        help="stop the read cut's deck after this many measured cycles (stage replay of the fault "
                             "entry)")
    replay.add_argument("--cases", action="store_true",
                        help="run the case replay: the read tables' chain at every replay slew, in pieces")
    replay.add_argument("--piece", type=int, default=None, help="with --cases, run the deck with this index alone")
    replay.add_argument("--merge", action="store_true",
                        help="with --cases, run every missing or changed piece, then join the pieces into "
                             "cases_NETLIST.json")
    step_study = commands.add_parser("step-study", help="run the read cut's study deck under every transient setting "
                                                       "against the finest step")
    add_target(step_study)
    capture_study = commands.add_parser("capture-study", help="run the capture cut's settled deck under every "
                                                              "capture setting; with --search, the kit indices' "
                                                              "search under the finest and the cheapest that agree")
    add_target(capture_study)
    capture_study.add_argument("--search", action="store_true",
                               help="add the searches to the settled run's study.json")
    capture_study.add_argument("--searches", type=int, default=None,
                               help="with --search, search under at most this many candidates after the finest")
    capacitance_study = commands.add_parser("capacitance-study", help="run the capacitance deck at every step "
                                                                      "against the finest and one pin's "
                                                                      "small-signal figure")
    add_target(capacitance_study)
    history = commands.add_parser("history", help="read after and release into every earlier and later cycle, for "
                                                  "the read-history study")
    add_target(history)
    history.add_argument("--netlist", choices=("full", "cut"), required=True)
    history.add_argument("--decks", choices=("grid", "point"), default=None,
                         help="the grid's decks (read cut only) or the decks of the full macro's point; "
                              "default: point on the full macro, both on the cut")
    history.add_argument("--cores", type=int, default=None, help="cores for this command's runs")
    history.add_argument("--deck", type=int, default=None, help="run the deck with this index of the set alone")
    replay_check = commands.add_parser("replay-check", help="compare replay results with the Liberty tables and the cut")
    add_target(replay_check)
    replay_check.add_argument("--stages-only", action="store_true",
                              help="compare only the cut's stages with the full macro's")
    replay_check.add_argument("--first-slews", type=int, default=None,
                              help="with --stages-only, compare the stages of this many first measured cycles")
    replay_check.add_argument("--pending", default="signoff/pending",
                              help="pending list whose replay-cases: row holds the case replay back")
    constraint_replay = commands.add_parser(
        "constraint-replay", help="run every register's data edge at its written setup and hold plus and minus "
                                  "20 ps on the full macro, one deck a probe set, and join the probe sets")
    add_target(constraint_replay)
    constraint_replay.add_argument("--constraint-grid", choices=("full", "kit"), default="full")
    one_step = constraint_replay.add_mutually_exclusive_group()
    one_step.add_argument("--probe-set", choices=PROBE_SETS, default=None,
                          help="run this probe set's deck alone and write replay/constraint_SET.json")
    one_step.add_argument("--merge", action="store_true",
                          help="join the results of every probe set into replay/constraint.json without running a "
                               "deck")
    reference = commands.add_parser(
        "reference", help="copy a corner's full-macro results and search to reference/CORNER with their decks' "
                          "fingerprints, or with --place copy them back into the build")
    add_target(reference)
    reference.add_argument("--constraint-grid", choices=("full", "kit"), default="full")
    reference.add_argument("--results", nargs="+", choices=tuple(FILES), default=tuple(FILES))
    reference.add_argument("--folder", default=None, help="default reference/CORNER")
    reference.add_argument("--place", action="store_true")
    rebuild = commands.add_parser("rebuild-read", help="make build/CORNER/read.json's tables again from its values, "
                                  "each value under the case that this build's measures name")
    add_target(rebuild)
    chain_study = commands.add_parser("chain-study", help="run the read tables' chain decks under every transient "
                                                         "setting against the finest, deck by deck")
    add_target(chain_study)
    chain_study.add_argument("--deck", action="append", default=None,
                             help="run this deck alone (repeat for more); by default every deck without a result")
    chain_study.add_argument("--report", action="store_true", help="compare the kept results and write study.json")
    chain_study.add_argument("--keep-failure", metavar="RUN_FOLDER", default=None,
                             help="keep the cause of a failed run of a tables' own deck, so that its setting is no "
                                  "choice")
    chain_study.add_argument("--run-build", default=None,
                             help="with --keep-failure, the build folder that wrote the run's deck")
    sample_check = commands.add_parser("sample-check", help="compare the written library with its committed sample")
    add_target(sample_check)
    sample_check.add_argument("--sample", default=None, help="default lib/MACRO__CORNER.lib")
    limit_check = commands.add_parser("limit-check", help="hold every input's max_transition within the tables "
                                                         "that its slew indexes")
    add_target(limit_check)
    limit_check.add_argument("--library", default=None, help="default the written library in the build folder")
    kit_check = commands.add_parser("kit-check", help="compare the written library with the kit's shipped tables "
                                                     "at the corner, median error at most 25 %%")
    add_target(kit_check)
    kit_check.add_argument("--library", default=None, help="default the written library in the build folder")
    kit_check.add_argument("--pending", default="signoff/pending")
    arguments = parser.parse_args(argv)

    # The command as a library or reference names it, without the build folder, which differs between clones
    words, skip = [], False
    for word in argv:
        if skip:
            skip = False
        elif word == "--build":
            skip = True
        elif not word.startswith("--build="):
            words.append(word)
    command = "drat " + " ".join(shlex.quote(word) for word in words)
    try:
        macro = Macro(arguments.macro, arguments.corner, arguments.build, arguments.kit)
        if arguments.command == "characterize":
            if arguments.sample_slews and not arguments.reuse_read:
                raise FlowError("--sample-slews needs --reuse-read")
            library, report = flow.characterize(macro, command, arguments.pending, arguments.constraint_grid,
                                                arguments.reuse_constraints, arguments.reuse_read,
                                                tuple(arguments.sample_slews))
            print(f"drat: wrote {library}")
        elif arguments.command == "cut":
            _, report, _ = macro.make_cut()
            print(f"drat: wrote {macro.cut_path} ({report.devices_cut} device lines)")
        elif arguments.command == "capacitance":
            found = bus_values(measure_capacitance(macro))
            for name, value in found.items():
                print(f"drat: {name} rise {value['rise']:.6f} pF, fall {value['fall']:.6f} pF")
            if arguments.second_method:
                figures = second_method(macro)
                print(f"drat: {figures['pin']} ramp {figures['ramp']:.6f} pF, small-signal "
                      f"{figures['small_signal']:.6f} pF, ratio {figures['ratio']:.3f}")
                check_ratio(figures["ramp"], figures["small_signal"])
        elif arguments.command == "behaviour":
            print(f"drat: wrote {Behaviour(macro).simulate(arguments.netlist)}")
        elif arguments.command == "replay":
            replayer = Replay(macro)
            if arguments.merge:
                if not arguments.cases:
                    raise ReplayError("--merge needs --cases")
                print(f"drat: wrote {replayer.merge_cases(arguments.netlist)}")
            elif arguments.cases:
                print(f"drat: wrote {replayer.simulate_cases(arguments.netlist, arguments.piece)}")
            else:
                print(f"drat: wrote {replayer.simulate(arguments.netlist, arguments.kit_point, arguments.first_slews)}")
        elif arguments.command == "step-study":
            report, out = StepStudy(macro).run()
            for entry in report["settings"]:
                over = sum(not row["passed"] for row in entry["rows"])
                print(f"step study: {entry['name']}: {entry['cpu_s']:.0f} s, {over} of {len(entry['rows'])} "
                      f"values over bound")
            print(f"drat: wrote {out}; chosen {report['chosen'] or 'none'}, in use {report['in_use']}")
        elif arguments.command == "capture-study":
            study = CaptureStudy(macro)
            report, out = study.search_all(arguments.searches) if arguments.search else study.settle()
            for entry in report["settings"]:
                line = (f"capture study: {entry['name']}: settled {entry['settled']['cpu_s']:.0f} s, "
                        f"{entry['settled']['over']} of {entry['settled']['points']} over bound")
                if "search" in entry:
                    line += (f"; search {entry['search']['cpu_s']:.0f} s, {entry['search']['over']} of "
                             f"{entry['search']['points']} over bound")
                print(line)
            print(f"drat: wrote {out}; chosen {report['chosen'] or 'none'}, in use {report['in_use']}")
        elif arguments.command == "capacitance-study":
            report, out = CapacitanceStudy(macro).run()
            for entry in [report["finest"]] + report["settings"]:
                print(f"capacitance study: {entry['step_ns']:g} ns: {entry['cpu_s']:.0f} s, {entry['over']} of "
                      f"{entry['points']} over bound, worst {entry['worst']['error']:+.2%} "
                      f"({entry['worst']['key']}), {AC_PIN} ramp over small-signal "
                      f"{entry['second_method']['ratio']:.3f}")
            print(f"drat: wrote {out}; chosen {report['chosen_ns']} ns, in use {report['in_use_ns']} ns")
        elif arguments.command == "history":
            sets = [arguments.decks] if arguments.decks else (["point"] if arguments.netlist == "full" else ["grid", "point"])
            if arguments.netlist == "full" and "grid" in sets:
                raise HistoryError("the grid's decks run on the read cut alone")
            if arguments.deck is not None and len(sets) != 1:
                raise HistoryError("--deck needs --decks")
            for which in sets:
                print(f"drat: wrote {History(macro).run(arguments.netlist, which, arguments.cores, arguments.deck)}")
        elif arguments.command == "constraints":
            tables, report = SetupHold(Constraints(macro, arguments.constraint_grid)).run()
            print(f"drat: setup and hold of {len(report['registers'])} registers in {report['calls']} calls, "
                  f"{len(report['runs'])} runs, {report['seconds']:.0f} s")
        elif arguments.command == "reference":
            folder = arguments.folder or f"reference/{macro.corner.name}"
            if arguments.place:
                for name in place_reference(macro, folder):
                    print(f"drat: placed {folder}/{name} in {macro.folder}")
            else:
                fingerprint_of = lambda name: flow.reference_fingerprint(macro, arguments.constraint_grid, name)
                for path in write_reference(macro, fingerprint_of, folder, command, arguments.results):
                    print(f"drat: wrote {path}")
        elif arguments.command == "rebuild-read":
            print(f"drat: rebuilt {flow.rebuild_read(macro, command)}")
        elif arguments.command == "chain-study":
            study = ChainStudy(macro)
            if arguments.keep_failure:
                print(f"drat: wrote {study.keep_grid_failure(arguments.keep_failure, arguments.run_build)}")
            elif arguments.report:
                report, out = study.report()
                for entry in report["slews"]:
                    for name, cause in entry.get("failed", {}).items():
                        print(f"chain study: {entry['slew']:g} ns, {name}: failed, {cause}")
                    for setting in entry.get("settings", []):
                        over = sum(not row["passed"] for row in setting["rows"])
                        print(f"chain study: {entry['slew']:g} ns, {setting['name']}: {setting['cpu_s']:.0f} s, "
                              f"{over} of {len(setting['rows'])} values over bound")
                for record in report["grid_failures"]:
                    print(f"chain study: {record['slew']:g} ns, {record['setting']}: the tables' deck failed, "
                          f"{record['failed']}")
                print(f"drat: wrote {out}; chosen {report['chosen'] or 'none'}, in use {report['in_use']}")
            else:
                for path in study.run(arguments.deck):
                    print(f"drat: wrote {path}")
        elif arguments.command == "sample-check":
            sample = arguments.sample or f"lib/{macro.library_path.name}"
            check_sample(macro.library_path, sample)
            print(f"drat: {macro.library_path} agrees with {sample}")
        elif arguments.command == "limit-check":
            library = arguments.library or macro.library_path
            count = check_limits(library)
            print(f"drat: {library} holds {count} tables, and every input's max_transition lies within each table "
                  f"that its slew indexes")
        elif arguments.command == "kit-check":
            library = arguments.library or macro.library_path
            shipped = shipped_library(macro.kit, macro.macro.name, macro.corner)
            if shipped is None:
                print(f"drat: the kit ships no Liberty of {macro.macro.name} at {macro.corner.name}, so {library} is "
                      f"compared with nothing")
            else:
                findings = check_kit(library, shipped, arguments.pending, macro.macro.name, macro.corner.name)
                counts = {}
                for finding in findings:
                    counts[finding.status] = counts.get(finding.status, 0) + 1
                print(f"drat: every table of {library} that {shipped.name} also holds lies within a median error "
                      f"of 25 % of it; the kit's {len(findings)} tables are "
                      + ", ".join(f"{count} {status}" for status, count in sorted(counts.items())))
        elif arguments.command == "constraint-replay":
            replayer = ConstraintReplay(Constraints(macro, arguments.constraint_grid))
            if not arguments.merge:
                for name, (path, judged) in replayer.run([arguments.probe_set] if arguments.probe_set
                                                         else PROBE_SETS).items():
                    wrong = [item["pin"] for item in judged if item["passed"] != (item["sign"] == "plus")]
                    verdict = "as expected" if not wrong else "WRONG " + ", ".join(wrong)
                    print(f"constraint replay: {name}: {len(judged)} probes, {verdict}; wrote {path}")
                if arguments.probe_set:
                    return 0
            report = replayer.merge()
            for key, row in report["classes"].items():
                verdict = "pass" if not row["wrong"] else "FAIL " + ", ".join(row["wrong"])
                print(f"constraint replay: {key}: {row['plus']} plus, {row['minus']} minus, {verdict}")
            if not report["passed"]:
                print("drat: constraint replay FAILED", file=sys.stderr)
                return 1
            print("drat: constraint replay passed")
        else:
            passed, report = check(Replay(macro), stages_only=arguments.stages_only, pending=arguments.pending,
                                   first_slews=arguments.first_slews)
            if not arguments.stages_only:
                left_out = leave_out_rows(arguments.pending, macro.macro.name, macro.corner.name)
                constraint_passed, _ = check_constraint_replay(macro, macro.library_path, left_out)
                passed = passed and constraint_passed
            print(f"drat: wrote {report}")
            if not passed:
                print("drat: replay FAILED", file=sys.stderr)
                return 1
            print("drat: replay passed")
    except ERRORS as error:
        print(f"drat: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
