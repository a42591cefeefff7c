"""Device compiler"""

import dataclasses
import math
import os
import re
from pathlib import Path

from drat.netlist import Netlist, NetlistError

KIT_DEVICES = (
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__special_nfet_latch",
    "sky130_fd_pr__special_pfet_latch",
    "sky130_fd_pr__special_nfet_01v8",
    "sky130_fd_pr__special_pfet_pass",
)

SHORT_NAMES = {name: name.split("__", 1)[1] for name in KIT_DEVICES}

# The kit's .lib sets this, and every instance size is scaled by it
SCALE = 1e-6

# ngspice 45 counts a size within 1 nm of a bin limit as inside that bin, at either end, and takes the
# card defined last among those that hold the device. In the kit's files the bin below a shared edge is
# the later card, so a size on the edge goes to it and not to the bin that starts there.
BIN_SLACK = 1e-9

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}

NUMBER = re.compile(r"([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?(meg|mil|[tgkmunpfa])?[a-z]*",
                    re.IGNORECASE)
TOKEN = re.compile(r"\s*(?:(?P<number>(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?[a-z]*)"
                   r"|(?P<name>[a-z_][a-z0-9_.]*)|(?P<other>\*\*|[-+*/(),^]))",
                   re.IGNORECASE)
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs,
             "min": min, "max": max, "pow": math.pow}


class CompileError(Exception):
    pass


def spice_number(text):
    """The value of a SPICE number such as 0.42u or 1E-6, as ngspice reads it."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise CompileError(f"not a number: {text!r}")
    mantissa, exponent, suffix = match.groups()
    value = float(mantissa + (exponent or ""))
    if suffix:
        value *= SUFFIXES[suffix.lower()]
    return value


def tokens(expression):
    position, found = 0, []
    expression = expression.strip()
    while position < len(expression):
        match = TOKEN.match(expression, position)
        if not match or match.end() == position:
            raise CompileError(f"cannot read expression {expression!r} at {position}")
        kind = match.lastgroup
        found.append((kind, match.group(kind)))
        position = match.end()
    return found


def substitute(expression, values):
    """Expression text with local names replaced by their values."""
    parts = []
    for kind, text in tokens(expression):
        if kind == "name" and text.lower() in values:
            parts.append(f"({values[text.lower()]})")
        elif kind == "number":
            parts.append(repr(spice_number(text)))
        else:
            parts.append(text)
    return " ".join(parts)


def evaluate(expression):
    """The number an expression of numbers makes, or None when it names a global."""
    names = [text for kind, text in tokens(expression) if kind == "name"]
    if any(name.lower() not in FUNCTIONS for name in names):
        return None
    python = expression.replace("^", "**")
    try:
        return float(eval(python, {"__builtins__": {}}, FUNCTIONS))
    except (ArithmeticError, SyntaxError, TypeError, ValueError) as error:
        raise CompileError(f"cannot evaluate {expression!r}: {error}") from error


def unbrace(value):
    value = value.strip()
    if value.startswith("{") and value.endswith("}"):
        return value[1:-1].strip()
    if value.startswith("'") and value.endswith("'"):
        return value[1:-1].strip()
    return value


def split_assignments(text):
    """Ordered (name, value) pairs from 'a = 1 b = {x + y}', braces kept whole."""
    text = re.sub(r"\s*=\s*", "=", text.strip())
    pairs, position = [], 0
    pattern = re.compile(r"\s*([a-z_][a-z0-9_]*)=", re.IGNORECASE)
    while position < len(text):
        match = pattern.match(text, position)
        if not match:
            raise CompileError(f"cannot read parameters at {text[position:position + 40]!r}")
        position = match.end()
        if text[position:position + 1] in "{'":
            closing = "}" if text[position] == "{" else "'"
            end = text.find(closing, position + 1)
            if end < 0:
                raise CompileError(f"unclosed expression in {text!r}")
            end += 1
        else:
            end = position
            while end < len(text) and not text[end].isspace():
                end += 1
        pairs.append((match.group(1).lower(), text[position:end]))
        position = end
    return pairs


def kit_lines(path):
    """Logical lines of a kit model file: comments inside a continued line are skipped."""
    joined = None
    for raw in Path(path).read_text(errors="replace").splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s\$.*$", "", line)
        if line.startswith("+"):
            if joined is None:
                raise CompileError(f"{path}: continuation with nothing before it")
            joined += " " + line[1:]
            continue
        if joined is not None:
            yield joined
        joined = line
    if joined is not None:
        yield joined


def include_target(line, folder):
    words = line.split(None, 1)
    if len(words) < 2:
        raise CompileError(f"include with no file: {line!r}")
    return (folder / words[1].strip().strip("\"'")).resolve()


def section_files(library, section):
    """Files that a .lib section loads, in order, following includes."""
    library = Path(library)
    if not library.is_file():
        raise CompileError(f"no models library at {library}")
    files, inside, found = [], False, False
    for line in kit_lines(library):
        word = line.split()[0].lower()
        if word == ".lib" and len(line.split()) == 2:
            inside = line.split()[1].lower() == section.lower()
            found = found or inside
        elif word == ".endl":
            inside = False
        elif inside and word in (".include", ".inc"):
            expand(include_target(line, library.parent), files)
        elif inside and word == ".lib":
            raise CompileError(f"nested .lib in section {section} is not read: {line!r}")
    if not found:
        raise CompileError(f"no section {section!r} in {library}")
    return files


def expand(path, files):
    if not path.is_file():
        raise CompileError(f"included file missing: {path}")
    if path in files:
        return
    files.append(path)
    for line in kit_lines(path):
        if line.split()[0].lower() in (".include", ".inc"):
            expand(include_target(line, path.parent), files)


@dataclasses.dataclass
class Card:
    name: str
    kind: str
    text: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float


@dataclasses.dataclass
class KitDevice:
    name: str
    ports: list
    defaults: list
    mosfet: list
    model: str
    bins: list
    source: Path
    alias: tuple = None

    def pick(self, length, width):
        """The bin ngspice 45 uses: the last card whose limits, widened by 1 nm, hold the scaled sizes."""
        chosen = [card for card in self.bins
                  if within(length, card.lmin, card.lmax) and within(width, card.wmin, card.wmax)]
        if not chosen:
            raise CompileError(f"{self.name}: l={length:g} w={width:g} m lies in no bin of {self.model}")
        return chosen[-1]


def within(value, low, high):
    return abs(value - low) < BIN_SLACK or abs(value - high) < BIN_SLACK or low < value < high


def read_device(name, lines, source):
    header = lines[0].split(None, 2)
    ports, defaults = [], []
    for word in lines[0].split()[2:]:
        if "=" in word:
            break
        ports.append(word.lower())
    subckt_params = lines[0].split(None, 2 + len(ports))[2 + len(ports):]
    if subckt_params:
        defaults.extend(split_assignments(subckt_params[0]))
    mosfet, model, cards, alias = None, None, [], None
    for line in lines[1:]:
        word = line.split()[0].lower()
        if word == ".param":
            defaults.extend(split_assignments(line.split(None, 1)[1]))
        elif word[0] == "x":
            # An older name kept by the kit as a wrapper round its successor
            words = line.split()
            nodes = [node.lower() for node in words[1:5]]
            if nodes != ports or mosfet is not None:
                raise CompileError(f"{source}: {name} is a wrapper of an unknown form")
            mosfet = []
            model = words[-1].lower()
            alias = (model, split_assignments(" ".join(words[5:-1])))
        elif word[0] == "m":
            words = line.split(None, 6)
            if mosfet is not None or len(words) < 6:
                raise CompileError(f"{source}: {name} must hold exactly one MOSFET line")
            model = words[5].lower()
            mosfet = split_assignments(words[6]) if len(words) > 6 else []
        elif word == ".model":
            words = line.split(None, 3)
            body = words[3] if len(words) > 3 else ""
            params = dict(split_assignments(body.replace("(", " ").replace(")", " ")))
            try:
                limits = [spice_number(params[key]) for key in ("lmin", "lmax", "wmin", "wmax")]
            except KeyError as error:
                raise CompileError(f"{source}: card {words[1]} has no {error}") from error
            cards.append(Card(words[1].lower(), words[2].lower(), body, *limits))
        elif word != ".ends":
            raise CompileError(f"{source}: unexpected line in {name}: {line[:60]!r}")
    if mosfet is None:
        raise CompileError(f"{source}: {name} has no MOSFET line")
    if alias:
        return KitDevice(name, ports, defaults, [], model, [], source, alias)
    bins = [card for card in cards
            if card.name == model or card.name.startswith(model + ".")]
    if not bins:
        raise CompileError(f"{source}: no card {model} inside {name}")
    del header
    return KitDevice(name, ports, defaults, mosfet, model, bins, source)


def read_devices(files, wanted):
    devices = {}
    for path in files:
        text = path.read_text(errors="replace").lower()
        if not any(name in text for name in wanted):
            continue
        body = None
        for line in kit_lines(path):
            word = line.split()[0].lower()
            if word == ".subckt":
                name = line.split()[1].lower()
                body = [line] if name in wanted else None
            elif body is not None:
                body.append(line)
                if word == ".ends":
                    name = body[0].split()[1].lower()
                    if name in devices:
                        raise CompileError(f"{name} is defined twice ({devices[name].source}, {path})")
                    devices[name] = read_device(name, body, path)
                    body = None
    return devices


def size_tag(value):
    return format(value, "g").replace(".", "p").replace("-", "m")


class Compiler:
    def __init__(self, section="tt", kit_root=None):
        root = Path(kit_root or Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A")
        self.section = section
        self.library = root / "libs.tech" / "combined" / "sky130.lib.spice"
        if not self.library.is_file():
            raise CompileError(f"no kit models at {self.library}")
        self.files = section_files(self.library, section)
        self.devices = read_devices(self.files, KIT_DEVICES)
        self.cards = {}

    def device(self, model):
        model = model.lower()
        if model not in self.devices:
            raise CompileError(f"unknown kit device {model} in section {self.section}")
        return self.devices[model]

    def resolve(self, model, params):
        """The device that carries the card, and its parameters, through any wrapper."""
        device = self.device(model)
        if device.alias is None:
            return device, params
        target, passed = device.alias
        if target not in self.devices or self.devices[target].alias:
            raise CompileError(f"{device.name} wraps {target}, which is no kit MOSFET")
        values = self.locals(device, params)
        inner = {}
        for key, value in passed:
            expression = substitute(unbrace(value), values)
            number = evaluate(expression)
            if number is None:
                raise CompileError(f"{device.name}: {key} does not reduce to a number")
            inner[key] = repr(number)
        return self.devices[target], inner

    def locals(self, device, params):
        """Every local parameter of the kit subcircuit, resolved for one instance."""
        given = {key.lower(): value for key, value in params.items() if key.lower() != "m"}
        unknown = set(given) - {name for name, _ in device.defaults}
        if unknown:
            raise CompileError(f"{device.name}: unknown parameters {sorted(unknown)}")
        values = {}
        for name, default in device.defaults:
            text = unbrace(given.get(name, default))
            expression = substitute(text, values)
            number = evaluate(expression)
            values[name] = repr(number) if number is not None else expression
        return values

    def sizes(self, device, values):
        try:
            length = float(values["l"]) * SCALE
            width = float(values["w"]) * SCALE / float(values.get("nf", "1"))
        except (KeyError, ValueError) as error:
            raise CompileError(f"{device.name}: size is not a number ({error})") from error
        return length, width

    def card(self, model, params):
        device, params = self.resolve(model, params)
        values = self.locals(device, params)
        length, width = self.sizes(device, values)
        chosen = device.pick(length, width)
        name = f"drat_{SHORT_NAMES[device.name]}__l{size_tag(float(values['l']))}" \
               f"_w{size_tag(float(values['w']))}"
        for extra in ("nf", "mult"):
            if extra in values and float(values[extra]) != 1:
                name += f"_{extra}{size_tag(float(values[extra]))}"
        if name not in self.cards:
            body = re.sub(r"\{([^{}]*)\}", lambda match: "{" + substitute(match.group(1), values) + "}",
                          chosen.text)
            self.cards[name] = (f"* {device.name} bin {chosen.name}\n"
                                f".model {name} {chosen.kind}\n+ " + body)
        return name

    def mosfet(self, name, nodes, model, params, multiplier):
        if len(nodes) != 4:
            raise CompileError(f"{name}: {model} needs 4 nodes, got {len(nodes)}")
        device, params = self.resolve(model, params)
        card = self.card(device.name, params)
        values = self.locals(device, params)
        words = []
        for key, value in device.mosfet:
            expression = substitute(unbrace(value), values)
            number = evaluate(expression)
            words.append(f"{key}={number!r}" if number is not None else f"{key}={{{expression}}}")
        if not name.lower().startswith("m"):
            name = "M" + name
        return f"{name} {' '.join(nodes)} {card} {' '.join(words)} m={int(multiplier)}"

    def cards_text(self):
        head = f"* DRAT model cards for section {self.section} of {self.library}\n"
        return head + "\n".join(self.cards[name] for name in sorted(self.cards)) + "\n"


def compile_netlist(netlist_path, out_dir, sections=("tt",), kit_root=None):
    """Write the compiled hierarchical netlist and one cards file per section."""
    netlist_path = Path(netlist_path)
    try:
        netlist = Netlist.read(netlist_path)
    except (OSError, NetlistError) as error:
        raise CompileError(f"cannot read {netlist_path}: {error}") from error
    compilers = [Compiler(section, kit_root) for section in sections]
    lines = [f"* Compiled by DRAT from {netlist_path.name}"]
    for subckt in netlist.subckts.values():
        if subckt.name.lower() in KIT_DEVICES:
            continue
        lines.append(f".subckt {subckt.name} {' '.join(subckt.ports)}")
        for instance in subckt.instances:
            if instance.ref.lower() in KIT_DEVICES:
                for compiler in compilers:
                    line = compiler.mosfet(instance.name, instance.nodes, instance.ref,
                                           instance.params, instance.multiplier())
                lines.append(line)
            else:
                params = " ".join(f"{key}={value}" for key, value in instance.params.items())
                lines.append(f"{instance.name} {' '.join(instance.nodes)} {instance.ref} {params}".rstrip())
        lines.append(f".ends {subckt.name}")
    out_dir = Path(out_dir)
    netlist_out = out_dir / f"{netlist_path.stem}.sp"
    netlist_out.parent.mkdir(parents=True, exist_ok=True)
    write_if_changed(netlist_out, "\n".join(lines) + "\n")
    paths = {"netlist": netlist_out}
    for compiler in compilers:
        cards = out_dir / compiler.section / f"{netlist_path.stem}.cards.spice"
        cards.parent.mkdir(parents=True, exist_ok=True)
        write_if_changed(cards, compiler.cards_text())
        paths[compiler.section] = cards
    return paths


def write_if_changed(path, text):
    """Replace the file in one step, and only when its text changes.

    Runs of other corners share the compiled netlist, and an ngspice run that is loading it must never
    see it half written.
    """
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return
    temporary = path.with_name(f".{path.name}.{os.getpid()}")
    temporary.write_text(text)
    os.replace(temporary, path)
