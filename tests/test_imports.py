"""Import layers of the package: no module imports one that imports it back"""

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "src" / "lullclock"
CASES = Path(__file__).parent / "cases" / "imports"


def module_name(path, top):
    parts = path.relative_to(top.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def import_graph(top):
    """Map each module under TOP to the modules under TOP it imports, function-local imports included"""
    modules = {module_name(path, top): path for path in sorted(top.rglob("*.py"))}
    graph = {}
    for name, path in modules.items():
        package = name if path.name == "__init__.py" else name.rpartition(".")[0]
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                found.update(alias.name for alias in node.names)
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    parts = package.split(".")
                    base = ".".join(parts[:len(parts) - node.level + 1] + ([node.module] if node.module else []))
                for alias in node.names:
                    whole = f"{base}.{alias.name}"
                    found.add(whole if whole in modules else base)
        graph[name] = sorted(target for target in found if target in modules and target != name)
    return graph


def circles(graph):
    """Return each import circle once, as the modules along it from its least name"""
    found = set()

    def walk(name, path):
        for target in graph[name]:
            if target in path:
                circle = path[path.index(target):]
                start = circle.index(min(circle))
                found.add(tuple(circle[start:] + circle[:start]))
            elif target not in done:
                walk(target, path + [target])
        done.add(name)

    done = set()
    for name in sorted(graph):
        if name not in done:
            walk(name, [name])
    return sorted(found)


def test_package_has_no_import_circle():
    graph = import_graph(PACKAGE)
    print(f"read {len(graph)} modules of {PACKAGE.name}")
    assert "lullclock.pareto" in graph and "lullclock.trials" in graph["lullclock.pareto"]
    assert circles(graph) == []


def test_function_local_circle_is_found():
    graph = import_graph(CASES / "circle")
    print(f"circle case: {graph}")
    assert circles(graph) == [("circle.inner.loop", "circle.report")]


def test_layered_package_has_no_circle():
    graph = import_graph(CASES / "layered")
    print(f"layered case: {graph}")
    assert graph["layered.loop"] == ["layered.ranking", "layered.report"]
    assert circles(graph) == []


def test_garbled_module_fails():
    with pytest.raises(SyntaxError):
        import_graph(CASES / "garbled")
