"""PDK paths, macros and corners"""

import dataclasses
import decimal
import os
import re
from pathlib import Path


class KitError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Macro:
    name: str
    words: int
    bits: int
    column_mux: int
    rows: int
    columns: int
    supplies: tuple


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float
    paired_library: str


MACROS = {macro.name: macro for macro in (
    Macro("sky130_sram_1kbyte_1rw1r_32x256_8", 256, 32, 2, 128, 64, ("vccd1", "vssd1")),
    Macro("sky130_sram_1kbyte_1rw1r_8x1024_8", 1024, 8, 8, 128, 64, ("vccd1", "vssd1")),
    Macro("sky130_sram_2kbyte_1rw1r_32x512_8", 512, 32, 4, 128, 128, ("vccd1", "vssd1")),
    Macro("sram_1rw1r_32_256_8_sky130", 256, 32, 2, 128, 64, ("vdd", "gnd")),
)}

PROCESS_SECTIONS = ("tt", "ss", "ff", "sf", "fs")
CELL_LIBRARY = "sky130_fd_sc_hd"

CORNER_FILE = re.compile(r"(?P<corner>(?P<section>[a-z]+)_(?P<temperature>n?\d+)C_"
                         r"(?P<volts>\d+)v(?P<hundredths>\d\d))(?P<variant>_\w+)?\.lib")
MACRO_LIBRARY = re.compile(r"_(?P<section>[A-Z]+)_(?P<volts>\d+)p(?P<tenths>\d+)V_(?P<temperature>n?\d+)C\.lib")
SECTION_LINE = re.compile(r"\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
LEF_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


def lef_area(text, name, where="LEF"):
    """The macro's area in square microns from its LEF SIZE, exactly as the LEF's decimals give it."""
    match = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if match is None:
        raise KitError(f"{where} holds no MACRO {name}")
    sizes = LEF_SIZE.findall(match[1])
    if len(sizes) != 1:
        raise KitError(f"{where}: MACRO {name} gives {len(sizes)} SIZE statements, not one")
    try:
        width, height = (decimal.Decimal(value) for value in sizes[0])
    except decimal.InvalidOperation:
        raise KitError(f"{where}: SIZE {' BY '.join(sizes[0])} is not two numbers") from None
    if not (width.is_finite() and height.is_finite() and width > 0 and height > 0):
        raise KitError(f"{where}: SIZE {' BY '.join(sizes[0])} is not two positive lengths")
    return format((width * height).normalize(), "f")


def _listing(directory):
    if not directory.is_dir():
        return "directory missing"
    names = sorted(path.name for path in directory.iterdir())
    return ", ".join(names) if names else "nothing"


def _existing(path, what):
    if not path.is_file():
        raise KitError(f"{what} not found: {path} (found: {_listing(path.parent)})")
    return path


class Kit:
    def __init__(self, root=None):
        if root is None:
            root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
        self.root = Path(root)
        if not self.root.is_dir():
            raise KitError(f"kit {self.root.name} not found at {self.root} "
                           f"(found in {self.root.parent}: {_listing(self.root.parent)})")
        self.macro_dir = self.root / "libs.ref" / "sky130_sram_macros"
        self.cell_dir = self.root / "libs.ref" / CELL_LIBRARY / "lib"
        self._sections = None
        self._corners = None

    # Macros

    def macro(self, name):
        try:
            return MACROS[name]
        except KeyError:
            raise KitError(f"unknown macro {name} (kit macros: {', '.join(MACROS)})") from None

    def macro_netlist(self, name):
        self.macro(name)
        return _existing(self.macro_dir / "spice" / f"{name}.spice", f"netlist of {name}")

    def macro_liberty(self, name):
        self.macro(name)
        return _existing(self.macro_dir / "lib" / f"{name}_TT_1p8V_25C.lib", f"Liberty of {name}")

    def macro_area(self, name):
        """The macro's area in square microns, from the LEF SIZE, as a decimal string."""
        self.macro(name)
        path = _existing(self.macro_dir / "lef" / f"{name}.lef", f"LEF of {name}")
        return lef_area(path.read_text(), name, path)

    def macro_libraries(self, name):
        """{path: (models section, vdd, temperature)} of every shipped Liberty file of the macro."""
        self.macro(name)
        found = {}
        for path in sorted((self.macro_dir / "lib").glob(f"{name}_*.lib")):
            match = MACRO_LIBRARY.fullmatch(path.name[len(name):])
            if match is None:
                raise KitError(f"cannot read a corner from the file name {path.name}")
            temperature = match["temperature"]
            temperature = -float(temperature[1:]) if temperature.startswith("n") else float(temperature)
            found[path] = (match["section"].lower(), int(match["volts"]) + int(match["tenths"]) / 10, temperature)
        return found

    def macro_verilog(self, name):
        self.macro(name)
        return _existing(self.macro_dir / "verilog" / f"{name}.v", f"Verilog of {name}")

    # Models and corners

    def models_library(self):
        return _existing(self.root / "libs.tech" / "combined" / "sky130.lib.spice", "models library")

    def sections(self):
        if self._sections is None:
            path = self.models_library()
            names = []
            for line in path.read_text(errors="replace").splitlines():
                match = SECTION_LINE.match(line)
                if match:
                    names.append(match.group(1))
            if not names:
                raise KitError(f"models library {path} defines no .lib sections")
            self._sections = tuple(names)
        return self._sections

    def corners(self):
        if self._corners is None:
            self._corners = self._read_corners()
        return dict(self._corners)

    def _read_corners(self):
        if not self.cell_dir.is_dir():
            raise KitError(f"{CELL_LIBRARY} Liberty directory not found: {self.cell_dir} "
                           f"(found: {_listing(self.cell_dir.parent)})")
        sections = self.sections()
        corners = {}
        for path in sorted(self.cell_dir.glob("*.lib")):
            prefix = f"{CELL_LIBRARY}__"
            match = CORNER_FILE.fullmatch(path.name[len(prefix):]) if path.name.startswith(prefix) else None
            if match is None:
                raise KitError(f"cannot read a corner from the file name {path.name} in {self.cell_dir}")

            # Skip variants such as _ccsnoise, which repeat a corner in another model
            if match.group("variant"):
                continue

            section = match.group("section")
            if section not in PROCESS_SECTIONS or section not in sections:
                raise KitError(f"corner {match.group('corner')} asks for models section {section}, "
                               f"which is not a process section of {self.models_library()} "
                               f"(process sections: {', '.join(s for s in PROCESS_SECTIONS if s in sections)})")
            temperature = match.group("temperature")
            temperature = -float(temperature[1:]) if temperature.startswith("n") else float(temperature)
            vdd = int(match.group("volts")) + int(match.group("hundredths")) / 100
            name = match.group("corner")
            corners[name] = Corner(name, section, round(vdd, 2), temperature, path.stem)
        if not corners:
            raise KitError(f"no corner Liberty files in {self.cell_dir}")
        return corners

    def corner(self, name):
        corners = self.corners()
        try:
            return corners[name]
        except KeyError:
            raise KitError(f"unknown corner {name} (kit corners: {', '.join(corners)})") from None

    def cell_library(self, corner_name):
        corner = self.corner(corner_name)
        return _existing(self.cell_dir / f"{corner.paired_library}.lib",
                         f"{CELL_LIBRARY} Liberty of {corner.name}")
