"""Package imports"""

import ast
import importlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def modules(top):
    """{dotted name: path} of every module under the package folder top"""
    found = {}
    for path in sorted(top.rglob("*.py")):
        parts = path.relative_to(top.parent).with_suffix("").parts
        name = ".".join(parts[:-1] if parts[-1] == "__init__" else parts)
        found[name] = path
    return found


def imported(name, path, known, top):
    """Modules of the package top that one module imports, at any depth of its code"""
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names if alias.name.split(".")[0] == top}
            continue
        if not isinstance(node, ast.ImportFrom):
            continue
        if node.level:
            parts = package.split(".")
            if node.level > len(parts):
                raise ImportError(f"{path}: relative import beyond {top}")
            base = ".".join(parts[:len(parts) - node.level + 1] + ([node.module] if node.module else []))
        elif (node.module or "").split(".")[0] == top:
            base = node.module
        else:
            continue

        # Count a submodule named in the list as its own edge, and anything else as an edge to the base
        for alias in node.names:
            found.add(f"{base}.{alias.name}" if f"{base}.{alias.name}" in known else base)
    unknown = sorted(found - set(known))
    if unknown:
        raise ImportError(f"{path}: imports {', '.join(unknown)}, which is no module of {top}")
    return found - {name}


def cycles(top):
    """Groups of the package's own modules that import each other, directly or through others"""
    known = modules(top)
    edges = {name: sorted(imported(name, path, known, top.name)) for name, path in known.items()}
    order, low, stack, groups = {}, {}, [], []

    # Find the strongly connected groups (Tarjan), each module once
    def visit(name):
        order[name] = low[name] = len(order)
        stack.append(name)
        for target in edges[name]:
            if target not in order:
                visit(target)
                low[name] = min(low[name], low[target])
            elif target in stack:
                low[name] = min(low[name], order[target])
        if low[name] == order[name]:
            group = []
            while not group or group[-1] != name:
                group.append(stack.pop())
            if len(group) > 1:
                groups.append(sorted(group))

    for name in sorted(edges):
        if name not in order:
            visit(name)
    return sorted(groups)


def write(folder, files):
    for name, text in files.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder / "pkg"


def test_package_imports_without_cycles():
    names = sorted(modules(ROOT / "isadel"))
    print(f"importing {len(names)} modules of isadel")
    for name in names:
        importlib.import_module(name)
    found = cycles(ROOT / "isadel")
    for group in found:
        print("modules importing each other:", ", ".join(group))
    assert found == []


@pytest.mark.parametrize("files, expected", [
    ({"pkg/a.py": "from . import b\n", "pkg/b.py": "def f():\n    from .a import g\n"},
     [["pkg.a", "pkg.b"]]),
    ({"pkg/a.py": "from .b import x\n", "pkg/b.py": "import pkg.sub.c\n", "pkg/sub/__init__.py": "",
      "pkg/sub/c.py": "from .. import a\n"}, [["pkg.a", "pkg.b", "pkg.sub.c"]]),
    ({"pkg/__init__.py": "from .a import x\n", "pkg/a.py": "from . import VERSION\n"}, [["pkg", "pkg.a"]]),
    ({"pkg/a.py": "from .b import x\n", "pkg/b.py": "from .a import y\n", "pkg/c.py": "from . import d\n",
      "pkg/d.py": "from . import c\n"}, [["pkg.a", "pkg.b"], ["pkg.c", "pkg.d"]]),
    ({"pkg/__init__.py": "from .a import x\n", "pkg/a.py": "from . import b\n", "pkg/b.py": "import os\n"}, []),
])
def test_cycle_finder_on_small_packages(tmp_path, files, expected):
    found = cycles(write(tmp_path, files))
    print("found:", found, "expected:", expected)
    assert found == expected


@pytest.mark.parametrize("files, message", [
    ({"pkg/a.py": "from .missing import x\n"}, "pkg.missing"),
    ({"pkg/a.py": "from ... import x\n"}, "beyond pkg"),
])
def test_cycle_finder_refuses_unknown_imports(tmp_path, files, message):
    print("expecting", message)
    with pytest.raises(ImportError, match=message):
        cycles(write(tmp_path, files))


def test_cycle_finder_refuses_garbled_module(tmp_path):
    print("parsing a module that is not Python")
    with pytest.raises(SyntaxError):
        cycles(write(tmp_path, {"pkg/a.py": "from . import (\n"}))
