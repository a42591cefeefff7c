"""Device compiler tests"""

import concurrent.futures
import dataclasses
import functools
import os
import re
from pathlib import Path

import numpy as np
import pytest

from drat.compile import (BIN_SLACK, SCALE, CompileError, Compiler, compile_netlist, spice_number,
                          split_assignments)
from drat.kit import MACROS, Kit
from drat.netlist import Netlist
from drat.ngspice import RunError, run, write_run

CASES = Path(__file__).parent / "cases"

TEMPERATURES = {"tt": 25, "ss": 100, "ff": -40}
TERMINALS = "dgb"
ANALYSES = ("vds", "vgs", "body", "tran")
LIMITS = ("lmin", "lmax", "wmin", "wmax")

# Every compiled current must lie within 1e-4 of the smaller of the two values. Near zero the bound
# is ngspice's default ABSTOL (1 pA), because the solver resolves no finer current than that.
RELATIVE = 1e-4
ABSTOL = 1e-12

# The kit keeps the old name special_pfet_pass as a wrapper round special_pfet_latch
WRAPPER = "sky130_fd_pr__special_pfet_pass"
WRAPPER_TARGET = "sky130_fd_pr__special_pfet_latch"
WRAPPER_MISS = (f"{WRAPPER}: ngspice 45 cannot load the kit's own wrapper, whose X line gives the "
                "parameters ahead of the subcircuit name, so the kit side stops with 'unknown subckt' "
                "and nothing is compared")


class UnknownSubcircuit(RunError):
    pass


# show and showmod print at most this many characters of a device or model name
SHOWN_WIDTH = 21
TITLE = re.compile(r"BSIM\w*(?::| models \()")


@functools.cache
def kit():
    return Kit()


@functools.cache
def compiler(section):
    return Compiler(section, kit().root)


# Devices of the macros

@functools.cache
def macro_devices():
    """Instance count of every distinct kit device, by macro, with the device keyed without m."""
    found = {}
    for name in MACROS:
        counts = found.setdefault(name, {})
        for subckt in Netlist.read(kit().macro_netlist(name)).subckts.values():
            for instance in subckt.instances:
                if instance.ref.lower().startswith("sky130_fd_pr__"):
                    params = tuple(sorted((key, value) for key, value in instance.params.items()
                                          if key != "m"))
                    device = (instance.ref.lower(), params)
                    counts[device] = counts.get(device, 0) + 1
    return found


def distinct_devices():
    return list(dict.fromkeys(device for counts in macro_devices().values() for device in counts))


def short(model):
    return model.removeprefix("sky130_fd_pr__")


@dataclasses.dataclass(frozen=True)
class Probe:
    """One device simulated as the kit subcircuit kit_model and compiled from model."""

    kit_model: str
    model: str
    params: tuple

    @property
    def label(self):
        text = short(self.model) + "[" + ",".join(f"{key}={value}" for key, value in self.params) + "]"
        return text if self.kit_model == self.model else f"{text}-as-{short(self.kit_model)}"

    @property
    def deck(self):
        return "_wrapper" if self.kit_model == WRAPPER else ""


def all_probes():
    probes = [Probe(model, model, params) for model, params in distinct_devices()]
    probes += [Probe(WRAPPER_TARGET, model, params)
               for model, params in distinct_devices() if model == WRAPPER]
    return probes


def probe_cases():
    cases = []
    for probe in all_probes():
        marks = []
        if probe.deck:
            marks.append(pytest.mark.xfail(strict=True, raises=UnknownSubcircuit, reason=WRAPPER_MISS))
        cases.append(pytest.param(probe, id=probe.label, marks=marks))
    return cases


PROBE_CASES = probe_cases()


# Comparison rule

def worst_difference(reference, compiled, floor=ABSTOL):
    """Index of the largest difference and its size as a fraction of the allowed difference."""
    reference = np.asarray(reference, dtype=float)
    compiled = np.asarray(compiled, dtype=float)
    if reference.shape != compiled.shape or reference.ndim != 1 or reference.size == 0:
        raise ValueError(f"cannot compare {reference.shape} values with {compiled.shape}")
    if not (np.isfinite(reference).all() and np.isfinite(compiled).all()):
        raise ValueError("cannot compare values that are not finite")
    allowed = np.maximum(RELATIVE * np.minimum(np.abs(reference), np.abs(compiled)), floor)
    fractions = np.abs(compiled - reference) / allowed
    index = int(np.argmax(fractions))
    return index, float(fractions[index])


def read_columns(path):
    """Vectors of a wrdata file written with wr_vecnames and wr_singlescale, scale first."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no data file")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 2:
        raise RunError(f"{path}: no data rows")
    names = [name.lower() for name in lines[0].split()]
    if not names or len(set(names)) != len(names):
        raise RunError(f"{path}: header names no vectors or names one twice")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise RunError(f"{path}:{number}: {len(words)} values for {len(names)} vectors")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RunError(f"{path}:{number}: cannot read {line.strip()[:60]!r}") from None
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise RunError(f"{path}: values that are not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


@functools.cache
def columns(path):
    return read_columns(path)


def vector(data, name, path):
    if name not in data:
        raise RunError(f"{path}: no vector {name}")
    return data[name]


# Bins that ngspice reports

@dataclasses.dataclass
class Shown:
    device: str
    model: str
    values: dict


def read_shown(text):
    """What show and showmod print for every instance between the drat-device and drat-end markers."""
    blocks, current, ended = {}, None, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if line.startswith("drat-"):
            if words == ["drat-end"] and not ended:
                ended, current = True, None
            elif len(words) == 2 and words[0] == "drat-device" and words[1] not in blocks and not ended:
                current = blocks[words[1]] = {"device": set(), "model": set(), "values": {}}
            else:
                raise RunError(f"line {number}: unexpected marker {line.strip()!r}")
            continue
        if current is None or not words or TITLE.match(line.strip()):
            continue
        if len(words) != 2:
            raise RunError(f"line {number}: cannot read {line.strip()!r} in the show output")
        key, value = words
        if key in ("device", "model"):
            current[key].add(value)
            continue
        try:
            current["values"][key] = float(value)
        except ValueError:
            raise RunError(f"line {number}: {key} is not a number ({value!r})") from None
    if not ended:
        raise RunError("the show output has no drat-end marker")
    shown = {}
    for instance, block in blocks.items():
        missing = [key for key in ("l", "w", *LIMITS) if key not in block["values"]]
        if len(block["device"]) != 1 or len(block["model"]) != 1 or missing:
            raise RunError(f"{instance}: show gave {len(block['device'])} device and {len(block['model'])} "
                           f"model names, missing {missing}")
        shown[instance] = Shown(block["device"].pop(), block["model"].pop(), block["values"])
    return shown


@functools.cache
def shown_in(path):
    return read_shown(Path(path).read_text(errors="replace"))


def shown_as(name, full):
    return name == full or (len(name) == SHOWN_WIDTH and full.startswith(name))


def printed(value):
    return float(f"{value:.6g}")


def ngspice_bin(device, owner, shown):
    """The kit card that a show answer names: its name as far as ngspice prints it, and its limits."""
    matches = [card for card in device.bins
               if shown_as(shown.model, f"{owner}:{card.name}")
               and all(printed(getattr(card, key)) == shown.values[key] for key in LIMITS)]
    if len(matches) != 1:
        limits = [shown.values[key] for key in LIMITS]
        raise RunError(f"{owner}: ngspice names model {shown.model} with limits {limits}, "
                       f"which fits {len(matches)} cards of {device.model}")
    return matches[0]


def inner_path(instance, model):
    """The MOSFET that ngspice builds inside a kit subcircuit, and the prefix of its model copies."""
    # The kit names the element inside each device subcircuit after the subcircuit
    if model == WRAPPER:
        owner = f"{instance}.x{WRAPPER}"
        return f"m.{owner}.m{WRAPPER_TARGET}", owner
    return f"m.{instance}.m{model}", instance


def compiled_bin(compiled, probe):
    device, params = compiled.resolve(probe.model, dict(probe.params))
    values = compiled.locals(device, params)
    length, width = compiled.sizes(device, values)
    return device, device.pick(length, width), length, width * float(values.get("nf", 1))


# Decks

def parameter_text(params):
    return " ".join(f"{key}={value}" for key, value in params)


def bin_deck(probes, library):
    lines = ["* Bins that ngspice picks inside the kit subcircuits", f'.lib "{library}" tt',
             "Vdd d 0 0.9"]
    control = [".control", "set num_threads=1", "op"]
    for number, probe in enumerate(probes, 1):
        path, _ = inner_path(f"x{number}", probe.kit_model)
        lines.append(f"X{number} d d 0 0 {probe.kit_model} {parameter_text(probe.params)}")
        control += [f"echo drat-device x{number}", f"show {path} : l w",
                    f"showmod {path} : {' '.join(LIMITS)}"]
    return "\n".join(lines + control + ["echo drat-end", ".endc", ".end"]) + "\n"


def polarity(compiled, model, params):
    device, _ = compiled.resolve(model, dict(params))
    kinds = {card.kind for card in device.bins}
    if len(kinds) != 1 or not kinds <= {"nmos", "pmos"}:
        raise CompileError(f"{model}: cards of kinds {sorted(kinds)}")
    return kinds.pop()[0]


STIMULUS = """\
Vd dn 0 dc 0 pwl(0 1.8 200p 1.8 300p 0 500p 0 600p 1.8)
Vg gn 0 dc 0 pwl(0 0 50p 0 150p 1.8 350p 1.8 450p 0)
Vb bn 0 dc 0
* pmos terminals follow the same sweeps with the sign turned
Ed dp 0 dn 0 -1
Eg gp 0 gn 0 -1
Eb bp 0 bn 0 -1
"""


def equivalence_deck(section, probes, compiled, library):
    lines = [f"* Kit and compiled devices side by side, section {section}", f'.lib "{library}" {section}',
             '.include "cards.spice"', f".temp {TEMPERATURES[section]}", STIMULUS]
    for index, probe in enumerate(probes):
        side = polarity(compiled, probe.model, probe.params)
        for prefix in "kc":
            lines += [f"V{prefix}{terminal}{index} {terminal}{side} {prefix}{terminal}{index} 0"
                      for terminal in TERMINALS]
        lines.append(f"Xk{index} kd{index} kg{index} 0 kb{index} {probe.kit_model} "
                     f"{parameter_text(probe.params)}")
        lines.append(compiled.mosfet(f"Mc{index}", [f"cd{index}", f"cg{index}", "0", f"cb{index}"],
                                     probe.model, dict(probe.params), 1))
    currents = " ".join(f"i(v{prefix}{terminal}{index})" for index in range(len(probes))
                        for prefix in "kc" for terminal in TERMINALS)
    sweep = "dc vg 0 1.8 0.025 vd 0.05 1.8 1.75"
    lines += [".control", "set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
              "dc vd 0 1.8 0.05 vg 0.3 1.8 0.3", f"wrdata vds.txt v(bn) {currents}",
              sweep, f"wrdata vgs.txt v(bn) {currents}",
              "alter vb dc=-0.9", sweep, f"wrdata body.txt v(bn) {currents}",
              "alter vb dc=0", "tran 1p 700p", f"wrdata tran.txt {currents}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def attempt(folder, deck, cards):
    folder = write_run(folder, deck)
    if cards is not None:
        (folder / "cards.spice").write_text(cards)
    try:
        result = run(folder, [])
    except RunError as error:
        log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else ""
        found = re.search(r"^Error: unknown subckt: (\S+)", log, re.MULTILINE)
        if found:
            error = UnknownSubcircuit(f"{error} (unknown subckt {found.group(1)})")
        print(f"ngspice: {folder.name} failed: {error}", flush=True)
        return error
    print(f"ngspice: {folder.name} took {result.seconds:.1f} s, {result.peak_mb:.0f} MB", flush=True)
    return None


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """{deck name: (run folder, probes, error or None)} for every bin and equivalence deck."""
    root = tmp_path_factory.mktemp("compile")
    library = kit().models_library()
    groups = {}
    for probe in all_probes():
        groups.setdefault(probe.deck, []).append(probe)
    jobs = {}
    for suffix, probes in groups.items():
        jobs[f"bins{suffix}"] = (bin_deck(probes, library), None, probes)
        for section in TEMPERATURES:
            compiled = Compiler(section, kit().root)
            deck = equivalence_deck(section, probes, compiled, library)
            jobs[f"equivalence_{section}{suffix}"] = (deck, compiled.cards_text(), probes)
    print(f"ngspice: {len(jobs)} decks under {root}", flush=True)
    with concurrent.futures.ThreadPoolExecutor(min(len(jobs), os.cpu_count() or 1)) as pool:
        futures = {name: pool.submit(attempt, root / name, deck, cards)
                   for name, (deck, cards, _) in jobs.items()}
        errors = {name: future.result() for name, future in futures.items()}
    return {name: (root / name, jobs[name][2], errors[name]) for name in jobs}


def outcome(runs, name):
    folder, probes, error = runs[name]
    if error is not None:
        raise error
    return folder, probes


# Bin choice against ngspice

@pytest.mark.slow
@pytest.mark.parametrize("probe", PROBE_CASES)
def test_bin_choice(runs, probe):
    # Find what ngspice showed for the instance
    folder, probes = outcome(runs, f"bins{probe.deck}")
    instance = f"x{probes.index(probe) + 1}"
    shown = shown_in(folder / "run.log")
    if instance not in shown:
        raise RunError(f"{folder}: no show output for {instance} ({probe.label})")
    answer = shown[instance]
    path, owner = inner_path(instance, probe.kit_model)
    assert shown_as(answer.device, path), f"{probe.label}: show answered for {answer.device}, not {path}"

    # Compare the compiler's bin and sizes with those of ngspice
    compiled = compiler("tt")
    device, chosen, length, width = compiled_bin(compiled, probe)
    kit_device, _ = compiled.resolve(probe.kit_model, dict(probe.params))
    used = ngspice_bin(kit_device, owner, answer)
    print(f"{probe.label}: ngspice {used.name}, compiler {chosen.name}")
    assert device.name == kit_device.name, \
        f"{probe.label}: compiled from {device.name}, kit runs {kit_device.name}"
    assert chosen.name == used.name, f"{probe.label}: compiler picks {chosen.name}, ngspice uses {used.name}"
    assert (printed(length), printed(width)) == (answer.values["l"], answer.values["w"]), \
        (f"{probe.label}: compiler sizes l={length:g} w={width:g}, "
         f"ngspice l={answer.values['l']:g} w={answer.values['w']:g}")

    # Check that the written card carries the limits of that bin
    text = compiled.cards[compiled.card(probe.model, dict(probe.params))]
    for key in LIMITS:
        found = re.search(rf"\b{key}\s*=\s*(\S+)", text)
        written = found.group(1) if found else "missing"
        assert found and spice_number(written) == getattr(used, key), \
            f"{probe.label}: card has {key} {written}, bin {used.name} has {getattr(used, key)}"


# Equivalence of kit and compiled devices

@pytest.mark.slow
@pytest.mark.parametrize("section", TEMPERATURES)
@pytest.mark.parametrize("probe", PROBE_CASES)
def test_equivalence(runs, section, probe):
    folder, probes = outcome(runs, f"equivalence_{section}{probe.deck}")
    index = probes.index(probe)
    title = f"{section} {probe.label}"
    worst = (0.0, 0.0, "")
    for analysis in ANALYSES:
        path = folder / f"{analysis}.txt"
        data = columns(path)
        scale_name = next(iter(data))
        scale = data[scale_name]

        # Check that the sweep ran at the body bias it was given
        if analysis != "tran":
            bias = -0.9 if analysis == "body" else 0.0
            body = vector(data, "v(bn)", path)
            assert np.all(np.abs(body - bias) < 1e-9), f"{path}: v(bn) is not {bias} V"

        for terminal in TERMINALS:
            kit_current = vector(data, f"i(vk{terminal}{index})", path)
            compiled_current = vector(data, f"i(vc{terminal}{index})", path)
            point, fraction = worst_difference(kit_current, compiled_current)
            assert fraction <= 1, (
                f"{title}: {analysis} i({terminal}) at {scale_name} {scale[point]:.4g} (point {point}): kit "
                f"{kit_current[point]:.9e} A, compiled {compiled_current[point]:.9e} A, "
                f"{fraction:.3g} times the allowed difference")

            smaller = np.minimum(np.abs(kit_current), np.abs(compiled_current))
            governed = RELATIVE * smaller > ABSTOL
            relative = float(np.max(np.abs(kit_current - compiled_current)[governed] / smaller[governed],
                                    initial=0.0))
            worst = max(worst, (fraction, relative, f"{analysis} i({terminal})"))

    # Check that the stimulus reached the device
    drain = np.abs(vector(columns(folder / "vds.txt"), f"i(vkd{index})", folder / "vds.txt"))
    gate = np.abs(vector(columns(folder / "tran.txt"), f"i(vkg{index})", folder / "tran.txt"))
    assert drain.max() > 1e-6, f"{title}: drain current never exceeds 1 uA ({drain.max():.3g} A)"
    assert gate.max() > 1e3 * ABSTOL, f"{title}: gate current never exceeds 1 nA ({gate.max():.3g} A)"
    print(f"{title}: worst {worst[0]:.3g} of the allowed difference ({worst[2]}), "
          f"largest relative error {worst[1]:.3g}")


# Comparison rule

def test_difference_within_rule():
    assert worst_difference([1.0, -2e-6, 0.0], [1.0, -2e-6, 0.0]) == (0, 0.0)
    assert worst_difference([1.0], [1.0 + 0.99e-4])[1] < 1
    assert worst_difference([1.0], [1.0 + 1.01e-4])[1] > 1
    assert worst_difference([-1e-3], [-1e-3 * (1 + 1.01e-4)])[1] > 1


def test_difference_near_zero():
    assert worst_difference([0.0], [0.9e-12])[1] < 1
    assert worst_difference([0.0], [1.1e-12])[1] > 1
    assert worst_difference([1e-6], [-1e-6])[1] > 1


def test_difference_picks_the_worst_point():
    reference = [1.0, 1.0, 1.0]
    assert worst_difference(reference, [1 + 3e-4, 1 + 1e-4, 1.0]) == (0, pytest.approx(3.0))
    assert worst_difference(reference, [1.0, 1 + 1e-4, 1 + 3e-4]) == (2, pytest.approx(3.0))

    # Swap the two sides to check that each value is held to the same bound
    forward = worst_difference([1 + 1e-4, 1.0], [1.0, 1 + 3e-4])
    backward = worst_difference([1.0, 1 + 3e-4], [1 + 1e-4, 1.0])
    assert forward == backward == (1, pytest.approx(3.0))


@pytest.mark.parametrize("reference, compiled", [
    ([1.0, 2.0], [1.0]),
    ([], []),
    ([1.0, float("nan")], [1.0, 1.0]),
    ([1.0], [float("inf")]),
])
def test_difference_refuses_bad_input(reference, compiled):
    with pytest.raises(ValueError, match="cannot compare"):
        worst_difference(reference, compiled)


def test_read_columns(tmp_path):
    path = tmp_path / "vds.txt"
    path.write_text(" v-sweep i(vkd0) i(vcd0)\n 0.0 1.5e-06 1.5e-06\n 5.0e-02 -2.0e-12 -2.0e-12\n")
    data = read_columns(path)
    assert list(data) == ["v-sweep", "i(vkd0)", "i(vcd0)"]
    assert data["i(vkd0)"].tolist() == [1.5e-06, -2.0e-12]


@pytest.mark.parametrize("text, error", [
    (None, "no data file"),
    (" v-sweep i(vkd0)\n", "no data rows"),
    (" v-sweep i(vkd0)\n 0.0 1e-6 2e-6\n", "3 values for 2 vectors"),
    (" v-sweep i(vkd0)\n 0.0 1e-6x\n", "cannot read"),
    (" v-sweep i(vkd0)\n 0.0 nan\n", "not finite"),
    (" v-sweep v-sweep\n 0.0 0.0\n", "names one twice"),
])
def test_read_columns_refuses_bad_files(tmp_path, text, error):
    path = tmp_path / "vds.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RunError, match=error):
        read_columns(path)


# Show output

def show_case():
    return (CASES / "compile_show.txt").read_text()


def test_read_shown():
    shown = read_shown(show_case())
    assert sorted(shown) == ["x1", "x2"]
    assert shown["x1"].model == "x1:nshort_model.40"
    assert shown["x1"].values == {"l": 1.5e-07, "w": 1e-06, "lmin": 1.5e-07, "lmax": 1.8e-07,
                                  "wmin": 5.5e-07, "wmax": 1e-06}
    assert shown["x2"].model == "x2:sky130_fd_pr__spec"
    assert shown["x2"].device == "m.x2.msky130_fd_pr__s"


@pytest.mark.parametrize("old, new, error", [
    ("drat-end\n", "", "no drat-end marker"),
    ("wmax                 1e-06", "wmax                 1e-06x", "wmax is not a number"),
    ("       lmax             1.505e-07\n", "", "x2: .*missing \\['lmax'\\]"),
    ("      model x2:sky130_fd_pr__spec\n", "      model x2:sky130_fd_pr__spe\n",
     "x2: show gave 1 device and 2 model"),
    ("          w               2.1e-07", "          w =  2.1e-07", "cannot read"),
    ("drat-device x2", "drat-device x1", "unexpected marker"),
])
def test_read_shown_refuses_garbled_output(old, new, error):
    text = show_case()
    assert old in text
    with pytest.raises(RunError, match=error):
        read_shown(text.replace(old, new, 1))


def test_shown_names():
    assert shown_as("x1:nshort_model.40", "x1:nshort_model.40")
    assert shown_as("x2:sky130_fd_pr__spec", "x2:sky130_fd_pr__special_nfet_latch__model.0")
    assert not shown_as("x1:nshort_model.4", "x1:nshort_model.40")
    assert not shown_as("x2:sky130_fd_pr__spec", "x2:sky130_fd_pr__other")
    assert printed(1.505e-07) == 1.505e-07 and printed(-0.804969765443255) == -0.80497


def test_ngspice_bin_from_show():
    shown = read_shown(show_case())
    nfet = compiler("tt").device("sky130_fd_pr__nfet_01v8")
    latch = compiler("tt").device("sky130_fd_pr__special_nfet_latch")
    assert ngspice_bin(nfet, "x1", shown["x1"]).name == "nshort_model.40"
    assert ngspice_bin(latch, "x2", shown["x2"]).name == "sky130_fd_pr__special_nfet_latch__model.0"

    # Check that a name or limit that fits no card is refused
    with pytest.raises(RunError, match="fits 0 cards"):
        ngspice_bin(nfet, "x2", shown["x1"])
    with pytest.raises(RunError, match="fits 0 cards"):
        ngspice_bin(nfet, "x1", Shown("m.x1.msky130_fd_pr__n", "x1:nshort_model.40", {**shown["x1"].values,
                                                                                       "wmax": 1.1e-06}))


# Bin rule

def edge_bins(device, length, width):
    """The bins of a device on either side of a shared width edge."""
    below = [card for card in device.bins if card.lmin <= length < card.lmax and card.wmax == width]
    above = [card for card in device.bins if card.lmin <= length < card.lmax and card.wmin == width]
    assert len(below) == 1 and len(above) == 1, f"{device.name}: no single bin each side of w={width:g}"
    return below[0], above[0]


def test_width_on_an_edge_takes_the_bin_below():
    device = compiler("tt").device("sky130_fd_pr__nfet_01v8")
    length = 0.15 * SCALE
    below, above = edge_bins(device, length, 1e-6)

    # Check that the kit defines the bin below the edge after the bin above it
    assert device.bins.index(below) > device.bins.index(above)

    # Step the width across the edge
    assert device.pick(length, 1e-6) is below
    assert device.pick(length, 1e-6 + 0.9 * BIN_SLACK) is below
    assert device.pick(length, 1e-6 + 1.1 * BIN_SLACK) is above
    assert device.pick(length, 1e-6 - 1.1 * BIN_SLACK) is below

    # Check that the macros' w=1 device gets the card of the bin below
    compiled = compiler("tt")
    text = compiled.cards[compiled.card("sky130_fd_pr__nfet_01v8", {"l": "0.15", "w": "1"})]
    assert f"bin {below.name}\n" in text


def test_length_on_an_edge_takes_the_bin_below():
    device = compiler("tt").device("sky130_fd_pr__nfet_01v8")
    width = 1.5 * SCALE
    short_bin = device.pick(0.15 * SCALE, width)
    edge = short_bin.lmax
    assert device.pick(edge, width) is short_bin
    assert device.pick(edge + 0.9 * BIN_SLACK, width) is short_bin
    assert device.pick(edge + 1.1 * BIN_SLACK, width).lmin == edge


def test_size_outside_every_bin():
    device = compiler("tt").device("sky130_fd_pr__nfet_01v8")
    shortest = min(card.lmin for card in device.bins)
    width = 1.5 * SCALE
    assert device.pick(shortest - 0.9 * BIN_SLACK, width).lmin == shortest
    with pytest.raises(CompileError, match="lies in no bin of nshort_model"):
        device.pick(shortest - 1.1 * BIN_SLACK, width)
    with pytest.raises(CompileError, match="sky130_fd_pr__nfet_01v8: l=1e-08 w=1e-06 m lies in no bin"):
        compiler("tt").card("sky130_fd_pr__nfet_01v8", {"l": "0.01", "w": "1"})


# Kit and section errors

def test_unknown_device():
    with pytest.raises(CompileError, match="unknown kit device nokit in section tt"):
        compiler("tt").card("nokit", {"l": "0.15", "w": "1"})


def test_missing_kit(tmp_path):
    with pytest.raises(CompileError, match="no kit models at .*nokit/libs.tech/combined/sky130.lib.spice"):
        Compiler("tt", tmp_path / "nokit")


def test_unknown_section():
    with pytest.raises(CompileError, match="no section 'nokit' in .*sky130.lib.spice"):
        Compiler("nokit", kit().root)


# Numbers and parameters

@pytest.mark.parametrize("text, value", [
    ("0.42u", 0.42e-6), ("1E-6", 1e-6), ("2.5k", 2.5e3), ("1meg", 1e6), ("3m", 3e-3), ("10f", 1e-14),
    ("0.28u", 0.28e-6), ("7", 7.0), (".5", 0.5), ("1.0um", 1e-6),
])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-15)


def test_instance_numbers_reach_the_mosfet_line():
    line = compiler("tt").mosfet("X1", ["d", "g", "s", "b"], "sky130_fd_pr__nfet_01v8",
                                 {"l": "0.15", "w": "0.74", "ad": "0.28u", "pd": "1.78", "m": "3"}, 3)
    words = line.split()
    assert words[:5] == ["MX1", "d", "g", "s", "b"]
    assert "ad=2.8e-07" in words and "pd=1.78" in words and words[-1] == "m=3"


@pytest.mark.parametrize("text", ["0.4x2", "", "u", "1.2.3", "-"])
def test_garbled_number(text):
    with pytest.raises(CompileError, match="not a number"):
        spice_number(text)


@pytest.mark.parametrize("text, error", [
    ("w=0.42u l", "cannot read parameters"),
    ("w={0.42 l=1", "unclosed expression"),
    ("=0.42", "cannot read parameters"),
])
def test_garbled_parameters(text, error):
    with pytest.raises(CompileError, match=error):
        split_assignments(text)


@pytest.mark.parametrize("params, error", [
    ({"l": "0.15", "w": "0.4.2"}, "cannot evaluate"),
    ({"l": "0.15", "w": "{0.42"}, "cannot read expression"),
    ({"l": "0.15", "w": "wide"}, "size is not a number"),
    ({"l": "0.15", "w": "1", "nokit": "1"}, "unknown parameters \\['nokit'\\]"),
])
def test_garbled_instance(params, error):
    with pytest.raises(CompileError, match=error):
        compiler("tt").card("sky130_fd_pr__nfet_01v8", params)


def test_mosfet_needs_four_nodes():
    with pytest.raises(CompileError, match="X1: sky130_fd_pr__nfet_01v8 needs 4 nodes, got 3"):
        compiler("tt").mosfet("X1", ["d", "g", "s"], "sky130_fd_pr__nfet_01v8", {"l": "0.15", "w": "1"}, 1)


# Whole macros

def defined_cards(path):
    names = [line.split()[1] for line in path.read_text().splitlines() if line.lower().startswith(".model ")]
    assert len(names) == len(set(names)), f"{path}: a card is defined twice"
    return set(names)


def test_four_macros():
    assert sorted(MACROS) == ["sky130_sram_1kbyte_1rw1r_32x256_8", "sky130_sram_1kbyte_1rw1r_8x1024_8",
                              "sky130_sram_2kbyte_1rw1r_32x512_8", "sram_1rw1r_32_256_8_sky130"]


@pytest.mark.parametrize("macro", MACROS)
def test_macro_compiles(tmp_path, macro):
    paths = compile_netlist(kit().macro_netlist(macro), tmp_path, tuple(TEMPERATURES), kit().root)
    cards = {section: defined_cards(paths[section]) for section in TEMPERATURES}
    used, mosfets = set(), 0
    for number, line in enumerate(paths["netlist"].read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "mM":
            assert len(words) > 5, f"{macro}: line {number} is a short MOSFET line: {line[:80]}"
            reference = words[5]
            used.add(reference)
            mosfets += 1
        elif words[0][0] in "xX":
            reference = [word for word in words if "=" not in word][-1]
        elif words[0].lower() in (".subckt", ".ends"):
            continue
        else:
            raise AssertionError(f"{macro}: line {number} cannot be read: {line[:80]}")
        assert not reference.lower().startswith("sky130_fd_pr__"), \
            f"{macro}: line {number} still instantiates a kit device: {line[:80]}"

    devices = macro_devices()[macro]
    assert mosfets == sum(devices.values())
    for section, defined in cards.items():
        assert used <= defined, f"{macro} {section}: cards named but not defined: {sorted(used - defined)}"
    print(f"{macro}: {len(devices)} distinct devices, {mosfets} MOSFET lines, {len(used)} cards")


def test_compiled_file_is_written_only_when_its_text_changes(tmp_path):
    from drat.compile import write_if_changed
    path = tmp_path / "macro.sp"
    write_if_changed(path, "M1 d g s b nfet\n")
    stamp = path.stat().st_mtime_ns
    write_if_changed(path, "M1 d g s b nfet\n")
    assert path.stat().st_mtime_ns == stamp
    write_if_changed(path, "M1 d g s b pfet\n")
    assert path.read_text() == "M1 d g s b pfet\n"
    assert [entry.name for entry in tmp_path.iterdir()] == ["macro.sp"]
