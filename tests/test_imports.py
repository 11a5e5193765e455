"""Imports between the modules of the package"""

import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "icecap"


def module_name(path):
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(path, modules):
    """The package's modules that a file imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module:
            names = [node.module] + [f"{node.module}.{alias.name}" for alias in node.names]
        else:
            continue
        found |= {name for name in names if name in modules}
    return found


def graph():
    paths = sorted(PACKAGE.rglob("*.py"))
    modules = {module_name(path) for path in paths}
    return {module_name(path): imported(path, modules) - {module_name(path)} for path in paths}


def circle(edges):
    """One chain of imports that returns to its start, or None."""
    state = {}

    def visit(node, chain):
        state[node] = "open"
        for target in sorted(edges.get(node, ())):
            if state.get(target) == "open":
                return chain[chain.index(target):] + [target]
            if target not in state:
                found = visit(target, chain + [target])
                if found:
                    return found
        state[node] = "done"
        return None

    for node in sorted(edges):
        if node not in state:
            found = visit(node, [node])
            if found:
                return found
    return None


def test_no_module_imports_itself_through_others():
    edges = graph()
    print(f"{len(edges)} modules, {sum(len(targets) for targets in edges.values())} imports")
    found = circle(edges)
    assert found is None, " -> ".join(found)


def test_the_sizer_does_not_take_the_command_line_parser():
    assert "icecap.cli" not in graph()["icecap.size"]


def test_a_circle_is_found_in_either_order():
    assert circle({"a": {"b"}, "b": {"a"}}) in (["a", "b", "a"], ["b", "a", "b"])
    assert circle({"b": {"a"}, "a": {"b"}}) in (["a", "b", "a"], ["b", "a", "b"])
    assert circle({"a": {"b"}, "b": {"c"}, "c": set()}) is None
