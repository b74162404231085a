"""Package structure"""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "colser"

# Subpackages a module may not import, by its own subpackage ("" is the top)
BARRED = {"": {"layout", "views", "benches"}, "layout": {"views", "benches"}, "views": {"benches"}, "benches": set()}


def module_name(path, root):
    parts = list(path.relative_to(root.parent).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def imports(path, root):
    """Modules of the package that one file imports, anywhere in its body."""
    name = module_name(path, root)
    package = name if path.name == "__init__.py" else name.rsplit(".", 1)[0]
    modules = {module_name(p, root) for p in root.rglob("*.py")}
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                base = ".".join(package.split(".")[:len(package.split(".")) - node.level + 1] + ([base] if base else []))
            found.add(base)
            found.update(f"{base}.{alias.name}" for alias in node.names)
    return {module for module in found if module in modules and module != root.name and not
            (module.count(".") == 1 and (root / module.split(".")[1]).is_dir())}


def graph(root):
    return {module_name(path, root): imports(path, root) for path in sorted(root.rglob("*.py"))}


def cycles(edges):
    """Each set of modules that import each other, directly or through others."""
    found, index, low, stack, on_stack = [], {}, {}, [], set()

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for target in sorted(edges.get(node, ())):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            group = set()
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.add(member)
                if member == node:
                    break
            if len(group) > 1 or node in edges.get(node, ()):
                found.append(sorted(group))

    for node in sorted(edges):
        if node not in index:
            visit(node)
    return found


def subpackage(module):
    parts = module.split(".")
    return parts[1] if len(parts) > 1 and parts[1] in BARRED else ""


def entry_only(path):
    """A top module that does nothing but import a main and call it."""
    body = ast.parse(path.read_text()).body
    rest = [node for node in body if not isinstance(node, (ast.Import, ast.ImportFrom))
            and not (isinstance(node, ast.Expr) and isinstance(node.value, ast.Constant))]
    return len(rest) == 1 and isinstance(rest[0], ast.If) and "__main__" in ast.unparse(rest[0].test)


def barred(edges, root):
    """Imports against the flow from layout to views to benches, outside the entry modules."""
    wrong = []
    for module, targets in sorted(edges.items()):
        own = subpackage(module)
        if own == "" and "." in module and entry_only(root / f"{module.split('.', 1)[1]}.py"):
            continue
        wrong += [f"{module} imports {target}" for target in sorted(targets) if subpackage(target) in BARRED[own]]
    return wrong


def test_no_module_imports_one_that_imports_it_back():
    print(f"{len(graph(PACKAGE))} modules read")
    assert cycles(graph(PACKAGE)) == []


def test_imports_follow_the_flow():
    assert barred(graph(PACKAGE), PACKAGE) == []


def test_the_subpackages_hold_the_stages():
    for folder in ("layout", "views", "benches"):
        assert (PACKAGE / folder / "__init__.py").exists()
    assert (PACKAGE / "layout" / "generate.py").exists() and entry_only(PACKAGE / "generate.py")


@pytest.mark.parametrize("edges, expected", [
    ({"a": {"b"}, "b": {"a"}}, [["a", "b"]]),
    ({"b": {"a"}, "a": {"b"}}, [["a", "b"]]),
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}}, [["a", "b", "c"]]),
    ({"a": {"a"}}, [["a"]]),
    ({"a": {"b"}, "b": {"c"}, "c": set()}, []),
])
def test_cycles_are_found(edges, expected):
    assert cycles(edges) == expected


def make_package(tmp_path, files):
    root = tmp_path / "colser"
    for name, text in {"__init__.py": "", "layout/__init__.py": "", "views/__init__.py": "",
                       "benches/__init__.py": "", **files}.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    return root


def test_an_import_back_through_a_relative_import_is_found(tmp_path):
    root = make_package(tmp_path, {"layout/a.py": "from .b import x\n",
                                   "layout/b.py": "def x():\n    from colser.layout.a import y\n"})
    assert cycles(graph(root)) == [["colser.layout.a", "colser.layout.b"]]


def test_a_layout_module_that_imports_a_view_is_barred(tmp_path):
    root = make_package(tmp_path, {"layout/a.py": "from colser.views import b\n", "views/b.py": ""})
    assert barred(graph(root), root) == ["colser.layout.a imports colser.views.b"]


def test_a_view_may_import_layout_but_not_a_bench(tmp_path):
    root = make_package(tmp_path, {"views/a.py": "from colser.layout.b import x\nfrom colser.benches import c\n",
                                   "layout/b.py": "", "benches/c.py": ""})
    assert barred(graph(root), root) == ["colser.views.a imports colser.benches.c"]


def test_a_top_module_with_code_may_not_import_a_stage(tmp_path):
    thin = 'import sys\n\nfrom colser.layout.b import main\n\nif __name__ == "__main__":\n    sys.exit(main())\n'
    root = make_package(tmp_path, {"a.py": thin, "c.py": thin + "\nVALUE = 1\n", "layout/b.py": "def main():\n    pass\n"})
    assert barred(graph(root), root) == ["colser.c imports colser.layout.b"]


def test_a_garbled_module_fails(tmp_path):
    root = make_package(tmp_path, {"layout/a.py": "from . import (\n"})
    with pytest.raises(SyntaxError):
        graph(root)
