"""The package's import graph."""

import ast
import graphlib
import os
import subprocess
import sys

import pytest

from yocin import ROOT

PACKAGE = ROOT / "src" / "yocin"
INIT = "__init__"        # the package itself: `import yocin`, or `from yocin import` a name that is no module


def module_sources() -> dict[str, str]:
    """Every module of the package by name, with its source text."""
    return {p.stem: p.read_text() for p in sorted(PACKAGE.glob("*.py"))}


def imports_of(name: str, source: str, modules: set[str]) -> set[str]:
    """The package's modules that one module imports, at module level and inside functions alike. A source
    that does not parse raises SyntaxError, naming the module's file: it is never skipped."""
    tree = ast.parse(source, filename=f"{name}.py")
    found = set()
    for node in ast.walk(tree):
        # take import yocin and import yocin.x
        if isinstance(node, ast.Import):
            for alias in node.names:
                top, _, rest = alias.name.partition(".")
                if top == "yocin":
                    found.add(rest.split(".")[0] if rest else INIT)
        # take from yocin import x, from yocin.x import y, and their relative forms
        elif isinstance(node, ast.ImportFrom):
            if node.level == 0:
                top, _, rest = (node.module or "").partition(".")
                if top != "yocin":
                    continue
            elif node.level == 1:
                rest = node.module or ""
            else:
                continue
            if rest:
                found.add(rest.split(".")[0])
            else:
                found.update(alias.name if alias.name in modules else INIT for alias in node.names)
    return found


def import_graph(sources: dict[str, str]) -> dict[str, set[str]]:
    """Each module with the package's modules it imports."""
    return {name: imports_of(name, text, set(sources)) for name, text in sources.items()}


def show(graph: dict[str, set[str]]) -> None:
    for name in sorted(graph):
        print(f"{name} -> {', '.join(sorted(graph[name])) or 'nothing'}", flush=True)


def cycles(graph: dict[str, set[str]]) -> list[list[str]]:
    """The strongly connected components that hold a cycle (two modules or more, or one that imports itself),
    each in name order (Tarjan's algorithm)."""
    index: dict[str, int] = {}
    low: dict[str, int] = {}
    stack: list[str] = []
    found = []

    def visit(v):
        index[v] = low[v] = len(index)
        stack.append(v)
        for w in sorted(graph.get(v, ())):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in stack:
                low[v] = min(low[v], index[w])
        # close a component at its root
        if low[v] == index[v]:
            component = []
            while not component or component[-1] != v:
                component.append(stack.pop())
            if len(component) > 1 or v in graph.get(v, ()):
                found.append(sorted(component))

    for v in sorted(graph):
        if v not in index:
            visit(v)
    return sorted(found)


def loop(graph: dict[str, set[str]], component: list[str]) -> list[str]:
    """One shortest cycle through the component's first module, ending where it starts."""
    inside, start = set(component), component[0]
    paths, seen = [[start]], set()
    while paths:
        path = paths.pop(0)
        for w in sorted(graph.get(path[-1], ())):
            if w == start:
                return path + [start]
            if w in inside and w not in seen:
                seen.add(w)
                paths.append(path + [w])
    raise ValueError(f"{component} is not strongly connected")


def check_acyclic(graph: dict[str, set[str]]) -> None:
    """Fail naming every cycle's modules and one loop through them."""
    found = cycles(graph)
    if found:
        raise AssertionError("; ".join(f"import cycle among {', '.join(c)}: {' -> '.join(loop(graph, c))}"
                                       for c in found))


def test_package_has_no_import_cycle():
    graph = import_graph(module_sources())
    show(graph)
    # count the imports inside functions too: cli takes its subcommands there
    assert "jobs" in graph["cli"]
    check_acyclic(graph)


def test_folders_and_session_sit_below_jobs_and_nominal():
    graph = import_graph(module_sources())
    assert graph["folders"] <= {INIT}
    assert "nominal" not in graph["session"] and "jobs" not in graph["nominal"]


def test_imports_found_at_every_level_and_in_every_form():
    source = "\n".join([
        "import os",
        "import yocin",
        "import yocin.a",
        "import yocin.b as bee",
        "from yocin import ROOT, c",
        "from yocin.d import thing",
        "from . import e",
        "from .f import g",
        "from os.path import join",
        "def run():",
        "    from yocin import h",
        "class K:",
        "    def m(self):",
        "        import yocin.i",
    ])
    modules = set("abcdefghij")
    assert imports_of("x", source, modules) == {INIT, "a", "b", "c", "d", "e", "f", "h", "i"}


def test_cycle_fails_naming_its_modules():
    graph = {"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a", "c"}}
    assert cycles(graph) == [["a", "b", "c"]]
    with pytest.raises(AssertionError) as e:
        check_acyclic(graph)
    print(e.value)
    assert str(e.value) == "import cycle among a, b, c: a -> b -> c -> a"


def test_acyclic_graph_passes():
    graph = {"a": {"b", "c"}, "b": {"c"}, "c": set(), "d": {"a", "c", "outside"}}
    assert cycles(graph) == []
    check_acyclic(graph)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_two_module_cycle_found_in_either_order(order):
    graph = {}
    for name in order:
        graph[name] = {"b" if name == "a" else "a"}
    assert cycles(graph) == [["a", "b"]]
    with pytest.raises(AssertionError, match=r"^import cycle among a, b: a -> b -> a$"):
        check_acyclic(graph)


def test_module_importing_itself_is_a_cycle():
    with pytest.raises(AssertionError, match=r"^import cycle among a: a -> a$"):
        check_acyclic({"a": {"a", "b"}, "b": set()})


def test_garbled_module_fails_loudly():
    sources = {"good": "from yocin import bad\n", "bad": "def broken(:\n    pass\n"}
    with pytest.raises(SyntaxError, match=r"bad\.py"):
        import_graph(sources)


IMPORT_IN_ORDER = """
import importlib
import sys

def loaded():
    return {m for m in sys.modules if m == "yocin" or m.startswith("yocin.")}

for name in sys.argv[1:]:
    before = loaded()
    module = importlib.import_module(name)
    if name == "yocin":
        print(f"yocin from {module.__file__}", flush=True)
    new = sorted(loaded() - before)
    print(f"import {name}: {', '.join(new) or 'already imported'}", flush=True)
"""


def test_every_module_imports_with_its_importers_first():
    graph = import_graph(module_sources())
    # order each module before the modules it imports, the order in which a cycle would bite
    order = list(reversed(list(graphlib.TopologicalSorter(graph).static_order())))
    # leave out __main__: importing it runs the command line
    names = ["yocin" if m == INIT else f"yocin.{m}" for m in order if m != "__main__"]
    print("order:", ", ".join(names), flush=True)
    path = os.pathsep.join(filter(None, [str(PACKAGE.parent), os.environ.get("PYTHONPATH")]))
    run = subprocess.run([sys.executable, "-c", IMPORT_IN_ORDER, *names], cwd=ROOT, capture_output=True, text=True,
                         env=dict(os.environ, PYTHONPATH=path), timeout=120)
    print(run.stdout, end="")
    assert run.returncode == 0, run.stderr
    assert f"yocin from {PACKAGE / '__init__.py'}" in run.stdout
    assert [ln.split(":")[0] for ln in run.stdout.splitlines() if ln.startswith("import ")] == \
        [f"import {n}" for n in names]
