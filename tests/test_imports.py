"""Import graph of the package"""

import ast
from collections import deque
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "siksize"

# Layers from the top down, each named by its module or package under siksize; the last is siksize/__init__.py.
# A module may import modules of its own layer and of the layers below it. lut sits above spice because it runs
# its sweeps through spice's pool.
LAYERS = ("__main__", "cli", "size", "noise", "views", "netlist", "draw", "corners", "lut", "spice", "kit", "config", "siksize")


class ImportGraphError(Exception):
    pass


def module_name(path, root):
    """The dotted name of a source file under the package folder root."""
    parts = list(Path(path).relative_to(Path(root).parent).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def resolve(module, level, package, where, line):
    """The absolute name of the module that an import statement names."""
    if level == 0:
        return module
    parts = package.split(".")
    if level - 1 >= len(parts):
        raise ImportGraphError(f"{where}, line {line}: the relative import climbs above the package")
    base = ".".join(parts[:len(parts) - (level - 1)])
    return f"{base}.{module}" if module else base


def imports_of(source, name, is_package, modules, where):
    """Each module of the package that the source imports, at module level or inside a function, with its first line."""
    try:
        tree = ast.parse(source, filename=str(where))
    except (SyntaxError, ValueError) as error:
        raise ImportGraphError(f"{where} can't be parsed: {error}") from None
    package = name if is_package else name.rpartition(".")[0]
    found = {}
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = resolve(node.module, node.level, package, where, node.lineno)
            targets = [f"{base}.{alias.name}" if f"{base}.{alias.name}" in modules else base for alias in node.names]
        else:
            continue

        # Keep the package's own modules, and refuse a name that is none of them
        for target in targets:
            if target.split(".")[0] != "siksize":
                continue
            if target not in modules:
                raise ImportGraphError(f"{where}, line {node.lineno}: {target} is no module of the package")
            found.setdefault(target, node.lineno)
    return found


def import_graph(root):
    """Each module under the package folder root, with the modules that it imports and the line of each import."""
    paths = sorted(Path(root).rglob("*.py"))
    if not paths:
        raise ImportGraphError(f"{root} holds no Python modules")
    names = {module_name(path, root): path for path in paths}
    graph = {}
    for name, path in names.items():
        where = path.relative_to(Path(root).parent)
        graph[name] = imports_of(path.read_text(), name, path.name == "__init__.py", names, where)
    return graph


def circle_through(graph, start, members):
    """The shortest chain of imports from start back to start inside one group of modules."""
    previous = {}
    queue = deque([start])
    while queue:
        node = queue.popleft()
        for target in sorted(graph.get(node, ())):
            if target == start:
                chain = [node]
                while chain[-1] != start:
                    chain.append(previous[chain[-1]])
                return [*reversed(chain), start]
            if target in members and target not in previous:
                previous[target] = node
                queue.append(target)
    raise ImportGraphError(f"no chain of imports leads from {start} back to it")


def circles(graph):
    """One circle through each group of modules that import one another, directly or through a chain."""
    index, lowest, stack, on_stack, groups = {}, {}, [], set(), []

    # Find the strongly connected groups (Tarjan)
    def visit(node):
        index[node] = lowest[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for target in sorted(graph.get(node, ())):
            if target not in index:
                visit(target)
                lowest[node] = min(lowest[node], lowest[target])
            elif target in on_stack:
                lowest[node] = min(lowest[node], index[target])
        if lowest[node] == index[node]:
            group = set()
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.add(member)
                if member == node:
                    break
            groups.append(group)

    for node in sorted(graph):
        if node not in index:
            visit(node)

    # Keep the groups that hold a circle, a module that imports itself included
    found = []
    for group in groups:
        start = min(group)
        if len(group) > 1 or start in graph.get(start, ()):
            found.append(circle_through(graph, start, group))
    return sorted(found)


def layer_of(name, layers=LAYERS):
    parts = name.split(".")
    key = parts[1] if len(parts) > 1 else parts[0]
    if key not in layers:
        raise ImportGraphError(f"{name} belongs to no layer; give {key} its place in LAYERS")
    return layers.index(key)


def upward(graph, layers=LAYERS):
    """Each import that runs from a module to one of a higher layer."""
    found = []
    for name in sorted(graph):
        for target, line in sorted(graph[name].items()):
            if layer_of(target, layers) < layer_of(name, layers):
                found.append(f"{name} imports {target} on line {line}, which lies above it")
    return found


def describe(circle, graph):
    steps = [f"{name} imports {target} (line {graph[name][target]})" for name, target in zip(circle, circle[1:])]
    return ", ".join(steps)


def write_package(root, files):
    """A made-up package of the given sources under root; returns its folder."""
    for name, text in files.items():
        path = root / "siksize" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root / "siksize"


# The package itself

@pytest.fixture(scope="module")
def graph():
    found = import_graph(PACKAGE)
    count = sum(len(targets) for targets in found.values())
    print(f"parsed {len(found)} modules of {PACKAGE} with {count} imports of the package's own modules")
    return found


def test_graph_holds_the_function_level_imports(graph):
    print("checking that imports inside functions reach the graph (cli imports the sizing flow in size())")
    assert "siksize.size.flow" in graph["siksize.cli"]
    assert "siksize.draw.layout" in graph["siksize.size.candidate"]


def test_no_module_imports_one_that_imports_it_back(graph):
    print("checking every module for a chain of imports that leads back to it")
    found = circles(graph)
    for circle in found:
        print(f"circle: {describe(circle, graph)}")
    assert not found, "import circles: " + "; ".join(" -> ".join(circle) for circle in found)


def test_imports_run_down_the_layers(graph):
    print(f"checking every import against the layers {' > '.join(LAYERS)}")
    found = upward(graph)
    for line in found:
        print(f"upward: {line}")
    assert not found, "imports that run upward:\n" + "\n".join(found)


# The checks on made-up graphs

def test_two_modules_that_import_each_other_are_a_circle():
    print("checking a made-up circle of two modules")
    assert circles({"a": ["b"], "b": ["a"], "c": ["a"]}) == [["a", "b", "a"]]


def test_three_modules_in_a_ring_are_a_circle():
    print("checking a made-up circle of three modules, with a clean branch beside it")
    assert circles({"a": ["b", "d"], "b": ["c"], "c": ["a"], "d": []}) == [["a", "b", "c", "a"]]


def test_module_that_imports_itself_is_a_circle():
    print("checking a made-up module that imports itself")
    assert circles({"a": ["a"]}) == [["a", "a"]]


def test_clean_chain_has_no_circle():
    print("checking a made-up chain and a diamond without a circle")
    assert circles({"a": ["b"], "b": ["c"], "c": []}) == []
    assert circles({"a": ["b", "c"], "b": ["d"], "c": ["d"], "d": []}) == []


def test_separate_circles_are_each_named():
    print("checking two made-up circles that share no module")
    assert circles({"a": ["b"], "b": ["a"], "c": ["d"], "d": ["e"], "e": ["c"]}) == [["a", "b", "a"], ["c", "d", "e", "c"]]


def test_import_up_the_layers_is_reported():
    print("checking a made-up import from kit up to draw, and one down from size to kit")
    found = upward({"siksize.kit": {"siksize.draw.devices": 7}, "siksize.size.flow": {"siksize.kit": 3}})
    assert found == ["siksize.kit imports siksize.draw.devices on line 7, which lies above it"]


def test_module_of_no_layer_fails():
    print("checking that a module outside the layers fails the check")
    with pytest.raises(ImportGraphError, match="siksize.extra belongs to no layer"):
        upward({"siksize.extra": {"siksize.kit": 1}})


# The parser on made-up packages

def test_function_level_and_relative_imports_are_found(tmp_path):
    root = write_package(tmp_path, {
        "__init__.py": "",
        "kit.py": "",
        "draw/__init__.py": "",
        "draw/layout.py": "from .. import kit\n",
        "size/__init__.py": "",
        "size/flow.py": "import os\n\n\ndef area():\n    from ..draw import layout\n    return layout\n",
    })
    found = import_graph(root)
    print(f"parsed a made-up package: {found}")
    assert found["siksize.size.flow"] == {"siksize.draw.layout": 5}
    assert found["siksize.draw.layout"] == {"siksize.kit": 1}


def test_circle_through_a_function_level_import_is_found(tmp_path):
    root = write_package(tmp_path, {
        "__init__.py": "",
        "size.py": "from .verify import sizing_text\n",
        "verify.py": "def deck():\n    from .size import OFFSET_DECK\n    return OFFSET_DECK\n",
    })
    found = import_graph(root)
    print(f"parsed a made-up package with a circle: {found}")
    assert circles(found) == [["siksize.size", "siksize.verify", "siksize.size"]]


def test_garbled_source_fails(tmp_path):
    root = write_package(tmp_path, {"__init__.py": "", "kit.py": "", "cli.py": "from . import (kit\n"})
    print("parsing a made-up package with a garbled module")
    with pytest.raises(ImportGraphError, match="cli.py can't be parsed"):
        import_graph(root)


def test_import_of_a_missing_module_fails(tmp_path):
    root = write_package(tmp_path, {"__init__.py": "", "cli.py": "from siksize.gone import run\n"})
    print("parsing a made-up package that imports a module it lacks")
    with pytest.raises(ImportGraphError, match="siksize.gone is no module"):
        import_graph(root)


def test_empty_package_fails(tmp_path):
    (tmp_path / "siksize").mkdir()
    print("parsing an empty made-up package")
    with pytest.raises(ImportGraphError, match="no Python modules"):
        import_graph(tmp_path / "siksize")
