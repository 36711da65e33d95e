"""The package's modules import one another without a circle."""

import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "pewter_arcs"


def imports_of(path):
    """Package modules that a file imports anywhere in it, at the top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            if node.module:
                found.add(node.module.split(".")[0])
            else:
                found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("pewter_arcs."):
            found.add(node.module.split(".")[1])
    return found


def graph():
    return {path.stem: imports_of(path) for path in PACKAGE.glob("*.py")}


def circles(edges):
    """Every module that can reach itself through the imports."""
    found = []
    for start in sorted(edges):
        seen, stack = set(), list(edges.get(start, ()))
        while stack:
            name = stack.pop()
            if name == start:
                found.append(start)
                break
            if name not in seen:
                seen.add(name)
                stack.extend(edges.get(name, ()))
    return found


def test_no_module_imports_one_that_imports_it():
    assert circles(graph()) == []


def test_step_settings_sit_below_characterise_and_discover():
    edges = graph()
    assert "decks" in edges["characterise"] and "decks" in edges["discover"]
    assert "steps" not in edges["characterise"] | edges["discover"]
    assert {"characterise", "discover"} <= edges["steps"]


def test_a_circle_is_found():
    assert circles({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}) == ["a", "b", "c"]
    assert circles({"a": {"b"}, "b": set()}) == []
