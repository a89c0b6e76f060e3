"""The package's imports run one way: measurement, stimulus and the model below the benches."""

import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "kuntap"

# modules that a bench builds on; none of them may import a bench
BELOW = {"bands", "calibration", "measure", "model", "netlist", "spice", "stimulus", "waves"}


def imports(path):
    """Modules of the package that a file imports, at the top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            if node.module:
                found.add(node.module.split(".")[0])
            else:
                found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("kuntap"):
            parts = node.module.split(".")
            found.update([parts[1]] if len(parts) > 1 else [alias.name for alias in node.names])
    return found


def graph():
    return {path.stem: imports(path) for path in PACKAGE.glob("*.py") if path.stem != "__init__"}


def cycle(edges):
    """One import circle as a list of modules, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for other in sorted(edges.get(name, ())):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other, trail + [other])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(edges):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_the_reader_sees_relative_and_absolute_imports(tmp_path):
    source = tmp_path / "bench.py"
    source.write_text("from . import model, spice\nfrom .waves import read_wrdata\n"
                      "def run():\n    from kuntap import line\n    from kuntap.measure import crossings\n")
    assert imports(source) == {"model", "spice", "waves", "line", "measure"}


def test_a_circle_is_found():
    assert cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert cycle({"a": {"b"}, "b": set(), "c": {"a", "b"}}) is None


def test_no_import_circle_in_the_package():
    edges = graph()
    assert {"model", "calibration", "loop", "line"} <= set(edges)
    assert cycle(edges) is None


def test_the_model_side_imports_no_bench():
    edges = graph()
    for name in BELOW:
        assert edges[name] <= BELOW, f"{name} imports {sorted(edges[name] - BELOW)}"
