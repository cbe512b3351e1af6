import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "figtox"


def module_name(path, root=ROOT):
    parts = path.relative_to(root).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(path, package=PACKAGE):
    """(figtox modules imported at the top level, lines of imports inside a function or class)."""
    tree = ast.parse(path.read_text())
    top, nested = set(), []
    known = {module_name(other, package.parent) for other in package.rglob("*.py")}

    def targets(node):
        if isinstance(node, ast.Import):
            return [alias.name for alias in node.names]
        if node.module is None or not node.module.startswith("figtox"):
            return [node.module or ""]
        # a name imported from a package may itself be a module
        return [f"{node.module}.{alias.name}" if f"{node.module}.{alias.name}" in known else node.module for alias in node.names]

    for node in tree.body:
        if isinstance(node, (ast.Import, ast.ImportFrom)):
            top |= {name for name in targets(node) if name.startswith("figtox")}
    for node in ast.walk(tree):
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            nested += [inner.lineno for inner in ast.walk(node) if isinstance(inner, (ast.Import, ast.ImportFrom))]
    return top, nested


def graph(package=PACKAGE):
    return {module_name(path, package.parent): imports(path, package)[0] for path in sorted(package.rglob("*.py"))}


def cycles(edges):
    """Every import circle, each as the list of modules around it, found by depth-first search."""
    found, state = [], {}

    def visit(module, stack):
        state[module] = "open"
        stack.append(module)
        for other in sorted(edges.get(module, ())):
            if other not in edges:
                continue
            if state.get(other) == "open":
                found.append(stack[stack.index(other):] + [other])
            elif other not in state:
                visit(other, stack)
        stack.pop()
        state[module] = "done"

    for module in sorted(edges):
        if module not in state:
            visit(module, [])
    return found


def test_no_import_circle_inside_figtox():
    assert cycles(graph()) == []


def test_no_import_inside_a_function():
    nested = {module_name(path): lines for path in PACKAGE.rglob("*.py") if (lines := imports(path)[1])}
    assert nested == {}


@pytest.mark.parametrize("edges, circle", [
    ({"a": {"b"}, "b": {"a"}}, ["a", "b", "a"]),
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}}, ["a", "b", "c", "a"]),
    ({"c": {"a"}, "a": {"b"}, "b": {"c"}}, ["a", "b", "c", "a"]),
])
def test_a_circle_is_found_whichever_module_starts_it(edges, circle):
    assert cycles(edges) == [circle]


def test_a_chain_and_a_shared_import_are_no_circle():
    assert cycles({"a": {"b", "c"}, "b": {"c"}, "c": set()}) == []


def test_a_circle_written_to_files_is_found(tmp_path):
    package = tmp_path / "figtox"
    (package / "left").mkdir(parents=True)
    (package / "__init__.py").write_text("")
    (package / "left" / "__init__.py").write_text("")
    (package / "left" / "one.py").write_text("from figtox.left import two\n")
    (package / "left" / "two.py").write_text("import os\n\nfrom figtox.left.one import VALUE\n")
    assert cycles(graph(package)) == [["figtox.left.one", "figtox.left.two", "figtox.left.one"]]
