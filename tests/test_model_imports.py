import ast
from pathlib import Path

import pytest

MODEL = Path(__file__).resolve().parent.parent / "model"


def model_imports(path):
    """Modules of the model package that a file imports, at any depth of its code."""
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module == "model":
            names |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("model."):
            names.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            names |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("model.")}
    return names


def cycle(graph):
    """One import circle of the graph as a list of modules, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for other in sorted(graph.get(name, ())):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other, trail + [other])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_model_package_has_no_import_circle():
    graph = {path.stem: model_imports(path) for path in MODEL.glob("*.py")}
    assert "budget" in graph and "rails" in graph["budget"]
    assert cycle(graph) is None


@pytest.mark.parametrize("graph, expected", [
    ({"budget": {"rails"}, "rails": {"budget"}}, ["budget", "rails", "budget"]),
    ({"rails": {"budget"}, "budget": {"rails"}}, ["budget", "rails", "budget"]),
    ({"budget": {"rails", "burst"}, "rails": {"burst"}, "burst": set()}, None),
])
def test_cycle_finds_a_circle_of_two(graph, expected):
    assert cycle(graph) == expected


def test_function_level_import_counts(tmp_path):
    path = tmp_path / "rails.py"
    path.write_text("import numpy\n\ndef ripple():\n    from model.budget import launch\n")
    assert model_imports(path) == {"budget"}
