# =============================================================================
# test_imports.py    Module graph of the lonar package
# =============================================================================

import ast

from lonar import spice

PACKAGE = spice.ROOT / "lonar"


def imports_of(path):
    """lonar modules that a file imports, at any depth of its code."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module == "lonar":
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("lonar."):
            found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("lonar.")}
    return found


def graph():
    return {path.stem: imports_of(path) for path in PACKAGE.glob("*.py")}


def reached(modules, start):
    seen, stack = set(), [start]
    while stack:
        for name in modules.get(stack.pop(), ()):
            if name not in seen:
                seen.add(name)
                stack.append(name)
    return seen


def test_no_module_imports_one_that_imports_it_back():
    modules = graph()
    assert {name for name in modules if name in reached(modules, name)} == set()


def test_model_stands_without_benches_and_decks():
    assert reached(graph(), "model") <= {"channel", "cores", "drawing", "measure", "prbs", "stimulus", "spice"}


def test_cycle_is_found():
    assert "a" in reached({"a": {"b"}, "b": {"a"}}, "a")
    assert "a" not in reached({"a": {"b"}, "b": set()}, "a")
