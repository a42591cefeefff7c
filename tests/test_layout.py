"""Import floors of the drat package"""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).parent.parent / "drat"

# Each module may import modules on lower floors only; the helpers of floor 1 may import each other
FLOORS = {
    "kit": 1, "header": 1, "netlist": 1, "compile": 1, "cut": 1, "stimulus": 1, "ngspice": 1, "search": 1,
    "table": 1, "numerics": 1, "liberty": 1, "measure": 1, "reference": 1, "chain": 1, "sample": 1, "pending": 1,
    "macro": 2, "limits": 2, "kit_check": 2,
    "capture": 3,
    "constraints": 4,
    "read_arcs": 5, "capacitance": 5, "setup_hold": 5, "constraint_replay": 5, "behaviour": 5, "report": 5,
    "step_study": 5, "history": 5,
    "replay": 6, "capacitance_study": 6, "chain_study": 6,
    "flow": 7, "capture_study": 7,
    "cli": 8,
}


def imports(source, package="drat"):
    """[(module, at top level)] of the package's modules that a source imports."""
    tree = ast.parse(source)
    top = {id(node) for node in tree.body}
    found = []
    for node in ast.walk(tree):
        names = []
        if isinstance(node, ast.ImportFrom):
            if node.level == 1 and node.module is None:
                names = [alias.name for alias in node.names]
            elif node.level == 1:
                names = [node.module.split(".")[0]]
            elif node.module and node.module.split(".")[0] == package:
                parts = node.module.split(".")
                names = [parts[1]] if len(parts) > 1 else [alias.name for alias in node.names]
        elif isinstance(node, ast.Import):
            names = [alias.name.split(".")[1] for alias in node.names
                     if alias.name.startswith(package + ".")]
        found += [(name, id(node) in top) for name in names]
    return found


def graph(folder=PACKAGE):
    modules = {path.stem: path for path in sorted(folder.glob("*.py")) if path.stem != "__init__"}
    return {name: imports(path.read_text()) for name, path in modules.items()}


def faults(edges, floors=FLOORS):
    """Every breach of the floors: an unlisted module, an import inside a function, an import that runs up or
    sideways, and a loop among the helpers."""
    found = []
    for name in sorted(set(edges) ^ set(floors)):
        found.append(f"{name} is {'not on a floor' if name in edges else 'on a floor but not in the package'}")
    for name, targets in sorted(edges.items()):
        for target, at_top in targets:
            if not at_top:
                found.append(f"{name} imports {target} inside a function")
            if name not in floors or target not in floors:
                continue
            if floors[target] > floors[name] or (floors[target] == floors[name] and floors[name] != 1):
                found.append(f"{name} (floor {floors[name]}) imports {target} (floor {floors[target]})")

    # Look for a loop among the modules of one floor
    def visit(name, path):
        for target, _ in edges.get(name, []):
            if target in path:
                found.append("loop " + " -> ".join(path[path.index(target):] + [target]))
            elif floors.get(target) == floors.get(name):
                visit(target, path + [target])
    for name in sorted(edges):
        visit(name, [name])
    return sorted(set(found))


def test_package_keeps_its_floors():
    edges = graph()
    for name, targets in sorted(edges.items()):
        print(f"{name} (floor {FLOORS.get(name)}): {', '.join(sorted({target for target, _ in targets})) or '-'}")
    assert faults(edges) == []


def test_import_that_runs_up_or_sideways_is_found():
    edges = {"macro": [("kit", True)], "kit": [], "replay": [("macro", True)], "read_arcs": [("replay", True)]}
    floors = {"kit": 1, "macro": 2, "replay": 5, "read_arcs": 5}
    assert faults(edges, floors) == ["read_arcs (floor 5) imports replay (floor 5)"]
    edges["macro"].append(("replay", True))
    assert "macro (floor 2) imports replay (floor 5)" in faults(edges, floors)


def test_import_inside_a_function_is_found():
    source = "from . import kit\n\n\ndef run():\n    from .replay import Replay\n    return Replay\n"
    assert imports(source) == [("kit", True), ("replay", False)]
    assert faults({"macro": imports(source), "kit": [], "replay": []}, {"kit": 1, "macro": 2, "replay": 5}) == [
        "macro (floor 2) imports replay (floor 5)", "macro imports replay inside a function"]


def test_loop_among_helpers_and_unlisted_module_are_found():
    edges = {"cut": [("netlist", True)], "netlist": [("cut", True)], "extra": []}
    found = faults(edges, {"cut": 1, "netlist": 1})
    assert "extra is not on a floor" in found
    assert "loop cut -> netlist -> cut" in found and "loop netlist -> cut -> netlist" in found


@pytest.mark.parametrize("source", ["from drat.macro import Macro\n", "import drat.macro\n", "from drat import macro\n",
                                    "from .macro import Macro\n", "from . import macro\n"])
def test_every_spelling_of_an_import_is_read(source):
    assert imports(source) == [("macro", True)]


def test_garbled_module_fails():
    with pytest.raises(SyntaxError):
        imports("from . import (\n")
