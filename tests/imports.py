"""The import graph of a package, read from its sources, and the module names of signoff's commands."""
import ast
import importlib
import re
import tomllib
from pathlib import Path

MODULE_COMMAND = re.compile(r"^python3 -m ([A-Za-z_][\w.]*)(\s|$)")


class GraphError(Exception):
    """A package or sign-off file that cannot be read."""


def modules(folder):
    """Every module of the package in folder, by dotted name, with its file."""
    folder = Path(folder)
    if not (folder / "__init__.py").is_file():
        raise GraphError(f"{folder}: not a package (no __init__.py)")
    found = {}
    for path in sorted(folder.rglob("*.py")):
        parts = path.relative_to(folder.parent).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join(parts)] = path
    return found


def _target(name, known):
    """The package module that an imported dotted name lands on, or None."""
    while name and name not in known:
        name = name.rpartition(".")[0]
    return name or None


def imports(name, path, known):
    """The package modules that one module imports, at any depth of its code."""
    try:
        tree = ast.parse(path.read_text(), filename=str(path))
    except (SyntaxError, ValueError, UnicodeDecodeError) as error:
        raise GraphError(f"{path}: cannot parse: {error}") from error
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                found.add(_target(alias.name, known))
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                anchor = package.split(".")
                anchor = anchor[:len(anchor) - (node.level - 1)]
                if not anchor:
                    raise GraphError(f"{path}:{node.lineno}: relative import beyond the package")
                base = ".".join(anchor + ([base] if base else []))
            for alias in node.names:
                whole = f"{base}.{alias.name}" if base else alias.name
                found.add(whole if whole in known else _target(base, known))
    found.discard(None)
    found.discard(name)
    return found


def graph(folder):
    """Each module of the package with the package modules it imports."""
    known = modules(folder)
    return {name: imports(name, path, known) for name, path in known.items()}


def cycles(edges):
    """Every strongly connected group of two or more modules, or one that imports itself."""
    index, low, stack, on_stack, groups = {}, {}, [], set(), []

    def visit(start):
        work = [(start, iter(sorted(edges.get(start, ()))))]
        index[start] = low[start] = len(index)
        stack.append(start)
        on_stack.add(start)
        while work:
            node, children = work[-1]
            child = next(children, None)
            if child is not None:
                if child not in index:
                    index[child] = low[child] = len(index)
                    stack.append(child)
                    on_stack.add(child)
                    work.append((child, iter(sorted(edges.get(child, ())))))
                elif child in on_stack:
                    low[node] = min(low[node], index[child])
                continue
            work.pop()
            if work:
                parent = work[-1][0]
                low[parent] = min(low[parent], low[node])
            if low[node] == index[node]:
                group = []
                while True:
                    member = stack.pop()
                    on_stack.discard(member)
                    group.append(member)
                    if member == node:
                        break
                if len(group) > 1 or node in edges.get(node, ()):
                    groups.append(sorted(group))

    for node in sorted(edges):
        if node not in index:
            visit(node)
    return sorted(groups)


def module_commands(path):
    """The modules that a sign-off file runs with `python3 -m`, in its command and post lines."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GraphError(f"{path}: cannot read: {error}") from error
    found = set()

    def walk(value):
        if isinstance(value, dict):
            for key, item in value.items():
                if key in ("command", "post") and isinstance(item, str) and item.startswith("python3 -m"):
                    match = MODULE_COMMAND.match(item)
                    if not match:
                        raise GraphError(f"{path}: cannot read the module of {item!r}")
                    found.add(match.group(1))
                else:
                    walk(item)
        elif isinstance(value, list):
            for item in value:
                walk(item)

    walk(data)
    return found


def unrunnable(path):
    """The modules of a sign-off file that do not import, or that hold no `__main__` block."""
    failed = []
    for name in sorted(module_commands(path)):
        try:
            module = importlib.import_module(name)
        except ImportError:
            failed.append(name)
            continue
        if '__name__ == "__main__"' not in Path(module.__file__).read_text():
            failed.append(name)
    return failed
