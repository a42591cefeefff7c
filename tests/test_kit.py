"""Kit reader tests"""

import pytest

from drat.kit import MACROS, Corner, Kit, KitError, lef_area

CELL_LIBRARY_DIR = ("libs.ref", "sky130_fd_sc_hd", "lib")


@pytest.fixture(scope="module")
def kit():
    return Kit()


def small_kit(root, sections=("tt", "ss", "ff"), libraries=("tt_025C_1v80",)):
    """Write a kit tree that holds only a models library and empty corner Liberty files."""
    models = root / "libs.tech" / "combined" / "sky130.lib.spice"
    models.parent.mkdir(parents=True)
    models.write_text("".join(f"* {name} corner\n.lib {name}\n.endl {name}\n\n" for name in sections))
    cells = root.joinpath(*CELL_LIBRARY_DIR)
    cells.mkdir(parents=True)
    for name in libraries:
        (cells / f"sky130_fd_sc_hd__{name}.lib").write_text("")
    return Kit(root)


# Macros

def test_macro_table():
    assert len(MACROS) == 4
    for macro in MACROS.values():
        assert macro.words * macro.bits == macro.rows * macro.columns
        assert macro.bits * macro.column_mux == macro.columns
    assert MACROS["sky130_sram_2kbyte_1rw1r_32x512_8"].column_mux == 4
    assert MACROS["sram_1rw1r_32_256_8_sky130"].supplies == ("vdd", "gnd")


def test_every_macro_found(kit):
    for name, macro in MACROS.items():
        assert kit.macro(name) is macro
        netlist = kit.macro_netlist(name)
        assert kit.macro_liberty(name).name == f"{name}_TT_1p8V_25C.lib"
        verilog = kit.macro_verilog(name).read_text()
        assert f"module {name}" in verilog

        # Check the supply pins against the end of the top subcircuit's port list
        header = next(line for line in netlist.read_text().splitlines()
                      if line.lower().startswith(f".subckt {name.lower()} "))
        assert tuple(header.split()[-2:]) == macro.supplies


def test_unknown_macro(kit):
    with pytest.raises(KitError, match="unknown macro nokit .*sky130_sram_1kbyte_1rw1r_32x256_8"):
        kit.macro("nokit")
    with pytest.raises(KitError, match="unknown macro nokit"):
        kit.macro_netlist("nokit")


def test_missing_macro_file(tmp_path):
    kit = small_kit(tmp_path / "sky130A")
    name = "sky130_sram_1kbyte_1rw1r_32x256_8"
    with pytest.raises(KitError, match=f"netlist of {name} not found: .*{name}.spice \\(found: directory missing\\)"):
        kit.macro_netlist(name)
    lib = tmp_path / "sky130A" / "libs.ref" / "sky130_sram_macros" / "lib"
    lib.mkdir(parents=True)
    (lib / f"{name}_SS_1p8V_25C.lib").write_text("")
    with pytest.raises(KitError, match=f"Liberty of {name} not found: .*found: {name}_SS_1p8V_25C.lib"):
        kit.macro_liberty(name)
    with pytest.raises(KitError, match=f"Verilog of {name} not found"):
        kit.macro_verilog(name)


# Kit root

def test_missing_kit(tmp_path, kit):
    with pytest.raises(KitError, match=r"kit nokit not found at .*nokit \(found in .*sky130A"):
        Kit(kit.root.parent / "nokit")
    with pytest.raises(KitError, match="kit nokit not found"):
        Kit(tmp_path / "nokit")


def test_kit_from_environment(monkeypatch, kit):
    monkeypatch.setenv("PDK_ROOT", str(kit.root.parent))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="kit nokit not found"):
        Kit()
    monkeypatch.setenv("PDK", kit.root.name)
    assert Kit().root == kit.root


# Corners

def test_sections(kit):
    sections = kit.sections()
    for name in ("tt", "ss", "ff", "sf", "fs"):
        assert name in sections


@pytest.mark.parametrize("corner", [
    Corner("tt_025C_1v80", "tt", 1.80, 25.0, "sky130_fd_sc_hd__tt_025C_1v80"),
    Corner("ss_100C_1v60", "ss", 1.60, 100.0, "sky130_fd_sc_hd__ss_100C_1v60"),
    Corner("ff_n40C_1v95", "ff", 1.95, -40.0, "sky130_fd_sc_hd__ff_n40C_1v95"),
    Corner("ss_n40C_1v60", "ss", 1.60, -40.0, "sky130_fd_sc_hd__ss_n40C_1v60"),
    Corner("ff_100C_1v95", "ff", 1.95, 100.0, "sky130_fd_sc_hd__ff_100C_1v95"),
])
def test_corner_table(kit, corner):
    assert kit.corners()[corner.name] == corner
    assert kit.corner(corner.name) == corner
    assert kit.cell_library(corner.name).name == f"{corner.paired_library}.lib"


def test_variants_are_not_corners(kit):
    assert not any("ccsnoise" in name for name in kit.corners())
    assert all(corner.section in kit.sections() for corner in kit.corners().values())


def test_unknown_corner(kit):
    with pytest.raises(KitError, match="unknown corner nokit .*tt_025C_1v80"):
        kit.corner("nokit")
    with pytest.raises(KitError, match="unknown corner nokit"):
        kit.cell_library("nokit")


def test_corner_parsing(tmp_path):
    kit = small_kit(tmp_path / "sky130A",
                    libraries=("tt_025C_1v80", "ss_n40C_1v28", "ff_100C_1v95_ccsnoise"))
    assert kit.corners() == {
        "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.80, 25.0, "sky130_fd_sc_hd__tt_025C_1v80"),
        "ss_n40C_1v28": Corner("ss_n40C_1v28", "ss", 1.28, -40.0, "sky130_fd_sc_hd__ss_n40C_1v28"),
    }


def test_corner_section_not_in_models(tmp_path):
    kit = small_kit(tmp_path / "sky130A", sections=("tt",), libraries=("tt_025C_1v80", "ss_100C_1v60"))
    with pytest.raises(KitError, match="corner ss_100C_1v60 asks for models section ss, .*process sections: tt"):
        kit.corners()


def test_corner_section_not_a_process(tmp_path):
    kit = small_kit(tmp_path / "sky130A", sections=("tt", "nokit"), libraries=("nokit_025C_1v80",))
    with pytest.raises(KitError, match="models section nokit"):
        kit.corners()


def test_garbled_corner_file_name(tmp_path):
    kit = small_kit(tmp_path / "sky130A", libraries=("tt_025C_1v80", "tt_warm_1v80"))
    with pytest.raises(KitError, match="cannot read a corner from the file name sky130_fd_sc_hd__tt_warm_1v80.lib"):
        kit.corners()


def test_no_corners(tmp_path):
    kit = small_kit(tmp_path / "sky130A", libraries=())
    with pytest.raises(KitError, match="no corner Liberty files"):
        kit.corners()


def test_models_library_without_sections(tmp_path):
    kit = small_kit(tmp_path / "sky130A", sections=())
    with pytest.raises(KitError, match="defines no .lib sections"):
        kit.sections()


def test_missing_models_library(tmp_path):
    root = tmp_path / "sky130A"
    root.mkdir()
    kit = Kit(root)
    with pytest.raises(KitError, match="models library not found: .*sky130.lib.spice"):
        kit.models_library()
    with pytest.raises(KitError, match="sky130_fd_sc_hd Liberty directory not found"):
        kit.corners()


def test_missing_cell_library(tmp_path):
    kit = small_kit(tmp_path / "sky130A")
    assert kit.corner("tt_025C_1v80").vdd == 1.80
    kit.cell_dir.joinpath("sky130_fd_sc_hd__tt_025C_1v80.lib").unlink()
    with pytest.raises(KitError, match="sky130_fd_sc_hd Liberty of tt_025C_1v80 not found"):
        kit.cell_library("tt_025C_1v80")


def test_macro_libraries_read_their_corners(kit, tmp_path):
    found = {path.name: condition for path, condition in kit.macro_libraries("sram_1rw1r_32_256_8_sky130").items()}
    assert found["sram_1rw1r_32_256_8_sky130_TT_1p8V_100C.lib"] == ("tt", 1.8, 100.0)
    assert found["sram_1rw1r_32_256_8_sky130_SS_1p8V_25C.lib"] == ("ss", 1.8, 25.0)
    first = {path.name for path in kit.macro_libraries("sky130_sram_1kbyte_1rw1r_32x256_8")}
    assert first == {"sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib"}


def test_macro_library_with_unreadable_corner_fails(tmp_path):
    small = small_kit(tmp_path / "nokit")
    folder = small.macro_dir / "lib"
    folder.mkdir(parents=True)
    (folder / "sky130_sram_1kbyte_1rw1r_32x256_8_TT_1v8_25C.lib").write_text("")
    with pytest.raises(KitError, match="cannot read a corner"):
        small.macro_libraries("sky130_sram_1kbyte_1rw1r_32x256_8")


# Macro area from the LEF

LEF = """MACRO {name}
   CLASS BLOCK ;
   SIZE {size} ;
END {name}
"""


def test_area_is_the_lef_size_with_every_decimal():
    assert Kit().macro_area("sky130_sram_1kbyte_1rw1r_32x256_8") == "190712.55"
    assert lef_area(LEF.format(name="m", size="479.78 BY 397.5"), "m") == "190712.55"
    assert lef_area(LEF.format(name="m", size="400 BY 500"), "m") == "200000"


@pytest.mark.parametrize("text", [LEF.format(name="other", size="1 BY 2"), LEF.format(name="m", size="1 BY x"),
                                  LEF.format(name="m", size="0 BY 2"), LEF.format(name="m", size="1 BY 2 ;\n SIZE 3 BY 4"),
                                  "MACRO m\nEND m\n"])
def test_garbled_or_missing_lef_size_fails(text):
    with pytest.raises(KitError):
        print(lef_area(text, "m"))
