"""Replay of the read arcs and stages on the full macro"""

import dataclasses
import json
import re
import statistics
import sys
from pathlib import Path

from . import ngspice
from .chain import code, pieces
from .macro import PERIOD_NS, MacroError, kit_grid
from .measure import ARC_KINDS, STAGE_KINDS, MeasureError, check_levels
from .read_arcs import SIDE, SLEW_OF, ReadArcError, ReadArcs, pick_case, pick_table
from .reference import ReferenceError, files_digest, text_digest, verify
from .stimulus import ReadStimulus
from .table import Table

# Fixed replay points, none on the grid. The deck carries its slews as cycles and its loads on groups of
# dout bits, so every slew meets every load. The slews 0.7 and 1.2 ns and the load 0.06 pF lie in the last
# interval of their axes. All four slews share one deck, because the idle, readback and tail cycles
# take most of a deck's time.
DECKS = (
    {"slews": (0.02, 1.2, 0.15, 0.7), "loads": (0.004, 0.015, 0.06)},
)

# The kit grid point (clock slew index, load index) at which one full-macro run stands beside the kit's table
KIT_POINT_INDEX = (2, 1)

# A case replay piece must end within one working session of 300 minutes on a loaded 8-core machine, with an hour
# of the session left for the build, the merge and the commit. The full macro ran the ff case decks at 110 s of
# processor time a simulated ns alone (8 pieces, 63,650 s for 586 ns, 2026-12-25) and at 117 to 132 s a ns beside
# twelve other ngspice runs; ss ran at 89 s a ns alone and 92 to 100 s a ns on the shared machine. At the loaded
# 132 s a ns a piece of 106 ns takes about 14,000 s (233 minutes), and ss's 20 ns period fits five cycles in it.
SESSION_S = 300 * 60
SESSION_RESERVE_S = 60 * 60
LOADED_S_PER_NS = 132.0
REPLAY_PIECE_NS = 106.0

# Error bound of every arc and stage: a share of the reference value or an absolute floor, whichever is larger
BOUND_SHARE = 0.05
BOUND_FLOOR_NS = 0.002


class ReplayError(Exception):
    pass


def first_points(first_slews=None):
    """The replay decks, or with first_slews the deck cut after that many measured cycles."""
    if first_slews is None:
        return DECKS
    if len(DECKS) != 1 or not 0 < first_slews <= len(DECKS[0]["slews"]):
        raise ReplayError(f"the replay deck has no first {first_slews} slews")
    return ({"slews": DECKS[0]["slews"][:first_slews], "loads": DECKS[0]["loads"]},)


def bound(reference):
    return max(BOUND_SHARE * abs(reference), BOUND_FLOOR_NS)


@dataclasses.dataclass
class Compared:
    key: str
    reference: float
    value: float

    @property
    def error(self):
        return self.value - self.reference

    @property
    def passed(self):
        return abs(self.error) <= bound(self.reference)

    def as_dict(self):
        return {"key": self.key, "reference_ns": self.reference, "value_ns": self.value,
                "error_ns": self.error, "bound_ns": bound(self.reference), "passed": self.passed}


def worst(items):
    """The item with the largest error relative to its bound; the first of equals."""
    if not items:
        raise ReplayError("nothing to compare")
    return max(items, key=lambda item: abs(item.error) / bound(item.reference))


class Replay:
    def __init__(self, macro):
        self.macro = macro
        self.folder = macro.folder / "replay"

    def netlist(self, netlist_kind):
        """(netlist path, peak memory of one run) of the full macro or the read cut."""
        try:
            return self.macro.netlist_of(netlist_kind)
        except MacroError as error:
            raise ReplayError(str(error)) from None

    def kit_point(self):
        slews, loads = kit_grid(self.macro.header)
        return {"slews": (slews[KIT_POINT_INDEX[0]],), "loads": (loads[KIT_POINT_INDEX[1]],)}

    def decks(self, netlist_kind, netlist, columns, points=DECKS, prefix="replay"):
        """[(run name, deck text, measures)] of the replay decks on one netlist."""
        macro = self.macro
        ports = macro.ports(columns)
        stages = macro.stage_nodes()
        storage = macro.storage_holds(netlist_kind, columns)
        extra = [node for nodes in stages.values() for node in nodes.values()]
        decks = []
        for number, point in enumerate(points):
            stimulus = ReadStimulus(ports, point["slews"], point["loads"], macro.corner.vdd, macro.levels(),
                                    period=PERIOD_NS, high=PERIOD_NS / 2, readback=True, stages=stages)
            title = (f"{macro.macro.name} {macro.corner.name} replay on the {netlist_kind} netlist, slews "
                     f"{', '.join(f'{slew:g}' for slew in point['slews'])} ns, "
                     f"loads {', '.join(f'{load:g}' for load in point['loads'])} pF")
            deck, measures = macro.read_deck(stimulus, netlist, storage, title, extra_saved=extra)
            decks.append((f"{prefix}{number}", deck, measures))
        return decks

    def case_decks(self, netlist_kind, netlist, columns):
        """[(run name, deck text, measures)] of the case replay: the tables' chain at every replay slew, in pieces."""
        macro = self.macro
        reader = ReadArcs(macro)
        chunks = pieces(reader.replay_chain(columns), reader.piece_tokens(REPLAY_PIECE_NS))
        storage = reader.storage(netlist_kind, columns)
        decks = []
        for point in DECKS:
            for slew_number, slew in enumerate(point["slews"]):
                for piece_number, piece in enumerate(chunks):
                    try:
                        stimulus = reader.stimulus(columns, piece, slew, point["loads"])
                    except ReadArcError as error:
                        raise ReplayError(str(error)) from None
                    title = (f"{macro.macro.name} {macro.corner.name} case replay on the {netlist_kind} netlist, "
                             f"clock slew {slew:g} ns, loads {', '.join(f'{load:g}' for load in point['loads'])} "
                             f"pF, cycles {' '.join(piece)}")
                    text, measures = macro.read_deck(stimulus, netlist, storage, title)
                    decks.append((f"cases{slew_number}_{piece_number}", text, measures))
        return decks

    def case_fingerprint(self, netlist_kind, columns=None, decks=None):
        """Digests of the case replay's decks on a netlist and of the netlist's files."""
        if decks is None:
            decks = self.case_decks(netlist_kind, self.netlist(netlist_kind)[0], columns or self.macro.columns())
        return self.fingerprint(netlist_kind, decks=decks)

    def case_build(self, netlist_kind):
        """(fingerprint, {(run name, measure name): case}) of this build's case replay decks on a netlist."""
        decks = self.case_decks(netlist_kind, self.netlist(netlist_kind)[0], self.macro.columns())
        return self.case_fingerprint(netlist_kind, decks=decks), case_names(decks)

    def run_case_decks(self, netlist_kind, netlist, peak, chosen):
        """(values, run summaries) of the given case replay decks [(run name, deck text, measures)]."""
        macro = self.macro
        jobs = [(ngspice.write_run(self.folder / f"cases_{netlist_kind}" / name, text), measures)
                for name, text, measures in chosen]
        tolerated = [m.name for _, measures in jobs for m in measures if m.kind in ARC_KINDS]
        results = ngspice.run_all([(folder, [m.name for m in measures]) for folder, measures in jobs], peak_mb=peak,
                                  tolerated=tolerated)
        try:
            measured = ReadArcs(macro).measured([(folder, None, measures) for folder, measures in jobs], results)
        except ReadArcError as error:
            raise ReplayError(str(error)) from None
        values = []
        for folder, measures in jobs:
            for measure in measures:
                if measure.name not in measured[folder.name]:
                    continue
                case = code(measure.before if SIDE[measure.kind] == "before" else measure.after)
                values.append({"deck": folder.name, "name": measure.name, "kind": measure.kind, "port": measure.port,
                               "bit": measure.bit, "slew": measure.slew, "load": measure.load, "word": measure.word,
                               "case": case, "ns": measured[folder.name][measure.name]})
        return values, [result.summary() for result in results]

    def piece_path(self, netlist_kind, name):
        return self.folder / f"pieces_{netlist_kind}" / f"{name}.json"

    def piece_fingerprints(self, netlist_kind, decks):
        """[{deck, netlist}] digests of each case replay deck and of its netlist's files."""
        whole = self.fingerprint(netlist_kind, decks=decks)
        return [{"deck": digest, "netlist": whole["netlist"]} for digest in whole["decks"]]

    def write_pieces(self, netlist_kind, netlist, peak, chosen):
        """Run the given case replay decks and write each one's values beside its own fingerprint."""
        values, runs = self.run_case_decks(netlist_kind, netlist, peak, chosen)
        paths = []
        for (name, _, _), run, fingerprint in zip(chosen, runs, self.piece_fingerprints(netlist_kind, chosen)):
            path = self.piece_path(netlist_kind, name)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps({"netlist": str(netlist), "deck": name, "fingerprint": fingerprint, "runs": [run],
                                        "values": [value for value in values if value["deck"] == name]}, indent=1))
            paths.append(path)
        return paths

    def simulate_cases(self, netlist_kind, piece=None):
        """Run the case replay on one netlist and write cases_NETLIST.json, or with piece run that deck alone and
        write pieces_NETLIST/DECK.json, which drat replay --merge joins."""
        columns = self.macro.columns()
        netlist, peak = self.netlist(netlist_kind)
        decks = self.case_decks(netlist_kind, netlist, columns)
        if piece is not None:
            if not 0 <= piece < len(decks):
                raise ReplayError(f"the case replay has no deck {piece}")
            return self.write_pieces(netlist_kind, netlist, peak, [decks[piece]])[0]
        values, runs = self.run_case_decks(netlist_kind, netlist, peak, decks)
        out = self.folder / f"cases_{netlist_kind}.json"
        out.write_text(json.dumps({"netlist": str(netlist), "fingerprint": self.case_fingerprint(netlist_kind,
                                                                                                   decks=decks),
                                   "decks": [name for name, _, _ in decks], "all_decks": [name for name, _, _ in decks],
                                   "runs": runs, "values": values}, indent=1))
        return out

    def stale_pieces(self, netlist_kind, decks):
        """[(run name, deck text, measures)] of the decks whose piece is missing or was made by another deck text.

        A piece made on another netlist fails, because every piece of a merge must share the netlist.
        """
        stale = []
        for (name, text, measures), current in zip(decks, self.piece_fingerprints(netlist_kind, decks)):
            path = self.piece_path(netlist_kind, name)
            if not path.is_file():
                stale.append((name, text, measures))
                continue
            data, _ = load(path)
            stored = data.get("fingerprint") or {}
            if stored.get("netlist") != current["netlist"]:
                raise ReplayError(f"{path} was run on another netlist than this build's {netlist_kind} netlist")
            if stored.get("deck") != current["deck"]:
                stale.append((name, text, measures))
        return stale

    def merge_cases(self, netlist_kind, run=True):
        """Join the pieces of the case replay into cases_NETLIST.json.

        A piece whose deck is unchanged is kept, and every missing or changed piece runs first (with run=False it
        fails instead).
        """
        netlist, peak = self.netlist(netlist_kind)
        decks = self.case_decks(netlist_kind, netlist, self.macro.columns())
        stale = self.stale_pieces(netlist_kind, decks)
        if stale and not run:
            raise ReplayError(f"{len(stale)} of {len(decks)} case replay pieces are missing or changed, first "
                              f"{stale[0][0]}")
        if stale:
            print(f"replay: running {len(stale)} missing or changed pieces of {len(decks)}: "
                  f"{', '.join(name for name, _, _ in stale)}", flush=True)
            self.write_pieces(netlist_kind, netlist, peak, stale)
            if again := self.stale_pieces(netlist_kind, decks):
                raise ReplayError(f"case replay piece {again[0][0]} is still missing after its run")
        merged = {"netlist": str(netlist), "fingerprint": self.case_fingerprint(netlist_kind, decks=decks),
                  "decks": [], "all_decks": [name for name, _, _ in decks], "runs": [], "values": []}
        for name, _, _ in decks:
            data, values = load(self.piece_path(netlist_kind, name))
            merged["decks"].append(name)
            merged["runs"] += data["runs"]
            merged["values"] += values
        out = self.folder / f"cases_{netlist_kind}.json"
        out.write_text(json.dumps(merged, indent=1))
        return out

    def fingerprint(self, netlist_kind, columns=None, decks=None):
        """Digests of the replay decks on a netlist and of the netlist's files, as this build writes them."""
        macro = self.macro
        netlist, _ = self.netlist(netlist_kind)
        if decks is None:
            decks = self.decks(netlist_kind, netlist, columns or macro.columns())
        files = macro.full_files if netlist_kind == "full" else [netlist]
        return {"decks": [text_digest(text, macro) for _, text, _ in decks], "netlist": files_digest(files, macro)}

    def current_fingerprints(self, first_slews=None):
        """{netlist kind: fingerprint} of the replay decks that this build writes."""
        macro = self.macro
        columns = macro.columns()
        cut, _ = self.netlist("cut")
        return {"full": self.fingerprint("full", columns),
                "cut": self.fingerprint("cut", columns, self.decks("cut", cut, columns, first_points(first_slews)))}

    def simulate(self, netlist_kind, kit_point=False, first_slews=None):
        """Run the replay decks on the full macro or the read cut, and write their values to a JSON file.

        With kit_point, one full-macro deck runs at a grid point of the kit's own table instead, for the kit
        comparison report, and its values go to kit_point.json. With first_slews, the cut's deck stops after that
        many measured cycles, whose stages drat replay-check --first-slews compares with the same cycles of the
        full macro's deck.
        """
        macro = self.macro
        columns = macro.columns()
        if kit_point and netlist_kind != "full":
            raise ReplayError("the kit point runs on the full macro only")
        if first_slews and netlist_kind != "cut":
            raise ReplayError("only the read cut's deck stops after its first slews")
        netlist, peak = self.netlist(netlist_kind)
        points = (self.kit_point(),) if kit_point else first_points(first_slews)
        decks = self.decks(netlist_kind, netlist, columns, points, "kit" if kit_point else "replay")
        fingerprint = self.fingerprint(netlist_kind, decks=decks)
        jobs = [(ngspice.write_run(self.folder / netlist_kind / name, text), measures) for name, text, measures in decks]
        results = ngspice.run_all([(folder, [m.name for m in measures]) for folder, measures in jobs], peak_mb=peak)
        values = []
        for (folder, measures), result in zip(jobs, results):
            try:
                check_levels(result.values, measures, macro.corner.vdd)
            except MeasureError as error:
                raise ReplayError(f"{folder}: {error}") from None
            for measure in measures:
                if measure.kind in ("readback", "low"):
                    continue
                values.append(dataclasses.asdict(measure) | {"ns": result.values[measure.name.lower()] * 1e9,
                                                             "deck": folder.name})
        out = self.folder / ("kit_point.json" if kit_point else f"{netlist_kind}.json")
        out.write_text(json.dumps({
            "netlist": str(netlist), "decks": [dict(point) for point in points],
            "fingerprint": fingerprint, "runs": [result.summary() for result in results],
            "values": values}, indent=1))
        return out


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ReplayError(f"no replay results at {path}")
    try:
        data = json.loads(path.read_text())
        return data, data["values"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReplayError(f"{path}: unreadable replay results ({error})") from None


def tables_from(characterization):
    """{(port, kind): Table} from characterize.json."""
    grid = characterization["grid"]
    tables = {}
    for key, values in characterization["tables"].items():
        pin, kind = key.split("/")
        tables[(int(pin[-1]), kind)] = Table(grid["slews"], grid["loads"], values)
    return tables


def key_of(value):
    bit = "" if value["bit"] is None else f"[{value['bit']}]"
    return f"{value['deck']}/{value['kind']}/p{value['port']}{bit}/slew{value['slew']}/load{value['load']}"


def compare_arcs(full_values, tables):
    """Every bit's full-macro arc value against the table at its point; {arc class: [Compared]}."""
    classes = {}
    for value in full_values:
        if value["kind"] not in ARC_KINDS:
            continue
        table = tables.get((value["port"], value["kind"]))
        if table is None:
            raise ReplayError(f"no table of {value['kind']} on port {value['port']}")
        lookup = table.lookup(value["slew"], value["load"])
        if lookup.extrapolated:
            raise ReplayError(f"replay point {value['slew']} ns, {value['load']} pF lies off the table")
        classes.setdefault(value["kind"], []).append(Compared(key_of(value), lookup.value, value["ns"]))
    return classes


def compare_stages(full_values, cut_values):
    """Each stage measure of the read cut against the same measure on the full macro."""
    full = {(value["deck"], value["name"]): value for value in full_values if value["kind"] in STAGE_KINDS}
    cut = {(value["deck"], value["name"]): value for value in cut_values if value["kind"] in STAGE_KINDS}
    if not full:
        raise ReplayError("the full-macro results hold no stage measure")
    if set(full) != set(cut):
        missing = sorted(set(full) ^ set(cut))
        raise ReplayError(f"the cut and full-macro results measure different stages, first {missing[0]}")
    classes = {}
    for key, value in full.items():
        classes.setdefault(value["kind"], []).append(Compared(key_of(value), value["ns"], cut[key]["ns"]))
    return classes


ARC_TIMING = {"access": "falling_edge", "access_slew": "falling_edge", "release": "rising_edge",
              "release_slew": "rising_edge"}


def split_left_out(classes, left_out, timing=None):
    """({kind: [Compared]} of written arcs, the same of arcs that the pending list holds out of the library).

    left_out holds keys PIN/TIMING_TYPE as characterize.json records them.
    """
    written, held = {}, {}
    for kind, items in classes.items():
        for item in items:
            port = re.search(r"/p(\d)", item.key)
            if port is None:
                raise ReplayError(f"replay point {item.key} names no port")
            out = f"dout{port[1]}/{timing or ARC_TIMING[kind]}" in left_out
            (held if out else written).setdefault(kind, []).append(item)
    return written, held


def summary(classes):
    rows = {}
    for kind, items in classes.items():
        item = worst(items)
        rows[kind] = {"points": len(items), "failed": sum(not entry.passed for entry in items),
                      "worst": item.as_dict(),
                      "mean_abs_error_ns": statistics.fmean(abs(entry.error) for entry in items)}
    return rows


def pending_reason(path, key):
    """The reason of the pending row key, or None where the list holds no such row."""
    path = Path(path)
    if not path.is_file():
        raise ReplayError(f"no pending list at {path}")
    for line in path.read_text().splitlines():
        name, _, reason = line.strip().partition(" ")
        if name == key:
            return reason.strip()
    return None


def case_points(values):
    """{(port, kind, slew, load): {case: [ns]}} over the bits and words of a case replay."""
    points = {}
    for value in values:
        try:
            key = (value["port"], value["kind"], value["slew"], value["load"])
            case, ns = value["case"], value["ns"]
        except (KeyError, TypeError) as error:
            raise ReplayError(f"a case replay value has no {error}") from None
        if value["kind"] not in ARC_KINDS or not isinstance(ns, (int, float)) or isinstance(ns, bool) or ns <= 0:
            raise ReplayError(f"{key}: case {case} holds no arc time ({ns!r})")
        points.setdefault(key, {}).setdefault(case, []).append(ns)
    if not points:
        raise ReplayError("the case replay holds no value")
    return points


def compare_cases(values, tables):
    """({kind: [Compared]} of the full macro's arcs under the tables' rule against the table's value at each point,
    [each case's own worst value and error at each point]).

    At each point and port the case with the latest access (earliest release) gives the arc's delay, and that
    case's own slew gives its transition, as in the tables.
    """
    points = case_points(values)
    own = {key: pick_table(key[1], by_case)[2] for key, by_case in points.items()}
    picked, rows = [], []
    for (port, kind, slew, load), by_case in sorted(own.items()):
        if kind not in SLEW_OF:
            continue
        slew_key = (port, SLEW_OF[kind], slew, load)
        if slew_key not in own:
            raise ReplayError(f"port {port} at {slew} ns, {load} pF has {kind} and no {SLEW_OF[kind]}")
        try:
            case, delay, transition = pick_case(kind, by_case, own[slew_key])
        except ReadArcError as error:
            raise ReplayError(f"port {port} at {slew} ns, {load} pF: {error}") from None
        for arc_kind, value in ((kind, delay), (SLEW_OF[kind], transition)):
            picked.append({"deck": "cases", "kind": arc_kind, "port": port, "bit": None, "slew": slew, "load": load,
                           "ns": value})
            table = tables.get((port, arc_kind))
            if table is None:
                raise ReplayError(f"no table of {arc_kind} on port {port}")
            reference = table.lookup(slew, load).value
            for name, found in sorted(own[(port, arc_kind, slew, load)].items()):
                rows.append({"kind": arc_kind, "port": port, "slew": slew, "load": load, "case": name,
                             "full_ns": found, "table_ns": reference, "error_ns": found - reference,
                             "sets_worst": name == case})
    delays = {value: key for key, value in SLEW_OF.items()}
    if lone := sorted(key for key in own if key[1] in delays and (key[0], delays[key[1]], *key[2:]) not in own):
        raise ReplayError(f"port {lone[0][0]} at {lone[0][2]} ns, {lone[0][3]} pF has {lone[0][1]} and no "
                          f"{delays[lone[0][1]]}")
    return compare_arcs(picked, tables), rows


def load_cases(replay):
    """The full macro's case replay, whole and made by this build's decks, each value with the case that this
    build's measures name."""
    path = replay.folder / "cases_full.json"
    data, values = load(path)
    fingerprint, names = replay.case_build("full")
    try:
        verify(data.get("fingerprint"), fingerprint, path)
    except ReferenceError as error:
        raise ReplayError(str(error)) from None
    if sorted(data.get("decks", [])) != sorted(data.get("all_decks", [None])):
        raise ReplayError(f"{path} holds {len(data.get('decks', []))} of {len(data.get('all_decks', []))} decks")
    return data, relabel(values, names)


def case_names(decks):
    """{(run name, measure name): case code} of the arc measures of decks [(run name, deck text, measures)]."""
    names = {}
    for deck, _, measures in decks:
        for measure in measures:
            if measure.kind in ARC_KINDS:
                names[(deck, measure.name)] = code(measure.before if SIDE[measure.kind] == "before" else measure.after)
    return names


def relabel(values, names):
    """values with each case named as names {(run name, measure name): case} gives it, because the case that a
    measure stands for is set by its chain and not by its run."""
    found = []
    for value in values:
        try:
            key = (value["deck"], value["name"])
        except (KeyError, TypeError) as error:
            raise ReplayError(f"a case replay value has no {error}") from None
        if key not in names:
            raise ReplayError(f"the case replay value {key[1]} of deck {key[0]} is no measure of this build's decks")
        found.append(dict(value, case=names[key]))
    return found


def check(replay, stages_only=False, pending="signoff/pending", first_slews=None):
    """(passed, report path): the worst case of the full macro's case replay against the tables, and the stages of
    the cut against the full macro.

    first_slews compares only the stages of that many first measured cycles, which the cut's shortened deck ran
    with the same history as the full macro's deck.
    """
    folder = replay.folder
    if first_slews and not stages_only:
        raise ReplayError("the first slews alone give stages only")
    full_data, full_values = load(folder / "full.json")
    cut_data, cut_values = load(folder / "cut.json")
    if first_slews:
        full_values = [value for value in full_values if value.get("cycle", 0) < first_slews]
    # The full-macro results can come from a committed reference, so both must be this build's decks
    fingerprints = replay.current_fingerprints(first_slews) if first_slews else replay.current_fingerprints()
    for kind, data in (("full", full_data), ("cut", cut_data)):
        try:
            verify(data.get("fingerprint"), fingerprints[kind], folder / f"{kind}.json")
        except ReferenceError as error:
            raise ReplayError(str(error)) from None
    classes = {"stages": compare_stages(full_values, cut_values)}
    left_out, arcs_pending, case_errors, case_runs = {}, None, [], []
    if not stages_only:
        characterization = folder.parent / "characterize.json"
        if not characterization.is_file():
            raise ReplayError(f"no characterisation results at {characterization}")
        characterized = json.loads(characterization.read_text())
        left_out = characterized.get("left_out", {})
        macro = replay.macro
        arcs_pending = pending_reason(pending, f"replay-cases:{macro.macro.name}/{macro.corner.name}")
        if arcs_pending is None:
            cases_data, cases_values = load_cases(replay)
            compared, case_errors = compare_cases(cases_values, tables_from(characterized))
            classes["arcs"], classes["arcs_left_out"] = split_left_out(compared, left_out)
            case_runs = cases_data["runs"]
        else:
            print(f"replay: arcs not compared, the pending list holds the case replay: {arcs_pending}", flush=True)
        # The stages of a port whose access arc is left out model nothing in the library; --stages-only
        # still judges every stage, for the fault entry
        classes["stages"], classes["stages_left_out"] = split_left_out(classes["stages"], left_out,
                                                                       timing="falling_edge")
    report = {"corner": folder.parent.name, "full_runs": full_data["runs"], "case_runs": case_runs,
              "full_written_by": full_data.get("written_by"), "left_out": left_out, "stages_only": stages_only,
              "arcs_pending": arcs_pending, "case_errors": case_errors}
    passed = True
    for group, by_kind in classes.items():
        by_kind = {kind: items for kind, items in by_kind.items() if items}
        report[group] = summary(by_kind)
        report[f"{group}_points"] = {kind: [item.as_dict() for item in items] for kind, items in by_kind.items()}
        for kind, row in report[group].items():
            worst_item = row["worst"]
            # A left-out arc is measured and reported, and it fails nothing, because the library omits it
            judged = not group.endswith("_left_out")
            verdict = ("pass" if row["failed"] == 0 else "FAIL") if judged else "left out"
            print(f"replay: {group} {kind}: {row['points']} points, {row['failed']} over bound, worst "
                  f"{worst_item['error_ns'] * 1000:+.1f} ps on {worst_item['reference_ns']:.4f} ns "
                  f"({worst_item['key']}) {verdict}", flush=True)
            passed = passed and (row["failed"] == 0 or not judged)
    name = "stages.json" if stages_only else "report.json"
    (folder / name).write_text(json.dumps(report, indent=1))
    return passed, folder / name


ARC_NAMES = {"access": "clock fall to dout rise (falling_edge cell_rise)",
             "access_slew": "dout rise slew (falling_edge rise_transition)",
             "release": "clock rise to dout fall (rising_edge cell_fall)",
             "release_slew": "dout fall slew (rising_edge fall_transition)",
             "word_line": "clock fall to word line rise",
             "sense_enable": "clock fall to sense enable rise",
             "sense_to_dout": "sense enable rise to dout rise"}


def by_point(items):
    """[(point, items)] with the bits of one deck, port, slew and load together, in their first order."""
    points = {}
    for item in items:
        points.setdefault(re.sub(r"\[\d+\]", "", item["key"]), []).append(item)
    return list(points.items())


def render(report, source):
    """reStructuredText of a replay report: every point with its reference, its value and its error."""
    if report.get("stages_only"):
        raise ReplayError("a stages-only report holds no arc comparison")
    runs = ", ".join(f"{Path(run['folder']).name} ({run['seconds']:.0f} s, {run['peak_mb']} MB)"
                     for run in report["full_runs"])
    title = f"Replay on the full macro at {report['corner']}"
    lines = [title, "=" * len(title), "",
             "DRAT's tables come from the read cut. The replay runs the same read cycle on the compiled full "
             "macro, which starts from an operating point with every storage node set to its stored level and "
             "reads back a known word before the measured cycle. Each point lies off the characterisation grid "
             "in both axes. The arcs come from the case replay, which runs a chain of the cases that set the "
             "tables' values, and at each point the case with the latest access (the earliest release) over every "
             "bit and word gives both values of an arc, with its own slew, as in the tables. The stages come "
             "from one read deck on each netlist. The error of an arc is the full macro's value less the table's "
             "bilinear value, and the error of a stage is the read cut's value less the full macro's. The bound is "
             "5 % of the reference or 2 ps, whichever is larger. Each row below is one point of one port, and a "
             "row of stages gives the bit whose error is largest against its bound.", "",
             f"The figures come from ``{source}``, written by ``drat replay-check`` after the ``drat replay`` "
             f"runs on both netlists (full-macro runs {runs}"
             + (f", committed under reference/ by ``{report['full_written_by']}``" if report.get("full_written_by")
                else "") + "). This file is written by ``python -m drat.replay``.", ""]
    titles = {"arcs": "Arcs", "arcs_left_out": "Arcs left out", "stages": "Stages",
              "stages_left_out": "Stages of left-out ports"}
    for group, reference, value in (("arcs", "table (ns)", "full macro (ns)"),
                                    ("arcs_left_out", "table (ns)", "full macro (ns)"),
                                    ("stages", "full macro (ns)", "read cut (ns)"),
                                    ("stages_left_out", "full macro (ns)", "read cut (ns)")):
        if not report.get(group):
            continue
        lines += [titles[group], "-" * len(titles[group]), ""]
        if group == "arcs_left_out":
            lines += [f"The library of this corner is written without the arcs "
                      f"{', '.join(sorted(report['left_out']))}, which stand on the pending list. Their reference "
                      f"below is the table that DRAT measured and left out, and a point over its bound fails "
                      f"nothing.", ""]
        lines += [".. list-table::", "   :header-rows: 1", "",
                  "   * - class", "     - points", "     - over bound", "     - worst error (ps)",
                  "     - worst point"]
        for kind, row in report[group].items():
            lines += [f"   * - {ARC_NAMES.get(kind, kind)}", f"     - {row['points']}", f"     - {row['failed']}",
                      f"     - {row['worst']['error_ns'] * 1000:+.1f}", f"     - ``{row['worst']['key']}``"]
        lines.append("")
        for kind, items in report[f"{group}_points"].items():
            title = ARC_NAMES.get(kind, kind)
            lines += [title[0].upper() + title[1:], "~" * len(title), "",
                      ".. csv-table::",
                      f"   :header: point, bits, {reference}, {value}, error (ps), error", ""]
            for point, bits in by_point(items):
                item = worst([Compared(entry["key"], entry["reference_ns"], entry["value_ns"]) for entry in bits])
                share = item.error / item.reference if item.reference else float("nan")
                flag = "" if item.passed else " (over bound)"
                lines.append(f"   ``{point}``, {len(bits)}, {item.reference:.4f}, {item.value:.4f}, "
                             f"{item.error * 1000:+.1f}, {100 * share:+.1f} %{flag}")
            lines.append("")
    if report.get("arcs_pending"):
        lines += ["Arcs", "----", "", f"No arc was compared, because the pending list holds the case replay of this "
                  f"corner: {report['arcs_pending']}", ""]
    if report.get("case_errors"):
        lines += ["Each case", "---------", "", "Each case's own worst value on the full macro at each point, "
                  "against the table, and whether it sets the point's worst value.", "", ".. csv-table::",
                  "   :header: arc, port, clock slew (ns), load (pF), case, full macro (ns), table (ns), "
                  "error (ps), sets the worst", ""]
        for row in report["case_errors"]:
            lines.append(f"   {row['kind']}, {row['port']}, {row['slew']:g}, {row['load']:g}, {row['case']}, "
                         f"{row['full_ns']:.4f}, {row['table_ns']:.4f}, {row['error_ns'] * 1000:+.1f}, "
                         f"{'yes' if row['sets_worst'] else 'no'}")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m drat.replay REPORT_JSON OUT_RST", file=sys.stderr)
        return 2
    source, out = Path(argv[0]), Path(argv[1])
    try:
        report = json.loads(source.read_text())
        text = render(report, source)
    except (OSError, KeyError, ValueError, TypeError, ReplayError) as error:
        print(f"drat.replay: error: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"drat.replay: wrote {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
